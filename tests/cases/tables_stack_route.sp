second route to the stacked nfet: finite differences and drain current noise of 20 chains at 14 uA

.include header.spice
.include stack.spice

.subckt chain drain gate source body
xlower middle gate source body sky130_fd_pr__nfet_01v8 w=5 l={nfet_lower} nf=1
xupper drain gate middle body sky130_fd_pr__nfet_01v8 w=5 l={nfet_upper} nf=1
.ends

* drain held by a source at 0.6 V, body on ground
x1 drain gate 0 body chain
x2 drain gate 0 body chain
x3 drain gate 0 body chain
x4 drain gate 0 body chain
x5 drain gate 0 body chain
x6 drain gate 0 body chain
x7 drain gate 0 body chain
x8 drain gate 0 body chain
x9 drain gate 0 body chain
x10 drain gate 0 body chain
x11 drain gate 0 body chain
x12 drain gate 0 body chain
x13 drain gate 0 body chain
x14 drain gate 0 body chain
x15 drain gate 0 body chain
x16 drain gate 0 body chain
x17 drain gate 0 body chain
x18 drain gate 0 body chain
x19 drain gate 0 body chain
x20 drain gate 0 body chain
vgate gate 0 dc 0 ac 1
vdrain drain 0 0.6
vbody body 0 0
hsense sense 0 vdrain 1

.control
set num_threads=1

* gate voltage of 14 uA, log-linear between the points of a 1 mV sweep
dc vgate 0 1.8 1m
let target = 14u
let gates = v(gate)
let drain = abs(i(vdrain))
let high = mean(drain lt target) * length(drain)
let low = high - 1
let bias = gates[low] + (gates[high] - gates[low]) * ln(target / drain[low]) / ln(drain[high] / drain[low])
let below = bias - 1m
let above = bias + 1m
set below = "$&below"
set above = "$&above"
echo "stack_vgs = $&bias"
alter vgate dc = $&bias
op
let id = abs(i(vdrain))
let middle = v(x1.middle)
let vdsat = v(x1.middle) + @m.x1.xupper.msky130_fd_pr__nfet_01v8[vdsat]
echo "stack_id = $&id"
echo "stack_middle = $&middle"
echo "stack_vdsat = $&vdsat"

* gate, drain and body steps either side
dc vgate $below $above 1m
let last = length(v(gate)) - 1
let gm = (i(vdrain)[0] - i(vdrain)[last]) / (v(gate)[last] - v(gate)[0])
echo "stack_gm = $&gm"
dc vdrain 0.595 0.605 5m
let last = length(v(drain)) - 1
let gds = (i(vdrain)[0] - i(vdrain)[last]) / (v(drain)[last] - v(drain)[0])
echo "stack_gds = $&gds"
dc vbody -5m 5m 5m
let last = length(v(body)) - 1
let gmb = (i(vdrain)[0] - i(vdrain)[last]) / (v(body)[last] - v(body)[0])
echo "stack_gmb = $&gmb"

* drain current noise, the flicker part from both fingers of every chain
noise v(sense) vgate lin 1 100k 100k 1
let noise = onoise_spectrum
let power = 0
foreach chain 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  foreach device lower upper
    let power = power + onoise.m.x{$chain}.x{$device}.msky130_fd_pr__nfet_01v8.1overf^2
  end
end
let flicker = sqrt(power)
echo "stack_noise = $&noise"
echo "stack_flicker = $&flicker"
.endc
.end
