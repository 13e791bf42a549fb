OTA
===

The cell ``ota`` is the converter's amplifier: a fully differential folded cascode with a PMOS input pair, gain-boosted cascodes on both sides, long stacked folding sinks, a bias generator fed by 1 uA at ``ibias``, and a common-mode control input for the separate ``cmfb`` cell. Its schematic is ``spice/ota.spice`` and its layout ``layout/ota.tcl``, built from the library's primitives. The cell draws about 31 uA with its reference, meets its noise and settling targets with little to spare, and its gain lies some 30 dB above its target, on the schematic and on the extracted layout alike.

Design
------

The input pair ``XPA``/``XPB`` sits in its own n-well tied to its common source ``s`` and is fed by the tail ``XTAIL``. Each pair drain folds into a folding node, ``xa`` or ``xb``, which an NMOS sink holds from below and an NMOS cascode ``XCA``/``XCB`` leads to the output. PMOS sources ``XUA``/``XUB`` and PMOS cascodes ``XQA``/``XQB`` form the upper half of each output branch. Each cascode is regulated by a booster that holds its source at a reference voltage.

Each sink is built from chains of two NMOS devices in series with joined gates, a 4 um device over a 20 um device, both 5 um wide. The lower device works near the triode region and the upper one is saturated, so a chain behaves as one long device whose flicker noise is that of its whole length. The upper device is kept short because its gate-drain capacitance lies on the folding node. Eleven chains of each sink, ``XSA1``/``XSA2``, take their gates from ``ibias``, which the diode chain ``XBN`` sets, and carry a fixed current. Two chains, ``XKA1``/``XKA2``, take their gates from ``cmc`` and carry the rest of the current that the tail and the upper source bring, so the common-mode loop drives 2 of the 13 chains and 15 % of the sinks' gate capacitance.

An NMOS cascode's booster, ``ota_boostn``, has a PMOS input pair folded onto NMOS cascodes with a PMOS mirror, because its input sits near 0.3 V and its output near 1 V. A PMOS cascode's booster, ``ota_boostp``, is the same structure with the device types exchanged. The cascodes inside the boosters take their gates from the reference diodes ``rn`` and ``rp``. Each booster drives its cascode gate and a MOS capacitor of 5/1 um, which places its unity-gain frequency between the closed-loop bandwidth and the folding-node pole.

The references ``refn`` and ``refp`` set the folding nodes and the sources of the PMOS cascodes. Each is the gate voltage of a long, narrow diode less that of a wide follower, so it follows the overdrive of the sinks and sources over process and temperature. Every current of the cell is mirrored from ``ibias``. ``XBM``, a chain like ``XBN``, feeds the PMOS diode ``XBP``, whose gate ``vbp`` biases the tail, the upper sources and the PMOS legs of the bias generator. ``XNS`` feeds the narrow NMOS diode ``XND``, whose gate ``vbn`` biases the NMOS legs.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - ``inp``, ``inn``
     - inputs, near ``vcmi`` = 0.3 V; the gain is positive from ``inp`` - ``inn`` to ``outp`` - ``outn``
   * - ``outp``, ``outn``
     - outputs, common mode 0.9 V, 0.5 V to 1.3 V each over the ±0.8 V differential range
   * - ``cmc``
     - common-mode control, the gates of two of the 13 chains of each sink; raising it lowers the output common mode
   * - ``ibias``
     - 1 uA reference current into the pin
   * - ``vdd``, ``vss``
     - 1.8 V supply and ground

Every device of the schematic is written as fingers with ``nf=1``, ``m`` the finger count and ``mult`` equal to ``m``. The kit scales the threshold mismatch of an instance by ``mult`` and not by ``m``, so without ``mult`` every finger of an instance would share one draw. The schematic also holds the layout's end dummies whose strips are not all on a rail, named ``XDUM``, so that LVS compares them, and each booster brings its inner nodes ``t``, ``fr``, ``fi`` and ``dr`` out as ports on nets such as ``xbna_t``, which the benches seed by name in the schematic and the extracted cell alike.

Sizing
------

