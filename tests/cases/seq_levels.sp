levels of the settle sequence read through its include

.param vdd=1.8
.include vectors/settle.inc

.control
set num_threads=1
tran 10n 30u

* phases of the reset cycle
meas tran ph1_sampling find v(ph1) at=1.2u
meas tran ph1_transfer find v(ph1) at=3.7u
meas tran ph2_transfer find v(ph2) at=3.7u

* early and late openings at the end of the first sampling phase of Bf
meas tran rst_before find v(c1_rst) at=7.3u
meas tran rst_between find v(c1_rst) at=7.37u
meas tran in_between find v(c1_in) at=7.37u
meas tran in_after find v(c1_in) at=7.45u

* strobe after the first transfer
meas tran latch_gap find v(latch) at=9.97u

* lengthened last transfer
meas tran sum_before find v(c2_sum) at=20.4u
meas tran sum_between find v(c2_sum) at=20.47u
meas tran ph2_between find v(ph2) at=20.47u
meas tran ph2_after find v(ph2) at=20.55u
.endc

.end
