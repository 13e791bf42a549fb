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

.control
set num_threads=1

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