``tclsh design/ota.tcl`` sizes the cell by hand analysis from the device tables of ``design/tables/`` (see *Device tables*). Every finger is 1 um or 5 um wide, and the sink chains are the tables' stacked device of L = 24 um. The script holds one rule for each kind of device: a saturation voltage at tt_27 for the cascodes, the current density of a mirror partner for the sources and sinks, or a finger count chosen by hand. It derives each device's current at every corner, including the currents of devices that share a gate with devices of another width or length, and reads gm, gds, the saturation voltage and the gate capacitance from the tables.

At each of the 15 corners the script finds the references and the source node of the pair, and checks that the tail, the sinks and the upper sources at the quiescent point, and both cascodes at the ends of the ±0.8 V output range, keep at least 50 mV over their saturation voltage. It stops with an error where a stack does not, where the cell's current exceeds its ceiling of 35 uA, where a booster's unity-gain frequency leaves the window between the closed-loop bandwidth and the folding-node pole, and where the chains on ``cmc`` would have to carry no current or more than twice their share of the sink. It then judges the design targets below at every corner, and writes the finger counts to ``design/ota_sizes.txt``, which the schematic follows, a stacked device as its two devices.

.. list-table::
   :header-rows: 1

   * - Design target, at every corner
     - Bound
   * - input-referred noise at 100 kHz
     - at most 27 nV/√Hz
   * - settling of a 0.8 V differential step to 1/16384
     - at most 1.2 us
   * - gain over ±0.55 V differential
     - at least 93 dB
   * - gain over ±0.8 V differential
     - at least 72 dB
   * - phase margin at the converter's β
     - at least 60 degrees
   * - supply current with the reference
     - at most 35 uA, 30 uA aimed at

The analysis takes these forms.

* The feedback factor is β = C4/(C4 + Cs + Cin) with C4 = 1.5 pF, Cs = 2.55 pF and Cin the pair device's gate capacitance plus its gate overlaps of 0.3 fF per um of width on both sides. The output load is 2.8 pF plus C4(1 - β).
* The gain at an output level takes each half's cascodes at their own drain voltages and averages the two halves. The booster gains come from gm and gds of the booster devices.
* The noise counts the pair, both parts of the sinks, the upper sources and both cascodes. A cascode's noise reaches the output only in the ratio of its source node's conductance to the regulated cascode's gm, which makes its share negligible. The bias devices and boosters feed both halves alike or are suppressed by the cascode loop, and are not counted.
* Settling is the sum of three parts. The output on the rising side slews on its branch current until its error falls to the slew rate times the time constant 1/(2π β GBW), and settles from there exponentially to 1/16384 of the 0.4 V step of each side. The cascode on the side that the pair overdrives turns off while the output slews, and its booster's output falls to ground, so the booster's tail current must charge the cascode's gate back before the loop closes.
* The phase margin takes the folding-node pole, from the NMOS cascode's gm over the capacitance on ``xa``.

A sizing attempt takes other branch currents on the command line, as ``tclsh design/ota.tcl tail=17`` or ``branch=3``, in uA, and then prints its report without writing the sizes. The report ends by naming the target that sets the current: it lowers the tail in steps of 1 uA, resizing the tail and the sinks, until a target is missed.

.. list-table:: Sizes and operating points at tt_27, from ``tclsh design/ota.tcl``
   :header-rows: 1

   * - Device
     - Role
     - W/L (um)
     - Fingers
     - Current (uA)
     - gm/Id (1/V)
     - Vdsat (mV)
   * - ``XTAIL``
     - tail
     - 5/4
     - 18
     - 17.9
     - 11.3
     - 143
   * - ``XPA``, ``XPB``
     - input pair
     - 5/1
     - 32
     - 8.9
     - 17.2
     - 62
   * - ``XSA1``/``XSA2``, ``XKA1``/``XKA2``
     - folding sink, chains on ``ibias`` and on ``cmc``
     - 5/4 over 5/20
     - 11 and 2 chains
     - 12.9
     - 8.9
     - 194
   * - ``XCA``, ``XCB``
     - NMOS cascodes
     - 5/0.5
     - 2
     - 4.0
     - 21.1
     - 57
   * - ``XQA``, ``XQB``
     - PMOS cascodes
     - 5/0.5
     - 6
     - 4.0
     - 17.1
     - 66
   * - ``XUA``, ``XUB``
     - upper sources
     - 5/4
     - 4
     - 4.0
     - 10.9
     - 145
   * - ``XBN``, ``XBM``
     - bias chains
     - 5/4 over 5/20
     - 1 chain each
     - 1.0
     - 9.3
     - 193
   * - ``XBP``
     - PMOS bias diode
     - 5/4
     - 1
     - 1.0
     - 11.3
     - 143

