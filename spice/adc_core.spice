* adc_core: OTA, CMFB, capacitor array, switch groups with their drivers and three comparators of the converter
.subckt adc_core vdd vss vinp vinn vrefp vrefn vcm vcmi vthp vthn ibias
+ c1_rst c1_sum c1_in c1_inx c1_out c1_short c1_cm
+ c2_rst c2_sum c2_out c2_short c2_cm
+ c3_rst c3_sum c3_ref c3_refx c3_short
+ c4_rst c4_sum c4_out c4_x c4_short c4_cm
+ ph1 ph2 latch c_inc c_hi c_lo voutp voutn

* amplifier and common-mode feedback
XOTA sumn sump voutp voutn cmc ibias vdd vss ota
XCMFB voutp voutn cmc vcm ibias ph1_on ph1_off ph2_on ph2_off vdd vss cmfb

* capacitor array, top plates on the summing side
XCAPS c1p_top c1p_bottom c1n_top c1n_bottom c2p_top c2p_bottom c2n_top c2n_bottom
+ c3p_top c3p_bottom c3n_top c3n_bottom c4p_top c4p_bottom c4n_top c4n_bottom vss mimarray_w11_5x8

* comparators
XCINC voutp voutn vcm vcm latch_on c_inc c_inc_b vdd vss comparator
XCHI voutp voutn vthp vthn latch_on c_hi c_hi_b vdd vss comparator
XCLO voutn voutp vthp vthn latch_on c_lo c_lo_b vdd vss comparator

* drivers
XDC1RST c1_rst c1_rst_on c1_rst_off vdd vss driver_n1p2l0p3
XDC1SUM c1_sum c1_sum_on c1_sum_off vdd vss driver_n1p2l0p3
XDC1IN c1_in c1_in_on c1_in_off vdd vss driver_n1p2l0p3
XDC1INX c1_inx c1_inx_on c1_inx_off vdd vss driver_n1p2l0p3
XDC1OUT c1_out c1_out_on c1_out_off vdd vss driver_n1p2l0p3
XDC1SHORT c1_short c1_short_on c1_short_off vdd vss driver_n1p2l0p3
XDC1CM c1_cm c1_cm_on c1_cm_off vdd vss driver_n1p2l0p3
XDC2RST c2_rst c2_rst_on c2_rst_off vdd vss driver_n1p2l0p3
XDC2SUM c2_sum c2_sum_on c2_sum_off vdd vss driver_n1p2l0p3
XDC2OUT c2_out c2_out_on c2_out_off vdd vss driver_n1p2l0p3
XDC2SHORT c2_short c2_short_on c2_short_off vdd vss driver_n1p2l0p3
XDC2CM c2_cm c2_cm_on c2_cm_off vdd vss driver_n1p2l0p3
XDC3RST c3_rst c3_rst_on c3_rst_off vdd vss driver_n1p2l0p3
XDC3SUM c3_sum c3_sum_on c3_sum_off vdd vss driver_n1p2l0p3
XDC3REF c3_ref c3_ref_on c3_ref_off vdd vss driver_n1p2l0p3
XDC3REFX c3_refx c3_refx_on c3_refx_off vdd vss driver_n1p2l0p3
XDC3SHORT c3_short c3_short_on c3_short_off vdd vss driver_n1p2l0p3
XDC4RST c4_rst c4_rst_on c4_rst_off vdd vss driver_n1p2l0p3
XDC4SUM c4_sum c4_sum_on c4_sum_off vdd vss driver_n1p2l0p3
XDC4OUT c4_out c4_out_on c4_out_off vdd vss driver_n1p2l0p3
XDC4X c4_x c4_x_on c4_x_off vdd vss driver_n1p2l0p3
XDC4SHORT c4_short c4_short_on c4_short_off vdd vss driver_n1p2l0p3
XDC4CM c4_cm c4_cm_on c4_cm_off vdd vss driver_n1p2l0p3
XDPH1 ph1 ph1_on ph1_off vdd vss driver_n1p2l0p3
XDPH2 ph2 ph2_on ph2_off vdd vss driver_n1p2l0p3
XDLATCH latch latch_on latch_off vdd vss driver_n1p2l0p3

