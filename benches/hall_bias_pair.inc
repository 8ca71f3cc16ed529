* hall_bias at two clocks, each with its plate and IBIAS load

.include $ROOT/build/reference/hall_bias.param
.param closed=1
.param icgfast=0 icxfast=0 icgffast=0 icgslow=0 icxslow=0 icgfslow=0

* supplies and the two clocks, which start after the operating point
vdd vdd 0 {vdd}
vref ref 0 {vref}
vck_fast ck_fast 0 pulse(0 {vdd} 10n 0.2n 0.2n {0.5/fast - 0.2n} {1/fast})
vck_slow ck_slow 0 pulse(0 {vdd} 10n 0.2n 0.2n {0.5/slow - 0.2n} {1/slow})

* the IBIAS load sits at the gate voltage of the OTA's bias diode
xfast vdd 0 ck_fast ref ih_fast ib_fast hall_bias
xslow vdd 0 ck_slow ref ih_slow ib_slow hall_bias
rp_fast ih_fast 0 {rplate}
rp_slow ih_slow 0 {rplate}
vib_fast ib_fast 0 {ibias_load}
vib_slow ib_slow 0 {ibias_load}

* The operating point takes the SC resistor as its mean resistance
* 1/(k*Cr*fclk) between X and VSS. The switch is opened for the transient,
* which starts from the stored G, X and filter node.
vclosed closed 0 {closed}
rsc_fast xfast.x sc_fast {1/(k_fast*cr*fast)}
rsc_slow xslow.x sc_slow {1/(k_slow*cr*slow)}
sop_fast sc_fast 0 closed 0 opswitch
sop_slow sc_slow 0 closed 0 opswitch
.model opswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15
.ic v(xfast.g)={icgfast} v(xfast.x)={icxfast} v(xfast.gf)={icgffast}
.ic v(xslow.g)={icgslow} v(xslow.x)={icxslow} v(xslow.gf)={icgfslow}
.csparam c_fast={fast} c_slow={slow} c_ratio={ratio} c_k_fast={k_fast} c_k_slow={k_slow}
.csparam c_cr={cr} c_vref={vref}