The saturation voltage of a chain is the voltage of its middle node plus the saturation voltage of its upper device. Each input device has 160 um² of gate, four times the 40 um² that the 5 mV (3 sigma) offset target needs. The sinks' gm is 0.75 of the pair's. The plan's 0.4 would need a sink saturation voltage near 0.4 V, which leaves the NMOS cascode no room at a 0.5 V output, so the sinks are long instead and their noise is mostly thermal.

.. list-table:: Input-referred noise at 100 kHz per side at tt_27, from ``tclsh design/ota.tcl``
   :header-rows: 1

   * - Device
     - Total (nV/√Hz)
     - Thermal (nV/√Hz)
     - Flicker (nV/√Hz)
   * - input pair device
     - 9.19
     - 8.35
     - 3.83
   * - sink
     - 10.61
     - 10.23
     - 2.84
   * - upper source
     - 5.34
     - 5.14
     - 1.45
   * - each cascode
     - under 0.01
     -
     -

The two sides add in power to 21.2 nV/√Hz at tt_27 and 26.9 nV/√Hz at fs_125, the worst corner of the sizing.

Supply current
--------------

The table gives the current that each branch draws from ``vdd`` at the operating point of ``ota_noise`` at tt_27, read with the deck ``tests/cases/ota_branches.sp`` under the model header of ``signoff sim signoff/thetra.toml ota_noise --schematic --corner tt_27``. Their sum equals the bench's ``idd_ua`` of 30.73 uA, and the sizing's sum at the same corner is 30.95 uA.

.. list-table::
   :header-rows: 1

   * - Branch
     - Devices
     - Current (uA)
   * - tail
     - ``XTAIL``
     - 17.88
   * - upper sources
     - ``XUA``, ``XUB``
     - 7.86
   * - reference
     - into ``ibias``, through ``XBN``
     - 1.00
   * - PMOS bias diode
     - ``XBP``, fed by ``XBM``
     - 1.00
   * - NMOS bias diode
     - ``XNS``, ``XND``
     - 0.18
   * - folding-node reference
     - ``XRNS`` into ``XRND``, ``XRNF``
     - 0.37
   * - cascode-source reference
     - ``XRPD``, ``XRPT`` into ``XRPF``
     - 0.37
   * - NMOS boosters
     - two of ``ota_boostn``
     - 1.38
   * - PMOS boosters
     - two of ``ota_boostp``
     - 0.69
   * - total
     -
     - 30.73

Bias, references and boosters draw 5.0 uA together, with the 1 uA reference.

Layout
------

``layout/ota.tcl`` builds the cell from the library's primitives and reads every size from ``design/ota_sizes.txt``, the file that the schematic follows. Each primitive is a subcell of its own, named by its parameters or, for the small banks of the bias and the boosters, by its role, and ``make check-layout`` checks every one of them. The figure is rendered from the built GDS by ``doc/figures/render.py``.

.. image:: figures/ota.png
   :alt: OTA layout

The cell stands in four rows from ``vss`` up. In the rows of the pair and of the sources, side b is the mirror image of side a about the vertical axis through the pair, and the sinks below are placed in common centroid about the same axis. Each part keeps its wiring on metal1 and metal2 and hands every net out on a metal3 strap beside its ring. Between the rows lie channels of metal3 trunks, one for each net, and metal4 risers join the straps to their trunks. The folding nodes, the cascode gates and the outputs take mirrored straps and risers on the two sides. The supplies have trunks in two channels each, joined by a riser outside the rows, so that no supply riser crosses a row.

