* ptapring_n_w5l1x2: nfet of two 5/1 fingers inside a p-tap ring on vss
.subckt ptapring_n_w5l1x2 d g s vss
XM d g s vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=2
.ends
