OTA benches
===========

Three benches of the ``ota`` cell feed rows of the specification. ``benches/ota_gain.sp``, ``benches/ota_noise.sp`` and ``benches/ota_offset.sp`` feed the rows ``ota_gain``, ``ota_noise`` with ``ota_supply``, and ``ota_offset``. They are plain ngspice decks that ``signoff`` runs on the extracted cell, the first two at every corner and the third over mismatch samples at tt_m40, the first typical corner of the specification. Each prints its figures as ``name = value``. The gain and noise benches have a short form, which ``signoff`` runs, and a long form, selected by ``.param long = 1``, which prints the tables as well.

All three instantiate the cell by its ports, ``xdut inp inn outp outn cmc ibias vdd vss ota``, supply it from ``{vdd}`` and drive 1 uA into ``ibias`` from ``vdd``. They hold the OTA at the converter's operating point.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Parameter
     - Value
   * - output common mode
     - ``vcm``
     - 0.9 V
   * - input common mode
     - ``vcmi``
     - 0.3 V
   * - feedback capacitor C4, each output to the opposite input
     - ``cfeedback``
     - 1.5 pF
   * - input-side capacitor Cs, each input to ground
     - ``cinput``
     - 2.55 pF
   * - load, each output to ground
     - ``cload``
     - 2.8 pF

Servo
-----

The OTA has no DC feedback of its own in the converter, so a bench-side servo sets its operating point. Two ideal controlled sources compare the outputs with their targets. One drives the two inputs at ``vcmi`` plus and minus half of 1000 times the error of the differential output level, through 1 MOhm and an inductor of 1e19 H each. The other drives ``cmc`` at vdd/2 plus 1000 times the error of the output common mode, through 1 GOhm into a 1 F capacitor. The parameter ``servo`` multiplies both gains. At DC the inductors are shorts and the capacitor is open, so the servo holds the level and the common mode. At the measuring frequencies the inductors are open and the capacitor holds ``cmc``, so the servo carries less than 1e-5 of the signal.

Diodes clamp the servo's nodes to within a diode drop of the rails. A linear servo without them can settle a transistor OTA at a false operating point, such as a ``cmc`` of several hundred volts. After each operating point a bench checks that the differential output is within 1 mV of its level and the common mode within 1 mV of ``vcm``. If either is missed, the bench names the level and prints no figure, so the row fails. The gain bench then stops, since its remaining levels could not give a figure and each would take hundreds of gmin steps on a faulty cell.

Operating point
---------------

The OTA does not converge from an all-zero start. Newton's method fails and ngspice falls back to gmin stepping, which takes 600 to 1,200 iterations for each operating point, and the gain bench solves 51 of them at each corner. On the extracted cell, whose netlist holds some 12,000 resistors, an iteration takes about 10 ms. Each bench therefore seeds Newton's method. Parameters ``seed_NET`` hold a voltage for each of 31 inner nets of the cell, the bias lines, the folding nodes, the cascode gates and the boosters' inner nodes, and a ``.nodeset`` applies them. Their defaults are the tt_m40 operating point, where ``signoff`` runs the mismatch samples. The control section first solves one operating point, sets every seed to the voltage found with ``alterparam`` and reloads the circuit with ``reset``, after which each operating point takes some 30 iterations. ``reset`` keeps a run's mismatch sample.

The seeded nets are named as in the schematic. Each booster brings its inner nodes out as ports on nets such as ``xbna_t``, so that the schematic and the extracted cell share the names, and the layout names the other seeded nets on their trunks. The test stand-in carries the same nets, each through 1 MOhm to ``vss``.

The gain, settle and offset benches factor the matrix with KLU, which is about ten times faster than Sparse 1.3 on the extracted cell. ngspice runs no noise analysis under KLU, so the noise bench seeds its operating point with KLU and turns back to Sparse with ``option sparse`` before it measures.

Gain bench
----------

``ota_gain`` measures the OTA's differential gain at 17 output levels from -0.8 V to +0.8 V differential in steps of 0.1 V, in the feedback network of the transfer phase. Each feedback path has a loop probe at the OTA output, a series voltage source and a shunt current source. Both probes inject equal and opposite signals, so the differential loop is broken at the probes and the common-mode loop is left as it is. One run injects voltage and one injects current, at ``fprobe``. With Tv the ratio of the returned to the injected differential voltage and Ti the ratio of the returned to the injected differential current, the loop gain is

    T = (Tv Ti - 1) / (Tv + Ti + 2)

