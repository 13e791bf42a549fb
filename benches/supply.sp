Converter core supply current over each kind of cycle, weighted by its count in a 14-bit conversion

.param vcm = 0.9
.param vcmi = 0.3
.param incm = 0.65
.param refcm = 0.9

* core, supplies, references and start-up fixture
.include $ROOT/benches/core.inc

* input of a tenth of full scale
vinputp vinp 0 {incm+0.0225}
vinputn vinn 0 {incm-0.0225}

* two resets, then a cycle or two of each kind
.include $ROOT/build/seq/supply.inc

* An average to 1 % needs no tighter tolerance, and this one halves the
* run time.
.option reltol=1e-3

.control
set num_threads=1

* servoed operating point
op
let drift = (v(voutp)+v(voutn))/2-v(vcm)
if abs(drift) > 1e-3
  echo "supply: the servoed operating point leaves the output common mode $&drift V off vcm"
  quit
end
let coarse = floor(v(xdut.cmc)*1000)/1000
let fine = (v(xdut.cmc)-coarse)*1e9
alterparam cmccoarse = $&coarse
alterparam cmcfine = $&fine
alterparam rstart = 1e15
reset

* average supply current of each cycle from the second on
tran 1n 75u 0 100n
let cycle = 1
while cycle < 15
  let start = cycle*5e-6
  let stop = start+5e-6
  meas tran average avg i(vsupply) from=$&start to=$&stop
  let current_ua = -average*1e6
  echo "cycle$&cycle = $&current_ua"
  let cycle = cycle+1
end
.endc
.end
