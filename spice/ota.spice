* ota
* Two-stage Miller OTA: NMOS-input folded cascode, common-source second stage

.subckt ota VDD VSS INP INN OUT IBIAS

* bias from IBIAS
XMB1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=@MB1_W@ l=@MB1_L@ m=@MB1_M@
XMB2 PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=@MB2_W@ l=@MB2_L@ m=@MB2_M@
XMB3 PC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=@MB3_W@ l=@MB3_L@ m=@MB3_M@
XMB6 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=@MB6_W@ l=@MB6_L@ m=@MB6_M@
XMB7 PC PC VDD VDD sky130_fd_pr__pfet_01v8 w=@MB7_W@ l=@MB7_L@ m=@MB7_M@
XMB5 NC PB VDD VDD sky130_fd_pr__pfet_01v8 w=@MB5_W@ l=@MB5_L@ m=@MB5_M@
XMB4 NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=@MB4_W@ l=@MB4_L@ m=@MB4_M@

* input pair and tail
XMT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=@MT_W@ l=@MT_L@ m=@MT_M@
XM1 F1 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=@M1_W@ l=@M1_L@ m=@M1_M@
XM2 F2 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=@M2_W@ l=@M2_L@ m=@M2_M@

* dummy fingers at the ends of the pair rows, off with their gates on VSS
* MDA and MDB are drawn only in rows with an odd finger count, and emit leaves out lines with m=0
XMD TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=@M1_W@ l=@M1_L@ m=@MD_M@
XMDA F1 VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=@M1_W@ l=@M1_L@ m=@MDA_M@
XMDB F2 VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=@M2_W@ l=@M2_L@ m=@MDB_M@

* folded cascode
XM3 F1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=@M3_W@ l=@M3_L@ m=@M3_M@
XM4 F2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=@M4_W@ l=@M4_L@ m=@M4_M@
XM5 N1 PC F1 VDD sky130_fd_pr__pfet_01v8 w=@M5_W@ l=@M5_L@ m=@M5_M@
XM6 O1 PC F2 VDD sky130_fd_pr__pfet_01v8 w=@M6_W@ l=@M6_L@ m=@M6_M@
XM7 N1 NC S1 VSS sky130_fd_pr__nfet_01v8 w=@M7_W@ l=@M7_L@ m=@M7_M@
XM8 O1 NC S2 VSS sky130_fd_pr__nfet_01v8 w=@M8_W@ l=@M8_L@ m=@M8_M@
XM9 S1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=@M9_W@ l=@M9_L@ m=@M9_M@
XM10 S2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=@M10_W@ l=@M10_L@ m=@M10_M@

* second stage and compensation
XM11 OUT O1 VSS VSS sky130_fd_pr__nfet_01v8 w=@M11_W@ l=@M11_L@ m=@M11_M@
XM12 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=@M12_W@ l=@M12_L@ m=@M12_M@
XRZ O1 CZ VSS sky130_fd_pr__res_xhigh_po_0p69 l=@RZ_L@
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=@CC_W@ l=@CC_L@ m=@CC_M@

.ends ota