.. list-table::
   :header-rows: 1

   * - Row
     - Parts
   * - 1
     - the folding sinks and the two bias chains, ``bank_n_w5l20u4_1x1x2x2x11x11``
   * - 2
     - the input pair ``diffpair_p_w5l1x32`` in the middle, the NMOS cascodes ``bank_n_w5l0p5x2`` beside it and the NMOS boosters beyond them, each the banks ``bank_n_boostn``, ``bank_p_boostn`` and ``bank_p_boostn_pair``
   * - 3
     - the upper sources, the ``vbp`` diode and the tail, ``bank_p_w5l4_1x4x4x18``, in the middle, the PMOS cascodes ``bank_p_w5l0p5x6`` beside it and the PMOS boosters beyond them, each ``bank_n_boostp`` under ``bank_p_boostp``
   * - 4
     - the bias generator and the references, ``bank_n_bias``, ``bank_p_bias`` and ``bank_p_refp``, the last in an n-well tied to ``refp``

The sinks are 28 chains of a 4 um device over a 20 um device in four rows of seven. Each side's 13 chains pair off on shared drains, which leaves one chain of each side and the two bias chains, and each of these stands alone at one end of a row beside its dummy. Rows 3 and 4 are rows 2 and 1 turned about the array's centre with the sides exchanged.

.. list-table::
   :header-rows: 1

   * - Row of the sinks
     - Chains from the left
   * - 1
     - ``XBN``, two of ``XSA``, two of ``XSB``, two of ``XSA``
   * - 2
     - ``XSA``, two of ``XSB``, two of ``XKA``, two of ``XSB``
   * - 3
     - two of ``XSA``, two of ``XKB``, two of ``XSA``, ``XSB``
   * - 4
     - two of ``XSB``, two of ``XSA``, two of ``XSB``, ``XBM``

The source bank holds the upper sources and the diode in its first row, ``XBP`` at the left end and the fingers of ``XUA`` and ``XUB`` as UA UB UB UA pairs, and the 18 tail fingers in the two rows above it. The tail's rows take the tail's own width, so the tail fault below changes only them.

The cell measures 244.1 by 191.0 um, and ``signoff run`` reports 46,687 um² as ``ota.area_um2``, against a design target of 15,000 um². Its parts alone take 23,900 um², of which the sinks take 10,000 um², the four boosters 7,800 um², the bias and references 2,750 um², the source bank 1,700 um², the pair 1,250 um² and the four cascode banks 470 um². The sinks set the area. Their 28 chains of 5 by 24 um hold 3,360 um² of gate for the noise budget, and each row carries the tracks of up to eight nets. Every part has its own ring, straps and end dummies, and the channels between the rows and the space beside the rows that are narrower than the sinks take the other half of the cell. The target is out of reach with these sinks, since they and the boosters alone exceed it.

Results
-------

The rows of the specification are judged on the extracted cell. The extracted figures below come from ``signoff run signoff/thetra.toml``, which simulates ``ota_gain`` and ``ota_noise`` on the netlist that pex writes with wire resistance at all 15 corners, and the schematic's from ``signoff sim signoff/thetra.toml ota_gain ota_noise --schematic`` on the same decks. The gain is the least over ±0.8 V of output.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, extracted (dB)
     - Gain, schematic (dB)
     - Noise, extracted (nV/√Hz)
     - Noise, schematic (nV/√Hz)
     - Supply, extracted (uA)
     - Supply, schematic (uA)
   * - tt_m40
     - 122.94
     - 122.99
     - 17.08
     - 17.06
     - 30.55
     - 30.50
   * - tt_27
     - 123.91
     - 123.96
     - 21.71
     - 21.69
     - 30.77
     - 30.73
   * - tt_125
     - 122.59
     - 122.69
     - 26.81
     - 26.78
     - 30.92
     - 30.89
   * - ss_m40
     - 123.28
     - 123.33
     - 17.06
     - 17.05
     - 30.41
     - 30.37
   * - ss_27
     - 124.29
     - 124.35
     - 21.69
     - 21.67
     - 30.67
     - 30.64
   * - ss_125
     - 122.71
     - 122.80
     - 26.81
     - 26.79
     - 30.88
     - 30.85
   * - ff_m40
     - 122.56
     - 122.61
     - 17.09
     - 17.08
     - 30.68
     - 30.64
   * - ff_27
     - 123.48
     - 123.54
     - 21.73
     - 21.71
     - 30.86
     - 30.82
   * - ff_125
     - 122.39
     - 122.49
     - 26.80
     - 26.78
     - 30.98
     - 30.95
   * - sf_m40
     - 122.35
     - 122.41
     - 17.14
     - 17.12
     - 30.37
     - 30.33
   * - sf_27
     - 123.47
     - 123.53
     - 21.77
     - 21.75
     - 30.63
     - 30.60
   * - sf_125
     - 122.50
     - 122.59
     - 26.86
     - 26.84
     - 30.83
     - 30.80
   * - fs_m40
     - 123.49
     - 123.53
     - 17.02
     - 17.01
     - 30.72
     - 30.68
   * - fs_27
     - 124.30
     - 124.35
     - 21.65
     - 21.64
     - 30.90
     - 30.86
   * - fs_125
     - 122.60
     - 122.69
     - 26.76
     - 26.73
     - 31.01
     - 30.98

