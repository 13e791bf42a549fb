Comparator
==========

The cell ``comparator`` takes the converter's decisions. It is a four-input dynamic latch that compares the signal difference ``inp`` - ``inn`` with the reference difference ``refp`` - ``refn`` on the rising edge of ``latch``, and a set-reset stage holds the decision until the next one. The core uses three instances of it, ``c_inc`` with both reference inputs at ``vcm``, and ``c_hi`` and ``c_lo`` with the threshold pair ``vthp``/``vthn`` at ±62.5 mV about ``vcm``, ``c_lo`` with the OTA outputs swapped. Its schematic is ``spice/comparator.spice`` and its layout ``layout/comparator.tcl``. Between decisions it draws leakage only. On the extracted layout its offset is 1.56 mV (1 sigma), its trip points lie within 3.51 mV of ±62.5 mV with the threshold pair 10 mV off ``vcm``, and it decides 1 mV of overdrive within 5.01 ns at every corner.

Design
------

The input pairs ``XSA``/``XSB`` (signal) and ``XRA``/``XRB`` (reference) share one tail node ``tail`` and two drain nodes. ``da`` takes ``inp`` and ``refn``, and ``db`` takes ``inn`` and ``refp``, so side a discharges faster when (``inp`` - ``inn``) - (``refp`` - ``refn``) is positive. The tail ``XT`` is switched by ``latch``. Above the drain nodes the cross-coupled NMOS ``XNA``/``XNB`` and PMOS ``XPA``/``XPB`` form the regenerative latch with the nodes ``la`` and ``lb``. While ``latch`` is low, the PMOS resets ``XCLA``, ``XCLB``, ``XCDA``, ``XCDB`` and ``XCT`` hold ``la``, ``lb``, ``da``, ``db`` and ``tail`` at ``vdd``. When ``latch`` rises, the resets open and the tail pulls its node to ground. The pairs discharge ``da`` and ``db`` at rates set by their inputs, the latch NMOS turn on, and the latch regenerates, so one of ``la`` and ``lb`` falls to ground and the other returns to ``vdd``. A positive difference lowers ``la``.

Two inverters ``XIPA``/``XINA`` and ``XIPB``/``XINB`` buffer ``la`` and ``lb`` into ``ia`` and ``ib``. They drive a set-reset latch of two NOR gates, which ``ia`` sets and ``ib`` resets. During reset both ``ia`` and ``ib`` are low, and the NOR latch holds the last decision. In the converter ``latch`` is high for the 0.1 us gap after φ2, the outputs change within the decision time after its rising edge, and they hold through the next φ1, when the decision sets the reference switches. Each latch node is loaded by one inverter alike, whatever the held state. A scratch schematic that put NAND gates straight on ``la`` and ``lb`` read a systematic offset of about 4 mV at tt_27, because the gate capacitance that each node saw depended on the held decision.

The tail node is reset as well. A floating tail charges up through the input pairs during reset and reaches a voltage that depends on how long the reset has lasted, so the first decision after an operating point differs from later ones. In a scratch ramp at ss_125 of a schematic without ``XCT``, the first decision of a ramp came out on the wrong side of the trip point. With ``XCT`` every inner node starts each decision at ``vdd``, and a decision does not depend on the one before or on the length of the reset. In a scratch transient of one decision and its reset at ss_m40, not kept, the resets bring ``tail``, ``da`` and ``la`` within 0.1 V of ``vdd`` in 10.2 ns, 7.9 ns and 6.5 ns on the extracted cell (7.0 ns, 5.8 ns and 4.9 ns on the schematic), against the bench's 50 ns of reset and the converter's 4.9 us.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - ``inp``, ``inn``
     - signal inputs, the OTA outputs in the core, 0.5 V to 1.3 V each about 0.9 V
   * - ``refp``, ``refn``
     - reference inputs, at ``vcm`` for ``c_inc`` and at ``vthp``/``vthn`` for ``c_hi`` and ``c_lo``, ``vcm`` ± 10 mV
   * - ``latch``
     - strobe; high evaluates, low resets
   * - ``outp``, ``outn``
     - complementary decision, ``outp`` high when ``inp`` - ``inn`` exceeds ``refp`` - ``refn``
   * - ``vdd``, ``vss``
     - 1.8 V supply and ground

