* hall_bias
* Clock-referenced Hall bias: SC resistor, holding capacitor, loop amplifier,
* cascoded PMOS mirror with a filtered gate for the output branches

.subckt hall_bias VDD VSS CLK VREF IHALL IBIAS

* clock phases and the loop amplifier: X on the non-inverting input
XCK VDD VSS CLK P1 P1B P1A P1AB P2 P2B P2A P2AB clockgen
XLA VDD VSS X VREF G loop_amp

* SC resistor: both plates at VREF in phase 1, top plate on X and bottom plate
* on VSS in phase 2; the top-plate switches open on the advanced phases
XCR T B sky130_fd_pr__cap_mim_m3_1 w=@UNIT_W@ l=@UNIT_L@ m=@CR_M@
XCRD VSS VSS sky130_fd_pr__cap_mim_m3_1 w=@UNIT_W@ l=@UNIT_L@ m=@CRD_M@
XT1N T P1A VREF VSS sky130_fd_pr__nfet_01v8_lvt w=@SWN_W@ l=@SWN_L@ m=@SWN_M@
XT1P T P1AB VREF VDD sky130_fd_pr__pfet_01v8_lvt w=@SWP_W@ l=@SWP_L@ m=@SWP_M@
XT2N T P2A X VSS sky130_fd_pr__nfet_01v8_lvt w=@SWN_W@ l=@SWN_L@ m=@SWN_M@
XT2P T P2AB X VDD sky130_fd_pr__pfet_01v8_lvt w=@SWP_W@ l=@SWP_L@ m=@SWP_M@
XB1N B P1 VREF VSS sky130_fd_pr__nfet_01v8_lvt w=@SWN_W@ l=@SWN_L@ m=@SWN_M@
XB1P B P1B VREF VDD sky130_fd_pr__pfet_01v8_lvt w=@SWP_W@ l=@SWP_L@ m=@SWP_M@
XB2N B P2 VSS VSS sky130_fd_pr__nfet_01v8 w=@SWG_W@ l=@SWG_L@ m=@SWG_M@

* holding capacitor CX and gate capacitor CG, inverted MOS capacitors to VSS
XCX VSS X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=@CX_W@ l=@CX_L@ m=@CX_M@
XCG VSS G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=@CG_W@ l=@CG_L@ m=@CG_M@

* gate filter of the output branches only
XRF G GF VSS sky130_fd_pr__res_xhigh_po_0p35 l=@RF_L@
XCF VSS GF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=@CF_W@ l=@CF_L@ m=@CF_M@

* cascode gate: a PMOS diode fed by a resistor to VSS
XMPD VPC VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=@CBIAS_W@ l=@CBIAS_L@ m=@CBIAS_M@
XRPC VPC VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=@RPC_L@

* mirror: reference unit into X, one unit sourcing IBIAS, M units into IHALL
XMR NR G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=@MIRROR_W@ l=@MIRROR_L@ m=@MIRROR_M@
XMRC X VPC NR VDD sky130_fd_pr__pfet_01v8_lvt w=@CASC_W@ l=@CASC_L@ m=@CASC_M@
XMB NB GF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=@MIRROR_W@ l=@MIRROR_L@ m=@MIRROR_M@
XMBC IBIAS VPC NB VDD sky130_fd_pr__pfet_01v8_lvt w=@CASC_W@ l=@CASC_L@ m=@CASC_M@
XMO NO GF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=@MIRROR_W@ l=@MIRROR_L@ m=@OUT_M@
XMOC IHALL VPC NO VDD sky130_fd_pr__pfet_01v8_lvt w=@CASC_W@ l=@CASC_L@ m=@CASC_OUT_M@

* dummy fingers at both ends of every line of the mirror's bottom devices,
* off with every terminal on VDD
XMDM VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=@MIRROR_W@ l=@MIRROR_L@ m=@MIRROR_DUMMY_M@

.ends hall_bias
