OTA
===

The cell ``ota`` is the converter's amplifier: a fully differential folded cascode with a PMOS input pair, gain-boosted cascodes on both sides, a wide-swing bias generator fed by 1 uA at ``ibias``, and a common-mode control input for the separate ``cmfb`` cell. Its schematic is ``spice/ota.spice``. It has no layout yet.

Design
------

The input pair ``XPA``/``XPB`` sits in its own n-well tied to its common source ``s`` and is fed by the tail ``XTAIL``. Each pair drain folds into a folding node, ``xa`` or ``xb``, which an NMOS sink ``XSA``/``XSB`` holds from below and an NMOS cascode ``XCA``/``XCB`` leads to the output. PMOS sources ``XUA``/``XUB`` and PMOS cascodes ``XQA``/``XQB`` form the upper half of each output branch. The sinks' gates are the common-mode control input ``cmc``, so the common-mode loop sets the sink current to half the tail plus the branch current. Raising ``cmc`` lowers the output common mode.

Every cascode is regulated by a booster that holds its source at a reference voltage. An NMOS cascode's booster, ``ota_boostn``, has a PMOS input pair folded onto NMOS cascodes with a PMOS mirror, because its input sits near 0.3 V and its output near 1 V. A PMOS cascode's booster, ``ota_boostp``, is the same structure with the device types exchanged. Each booster drives its cascode gate and a MOS capacitor of 5/1 um, which places its unity-gain frequency between the closed-loop bandwidth and the folding-node pole, so that its doublet settles before the main loop does and its own loop stays stable.

The references ``refn`` and ``refp`` set the folding nodes. Each is the gate voltage of a long, narrow diode less that of a wide follower, so it follows the overdrive of the strong-inversion sinks and sources over process and temperature. Every current of the cell is mirrored from ``ibias`` through ``XBN`` and the PMOS diode ``XBP``.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - ``inp``, ``inn``
     - inputs, near ``vcmi`` = 0.3 V; the gain is positive from ``inp`` - ``inn`` to ``outp`` - ``outn``
   * - ``outp``, ``outn``
     - outputs, common mode 0.9 V, 0.5 V to 1.3 V each over the ±0.8 V differential range
   * - ``cmc``
     - common-mode control, the gate of the NMOS sinks
   * - ``ibias``
     - 1 uA reference current into the pin
   * - ``vdd``, ``vss``
     - 1.8 V supply and ground

Sizing
------

``tclsh design/ota.tcl`` sizes the cell by hand analysis from the device tables of ``design/tables/`` (see *Device tables*). Every finger of the cell is 1 um or 5 um wide, the two widths that the tables hold. The script holds one rule for each kind of device: a saturation voltage or a gm/Id at tt_27 for the signal devices, the current density of a mirror partner, or a finger count chosen by hand for the bias devices. It derives each device's current at every corner, including the currents of narrow fingers that share a gate with wide ones, and reads gm, gds, the saturation voltage and the gate capacitance from the tables.

From these it computes the DC gain with the boosters, the closed-loop bandwidth at β = 0.37 with 2.8 pF of load per side, the folding-node pole and the phase margin, both boosters' unity-gain frequencies, the settling time as slewing on the branch current plus ln(16384) time constants, the supply current, and the input-referred noise at 100 kHz with each device's share. The noise counts the pair, the sinks and the upper sources. The cascodes, boosters and bias devices are left out. Together they carry about 2 % of the noise power in the ``.noise`` run at tt_27.

At every one of the 15 corners the script finds the references and the source node of the pair, and checks that the tail and the sinks and sources at the quiescent point, and both cascodes at the ends of the ±0.8 V output range, keep at least 50 mV over their saturation voltage. It stops with an error naming the stack and corner where one does not, and where a booster's unity-gain frequency lies outside the window between the closed-loop bandwidth and the folding-node pole. It writes the finger counts to ``design/ota_sizes.txt``, which the schematic follows and the layout is to follow.

The hand estimates rest on three approximations. The NMOS reference follower, whose body is on ground, takes its threshold shift as gmb/gm times its source voltage. The folding-node capacitance is the cascode's and the booster input's gate capacitance plus 0.3 fF per um of width for the gate-drain overlap of the pair, sink and cascode, since the tables leave the overlap out. Every drain voltage is taken from the node voltages found, within the tables' 0.15 V to 1.5 V.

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
     - 90/4
     - 18 of 5 um
     - 36
     - 8.6
     - 195
   * - ``XPA``, ``XPB``
     - input pair
     - 80/1
     - 16 of 5 um
     - 18
     - 15.4
     - 92
   * - ``XSA``, ``XSB``
     - folding sinks
     - 45/12
     - 9 of 5 um
     - 22
     - 8.5
     - 201
   * - ``XCA``, ``XCB``
     - NMOS cascodes
     - 10/0.5
     - 2 of 5 um
     - 4
     - 21.1
     - 57
   * - ``XQA``, ``XQB``
     - PMOS cascodes
     - 30/0.5
     - 6 of 5 um
     - 4
     - 17.1
     - 66
   * - ``XUA``, ``XUB``
     - upper sources
     - 10/4
     - 2 of 5 um
     - 4
     - 8.5
     - 195

The input pair has 80 um² of gate per device, twice the 40 um² that the 5 mV (3 sigma) offset target needs. The sinks' gm is 0.67 of the pair's. The 0.4 of the plan would need a sink saturation voltage near 0.4 V, which leaves the NMOS cascode no room at a 0.5 V output, so the sinks are long instead, and the noise target is met with the current below.

