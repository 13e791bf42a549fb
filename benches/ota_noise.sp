OTA input-referred noise density at 100 kHz

.param long = 0
.param vcm = 0.9
.param vcmi = 0.3
.param cload = 2.8p
.option reltol=1e-5

.csparam long = {long}
.csparam vcm = {vcm}

xdut inp inn outp outn cmc ibias vdd vss ota

* supply and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ireference vdd ibias 1u

* Differential source in series with the inputs, whose far ends the large
* capacitors hold at AC, so the OTA's input capacitance is driven by the
* source alone. In the feedback network that capacitance would share its
* charge with the summing nodes, and the figure would read high by
* (C4+Cs+Cin)/(C4+Cs).
vsource source 0 dc 0 ac 1
einputp inp holdp source 0 0.5
einputn inn holdn source 0 -0.5
choldp holdp 0 1
choldn holdn 0 1
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* DC servo to 0 V differential and vcm, as in the gain bench
eservop servop 0 vol = '{vcmi}-500*v(outp,outn)'
eservon servon 0 vol = '{vcmi}+500*v(outp,outn)'
rservop servop drivep 1meg noisy=0
rservon servon driven 1meg noisy=0
lservop drivep holdp 1e19
lservon driven holdn 1e19
ecommon servocm 0 vol = '{vdd/2}+1000*((v(outp)+v(outn))/2-{vcm})'
rcommon servocm cmc 1g noisy=0
ccommon cmc 0 1

* clamps of the servo's nodes, as in the gain bench
dtopp drivep vdd clamp
dbottomp vss drivep clamp
dtopn driven vdd clamp
dbottomn vss driven clamp
dtopcmc cmc vdd clamp
dbottomcmc vss cmc clamp
.model clamp d is=1e-15

* output scaled to the input, for the share of each device
eshare share 0 outp outn 1

* KLU finds the seed operating point on the extracted cell about ten times
* faster than Sparse 1.3. The noise analysis does not run under KLU, so the
* control section turns back to Sparse for it.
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
+ v(inp)=0.3 v(inn)=0.3 v(outp)=0.9 v(outn)=0.9 v(holdp)=0.3 v(holdn)=0.3
+ v(cmc)=0.74 v(servocm)=0.74 v(drivep)=0.3 v(driven)=0.3 v(servop)=0.3 v(servon)=0.3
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
option sparse

* operating point held
op
let missed = abs(v(outp)-v(outn))
let drift = abs((v(outp)+v(outn))/2-const.vcm)
let supply = -i(vsupply)*1e6
echo "idd_ua = $&supply"
if missed > 1m | drift > 1m
  echo "ota_noise: output held at $&missed V differential and $&drift V off common mode"
else
  noise v(outp,outn) vsource lin 1 100k 100k
  let vn = inoise_spectrum*1e9
  echo "vn_100k_nv = $&vn"
  if const.long
    let scale = inoise_spectrum/onoise_spectrum
    alter eshare gain = $&scale
    noise v(share) vsource lin 1 100k 100k 1
    print all
  end
end
.endc
.end
