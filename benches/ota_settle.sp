OTA alone in the transfer feedback: closed-loop bandwidth and settling of a 0.8 V step

.param vcm = 0.9
.param vcmi = 0.3
.param cfeedback = 1.5p
.param cinput = 2.55p
.param cload = 2.8p

xdut inp inn outp outn cmc ibias vdd vss ota

* supply and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ireference vdd ibias 1u

* A continuous common-mode control of unit gain stands in for the switched
* capacitor CMFB, which acts as such a divider within a phase. A stiffer one
* rings with the output branches.
ecommon cmc 0 vol = '0.75+((v(outp)+v(outn))/2-{vcm})'

* transfer-phase feedback network, each capacitor with a resistor of the same
* time constant for the operating point
cfeedbackp outp inn {cfeedback}
cfeedbackn outn inp {cfeedback}
rfeedbackp outp inn {1.7e12*1.5p/cfeedback}
rfeedbackn outn inp {1.7e12*1.5p/cfeedback}
cinputp inp drivep {cinput}
cinputn inn driven {cinput}
rinputp inp drivep {1e12*2.55p/cinput}
rinputn inn driven {1e12*2.55p/cinput}
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* The input side steps so that the output moves from +0.4 V to -0.4 V.
vdrivep drivep 0 pwl(0 {vcmi+0.4*cfeedback/cinput} 1u {vcmi+0.4*cfeedback/cinput} 1.001u {vcmi}) ac 0.5
vdriven driven 0 pwl(0 {vcmi-0.4*cfeedback/cinput} 1u {vcmi-0.4*cfeedback/cinput} 1.001u {vcmi}) ac 0.5 180

.option reltol=1e-5 abstol=1e-13 vntol=1e-8
* KLU factors the extracted cell's resistor meshes about ten times faster
* than Sparse 1.3.
.option klu

* Newton starts each operating point from these seeds, the tt_m40 operating
* point, where the mismatch samples run. The control section replaces them
* with the cell's own operating point, found once by gmin stepping at the
* other corners, so that every later operating point takes some 30
* iterations in place of 600 to 1,200.
.param seed_vbp=0.54 seed_vbn=0.68 seed_rn=0.75 seed_rp=0.57 seed_refn=0.22 seed_refp=1.6 seed_xa=0.22 seed_xb=0.22
+ seed_ya=1.6 seed_yb=1.6 seed_gna=0.91 seed_gnb=0.91 seed_gpa=0.48 seed_gpb=0.48 seed_s=1.39
+ seed_xbna_t=1.29 seed_xbna_fr=0.1 seed_xbna_fi=0.1 seed_xbna_dr=0.72 seed_xbnb_t=1.29 seed_xbnb_fr=0.1 seed_xbnb_fi=0.1 seed_xbnb_dr=0.72
+ seed_xbpa_t=0.89 seed_xbpa_fr=1.65 seed_xbpa_fi=1.65 seed_xbpa_dr=0.59 seed_xbpb_t=0.89 seed_xbpb_fr=1.65 seed_xbpb_fi=1.65 seed_xbpb_dr=0.59
.nodeset v(xdut.vbp)={seed_vbp} v(xdut.vbn)={seed_vbn} v(xdut.rn)={seed_rn} v(xdut.rp)={seed_rp} v(xdut.refn)={seed_refn}
+ v(xdut.refp)={seed_refp} v(xdut.xa)={seed_xa} v(xdut.xb)={seed_xb} v(xdut.ya)={seed_ya} v(xdut.yb)={seed_yb}
+ v(xdut.gna)={seed_gna} v(xdut.gnb)={seed_gnb} v(xdut.gpa)={seed_gpa} v(xdut.gpb)={seed_gpb} v(xdut.s)={seed_s}
+ v(xdut.xbna_t)={seed_xbna_t} v(xdut.xbna_fr)={seed_xbna_fr} v(xdut.xbna_fi)={seed_xbna_fi} v(xdut.xbna_dr)={seed_xbna_dr}
+ v(xdut.xbnb_t)={seed_xbnb_t} v(xdut.xbnb_fr)={seed_xbnb_fr} v(xdut.xbnb_fi)={seed_xbnb_fi} v(xdut.xbnb_dr)={seed_xbnb_dr}
+ v(xdut.xbpa_t)={seed_xbpa_t} v(xdut.xbpa_fr)={seed_xbpa_fr} v(xdut.xbpa_fi)={seed_xbpa_fi} v(xdut.xbpa_dr)={seed_xbpa_dr}
+ v(xdut.xbpb_t)={seed_xbpb_t} v(xdut.xbpb_fr)={seed_xbpb_fr} v(xdut.xbpb_fi)={seed_xbpb_fi} v(xdut.xbpb_dr)={seed_xbpb_dr}
+ v(inp)=0.3 v(inn)=0.3 v(outp)=1.1 v(outn)=0.7
.control
set num_threads=1

* seed the operating point
set seeds = ( vbp vbn rn rp refn refp xa xb ya yb gna gnb gpa gpb s xbna_t xbna_fr xbna_fi xbna_dr xbnb_t xbnb_fr xbnb_fi xbnb_dr xbpa_t xbpa_fr xbpa_fi xbpa_dr xbpb_t xbpb_fr xbpb_fi xbpb_dr )
op
foreach node $seeds
  let seed = v(xdut.$node)
  alterparam seed_$node = $&seed
end
reset

* closed-loop bandwidth, which is beta times the OTA's unity-gain frequency
ac dec 50 1e4 1e9
let response = mag(v(outp)-v(outn))
let corner = response[0]/sqrt(2)
meas ac bandwidth when response=corner fall=1
let bgbw_mhz = bandwidth/1e6
echo "bgbw_mhz = $&bgbw_mhz"

* settling to 1/16384 of the step
tran 0.5n 4u 0 0.5n
let vd = v(outp)-v(outn)
let last = vd[length(vd)-1]
let error = abs(vd-last)
meas tran crossing when error=48.8e-6 cross=last
let settle_us = (crossing-1.001e-6)*1e6
echo "settle_us = $&settle_us"

* overshoot past the final value, and the phase margin of a second-order
* loop with that overshoot
let overshoot = (last-vecmin(vd))/0.8
let overshoot_pct = overshoot*100
echo "overshoot_pct = $&overshoot_pct"
if overshoot > 1e-4
  let zeta = -ln(overshoot)/sqrt(pi^2+ln(overshoot)^2)
  let phase_deg = atan(2*zeta/sqrt(sqrt(1+4*zeta^4)-2*zeta^2))*180/pi
  echo "phase_deg = $&phase_deg"
else
  echo "ota_settle: overshoot under 0.01 %, phase margin above 75 degrees"
end
.endc
.end
