magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 2000 100
rect 0 1900 2000 2000
rect 0 100 100 1000
rect 0 1001 100 1900
rect 1900 100 2000 1900
<< nmos >>
rect 900 600 940 1400
<< ndiff >>
rect 800 600 900 1400
rect 940 600 1040 1400
<< end >>