The feedback factor β is measured in the same voltage-injection run, as the differential input of the OTA over the differential voltage on the network side of the probes. It thereby includes the OTA's own input capacitance and the servo's share of the feedback, and A = T/β is the gain of the OTA alone. The nominal 0.37 is not used because the input capacitance is the OTA's: on the stand-in below, with 0.15 pF per input, β is 0.357, and dividing by 0.37 would read the gain 0.31 dB low. The figure at each level is -20 log10 of the real part of 1/A. While one pole dominates, that real part is the DC value at any frequency, so ``fprobe`` may lie above the OTA's dominant pole.

``cmc`` is held at the measuring frequency, so the figure is the differential gain at fixed ``cmc``. In the converter the switched-capacitor common-mode feedback closes a stiff common-mode loop instead. At the ends of the range, where the two output branches differ, an OTA that turns a differential signal into a common-mode one reads somewhat differently under that loop.

A single probe in one path would not do. Under a stiff common-mode loop it reads T = 1 + 2 Tdm, 6 dB above the differential loop gain.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Sets
   * - ``long``
     - 0
     - 1 prints the table of gain against level
   * - ``servo``
     - 1
     - multiplies both servo gains
   * - ``fprobe``
     - 1 Hz
     - frequency of the probe runs

.. list-table::
   :header-rows: 1

   * - Figure
     - Form
     - Meaning
   * - ``gain_min_db``
     - both
     - least gain over all 17 levels, the figure of the ``ota_gain`` row
   * - ``gain_min_055_db``
     - both
     - least gain over the 11 levels within ±0.55 V, for the 93 dB target of the DNL budget
   * - ``gain_m0v80_db`` to ``gain_p0v80_db``
     - long
     - gain at each level, ``m`` for negative and ``p`` for positive levels

The deck sets ``reltol`` to 1e-5. ngspice takes the small-signal model from the last Newton iteration of the operating point, and at the default tolerance the gain at the ends of the range scatters by about 0.01 dB.

Noise bench
-----------

``ota_noise`` runs ``.noise`` on the differential output at 100 kHz against a differential source of 1 V AC, which two controlled sources split into halves in series with ``inp`` and ``inn``. The far ends of the source are held at AC by 1 F capacitors, so the OTA's input capacitance is driven by the source alone and the input-referred density is the OTA's own. In the converter's feedback network that capacitance would share its charge with the summing nodes, and the figure would read high by (C4 + Cs + Cin)/(C4 + Cs). The outputs carry ``cload`` and the servo holds them at 0 V differential and ``vcm``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Form
     - Meaning
   * - ``vn_100k_nv``
     - both
     - input-referred noise density at 100 kHz in nV/√Hz, the figure of the ``ota_noise`` row
   * - ``idd_ua``
     - both
     - current from ``vdd`` at the operating point, the 1 uA reference included, in uA, the figure of the ``ota_supply`` row
   * - ``onoise_DEVICE`` and its parts
     - long
     - each device's input-referred density at 100 kHz in V/√Hz

In the long form a second ``.noise`` run takes its output from a controlled source whose gain is the inverse of the gain from the source to the output at 100 kHz. Every density of that run, per device and per noise mechanism, is then referred to the input, and the bench prints them all. The bench's own clamp diodes appear in the list with densities near 1e-40 V/√Hz.

Offset bench
------------

``ota_offset`` reads the OTA's input-referred offset in the feedback network of the transfer phase. C4 joins each output to the opposite input and Cs joins each input to its driven node. Beside each capacitor a resistor sets the same time constant, 2.55 ms (``tau``), so the DC gain of the network is that of the capacitors. The resistors are a thousandth of those of ``benches/ota_settle.sp``, so that an input bias current moves the summing nodes by little. The converter's floating summing nodes carry no bias current at DC, and the cell's gates draw none in the kit's models.

The driven nodes sit at vcmi - (vcm - vcmi)·C4/Cs, or -52.9 mV, so that the inputs rest at ``vcmi`` while the outputs rest at ``vcm``. The common-mode servo and clamps of the noise bench drive ``cmc``. The network itself sets the differential output, so the bench has no differential servo. After the operating point the bench checks that the output common mode is within 1 mV of ``vcm``. If it is not, the bench names the drift and prints no figure, so the row fails. The servo's finite gain leaves the common mode 0.10 to 0.20 mV below ``vcm`` on the schematic at the 15 corners, read by adding a print of the drift to the decks of the nominal run below.

