Device tables
=============

The OTA is sized by hand analysis from tables of the two core devices, ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8``. The tables give the operating point of one finger against its gate and drain voltages at every process and temperature corner of the sizing, and the gate-referred noise density at 100 kHz against drain current. They are the plain text files in ``design/tables/``, written by ``design/tables.tcl``, which also holds the procedures that read them.

Contents
--------

Every table describes one finger with nf = 1, the form in which the schematics write their devices, at L = 0.5, 1, 2, 4, 8, 12, 16 and 20 um, where the kit's model bins end. The tables of the wide nfet and the noise table also hold a stacked nfet at L = 24 um (see *Stacked nfet*). Fingers of W = 5 um serve the signal devices and fingers of W = 1 um the narrow bias devices, whose thresholds differ from the wide ones by up to 90 mV, so every finger of the OTA is 1 um or 5 um wide. The body is tied to the source, and drain and source areas are left out as in the schematics. The corners are tt, ss and ff at -40, 27 and 125 C, named ``tt_m40`` to ``ff_125`` as in the specification. The resistor and capacitor corners that ss and ff carry there do not act on the MOS models. For the pfet every voltage, the current and the threshold are given as magnitudes, so that both devices read alike.

Each file begins with a line saying that it is generated and by which command, followed by header lines of the form ``# KEY VALUE``. The keys are ``device``, ``corner``, ``width_um``, ``columns`` and ``note``.

Sweep tables
~~~~~~~~~~~~

``design/tables/DEVICE_CORNER.txt``, for example ``nfet_tt_27.txt``, holds the 5 um finger and ``DEVICE_w1_CORNER.txt`` the 1 um finger. Each holds \|Vgs\| from 0 to 1.8 V at \|Vds\| = 0.15, 0.3, 0.6, 0.9, 1.2 and 1.5 V for its lengths. The deck sweeps \|Vgs\| in 10 mV steps. The wide tables keep every second point, 20 mV apart, and the narrow ones every fourth, 40 mV apart, with four significant digits.

Rows of deep weak inversion are left out. On each curve the rows under Id/W = 1e-4 uA/um are dropped except the last of them, so that a look-up at 1e-4 uA/um, the least current density at which ``design/ota.tcl`` looks up, still falls between two rows. This leaves out 31336 of the 123282 rows, a quarter, most of them in the pfet tables, whose threshold is higher. A ``note`` line of each file says so. The 36 sweep tables and the noise table take 7.07 MB together.

.. list-table::
   :header-rows: 1

   * - Column
     - Quantity
   * - ``l_um``
     - drawn length (um)
   * - ``vds_v``, ``vgs_v``
     - \|Vds\| and \|Vgs\| (V)
   * - ``id_a``
     - drain current (A)
   * - ``gm_s``, ``gds_s``, ``gmb_s``
     - transconductance, output conductance and body transconductance (S)
   * - ``vth_v``
     - the model's threshold at the operating point, which includes the drain-induced lowering and so depends on Vds (V)
   * - ``vdsat_v``
     - the model's saturation voltage (V)
   * - ``cgg_f``
     - the model's total gate capacitance ``cgg`` (F), without the overlap capacitances ``cgso`` and ``cgdo``, which come on top

Noise table
~~~~~~~~~~~

``design/tables/noise.txt`` holds the gate-referred noise density at 100 kHz at \|Vds\| = 0.6 V, for Id/W = 0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 5 and 10 uA/um, both devices, their lengths, the stacked nfet and the nine corners.

.. list-table::
   :header-rows: 1

   * - Column
     - Quantity
   * - ``device``, ``corner``
     - ``nfet`` or ``pfet``, corner name
   * - ``l_um``
     - drawn length (um)
   * - ``idw_ua_um``
     - drain current per width (uA/um)
   * - ``vgs_v``
     - \|Vgs\| of that current (V)
   * - ``gm_s``
     - transconductance at that current (S)
   * - ``total_nv``
     - gate-referred noise density at 100 kHz (nV/sqrt(Hz))
   * - ``flicker_nv``
     - its flicker part (nV/sqrt(Hz))

