Comparator trip points by a slow ramp and halvings, decision time, kickback and supply

.param vcm = 0.9
.param refcm = 0.9
.param threshold = 62.5m
.param trips = 0
.param period = 100n
.param cycles = 9
.param halvings = 9
.param span = 40m
.param overdrive = 1m
.param strobe = 5u
.param gap = 100n

.csparam vcm = {vcm}
.csparam refcm = {refcm}
.csparam threshold = {threshold}
.csparam trips = {trips}
.csparam period = {period}
.csparam cycles = {cycles}
.csparam halvings = {halvings}
.csparam span = {span}
.csparam overdrive = {overdrive}
.csparam strobe = {strobe}
.csparam gap = {gap}
.csparam supply = {vdd}

xdut inp inn refp refn latch outp outn vdd vss comparator

* supply and strobe
vsupply vdd 0 {vdd}
vground vss 0 0
vlatch latch 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})

* inputs, set by the control section
vinp inp 0 pulse({vcm} {vcm} 0 1 1 1 2)
vinn inn 0 pulse({vcm} {vcm} 0 1 1 1 2)
vrefp refp 0 {refcm}
vrefn refn 0 {refcm}

* The output stage holds a state, so its start is set.
.ic v(outp)=0 v(outn)={vdd}
.option reltol=1e-4

.control
set num_threads=1

* times as variables
* Vectors belong to the plot of the run that made them, so what outlives a
* run is kept in variables.
let value = const.cycles*const.period
set ramp = $&value
let value = const.period/2
set edge = $&value
set period = $&const.period
let value = const.period - 1n
set width = $&value
let value = 2*const.period
set twice = $&value
let value = 3*const.period
set three = $&value
set supply = $&const.supply
set valid = 1
set found = ( )
if const.trips > 0.5
  let high = const.threshold
  let low = -const.threshold
  set references = ( $&high $&low )
else
  set references = ( 0 )
end

* trip points
* A slow ramp of the signal difference, one decision a period, brackets each
* trip point within one step, and halvings of that bracket, one decision a
* run, close in on it.
foreach reference $references
  let top = const.refcm + $reference/2
  let bottom = const.refcm - $reference/2
  alter vrefp dc = $&top
  alter vrefn dc = $&bottom
  let step = 2*const.span/(const.cycles - 1)
  let low = $reference - const.span
  let high = low + step*const.cycles
  let plow = const.vcm + low/2
  let phigh = const.vcm + high/2
  let nlow = const.vcm - low/2
  let nhigh = const.vcm - high/2
  alter @vinp[pulse] = [ $&plow $&phigh $edge $ramp 1n 1 2 ]
  alter @vinn[pulse] = [ $&nlow $&nhigh $edge $ramp 1n 1 2 ]
  set step = $&step
  set low = $&low
  tran 1n $ramp 0 20n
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
    echo "comparator: no trip point inside the ramp from $low V up"
    set valid = 0
    let first = 1
  end
  let low = $low + (first - 1)*$step
  let high = low + $step
  set low = $&low
  set high = $&high
  set count = 0
  while $count < const.halvings
    let middle = ($low + $high)/2
    let positive = const.vcm + middle/2
    let negative = const.vcm - middle/2
    set middle = $&middle
    alter @vinp[pulse] = [ $&positive $&positive 0 1 1 1 2 ]
    alter @vinn[pulse] = [ $&negative $&negative 0 1 1 1 2 ]
    tran 1n $period 0 20n
    let at = const.period - 2n
    meas tran decided find v(outp) at=$&at
    if decided > const.supply/2
      set high = $middle
    else
      set low = $middle
    end
    let count = $count + 1
    set count = $&count
  end
  let point = ($low + $high)/2*1e3
  set found = ( $found $&point )
end

if $valid > 0
  if const.trips > 0.5
    let high = $found[1]
    let low = $found[2]
    let departure = max(abs(high - const.threshold*1e3), abs(low + const.threshold*1e3))
    echo "trip_hi_mv = $&high"
    echo "trip_lo_mv = $&low"
    echo "trip_departure_mv = $&departure"
  else
    echo "offset_mv = $found[1]"
  end
end

