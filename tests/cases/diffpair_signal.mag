magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 256 600 456 1600
rect 512 600 712 1600
rect 768 600 968 1600
rect 1024 600 1224 1600
rect 1280 600 1480 1600
rect 1536 600 1736 1600
<< ndiff >>
rect 200 600 256 1600
rect 456 600 512 1600
rect 712 600 768 1600
rect 968 600 1024 1600
rect 1224 600 1280 1600
rect 1480 600 1536 1600
rect 1736 600 1792 1600
<< poly >>
rect 256 1600 456 1700
rect 512 1600 712 1700
rect 768 1600 968 1700
rect 1024 1600 1224 1700
rect 1280 1600 1480 1700
rect 1536 1600 1736 1700
<< psubdiff >>
rect 0 0 1992 100
rect 0 1900 1992 2000
rect 0 100 100 1000
rect 0 1000 100 1900
rect 1892 100 1992 1900
<< labels >>
rlabel poly 266 1650 266 1650 0 vss
rlabel poly 522 1650 522 1650 0 ga
rlabel poly 778 1650 778 1650 0 gb
rlabel poly 1034 1650 1034 1650 0 gb
rlabel poly 1290 1650 1290 1650 0 ga
rlabel poly 1546 1650 1546 1650 0 ga
<< end >>
