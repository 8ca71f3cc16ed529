* both blocks with the Hall plate, the coil and the field

.include $ROOT/build/reference/hall_bias.param
.include $ROOT/build/reference/sc_lowpass.param
.include $ROOT/benches/sources.inc

* A relative tolerance of 5e-3, as in the hall_bias benches. Gear
* integration, because the trapezoidal rule rang at OUT by 1 mV from one
* time point to the next after every switching edge.
.options reltol=5e-3 method=gear
.options rshunt=1e12
.csparam c_fclk={fclk} c_vref={vref} c_ratio={ratio} c_rplate={rplate}

vdd vdd 0 {vdd}
vref ref 0 {vref}
vck ck 0 pulse(0 {vdd} 10n 0.2n 0.2n {0.5/fclk - 0.2n} {1/fclk})
vsc_clock sc_clock 0 1
bck_sc ck_sc 0 v = v(ck)*v(sc_clock)
xbias vdd 0 ck ref ih ib hall_bias
xsc vdd 0 ck_sc ref ib hallp halln coilp coiln out sc_lowpass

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

* A first run of 5 us finds the mean resistance of the SC resistor as
* built, mean X over the mean reference current over its last 2 us, which
* the runs of the bench then start from, because the loop would take many
* time constants to make up a difference in Cr. X needs about five times
* the SC resistance times CX to settle from the operating point, so shorter
* runs read the resistance low. sc_lowpass has no clock in this run, which
* then costs a fifth of the time. A run whose X or IHALL is far off keeps
* the nominal value.
alter vsc_clock dc = 0
tran 1n 5.01u 0 20n
meas tran start_x avg v(xbias.x) from=3.01u to=5.01u
meas tran start_ih avg v(ih) from=3.01u to=5.01u
if start_x > 0.5*c_vref & start_ih > 0
  let resistance = start_x*c_ratio*c_rplate/start_ih
  set resistance = "$&resistance"
  alter rsc = $resistance
end
alter vsc_clock dc = 1
.endc
