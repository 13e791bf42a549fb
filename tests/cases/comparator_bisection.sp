Comparator trip point by bisection, one decision a run

.param vcm = 0.9
.param refcm = 0.9
.param period = 100n
.param span = 40m
.param halvings = 16

.csparam vcm = {vcm}
.csparam span = {span}
.csparam halvings = {halvings}
.csparam period = {period}
.csparam supply = {vdd}

xdut inp inn refp refn latch outp outn vdd vss comparator

vsupply vdd 0 {vdd}
vground vss 0 0
vlatch latch 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vinp inp 0 {vcm}
vinn inn 0 {vcm}
vrefp refp 0 {refcm}
vrefn refn 0 {refcm}

.ic v(outp)=0 v(outn)={vdd}
.option reltol=1e-4

.control
set num_threads=1
let value = -const.span
set low = $&value
set high = $&const.span
set period = $&const.period
let count = 0
set count = 0

* each run starts from the reset state and takes one decision
while $count < const.halvings
  let middle = ($low + $high)/2
  let top = const.vcm + middle/2
  let bottom = const.vcm - middle/2
  alter vinp dc = $&top
  alter vinn dc = $&bottom
  tran 1n $period 0 20n
  let at = const.period - 2n
  meas tran decided find v(outp) at=$&at
  if decided > const.supply/2
    set high = $&middle
  else
    set low = $&middle
  end
  let count = $count + 1
  set count = $&count
end
let offset = ($low + $high)/2*1e3
echo "offset_mv = $&offset"
.endc
.end
