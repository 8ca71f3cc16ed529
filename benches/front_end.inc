* both blocks with the Hall plate, the coil and the field

.include $ROOT/build/reference/hall_bias.param
.include $ROOT/build/reference/sc_lowpass.param

* A relative tolerance of 5e-3, as in the hall_bias benches. Gear
* integration, because the trapezoidal rule rang at OUT by 1 mV from one
* time point to the next after every switching edge.
.options reltol=5e-3 method=gear
.options rshunt=1e12

* field in T: a ramp to 'field' over 'ramp' periods from 'field_start' when
* 'field_on' is 1, which the coil sees when 'coil_on' is 1 and the Hall plate
* when 'hall_ramp' is 1, the plate besides a constant 'hall_field'; plate
* sense terminals of half the plate resistance each; coil series resistance
* and capacitance to the substrate, half at each end
.param field=0.02 field_on=0 coil_on=1 hall_ramp=1 hall_field=0 field_start=1u ramp=8
.param rsense={rplate/2} rcoil=10 ccoil=0.2p
.param closed=1 rsc={1/(k_fast*cr*fclk)} icg=0 icx=0 icgf=0 out0={vref} vg0={vref}
.csparam c_fclk={fclk} c_vref={vref} c_ratio={ratio} c_rplate={rplate}

vdd vdd 0 {vdd}
vref ref 0 {vref}
vck ck 0 pulse(0 {vdd} 10n 0.2n 0.2n {0.5/fclk - 0.2n} {1/fclk})
vfield field 0 pwl(0 0 {field_start} 0 {field_start + ramp/fclk} {field_on*field})

xbias vdd 0 ck ref ih ib hall_bias
xsc vdd 0 ck ref ib hallp halln coilp coiln out sc_lowpass

* Hall plate: IHALL through the plate resistance to VSS, the Hall voltage
* Si*I*B split about the plate's middle
rpa ih mid {rplate/2}
rpb mid 0 {rplate/2}
bhp hp_open 0 v = v(mid) + 0.5*si*v(ih)/rplate*(hall_ramp*v(field) + hall_field)
bhn hn_open 0 v = v(mid) - 0.5*si*v(ih)/rplate*(hall_ramp*v(field) + hall_field)
rhp hp_open hallp {rsense}
rhn hn_open halln {rsense}

* Coil: a floating source A*dB/dt with its series resistance. dB/dt is the
* current of a 1 F capacitor on the field, because ddt() jumps wherever the
* time step collapses at a switching edge: 0.19 V to 0.76 V for a ramp of
* 0.31 V at reltol 5e-5.
erate rate_in 0 field 0 1
crate rate_in rate_out 1
vrate rate_out 0 0
bcoil cp_open coiln v = coil_on*coil_area*i(vrate)
rcs cp_open coilp {rcoil}
ccp coilp 0 {ccoil/2}
ccn coiln 0 {ccoil/2}

* The operating point takes the SC resistor of hall_bias as a resistor from
* X to VSS, switched out 1 ns into a transient, and holds OUT and VG of
* sc_lowpass, whose integrator has no path at DC.
vclosed closed 0 pwl(0 {closed} 1n 0)
rsc xbias.x sc {rsc}
sop sc 0 closed 0 opswitch
.model opswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15
.ic v(xbias.g)={icg} v(xbias.x)={icx} v(xbias.gf)={icgf}
.ic v(out)={out0} v(xsc.vg)={vg0}

.control
set num_threads=1

* Store G, X and the filter node of hall_bias. A first run of 3 us from the
* nominal resistance finds the mean resistance of the SC resistor as built,
* mean X over the mean reference current, and the second operating point
* takes it, because the loop would take many time constants to make up a
* difference in Cr. A run whose X or IHALL is far off keeps the nominal value.
set prerun = 1
repeat 2
  op
  let g0 = v(xbias.g)
  set g0 = "$&g0"
  alterparam icg = $g0
  let x0 = v(xbias.x)
  set x0 = "$&x0"
  alterparam icx = $x0
  let gf0 = v(xbias.gf)
  set gf0 = "$&gf0"
  alterparam icgf = $gf0
  reset
  if $prerun = 1
    tran 1n 3.01u 0 20n
    meas tran start_x avg v(xbias.x) from=1.01u to=3.01u
    meas tran start_ih avg v(ih) from=1.01u to=3.01u
    if start_x > 0.5*c_vref & start_ih > 0
      let rsc = start_x*c_ratio*c_rplate/start_ih
      set rsc = "$&rsc"
      alterparam rsc = $rsc
    end
    reset
    set prerun = 0
  end
end
alterparam closed = 0
reset
.endc
