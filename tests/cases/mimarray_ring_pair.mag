magic
tech sky130A
magscale 1 2
timestamp 0
<< metal3 >>
rect 0 0 600 600
rect 800 0 1400 600
rect 2400 0 3000 600
rect 3200 0 3800 600
rect 4000 0 4600 600
rect 4800 0 5400 600
rect 0 800 600 1400
rect 800 800 1400 1400
rect 1600 800 2200 1400
rect 2400 800 3000 1400
rect 3200 800 3800 1400
rect 4000 800 4600 1400
rect 4800 800 5400 1400
rect 0 1600 600 2200
rect 800 1600 1400 2200
rect 1600 1600 2200 2200
rect 2400 1600 3000 2200
rect 3200 1600 3800 2200
rect 4000 1600 4600 2200
rect 4800 1600 5400 2200
rect 0 2400 600 3000
rect 800 2400 1400 3000
rect 1600 2400 2200 3000
rect 2400 2400 3000 3000
rect 4000 2400 4600 3000
rect 4800 2400 5400 3000
<< mimcap >>
rect 100 100 500 500
rect 900 100 1300 500
rect 2500 100 2900 500
rect 3300 100 3700 500
rect 4100 100 4500 500
rect 4900 100 5300 500
rect 100 900 500 1300
rect 900 900 1300 1300
rect 1700 900 2100 1300
rect 2500 900 2900 1300
rect 3300 900 3700 1300
rect 4100 900 4500 1300
rect 4900 900 5300 1300
rect 100 1700 500 2100
rect 900 1700 1300 2100
rect 1700 1700 2100 2100
rect 2500 1700 2900 2100
rect 3300 1700 3700 2100
rect 4100 1700 4500 2100
rect 4900 1700 5300 2100
rect 100 2500 500 2900
rect 900 2500 1300 2900
rect 1700 2500 2100 2900
rect 2500 2500 2900 2900
rect 4100 2500 4500 2900
rect 4900 2500 5300 2900
<< mimcc >>
rect 250 250 350 350
rect 1050 250 1150 350
rect 2650 250 2750 350
rect 3450 250 3550 350
rect 4250 250 4350 350
rect 5050 250 5150 350
rect 250 1050 350 1150
rect 1050 1050 1150 1150
rect 1850 1050 1950 1150
rect 2650 1050 2750 1150
rect 3450 1050 3550 1150
rect 4250 1050 4350 1150
rect 5050 1050 5150 1150
rect 250 1850 350 1950
rect 1050 1850 1150 1950
rect 1850 1850 1950 1950
rect 2650 1850 2750 1950
rect 3450 1850 3550 1950
rect 4250 1850 4350 1950
rect 5050 1850 5150 1950
rect 250 2650 350 2750
rect 1050 2650 1150 2750
rect 1850 2650 1950 2750
rect 2650 2650 2750 2750
rect 4250 2650 4350 2750
rect 5050 2650 5150 2750
<< metal4 >>
rect 200 200 400 400
rect 1000 200 1200 400
rect 2600 200 2800 400
rect 3400 200 3600 400
rect 4200 200 4400 400
rect 5000 200 5200 400
rect 200 1000 400 1200
rect 1000 1000 1200 1200
rect 1800 1000 2000 1200
rect 2600 1000 2800 1200
rect 3400 1000 3600 1200
rect 4200 1000 4400 1200
rect 5000 1000 5200 1200
rect 200 1800 400 2000
rect 1000 1800 1200 2000
rect 1800 1800 2000 2000
rect 2600 1800 2800 2000
rect 3400 1800 3600 2000
rect 4200 1800 4400 2000
rect 5000 1800 5200 2000
rect 200 2600 400 2800
rect 1000 2600 1200 2800
rect 1800 2600 2000 2800
rect 2600 2600 2800 2800
rect 4200 2600 4400 2800
rect 5000 2600 5200 2800
<< labels >>
rlabel metal3 50 50 50 50 0 vss
rlabel metal4 300 210 300 210 0 vss
rlabel metal3 850 50 850 50 0 vss
rlabel metal4 1100 210 1100 210 0 vss
rlabel metal3 2450 50 2450 50 0 vss
rlabel metal4 2700 210 2700 210 0 vss
rlabel metal3 3250 50 3250 50 0 vss
rlabel metal4 3500 210 3500 210 0 vss
rlabel metal3 4050 50 4050 50 0 vss
rlabel metal4 4300 210 4300 210 0 vss
rlabel metal3 4850 50 4850 50 0 vss
rlabel metal4 5100 210 5100 210 0 vss
rlabel metal3 50 850 50 850 0 vss
rlabel metal4 300 1010 300 1010 0 vss
rlabel metal3 850 850 850 850 0 c1_bottom
rlabel metal4 1100 1010 1100 1010 0 c1_top
rlabel metal3 1650 850 1650 850 0 c2_bottom
rlabel metal4 1900 1010 1900 1010 0 c2_top
rlabel metal3 2450 850 2450 850 0 c3_bottom
rlabel metal4 2700 1010 2700 1010 0 c3_top
rlabel metal3 3250 850 3250 850 0 c2_bottom
rlabel metal4 3500 1010 3500 1010 0 c2_top
rlabel metal3 4050 850 4050 850 0 c1_bottom
rlabel metal4 4300 1010 4300 1010 0 c1_top
rlabel metal3 4850 850 4850 850 0 vss
rlabel metal4 5100 1010 5100 1010 0 vss
rlabel metal3 50 1650 50 1650 0 vss
rlabel metal4 300 1810 300 1810 0 vss
rlabel metal3 850 1650 850 1650 0 c1_bottom
rlabel metal4 1100 1810 1100 1810 0 c1_top
rlabel metal3 1650 1650 1650 1650 0 c2_bottom
rlabel metal4 1900 1810 1900 1810 0 c2_top
rlabel metal3 2450 1650 2450 1650 0 c3_bottom
rlabel metal4 2700 1810 2700 1810 0 c3_top
rlabel metal3 3250 1650 3250 1650 0 c2_bottom
rlabel metal4 3500 1810 3500 1810 0 c2_top
rlabel metal3 4050 1650 4050 1650 0 c1_bottom
rlabel metal4 4300 1810 4300 1810 0 c1_top
rlabel metal3 4850 1650 4850 1650 0 vss
rlabel metal4 5100 1810 5100 1810 0 vss
rlabel metal3 50 2450 50 2450 0 vss
rlabel metal4 300 2610 300 2610 0 vss
rlabel metal3 850 2450 850 2450 0 vss
rlabel metal4 1100 2610 1100 2610 0 vss
rlabel metal3 1650 2450 1650 2450 0 vss
rlabel metal4 1900 2610 1900 2610 0 vss
rlabel metal3 2450 2450 2450 2450 0 vss
rlabel metal4 2700 2610 2700 2610 0 vss
rlabel metal3 4050 2450 4050 2450 0 vss
rlabel metal4 4300 2610 4300 2610 0 vss
rlabel metal3 4850 2450 4850 2450 0 vss
rlabel metal4 5100 2610 5100 2610 0 vss
<< end >>