The figure is the differential output referred back through the closed-loop DC gain of the network,

    vos_mv = -(v(outp) - v(outn)) / (1 + Cs/C4)

in mV. It is the differential input, ``inp`` less ``inn``, at which the OTA's differential output is zero. With an OTA of DC gain A it reads low by the fraction 1/(Aβ), where β = C4/(C4 + Cs) = 0.37, which is under 1e-3 for any gain above 70 dB. A source in series with ``inp`` whose positive end faces the summing node reads as a positive offset, and the same source at ``inn`` as a negative one.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Sets
   * - ``cfeedback``
     - 1.5 pF
     - C4, each output to the opposite input
   * - ``cinput``
     - 2.55 pF
     - Cs, each input to its driven node
   * - ``tau``
     - 2.55 ms
     - time constant of each capacitor with its resistor

Mismatch
~~~~~~~~

``signoff`` runs each mismatch sample as an ngspice run of its own. The model header of sample N sets ``.param MC_MM_SWITCH=1`` and ``.option seed=N``, for N from 1 to the row's 40, and leaves ``MC_PR_SWITCH`` at 0. It sets these parameters again after the deck, so a deck cannot change them. The kit's models shift the threshold of the cell's 1.8 V transistors by sw_mm_vth0·mismatch_factor·MC_MM_SWITCH·AGAUSS(0, 1, 1)/sqrt(l·w·mult), drawn for each instance, where sw_mm_vth0 is 5.856 mV·um for the PMOS and 3.356 mV·um for the NMOS device. The NMOS model scales this term further by a factor near 1 for its geometry. The header of a nominal run sets ``MC_MM_SWITCH=0``, which multiplies every draw by zero. The seed then has no effect, and the nominal run's ``vos_mv`` is the systematic offset. The bench prints no separate figure for it.

The kit scales the mismatch by the instance parameter ``mult`` and not by the multiplier ``m``. An instance with ``m=16`` and no ``mult`` draws the threshold shift of one finger and gives it to all 16. A single PMOS of 5/1 um under the sample header of tt_27, run with plain ngspice at seeds 1 to 30, showed a spread of 2.64 mV alone, 3.08 mV with ``m=16`` and 0.80 mV with ``mult=16 m=16``, against 2.62 mV and 0.65 mV from the model. ``spice/ota.spice`` therefore gives every device ``mult`` equal to ``m``. An extracted netlist that lists each finger as a device of its own draws the fingers apart.

Row
~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Samples
     - Statistic
   * - ``ota_offset``
     - ``ota_offset.vos_mv``
     - -5 mV to 5 mV
     - 40 at tt_m40
     - ``3sigma``

``signoff`` judges the mean less and plus three standard deviations of the samples, with the standard deviation taken over n - 1. The row has a minimum of -5 mV besides its maximum of 5 mV because ``vos_mv`` is signed, and a maximum alone would leave the negative end unjudged. ``signoff run`` runs the samples on the extracted cell at tt_m40, the first typical corner of the specification.

Results
~~~~~~~

``signoff run signoff/thetra.toml`` read the first two columns on the extracted cell, and ``signoff sim signoff/thetra.toml ota_offset --schematic --corner tt_27 --samples 40`` the third on the schematic, with the end dummies that the layout adds.

.. list-table::
   :header-rows: 1

   * - Figure, 40 samples
     - Extracted, tt_m40 (mV)
     - Schematic, tt_27 (mV)
   * - mean less 3 sigma
     - -1.962
     - -2.137
   * - mean plus 3 sigma
     - 1.662
     - 1.690

``signoff sim signoff/thetra.toml ota_offset --schematic --samples 0`` read the systematic offset at all 15 corners between -3.9e-9 mV and 8.5e-9 mV, which is zero within the solver's tolerance, as the cell is symmetric. That run predates the end dummies in the schematic. On the extracted cell each sample takes about 8 s on one thread.

Test
~~~~

``tests/offset.test`` runs the deck under the model header and start-up file of ``signoff sim signoff/thetra.toml tgate_ron --schematic --corner ss_m40``, a run without mismatch, with ``spice/ota.spice`` or the stand-in as the cell. Each planted source is a patch that the test applies to a copy of the deck.

