* startup: Hall current from a discharged start, clock early and late

.include $ROOT/build/reference/hall_bias.param
.param ramp=10u late=80u record=300u
.csparam c_late={late} c_record={record} c_fast={fast}

* VDD and VREF ramp together; every node starts discharged
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vref ref 0 pwl(0 0 {ramp} {vref})

* One clock runs from the start. The other starts once VDD is up and the
* mirror has turned off for want of packets.
vraw_early raw_early 0 pulse(0 1 0 0.2n 0.2n {0.5/fast - 0.2n} {1/fast})
vraw_late raw_late 0 pulse(0 1 {late} 0.2n 0.2n {0.5/fast - 0.2n} {1/fast})
bck_early ck_early 0 v = v(vdd)*v(raw_early)
bck_late ck_late 0 v = v(vdd)*v(raw_late)

xearly vdd 0 ck_early ref ih_early ib_early hall_bias
xlate vdd 0 ck_late ref ih_late ib_late hall_bias
rp_early ih_early 0 {rplate}
rp_late ih_late 0 {rplate}
vib_early ib_early 0 pwl(0 0 {ramp} {ibias_load})
vib_late ib_late 0 pwl(0 0 {ramp} {ibias_load})

.control
set num_threads=1
tran 1n $&c_record 0 20n uic
wrdata $ROOT/build/startup_probe.dat v(ih_early) v(ih_late) v(xearly.g) v(xlate.g)

* per-period means of IHALL on a 1 ns grid
linearize v(ih_early) v(ih_late)
let period = 1e9/c_fast
let count = length(time)
let failed = 0
let settle = vector(2)
let column = 0
foreach case early late
  let current = v(ih_$case)/@rp_early[resistance]
  let charge = integ(current)
  let means = (charge[period, count - 1] - charge[0, count - 1 - period])*c_fast
  let final = mean(means[count - period - 2000, count - period - 1])
  let earlier = mean(means[count - period - 4000, count - period - 2001])
  if abs(final/earlier - 1) > 0.002
    echo the Hall current still moves at the end of the record in case $case
    let failed = 1
  end
  if final < 1e-6
    echo no Hall current at the end of the record in case $case
    let failed = 1
  end

  * the last period outside 1% of the final current
  let index = vector(length(means))
  let outside = abs(means/final - 1) gt 0.01
  let last = vecmax(outside*index)
  if last > length(means) - 4000
    echo the Hall current has not settled within the record in case $case
    let failed = 1
  end
  let settle[column] = (last + period + 1)*1e-3
  let column = column + 1
end

* the late clock must find the mirror off
let before = mean(means[c_late*1e9 - period - 2000, c_late*1e9 - period - 1])
if before > 0.01*final
  echo the mirror still carries current when the late clock starts
  let failed = 1
end

if failed > 0
  echo no startup figures
else
  let t_settle_us = settle[0]
  let t_settle_late_us = settle[1] - c_late*1e6
  let ih_before_late_ua = before*1e6
  print t_settle_us t_settle_late_us ih_before_late_ua
end
.endc
.end
