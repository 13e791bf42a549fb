driven-node switch on-resistance at 0.95 V by operating point and by sweep

.include header.spice
.include switch.spice

xswitch a b on off vdd vss tgate_w10l0p15x2
vsupply vdd 0 {vdd}
vground vss 0 0
von on 0 {vdd}
voff off 0 0
va a 0 0.95
vb b 0 0.95

.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1

* channel conductances at zero drain-source voltage
op
let gn = @m.xswitch.xn.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xswitch.xp.msky130_fd_pr__pfet_01v8[gds]
let ron_op = 1/(gn+gp)/1k
let gn_us = gn*1e6
echo "gds_n_us = $&gn_us"
let gp_us = gp*1e6
echo "gds_p_us = $&gp_us"
echo "ron_op_kohm = $&ron_op"

* slope of the current over 2 mV across the switch
* The source current flows into its positive node, so a rising b gives a
* falling i(vb).
dc vb 0.949 0.951 1m
let slope = (i(vb)[0]-i(vb)[2])/2m
let ron_sweep = 1/slope/1k
echo "ron_sweep_kohm = $&ron_sweep"
.endc
.end
