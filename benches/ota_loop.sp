* ota_loop: OTA loop gain in the phase-2 integrator

.include $ROOT/build/reference/integrator.param
* ngspice's default tolerance, stated; a run at 1e-4 read the same figures
.options reltol=1e-3

* supplies and bias
vdd vdd 0 {vdd}
vref vref 0 {vref}
vbias vddb 0 {vdd}
ibias vddb ib {ibias}

* integrator in phase 2: Cf in feedback, Ch + Cc + Cs to VREF
xdut vdd 0 vref inn out ib ota
cf out fb {cf}
cin fb vref {cin}
rdc out fb 1e12
cl out 0 {cload}

* probe at the inverting input, voltage source positive on the OTA side
vprobe inn fb dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.control
set num_threads=1
op
let tail_vds = v(xdut.tail)
let idd_ua = -i(vdd)*1e6
print tail_vds idd_ua

* voltage injection
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1 1g
let tv = -v(fb)/v(inn)
let a0 = -v(out)/v(inn)
let a0_db = db(a0[0])
print a0_db

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g
let ti = -1/i(vprobe) - 1

* combine the two runs
setplot ac1
let loop = (tv*ac2.ti - 1)/(tv + ac2.ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let t0_db = loop_db[0]
print t0_db
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg when loop_db=0 fall=1
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf
if real(loop[0]) <= 0
  echo positive feedback: the loop gain at 1 Hz is not positive
  let pm_deg = -180
end
print ugf_mhz pm_deg
.endc
.end
