* mirror_dc: static ratio of the Hall mirror at its operating point

.include $ROOT/build/reference/hall_bias.param
.options rshunt=1e12
* ngspice's default tolerance, stated; a run at 1e-4 read the same figures
.options reltol=1e-3

* the clock held low, so the SC resistor stays off X, and X loaded by the
* mean resistance of the SC resistor instead
vdd vdd 0 {vdd}
vref ref 0 {vref}
vclk ck 0 0
xdut vdd 0 ck ref ih ib hall_bias
rp ih 0 {rplate}
vib ib 0 {ibias_load}
rsc xdut.x 0 {1/(k_fast*cr*fast)}
.csparam c_ratio={ratio} c_vref={vref}

.control
set num_threads=1
op
let ihall = v(ih)/@rp[resistance]
let ibias = i(vib)
let x_offset_mv = (v(xdut.x) - c_vref)*1e3
print x_offset_mv

* a loop that has not found VREF at X gives no ratio
if abs(x_offset_mv) > 20 | ibias <= 0
  echo the loop does not hold X at VREF
else
  let dc_ratio_err_pct = 100*(ihall/(c_ratio*ibias) - 1)
  let dc_ih_ua = ihall*1e6
  print dc_ratio_err_pct dc_ih_ua
end
.endc
.end
