* pnparray_w3p4_3x3: 3 x 3 common-centroid PNP array, QA on the corners, QB on the edges, dummy in the centre with its emitter on the base
.subckt pnparray_w3p4_3x3 ea eb base vss
XQA vss base ea sky130_fd_pr__pnp_05v5_W3p40L3p40 m=4
XQB vss base eb sky130_fd_pr__pnp_05v5_W3p40L3p40 m=4
XD vss base base sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
.ends
