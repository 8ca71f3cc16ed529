* loop_amp
* Degenerated NMOS pair folded into a cascoded output, with its own bias

.subckt loop_amp VDD VSS INP INN G

* bias current set by a resistor from VDD
XRB VDD VNC VSS sky130_fd_pr__res_xhigh_po_0p35 l=@RB_L@
XRN VNC VBN VSS sky130_fd_pr__res_xhigh_po_0p35 l=@RN_L@
XMBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=@NBIAS_W@ l=@NBIAS_L@ m=@NBIAS_M@
XMBS VPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=@NBIAS_W@ l=@NBIAS_L@ m=@NBIAS_M@
XRP VBP VPC VSS sky130_fd_pr__res_xhigh_po_0p35 l=@RP_L@
XMBP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=@PBIAS_W@ l=@PBIAS_L@ m=@PBIAS_M@

* input pair with split tails, degenerated and clamped between the sources
XM1 F1 INP S1 VSS sky130_fd_pr__nfet_01v8 w=@PAIR_W@ l=@PAIR_L@ m=@PAIR_M@
XM2 F2 INN S2 VSS sky130_fd_pr__nfet_01v8 w=@PAIR_W@ l=@PAIR_L@ m=@PAIR_M@
XRD S1 S2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=@RD_L@
XMD1 S1 S1 S2 VSS sky130_fd_pr__nfet_01v8 w=@CLAMP_W@ l=@CLAMP_L@ m=@CLAMP_M@
XMD2 S2 S2 S1 VSS sky130_fd_pr__nfet_01v8 w=@CLAMP_W@ l=@CLAMP_L@ m=@CLAMP_M@
XMT1 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=@TAIL_W@ l=@TAIL_L@ m=@TAIL_M@
XMT2 S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=@TAIL_W@ l=@TAIL_L@ m=@TAIL_M@

* folded cascode
XMP1 F1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=@FOLD_W@ l=@FOLD_L@ m=@FOLD_M@
XMP2 F2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=@FOLD_W@ l=@FOLD_L@ m=@FOLD_M@
XMPC1 D1 VPC F1 VDD sky130_fd_pr__pfet_01v8 w=@PCASC_W@ l=@PCASC_L@ m=@PCASC_M@
XMPC2 G VPC F2 VDD sky130_fd_pr__pfet_01v8 w=@PCASC_W@ l=@PCASC_L@ m=@PCASC_M@
XMNC1 D1 VNC N1 VSS sky130_fd_pr__nfet_01v8 w=@NCASC_W@ l=@NCASC_L@ m=@NCASC_M@
XMNC2 G VNC N2 VSS sky130_fd_pr__nfet_01v8 w=@NCASC_W@ l=@NCASC_L@ m=@NCASC_M@
XMN1 N1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=@NMIRROR_W@ l=@NMIRROR_L@ m=@NMIRROR_M@
XMN2 N2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=@NMIRROR_W@ l=@NMIRROR_L@ m=@NMIRROR_M@

.ends loop_amp