A point whose current needs more than 1.8 V of \|Vgs\| is left out and named in a ``note`` line. These are 168 points. The table below counts them over the nine corners.

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - Id/W left out (uA/um)
     - Points
   * - pfet
     - 2
     - 10
     - 9
   * - pfet
     - 4 and 8
     - 5 and 10
     - 36
   * - pfet
     - 12 and 16
     - 2, 5 and 10
     - 54
   * - pfet
     - 20
     - 1, 2, 5 and 10
     - 36
   * - nfet
     - 12
     - 10, at 125 C
     - 3
   * - nfet
     - 16
     - 10, at 27 and 125 C
     - 6
   * - nfet
     - 20
     - 10, and 5 at 125 C
     - 12
   * - nfet
     - 24 (stack)
     - 10, and 5 at 125 C
     - 12

Each point is a common-source stage whose gate source is the noise input. The gate voltage of the current comes from a 1 mV sweep in the same deck, interpolated in log(Id), and the operating point then matches the current within 0.1 %. A 1 GH inductor holds the drain at 0.6 V at DC only, so that at 100 kHz the stage has no load but the device itself. The total density is ngspice's input-referred noise, and the flicker part is that density times the share of the device's ``1overf`` contribution in the output noise. At equal current the densities of tt, ss and ff at one temperature differ by at most 4 %.

Stacked nfet
~~~~~~~~~~~~

A current sink longer than the kit's longest finger is built of two nfet fingers of W = 5 um in series. The lower finger, whose source is on ground, has L = 20 um, and the upper finger, whose drain is the sink's drain, has L = 4 um. The upper finger is the short one because its gate-drain capacitance loads the sink's drain, and a long upper finger sits close to the edge of saturation, where that capacitance is large. The tables treat the pair as one device of L = 24 um, so that the sizing reads it like any other. Its gates are joined, the lower source and both bodies are on ground, and every quantity belongs to its outer terminals. Its Id/W is per 5 um of width, like the single fingers'. It is in the wide nfet tables and the noise table, each of which says in a ``note`` line that L = 24 um is a finger of L = 4 um over a finger of L = 20 um. The narrow and the pfet tables hold no stack.

The variable ``stacks`` of ``design/tables.tcl`` gives the stack's table length and then the lengths of its lower and upper finger, ``nfet {24 20 4}``. The generator writes the two finger lengths as the parameters ``nfet_lower`` and ``nfet_upper`` to ``stack.spice``, which the sweep and the noise deck include, and it writes the ``note`` lines and the stack's rows under the table length. The readers take the stack's length from the same variable.

The sweep and the noise deck simulate both fingers together, and the generator forms the stack's quantities from their operating points at each bias, with device 1 the lower finger and device 2 the upper one.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Formed as
   * - ``id_a``
     - drain current of the upper finger
   * - ``gm_s``
     - gm1 + gds1 (gm2 - gm1) / D, with D = gds1 + gm2 + gmb2 + gds2
   * - ``gds_s``
     - gds1 gds2 / D
   * - ``gmb_s``
     - gmb1 + gds1 (gmb2 - gmb1) / D
   * - ``vth_v``
     - threshold of the lower finger
   * - ``vdsat_v``
     - V(middle) plus the saturation voltage of the upper finger, the outer \|Vds\| at which the upper finger leaves saturation
   * - ``cgg_f``
     - sum of both fingers' ``cgg``
   * - ``total_nv``
     - ngspice's input-referred noise of the stack as a common-source stage, as for a single finger
   * - ``flicker_nv``
     - that density times the share of both fingers' ``1overf`` contributions, added in power, in the output noise

The three conductances come from solving the middle node with the small-signal parameters of both fingers, since the middle node moves with the gate, drain and body voltages. D is the conductance seen at the middle node.

Models
------