Results
-------

The figures below are the schematic's. Gain and noise come from ``signoff run signoff/thetra.toml`` (benches ``ota_gain`` and ``ota_noise``, the latter also printing the supply current with the 1 uA reference), and the closed-loop bandwidth and settling time from ``signoff sim signoff/thetra.toml ota_settle --schematic``, in which the OTA alone settles a 0.8 V differential output step in the transfer feedback with a continuous common-mode control of unit gain.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain over ±0.8 V (dB)
     - Gain over ±0.55 V (dB)
     - Noise at 100 kHz (nV/√Hz)
     - Supply (uA)
     - β·GBW (MHz)
     - Settling to 1/16384 (us)
   * - tt_m40
     - 130.4
     - 133.8
     - 15.5
     - 56.4
     - 4.64
     - 0.83
   * - tt_27
     - 130.5
     - 133.8
     - 19.3
     - 56.7
     - 4.24
     - 0.82
   * - tt_125
     - 126.2
     - 131.9
     - 24.5
     - 56.9
     - 3.58
     - 0.84
   * - ss_m40
     - 131.1
     - 134.6
     - 15.6
     - 56.2
     - 4.38
     - 0.83
   * - ss_27
     - 131.0
     - 134.4
     - 19.3
     - 56.4
     - 4.18
     - 0.83
   * - ss_125
     - 126.0
     - 132.3
     - 24.5
     - 56.6
     - 3.55
     - 0.85
   * - ff_m40
     - 129.7
     - 133.0
     - 15.5
     - 56.7
     - 4.87
     - 0.88
   * - ff_27
     - 130.0
     - 133.2
     - 19.3
     - 56.9
     - 4.29
     - 0.82
   * - ff_125
     - 126.3
     - 131.5
     - 24.4
     - 57.1
     - 3.61
     - 0.84
   * - sf_m40
     - 129.8
     - 133.4
     - 15.6
     - 56.1
     - 4.21
     - 0.83
   * - sf_27
     - 129.8
     - 133.2
     - 19.4
     - 56.4
     - 4.20
     - 0.83
   * - sf_125
     - 125.7
     - 131.2
     - 24.6
     - 56.6
     - 3.60
     - 0.85
   * - fs_m40
     - 130.8
     - 134.1
     - 15.5
     - 56.8
     - 4.92
     - 0.85
   * - fs_27
     - 131.0
     - 134.3
     - 19.2
     - 57.0
     - 4.25
     - 0.82
   * - fs_125
     - 126.5
     - 132.5
     - 24.4
     - 57.1
     - 3.56
     - 0.84

Every corner meets the design targets of 93 dB over ±0.55 V, 72 dB over ±0.8 V, 25 nV/√Hz, β·GBW of 1.4 MHz and 1.2 us of settling. The hand analysis gives 120 to 131 dB of gain, 15.3 to 24.4 nV/√Hz, 3.6 to 5.4 MHz and 0.66 to 0.81 us over the corners, and a phase margin of 88 degrees.

Second routes
~~~~~~~~~~~~~

``tests/ota.test`` checks the figures a second way at tt_27 on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second route
   * - gain at zero output
     - 134.55 dB (``ota_gain``, long form)
     - 134.55 dB from the DC transfer slope with the servo held at zero output, and 136.1 dB from gm·Rout of the simulated operating point
   * - noise share of a pair device
     - 8.55 nV/√Hz (``ota_noise``, long form)
     - 8.61 nV/√Hz from the sizing
   * - noise share of a sink
     - 10.10 nV/√Hz
     - 10.11 nV/√Hz
   * - noise share of an upper source
     - 2.71 nV/√Hz
     - 2.82 nV/√Hz

Tightening the gain bench's servo tenfold moves ``gain_min_db`` by less than 0.1 dB, which shows that the common-mode servo does not enter the differential reading.

Departures
----------

The OTA draws 56 to 57 uA with its reference, against about 20 uA in the plan. The noise target sets it. Sizing attempts run on the kit's models with scratch decks, before the device tables existed and without ``signoff``'s start-up file, gave these noise densities at 100 kHz.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Tail current
     - Sinks
     - tt_27 (nV/√Hz)
     - 125 C (nV/√Hz)
   * - 1
     - 20 uA
     - 20/8 um
     - 29.1
     - 35.6
   * - 2
     - 30 uA
     - 15/8 um
     - 22.3
     - 27.0
   * - 3
     - 40 uA
     - 20/8 um
     - 20.0
     - 24.4

The sinks' thermal noise, referred to the input by their gm over the pair's, is the largest share, and their gm cannot fall further without taking the NMOS cascode's headroom at a 0.5 V output. The final design takes a 36 uA tail with sinks of 45/12 um, 4 uA branches, and bias, references and boosters of about 11 uA in all. That leaves 3 uA of the 60 uA supply row for the comparators, switch drivers and CMFB of the core.

The short form of ``ota_gain`` takes about 14 s a corner on this machine against the plan's 10 s, because each of its 17 levels solves the operating point three times with gmin stepping.

The plan's fault that cuts the tail width by four is meant to fail the gain row. With the tail at w = 1.25 um instead of 5 um, ``signoff sim signoff/thetra.toml ota_gain --schematic`` on a copy of the project read 121.5 dB at sf_125, the least of the 15 corners, against the 66 dB row. The boosted cascodes keep the gain far above the row however the tail is cut within reason, so that fault is expected to stay uncaught, and it is not entered before the layout exists and the row can judge it.
