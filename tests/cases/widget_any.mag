magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 256 600 286 1000
rect 342 600 372 1000
rect 1256 600 1286 1000
<< ndiff >>
rect 200 600 256 1000
rect 286 600 342 1000
rect 372 600 428 1000
rect 1200 600 1256 1000
rect 1286 600 1342 1000
<< poly >>
rect 256 1000 286 1100
rect 342 1000 372 1100
rect 1256 1000 1286 1100
<< labels >>
rlabel ndiff 210 700 210 700 0 a
rlabel ndiff 296 700 296 700 0 b
rlabel ndiff 390 700 390 700 0 a
rlabel ndiff 1210 700 1210 700 0 b
rlabel ndiff 1300 700 1300 700 0 b
rlabel poly 260 1050 260 1050 0 on
rlabel poly 346 1050 346 1050 0 on
rlabel poly 1260 1050 1260 1050 0 off
<< end >>
