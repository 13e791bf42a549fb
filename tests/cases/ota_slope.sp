OTA DC transfer slope at zero output, and the operating point of its devices

.include header.spice
.include cells.spice

xdut inp inn outp outn cmc ibias vdd vss ota
vsupply vdd 0 {vdd}
vground vss 0 0
ireference vdd ibias 1u

* Inputs at vcmi with a differential offset. While the servo gain is on, the
* servo finds the offset that puts the output at zero; with it off, the
* offset source alone sets the input.
vcommon common 0 0.3
voffset offset 0 0
vgain gain 0 1
bservo drive offset v = v(gain)*(-1000*v(outp,outn))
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
let found = v(drive)
let held = v(outp)-v(outn)
echo "held_v = $&held"
let gm_xpa = @m.xdut.xpa.msky130_fd_pr__pfet_01v8[gm]
echo "gm_xpa = $&gm_xpa"
let gds_xpa = @m.xdut.xpa.msky130_fd_pr__pfet_01v8[gds]
echo "gds_xpa = $&gds_xpa"
let gm_xsa1 = @m.xdut.xsa1.msky130_fd_pr__nfet_01v8[gm]
echo "gm_xsa1 = $&gm_xsa1"
let gds_xsa1 = @m.xdut.xsa1.msky130_fd_pr__nfet_01v8[gds]
echo "gds_xsa1 = $&gds_xsa1"
let gmb_xsa1 = @m.xdut.xsa1.msky130_fd_pr__nfet_01v8[gmbs]
echo "gmb_xsa1 = $&gmb_xsa1"
let gm_xsa2 = @m.xdut.xsa2.msky130_fd_pr__nfet_01v8[gm]
echo "gm_xsa2 = $&gm_xsa2"
let gds_xsa2 = @m.xdut.xsa2.msky130_fd_pr__nfet_01v8[gds]
echo "gds_xsa2 = $&gds_xsa2"
let gmb_xsa2 = @m.xdut.xsa2.msky130_fd_pr__nfet_01v8[gmbs]
echo "gmb_xsa2 = $&gmb_xsa2"
let gm_xka1 = @m.xdut.xka1.msky130_fd_pr__nfet_01v8[gm]
echo "gm_xka1 = $&gm_xka1"
let gds_xka1 = @m.xdut.xka1.msky130_fd_pr__nfet_01v8[gds]
echo "gds_xka1 = $&gds_xka1"
let gmb_xka1 = @m.xdut.xka1.msky130_fd_pr__nfet_01v8[gmbs]
echo "gmb_xka1 = $&gmb_xka1"
let gm_xka2 = @m.xdut.xka2.msky130_fd_pr__nfet_01v8[gm]
echo "gm_xka2 = $&gm_xka2"
let gds_xka2 = @m.xdut.xka2.msky130_fd_pr__nfet_01v8[gds]
echo "gds_xka2 = $&gds_xka2"
let gmb_xka2 = @m.xdut.xka2.msky130_fd_pr__nfet_01v8[gmbs]
echo "gmb_xka2 = $&gmb_xka2"
let gm_xca = @m.xdut.xca.msky130_fd_pr__nfet_01v8[gm]
echo "gm_xca = $&gm_xca"
let gds_xca = @m.xdut.xca.msky130_fd_pr__nfet_01v8[gds]
echo "gds_xca = $&gds_xca"
let gm_xqa = @m.xdut.xqa.msky130_fd_pr__pfet_01v8[gm]
echo "gm_xqa = $&gm_xqa"
let gds_xqa = @m.xdut.xqa.msky130_fd_pr__pfet_01v8[gds]
echo "gds_xqa = $&gds_xqa"
let gm_xua = @m.xdut.xua.msky130_fd_pr__pfet_01v8[gm]
echo "gm_xua = $&gm_xua"
let gds_xua = @m.xdut.xua.msky130_fd_pr__pfet_01v8[gds]
echo "gds_xua = $&gds_xua"
let gm_xbna_xi = @m.xdut.xbna.xi.msky130_fd_pr__pfet_01v8[gm]
echo "gm_xbna_xi = $&gm_xbna_xi"
let gds_xbna_xi = @m.xdut.xbna.xi.msky130_fd_pr__pfet_01v8[gds]
echo "gds_xbna_xi = $&gds_xbna_xi"
let gm_xbna_xsi = @m.xdut.xbna.xsi.msky130_fd_pr__nfet_01v8[gm]
echo "gm_xbna_xsi = $&gm_xbna_xsi"
let gds_xbna_xsi = @m.xdut.xbna.xsi.msky130_fd_pr__nfet_01v8[gds]
echo "gds_xbna_xsi = $&gds_xbna_xsi"
let gm_xbna_xci = @m.xdut.xbna.xci.msky130_fd_pr__nfet_01v8[gm]
echo "gm_xbna_xci = $&gm_xbna_xci"
let gds_xbna_xci = @m.xdut.xbna.xci.msky130_fd_pr__nfet_01v8[gds]
echo "gds_xbna_xci = $&gds_xbna_xci"
let gm_xbna_xmi = @m.xdut.xbna.xmi.msky130_fd_pr__pfet_01v8[gm]
echo "gm_xbna_xmi = $&gm_xbna_xmi"
let gds_xbna_xmi = @m.xdut.xbna.xmi.msky130_fd_pr__pfet_01v8[gds]
echo "gds_xbna_xmi = $&gds_xbna_xmi"
let gm_xbpa_xi = @m.xdut.xbpa.xi.msky130_fd_pr__nfet_01v8[gm]
echo "gm_xbpa_xi = $&gm_xbpa_xi"
let gds_xbpa_xi = @m.xdut.xbpa.xi.msky130_fd_pr__nfet_01v8[gds]
echo "gds_xbpa_xi = $&gds_xbpa_xi"
let gm_xbpa_xsi = @m.xdut.xbpa.xsi.msky130_fd_pr__pfet_01v8[gm]
echo "gm_xbpa_xsi = $&gm_xbpa_xsi"
let gds_xbpa_xsi = @m.xdut.xbpa.xsi.msky130_fd_pr__pfet_01v8[gds]
echo "gds_xbpa_xsi = $&gds_xbpa_xsi"
let gm_xbpa_xci = @m.xdut.xbpa.xci.msky130_fd_pr__pfet_01v8[gm]
echo "gm_xbpa_xci = $&gm_xbpa_xci"
let gds_xbpa_xci = @m.xdut.xbpa.xci.msky130_fd_pr__pfet_01v8[gds]
echo "gds_xbpa_xci = $&gds_xbpa_xci"
let gm_xbpa_xmi = @m.xdut.xbpa.xmi.msky130_fd_pr__nfet_01v8[gm]
echo "gm_xbpa_xmi = $&gm_xbpa_xmi"
let gds_xbpa_xmi = @m.xdut.xbpa.xmi.msky130_fd_pr__nfet_01v8[gds]
echo "gds_xbpa_xmi = $&gds_xbpa_xmi"
let below = found - 2e-9
let above = found + 2e-9
set below = "$&below"
set above = "$&above"
alter vgain dc = 0
alter voffset dc = $below
op
let outlow = v(outp)-v(outn)
set outlow = "$&outlow"
alter voffset dc = $above
op
let outhigh = v(outp)-v(outn)
let slope = (outhigh-$outlow)/4e-9
let slope_db = 20*log10(abs(slope))
echo "outlow_v = $outlow"
echo "outhigh_v = $&outhigh"
echo "slope_db = $&slope_db"
.endc
.end
