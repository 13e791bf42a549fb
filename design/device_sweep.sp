gate sweeps of the core devices for the gm/Id tables

.include header.spice
.include stack.spice

* one finger of W = 5 um and one of W = 1 um at each length, body at the source, the pfet mirrored below ground
xn0p5 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1
xn1 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
xn2 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1
xn4 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1
xn8 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1
xn12 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=12 nf=1
xn16 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=16 nf=1
xn20 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1
xnw0p5 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xnw1 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
xnw2 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
xnw4 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
xnw8 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1
xnw12 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1
xnw16 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1
xnw20 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1
xp0p5 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1
xp1 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1
xp2 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
xp4 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 w=5 l=4 nf=1
xp8 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 w=5 l=8 nf=1
xp12 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 w=5 l=12 nf=1
xp16 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 w=5 l=16 nf=1
xp20 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 w=5 l=20 nf=1
xpw0p5 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
xpw1 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1
xpw2 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1
xpw4 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1
xpw8 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1
xpw12 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 w=1 l=12 nf=1
xpw16 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1
xpw20 pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1

* stacked nfet, two fingers of W = 5 um in series, body on ground
xnlower nmiddle ngate 0 0 sky130_fd_pr__nfet_01v8 w=5 l={nfet_lower} nf=1
xnupper ndrain ngate nmiddle 0 sky130_fd_pr__nfet_01v8 w=5 l={nfet_upper} nf=1

