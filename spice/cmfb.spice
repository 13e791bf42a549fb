* cmfb: switched-capacitor common-mode feedback, Cc of three MiM units and Cs of one per side, Cs charged between vcm and the OTA's ibias pin
.subckt cmfb outp outn cmc vcm ibias ph1_on ph1_off ph2_on ph2_off vdd vss
XCCP cmc outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=3
XCCN cmc outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=3
XCSP csp_top csp_bottom sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=1
XCSN csn_top csn_bottom sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=1
* sampling phase, Cs between vcm and ibias
XS1P vcm csp_bottom ph1_on ph1_off vdd vss tgate_w10l0p15x2
XS1N vcm csn_bottom ph1_on ph1_off vdd vss tgate_w10l0p15x2
XT1P ibias csp_top ph1_on ph1_off vdd vss tgate_w0p42l0p3x2
XT1N ibias csn_top ph1_on ph1_off vdd vss tgate_w0p42l0p3x2
* transfer phase, Cs between the output and cmc
XS2P outp csp_bottom ph2_on ph2_off vdd vss tgate_w10l0p15x2
XS2N outn csn_bottom ph2_on ph2_off vdd vss tgate_w10l0p15x2
XT2P cmc csp_top ph2_on ph2_off vdd vss tgate_w0p42l0p3x2
XT2N cmc csn_top ph2_on ph2_off vdd vss tgate_w0p42l0p3x2
.ends