Every device is written as fingers with ``nf=1``, ``m`` the finger count and ``mult`` equal to ``m``, as in the OTA. The schematic also holds the end dummies of the layout whose inner strip is a signal net, named ``XDUM``.

.. list-table:: Sizes
   :header-rows: 1

   * - Device
     - Role
     - Type
     - W/L (um)
     - Fingers
   * - ``XSA``, ``XSB``, ``XRA``, ``XRB``
     - input pairs
     - nfet
     - 5/1
     - 8 each
   * - ``XT``
     - tail
     - nfet
     - 5/0.5
     - 16
   * - ``XNA``, ``XNB``
     - latch NMOS
     - nfet
     - 2/0.5
     - 2 each
   * - ``XPA``, ``XPB``
     - latch PMOS
     - pfet
     - 2/0.5
     - 2 each
   * - ``XCLA``, ``XCLB``, ``XCDA``, ``XCDB``
     - resets of ``la``, ``lb``, ``da``, ``db``
     - pfet
     - 1/0.5
     - 1 each
   * - ``XCT``
     - reset of ``tail``
     - pfet
     - 1/0.5
     - 2
   * - inverters and NOR gates
     - output stage
     - both
     - 1/0.5
     - 1 each

Each input device has 40 um² of gate. The input pairs set most of the offset, since each side's differential current comes from both pairs. A scratch schematic with 10 um² per input device read a sigma of 3.44 mV over 24 samples, and 40 um² reads 1.56 mV on the extracted cell. Every logic device and every reset is 0.5 um long. The kit's short pfet leaks, and with the output stage at 0.15 um a scratch run drew 0.68 uA at ff_125 against 0.24 uA at 0.5 um, and the resets at 0.15 um cannot be drawn beside the bank's end dummies. The latch devices stay small, because their gate and drain capacitance is switched at every decision.

Trip points and the threshold common mode
------------------------------------------

A four-input latch weighs its two pairs by their transconductance, so the trip point of the signal difference is the reference difference times gm of the reference pair over gm of the signal pair. When the threshold pair sits δ above the signal pair's common mode, its devices have δ more overdrive, and for square-law devices the trip point moves by 62.5 mV·δ·(gm/Id)/2. The design therefore keeps the input devices in strong inversion. The tail of 16 fingers pulls the common source to about 30 mV in an operating point of the input stage with its drains at ``vdd``, so the input devices see nearly the full common mode of 0.9 V as their gate-source voltage, an overdrive of about 0.2 V at ss_m40, where the threshold is highest. In scratch runs on earlier schematics at ss_m40, a tail of 4 fingers of 5/0.5 um left the trip points 5.0 and 5.3 mV from ±62.5 mV and 16 fingers of 5/0.15 um 2.8 mV. The 16 fingers of 5/0.5 um leave 3.5 mV on the extracted cell and leak less at 125 °C.

With the threshold pair at 1.0 V, 0.1 V above the signal pair, the trip points at ss_m40 move to ±99.3 mV on the schematic (case ``threshold-high`` of ``tests/comparator.test``), which is why the threshold pair is made about ``vcm``.

Layout
------

``layout/comparator.tcl`` builds the cell from the library's primitives. Side b is the mirror image of side a about the vertical axis, with every net exchanged for its partner.

.. figure:: figures/comparator.png

   The comparator, 61.70 x 64.62 um, as ``doc/figures/render.py`` draws it from ``build/gds/comparator.gds``.

.. list-table::
   :header-rows: 1

   * - Part
     - Contents
     - Placed
   * - ``diffpair_n_w5l1x8``
     - one input pair, the library's primitive with its end dummies in its p-tap ring
     - twice, the reference pair mirrored
   * - ``bank_n_w5l0p5x8``
     - half of the tail
     - once a side
   * - ``bank_p_w1l0p5x1``
     - one finger of the tail reset
     - once a side
   * - ``bank_n_w2l0p5x2_w1l0p5x3``
     - a latch NMOS, a buffer NMOS and the NOR pull-downs of one side
     - once a side, side b mirrored
   * - ``bank_p_w2l0p5x2_w1l0p5x2_w1l0p5x3``
     - a latch PMOS, the resets of the latch and drain nodes, a buffer PMOS and the NOR pull-ups of one side
     - once a side, side b mirrored

