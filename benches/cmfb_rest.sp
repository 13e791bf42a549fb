OTA at rest with its outputs at vcm: the offset of cmc from ibias, where the switched-capacitor CMFB puts the output common mode

xdut inp inn outp outn cmc ibias vdd vss ota

vsupply vdd 0 {vdd}
vground vss 0 0
ireference vdd ibias 1u

* A stiff servo sets cmc for outputs at 0.9 V. The feedback divider holds
* the inputs at 0.3 V with the outputs there.
ecommon cmc 0 vol = '0.75+100*((v(outp)+v(outn))/2-0.9)'
rfeedbackp outp inn 100g
rfeedbackn outn inp 100g
rinputp inn bias 1g
rinputn inp bias 1g
vbias bias 0 0.294

.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.3 v(inn)=0.3

.control
set num_threads=1
op
let rest_mv = (v(cmc)-v(ibias))*1000
let output_mv = ((v(outp)+v(outn))/2-0.9)*1000
echo "rest_mv = $&rest_mv"
echo "output_mv = $&output_mv"
.endc
.end
