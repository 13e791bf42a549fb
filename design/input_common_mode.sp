input common mode of the charge transfer with ideal switches and amplifier

.param c1=1.5p c2=1.5p c3=0.5p
.param vcmi=0.3 vcm=0.9 gain=1e5
.param vincm=0.5 vid=0 shorted=0
.csparam formula={vcmi+c1/(c1+c3)*(vcm-vincm)}
.csparam transfer={20*vid*c1/c2}

* phases
vphase1 ph1 0 pulse(0 1 5u 1n 1n 2.398u 5u)
vphase2 ph2 0 pulse(0 1 7.5u 1n 1n 2.398u 5u)
vreset reset 0 pulse(0 1 0 1n 1n 4.898u 200u)
vintegrate integrate 0 pulse(1 0 0 1n 1n 4.948u 200u)
bph2vcm ph2vcm 0 v = v(ph2)*(1-shorted)
bph2short ph2short 0 v = v(ph2)*shorted

* common modes and input
vsumming vcmi 0 {vcmi}
voutput vcm 0 {vcm}
vinputp vinp 0 {vincm+vid/2}
vinputn vinn 0 {vincm-vid/2}

* amplifier
eoutp voutp vcm summingp summingn {-gain/2}
eoutn voutn vcm summingp summingn {gain/2}

* integrating capacitors
c2p summingp feedbackp {c2}
c2n summingn feedbackn {c2}
sout2p feedbackp voutp integrate 0 ideal
sout2n feedbackn voutn integrate 0 ideal
sreset2p feedbackp vcm reset 0 ideal
sreset2n feedbackn vcm reset 0 ideal
sresetp summingp vcmi reset 0 ideal
sresetn summingn vcmi reset 0 ideal

* input capacitors
c1p top1p bottom1p {c1}
c1n top1n bottom1n {c1}
stop1p top1p vcmi ph1 0 ideal
stop1n top1n vcmi ph1 0 ideal
ssum1p top1p summingp ph2 0 ideal
ssum1n top1n summingn ph2 0 ideal
sin1p bottom1p vinp ph1 0 ideal
sin1n bottom1n vinn ph1 0 ideal
svcm1p bottom1p vcm ph2vcm 0 ideal
svcm1n bottom1n vcm ph2vcm 0 ideal
sshort1 bottom1p bottom1n ph2short 0 ideal

* reference capacitors
c3p top3p vcm {c3}
c3n top3n vcm {c3}
stop3p top3p vcmi ph1 0 ideal
stop3n top3n vcmi ph1 0 ideal
ssum3p top3p summingp ph2 0 ideal
ssum3n top3n summingn ph2 0 ideal

* high off resistance keeps summing charge
.model ideal sw vt=0.5 vh=0.1 ron=100 roff=1e14

.control
set num_threads=1

* common mode after 20 cycles
foreach level 5 9
  alterparam vincm=0.$level
  alterparam shorted=0
  reset
  tran 5n 104.95u
  let cm = (v(summingp)[length(time)-1]+v(summingn)[length(time)-1])/2
  echo "cm_tied_0v$level = $&cm"
  echo "cm_formula_0v$level = $&formula"
  alterparam shorted=1
  reset
  tran 5n 104.95u
  let cm = (v(summingp)[length(time)-1]+v(summingn)[length(time)-1])/2
  echo "cm_shorted_0v$level = $&cm"
end

* differential transfer
alterparam vincm=0.5
alterparam vid=0.02
alterparam shorted=0
reset
tran 5n 104.95u
let vout_diff = v(voutp)[length(time)-1]-v(voutn)[length(time)-1]
echo "vout_diff_tied = $&vout_diff"
alterparam shorted=1
reset
tran 5n 104.95u
let vout_diff = v(voutp)[length(time)-1]-v(voutn)[length(time)-1]
echo "vout_diff_shorted = $&vout_diff"
echo "vout_diff_formula = $&transfer"
.endc
.end
