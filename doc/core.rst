Converter core
==============

The cell ``adc_core`` is the analog datapath of the incremental-plus-cyclic converter: the OTA, the switched-capacitor CMFB, the capacitor array ``mimarray_w11_5x8``, 42 transmission gates in 23 switch groups, a local driver for every control pin and three comparators. Its schematic is ``spice/adc_core.spice``. The step sequence, the decisions' effect on the reference switches and the counting stay in the benches, so the cell holds no ideal element and no logic beyond its drivers. The core is not laid out yet, and its rows stand on the schematic.

On the schematic at the 15 corners a 0.8 V differential step settles to 1/16384 in 0.62 us to 0.82 us, against 1.5 us in the specification and 1.2 us as the design target. With the extracted subcells in place of their schematics, the step fails the 1.5 us row at ss_m40. The core draws 31.4 uA to 32.2 uA averaged over a 14-bit conversion, against 60 uA and 35 uA.

Design
------

One fully differential loop does the whole conversion. Side p holds C1p to C4p, the summing node ``sump`` on the OTA's ``inn`` and the output ``voutp``; side n is its mirror with ``sumn`` on ``inp``. Every capacitor has its top plate, the capm of the MiM unit, on the summing side, where it meets only ``sump``/``sumn`` or ``vcmi``, and its bottom plate, the metal3 with the large parasitic, on the driven side. A capacitor that takes a charge samples on its bottom plate with its top plate at ``vcmi``. It passes the charge on with its bottom plates shorted p to n and its top plate on the summing node, so only differential charge moves and the summing nodes stay at ``vcmi`` whatever the common mode of the input or the reference. A capacitor in feedback has its top plate on the summing node and its bottom plate on its side's output, so a transfer of a sampled voltage is non-inverting.

The three comparators share the outputs. ``c_inc`` compares ``voutp`` with ``voutn``, with both reference inputs at ``vcm``. ``c_hi`` compares the output difference with ``vthp`` - ``vthn``, and ``c_lo`` does so with the outputs swapped, so one threshold pair at about ``vcm`` serves both. All three latch on the driver of ``latch``.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - ``vdd``
     - 1.8 V supply. The figures are given at 1.8 V, and at 1.62 V the settling row fails.
   * - ``vss``
     - ground
   * - ``vinp``, ``vinn``
     - input, ±0.225 V differential about a common mode of 0.35 V to 0.95 V
   * - ``vrefp``, ``vrefn``
     - reference, Vr = 0.75 V about a common mode of 0.8 V to 1.0 V
   * - ``vcm``
     - 0.9 V, output common mode and output-side reset
   * - ``vcmi``
     - 0.3 V, summing-node common mode and summing-side reset
   * - ``vthp``, ``vthn``
     - threshold pair of ``c_hi`` and ``c_lo``, ±31.25 mV about ``vcm``
   * - ``ibias``
     - 1 uA reference current into the OTA, and the CMFB's reference voltage
   * - ``c1_rst`` to ``c4_cm``
     - one control pin per switch group, high closes
   * - ``ph1``, ``ph2``
     - CMFB clocks, high in phase 1 and phase 2
   * - ``latch``
     - comparator strobe, high evaluates
   * - ``c_inc``, ``c_hi``, ``c_lo``
     - comparator decisions, held until the next strobe
   * - ``voutp``, ``voutn``
     - OTA outputs, for observation

Switch groups
-------------

Each control pin closes one group of switches, on both sides at once, through a driver ``driver_n1p2l0p3`` that gives the switches both gate polarities and their dummies the antiphase. Groups on the driven side use ``tgate_w10l0p15x2``, at most 10 kOhm from 0.8 V to 1.1 V at ss_m40. Groups that touch a summing node or a top plate use ``tgate_w0p42l0p3x2``, whose half-size dummy sits on the summing side, and they open 50 ns before the end of their phase, so that each capacitor's charge is fixed by its top plate before its bottom plate lets go.

