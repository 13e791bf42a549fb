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
.control
set num_threads=1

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
.endc
.end