vgate ngate 0 0
vdrain ndrain 0 0.15
egate pgate 0 ngate 0 -1
edrain pdrain 0 ndrain 0 -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @m.xn0p5.msky130_fd_pr__nfet_01v8[id] @m.xn0p5.msky130_fd_pr__nfet_01v8[gm] @m.xn0p5.msky130_fd_pr__nfet_01v8[gds] @m.xn0p5.msky130_fd_pr__nfet_01v8[gmbs] @m.xn0p5.msky130_fd_pr__nfet_01v8[vth] @m.xn0p5.msky130_fd_pr__nfet_01v8[vdsat] @m.xn0p5.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn1.msky130_fd_pr__nfet_01v8[id] @m.xn1.msky130_fd_pr__nfet_01v8[gm] @m.xn1.msky130_fd_pr__nfet_01v8[gds] @m.xn1.msky130_fd_pr__nfet_01v8[gmbs] @m.xn1.msky130_fd_pr__nfet_01v8[vth] @m.xn1.msky130_fd_pr__nfet_01v8[vdsat] @m.xn1.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn2.msky130_fd_pr__nfet_01v8[id] @m.xn2.msky130_fd_pr__nfet_01v8[gm] @m.xn2.msky130_fd_pr__nfet_01v8[gds] @m.xn2.msky130_fd_pr__nfet_01v8[gmbs] @m.xn2.msky130_fd_pr__nfet_01v8[vth] @m.xn2.msky130_fd_pr__nfet_01v8[vdsat] @m.xn2.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn4.msky130_fd_pr__nfet_01v8[id] @m.xn4.msky130_fd_pr__nfet_01v8[gm] @m.xn4.msky130_fd_pr__nfet_01v8[gds] @m.xn4.msky130_fd_pr__nfet_01v8[gmbs] @m.xn4.msky130_fd_pr__nfet_01v8[vth] @m.xn4.msky130_fd_pr__nfet_01v8[vdsat] @m.xn4.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn8.msky130_fd_pr__nfet_01v8[id] @m.xn8.msky130_fd_pr__nfet_01v8[gm] @m.xn8.msky130_fd_pr__nfet_01v8[gds] @m.xn8.msky130_fd_pr__nfet_01v8[gmbs] @m.xn8.msky130_fd_pr__nfet_01v8[vth] @m.xn8.msky130_fd_pr__nfet_01v8[vdsat] @m.xn8.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn12.msky130_fd_pr__nfet_01v8[id] @m.xn12.msky130_fd_pr__nfet_01v8[gm] @m.xn12.msky130_fd_pr__nfet_01v8[gds] @m.xn12.msky130_fd_pr__nfet_01v8[gmbs] @m.xn12.msky130_fd_pr__nfet_01v8[vth] @m.xn12.msky130_fd_pr__nfet_01v8[vdsat] @m.xn12.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn16.msky130_fd_pr__nfet_01v8[id] @m.xn16.msky130_fd_pr__nfet_01v8[gm] @m.xn16.msky130_fd_pr__nfet_01v8[gds] @m.xn16.msky130_fd_pr__nfet_01v8[gmbs] @m.xn16.msky130_fd_pr__nfet_01v8[vth] @m.xn16.msky130_fd_pr__nfet_01v8[vdsat] @m.xn16.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn20.msky130_fd_pr__nfet_01v8[id] @m.xn20.msky130_fd_pr__nfet_01v8[gm] @m.xn20.msky130_fd_pr__nfet_01v8[gds] @m.xn20.msky130_fd_pr__nfet_01v8[gmbs] @m.xn20.msky130_fd_pr__nfet_01v8[vth] @m.xn20.msky130_fd_pr__nfet_01v8[vdsat] @m.xn20.msky130_fd_pr__nfet_01v8[cgg]
save @m.xp0p5.msky130_fd_pr__pfet_01v8[id] @m.xp0p5.msky130_fd_pr__pfet_01v8[gm] @m.xp0p5.msky130_fd_pr__pfet_01v8[gds] @m.xp0p5.msky130_fd_pr__pfet_01v8[gmbs] @m.xp0p5.msky130_fd_pr__pfet_01v8[vth] @m.xp0p5.msky130_fd_pr__pfet_01v8[vdsat] @m.xp0p5.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp1.msky130_fd_pr__pfet_01v8[id] @m.xp1.msky130_fd_pr__pfet_01v8[gm] @m.xp1.msky130_fd_pr__pfet_01v8[gds] @m.xp1.msky130_fd_pr__pfet_01v8[gmbs] @m.xp1.msky130_fd_pr__pfet_01v8[vth] @m.xp1.msky130_fd_pr__pfet_01v8[vdsat] @m.xp1.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp2.msky130_fd_pr__pfet_01v8[id] @m.xp2.msky130_fd_pr__pfet_01v8[gm] @m.xp2.msky130_fd_pr__pfet_01v8[gds] @m.xp2.msky130_fd_pr__pfet_01v8[gmbs] @m.xp2.msky130_fd_pr__pfet_01v8[vth] @m.xp2.msky130_fd_pr__pfet_01v8[vdsat] @m.xp2.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp4.msky130_fd_pr__pfet_01v8[id] @m.xp4.msky130_fd_pr__pfet_01v8[gm] @m.xp4.msky130_fd_pr__pfet_01v8[gds] @m.xp4.msky130_fd_pr__pfet_01v8[gmbs] @m.xp4.msky130_fd_pr__pfet_01v8[vth] @m.xp4.msky130_fd_pr__pfet_01v8[vdsat] @m.xp4.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp8.msky130_fd_pr__pfet_01v8[id] @m.xp8.msky130_fd_pr__pfet_01v8[gm] @m.xp8.msky130_fd_pr__pfet_01v8[gds] @m.xp8.msky130_fd_pr__pfet_01v8[gmbs] @m.xp8.msky130_fd_pr__pfet_01v8[vth] @m.xp8.msky130_fd_pr__pfet_01v8[vdsat] @m.xp8.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp12.msky130_fd_pr__pfet_01v8[id] @m.xp12.msky130_fd_pr__pfet_01v8[gm] @m.xp12.msky130_fd_pr__pfet_01v8[gds] @m.xp12.msky130_fd_pr__pfet_01v8[gmbs] @m.xp12.msky130_fd_pr__pfet_01v8[vth] @m.xp12.msky130_fd_pr__pfet_01v8[vdsat] @m.xp12.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp16.msky130_fd_pr__pfet_01v8[id] @m.xp16.msky130_fd_pr__pfet_01v8[gm] @m.xp16.msky130_fd_pr__pfet_01v8[gds] @m.xp16.msky130_fd_pr__pfet_01v8[gmbs] @m.xp16.msky130_fd_pr__pfet_01v8[vth] @m.xp16.msky130_fd_pr__pfet_01v8[vdsat] @m.xp16.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp20.msky130_fd_pr__pfet_01v8[id] @m.xp20.msky130_fd_pr__pfet_01v8[gm] @m.xp20.msky130_fd_pr__pfet_01v8[gds] @m.xp20.msky130_fd_pr__pfet_01v8[gmbs] @m.xp20.msky130_fd_pr__pfet_01v8[vth] @m.xp20.msky130_fd_pr__pfet_01v8[vdsat] @m.xp20.msky130_fd_pr__pfet_01v8[cgg]