The table below is ``seq/groups.txt``, which the sequencer reads. Each switch is written as the two nets that it joins, the dummy on the second. A closure names a kind of cycle and a phase: 1 for sampling, 2 for transfer and g for the gap after the transfer. A closure with a digit applies only in a cycle with that digit, p for a reference that adds Vr, m for one that subtracts it and z for none.

.. literalinclude:: ../seq/groups.txt

The cycle kinds come from ``seq/steps.txt``. Step A resets C2 with the summing nodes at ``vcmi``. In the integration steps B and D, C1 samples the input, straight in B and crossed in D, C3 samples the reference that the previous decision chose, and both pass their charge into C2. The first cycle of each, ``Bf`` and ``Df``, applies no reference, and the last, ``Bl`` and ``Dl``, samples no input. The three inversion cycles copy the residue through C1 into C4, through C2 into C1, and through C4 back into C2, with C4 sampling the crossed outputs in the third, as in section 4.1 and section 6.2.1 of the thesis on cascaded incremental and cyclic structures. In the extra cycle E, C1 copies the residue into C4 and C3 applies the first cyclic digit. In the cyclic cycles F, C4 holds the residue, C1 samples it and passes it back, doubling it, and C3 applies the digit.

Every capacitor that an output takes over has its bottom plates at ``vcm`` beforehand. C1 therefore holds its bottom plates at ``vcm`` in phase 1 of ``Bl`` and ``Dl``, where it samples no input, so that it carries no common mode of the input into the cycle where it next samples the output. With its plates shorted there instead, as first drawn, C1 brought the input's common mode of 0.65 V onto the outputs in the first inversion cycle and in the extra cycle, and the output common mode read 15 mV low at the end of phase 1 in a scratch run of the ``supply`` sequence at tt_27, against 3 to 6 mV in the other cycles.

Sequencing
----------

``seq/gen.tcl`` turns the step table and the group table into XSPICE ``d_source`` vector files in ``build/seq/``, one per bench program of ``seq/programs.txt`` and one for the 14-bit mode, ``conversion_8_6`` (268 cycles). Each comes with an include that turns the columns into voltages on nodes named like the pins, and a table of the cycles' times. ``make seq`` builds them. A cycle takes 5.0 us: phase 1 for 2.4 us, a gap of 0.1 us, phase 2 for 2.4 us and a gap of 0.1 us. Edges lie on a 50 ns grid.

.. figure:: figures/core_cycle.svg

   One integration cycle, the fourth of the ``supply`` program, drawn by ``doc/figures/timing.py`` from ``build/seq/supply.vec``.

.. figure:: figures/core_timing.svg

   The ``supply`` program, two resets and one or two cycles of every kind, drawn by ``doc/figures/timing.py``.

``latch`` closes one 50 ns tick into the gap after phase 2, after the CMFB's transfer switches have opened. The three comparators kick some 0.45 pC of common-mode charge into each output when they latch, and with the strobe at the start of the gap, as first drawn, part of that disturbance was caught on ``cmc`` as the CMFB's Cs let go, and the output common mode read 5.2 mV low at the end of the next phase 1 at tt_27. The decisions are ready within 5 ns of the strobe, well before the next phase 1.

The vector file of a conversion cannot know the decisions, so in ``conversion_8_6`` the reference groups give way to two window columns, ``window_inc`` and ``window_rsd``, which a bench combines with the comparator outputs in its own XSPICE logic.

CMFB
----

On each side of ``cmfb`` a capacitor Cc joins the output to ``cmc``, and a capacitor Cs is charged between ``vcm`` and ``ibias`` in phase 1 and placed between the output and ``cmc`` in phase 2. At rest the output common mode lies where the OTA's chains on ``cmc`` carry their share of the sink with ``cmc`` at the voltage of ``ibias``, the gate of the chains on ``ibias``. The layout and its figures are in the CMFB's own manual.

