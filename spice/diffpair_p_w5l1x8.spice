* diffpair_p_w5l1x8: PMOS input pair, 8 fingers of 5/1 per device, end dummies off on vdd
.subckt diffpair_p_w5l1x8 da db ga gb s vdd
XA da ga s s sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 m=8
XB db gb s s sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 m=8
XDA da vdd s s sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 m=4
XDB db vdd s s sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 m=4
.ends
