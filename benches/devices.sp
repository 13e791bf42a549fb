pair device thresholds and drain currents at one bias

* both pairs with the body at the source, the pfet pair mirrored below ground
xnpair ndrain ndrain ngate 0 0 0 diffpair_n_w5l1x8
xppair pdrain pdrain pgate 0 0 0 diffpair_p_w5l1x8
vgate ngate 0 1.2
vdrain ndrain 0 0.6
egate pgate 0 ngate 0 -1
edrain pdrain 0 ndrain 0 -1

.control
set num_threads=1
op
let vth_nfet = abs(@m.xnpair.xa.msky130_fd_pr__nfet_01v8[vth])
let vth_pfet = abs(@m.xppair.xa.msky130_fd_pr__pfet_01v8[vth])
let id_nfet = abs(@m.xnpair.xa.msky130_fd_pr__nfet_01v8[id])/@m.xnpair.xa.msky130_fd_pr__nfet_01v8[m]/1u
let id_pfet = abs(@m.xppair.xa.msky130_fd_pr__pfet_01v8[id])/@m.xppair.xa.msky130_fd_pr__pfet_01v8[m]/1u
echo "vth_nfet_v = $&vth_nfet"
echo "vth_pfet_v = $&vth_pfet"
echo "id_nfet_1v2_ua = $&id_nfet"
echo "id_pfet_1v2_ua = $&id_pfet"
.endc
.end