The offset of that rest point is the OTA's. ``benches/cmfb_rest.sp`` holds the OTA with its outputs at ``vcm`` and its inputs at ``vcmi`` by a stiff servo and prints ``rest_mv``, ``cmc`` less ``ibias``. ``signoff sim signoff/thetra.toml cmfb_rest --schematic`` at commit aa9bff2 read -2.43 mV (sf_m40) to +2.12 mV (fs_125) over the 15 corners, so the CMFB puts the output common mode within 2.5 mV of ``vcm`` before any switching.

``design/cmfb.tcl`` sizes Cc and Cs in whole units of 0.25 pF. It takes the gm and gate capacitance of one side's chains on ``cmc`` from the device tables (18.0 uS and 1.58 pF at tt_27, against 19.4 uS and 1.37 pF in an earlier probe of the plan), the load of each output, and two disturbances that the loop must clear within a phase: the comparators' kick of 0.45 pC in phase 1 and the rise of the output common mode while the outputs slew, 0.28 V, in phase 2. For each choice it prints the dividers onto ``cmc``, both time constants and what is left of the larger disturbance after 2.4 us at the worst corner, ss_125, where the chains' gm is lowest.

.. list-table:: ``tclsh design/cmfb.tcl``
   :header-rows: 1

   * - Cc, Cs (units)
     - divider in phase 1, phase 2
     - time constants (us)
     - left after a phase (mV)
     - refresh a cycle
   * - 1, 1
     - 13.8 %, 24.3 %
     - 0.627, 0.428
     - 7.81
     - 12.2 %
   * - 2, 1
     - 24.3 %, 32.5 %
     - 0.428, 0.373
     - 1.10
     - 10.8 %
   * - 3, 1
     - 32.5 %, 39.1 %
     - 0.373, 0.355
     - 0.42
     - 9.8 %
   * - 2, 2
     - 24.3 %, 39.1 %
     - 0.428, 0.355
     - 1.10
     - 19.6 %

The script takes the first choice whose residue stays under a tenth of the 5 mV target, since the analysis holds neither the switches' charge injection nor the kick's effect on the stored charge, and that is Cc of three units and Cs of one, 0.75 pF and 0.25 pF. Cs is one unit, because Cs only refreshes the charge stored on ``cmc`` and every unit of it moves 100 fC more onto each output at the start of phase 2. The plan's first choice of one unit each fits the plan's probe, which had neither comparators nor their kick, but in the core it left the output common mode up to 6.6 mV (tt_27) and 9.8 mV (ff_m40) off ``vcm`` at the end of a phase, in a ``signoff run`` of the tree before commit b53c4f4. Scratch copies of that run's decks at tt_27, sf_m40 and ff_m40, not kept, read 3.0, 5.5 and 5.1 mV with Cc of two units, and 4.2 mV (sf_m40) and 3.8 mV (ff_m40) with three.

The larger Cc costs settling where the OTA is slowest. With the CMFB replaced by a controlled source ``cmc`` = V(``ibias``) + V(output common mode) - V(``vcm``), a continuous control of unit gain, the step settles in 0.644 us at ss_125 against 0.819 us with the switched-capacitor CMFB, which is 27 % longer (case ``cmfb-cost`` of ``tests/core.test``). In a scratch copy of the 15-corner run's ``settle`` deck at sf_m40, not kept, the same control settled in 0.776 us against 0.782 us, 1 % apart. The plan's probe, with one unit each and without comparators, found about 10 %. The settling target of 1.2 us leaves room for the cost.

Drivers
-------

``driver_n1p2l0p3`` is two inverters of an NMOS of 1/0.3 um and a PMOS of 2/0.3 um. The first makes ``off`` from the pin, the second ``on``. A first driver at 0.15 um leaked 271 nA at ff_125 with its input low, in an operating point of the cell alone, and the core's 26 drivers raised its supply current at that corner to 39.1 uA. At 0.3 um a driver leaks 0.03 nA there. The driver's layout is described in the library's manual.

Benches
-------

