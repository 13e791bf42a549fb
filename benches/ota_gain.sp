OTA differential gain over the output range, loop probes in both feedback paths

.param long = 0
.param servo = 1
.param vcm = 0.9
.param vcmi = 0.3
.param cfeedback = 1.5p
.param cinput = 2.55p
.param cload = 2.8p
.param fprobe = 1

* The small-signal model is taken at the last Newton iteration, so the
* default tolerance leaves about 0.01 dB of scatter at the ends of the range.
.option reltol=1e-5

.csparam long = {long}
.csparam fprobe = {fprobe}
.csparam vcm = {vcm}

xdut inp inn outp outn cmc ibias vdd vss ota

* supply and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ireference vdd ibias 1u

* transfer-phase feedback network
cfeedbackp loadp inn {cfeedback}
cfeedbackn loadn inp {cfeedback}
cinputp inp 0 {cinput}
cinputn inn 0 {cinput}
cloadp loadp 0 {cload}
cloadn loadn 0 {cload}

* loop probes, a series source and a shunt current in each path
vprobep loadp outp dc 0 ac 0
vproben loadn outn dc 0 ac 0
iprobep 0 loadp dc 0 ac 0
iproben 0 loadn dc 0 ac 0

* The servo holds the output level and common mode at DC only. At fprobe its
* inductors carry under 1e-5 of the feedback current, and its cmc path, a
* low-pass at 0.16 nHz, leaves cmc held by the capacitor.
vlevel setpoint 0 0
eservop servop 0 vol = '{vcmi}+{500*servo}*(v(setpoint)-v(loadp,loadn))'
eservon servon 0 vol = '{vcmi}-{500*servo}*(v(setpoint)-v(loadp,loadn))'
rservop servop drivep 1meg noisy=0
rservon servon driven 1meg noisy=0
lservop drivep inp 1e19
lservon driven inn 1e19
ecommon servocm 0 vol = '{vdd/2}+{1000*servo}*((v(loadp)+v(loadn))/2-{vcm})'
rcommon servocm cmc 1g noisy=0
ccommon cmc 0 1

* The diodes keep the servo's nodes within a diode drop of the rails. Without
* them a linear servo can settle the OTA at a false operating point, such as
* a cmc of several hundred volts.
dtopp drivep vdd clamp
dbottomp vss drivep clamp
dtopn driven vdd clamp
dbottomn vss driven clamp
dtopcmc cmc vdd clamp
dbottomcmc vss cmc clamp
.model clamp d is=1e-15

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
+ v(inp)=0.3 v(inn)=0.3 v(loadp)=0.9 v(loadn)=0.9 v(outp)=0.9 v(outn)=0.9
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
setplot const
let gains = vector(17)
let held = 1
let index = 0
let level = 0
set names = ( m0v80 m0v70 m0v60 m0v50 m0v40 m0v30 m0v20 m0v10 "0v00" p0v10 p0v20 p0v30 p0v40 p0v50 p0v60 p0v70 p0v80 )
foreach name $names
  let const.level = const.index/10-0.8
  alter vlevel dc = $&const.level

  * operating point held
  op
  let missed = abs(v(loadp)-v(loadn)-const.level)
  let drift = abs((v(loadp)+v(loadn))/2-const.vcm)
  if missed > 1m | drift > 1m
    echo "ota_gain: output held at $&missed V off level $&const.level and $&drift V off common mode"
    let const.held = 0
  end

  * A level whose output is not held voids the figures, so the rest are not
  * run. Each of them would take hundreds of gmin steps on a faulty cell.
  if const.held = 0
    break
  end

  * differential voltage injection
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0
  alter @vprobep[acmag] = 0.5
  alter @vproben[acmag] = 0.5
  alter @vproben[acphase] = 180
  ac lin 1 $&fprobe $&fprobe
  set voltage = $curplot

  * differential current injection
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 0.5
  alter @iproben[acmag] = 0.5
  alter @iproben[acphase] = 180
  ac lin 1 $&fprobe $&fprobe

  * Loop gain from both injections over the feedback factor of the same run.
  * While one pole dominates, the real part of 1/A is the DC value, so fprobe
  * may lie above the OTA's dominant pole.
  let outward = {$voltage}.v(loadp)-{$voltage}.v(loadn)
  let voltage_ratio = -({$voltage}.v(outp)-{$voltage}.v(outn))/outward
  let returned = i(vprobep)-i(vproben)
  let current_ratio = returned/(1-returned)
  let loop = (voltage_ratio*current_ratio-1)/(voltage_ratio+current_ratio+2)
  let beta = -({$voltage}.v(inp)-{$voltage}.v(inn))/outward
  let inverse = real(beta/loop)
  if inverse > 0
    let gain = -20*log10(inverse)
    let const.gains[const.index] = gain
  else
    let gain = 0
    echo "ota_gain: loop gain at level $&const.level has the wrong sense"
    let const.held = 0
  end
  if const.long
    echo "gain_{$name}_db = $&gain"
  end
  let const.index = const.index + 1
end

if const.held
  let gain_min = vecmin(gains)
  let gain_min_055 = vecmin(gains[3,13])
  echo "gain_min_db = $&gain_min"
  echo "gain_min_055_db = $&gain_min_055"
end
.endc
.end
