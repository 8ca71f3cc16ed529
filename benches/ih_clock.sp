* ih_clock: mean Hall current over whole clock periods at two clocks

.include $ROOT/benches/hall_bias_pair.inc
.param record=10u window=2u
.csparam c_record={record} c_window={window}

.control

* Means are taken over whole periods of each clock: the last window of
* the record, and the window before it, whose difference shows the drift
* left in the loop.
let tend = 10e-9 + floor((c_record - 10e-9)*c_slow)/c_slow
set tend = "$&tend"
tran 1n $tend 0 20n
let tend = $tend
let span = c_window
let ffast = c_fast
let fslow = c_slow
let ihf = v(ih_fast)/@rp_fast[resistance]
let ihs = v(ih_slow)/@rp_slow[resistance]
let ibf = i(vib_fast)
let ibs = i(vib_slow)
let t1 = tend - span
let t0 = tend - 2*span
meas tran ih_f avg ihf from=$&t1 to=$&tend
meas tran ih_s avg ihs from=$&t1 to=$&tend
meas tran ih_f0 avg ihf from=$&t0 to=$&t1
meas tran ih_s0 avg ihs from=$&t0 to=$&t1
meas tran ib_f avg ibf from=$&t1 to=$&tend
meas tran ib_s avg ibs from=$&t1 to=$&tend
let iddf = -i(vdd_fast)
let idds = -i(vdd_slow)
meas tran idd_f avg iddf from=$&t1 to=$&tend
meas tran idd_s avg idds from=$&t1 to=$&tend

* sized values, M*k*Cr*VREF*fclk and one unit of it
let ratio = c_ratio
let sized_f = ratio*c_k_fast*c_cr*c_vref*ffast
let sized_s = ratio*c_k_slow*c_cr*c_vref*fslow
let ih_8m_ua = ih_f*1e6
let ih_4m_ua = ih_s*1e6
let dev_pct = 100*((ih_s/fslow)/(ih_f/ffast) - 1)
let ih_err_8m_pct = 100*(ih_f/sized_f - 1)
let ih_err_4m_pct = 100*(ih_s/sized_s - 1)
let ibias_8m_ua = ib_f*1e6
let ibias_4m_ua = ib_s*1e6
let ibias_err_8m_pct = 100*(ib_f*ratio/sized_f - 1)
let ibias_err_4m_pct = 100*(ib_s*ratio/sized_s - 1)
let ratio_err_8m_pct = 100*(ih_f/(ratio*ib_f) - 1)
let ratio_err_4m_pct = 100*(ih_s/(ratio*ib_s) - 1)
let k_8m = ih_f/(ratio*c_cr*c_vref*ffast)
let k_4m = ih_s/(ratio*c_cr*c_vref*fslow)
let idd_8m_ua = (idd_f - ih_f - ib_f)*1e6
let idd_4m_ua = (idd_s - ih_s - ib_s)*1e6
let drift_8m_pct = 100*(ih_f/ih_f0 - 1)
let drift_4m_pct = 100*(ih_s/ih_s0 - 1)
print drift_8m_pct drift_4m_pct

* print no figure from a loop that is still moving
if abs(drift_8m_pct) > 0.25 | abs(drift_4m_pct) > 0.25
  echo the loop has not settled within the record
else
  print ih_8m_ua ih_4m_ua dev_pct ih_err_8m_pct ih_err_4m_pct
  print ibias_8m_ua ibias_4m_ua ibias_err_8m_pct ibias_err_4m_pct
  print ratio_err_8m_pct ratio_err_4m_pct k_8m k_4m idd_8m_ua idd_4m_ua
end
.endc
.end
