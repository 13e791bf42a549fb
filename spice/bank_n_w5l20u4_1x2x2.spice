* bank_n_w5l20u4_1x2x2: stacked nfet chains of a 4/5 um finger over a 20/5 um finger, reference chain and two branches of two chains
.subckt bank_n_w5l20u4_1x2x2 dref da db xref xa xb g vss
XREF1 dref g xref vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 m=1
XREF2 xref g vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 m=1
XA1 da g xa vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 m=2
XA2 xa g vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 m=2
XB1 db g xb vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 m=2
XB2 xb g vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 m=2
XDREF dref vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 m=1
XDUMMY vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 m=3
.ends
