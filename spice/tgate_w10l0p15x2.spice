* tgate_w10l0p15x2: driven-node switch, two 10/0.15 fingers per device, one-finger dummies on b
.subckt tgate_w10l0p15x2 a b on off vdd vss
XN a on b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 m=2
XP a off b vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 m=2
XND b off b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 m=1
XPD b on b vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 m=1
.ends
