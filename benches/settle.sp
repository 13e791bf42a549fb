Converter core settling: C2 preset to +0.4 V, then 0.8 V differential through C1 in a transfer lengthened to 8 us

.param vcm = 0.9
.param vcmi = 0.3
.param incm = 0.65
.param refcm = 0.9

* core, supplies, references and start-up fixture
.include $ROOT/benches/core.inc

* C1 samples +0.4 V in the first integration cycle and -0.8 V in the second.
vinputp vinp 0 pwl(0 {incm+0.2} 8u {incm+0.2} 8.01u {incm-0.4})
vinputn vinn 0 pwl(0 {incm-0.2} 8u {incm-0.2} 8.01u {incm+0.4})

* sequence A, Bf, Bf with the last transfer lengthened to 8 us
.include $ROOT/build/seq/settle.inc

.control
set num_threads=1

* servoed operating point
op
let drift = (v(voutp)+v(voutn))/2-v(vcm)
if abs(drift) > 1e-3
  echo "settle: the servoed operating point leaves the output common mode $&drift V off vcm"
  quit
end
let coarse = floor(v(xdut.cmc)*1000)/1000
let fine = (v(xdut.cmc)-coarse)*1e9
alterparam cmccoarse = $&coarse
alterparam cmcfine = $&fine
alterparam rstart = 1e15
reset

* transient, the timed transfer from 12.5 us
tran 1n 20.6u 0 20n
let vd = v(voutp)-v(voutn)
let oc = (v(voutp)+v(voutn))/2
let sc = (v(xdut.sump)+v(xdut.sumn))/2
let common = v(vcm)[0]
let summing = v(vcmi)[0]
meas tran before find vd at=9.8u
meas tran final find vd at=20.44u
let step_v = before-final
echo "step_v = $&step_v"

* settling to 1/16384 of the step
let error = abs(vd-final)
meas tran crossing when error=48.8e-6 cross=last from=12.5u to=20.44u
let settle_us = (crossing-12.5e-6)*1e6
echo "settle_us = $&settle_us"

* output common mode, its rise while the outputs slew and its error at
* the end of each phase from the second cycle on
meas tran cmtop max oc from=12.5u to=20.44u
let cm_rise_mv = (cmtop-common)*1000
echo "cm_rise_mv = $&cm_rise_mv"
meas tran end1 find oc at=7.34u
meas tran end2 find oc at=9.84u
meas tran end3 find oc at=12.34u
meas tran end4 find oc at=20.44u
let ends = vector(4)
let ends[0] = abs(end1-common)
let ends[1] = abs(end2-common)
let ends[2] = abs(end3-common)
let ends[3] = abs(end4-common)
let cm_error_mv = vecmax(ends)*1000
echo "cm_error_mv = $&cm_error_mv"

* summing nodes against vcmi from the second cycle on
meas tran sumtop max sc from=5u to=20.44u
meas tran sumbottom min sc from=5u to=20.44u
let departure = vector(2)
let departure[0] = abs(sumtop-summing)
let departure[1] = abs(sumbottom-summing)
let sum_departure_mv = vecmax(departure)*1000
echo "sum_departure_mv = $&sum_departure_mv"
.endc
.end