The extracted cell loses 0.04 to 0.10 dB of gain and gains 0.02 nV/√Hz of noise and 0.03 to 0.04 uA of supply against the schematic. The least extracted gain is 122.35 dB at sf_m40 against 66 dB, the most noise 26.86 nV/√Hz at sf_125 against 30 nV/√Hz and the design target of 27, and the most supply 31.01 uA at fs_125 against 35 uA. Over ±0.55 V the schematic's least gain is 125.72 dB, at sf_m40.

``signoff run`` takes the 40 mismatch samples of ``ota_offset`` at tt_m40, the first typical corner of the specification. On the extracted cell their 3-sigma band runs from -1.96 mV to 1.66 mV against ±5 mV, a mean of -0.15 mV and a standard deviation of 0.60 mV. ``signoff sim signoff/thetra.toml ota_offset --schematic --corner tt_27 --samples 40`` read -2.14 mV to 1.69 mV on the schematic.

In ``ota_settle`` the OTA alone settles a 0.8 V differential output step in the transfer feedback, with a continuous common-mode control of unit gain. The deck prints the closed-loop bandwidth, which is β·GBW, the settling time to 1/16384 of the step, the overshoot past the final value and the phase margin of a second-order loop with that overshoot. The schematic's figures at 15 corners come from ``signoff sim signoff/thetra.toml ota_settle --schematic``.

.. list-table::
   :header-rows: 1

   * - Corner
     - β·GBW (MHz)
     - Settling to 1/16384 (us)
     - Overshoot (%)
     - Phase margin from the overshoot (degrees)
   * - tt_m40
     - 2.68
     - 0.919
     - 8.2
     - 61
   * - tt_27
     - 2.19
     - 1.017
     - 7.2
     - 62
   * - tt_125
     - 1.89
     - 1.112
     - 5.9
     - 63
   * - ss_m40
     - 2.66
     - 0.924
     - 8.8
     - 60
   * - ss_27
     - 2.18
     - 1.023
     - 7.6
     - 61
   * - ss_125
     - 1.88
     - 1.118
     - 6.1
     - 63
   * - ff_m40
     - 2.69
     - 0.912
     - 7.7
     - 61
   * - ff_27
     - 2.19
     - 1.011
     - 6.9
     - 62
   * - ff_125
     - 1.90
     - 1.105
     - 5.7
     - 64
   * - sf_m40
     - 2.66
     - 0.917
     - 8.4
     - 60
   * - sf_27
     - 2.19
     - 1.016
     - 7.3
     - 62
   * - sf_125
     - 1.89
     - 1.106
     - 5.9
     - 63
   * - fs_m40
     - 2.69
     - 0.920
     - 8.1
     - 61
   * - fs_27
     - 2.19
     - 1.018
     - 7.2
     - 62
   * - fs_125
     - 1.89
     - 1.116
     - 5.9
     - 63

