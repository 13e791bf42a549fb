xdut vdd vss vinp vinn vrefp vrefn vcm vcmi vthp vthn ibias
+ c1_rst c1_sum c1_in c1_inx c1_out c1_short c1_cm
+ c2_rst c2_sum c2_out c2_short c2_cm
+ c3_rst c3_sum c3_ref c3_refx c3_short
+ c4_rst c4_sum c4_out c4_x c4_short c4_cm
+ ph1 ph2 latch c_inc c_hi c_lo voutp voutn adc_core

* supply, bias and references
vsupply vdd 0 {vdd}
vground vss 0 0
ireference vdd ibias 1u
vcommon vcm 0 {vcm}
vsumming vcmi 0 {vcmi}
vreferencep vrefp 0 {refcm+0.375}
vreferencen vrefn 0 {refcm-0.375}
vthresholdp vthp 0 {vcm+0.03125}
vthresholdn vthn 0 {vcm-0.03125}

* start-up fixture
* The core has no operating point of its own, so a first operating point
* ties the floating plates to their reset levels and servoes cmc to put the
* output common mode at vcm. The transient then opens the ties and holds
* cmc at the servo's level by .ic. The level is split in two parameters,
* because alterparam keeps six digits and the OTA's common-mode gain moves
* the operating point's outputs some 10^5 times as far as cmc.
.param rstart = 1k
.param cmccoarse = 0.74
.param cmcfine = 0
rservo xdut.cmc servo {rstart}
bservo servo 0 v = v(ibias) + 100*((v(voutp)+v(voutn))/2 - {vcm})
rc1pt xdut.c1p_top vcmi {rstart}
rc1nt xdut.c1n_top vcmi {rstart}
rc1pb xdut.c1p_bottom vcm {rstart}
rc1nb xdut.c1n_bottom vcm {rstart}
rc3pt xdut.c3p_top vcmi {rstart}
rc3nt xdut.c3n_top vcmi {rstart}
rc3pb xdut.c3p_bottom vcm {rstart}
rc3nb xdut.c3n_bottom vcm {rstart}
rc4pt xdut.c4p_top vcmi {rstart}
rc4nt xdut.c4n_top vcmi {rstart}
rc4pb xdut.c4p_bottom vcm {rstart}
rc4nb xdut.c4n_bottom vcm {rstart}
.ic v(xdut.cmc)={cmccoarse+cmcfine*1e-9}
+ v(xdut.c1p_top)={vcmi} v(xdut.c1n_top)={vcmi} v(xdut.c1p_bottom)={vcm} v(xdut.c1n_bottom)={vcm}
+ v(xdut.c3p_top)={vcmi} v(xdut.c3n_top)={vcmi} v(xdut.c3p_bottom)={vcm} v(xdut.c3n_bottom)={vcm}
+ v(xdut.c4p_top)={vcmi} v(xdut.c4n_top)={vcmi} v(xdut.c4p_bottom)={vcm} v(xdut.c4n_bottom)={vcm}
* OTA seeds, its tt_m40 operating point
.nodeset v(xdut.xota.vbp)=0.54 v(xdut.xota.vbn)=0.68 v(xdut.xota.rn)=0.75 v(xdut.xota.rp)=0.57
+ v(xdut.xota.refn)=0.22 v(xdut.xota.refp)=1.6 v(xdut.xota.xa)=0.22 v(xdut.xota.xb)=0.22 v(xdut.xota.ya)=1.6
+ v(xdut.xota.yb)=1.6 v(xdut.xota.gna)=0.91 v(xdut.xota.gnb)=0.91 v(xdut.xota.gpa)=0.48 v(xdut.xota.gpb)=0.48
+ v(xdut.xota.s)=1.39 v(xdut.xota.xbna_t)=1.29 v(xdut.xota.xbna_fr)=0.1 v(xdut.xota.xbna_fi)=0.1
+ v(xdut.xota.xbna_dr)=0.72 v(xdut.xota.xbnb_t)=1.29 v(xdut.xota.xbnb_fr)=0.1 v(xdut.xota.xbnb_fi)=0.1
+ v(xdut.xota.xbnb_dr)=0.72 v(xdut.xota.xbpa_t)=0.89 v(xdut.xota.xbpa_fr)=1.65 v(xdut.xota.xbpa_fi)=1.65
+ v(xdut.xota.xbpa_dr)=0.59 v(xdut.xota.xbpb_t)=0.89 v(xdut.xota.xbpb_fr)=1.65 v(xdut.xota.xbpb_fi)=1.65
+ v(xdut.xota.xbpb_dr)=0.59 v(voutp)={vcm} v(voutn)={vcm}

.option reltol=1e-4 abstol=1e-13 vntol=1e-8
.option klu