The decks take the model header that ``signoff`` writes, so they simulate what ``signoff`` does. The bench ``devices`` (``benches/devices.sp``) gives ``signoff`` a run at each corner. It holds the signed-off pairs ``diffpair_n_w5l1x8`` and ``diffpair_p_w5l1x8``, whose devices are fingers of W = 5 um and L = 1 um, with the body at the source, and prints the threshold and the current per finger of pair device A at \|Vgs\| = 1.2 V and \|Vds\| = 0.6 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Quantity
   * - ``vth_nfet_v``, ``vth_pfet_v``
     - threshold (V)
   * - ``id_nfet_1v2_ua``, ``id_pfet_1v2_ua``
     - drain current per finger (uA)

The bench reads the devices' operating points and so runs only on the schematics, with ``--schematic``. No row of the specification uses it.

The generator runs ``signoff sim signoff/thetra.toml devices --schematic`` once for the nine corners into ``build/tables/signoff``. For each corner it takes the lines of the run's deck before ``.include cells.spice`` as the header of its own decks, and it runs ngspice with the start-up file of that ``signoff`` run. The start-up file selects ngspice's HSPICE compatibility mode, without which the sweep gave an nfet threshold at ss_m40 0.17 mV above the bench's. The generator stops unless each of its logs shows the same compatibility mode as the bench's log, and unless its sweep gives the bench's four figures at the bench's bias within 1e-4 at every corner.

Generating the tables
---------------------

From the project's root::

    tclsh design/tables.tcl

The generator needs ``signoff`` and ``ngspice`` and stops with an error if either is missing, if a simulation reports an error, if a value of the sweep has the wrong sign, if a noise point does not sit at its bias, or if a table it has written does not read back. It works in ``build/tables/``, one folder per corner. The ``signoff`` run uses two cores, and the generator's own simulations run one at a time. It writes the 37 files of ``design/tables/`` and replaces them whole, and it reads every table back through ``tables::sweep`` and the noise table's reader.

.. list-table::
   :header-rows: 1

   * - File
     - Role
   * - ``design/device_sweep.sp``
     - gate sweeps of both devices at the eight lengths and six drain voltages and of the stacked nfet, written out with ``wrdata``
   * - ``design/device_noise.sp``
     - noise stages, one length at a time, then the stacked nfet
   * - ``design/tables.tcl``
     - generator and reader
   * - ``benches/devices.sp``
     - bench that ``signoff`` runs for the model header

The last run on this machine took 125.6 s, of which the ``signoff`` run took about 6 s.

Reading the tables
------------------

Another Tcl script reads the tables with ``source design/tables.tcl``, run at the global level. Sourcing the file does not run the generator. Every look-up returns a dict.

.. list-table::
   :header-rows: 1

   * - Procedure
     - Returns
   * - ``tables::lookup DEVICE CORNER L VDS BY VALUE ?FINGER?``
     - the sweep quantities ``vgs id gm gds gmb vth vdsat cgg`` of one finger of FINGER um (5 when left out, or 1), and ``idw`` (uA/um) and ``gmid`` (1/V), at Id/W = VALUE (``BY`` is ``idw``) or gm/Id = VALUE (``BY`` is ``gmid``), from ``design/tables/``, read once
   * - ``tables::noise DEVICE CORNER L IDW``
     - ``idw vgs gm total flicker`` of the noise table at Id/W = IDW, noise in nV/sqrt(Hz)
   * - ``tables::sweep DEVICE CORNER ?FINGER?``
     - the sweep table of a device, corner and finger width, read once
   * - ``tables::load FILE``, ``tables::loadnoise FILE``
     - a sweep or noise table read from any file
   * - ``tables::at TABLE L VDS BY VALUE``, ``tables::noiseat TABLE DEVICE CORNER L IDW``
     - the look-ups on a table that was read

Quantities are interpolated linearly in Id/W or gm/Id between the two neighbouring rows of a curve, and linearly in \|Vds\| between the two neighbouring drain voltages. L must be one of the table's lengths, since the quantities do not vary linearly between them. The lengths differ between the tables: 0.5 to 20 um for the narrow nfet and both pfet tables, and in addition 24 um for the wide nfet.