``benches/settle.sp`` and ``benches/supply.sp`` share ``benches/core.inc``: the core, its supplies, references and threshold pair, and a start-up fixture. The core has no operating point of its own, since the summing nodes, ``cmc`` and the plates of held capacitors see only capacitors and open switches. A first operating point therefore ties the floating plates to their reset levels through 1 kOhm and drives ``cmc`` from a servo that puts the output common mode at ``vcm``, with the OTA's 31 inner nets seeded from its tt_m40 operating point. The control section then checks that the output common mode lies within 1 mV of ``vcm``, and otherwise names the drift and ends the run without a figure, so the row fails. It raises the ties to 1e15 Ohm with ``alterparam`` and ``reset``, holds ``cmc`` at the servo's level with ``.ic``, and runs the transient. The level of ``cmc`` is carried in two parameters, since ``alterparam`` keeps six digits and the OTA's common-mode gain moves its outputs some 10^5 times as far as ``cmc`` at the operating point. Every transient starts with the reset step, and the benches measure nothing before the second cycle. Neither bench holds a noise source.

``settle`` runs the program A, ``Bf``, ``Bf``. C1 samples +0.4 V differential at an input common mode of 0.65 V in the first integration cycle, which presets C2 to +0.4 V, and -0.8 V in the second, whose transfer is lengthened to 8 us. The final value is the output difference 8 us after the transfer's edge at 12.5 us, just before the early groups open.

.. list-table:: Figures of ``settle``
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``settle_us``
     - time from the transfer's edge to the last moment that the output difference lies more than 0.8 V/16384 = 48.8 uV from its final value; the row ``settling``
   * - ``step_v``
     - output difference before the transfer less its final value
   * - ``cm_rise_mv``
     - largest rise of the output common mode above ``vcm`` during the transfer
   * - ``cm_error_mv``
     - largest distance of the output common mode from ``vcm`` at the ends of the four phases from the second cycle on
   * - ``sum_departure_mv``
     - largest distance of the summing nodes' common mode from ``vcmi`` from the second cycle on

``supply`` runs the program A, A, ``Bf``, B, B, ``Bl``, C1, C2, C3, ``Df``, D, ``Dl``, E, F, F with digits that alternate, at an input of +45 mV differential, and prints the average current from ``vdd`` of each cycle from the second on, 1 uA reference included. ``benches/weights.tcl``, the bench's post script, averages the cycles of each kind, weights each kind by its count in a 14-bit conversion from ``build/seq/supply.weights`` (127 each of B and D, 5 of F, one of every other kind) and prints ``idd_ua``, the row ``supply_current``. It fails on a missing or garbled log, times or weights file and on a kind that the log does not measure. The bench takes ``reltol`` of 1e-3. In scratch runs at tt_27 it gave the same ``idd_ua`` to three digits as 1e-4 and took 57 s against 100 s.

Results
-------

The figures below come from ``signoff sim signoff/thetra.toml settle --schematic`` and ``signoff sim signoff/thetra.toml supply --schematic`` at commit aa9bff2, at all 15 corners. ``signoff run`` in a clean clone's ``.ci/run`` at commit d49d7c7 gave the same figures at tt_m40, ss_m40, sf_m40 and ff_125, where they were compared.

