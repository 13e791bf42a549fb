OTA supply current by branch at zero output

.include header.spice
.include cells.spice

xdut inp inn outp outn cmc ibias vdd vss ota
vsupply vdd 0 {vdd}
vground vss 0 0
ireference vdd ibias 1u

* inputs at vcmi, with the differential input that puts the output at zero
vcommon common 0 0.3
bservo drive 0 v = -1000*v(outp,outn)
einp inp common drive 0 0.5
einn inn common drive 0 -0.5

* common-mode servo with the clamps of the gain bench, which keep it off a
* false operating point with cmc at hundreds of volts
ecommon servocm 0 vol = '0.9+1000*((v(outp)+v(outn))/2-0.9)'
rcommon servocm cmc 1g
dtopcmc cmc vdd clamp
dbottomcmc vss cmc clamp
.model clamp d is=1e-15

.option reltol=1e-6
.control
set num_threads=1
op
let supply = -i(vsupply)*1e6
echo "supply_ua = $&supply"
let branch_reference = 1
echo "branch_reference_ua = $&branch_reference"
let branch_bias = abs(@m.xdut.xbp.msky130_fd_pr__pfet_01v8[id])*1e6
echo "branch_bias_ua = $&branch_bias"
let branch_tail = abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[id])*1e6
echo "branch_tail_ua = $&branch_tail"
let branch_upper_a = abs(@m.xdut.xua.msky130_fd_pr__pfet_01v8[id])*1e6
echo "branch_upper_a_ua = $&branch_upper_a"
let branch_upper_b = abs(@m.xdut.xub.msky130_fd_pr__pfet_01v8[id])*1e6
echo "branch_upper_b_ua = $&branch_upper_b"
let branch_line = abs(@m.xdut.xns.msky130_fd_pr__pfet_01v8[id])*1e6
echo "branch_line_ua = $&branch_line"
let branch_refn_diode = abs(@m.xdut.xrns.msky130_fd_pr__pfet_01v8[id])*1e6
echo "branch_refn_diode_ua = $&branch_refn_diode"
let branch_refn_follower = abs(@m.xdut.xrnf.msky130_fd_pr__nfet_01v8[id])*1e6
echo "branch_refn_follower_ua = $&branch_refn_follower"
let branch_refp_diode = abs(@m.xdut.xrpd.msky130_fd_pr__pfet_01v8[id])*1e6
echo "branch_refp_diode_ua = $&branch_refp_diode"
let branch_refp_tail = abs(@m.xdut.xrpt.msky130_fd_pr__pfet_01v8[id])*1e6
echo "branch_refp_tail_ua = $&branch_refp_tail"
let branch_xbna_xt = abs(@m.xdut.xbna.xt.msky130_fd_pr__pfet_01v8[id])*1e6
echo "branch_xbna_xt_ua = $&branch_xbna_xt"
let branch_xbna_xmr = abs(@m.xdut.xbna.xmr.msky130_fd_pr__pfet_01v8[id])*1e6
echo "branch_xbna_xmr_ua = $&branch_xbna_xmr"
let branch_xbna_xmi = abs(@m.xdut.xbna.xmi.msky130_fd_pr__pfet_01v8[id])*1e6
echo "branch_xbna_xmi_ua = $&branch_xbna_xmi"
let branch_xbnb_xt = abs(@m.xdut.xbnb.xt.msky130_fd_pr__pfet_01v8[id])*1e6
echo "branch_xbnb_xt_ua = $&branch_xbnb_xt"
let branch_xbnb_xmr = abs(@m.xdut.xbnb.xmr.msky130_fd_pr__pfet_01v8[id])*1e6
echo "branch_xbnb_xmr_ua = $&branch_xbnb_xmr"
let branch_xbnb_xmi = abs(@m.xdut.xbnb.xmi.msky130_fd_pr__pfet_01v8[id])*1e6
echo "branch_xbnb_xmi_ua = $&branch_xbnb_xmi"
let branch_xbpa_xsr = abs(@m.xdut.xbpa.xsr.msky130_fd_pr__pfet_01v8[id])*1e6
echo "branch_xbpa_xsr_ua = $&branch_xbpa_xsr"
let branch_xbpa_xsi = abs(@m.xdut.xbpa.xsi.msky130_fd_pr__pfet_01v8[id])*1e6
echo "branch_xbpa_xsi_ua = $&branch_xbpa_xsi"
let branch_xbpb_xsr = abs(@m.xdut.xbpb.xsr.msky130_fd_pr__pfet_01v8[id])*1e6
echo "branch_xbpb_xsr_ua = $&branch_xbpb_xsr"
let branch_xbpb_xsi = abs(@m.xdut.xbpb.xsi.msky130_fd_pr__pfet_01v8[id])*1e6
echo "branch_xbpb_xsi_ua = $&branch_xbpb_xsi"
.endc
.end