* C1 switches
XC1RSTP vcmi c1p_top c1_rst_on c1_rst_off vdd vss tgate_w0p42l0p3x2
XC1RSTN vcmi c1n_top c1_rst_on c1_rst_off vdd vss tgate_w0p42l0p3x2
XC1SUMP c1p_top sump c1_sum_on c1_sum_off vdd vss tgate_w0p42l0p3x2
XC1SUMN c1n_top sumn c1_sum_on c1_sum_off vdd vss tgate_w0p42l0p3x2
XC1INP vinp c1p_bottom c1_in_on c1_in_off vdd vss tgate_w10l0p15x2
XC1INN vinn c1n_bottom c1_in_on c1_in_off vdd vss tgate_w10l0p15x2
XC1INXP vinn c1p_bottom c1_inx_on c1_inx_off vdd vss tgate_w10l0p15x2
XC1INXN vinp c1n_bottom c1_inx_on c1_inx_off vdd vss tgate_w10l0p15x2
XC1OUTP voutp c1p_bottom c1_out_on c1_out_off vdd vss tgate_w10l0p15x2
XC1OUTN voutn c1n_bottom c1_out_on c1_out_off vdd vss tgate_w10l0p15x2
XC1SHORT c1p_bottom c1n_bottom c1_short_on c1_short_off vdd vss tgate_w10l0p15x2
XC1CMP vcm c1p_bottom c1_cm_on c1_cm_off vdd vss tgate_w10l0p15x2
XC1CMN vcm c1n_bottom c1_cm_on c1_cm_off vdd vss tgate_w10l0p15x2

* C2 switches
XC2RSTP vcmi c2p_top c2_rst_on c2_rst_off vdd vss tgate_w0p42l0p3x2
XC2RSTN vcmi c2n_top c2_rst_on c2_rst_off vdd vss tgate_w0p42l0p3x2
XC2SUMP c2p_top sump c2_sum_on c2_sum_off vdd vss tgate_w0p42l0p3x2
XC2SUMN c2n_top sumn c2_sum_on c2_sum_off vdd vss tgate_w0p42l0p3x2
XC2OUTP voutp c2p_bottom c2_out_on c2_out_off vdd vss tgate_w10l0p15x2
XC2OUTN voutn c2n_bottom c2_out_on c2_out_off vdd vss tgate_w10l0p15x2
XC2SHORT c2p_bottom c2n_bottom c2_short_on c2_short_off vdd vss tgate_w10l0p15x2
XC2CMP vcm c2p_bottom c2_cm_on c2_cm_off vdd vss tgate_w10l0p15x2
XC2CMN vcm c2n_bottom c2_cm_on c2_cm_off vdd vss tgate_w10l0p15x2

* C3 switches
XC3RSTP vcmi c3p_top c3_rst_on c3_rst_off vdd vss tgate_w0p42l0p3x2
XC3RSTN vcmi c3n_top c3_rst_on c3_rst_off vdd vss tgate_w0p42l0p3x2
XC3SUMP c3p_top sump c3_sum_on c3_sum_off vdd vss tgate_w0p42l0p3x2
XC3SUMN c3n_top sumn c3_sum_on c3_sum_off vdd vss tgate_w0p42l0p3x2
XC3REFP vrefp c3p_bottom c3_ref_on c3_ref_off vdd vss tgate_w10l0p15x2
XC3REFN vrefn c3n_bottom c3_ref_on c3_ref_off vdd vss tgate_w10l0p15x2
XC3REFXP vrefn c3p_bottom c3_refx_on c3_refx_off vdd vss tgate_w10l0p15x2
XC3REFXN vrefp c3n_bottom c3_refx_on c3_refx_off vdd vss tgate_w10l0p15x2
XC3SHORT c3p_bottom c3n_bottom c3_short_on c3_short_off vdd vss tgate_w10l0p15x2

* C4 switches
XC4RSTP vcmi c4p_top c4_rst_on c4_rst_off vdd vss tgate_w0p42l0p3x2
XC4RSTN vcmi c4n_top c4_rst_on c4_rst_off vdd vss tgate_w0p42l0p3x2
XC4SUMP c4p_top sump c4_sum_on c4_sum_off vdd vss tgate_w0p42l0p3x2
XC4SUMN c4n_top sumn c4_sum_on c4_sum_off vdd vss tgate_w0p42l0p3x2
XC4OUTP voutp c4p_bottom c4_out_on c4_out_off vdd vss tgate_w10l0p15x2
XC4OUTN voutn c4n_bottom c4_out_on c4_out_off vdd vss tgate_w10l0p15x2
XC4XP voutn c4p_bottom c4_x_on c4_x_off vdd vss tgate_w10l0p15x2
XC4XN voutp c4n_bottom c4_x_on c4_x_off vdd vss tgate_w10l0p15x2
XC4SHORT c4p_bottom c4n_bottom c4_short_on c4_short_off vdd vss tgate_w10l0p15x2
XC4CMP vcm c4p_bottom c4_cm_on c4_cm_off vdd vss tgate_w10l0p15x2
XC4CMN vcm c4n_bottom c4_cm_on c4_cm_off vdd vss tgate_w10l0p15x2
.ends
