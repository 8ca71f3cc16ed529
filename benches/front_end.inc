* both blocks with the Hall plate, the coil and the field

.include $ROOT/build/reference/hall_bias.param
.include $ROOT/build/reference/sc_lowpass.param
.include $ROOT/benches/sources.inc

* A relative tolerance of 1e-4 and steps of at most 1 ns, because the pole
* rests on 0.3 uV a period between two runs and the fixed point of OUT on
* the few fC that the switches leave each period; at 5e-3 the fixed point
* read 0.015 mV against 106 mV. Gear integration, because the trapezoidal
* rule rang at OUT by 1 mV from one time point to the next after every
* switching edge.
.options reltol=1e-4 method=gear
.options rshunt=1e12
.csparam c_fclk={fclk} c_vref={vref} c_ratio={ratio} c_rplate={rplate} c_cx={cx}

vdd vdd 0 {vdd}
vref ref 0 {vref}
vck ck 0 pulse(0 {vdd} 10n 0.2n 0.2n {0.5/fclk - 0.2n} {1/fclk})
xbias vdd 0 ck ref ih ib hall_bias
xsc vdd 0 ck ref ib hallp halln coilp coiln out sc_lowpass

* Every transient starts from its own operating point, in which switches
* that open 1 ns into it hold the SC resistor of hall_bias as a resistor
* from X to VSS, OUT at v(out_level) and VG at VREF, because the integrator
* has no path at DC.
vhold hold 0 pwl(0 1 1n 0)
rsc xbias.x sc {1/(k_fast*cr*fclk)}
ssc sc 0 hold 0 opswitch
vout_level out_level 0 {vref}
sout out out_level hold 0 opswitch
svg xsc.vg ref hold 0 opswitch
.model opswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15

.control
set num_threads=1

* A first run of 1 us finds the mean resistance of the SC resistor as
* built, which the runs of the bench then start from, because the loop
* would take many time constants to make up a difference in Cr. The SC
* resistor takes the mirror's reference current less what charges CX while
* X settles from the operating point, so the resistance is the mean of X
* over that current, with dX/dt from the two halves of the last half
* microsecond and CX at tt from the sizing. A run whose X or IHALL is far
* off keeps the nominal value.
tran 1n 1.01u 0 1n
meas tran start_x1 avg v(xbias.x) from=0.51u to=0.76u
meas tran start_x2 avg v(xbias.x) from=0.76u to=1.01u
meas tran start_ih avg v(ih) from=0.51u to=1.01u
let start_x = 0.5*(start_x1 + start_x2)
let slope = (start_x2 - start_x1)/0.25e-6
let current = start_ih/(c_ratio*c_rplate) - c_cx*slope
if start_x > 0.5*c_vref & current > 0
  let resistance = start_x/current
  set resistance = "$&resistance"
  alter rsc = $resistance
end
.endc
