* step: field steps through both blocks for the pole, polarity and sensitivity

* Periods before the ramp, during it and after it. OUT is sampled once per
* period 0.5 ns before CLK falls, at the end of phase 1, where the OTA has
* held it for 50 ns; in the middle of phase 1 a slow tail of a few uV was
* still there at ff, -40 C. Samples are printed in uV from VREF. The
* combined step is 10 mT, so that the coil's EMF stays at 0.2 V over the
* ramp; the Hall-only step is ten times larger, because the settled change
* follows from its rate with the pole and a small rate carries the noise of
* the samples 640 times over.
.param before=4 ramp=4 after=6 swing=0.1 combined_field=0.01 hall_field=0.1

* With still=1 the deck makes the two runs without a field alone, for the
* pole and the fixed point of OUT at a supply where no step row runs.
.param still=0
.param field_start={10n + (before + 0.75)/fclk}

.include $ROOT/benches/front_end.inc
.csparam c_before={before} c_ramp={ramp} c_after={after} c_swing={swing}
.csparam c_combined_field={combined_field} c_hall_field={hall_field}
.csparam c_fc_sized={fc_sized} c_sens_sized={sens_sized} c_still={still}

.control

* Four runs from the operating point: two without a field, from 'swing'
* below and above VREF, whose difference decays with the pole alone, then a
* Hall-only step and a combined step from below, whose differences from the
* first are their step responses. The field ramps over whole periods from
* the middle of phase 2, so the coil capacitor samples its EMF in exactly
* 'ramp' phases.
let count = c_before + c_ramp + c_after
let first = 10e-9 + 0.5/c_fclk - 0.5e-9
let start = 10e-9 + (c_before + 0.75)/c_fclk
let tstop = first + (count - 1)/c_fclk + 1e-9
set tstop = "$&tstop"
set start = "$&start"
set count = "$&count"
set first = "$&first"
set runs = ( still_low still_high hall combined )
set cases = ( 1 2 3 4 )
if c_still > 0
  set cases = ( 1 2 )
end
foreach case $cases
  let level = c_vref - c_swing
  let size = 0
  let coil = 1
  if $case = 2
    let level = c_vref + c_swing
  end
  if $case = 3
    let size = c_hall_field
    let coil = 0
  end
  if $case = 4
    let size = c_combined_field
  end
  set level = "$&level"
  set size = "$&size"
  set coil = "$&coil"
  alter vout_level dc = $level
  alter vfield_size dc = $size
  alter vcoil_on dc = $coil
  tran 1n $tstop 0 1n
  meas tran plate_v avg v(ih) from=$start to=$tstop
  let plate_ua = plate_v/c_rplate*1e6
  echo step_plate $runs[$case] $&plate_ua
  linearize v(out)
  let index = 0
  while index < $count
    let at = floor(($first + index/c_fclk)*1e9 + 0.5)
    let value = (v(out)[at] - c_vref)*1e6
    echo step_sample $runs[$case] $&index $&value
    let index = index + 1
  end
end
echo step_settings before $&c_before ramp $&c_ramp after $&c_after fclk $&c_fclk hall_field $&c_hall_field combined_field $&c_combined_field fc_sized $&c_fc_sized sens_sized $&c_sens_sized still $&c_still
.endc
.end
