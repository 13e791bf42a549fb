* mirror_n_w1l4c2_1x4x4: cascode mirror, units of two 1/4 mirror and two 1/2 cascode fingers, ratio 1:4:4
.subckt mirror_n_w1l4c2_1x4x4 dref da db xref xa xb cref ca cb g vss
XMREF xref g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 m=2
XCREF dref cref xref vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m=2
XMA xa g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 m=8
XCA da ca xa vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m=8
XMB xb g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 m=8
XCB db cb xb vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m=8
XDUMMY vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 m=6
.ends
