* test stand-in for the ota cell, behavioural and never signed off
.subckt ota inp inn outp outn cmc ibias vdd vss
.param gain_db = 80
.param swing = 1
.param tilt = 0
.param noise_nv = 20
.param offset = 1m
.param bias = 10p
.param cin = 0.15p
.param rout = 100meg
.param cmgain = 1000
.param gain = {10**(gain_db/20)}
.param upper = {swing*(1+tilt)}
.param lower = {swing*(1-tilt)}

* bias pin
vsense ibias bias 0
rbias bias vss 500k noisy=0

* inputs
cinp inp vss {cin}
cinn inn vss {cin}
iinp inp vss {bias}
iinn inn vss {bias}

* The resistor is sized for noise_nv at 300.15 K, and the drive scales its
* voltage back to that temperature, so the input noise is noise_nv at any
* simulation temperature.
rnoise noise vss {noise_nv*noise_nv*1e-18/(4*1.380649e-23*300.15)}

* differential drive, limited softly at swing*(1+tilt) above and
* swing*(1-tilt) below, so the gain at an output level v is
* 10**(gain_db/20)*(1-(v/limit)**2)
bargument argument vss v = gain*i(vsense)/1u*(v(inp,inn)-offset+v(noise,vss)*sqrt(300.15/(temper+273.15)))
bdrive dm vss v = v(argument,vss) > 0 ? upper*tanh(v(argument,vss)/upper) : lower*tanh(v(argument,vss)/lower)

* common mode, falling as cmc rises
bcommon cm vss v = 0.95-cmgain*(v(cmc,vss)-0.7)

* outputs through the output resistance, which sets the dominant pole with the load
eoutp drivep cm dm vss 0.5
eoutn driven cm dm vss -0.5
routp drivep outp {rout} noisy=0
routn driven outn {rout} noisy=0

* inner nets of the cell that the benches seed by name
rseed_vbp vbp vss 1meg noisy=0
rseed_vbn vbn vss 1meg noisy=0
rseed_rn rn vss 1meg noisy=0
rseed_rp rp vss 1meg noisy=0
rseed_refn refn vss 1meg noisy=0
rseed_refp refp vss 1meg noisy=0
rseed_xa xa vss 1meg noisy=0
rseed_xb xb vss 1meg noisy=0
rseed_ya ya vss 1meg noisy=0
rseed_yb yb vss 1meg noisy=0
rseed_gna gna vss 1meg noisy=0
rseed_gnb gnb vss 1meg noisy=0
rseed_gpa gpa vss 1meg noisy=0
rseed_gpb gpb vss 1meg noisy=0
rseed_s s vss 1meg noisy=0
rseed_xbna_t xbna_t vss 1meg noisy=0
rseed_xbna_fr xbna_fr vss 1meg noisy=0
rseed_xbna_fi xbna_fi vss 1meg noisy=0
rseed_xbna_dr xbna_dr vss 1meg noisy=0
rseed_xbnb_t xbnb_t vss 1meg noisy=0
rseed_xbnb_fr xbnb_fr vss 1meg noisy=0
rseed_xbnb_fi xbnb_fi vss 1meg noisy=0
rseed_xbnb_dr xbnb_dr vss 1meg noisy=0
rseed_xbpa_t xbpa_t vss 1meg noisy=0
rseed_xbpa_fr xbpa_fr vss 1meg noisy=0
rseed_xbpa_fi xbpa_fi vss 1meg noisy=0
rseed_xbpa_dr xbpa_dr vss 1meg noisy=0
rseed_xbpb_t xbpb_t vss 1meg noisy=0
rseed_xbpb_fr xbpb_fr vss 1meg noisy=0
rseed_xbpb_fi xbpb_fi vss 1meg noisy=0
rseed_xbpb_dr xbpb_dr vss 1meg noisy=0
.ends