The pairs form the bottom row. The reference pair is the signal pair mirrored with its roles exchanged, so its ``ga`` is on ``refp`` and its ``da`` side on ``db``, and each drain node takes the ``da`` side of one pair and the ``db`` side of the other. In the pair primitive, ``db`` couples 0.8 fF more to the source than ``da`` does (7.64 against 6.84 fF). A first floorplan with both pairs in the same orientation doubled that difference and read an offset of +1.80 mV at tt_27 on the extracted cell, and a second one whose latch riser on the axis coupled unequally into ``da`` and ``db`` read -0.45 mV. The two drains leave from the outer pins of their own pairs and cross over in the gap between the pairs, where the risers of ``da`` run on to the height of ``db``'s trunk so that both have risers of one length. No supply or clock runs over the pairs, and the inputs are labelled on the pairs' gate straps.

Above the pairs lie the NMOS banks of both sides with a tail half outside each, and above them the PMOS banks with a tail reset outside each. The trunks of ``la`` and ``lb`` run between ``vss`` shields in the channel between the NMOS and PMOS rows, each with two risers from each row. ``ia`` and ``ib`` stay on their own side at one height, and ``outp`` and ``outn`` run between two ``vdd`` trunks at the top.

The cell takes 3987.1 um² (``comparator.area_um2`` of ``signoff run signoff/thetra.toml``). The wiring capacitances below come from its pex netlist, ``build/signoff/thetra/netlists/comparator.spice``. Every capacitance of these nets equals that of its mirror partner within 5 aF.

.. list-table::
   :header-rows: 1

   * - Net
     - To ``vss`` (fF)
     - Largest couplings (fF)
     - Total (fF)
   * - ``da``, ``db``
     - 15.36
     - ``tail`` 15.57, each other 13.61, own gates 2.63 and 2.59
     - 54.26 each
   * - ``la``, ``lb``
     - 5.72
     - each other 6.94, ``vdd`` 4.65, own drain 0.72
     - 18.79 each
   * - ``ia``, ``ib``
     - 3.05
     - own output 3.46, ``vdd`` 2.35, own drain 1.46
     - 12.05 each
   * - ``tail``
     - 42.52
     - ``da`` and ``db`` 15.57 each, ``latch`` 3.41
     - 89.36

Bench
-----

``benches/comparator.sp`` instantiates the cell by its ports, ``xdut inp inn refp refn latch outp outn vdd vss comparator``, supplies it from ``{vdd}`` and strobes it with a 100 ns period, 50 ns of reset and 50 ns of evaluation, edges of 1 ns. The signal pair sits about ``vcm`` = 0.9 V, and the reference pair about ``refcm``, 0.9 V by default. The output stage starts from ``outp`` low. Every decision is read from ``outp`` 2 ns before the end of its evaluation.

Each trip point is found in two steps. A slow ramp of the signal difference, rising by 10 mV a period over 40 mV either side of the reference difference, gives one decision a period and brackets the trip point within 10 mV. Nine halvings of that bracket follow, each a run of one decision from the reset state, which leaves a bracket of 0.02 mV whose middle is printed. A ramp whose first decision is already positive, or that never turns positive, has no trip point inside it. The bench then says so and prints no trip point, and the run fails.

With ``trips`` = 0 the reference difference is 0 and the trip point is the input-referred offset, ``offset_mv``. The bench then takes four more measurements.

* The decision time. The inputs alternate each period between 1 mV below and 1 mV above the trip point just found, so each decision moves an output. ``decision_ns`` is the longer of the two times from the latch edge at 0.9 V to the rising output at 0.9 V.
* The kickback. The charge that the positive decision kicks back into each input during its evaluation, as the time integral of the current into that input's source, ``kick_inp_fc``, ``kick_inn_fc``, ``kick_refp_fc`` and ``kick_refn_fc``. A negative charge is drawn from the input.
* The decisions at the ends of the signal range. With the reference difference at 0, +62.5 mV and -62.5 mV in turn, the signal difference is -0.8 V for one decision and +0.8 V for the next, each input at 0.5 V or 1.3 V. ``wrong_decisions`` counts the decisions on the wrong side.
* The supply current at the converter's strobe, 0.1 us of evaluation every 5 us, with inputs of ±5 mV that change sign at each strobe. ``idd_ua`` is the average current from ``vdd`` over the last two strobes of three. The current that the strobe itself draws into the gates on ``latch`` comes from its driver and is not included.

