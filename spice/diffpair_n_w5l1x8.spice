* diffpair_n_w5l1x8: NMOS pair, 8 fingers of 5/1 per device, end dummies off on vss
.subckt diffpair_n_w5l1x8 da db ga gb s vss
XA da ga s vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=8
XB db gb s vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=8
XDA da vss s vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=4
XDB db vss s vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=4
.ends
