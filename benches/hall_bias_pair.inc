* hall_bias at two clocks, each with its plate and IBIAS load

.include $ROOT/build/reference/hall_bias.param

* A relative tolerance of 5e-3 runs 2.5 times faster than the default and
* moves the mean Hall current by 0.02% (tt, 8 MHz).
.options reltol=5e-3
.param closed=1 rsc_fast={1/(k_fast*cr*fast)} rsc_slow={1/(k_slow*cr*slow)}
.param icgfast=0 icxfast=0 icgffast=0 icgslow=0 icxslow=0 icgfslow=0

* a supply for each instance, and the two clocks, which start after the
* operating point
vdd_fast vdd_fast 0 {vdd}
vdd_slow vdd_slow 0 {vdd}
vref ref 0 {vref}
vck_fast ck_fast 0 pulse(0 {vdd} 10n 0.2n 0.2n {0.5/fast - 0.2n} {1/fast})
vck_slow ck_slow 0 pulse(0 {vdd} 10n 0.2n 0.2n {0.5/slow - 0.2n} {1/slow})

* the IBIAS load sits at the gate voltage of the OTA's bias diode
xfast vdd_fast 0 ck_fast ref ih_fast ib_fast hall_bias
xslow vdd_slow 0 ck_slow ref ih_slow ib_slow hall_bias
rp_fast ih_fast 0 {rplate}
rp_slow ih_slow 0 {rplate}
vib_fast ib_fast 0 {ibias_load}
vib_slow ib_slow 0 {ibias_load}

* The operating point takes the SC resistor as a resistor between X and
* VSS, switched out 1 ns into a transient.
vclosed closed 0 pwl(0 {closed} 1n 0)
rsc_fast xfast.x sc_fast {rsc_fast}
rsc_slow xslow.x sc_slow {rsc_slow}
sop_fast sc_fast 0 closed 0 opswitch
sop_slow sc_slow 0 closed 0 opswitch
.model opswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15
* Gate nodes have no path to ground at DC but through the loop, and the
* operating point at some corners threw them so far that the body of RF
* overflowed. 1 pS from every node to ground holds them, and is a
* thousandth of the conductance at G.
.options rshunt=1e12
.ic v(xfast.g)={icgfast} v(xfast.x)={icxfast} v(xfast.gf)={icgffast}
.ic v(xslow.g)={icgslow} v(xslow.x)={icxslow} v(xslow.gf)={icgfslow}
.csparam c_fast={fast} c_slow={slow} c_ratio={ratio} c_k_fast={k_fast} c_k_slow={k_slow}
.csparam c_cr={cr} c_vref={vref} c_cx={cx}

.control
set num_threads=1

* Two passes store G, X and the filter node of an operating point. The
* first starts from the nominal 1/(k*Cr*fclk) and runs 2 us to find the
* mean resistance of each SC resistor as built, because the loop would take
* many time constants to make up a difference in Cr. The SC resistor takes
* the mirror's reference current less what charges CX while X settles from
* the operating point, so the resistance is the mean of X over the last
* microsecond over that current, with dX/dt from its two halves and CX at
* tt from the sizing. The second pass stores the operating point with that
* resistance for the record. A run whose X or IHALL is far off keeps the
* nominal resistance.
set prerun = 1
repeat 2
  op
  let gfast = v(xfast.g)
  set gfast = "$&gfast"
  alterparam icgfast = $gfast
  let xfast = v(xfast.x)
  set xfast = "$&xfast"
  alterparam icxfast = $xfast
  let gffast = v(xfast.gf)
  set gffast = "$&gffast"
  alterparam icgffast = $gffast
  let gslow = v(xslow.g)
  set gslow = "$&gslow"
  alterparam icgslow = $gslow
  let xslow = v(xslow.x)
  set xslow = "$&xslow"
  alterparam icxslow = $xslow
  let gfslow = v(xslow.gf)
  set gfslow = "$&gfslow"
  alterparam icgfslow = $gfslow
  reset
  if $prerun = 1
    tran 1n 2.01u 0 20n
    meas tran start_x1_fast avg v(xfast.x) from=1.01u to=1.51u
    meas tran start_x2_fast avg v(xfast.x) from=1.51u to=2.01u
    meas tran start_x1_slow avg v(xslow.x) from=1.01u to=1.51u
    meas tran start_x2_slow avg v(xslow.x) from=1.51u to=2.01u
    meas tran start_ih_fast avg v(ih_fast) from=1.01u to=2.01u
    meas tran start_ih_slow avg v(ih_slow) from=1.01u to=2.01u
    let start_x_fast = 0.5*(start_x1_fast + start_x2_fast)
    let start_x_slow = 0.5*(start_x1_slow + start_x2_slow)
    let current_fast = start_ih_fast/(c_ratio*@rp_fast[resistance]) - c_cx*(start_x2_fast - start_x1_fast)/0.5e-6
    let current_slow = start_ih_slow/(c_ratio*@rp_slow[resistance]) - c_cx*(start_x2_slow - start_x1_slow)/0.5e-6
    if start_x_fast > 0.5*c_vref & current_fast > 0
      let rsc_fast = start_x_fast/current_fast
      set rsc_fast = "$&rsc_fast"
      alterparam rsc_fast = $rsc_fast
    end
    if start_x_slow > 0.5*c_vref & current_slow > 0
      let rsc_slow = start_x_slow/current_slow
      set rsc_slow = "$&rsc_slow"
      alterparam rsc_slow = $rsc_slow
    end
    reset
    set prerun = 0
  end
end
alterparam closed = 0
reset
.endc