With ``trips`` = 1 the bench finds the trip points at reference differences of +62.5 mV and -62.5 mV, those of ``c_hi`` and ``c_lo``, and prints ``trip_hi_mv``, ``trip_lo_mv`` and ``trip_departure_mv``, the larger of their distances from ±62.5 mV.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``vcm``
     - 0.9 V
     - common mode of the signal pair
   * - ``refcm``
     - 0.9 V
     - common mode of the reference pair
   * - ``threshold``
     - 62.5 mV
     - reference difference of ``c_hi``; ``c_lo`` takes its negative
   * - ``trips``
     - 0
     - 1 finds the trip points of ``c_hi`` and ``c_lo`` and nothing else
   * - ``period``
     - 100 ns
     - strobe period of the trip points, the decision time and the range
   * - ``span``, ``cycles``, ``halvings``
     - 40 mV, 9, 9
     - ramp half-width, decisions of the ramp, halvings after it
   * - ``overdrive``
     - 1 mV
     - overdrive of the decision time
   * - ``strobe``, ``gap``
     - 5 us, 100 ns
     - strobe period and evaluation time of the supply measurement

.. list-table:: Rows
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Where
   * - ``comparator_offset`` (stretch, specification)
     - ``comparator.offset_mv``
     - mean ± 3 sigma within 20 mV
     - 40 mismatch samples at tt_m40, the first typical corner
   * - ``comparator_systematic_offset``
     - ``comparator.offset_mv``
     - -3 mV to 3 mV
     - 15 corners, no mismatch
   * - ``comparator_decision``
     - ``comparator.decision_ns``
     - at most 50 ns
     - 15 corners
   * - ``comparator_range``
     - ``comparator.wrong_decisions``
     - 0
     - 15 corners
   * - ``comparator_trip``
     - ``comparator.trip_departure_mv``
     - at most 5 mV
     - ss_m40, sf_m40 and ff_125, each with ``refcm`` at 0.89 V and 0.91 V

The trip row's corners bound the input pairs' overdrive and so their gm ratio. The slow NMOS at -40 °C has the highest threshold and ff_125 the lowest. With a 3-sigma offset of at most 10 mV, a trip point within 5 mV keeps each threshold within the design target of ±15 mV about ±62.5 mV.

Results
-------

The figures below come from ``signoff run signoff/thetra.toml`` at commit 99b3a1f on the extracted cell, which signoff extracts with its capacitances (the default, ``parasitics = "c"``). The schematic figures come from ``signoff sim signoff/thetra.toml comparator --schematic --samples 0`` with the same bench.

.. list-table:: Nominal figures on the extracted cell
   :header-rows: 1

   * - Corner
     - ``offset_mv``
     - ``decision_ns``
     - ``kick_inp_fc``
     - ``kick_inn_fc``
     - ``kick_refp_fc``
     - ``kick_refn_fc``
     - ``wrong_decisions``
     - ``idd_ua``
   * - tt_m40
     - -0.0098
     - 4.525
     - -136.4
     - -136.6
     - -136.5
     - -136.5
     - 0
     - 0.309
   * - tt_27
     - -0.0098
     - 4.381
     - -146.9
     - -147.1
     - -147.0
     - -147.0
     - 0
     - 0.325
   * - tt_125
     - -0.0098
     - 4.225
     - -164.3
     - -164.4
     - -164.3
     - -164.4
     - 0
     - 0.355
   * - ss_m40
     - -0.0098
     - 5.005
     - -132.7
     - -132.8
     - -132.7
     - -132.8
     - 0
     - 0.313
   * - ss_27
     - -0.0098
     - 4.868
     - -144.1
     - -144.3
     - -144.2
     - -144.2
     - 0
     - 0.330
   * - ss_125
     - -0.0098
     - 4.662
     - -160.9
     - -161.0
     - -160.9
     - -161.0
     - 0
     - 0.359
   * - ff_m40
     - -0.0098
     - 4.070
     - -139.9
     - -140.1
     - -140.0
     - -140.0
     - 0
     - 0.304
   * - ff_27
     - -0.0098
     - 3.962
     - -151.6
     - -151.8
     - -151.7
     - -151.7
     - 0
     - 0.320
   * - ff_125
     - -0.0098
     - 3.838
     - -167.9
     - -168.0
     - -167.9
     - -168.0
     - 0
     - 0.350
   * - sf_m40
     - -0.0098
     - 4.956
     - -141.1
     - -141.2
     - -141.1
     - -141.2
     - 0
     - 0.301
   * - sf_27
     - -0.0098
     - 4.689
     - -152.0
     - -152.1
     - -152.0
     - -152.1
     - 0
     - 0.317
   * - sf_125
     - -0.0098
     - 4.415
     - -168.8
     - -168.9
     - -168.8
     - -168.9
     - 0
     - 0.347
   * - fs_m40
     - -0.0098
     - 4.213
     - -131.2
     - -131.4
     - -131.3
     - -131.4
     - 0
     - 0.316
   * - fs_27
     - -0.0098
     - 4.176
     - -142.6
     - -142.7
     - -142.6
     - -142.7
     - 0
     - 0.333
   * - fs_125
     - -0.0098
     - 4.101
     - -159.6
     - -159.8
     - -159.7
     - -159.7
     - 0
     - 0.362

