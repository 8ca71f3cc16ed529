* sc_lowpass
* Summing switched-capacitor low-pass: Hall and coil inputs, damping
* capacitor, integrating capacitor and the OTA

.subckt sc_lowpass VDD VSS CLK VREF IBIAS HALLP HALLN COILP COILN OUT

* clock phases and the OTA, its inverting input on the virtual ground VG
XCK VDD VSS CLK P1 P1B P1A P1AB P2 P2B P2A P2AB clockgen
XOTA VDD VSS VREF VG OUT IBIAS ota

* MiM array, top plates first: the switched capacitors share the top plate
* node T, the integrating capacitor has its top plate on VG, and the ring of
* dummy units has both plates on VSS
XCH T BH sky130_fd_pr__cap_mim_m3_1 w=@UNIT_W@ l=@UNIT_L@ m=@CH_M@
XCC T BC sky130_fd_pr__cap_mim_m3_1 w=@UNIT_W@ l=@UNIT_L@ m=@CC_M@
XCS T BS sky130_fd_pr__cap_mim_m3_1 w=@UNIT_W@ l=@UNIT_L@ m=@CS_M@
XCF VG OUT sky130_fd_pr__cap_mim_m3_1 w=@UNIT_W@ l=@UNIT_L@ m=@CF_M@
XCD VSS VSS sky130_fd_pr__cap_mim_m3_1 w=@UNIT_W@ l=@UNIT_L@ m=@DUMMY_M@

* Top plate: VREF in phase 1, VG in phase 2, opened on the advanced phases.
* PMOS alone, because a transmission gate here left 3.6 fC a period on VG
* and put OUT 15 mV to 178 mV above VREF.
XT1P T P1AB VREF VDD sky130_fd_pr__pfet_01v8_lvt w=@SWP_W@ l=@SWP_L@ m=@TOP_M@
XT2P T P2AB VG VDD sky130_fd_pr__pfet_01v8_lvt w=@SWP_W@ l=@SWP_L@ m=@TOP_M@

* Hall capacitor: HALLP in phase 1, HALLN in phase 2
XH1N BH P1 HALLP VSS sky130_fd_pr__nfet_01v8_lvt w=@SWN_W@ l=@SWN_L@ m=@HALL_M@
XH1P BH P1B HALLP VDD sky130_fd_pr__pfet_01v8_lvt w=@SWP_W@ l=@SWP_L@ m=@HALL_M@
XH2N BH P2 HALLN VSS sky130_fd_pr__nfet_01v8_lvt w=@SWN_W@ l=@SWN_L@ m=@HALL_M@
XH2P BH P2B HALLN VDD sky130_fd_pr__pfet_01v8_lvt w=@SWP_W@ l=@SWP_L@ m=@HALL_M@

* coil capacitor: COILP in phase 1, COILN in phase 2
XC1N BC P1 COILP VSS sky130_fd_pr__nfet_01v8_lvt w=@SWN_W@ l=@SWN_L@ m=@COIL_M@
XC1P BC P1B COILP VDD sky130_fd_pr__pfet_01v8_lvt w=@SWP_W@ l=@SWP_L@ m=@COIL_M@
XC2N BC P2 COILN VSS sky130_fd_pr__nfet_01v8_lvt w=@SWN_W@ l=@SWN_L@ m=@COIL_M@
XC2P BC P2B COILN VDD sky130_fd_pr__pfet_01v8_lvt w=@SWP_W@ l=@SWP_L@ m=@COIL_M@

* The coil floats, so COILN is tied to VREF here. Resistors make the tie,
* because two ports on one net do not pass LVS, and emit writes as many in
* parallel as the case asks, so that the tie settles the charge that Cc
* draws from a 3 pF coil within a phase.
XRT COILN VREF VSS sky130_fd_pr__res_xhigh_po_0p35 l=@TIE_L@

* damping capacitor: discharged to VREF in phase 1, on OUT in phase 2
XS1N BS P1 VREF VSS sky130_fd_pr__nfet_01v8_lvt w=@SWN_W@ l=@SWN_L@ m=@DAMPING_M@
XS1P BS P1B VREF VDD sky130_fd_pr__pfet_01v8_lvt w=@SWP_W@ l=@SWP_L@ m=@DAMPING_M@
XS2N BS P2 OUT VSS sky130_fd_pr__nfet_01v8_lvt w=@SWN_W@ l=@SWN_L@ m=@DAMPING_M@
XS2P BS P2B OUT VDD sky130_fd_pr__pfet_01v8_lvt w=@SWP_W@ l=@SWP_L@ m=@DAMPING_M@

.ends sc_lowpass
