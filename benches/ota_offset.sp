OTA input-referred offset in the transfer feedback

.param vcm = 0.9
.param vcmi = 0.3
.param cfeedback = 1.5p
.param cinput = 2.55p
.param tau = 2.55m

.csparam vcm = {vcm}
.csparam closed = {1+cinput/cfeedback}

xdut inp inn outp outn cmc ibias vdd vss ota

* supply and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ireference vdd ibias 1u

* Transfer-phase feedback network. Each capacitor has a resistor of the same
* time constant, so the DC gain is that of the capacitors. The resistors are
* a thousandth of the settle bench's, so that an input bias current, which
* the converter's floating summing nodes never carry, moves them by little.
cfeedbackp outp inn {cfeedback}
cfeedbackn outn inp {cfeedback}
rfeedbackp outp inn {tau/cfeedback}
rfeedbackn outn inp {tau/cfeedback}
cinputp inp drivep {cinput}
cinputn inn driven {cinput}
rinputp inp drivep {tau/cinput}
rinputn inn driven {tau/cinput}

* The driven nodes sit below vcmi by the share of the output common mode that
* the network adds, so the summing nodes sit at vcmi with the outputs at vcm.
vdrivep drivep 0 {vcmi-(vcm-vcmi)*cfeedback/cinput}
vdriven driven 0 {vcmi-(vcm-vcmi)*cfeedback/cinput}

* common-mode servo and clamps, as in the noise bench
ecommon servocm 0 vol = '{vdd/2}+1000*((v(outp)+v(outn))/2-{vcm})'
rcommon servocm cmc 1g
dtopcmc cmc vdd clamp
dbottomcmc vss cmc clamp
.model clamp d is=1e-15

* At the default reltol the outputs may settle anywhere within 0.9 mV, more
* than the offset they are to show.
.option reltol=1e-6 vntol=1e-9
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
+ v(inp)=0.3 v(inn)=0.3 v(outp)=0.9 v(outn)=0.9 v(cmc)=0.74 v(servocm)=0.74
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
op

* offset held in the output, referred back through the network's gain
let drift = abs((v(outp)+v(outn))/2-const.vcm)
if drift > 1m
  echo "ota_offset: output common mode $&drift V off vcm"
else
  let vos = -(v(outp)-v(outn))/const.closed*1e3
  echo "vos_mv = $&vos"
end
.endc
.end
