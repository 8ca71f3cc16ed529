* ota_settle: OTA settling after a charge step in the phase-2 integrator

.include $ROOT/build/reference/integrator.param
.param step=30m

* supplies and bias
vdd vdd 0 {vdd}
vref vref 0 {vref}
vbias vddb 0 {vdd}
ibias vddb ib {ibias}

* integrator in phase 2: Cf in feedback, Ch + Cc + Cs to VREF through the step source
xdut vdd 0 vref inn out ib ota
cf out inn {cf}
cin inn far {cin}
rdc out inn 1e12
cl out 0 {cload}

* charge step on the far plate of Cin
vstep far vref dc 0 pulse(0 {step} 10n 0.1n)

.control
set num_threads=1

* Tighten reltol, because the 0.1% band is a few uV on a node at 0.9 V.
option reltol=1e-4

* step response, 500 ns after the step
tran 0.25n 510n 0 0.25n
let step = @vstep[pulse]
meas tran out_final avg v(out) from=410n to=510n
let out_change = out_final - v(out)[0]
let out_ideal = -step[1]*@cin[capacitance]/@cf[capacitance]

* Refuse a step that did not reach OUT, because a dead output lies within
* any band around its own final value.
if abs(out_change/out_ideal - 1) > 0.2
  echo no settling figure: OUT moved $&out_change V against $&out_ideal V
else
  let band = 1e-3*abs(out_change)
  let error = abs(v(out) - out_final) - band
  let index = vector(length(time))
  let last = vecmax((error gt 0)*index)
  let settle_ns = (time[last] - step[2])*1e9
  print settle_ns
end
.endc
.end
