* clockgen
* Two-phase non-overlapping clock with advanced phases and complements

.subckt clockgen VDD VSS CLK P1 P1B P1A P1AB P2 P2B P2A P2AB

* clock inverter
XCKN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=@LOGICN_W@ l=@LOGICN_L@ m=@LOGICN_M@
XCKP CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=@LOGICP_W@ l=@LOGICP_L@ m=@LOGICP_M@

* phase 1 NAND, released by phase 2
XNA1 NA CLK SA VSS sky130_fd_pr__nfet_01v8 w=@NANDN_W@ l=@NANDN_L@ m=@NANDN_M@
XNA2 SA F2 VSS VSS sky130_fd_pr__nfet_01v8 w=@NANDN_W@ l=@NANDN_L@ m=@NANDN_M@
XPA1 NA CLK VDD VDD sky130_fd_pr__pfet_01v8 w=@NANDP_W@ l=@NANDP_L@ m=@NANDP_M@
XPA2 NA F2 VDD VDD sky130_fd_pr__pfet_01v8 w=@NANDP_W@ l=@NANDP_L@ m=@NANDP_M@
XA0N A0 NA VSS VSS sky130_fd_pr__nfet_01v8 w=@LOGICN_W@ l=@LOGICN_L@ m=@LOGICN_M@
XA0P A0 NA VDD VDD sky130_fd_pr__pfet_01v8 w=@LOGICP_W@ l=@LOGICP_L@ m=@LOGICP_M@

* phase 1 delay, tap for the advanced phase, advance
@CHAIN A0 E1 delay@
@CHAIN E1 L1 advance@

* phase 1 outputs and feedback
XM1N M1 L1 VSS VSS sky130_fd_pr__nfet_01v8 w=@LOGICN_W@ l=@LOGICN_L@ m=@LOGICN_M@
XM1P M1 L1 VDD VDD sky130_fd_pr__pfet_01v8 w=@LOGICP_W@ l=@LOGICP_L@ m=@LOGICP_M@
XO1N P1 M1 VSS VSS sky130_fd_pr__nfet_01v8 w=@DRIVERN_W@ l=@DRIVERN_L@ m=@DRIVERN_M@
XO1P P1 M1 VDD VDD sky130_fd_pr__pfet_01v8 w=@DRIVERP_W@ l=@DRIVERP_L@ m=@DRIVERP_M@
XB1N P1B L1 VSS VSS sky130_fd_pr__nfet_01v8 w=@DRIVERN_W@ l=@DRIVERN_L@ m=@DRIVERN_M@
XB1P P1B L1 VDD VDD sky130_fd_pr__pfet_01v8 w=@DRIVERP_W@ l=@DRIVERP_L@ m=@DRIVERP_M@
XF1N F1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=@LOGICN_W@ l=@LOGICN_L@ m=@LOGICN_M@
XF1P F1 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=@LOGICP_W@ l=@LOGICP_L@ m=@LOGICP_M@

* advanced phase 1: falls with the tap, rises with P1
XC1N1 P1AB E1 SC1 VSS sky130_fd_pr__nfet_01v8 w=@GATEN_W@ l=@GATEN_L@ m=@GATEN_M@
XC1N2 SC1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=@GATEN_W@ l=@GATEN_L@ m=@GATEN_M@
XC1P1 P1AB E1 VDD VDD sky130_fd_pr__pfet_01v8 w=@GATEP_W@ l=@GATEP_L@ m=@GATEP_M@
XC1P2 P1AB P1 VDD VDD sky130_fd_pr__pfet_01v8 w=@GATEP_W@ l=@GATEP_L@ m=@GATEP_M@
XA1N P1A P1AB VSS VSS sky130_fd_pr__nfet_01v8 w=@DRIVERN_W@ l=@DRIVERN_L@ m=@DRIVERN_M@
XA1P P1A P1AB VDD VDD sky130_fd_pr__pfet_01v8 w=@DRIVERP_W@ l=@DRIVERP_L@ m=@DRIVERP_M@

* phase 2 NAND, released by phase 1
XNB1 NB CLKB SB VSS sky130_fd_pr__nfet_01v8 w=@NANDN_W@ l=@NANDN_L@ m=@NANDN_M@
XNB2 SB F1 VSS VSS sky130_fd_pr__nfet_01v8 w=@NANDN_W@ l=@NANDN_L@ m=@NANDN_M@
XPB1 NB CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=@NANDP_W@ l=@NANDP_L@ m=@NANDP_M@
XPB2 NB F1 VDD VDD sky130_fd_pr__pfet_01v8 w=@NANDP_W@ l=@NANDP_L@ m=@NANDP_M@
XB0N B0 NB VSS VSS sky130_fd_pr__nfet_01v8 w=@LOGICN_W@ l=@LOGICN_L@ m=@LOGICN_M@
XB0P B0 NB VDD VDD sky130_fd_pr__pfet_01v8 w=@LOGICP_W@ l=@LOGICP_L@ m=@LOGICP_M@

* phase 2 delay, tap for the advanced phase, advance
@CHAIN B0 E2 delay@
@CHAIN E2 L2 advance@

* phase 2 outputs and feedback
XM2N M2 L2 VSS VSS sky130_fd_pr__nfet_01v8 w=@LOGICN_W@ l=@LOGICN_L@ m=@LOGICN_M@
XM2P M2 L2 VDD VDD sky130_fd_pr__pfet_01v8 w=@LOGICP_W@ l=@LOGICP_L@ m=@LOGICP_M@
XO2N P2 M2 VSS VSS sky130_fd_pr__nfet_01v8 w=@DRIVERN_W@ l=@DRIVERN_L@ m=@DRIVERN_M@
XO2P P2 M2 VDD VDD sky130_fd_pr__pfet_01v8 w=@DRIVERP_W@ l=@DRIVERP_L@ m=@DRIVERP_M@
XB2N P2B L2 VSS VSS sky130_fd_pr__nfet_01v8 w=@DRIVERN_W@ l=@DRIVERN_L@ m=@DRIVERN_M@
XB2P P2B L2 VDD VDD sky130_fd_pr__pfet_01v8 w=@DRIVERP_W@ l=@DRIVERP_L@ m=@DRIVERP_M@
XF2N F2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=@LOGICN_W@ l=@LOGICN_L@ m=@LOGICN_M@
XF2P F2 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=@LOGICP_W@ l=@LOGICP_L@ m=@LOGICP_M@

* advanced phase 2: falls with the tap, rises with P2
XC2N1 P2AB E2 SC2 VSS sky130_fd_pr__nfet_01v8 w=@GATEN_W@ l=@GATEN_L@ m=@GATEN_M@
XC2N2 SC2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=@GATEN_W@ l=@GATEN_L@ m=@GATEN_M@
XC2P1 P2AB E2 VDD VDD sky130_fd_pr__pfet_01v8 w=@GATEP_W@ l=@GATEP_L@ m=@GATEP_M@
XC2P2 P2AB P2 VDD VDD sky130_fd_pr__pfet_01v8 w=@GATEP_W@ l=@GATEP_L@ m=@GATEP_M@
XA2N P2A P2AB VSS VSS sky130_fd_pr__nfet_01v8 w=@DRIVERN_W@ l=@DRIVERN_L@ m=@DRIVERN_M@
XA2P P2A P2AB VDD VDD sky130_fd_pr__pfet_01v8 w=@DRIVERP_W@ l=@DRIVERP_L@ m=@DRIVERP_M@

.ends clockgen
