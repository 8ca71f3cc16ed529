* startup: Hall current from a discharged start, clock early and late

.include $ROOT/build/reference/hall_bias.param

* a relative tolerance of 5e-3, as in the other benches of hall_bias
.options reltol=5e-3

.param ramp=10u start=0 late=100u record=160u
.csparam c_late={late} c_record={record} c_fast={fast}

* VDD and VREF ramp together; every node starts discharged
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vref ref 0 pwl(0 0 {ramp} {vref})

* the clock starts at 'start', with the amplitude of the ramping supply
vraw raw 0 pulse(0 1 {start} 0.2n 0.2n {0.5/fast - 0.2n} {1/fast})
bck ck 0 v = v(vdd)*v(raw)

xdut vdd 0 ck ref ih ib hall_bias
rp ih 0 {rplate}
vib ib 0 pwl(0 0 {ramp} {ibias_load})

.control
set num_threads=1

* The early case runs with the clock from the start. The late case starts
* the clock once VDD is up and the mirror has turned off for want of
* packets, and runs for as long again after it.
set clock_start = 0
foreach case early late
  if $clock_start > 0
    alterparam start = $clock_start
    reset
    let tstop = c_late + c_record
  else
    let tstop = c_record
  end
  set tstop = "$&tstop"
  tran 1n $tstop 0 20n uic

  * per-period means of IHALL on a 1 ns grid
  linearize v(ih)
  let failed = 0
  let period = 1e9/c_fast
  let count = length(time)
  let current = v(ih)/@rp[resistance]
  let charge = integ(current)
  let means = (charge[period, count - 1] - charge[0, count - 1 - period])*c_fast
  let final = mean(means[count - period - 2000, count - period - 1])
  let earlier = mean(means[count - period - 22000, count - period - 20001])
  if final < 1e-6
    echo no Hall current at the end of the record in case $case
    let failed = 1
  else
    if abs(final/earlier - 1) > 0.005
      echo the Hall current still moves at the end of the record in case $case
      let failed = 1
    end
  end

  * the last period outside 1% of the final current
  let index = vector(length(means))
  let outside = abs(means/final - 1) gt 0.01
  let last = vecmax(outside*index)
  if last > length(means) - 4000
    echo the Hall current has not settled within the record in case $case
    let failed = 1
  end
  let settle = (last + period + 1)*1e-3

  * the late clock must find the mirror off
  if $clock_start > 0
    let before = mean(means[c_late*1e9 - period - 2000, c_late*1e9 - period - 1])
    if before > 0.01*final
      echo the mirror still carries current when the late clock starts
      let failed = 1
    end
    let settle = settle - c_late*1e6
    let before = before*1e6
    set before = "$&before"
    set settle_late = "$&settle"
    set failed_late = "$&failed"
  else
    set settle_early = "$&settle"
    set failed_early = "$&failed"
  end
  let late = c_late
  set clock_start = "$&late"
end

* print nothing from a case that failed
if $failed_early > 0 | $failed_late > 0
  echo no startup figures
else
  let t_settle_us = $settle_early
  let t_settle_late_us = $settle_late
  let ih_before_late_ua = $before
  print t_settle_us t_settle_late_us ih_before_late_ua
end
.endc
.end
