* bank_p_w5l4_1x4x4: pfet mirror of 5/4 um fingers, a reference finger and two branches of four
.subckt bank_p_w5l4_1x4x4 dref da db g vdd
XREF dref g vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=1 m=1
XA da g vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=1 m=4
XB db g vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=1 m=4
XDREF dref vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=1 m=1
XDUMMY vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=1 m=3
.ends