.. list-table::
   :header-rows: 1

   * - Case
     - Read (mV)
     - Expected (mV)
   * - 3 mV in series with ``inp``, schematic, reading less the reading without it
     - 3.000
     - 3 within 0.1
   * - 3 mV in series with ``inn``, the same
     - -3.000
     - -3 within 0.1
   * - stand-in with ``offset`` = 2 mV
     - 1.999
     - 2 within 0.1
   * - stand-in with ``offset`` = -2 mV
     - -1.999
     - -2 within 0.1
   * - schematic, nominal header at seeds 1 and 2
     - 4e-9 at both
     - equal
   * - schematic, the same header with ``MC_MM_SWITCH=1`` at seeds 1 and 2
     - -1.122 and -0.386
     - unequal

The test also moves the servo's target 0.9 mV and 1.1 mV off ``vcm``, with the servo's gain raised a thousandfold so that its own error drops out, and checks that the first gives a figure and the second none. It fails a run log with no figure, with a garbled figure or with an ngspice error, and a run that stops on one.

Test stand-in
-------------

``tests/cases/ota_standin.spice`` is a behavioural OTA with the ports of the cell, for developing and testing the benches only. It is never signed off. Its differential output is a tanh limit of its input times the DC gain, behind 100 MOhm per output, so its gain at an output level v is 10^(gain_db/20)·(1 - (v/limit)²) and its dominant pole is set by the load. The gain scales with the current into ``ibias`` over 1 uA. Its input noise comes from one resistor whose voltage is scaled to the density ``noise_nv`` at any simulation temperature. Raising ``cmc`` lowers the output common mode by 1000 V/V.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Sets
   * - ``gain_db``
     - 80
     - DC gain at 0 V differential
   * - ``swing``, ``tilt``
     - 1, 0
     - output limit, swing·(1 + tilt) for positive and swing·(1 - tilt) for negative levels
   * - ``noise_nv``
     - 20
     - input noise density in nV/√Hz
   * - ``offset``
     - 1 mV
     - input offset
   * - ``bias``
     - 10 pA
     - current drawn by each input
   * - ``cin``
     - 0.15 pF
     - capacitance of each input to ``vss``

Results on the stand-in
-----------------------

The figures below come from the long forms run with plain ngspice as ``tests/otabench.test`` runs them. Each run deck is the model header of ``signoff sim signoff/thetra.toml tgate_ron --schematic --corner ss_m40``, an ``.include`` of the stand-in and the bench deck after its title line. The expected values follow from the stand-in's parameters.

.. list-table::
   :header-rows: 1

   * - Figure
     - Read
     - Expected
   * - ``gain_0v00_db``
     - 80.000
     - 80.000
   * - ``gain_p0v50_db``
     - 77.501
     - 77.501
   * - ``gain_p0v80_db``
     - 71.126
     - 71.126
   * - ``gain_min_db``
     - 71.126
     - 71.126
   * - ``gain_min_055_db``
     - 77.501
     - 77.501
   * - ``gain_min_db`` with ``servo`` = 10
     - 71.126
     - 71.126
   * - ``vn_100k_nv``
     - 20.000
     - 20.000

In these runs the short forms took 1.2 to 1.7 s for ``ota_gain`` and 0.4 s for ``ota_noise`` on one thread, against a budget of 10 s per corner. With a configuration that lists the stand-in as the cell ``ota``, kept outside the repository, ``signoff sim CONFIG ota_gain --schematic`` read ``gain_min_db`` = 71.126 dB and ``signoff sim CONFIG ota_noise --schematic`` read 20 nV/√Hz at all 15 corners.

``tests/otabench.test`` holds the benches to the stand-in. It checks the gain at mid level and its fall to +0.8 V within 0.1 dB, that the figure does not move with the stand-in's input capacitance (0 and 0.5 pF), that a servo ten times tighter moves ``gain_min_db`` by less than 0.1 dB, and that the least gain is found at the first level and at the last when the stand-in's limit is tilted either way. It checks the noise density within 5 % at 20 and 40 nV/√Hz. A deck in ``tests/cases/ota_single_probe.sp`` with a stiff common-mode loop reads 71.057 dB with both probes and 77.048 dB with one probe in one path, 5.99 dB higher. The benches print no figure when the level or the common mode is missed by 1.1 mV or when the outputs are swapped, and the test fails a run that stops on an ngspice error.