The overshoot of a 0.8 V step includes slewing and the boosters' recovery, so the phase margin that it implies lies well under the 88 degrees that the small-signal loop gain shows. A loop-gain sweep with the probes of ``ota_gain`` at 0 V output, run by hand on the schematic decks of ``ota_gain``, crosses unity at 2.82 MHz at sf_m40 and 2.00 MHz at ss_125 with 87.7 and 88.3 degrees of phase margin, and 37 dB of gain margin where the phase reaches -180 degrees near 80 MHz.

``signoff sim signoff/thetra.toml ota_settle --corner ss_125`` and ``--corner sf_m40`` ran the same deck on the extracted cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_125, extracted
     - ss_125, schematic
     - sf_m40, extracted
     - sf_m40, schematic
   * - β·GBW (MHz)
     - 1.94
     - 1.88
     - 2.82
     - 2.66
   * - settling to 1/16384 (us)
     - 1.162
     - 1.118
     - 1.192
     - 0.917
   * - overshoot (%)
     - 16.3
     - 6.1
     - 21.0
     - 8.4
   * - phase margin from the overshoot (degrees)
     - 52
     - 63
     - 47
     - 60

The extracted cell rings more than the schematic and settles within the 1.2 us target by 38 ns at ss_125 and 8 ns at sf_m40 only. The wiring adds about 180 fF to each folding node and 35 fF to each booster's output, beside its 5/1 um MOS capacitor. The closed-loop AC response of the extracted cell shows no peaking at sf_m40, so the overshoot comes from the large step, in which the boosters leave regulation while the outputs slew and recover afterwards. Two copies of the extracted netlist of the sf_m40 run, each with the wiring capacitors of some nets taken out, were simulated with the same deck.

.. list-table::
   :header-rows: 1

   * - Extracted netlist at sf_m40
     - β·GBW (MHz)
     - Settling (us)
     - Overshoot (%)
   * - as extracted
     - 2.82
     - 1.192
     - 21.0
   * - without the wiring capacitance of ``gna``, ``gnb``, ``gpa`` and ``gpb``
     - 2.65
     - 1.068
     - 14.0
   * - without the wiring capacitance of ``xa`` and ``xb``
     - 2.72
     - 1.149
     - 18.1

The boosters' output wiring costs most of the settling time lost, by slowing their recovery, and the folding nodes' wiring the rest. The boosters' MOS capacitors were sized for the schematic and have not been re-centred for the layout's wiring.

The folding nodes carry the most wiring of the cell's signal nets. The pex netlist of ``signoff sim signoff/thetra.toml ota_noise --corner tt_27`` gives ``xa`` 180.9 fF and ``xb`` 183.2 fF, summed over every other net, of which 70 fF and 73 fF go to ``vss`` and 39.5 fF each to the sinks' middle nodes. A first layout, which put the ``vss`` track of every sink row beside ``xb`` alone, gave 152 fF and 170 fF. The sinks' tracks now lie in the order ``sa``, ``xa``, ``vss``, ``xb``, ``sb``, so both nodes see alike neighbours.

A hand estimate from the drawn lengths and the unit capacitances of Magic's sky130A extraction rules comes out 18 to 44 % under the pex figure, close enough to catch a factor of two. Each folding node has 510 um of metal2 tracks in the sinks, a metal3 strap of 35 um, a metal3 trunk of 88 um and 100 um of metal4 risers, as ``layout/ota.tcl`` draws them. A metal2 track 0.32 um wide between two neighbours 0.28 um away has 5.6 aF/um of area capacitance and 2 x 53.6 aF/um of side wall, and at most 2 x 37.8 aF/um of fringe, so the tracks give 58 fF to 96 fF. The strap, trunk and risers add 18 fF at 76 to 87 aF/um, the pair's drain tracks about 130 um of metal2 or 15 fF to 24 fF, and the risers and strips in the sinks some 11 fF, which is 102 fF to 149 fF in all against 181 fF. The estimate leaves out the trunk's side walls in its channel and the crossings of other nets' wires over and under the tracks.


The hand analysis gives 112 to 117 dB of gain, 16.7 to 26.9 nV/√Hz, 1.74 to 2.49 MHz of β·GBW, 0.94 to 1.16 us of settling, 89 degrees of phase margin and 30.8 to 31.1 uA over the corners. Its noise lies within 0.5 % of the bench at every corner, its supply 0.7 to 2.4 % above it and its settling 3 to 4 % above it. Its gain lies 7 to 11 dB under the bench. The cause of that difference has not been traced; gm·Rout from the simulated operating point, the second route below, comes within 6 dB of the bench.

