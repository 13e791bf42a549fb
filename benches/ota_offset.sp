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
.control
set num_threads=1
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
