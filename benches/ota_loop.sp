* ota_loop: OTA loop gain and gain over the output swing in the phase-2 integrator

.include $ROOT/build/reference/integrator.param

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

* open-loop copies, each with its own supply and bias, held by a DC servo
* at OUT = VREF, VREF - 0.3 V and VREF + 0.3 V
vdd2 vdd2 0 {vdd}
vbias2 vddb2 0 {vdd}
ibias2 vddb2 ib2 {ibias}
vin2 inp2 vref dc 0 ac 1
xopen vdd2 0 inp2 inn2 out2 ib2 ota
rservo out2 inn2 1e12
cservo inn2 vref 1
cl2 out2 0 {cload + cf*cin/(cf + cin)}

vdd3 vdd3 0 {vdd}
vbias3 vddb3 0 {vdd}
ibias3 vddb3 ib3 {ibias}
vin3 inp3 vref dc 0 ac 1
xlow vdd3 0 inp3 inn3 out3 ib3 ota
vshift3 sense3 out3 dc 0.3
rservo3 sense3 inn3 1e12
cservo3 inn3 vref 1
cl3 out3 0 {cload + cf*cin/(cf + cin)}

vdd4 vdd4 0 {vdd}
vbias4 vddb4 0 {vdd}
ibias4 vddb4 ib4 {ibias}
vin4 inp4 vref dc 0 ac 1
xhigh vdd4 0 inp4 inn4 out4 ib4 ota
vshift4 out4 sense4 dc 0.3
rservo4 sense4 inn4 1e12
cservo4 inn4 vref 1
cl4 out4 0 {cload + cf*cin/(cf + cin)}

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
let a0_open_db = db(v(out2)[0]/v(inp2, vref)[0])
let a0_low_db = db(v(out3)[0]/v(inp3, vref)[0])
let a0_high_db = db(v(out4)[0]/v(inp4, vref)[0])
let a0_swing_db = a0_low_db
if a0_high_db < a0_low_db
  let a0_swing_db = a0_high_db
end
print a0_db a0_open_db a0_low_db a0_high_db a0_swing_db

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
