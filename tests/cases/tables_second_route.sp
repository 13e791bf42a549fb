second route to the device tables: finite differences and drain current noise

.include header.spice
.include bias.spice

* nfet, W = 5 um, L = 1 um, at |Vgs| = 0.7 V and |Vds| = 0.6 V
xn ndrain ngate 0 nbody sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
vngate ngate 0 0.7
vndrain ndrain 0 0.6
vnbody nbody 0 0

* pfet, W = 5 um, L = 1 um, at the table's gate voltage of the noise point, drain held by a source
xp pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1
vpgate pgate 0 dc {-gate} ac 1
vpdrain pdrain 0 -0.6
hsense sense 0 vpdrain 1

.control
set num_threads=1

* body and drain steps of 5 mV either side
alter vnbody dc = 5m
op
let id = @m.xn.msky130_fd_pr__nfet_01v8[id]
echo "id_body_up = $&id"
alter vnbody dc = -5m
op
let id = @m.xn.msky130_fd_pr__nfet_01v8[id]
echo "id_body_down = $&id"
alter vnbody dc = 0
alter vndrain dc = 0.605
op
let id = @m.xn.msky130_fd_pr__nfet_01v8[id]
echo "id_drain_up = $&id"
alter vndrain dc = 0.595
op
let id = @m.xn.msky130_fd_pr__nfet_01v8[id]
echo "id_drain_down = $&id"
alter vndrain dc = 0.6

* drain current noise with the drain shorted, referred to the gate by gm
op
let gm = @m.xp.msky130_fd_pr__pfet_01v8[gm]
let id = abs(@m.xp.msky130_fd_pr__pfet_01v8[id])
echo "pfet_gm = $&gm"
echo "pfet_id = $&id"
noise v(sense) vpgate lin 1 100k 100k 1
let drain = onoise_spectrum
let flicker = onoise.m.xp.msky130_fd_pr__pfet_01v8.1overf
echo "drain_noise = $&drain"
echo "drain_flicker = $&flicker"
.endc
.end
