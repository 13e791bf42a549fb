transmission gate on-resistance, driven-node and summing-node switches

* driven-node switch, a held at each level, test current into b
xdriven a b on off vdd vss tgate_w10l0p15x2
vlevel a 0 0.95
itest 0 b 100n

* summing-node switch at vcmi
xsumming c d on off vdd vss tgate_w0p42l0p3x2
vcmi c 0 0.3
isumming 0 d 100n

vsupply vdd 0 {vdd}
vground vss 0 0
von on 0 {vdd}
voff off 0 0

* the drop across the switch is under 1 mV, so tolerances must be far finer
.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
dc vlevel 0.8 1.1 5m
let ron = (v(b)-v(a))/100n/1k
let ron_summing = (v(d)-v(c))/100n/1k
let ron_max = vecmax(ron)
let peak = v(a)[0]
let index = 0
while index < length(ron)
  if ron[index] = ron_max
    let peak = v(a)[index]
  end
  let index = index + 1
end
let ron_0v80 = ron[0]
let ron_0v95 = ron[30]
let ron_1v10 = ron[60]
let ron_0v30 = ron_summing[0]
echo "ron_0v80_kohm = $&ron_0v80"
echo "ron_0v95_kohm = $&ron_0v95"
echo "ron_1v10_kohm = $&ron_1v10"
echo "ron_max_kohm = $&ron_max"
echo "ron_peak_v = $&peak"
echo "ron_summing_0v30_kohm = $&ron_0v30"
.endc
.end
