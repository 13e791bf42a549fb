OTA loop gain from one probe and from two, under a stiff common-mode loop

.param vcm = 0.9
.param vcmi = 0.3

xdut inp inn outp outn cmc ibias vdd vss ota

* supply and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ireference vdd ibias 1u

* transfer-phase feedback network
cfeedbackp loadp inn 1.5p
cfeedbackn loadn inp 1.5p
cinputp inp 0 2.55p
cinputn inn 0 2.55p
cloadp loadp 0 2.8p
cloadn loadn 0 2.8p

* loop probes
vprobep loadp outp dc 0 ac 0
vproben loadn outn dc 0 ac 0
iprobep 0 loadp dc 0 ac 0
iproben 0 loadn dc 0 ac 0

* level servo at DC only, common-mode servo stiff at every frequency
eservop drivep 0 vol = '{vcmi}-500*v(loadp,loadn)'
eservon driven 0 vol = '{vcmi}+500*v(loadp,loadn)'
lservop drivep inp 1e19
lservon driven inn 1e19
ecommon cmc 0 vol = '{vdd/2}+1000*((v(loadp)+v(loadn))/2-{vcm})'

.option reltol=1e-5

.control
set num_threads=1

* both probes, differential injection
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = 0.5
alter @vproben[acphase] = 180
ac lin 1 1 1
set voltage = $curplot
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 0.5
alter @iproben[acmag] = 0.5
alter @iproben[acphase] = 180
ac lin 1 1 1
let voltage_ratio = -({$voltage}.v(outp)-{$voltage}.v(outn))/({$voltage}.v(loadp)-{$voltage}.v(loadn))
let returned = i(vprobep)-i(vproben)
let current_ratio = returned/(1-returned)
let loop = (voltage_ratio*current_ratio-1)/(voltage_ratio+current_ratio+2)
let differential = db(loop)
echo "differential_db = $&differential"

* one probe in the positive path
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vprobep[acmag] = 1
ac lin 1 1 1
set voltage = $curplot
alter @vprobep[acmag] = 0
alter @iprobep[acmag] = 1
ac lin 1 1 1
let voltage_ratio = -{$voltage}.v(outp)/{$voltage}.v(loadp)
let returned = i(vprobep)
let current_ratio = returned/(1-returned)
let loop = (voltage_ratio*current_ratio-1)/(voltage_ratio+current_ratio+2)
let single = db(loop)
echo "single_db = $&single"
.endc
.end
