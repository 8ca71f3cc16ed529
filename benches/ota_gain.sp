* ota_gain: OTA DC gain with OUT at VREF and at VREF -+ 0.3 V in the phase-2 integrator

.include $ROOT/build/reference/integrator.param
* ngspice's default tolerance, stated; a run at 1e-4 read the same figures
.options reltol=1e-3

* supplies and bias
vdd vdd 0 {vdd}
vref vref 0 {vref}
vbias vddb 0 {vdd}
ibias vddb ib {ibias}

* integrator in phase 2, with a DC current into the virtual ground that moves
* OUT through the 1 TOhm DC path
xdut vdd 0 vref inn out ib ota
cf out fb {cf}
cin fb vref {cin}
rdc out fb 1e12
cl out 0 {cload}
ishift 0 fb dc 0
vprobe inn fb dc 0 ac 1

.control
set num_threads=1

* gain at 1 Hz with OUT at VREF - 0.3 V, VREF and VREF + 0.3 V
let shifts = vector(3)
let shifts[0] = -0.3
let shifts[1] = 0
let shifts[2] = 0.3
let gains = vector(3)
let placed = 1
let index = 0
while index < 3
  let current = -shifts[index]*1e-12
  alter ishift dc = $&current
  op
  let level = v(out) - v(vref)
  if abs(level - shifts[index]) > 0.01
    let placed = 0
    echo OUT sits at $&level V from VREF, not at the asked shift
  end
  ac dec 1 1 10
  let gains[index] = db(-v(out)[0]/v(inn)[0])
  let index = index + 1
end
let a0_low_db = gains[0]
let a0_mid_db = gains[1]
let a0_high_db = gains[2]
print a0_low_db a0_mid_db a0_high_db

* the least, only when every level was reached
if placed
  let a0_swing_db = a0_low_db
  if a0_high_db < a0_low_db
    let a0_swing_db = a0_high_db
  end
  print a0_swing_db
end
.endc
.end