.. list-table:: Schematic, 15 corners
   :header-rows: 1

   * - Corner
     - ``settle_us``
     - ``cm_rise_mv``
     - ``cm_error_mv``
     - ``sum_departure_mv``
     - ``idd_ua``
   * - tt_m40
     - 0.713
     - 219.5
     - 2.95
     - 243.5
     - 31.54
   * - tt_27
     - 0.708
     - 201.0
     - 2.23
     - 262.4
     - 31.81
   * - tt_125
     - 0.765
     - 181.2
     - 0.92
     - 291.2
     - 32.08
   * - ss_m40
     - 0.820
     - 221.7
     - 2.28
     - 234.1
     - 31.39
   * - ss_27
     - 0.779
     - 198.8
     - 1.79
     - 253.5
     - 31.70
   * - ss_125
     - 0.819
     - 175.3
     - 0.82
     - 283.6
     - 32.02
   * - ff_m40
     - 0.622
     - 218.4
     - 3.83
     - 254.8
     - 31.68
   * - ff_27
     - 0.650
     - 203.2
     - 2.71
     - 273.0
     - 31.92
   * - ff_125
     - 0.715
     - 186.3
     - 1.28
     - 299.8
     - 32.16
   * - sf_m40
     - 0.782
     - 222.2
     - 4.19
     - 254.5
     - 31.36
   * - sf_27
     - 0.693
     - 204.0
     - 3.05
     - 273.7
     - 31.67
   * - sf_125
     - 0.739
     - 181.8
     - 1.62
     - 302.3
     - 31.99
   * - fs_m40
     - 0.696
     - 216.1
     - 1.31
     - 232.7
     - 31.71
   * - fs_27
     - 0.734
     - 198.7
     - 1.00
     - 251.5
     - 31.95
   * - fs_125
     - 0.794
     - 181.8
     - 1.45
     - 280.5
     - 32.18

The settling targets of finding 24 of the design review hold: the core's schematic settles in 0.819 us at ss_125 and 0.782 us at sf_m40, the two corners timed first, and 0.820 us at ss_m40, the slowest, so neither the in-loop switches nor β·GBW were changed. The core settles faster than the OTA alone in ``benches/ota_settle.sp``, whose 2.8 pF of load per side is the plan's cap-high budget for the cyclic doubling. The integration transfer that ``settle`` times loads each output with C2 in series with the summing node, the three comparators' inputs and the CMFB, some 2 pF.

The output common mode rises by 175 mV to 222 mV while the outputs slew and lies within 4.19 mV of ``vcm`` at the end of every phase, inside the 5 mV target. The summing nodes' common mode moves by up to 302 mV. Most of that is the comparators' kick in the gap after phase 2. The outputs' common mode falls by some 300 mV when the comparators latch, and C2 carries the step to the summing nodes, which fall to 20 mV to 46 mV for the 50 ns of the strobe. While the outputs slew in phase 2 the summing nodes rise by 150 mV to 240 mV. Both return to ``vcmi`` within the phase.

The supply current varies by less than 1 uA over the corners. Each cycle draws between 30.5 uA and 32.3 uA, the OTA most of it. The cycles that strobe the comparators and apply a reference, B, D, E and F, draw the most, 31.4 uA to 32.3 uA, and the inversion cycles, which do neither, the least, 30.6 uA to 31.3 uA.

The fault ``ota_tail_settling`` applies ``tests/faults/ota_tail.patch``, the OTA's tail cut to a quarter of its width, and must fail ``spec:settling``. ``signoff run signoff/thetra.toml`` of the tree before commit b53c4f4, where the entry was added, judged it on the core's schematic and caught it, with 5.37 us to 7.90 us at the 15 corners. With the drift check that the benches have since, the faulty OTA cannot bring its output common mode to ``vcm``, because the two chains of each sink on ``cmc`` cannot give up the 6.75 uA that the narrow tail leaves over, so ``settle`` names the drift and prints no figure. In the clean clone's ``.ci/run`` at commit d49d7c7, ``signoff`` caught the fault that way at all 15 corners, with the output common mode 5.4 mV to 12.6 mV below ``vcm``. A first form of that check ended ngspice with an error code, which ``signoff`` counts as a run that could not be judged rather than as a failed row, and the fault was not caught.

Tests
-----

``tests/core.test`` checks the benches a second way at ss_125, in decks that take the model header of the switch route and the schematic netlists, and the vectors from ``seq/gen.tcl`` run into a folder of the test's own. At commit 01f4ba9 all 15 cases passed with the figures below.