if const.trips < 0.5

  * decision time and kickback
  * These need the trip point, so a run without one skips them.
  * The inputs alternate each period between the overdrive below and above
  * the trip point, so that every decision moves an output.
  if $valid > 0
    let minus = $found[1]/1e3 - const.overdrive
    let plus = $found[1]/1e3 + const.overdrive
    let pminus = const.vcm + minus/2
    let pplus = const.vcm + plus/2
    let nminus = const.vcm - minus/2
    let nplus = const.vcm - plus/2
    alter vrefp dc = const.refcm
    alter vrefn dc = const.refcm
    alter @vinp[pulse] = [ $&pminus $&pplus $period 1n 1n $width $twice ]
    alter @vinn[pulse] = [ $&nminus $&nplus $period 1n 1n $width $twice ]
    tran 1n $three 0 20n
    let level = const.supply/2
    meas tran edgeup when v(latch)=level rise=2
    meas tran endup when v(latch)=level fall=2
    meas tran edgedown when v(latch)=level rise=3
    meas tran up when v(outp)=level rise=1 td=$&edgeup
    meas tran down when v(outn)=level rise=1 td=$&edgedown
    let decision = max(up - edgeup, down - edgedown)*1e9
    echo "decision_ns = $&decision"
    meas tran qinp integ i(vinp) from=$&edgeup to=$&endup
    meas tran qinn integ i(vinn) from=$&edgeup to=$&endup
    meas tran qrefp integ i(vrefp) from=$&edgeup to=$&endup
    meas tran qrefn integ i(vrefn) from=$&edgeup to=$&endup
    let charge = qinp*1e15
    echo "kick_inp_fc = $&charge"
    let charge = qinn*1e15
    echo "kick_inn_fc = $&charge"
    let charge = qrefp*1e15
    echo "kick_refp_fc = $&charge"
    let charge = qrefn*1e15
    echo "kick_refn_fc = $&charge"
  end

  * decisions at the ends of the signal range against each threshold
  * Each input swings between 0.5 V and 1.3 V, the difference from -0.8 V in
  * the first period to +0.8 V in the second.
  set wrong = 0
  let high = const.threshold
  let low = -const.threshold
  foreach reference 0 $&high $&low
    let top = const.refcm + $reference/2
    let bottom = const.refcm - $reference/2
    let plow = const.vcm - 0.4
    let phigh = const.vcm + 0.4
    alter vrefp dc = $&top
    alter vrefn dc = $&bottom
    alter @vinp[pulse] = [ $&plow $&phigh $period 1n 1n 1 2 ]
    alter @vinn[pulse] = [ $&phigh $&plow $period 1n 1n 1 2 ]
    tran 1n $twice 0 20n
    let k = 0
    while k < 2
      let at = (k + 1)*const.period - 2n
      meas tran decided find v(outp) at=$&at
      let given = decided gt const.supply/2
      if given ne k
        let wrong = $wrong + 1
        set wrong = $&wrong
      end
      let k = k + 1
    end
  end
  echo "wrong_decisions = $wrong"

  * supply at the converter's strobe
  * The latch is high for the gap of each 5 us cycle, and the inputs change
  * sign at every strobe, so that every decision moves the outputs.
  let high = const.gap - 1n
  let strobe = const.strobe
  let half = const.strobe/2
  let twice = 2*const.strobe
  let width = const.strobe - 1n
  let plow = const.vcm - 5m
  let phigh = const.vcm + 5m
  let stop = 3*const.strobe
  alter vrefp dc = const.refcm
  alter vrefn dc = const.refcm
  alter @vlatch[pulse] = [ 0 $supply $&half 1n 1n $&high $&strobe ]
  alter @vinp[pulse] = [ $&plow $&phigh $&strobe 1n 1n $&width $&twice ]
  alter @vinn[pulse] = [ $&phigh $&plow $&strobe 1n 1n $&width $&twice ]
  tran 1n $&stop 0 200n
  let from = const.strobe
  let stop = 3*const.strobe
  meas tran current avg i(vsupply) from=$&from to=$&stop
  let idd = -current*1e6
  echo "idd_ua = $&idd"
end
.endc
.end
