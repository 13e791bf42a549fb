* dnwring_n_w5l1x2: nfet of two 5/1 fingers in an isolated p-well inside a deep n-well ring
.subckt dnwring_n_w5l1x2 d g s vpw vdnw
XM d g s vpw sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=2
.ends
