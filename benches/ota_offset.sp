* ota_offset: OTA output offset in the integrator's DC configuration

.include $ROOT/build/reference/integrator.param
* ngspice's default tolerance, stated; a run at 1e-4 read the same figures
.options reltol=1e-3
.param gain={cin/cs}

* supplies and bias
vdd vdd 0 {vdd}
vref vref 0 {vref}
vbias vddb 0 {vdd}
ibias vddb ib {ibias}

* noise gain cin/cs, INP at VREF
xdut vdd 0 inp inn out ib ota
vinp inp vref dc 0
rfeedback out inn {(gain - 1)*100k}
rground inn vref 100k

.control
set num_threads=1
op
let gain = 1 + @rfeedback[resistance]/@rground[resistance]
let out_offset_v = v(out) - v(vref)
let vos_mv = out_offset_v/gain*1e3

* move INP by 0.1 mV and see whether OUT follows
alter vinp dc=0.1m
op
let follow = (v(out) - op1.out)/0.1m/op1.gain

* Print nothing when OUT no longer follows at the gain, because an output
* at a rail reads as a smaller offset than the true one.
setplot op1
if op2.follow < 0.9
  echo no offset figures: OUT moves $&op2.follow of the gain at $&out_offset_v V from VREF
else
  print gain out_offset_v vos_mv
end
.endc
.end
