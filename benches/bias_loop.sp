* bias_loop: step response of the Hall bias loop at two clocks

.include $ROOT/benches/hall_bias_pair.inc
.param record=72u delay=1 share=0.1
.csparam c_record={record} c_delay={delay}

* a current step into X of a small share of the reference current
istep_fast 0 xfast.x pwl(0 0 {delay} 0 {delay + 10n} {share*k_fast*cr*vref*fast})
istep_slow 0 xslow.x pwl(0 0 {delay} 0 {delay + 10n} {share*k_slow*cr*vref*slow})

.control

* step 4 us into the record, not in the operating-point run
alterparam delay = 4e-6
reset

* G is sampled at the start of every period, from the clock's first edge on
tran 1n $&c_record 0 20n
wrdata $ROOT/build/bias_loop_probe.dat v(xfast.g) v(xslow.g)
linearize v(xfast.g) v(xslow.g)
let gfast = v(xfast.g)
let gslow = v(xslow.g)
let failed = 0
let settle = vector(2)
let overshoot = vector(2)
let column = 0
foreach dut fast slow
  if column = 0
    let step = 1e9/c_fast
  else
    let step = 1e9/c_slow
  end
  let count = floor((length(time) - 11)/step)
  let samples = vector(count)
  let trace = g$dut
  let i = 0
  while i < count
    let samples[i] = trace[10 + i*step]
    let i = i + 1
  end

  * level before the step, final level from the last ten periods, which
  * must lie within 1% of the change from the ten before them
  let before = floor(c_delay*1e9/step) - 1
  let start = samples[before]
  let final = mean(samples[count - 10, count - 1])
  let earlier = mean(samples[count - 20, count - 11])
  let change = final - start
  if abs(change) < 1e-4
    echo the step did not move G at $dut
    let failed = 1
  end
  if abs(final - earlier) > 0.01*abs(change)
    echo G still moves at the end of the record at $dut
    let failed = 1
  end
  let moved = (samples - start)/change
  let overshoot[column] = 100*(vecmax(moved[before, count - 1]) - 1)

  * last period outside 2% of the change, counted from the step
  let index = vector(count)
  let outside = abs(moved - 1) gt 0.02
  let last = vecmax(outside*index)
  let settle[column] = ((last + 1)*step + 10 - c_delay*1e9)*1e-3
  let column = column + 1
end

if failed > 0
  echo no bias_loop figures
else
  let overshoot_8m_pct = overshoot[0]
  let overshoot_4m_pct = overshoot[1]
  let settle_8m_us = settle[0]
  let settle_4m_us = settle[1]
  let settle_us = vecmax(settle)
  print overshoot_8m_pct overshoot_4m_pct settle_8m_us settle_4m_us settle_us
end
.endc
.end
