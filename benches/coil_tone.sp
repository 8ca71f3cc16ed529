* coil_tone: coil gain of sc_lowpass at 1 MHz with 0.2 pF and 3 pF of coil capacitance

* The coil alone drives sc_lowpass with a 1 MHz EMF at full scale, once with
* 0.2 pF and once with 3 pF to the substrate, half at each end. OUT is
* sampled once per period 0.5 ns before CLK falls, from 'skip' periods on,
* and benches/coil_fit.tcl fits the tone in each run. IBIAS is a bench
* source at its sized value, because the Hall bias adds nothing to the coil
* path and doubles the cost of every time point.
.param periods=24 skip=4 emf=0.31 tone=1e6 ccoil_small=0.2p ccoil_large=3p rcoil=10

.include $ROOT/build/reference/sc_lowpass.param
.include $ROOT/build/reference/hall_bias.param

* Converged at 1e-4 with steps of at most 1 ns, as the step bench; the fit
* leaves 1 uV to 3 uV of residue on a tone of 10 mV.
.options reltol=1e-4 method=gear
.options rshunt=1e12
.csparam c_fclk={fclk} c_vref={vref} c_periods={periods} c_skip={skip}
.csparam c_small={ccoil_small} c_large={ccoil_large} c_tone={tone} c_emf={emf}
.csparam c_nc={nc} c_nf={nf} c_ns={ns}

vdd vdd 0 {vdd}
vref ref 0 {vref}
vck ck 0 pulse(0 {vdd} 10n 0.2n 0.2n {0.5/fclk - 0.2n} {1/fclk})
iib vdd ib {k_fast*cr*vref*fclk}

* plate at its common mode, coil floating on COILN
vhp hallp 0 {ratio*k_fast*cr*vref*fclk*rplate/2}
vhn halln 0 {ratio*k_fast*cr*vref*fclk*rplate/2}
vemf cp_open coiln sin(0 {emf} {tone} 0 0 0)
rcs cp_open coilp {rcoil}
ccp coilp 0 {ccoil_small/2}
ccn coiln 0 {ccoil_small/2}
xsc vdd 0 ck ref ib hallp halln coilp coiln out sc_lowpass

* OUT and VG held at VREF until 1 ns, because the integrator has no path at DC
vhold hold 0 pwl(0 1 1n 0)
sout out ref hold 0 opswitch
svg xsc.vg ref hold 0 opswitch
.model opswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15

.control
set num_threads=1
let first = 10e-9 + 0.5/c_fclk - 0.5e-9 + c_skip/c_fclk
let tstop = first + (c_periods - 1)/c_fclk + 1e-9
set tstop = "$&tstop"
set first = "$&first"
set count = "$&c_periods"
set runs = ( small large )
foreach case 1 2
  let half = c_small/2
  if $case = 2
    let half = c_large/2
  end
  alter ccp = $&half
  alter ccn = $&half
  tran 1n $tstop 0 1n
  linearize v(out)
  let index = 0
  while index < $count
    let at = floor(($first + index/c_fclk)*1e9 + 0.5)
    let value = (v(out)[at] - c_vref)*1e6
    echo coil_sample $runs[$case] $&index $&value
    let index = index + 1
  end
end
echo coil_settings fclk $&c_fclk tone $&c_tone emf $&c_emf nc $&c_nc nf $&c_nf ns $&c_ns
.endc
.end