The systematic offset reads the same at every corner, the middle of the last bracket that contains zero, so it lies within 0.02 mV of zero on the extracted cell as on the schematic. On the schematic, with the same bench, the decision time is 1.54 ns to 1.89 ns, the kickback -121 fC to -156 fC and the supply current 0.205 uA to 0.248 uA over the 15 corners, and the trip points depart by 2.37 mV to 3.25 mV. The schematic carries neither the wiring nor the junction capacitance of the drawn fingers, so the extracted cell decides about 2.7 times slower, kicks back 8 % more and draws half as much again.

Most of the kickback is common mode. When the tail pulls the common source down, each input device draws the charge of its channel from its input, and the charge returns when ``latch`` falls. By hand, the channel takes about 8·28.6 fF·0.28 V = 64 fC at tt_27, from the device tables' gate capacitance of one 5/1 um finger and its overdrive, and the two gate overlaps of 0.3 fF per um of width, as the OTA's sizing takes them, some 21 fC each over a swing of about 1.77 V. That is 106 fC against the 147 fC of the bench, about three quarters. The four inputs differ by at most 0.2 fC. In the core each OTA output feeds one input of each of the three comparators, so it gives up about 0.4 pC at every strobe.

The supply current is the charge of one decision times the strobe rate, about 1.6 pC at tt_27, or 0.9 pF switched over 1.8 V. Three comparators draw 0.90 uA to 1.09 uA over the corners, which fills the plan's allowance of 1 uA for the comparators and the switch drivers together on its own.

.. list-table:: Trip points on the extracted cell, ``trips`` = 1
   :header-rows: 1

   * - Corner
     - ``refcm``
     - ``trip_hi_mv``
     - ``trip_lo_mv``
     - ``trip_departure_mv``
   * - ss_m40
     - 0.89 V
     - 59.07
     - -59.07
     - 3.43
   * - ss_m40
     - 0.91 V
     - 65.99
     - -66.01
     - 3.51
   * - sf_m40
     - 0.89 V
     - 59.42
     - -59.44
     - 3.08
   * - sf_m40
     - 0.91 V
     - 65.63
     - -65.65
     - 3.15
   * - ff_125
     - 0.89 V
     - 60.30
     - -60.32
     - 2.20
   * - ff_125
     - 0.91 V
     - 64.70
     - -64.74
     - 2.24

Mismatch
~~~~~~~~

``signoff`` draws the mismatch samples as in the OTA's offset bench (see *OTA benches*, section Mismatch). Over the 40 samples of ``comparator_offset`` at tt_m40 in ``signoff run signoff/thetra.toml``, the extracted cell reads a mean of 0.010 mV and a sigma of 1.558 mV, so mean ± 3 sigma lies from -4.665 mV to 4.685 mV against the row's 20 mV and the design target of 10 mV. The samples range from -4.189 mV to 3.252 mV.

``make mc`` ran the bench over 500 samples at tt_m40 on the extracted cell with ``signoff sim signoff/thetra.toml comparator --corner tt_m40 --samples 500`` at commit 99b3a1f, and ``benches/samples.tcl`` summed them up in ``doc/comparator_mc.txt``.