A table file that is missing, does not say on its first line that it is generated, has a line that is neither a known header line nor a row of numbers of the right count, holds other columns, or has a curve whose current does not rise with \|Vgs\| is refused with an error. ``tables::sweep`` and ``tables::noise`` also refuse a table that lacks one of its device's lengths or holds one that the device does not have, such as a stack in a narrow or pfet table. So is a look-up of a finger width that no table holds, at a length that the table does not hold, a drain voltage or a current outside the table's range, or a noise point that was left out.

gm/Id is not a single-valued key everywhere. In deep weak inversion it is flat within the table's four digits, and the pfet's gm/Id rises again by up to 6 % at the onset of moderate inversion, between \|Vgs\| of about 0.96 and 1.10 V at -40 and 27 C. A gm/Id look-up met at more than one place along the curve is therefore refused with the gate voltages at which it is met, and such a point is looked up by Id/W instead.

Checks
------

``make test`` runs ``tests/tables.test``, which reads the committed tables and does not regenerate them. Besides the refusals above, it compares the tables at one point each with a hand calculation or a second simulation. The figures below are those of the committed tables, nfet at tt_27 and \|Vds\| = 0.6 V unless stated.

.. list-table::
   :header-rows: 1

   * - Check
     - Tolerance
     - Table
     - Second route
   * - gm/Id at 0.01 uA/um against 1/(n kT/q), n from the slope of ln Id between the neighbouring rows (n = 1.55)
     - 10 %
     - 24.95 /V
     - 24.89 /V
   * - gm against 2 Id/(Vgs - Vth) at the first row 0.3 V over the threshold, L = 1 um
     - 20 %
     - 359 uS
     - 387 uS
   * - vdsat against (2 Id/gm)/(1 + gmb/gm) at the first row 0.3 V over the threshold, L = 4 um, \|Vds\| = 0.9 V
     - 20 %
     - 0.260 V
     - 0.253 V
   * - cgg in deep triode against Cox W L with the kit's toxe of 4.148 nm, L = 4 um, \|Vds\| = 0.15 V, \|Vgs\| = 1.8 V
     - 15 %
     - 155.5 fF
     - 166.5 fF
   * - gmb at \|Vgs\| = 0.7 V against a 10 mV body step, L = 1 um
     - 5 %
     - 31.40 uS
     - 31.33 uS
   * - gds at \|Vgs\| = 0.7 V against a 10 mV drain step, L = 1 um
     - 5 %
     - 0.910 uS
     - 0.908 uS
   * - pfet noise at 1 uA/um, L = 1 um, against the drain current noise with the drain held by a source, divided by gm
     - 5 %
     - 26.14 and 18.83 nV/sqrt(Hz)
     - 26.06 and 18.77 nV/sqrt(Hz)
   * - gm of the noise table at 1 uA/um, L = 1 um, against the sweep table's
     - 1 %
     - 84.13 uS
     - 83.92 uS
   * - gm of the noise table's stack at 0.2 uA/um against the sweep table's
     - 1 %
     - 9.270 uS
     - 9.264 uS
   * - drain current noise of 20 stacks at 14 uA and \|Vds\| = 0.6 V, the noise table's density times gm times the square root of 20, against the drain current noise with the drain held by a source
     - 20 %
     - 1.882 pA/sqrt(Hz)
     - 1.880 pA/sqrt(Hz)
   * - gm of the same 20 stacks against a 1 mV gate step either side
     - 5 %
     - 150.86 uS
     - 150.93 uS
   * - gds of the same 20 stacks against a 5 mV drain step either side
     - 5 %
     - 219.9 nS
     - 220.0 nS
   * - gmb of the same 20 stacks against a 5 mV body step either side
     - 5 %
     - 36.72 uS
     - 36.75 uS

The second simulations use ``tests/cases/tables_second_route.sp`` and, for the stack, ``tests/cases/tables_stack_route.sp`` under a ``signoff sim`` run of the bench ``devices`` at tt_27, made by the test itself. The stack's deck includes the finger lengths that the test writes from ``stacks``. It sets the gate of 14 uA from its own 1 mV sweep, and the table is read at Id/W = 0.14 uA/um, one twentieth of 14 uA over 5 um. The thresholds and currents are compared with the bench at every corner by the generator.

