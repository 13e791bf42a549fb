Comparator trip point by one slow ramp of 0.1 mV a decision

.param vcm = 0.9
.param refcm = 0.9
.param period = 100n
.param low = -5m
.param step = 0.1m
.param cycles = 101

.csparam vcm = {vcm}
.csparam period = {period}
.csparam low = {low}
.csparam step = {step}
.csparam cycles = {cycles}
.csparam supply = {vdd}

xdut inp inn refp refn latch outp outn vdd vss comparator

vsupply vdd 0 {vdd}
vground vss 0 0
vlatch latch 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vinp inp 0 pulse({vcm+low/2} {vcm+(low+step*cycles)/2} {period/2} {period*cycles} 1n 1 2)
vinn inn 0 pulse({vcm-low/2} {vcm-(low+step*cycles)/2} {period/2} {period*cycles} 1n 1 2)
vrefp refp 0 {refcm}
vrefn refn 0 {refcm}

.ic v(outp)=0 v(outn)={vdd}
.option reltol=1e-4

.control
set num_threads=1
let stop = const.period*const.cycles
tran 1n $&stop 0 20n

* first decision of the positive side
let first = -1
let k = 0
while k < const.cycles
  let at = (k + 1)*const.period - 2n
  meas tran decided find v(outp) at=$&at
  if first < 0
    if decided > const.supply/2
      let first = k
    end
  end
  let k = k + 1
end
if first < 1
  echo "comparator: no trip point inside the ramp"
else
  let offset = (const.low + (first - 1/2)*const.step)*1e3
  echo "offset_mv = $&offset"
end
.endc
.end