.. list-table::
   :header-rows: 1

   * - Figure
     - 40 samples, ``signoff run``
     - 500 samples, ``make mc``
   * - mean
     - 0.010 mV
     - -0.101 mV
   * - sigma
     - 1.558 mV
     - 1.575 mV
   * - mean - 3 sigma
     - -4.665 mV
     - -4.826 mV
   * - mean + 3 sigma
     - 4.685 mV
     - 4.624 mV
   * - least sample
     - -4.189 mV
     - -5.674 mV
   * - greatest sample
     - 3.252 mV
     - 5.830 mV

The threshold errors that the converter sees are thus within 4.8 + 3.5 = 8.3 mV of ±62.5 mV, inside the ±15 mV target.

Run time
~~~~~~~~

The extracted netlist lists each finger as a device of its own, 118 in all against 41 instances in the schematic, so a run on it takes about three times as long. The deck of sample 7 of the ``make mc`` run took 7.4 s of CPU time in each of three runs on this machine, about 14,300 Newton iterations, against 5 s a sample in the plan's CI budget. ``make mc`` took 65 CPU-minutes for its 503 runs, 7.8 s each with eight at once. A first form of the bench, which found each trip point by three ramps of twelve decisions, took 29,000 iterations and 13 s. A run of the trip points at one threshold common mode takes about twice one sample, so the comparator's 61 runs in ``signoff run`` take about 8 CPU-minutes, against about 4 in the plan's budget. A clean clone's ``.ci/run`` pinned to two cores with ``taskset`` took 19 min 46 s at commit 31e0ec2, with ``signoff``'s specification stage at 702 s against 479 s before the comparator.

Tests
-----

``tests/comparator.test`` runs the bench and its second routes on the schematic under the ss_m40 model header of the switch route (see *OTA benches*), with ``MC_MM_SWITCH`` = 1 and a seed where it takes a mismatch sample.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - ``nominal``
     - the bench prints every figure, decides right at the range ends and has an offset within 0.1 mV of zero
   * - ``ramp-bisection``
     - on sample 2 a slow ramp of 0.1 mV a decision (``tests/cases/comparator_ramp.sp``), a bisection over 40 mV either side (``tests/cases/comparator_bisection.sp``) and the bench agree within 0.5 mV, at -2.350, -2.359 and -2.354 mV
   * - ``planted-inp``, ``planted-inn``
     - a 10 mV source in series with ``inp`` reads back as +10 mV, and in series with ``inn`` as -10 mV, within 0.5 mV
   * - ``departure-orders``
     - with 2 mV planted at ``inp`` in either sign and the threshold pair at 0.91 V, one trip point departs more than the other, in both orders, and ``trip_departure_mv`` is the larger departure
   * - ``trip-gm-ratio``
     - the ``c_hi`` trip point with the threshold pair at 0.91 V against 62.5 mV times the pairs' gm ratio from an operating point of the input stage with its drains at ``vdd``, within 20 % of its departure
   * - ``threshold-high``
     - the patch ``tests/faults/comparator_threshold_cm.patch``, a deliberate test bug applied to a copy of the bench, puts the threshold pair at 1.0 V, and the trip points depart by more than 5 mV
   * - ``range-wrong``
     - a -0.9 V source in series with ``inp`` turns the three decisions at the lower end of the range, and the ramp finds no trip point
   * - ``statistics-*``, ``reading-*``, ``gather-*``
     - the summary of ``make mc``, with least and greatest in both orders, mean, sigma and the 3-sigma bounds against a hand calculation, one sample, a missing or garbled figure, an error line, a missing run log and fewer samples than asked

At ss_m40 the trip point with the threshold pair at 0.91 V is 65.752 mV on the schematic, and the gm ratio gives 65.250 mV, 15 % of the departure low. The operating point holds the tail on and the common source near ground, while each decision begins with the common source falling from ``vdd``, when the input devices pass through weak inversion and their gm ratio is larger. That start is the likely cause of the shortfall, and it was not simulated apart. Scratch operating points of the same kind at sf_m40 and ff_125, on an earlier schematic, gave 20 % and 35 % low, so the case is held at ss_m40, the corner of the row's largest departure.