Second routes
~~~~~~~~~~~~~

``tests/ota.test`` checks the figures a second way at tt_27 on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second route
   * - gain at zero output
     - ``ota_gain``, long form
     - the DC transfer slope with the servo held at zero output within 1 dB, and gm·Rout from the simulated operating point within 6 dB, each sink taken as its two chains with the stack formula of the device tables
   * - noise shares of the pair, the sinks and the upper sources
     - ``ota_noise``, long form, each device's contribution
     - the sizing's shares within 20 %
   * - supply current
     - ``ota_noise``, ``idd_ua``
     - the sum of the branch currents of the operating point within 2 %

Tightening the gain bench's servo tenfold moves ``gain_min_db`` by less than 0.1 dB, which shows that the common-mode servo does not enter the differential reading. The same file tests the sizing's limits: a stack exactly 50 mV over its saturation voltage passes and one millivolt under fails, a cell current at the 35 uA ceiling passes and 0.1 uA past it fails, the chains on ``cmc`` fail with no share of the sink or past twice their own, the worst corner of each target is found with the corners in both orders, and a missing table, a garbled table and a garbled attempt argument each stop the script.

Sizing attempts
---------------

The first schematic drew 57 uA, with a tail of 36 uA, sinks of 45/12 um and bias, references and boosters of about 12.9 uA, because its sinks ran at a saturation voltage of 0.2 V, where their noise at 100 kHz is mostly flicker noise. The attempts below were made with ``design/ota.tcl`` and checked on the schematic with ``signoff sim ... --schematic`` of ``ota_noise`` and ``ota_settle`` at all 15 corners, except where a row names fewer. A figure marked by hand is the sizing's, and the others are the benches'. The shares are the sizing's. The bandwidth of the benches is the -3 dB frequency of the closed-loop response, which lies 8 to 10 % above the hand value of β·GBW where the response does not peak. The first schematic's figures are those of its own document, measured on the benches alike. Attempts 2 to 4 used tables whose stacked device was two 20 um devices in series, tabulated at L = 40 um, which the tables no longer hold. In attempts 5, 6, 8 and 9 the follower ``XRNF`` of the checked schematics had 8 fingers instead of 12, which lowers ``refn`` by 5 to 7 mV, and in attempt 8 each sink had 13 chains where the sizing writes 12.