save @m.xnw0p5.msky130_fd_pr__nfet_01v8[id] @m.xnw0p5.msky130_fd_pr__nfet_01v8[gm] @m.xnw0p5.msky130_fd_pr__nfet_01v8[gds] @m.xnw0p5.msky130_fd_pr__nfet_01v8[gmbs] @m.xnw0p5.msky130_fd_pr__nfet_01v8[vth] @m.xnw0p5.msky130_fd_pr__nfet_01v8[vdsat] @m.xnw0p5.msky130_fd_pr__nfet_01v8[cgg]
save @m.xnw1.msky130_fd_pr__nfet_01v8[id] @m.xnw1.msky130_fd_pr__nfet_01v8[gm] @m.xnw1.msky130_fd_pr__nfet_01v8[gds] @m.xnw1.msky130_fd_pr__nfet_01v8[gmbs] @m.xnw1.msky130_fd_pr__nfet_01v8[vth] @m.xnw1.msky130_fd_pr__nfet_01v8[vdsat] @m.xnw1.msky130_fd_pr__nfet_01v8[cgg]
save @m.xnw2.msky130_fd_pr__nfet_01v8[id] @m.xnw2.msky130_fd_pr__nfet_01v8[gm] @m.xnw2.msky130_fd_pr__nfet_01v8[gds] @m.xnw2.msky130_fd_pr__nfet_01v8[gmbs] @m.xnw2.msky130_fd_pr__nfet_01v8[vth] @m.xnw2.msky130_fd_pr__nfet_01v8[vdsat] @m.xnw2.msky130_fd_pr__nfet_01v8[cgg]
save @m.xnw4.msky130_fd_pr__nfet_01v8[id] @m.xnw4.msky130_fd_pr__nfet_01v8[gm] @m.xnw4.msky130_fd_pr__nfet_01v8[gds] @m.xnw4.msky130_fd_pr__nfet_01v8[gmbs] @m.xnw4.msky130_fd_pr__nfet_01v8[vth] @m.xnw4.msky130_fd_pr__nfet_01v8[vdsat] @m.xnw4.msky130_fd_pr__nfet_01v8[cgg]
save @m.xnw8.msky130_fd_pr__nfet_01v8[id] @m.xnw8.msky130_fd_pr__nfet_01v8[gm] @m.xnw8.msky130_fd_pr__nfet_01v8[gds] @m.xnw8.msky130_fd_pr__nfet_01v8[gmbs] @m.xnw8.msky130_fd_pr__nfet_01v8[vth] @m.xnw8.msky130_fd_pr__nfet_01v8[vdsat] @m.xnw8.msky130_fd_pr__nfet_01v8[cgg]
save @m.xnw12.msky130_fd_pr__nfet_01v8[id] @m.xnw12.msky130_fd_pr__nfet_01v8[gm] @m.xnw12.msky130_fd_pr__nfet_01v8[gds] @m.xnw12.msky130_fd_pr__nfet_01v8[gmbs] @m.xnw12.msky130_fd_pr__nfet_01v8[vth] @m.xnw12.msky130_fd_pr__nfet_01v8[vdsat] @m.xnw12.msky130_fd_pr__nfet_01v8[cgg]
save @m.xnw16.msky130_fd_pr__nfet_01v8[id] @m.xnw16.msky130_fd_pr__nfet_01v8[gm] @m.xnw16.msky130_fd_pr__nfet_01v8[gds] @m.xnw16.msky130_fd_pr__nfet_01v8[gmbs] @m.xnw16.msky130_fd_pr__nfet_01v8[vth] @m.xnw16.msky130_fd_pr__nfet_01v8[vdsat] @m.xnw16.msky130_fd_pr__nfet_01v8[cgg]
save @m.xnw20.msky130_fd_pr__nfet_01v8[id] @m.xnw20.msky130_fd_pr__nfet_01v8[gm] @m.xnw20.msky130_fd_pr__nfet_01v8[gds] @m.xnw20.msky130_fd_pr__nfet_01v8[gmbs] @m.xnw20.msky130_fd_pr__nfet_01v8[vth] @m.xnw20.msky130_fd_pr__nfet_01v8[vdsat] @m.xnw20.msky130_fd_pr__nfet_01v8[cgg]
save @m.xpw0p5.msky130_fd_pr__pfet_01v8[id] @m.xpw0p5.msky130_fd_pr__pfet_01v8[gm] @m.xpw0p5.msky130_fd_pr__pfet_01v8[gds] @m.xpw0p5.msky130_fd_pr__pfet_01v8[gmbs] @m.xpw0p5.msky130_fd_pr__pfet_01v8[vth] @m.xpw0p5.msky130_fd_pr__pfet_01v8[vdsat] @m.xpw0p5.msky130_fd_pr__pfet_01v8[cgg]
save @m.xpw1.msky130_fd_pr__pfet_01v8[id] @m.xpw1.msky130_fd_pr__pfet_01v8[gm] @m.xpw1.msky130_fd_pr__pfet_01v8[gds] @m.xpw1.msky130_fd_pr__pfet_01v8[gmbs] @m.xpw1.msky130_fd_pr__pfet_01v8[vth] @m.xpw1.msky130_fd_pr__pfet_01v8[vdsat] @m.xpw1.msky130_fd_pr__pfet_01v8[cgg]
save @m.xpw2.msky130_fd_pr__pfet_01v8[id] @m.xpw2.msky130_fd_pr__pfet_01v8[gm] @m.xpw2.msky130_fd_pr__pfet_01v8[gds] @m.xpw2.msky130_fd_pr__pfet_01v8[gmbs] @m.xpw2.msky130_fd_pr__pfet_01v8[vth] @m.xpw2.msky130_fd_pr__pfet_01v8[vdsat] @m.xpw2.msky130_fd_pr__pfet_01v8[cgg]
save @m.xpw4.msky130_fd_pr__pfet_01v8[id] @m.xpw4.msky130_fd_pr__pfet_01v8[gm] @m.xpw4.msky130_fd_pr__pfet_01v8[gds] @m.xpw4.msky130_fd_pr__pfet_01v8[gmbs] @m.xpw4.msky130_fd_pr__pfet_01v8[vth] @m.xpw4.msky130_fd_pr__pfet_01v8[vdsat] @m.xpw4.msky130_fd_pr__pfet_01v8[cgg]
save @m.xpw8.msky130_fd_pr__pfet_01v8[id] @m.xpw8.msky130_fd_pr__pfet_01v8[gm] @m.xpw8.msky130_fd_pr__pfet_01v8[gds] @m.xpw8.msky130_fd_pr__pfet_01v8[gmbs] @m.xpw8.msky130_fd_pr__pfet_01v8[vth] @m.xpw8.msky130_fd_pr__pfet_01v8[vdsat] @m.xpw8.msky130_fd_pr__pfet_01v8[cgg]
save @m.xpw12.msky130_fd_pr__pfet_01v8[id] @m.xpw12.msky130_fd_pr__pfet_01v8[gm] @m.xpw12.msky130_fd_pr__pfet_01v8[gds] @m.xpw12.msky130_fd_pr__pfet_01v8[gmbs] @m.xpw12.msky130_fd_pr__pfet_01v8[vth] @m.xpw12.msky130_fd_pr__pfet_01v8[vdsat] @m.xpw12.msky130_fd_pr__pfet_01v8[cgg]
save @m.xpw16.msky130_fd_pr__pfet_01v8[id] @m.xpw16.msky130_fd_pr__pfet_01v8[gm] @m.xpw16.msky130_fd_pr__pfet_01v8[gds] @m.xpw16.msky130_fd_pr__pfet_01v8[gmbs] @m.xpw16.msky130_fd_pr__pfet_01v8[vth] @m.xpw16.msky130_fd_pr__pfet_01v8[vdsat] @m.xpw16.msky130_fd_pr__pfet_01v8[cgg]
save @m.xpw20.msky130_fd_pr__pfet_01v8[id] @m.xpw20.msky130_fd_pr__pfet_01v8[gm] @m.xpw20.msky130_fd_pr__pfet_01v8[gds] @m.xpw20.msky130_fd_pr__pfet_01v8[gmbs] @m.xpw20.msky130_fd_pr__pfet_01v8[vth] @m.xpw20.msky130_fd_pr__pfet_01v8[vdsat] @m.xpw20.msky130_fd_pr__pfet_01v8[cgg]

