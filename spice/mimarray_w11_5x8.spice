* mimarray_w11_5x8: MiM units of 11 x 11 um, C1, C2 and C4 of 6 units and C3 of 2 per side, 30 ring dummies on vss
.subckt mimarray_w11_5x8 c1p_top c1p_bottom c1n_top c1n_bottom c2p_top c2p_bottom c2n_top c2n_bottom
+ c3p_top c3p_bottom c3n_top c3n_bottom c4p_top c4p_bottom c4n_top c4n_bottom vss
XC1P c1p_top c1p_bottom sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=6
XC1N c1n_top c1n_bottom sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=6
XC2P c2p_top c2p_bottom sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=6
XC2N c2n_top c2n_bottom sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=6
XC3P c3p_top c3p_bottom sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=2
XC3N c3n_top c3n_bottom sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=2
XC4P c4p_top c4p_bottom sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=6
XC4N c4n_top c4n_bottom sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=6
XD vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=30
.ends