.. list-table::
   :header-rows: 1

   * - Case
     - Check
     - Figures
   * - ``settle-repeat``
     - ``settle`` run twice gives the same ``settle_us``
     - 0.8188 us both
   * - ``settle-final``
     - the final value after 8 us lies within 5 uV of that after 16 us
     - -0.4000024 V both
   * - ``settle-estimate``
     - 9.7 time constants of the closed-loop bandwidth and slewing of 0.4 V per side on the output branch current lie within 30 % of ``settle_us``
     - β·GBW 3.114 MHz from an ``.ac`` run of the core held in the transfer state, 0.496 us, and 0.258 us of slewing at 3.947 uA into 2.549 pF a side, 0.754 us against 0.819 us, 7.9 % low
   * - ``supply-sum``
     - ``idd_ua`` within 5 % of the operating point's current plus the switched charge of every driver's load and the comparators, times the edges in each cycle
     - 30.850 uA and 1.368 uA, 32.218 uA against 32.02 uA, 0.6 % high
   * - ``cmfb-cost``
     - a continuous control in the CMFB's place settles within 1.2 us and no later
     - 0.644 us against 0.819 us
   * - ``settle-worst-first``, ``settle-worst-last``
     - the bench's control section on synthetic outputs takes the largest end-of-phase error and the larger departure, each placed first and then last
     - 3.0 mV and 250 mV, then 4.0 mV and 200 mV
   * - ``weights-average`` and seven more
     - ``benches/weights.tcl`` on a synthetic log, and its refusals of missing, garbled and incomplete inputs
     - 34.5 uA against (30 + 2·33 + 5·36)/8

In the supply case each comparator strobe draws 2.44 pC on the rising and 3.42 pC on the falling edge of ``latch`` for the three comparators and their driver, and a driver with two driven-node switches 89 fC and 111 fC. The held core's operating point leaves the comparators' set-reset latches at their balanced point, where they draw some 21.6 uA, so the case holds ``c_inc``, ``c_hi`` and ``c_lo`` at 0 V for its static current. The benches start from the same balanced point and leave it in the reset step, before they measure.

``tests/decks.test`` reads the configuration and the locked limits for the decks behind binding rows, with the fixtures that they include, and fails if any of them holds a ``trnoise`` source, since such a source does not repeat and its 100 uV of output noise is twice the settling window. A copy of ``settle`` with a planted ``trnoise`` source is found, a source in a comment line is not counted, and a deck that cannot be read fails.

``tests/seq.test`` checks the generator: a period of 5.0 us, 268 cycles in 8-6 mode, every pin's closures per cycle kind and phase against the table, the early pins opening 50 ns before the late ones, the latch a tick into its gap, the window columns of the conversion, ngspice reading the vectors, and refusals of k or n out of range, missing and garbled tables and unknown programs.

Run time
--------

One run of ``settle`` took 32.1 s of CPU time at ss_125 and one of ``supply`` 63.9 s, with ``signoff``'s start-up file, each deck of the 15-corner run above alone on this machine, and ``tests/core.test`` read 32.8 s and 63.4 s with the CMFB of three units. The plan budgets 30 s for each on the core's extracted netlist, which will hold every finger as a device of its own, so both benches exceed their budgets already on the schematic. Their 30 runs in ``signoff run`` take some 24 CPU-minutes, and the tail fault's 15 runs of ``settle`` some 8 more. A clean clone's ``.ci/run`` pinned to two cores with ``taskset`` took 40 min 1 s at commit fc69554, with ``signoff``'s specification stage at 1647 s and its faults at 286 s, against 19 min 46 s, 702 s and 273 s before the core.

Open items
----------

The core is not laid out, so ``settling`` and ``supply_current`` stand on the schematic and remain in ``signoff/pending``. With the extracted subcells in place of their schematics, the step fails the 1.5 us row at ss_m40. The comparators' kick moves the summing nodes' common mode by about 300 mV for some 50 ns in each gap, far beyond the 50 mV that the plan sets for the common mode at the ends of its ranges. That row judges the summing nodes, and whether it should hold in the gap, when no capacitor samples, or only within the phases is for the benches at the ends of the ranges.