save @m.xnlower.msky130_fd_pr__nfet_01v8[id] @m.xnlower.msky130_fd_pr__nfet_01v8[gm] @m.xnlower.msky130_fd_pr__nfet_01v8[gds] @m.xnlower.msky130_fd_pr__nfet_01v8[gmbs] @m.xnlower.msky130_fd_pr__nfet_01v8[vth] @m.xnlower.msky130_fd_pr__nfet_01v8[vdsat] @m.xnlower.msky130_fd_pr__nfet_01v8[cgg]
save @m.xnupper.msky130_fd_pr__nfet_01v8[id] @m.xnupper.msky130_fd_pr__nfet_01v8[gm] @m.xnupper.msky130_fd_pr__nfet_01v8[gds] @m.xnupper.msky130_fd_pr__nfet_01v8[gmbs] @m.xnupper.msky130_fd_pr__nfet_01v8[vth] @m.xnupper.msky130_fd_pr__nfet_01v8[vdsat] @m.xnupper.msky130_fd_pr__nfet_01v8[cgg]
save v(nmiddle)

alter vdrain dc = 0.15
dc vgate 0 1.8 0.01
wrdata sweep_0v15.txt all

alter vdrain dc = 0.3
dc vgate 0 1.8 0.01
wrdata sweep_0v3.txt all

alter vdrain dc = 0.6
dc vgate 0 1.8 0.01
wrdata sweep_0v6.txt all

alter vdrain dc = 0.9
dc vgate 0 1.8 0.01
wrdata sweep_0v9.txt all

alter vdrain dc = 1.2
dc vgate 0 1.8 0.01
wrdata sweep_1v2.txt all

alter vdrain dc = 1.5
dc vgate 0 1.8 0.01
wrdata sweep_1v5.txt all
.endc
.end
