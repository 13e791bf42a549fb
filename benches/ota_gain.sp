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

.control
set num_threads=1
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