.. list-table::
   :header-rows: 1
   :widths: 3 22 9 9 10 9 10 28

   * - #
     - Sizing
     - Supply (uA)
     - Noise, worst corner (nV/√Hz)
     - Shares of pair, sink and upper source per side at tt_27 (nV/√Hz)
     - β·GBW at ss_125 (MHz)
     - Settling, worst corner (us)
     - Result
   * - 1
     - first schematic, pair 80/1 um, tail 36 uA, sinks 45/12 um on ``cmc``
     - 57.1
     - 24.6
     - 8.61, 10.11, 2.82
     - 3.55
     - 0.85
     - misses the 35 uA ceiling
   * - 2
     - pair 160/1 um, tail 20 uA, sinks of 28 chains of two 20 um devices, boosters of 0.23 uA tail with their own cascode-gate legs
     - 33.3 by hand
     - 26.1 by hand
     - 8.95, 10.24, 5.19
     - 1.92 by hand, 5.00
     - 1.55 at ss_125, 1.61 at sf_m40, on 4 corners
     - misses settling. The boosters recover slowly from slewing, and the upper 20 um device of each chain, about 0.1 V into saturation, puts 1.5 to 1.8 pF on the folding node, which the sizing did not count. The closed-loop response peaks, so its bandwidth reads high.
   * - 3
     - as 2, NMOS boosters at twice the current, booster cascode gates on ``rn`` and ``rp``
     - 32.7 to 33.4
     - 26.0 at ss_125, on 6 corners
     - as 2
     - 1.92 by hand, 2.45
     - 1.31 at ss_125, 1.73 at sf_m40, on 6 corners
     - misses settling. The NMOS booster loop rings near 10 MHz against the folding-node pole, which the 1.5 pF sets near 9 MHz.
   * - 4
     - as 3, booster mirrors at L = 1 um
     - not measured
     - not measured
     - as 2
     - 1.92 by hand, 2.44
     - 1.31 at ss_125, 1.35 at sf_m40, on 6 corners
     - misses settling for the same reason
   * - 5
     - pair 160/1 um, tail 20 uA, sinks of 14 chains of a 4 um over a 20 um device
     - 33.1 by hand, 32.3 to 33.0 on 6 corners
     - 25.5 by hand, 25.45
     - 8.95, 9.95, 4.83
     - 1.91 by hand, 2.10
     - 1.10 by hand, 1.087
     - meets every target
   * - 6
     - as 5, tail 19 uA, sinks of 13 chains
     - 32.1 by hand
     - 26.1 by hand, 26.07
     - 9.07, 10.19, 5.07
     - 1.82 by hand, 1.99
     - 1.13 by hand, 1.096
     - meets every target
   * - 7
     - as 5, tail 18 uA, sinks of 13 chains, the final sizing
     - 31.1 by hand, 30.3 to 31.0
     - 26.9 by hand, 26.84
     - 9.19, 10.61, 5.34
     - 1.74 by hand, 1.88
     - 1.16 by hand, 1.124
     - meets every target
   * - 8
     - as 5, tail 17 uA
     - 30.1 by hand
     - 27.6 by hand, 27.83
     - 9.31, 10.93, 5.65
     - 1.65 by hand, 1.79
     - 1.21 by hand, 1.151
     - misses noise
   * - 9
     - as 7, branches of 3 uA, sinks of 12 chains
     - 29.1 by hand
     - 26.0 by hand, 25.92
     - 9.19, 10.20, 4.63
     - 1.74 by hand, 1.90
     - 1.24 by hand, 1.259
     - misses settling

The PMOS sources come in fingers of 1 uA, so the tail and the branches move in steps of 1 uA. Attempt 7 is the least current that holds noise and settling together. A tail of 17 uA misses the noise target, and branches of 3 uA slow the rising output's slewing past the settling target. The sizing's own search agrees: with the tail at 17 uA its report names both targets. The 30 uA aimed at would need a tail of 17 uA with branches of 3 uA, which misses both.

Departures
----------

The cell draws 30.3 to 31.0 uA with its reference, against about 20 uA in the specification. The noise target sets the tail and the settling target sets the branches, as the attempts show.

The chains on ``cmc`` are 2 of the 13 chains of each sink, so the common-mode loop's gm is about 15 % of that of a sink driven whole. At the operating point they carry 14.7 to 15.0 % of the sink current over the corners, against their equal share of 15.4 %. The chains on ``ibias`` follow the tail's current through the mirrors from the same 1 uA, so the common-mode loop needs to correct only the mismatch and the drain-voltage differences between the mirrors.

The specification's fault that cuts the tail width by four is the ``[[fault]]`` entry ``ota_tail_gain``. ``tests/faults/ota_tail.patch`` sets ``XTAIL`` to w = 1.25 um in ``design/ota_sizes.txt`` and in the schematic, ``make layout`` rebuilds the cell with tail rows of that width, and ``signoff`` runs the gain row on the extracted copy. The tail then carries about a quarter of its current while the chains on ``ibias`` keep theirs, so the chains on ``cmc`` cannot balance the sinks. At the first level of every corner the output common mode sits 0.44 V to 0.74 V off ``vcm``, the bench prints no figure and the row fails, so the fault is caught in ``signoff run signoff/thetra.toml``. The entry for the settling row comes with the core's settle bench. ``ota_settle`` read 1.32 us at ss_125 on a copy of the schematic with the same fault.

With the seeded operating points of the benches, ``signoff run`` took on average 50 s for a corner of ``ota_gain``, 17 s for a corner of ``ota_noise`` and 8 s for a sample of ``ota_offset`` on the extracted cell, 22 CPU-minutes for the four rows on this machine's eight cores. The fault check repeats the rows on a clean copy and runs the gain row under the fault, which stops at its first level.
