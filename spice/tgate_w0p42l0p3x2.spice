* tgate_w0p42l0p3x2: summing-node switch, two 0.42/0.3 fingers per device, one-finger dummies on b
.subckt tgate_w0p42l0p3x2 a b on off vdd vss
XN a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 m=2
XP a off b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 m=2
XND b off b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 m=1
XPD b on b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 m=1
.ends
