magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 256 600 455 1600
rect 511 600 711 1600
rect 767 600 967 1600
rect 1023 600 1223 1600
rect 1279 600 1479 1600
rect 1535 600 1735 1600
<< ndiff >>
rect 200 600 256 1600
rect 455 600 511 1600
rect 711 600 767 1600
rect 967 600 1023 1600
rect 1223 600 1279 1600
rect 1479 600 1535 1600
rect 1735 600 1791 1600
<< poly >>
rect 256 1600 455 1700
rect 511 1600 711 1700
rect 767 1600 967 1700
rect 1023 1600 1223 1700
rect 1279 1600 1479 1700
rect 1535 1600 1735 1700
<< psubdiff >>
rect 0 0 1991 100
rect 0 1900 1991 2000
rect 0 100 100 1000
rect 0 1000 100 1900
rect 1891 100 1991 1900
<< labels >>
rlabel poly 266 1650 266 1650 0 vss
rlabel poly 521 1650 521 1650 0 ga
rlabel poly 777 1650 777 1650 0 gb
rlabel poly 1033 1650 1033 1650 0 gb
rlabel poly 1289 1650 1289 1650 0 ga
rlabel poly 1545 1650 1545 1650 0 vss
<< end >>
