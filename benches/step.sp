* step: field steps through both blocks for the pole, polarity and sensitivity

.include $ROOT/benches/front_end.inc

* Periods before the ramp, during it and after it; OUT is sampled once per
* period in the middle of phase 1, where the integrator holds it, and
* printed in uV from VREF.
.param before=4 after=6 swing=0.1
.csparam c_before={before} c_ramp={ramp} c_after={after} c_swing={swing} c_field={field}
.csparam c_fc_sized={fc_sized} c_sens_sized={sens_sized}

.control

* Three runs from the stored operating point: two without a field, from
* 'swing' below and above VREF, whose difference decays with the pole
* alone, and a combined step from below, whose difference from the first is
* the step response. The field ramps over whole periods from the middle of
* phase 2, so the coil capacitor samples its EMF in exactly 'ramp' phases.
let count = c_before + c_ramp + c_after
let first = 10e-9 + 0.3/c_fclk
let start = 10e-9 + (c_before + 0.75)/c_fclk
let tstop = first + (count - 1)/c_fclk + 1e-9
set tstop = "$&tstop"
set start = "$&start"
set count = "$&count"
set first = "$&first"
alterparam field_start = $start
set runs = ( still_low still_high combined )
foreach case 1 2 3
  let level = c_vref - c_swing
  let on = 0
  if $case = 2
    let level = c_vref + c_swing
  end
  if $case = 3
    let on = 1
  end
  set level = "$&level"
  set on = "$&on"
  alterparam out0 = $level
  alterparam field_on = $on
  reset
  tran 1n $tstop 0 20n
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
echo step_settings before $&c_before ramp $&c_ramp after $&c_after fclk $&c_fclk field $&c_field fc_sized $&c_fc_sized sens_sized $&c_sens_sized
.endc
.end
