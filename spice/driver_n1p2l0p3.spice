* driver_n1p2l0p3: two inverters, off the complement of in and on its copy
.subckt driver_n1p2l0p3 in on off vdd vss
XN1 off in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 m=1 mult=1
XP1 off in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 m=1 mult=1
XN2 on off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 m=1 mult=1
XP2 on off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 m=1 mult=1
.ends