Figures
-------

The figures below come from the committed tables of ``tclsh design/tables.tcl``, read with ``tables::lookup`` and ``tables::noise`` at \|Vds\| = 0.6 V and tt_27.

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - gm/Id at 0.1 uA/um (1/V)
     - gm/Id at 1 uA/um (1/V)
     - gm/gds at 1 uA/um
   * - nfet
     - 1
     - 22.6
     - 16.8
     - 154
   * - nfet
     - 4
     - 20.5
     - 10.7
     - 250
   * - nfet
     - 20
     - 14.0
     - 4.6
     - 181
   * - nfet
     - 24 (stack)
     - 12.2
     - 4.2
     - 342
   * - pfet
     - 1
     - 16.8
     - 10.5
     - 245
   * - pfet
     - 4
     - 13.8
     - 5.6
     - 308

The thresholds at L = 1 um, as the bench ``devices`` prints them at \|Vgs\| = 1.2 V and \|Vds\| = 0.6 V, are in volts:

.. list-table::
   :header-rows: 1

   * - Device
     - tt_m40
     - tt_27
     - tt_125
     - ss_m40
     - ss_27
     - ss_125
     - ff_m40
     - ff_27
     - ff_125
   * - nfet
     - 0.650
     - 0.590
     - 0.501
     - 0.666
     - 0.605
     - 0.516
     - 0.634
     - 0.574
     - 0.486
   * - pfet
     - 1.127
     - 1.022
     - 0.869
     - 1.139
     - 1.034
     - 0.881
     - 1.115
     - 1.010
     - 0.857

At 1 uA/um and tt_27 the gate-referred noise density at 100 kHz is 26.1 nV/sqrt(Hz) for the pfet of L = 1 um, 18.8 of it flicker noise, and 40.7 nV/sqrt(Hz) for the nfet of L = 4 um, 31.3 of it flicker noise. Four fingers in parallel at 0.25 uA/um each, the W = 20 um, L = 1 um devices at 5 uA of the OTA's first probe, give 34.1 nV/sqrt(Hz) for the nfet and 17.0 nV/sqrt(Hz) for the pfet.

The table below gives a sink of 20 stacks in parallel at 14 uA in all, 0.14 uA/um per finger, at \|Vds\| = 0.6 V. The table figures are read with ``tables::lookup nfet CORNER 24 0.6 idw 0.14`` and ``tables::noise nfet CORNER 24 0.14`` and scaled to 20 stacks. The deck figures come from ``tests/cases/tables_stack_route.sp``, at tt_27 as the case ``tables-stack-route`` runs it and at tt_125 under the model header and start-up file of the generator's ``signoff`` run at that corner. The noise current is the gate-referred density of one stack times its gm and the square root of 20.

.. list-table::
   :header-rows: 1

   * - Figure
     - Tables, tt_27
     - Deck, tt_27
     - Tables, tt_125
     - Deck, tt_125
   * - \|Vgs\|
     - 0.702 V
     - 0.702 V
     - 0.670 V
     - 0.670 V
   * - V(middle)
     - not held
     - 93 mV
     - not held
     - 116 mV
   * - vdsat
     - 0.169 V
     - 0.169 V
     - 0.216 V
     - 0.216 V
   * - gm
     - 150.9 uS
     - 150.9 uS
     - 122.0 uS
     - 122.1 uS
   * - gds
     - 219.9 nS
     - 220.0 nS
     - 193.4 nS
     - 193.5 nS
   * - drain noise current at 100 kHz
     - 1.88 pA/sqrt(Hz)
     - 1.88 pA/sqrt(Hz)
     - 1.98 pA/sqrt(Hz)
     - 1.98 pA/sqrt(Hz)
   * - its flicker part
     - 0.44 pA/sqrt(Hz)
     - 0.45 pA/sqrt(Hz)
     - 0.39 pA/sqrt(Hz)
     - 0.40 pA/sqrt(Hz)
