Design review
=============

This document lists the faults found in the plan of the converter and the sensor front end, *Thetra architecture*, with the failing case, the severity, the fix and the test or run that covers each of them. The OTA, the comparator, the CMFB and the switch driver are built and laid out. The converter core is built as a schematic with its ``settle`` and ``supply`` benches, and it is not laid out yet. The sensor front end, the other core benches and the behavioural loop are not built yet. Every test named here that does not exist yet stands as a ``brief:`` row of ``signoff/pending``.

Findings of the first review
----------------------------

The twelve findings come from *Design review of the plan*. The figures in the failing cases are those of that review and were not rerun for this document. No requirement was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 3 14 28 7 26 22

   * - #
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The ``dnl`` bench overruns CI.
     - A ramp at 16 points per LSB takes 262,144 conversions per corner. At 1.1 to 1.8 ms for each conversion of a reduced Tcl loop, the 15 corners need 70 to 115 CPU-minutes.
     - fatal
     - The short form steps the input at 2 points per LSB and finds each code edge from the unquantised final residue, bisecting only where the residue jumps. The dense ramp runs in ``make characterise``. Every bench has a time budget per corner.
     - The edge method against a 256-point ramp at one corner, within 0.01 LSB. The figure ``conversions`` is printed and held to its budget. One CI run on two cores is timed. Not built yet: ``brief:bench:dnl``, ``brief:test:dnl_edge_method``, ``brief:test:dnl_conversions``, ``brief:case:ci_two_cores``.
   * - 2
     - The last RSD decision has no redundancy.
     - With four doublings, threshold errors of +20 mV and -20 mV give \|DNL\| = 0.33 LSB at every code, and ``c_hi`` at +62 mV gives 0.50 LSB. Because ``c_lo`` takes the outputs swapped, a systematic offset of the shared comparator design widens the threshold gap by twice its value.
     - serious
     - Five doublings (n - 1) follow the extra cycle. Seven digits d0 to d6 are taken and the last bit is dropped, so a 14-bit conversion takes 268 cycles.
     - Loop cases with threshold errors of (+20, -20) mV and (-20, +20) mV give \|DNL\| ≤ 0.05 LSB. The ``dnl`` bench takes the offsets of the ``comparator`` bench in both orders. Not built yet: ``brief:case:rsd_opposed_thresholds``, ``brief:case:dnl_comparator_offsets``.
   * - 3
     - The DNL budget was read from a coarse ramp.
     - A flat OTA gain A opens a step of 10923/A LSB at mid-code, 0.55 LSB at 86 dB and 0.35 LSB at 90 dB. A ramp at 8 points per LSB can pass the 86 dB case, and the former 90 dB target summed to 0.57 LSB.
     - serious
     - The OTA target is 93 dB over ±0.55 V differential at every corner. Code edges are found to 0.01 LSB, and the closed form 10923/A is the second route of the DNL.
     - A loop case with a flat 90 dB gain prints 0.345 LSB within 0.01 LSB, and one with a flat 86 dB gain fails the ``dnl`` row. Not built yet: ``brief:case:dnl_flat_90db``, ``brief:case:dnl_flat_86db``.
   * - 4
     - The OTA noise misses the 30 nV/√Hz row.
     - NMOS folding sinks of 9 µA with a gm close to the pair's add 34.8 nV/√Hz each at their gates. The input-referred total is 50 nV/√Hz at tt_27 and 43 to 57 nV/√Hz over the corners.
     - serious
     - ``design/ota.tcl`` budgets the noise of every device and holds gm_sink/gm_pair to 0.4 or less with long, narrow sinks in strong inversion. More OTA current is allowed when its reason is recorded.
     - ``ota_noise`` at all 15 corners in ``signoff run``, 17.0 to 26.8 nV/√Hz on the schematic, and case ``noise-shares`` of ``tests/ota.test``, which holds the sizing script's shares of pair, sinks and upper sources within 20 % of the ``.noise`` contributions at tt_27. The sinks' gm is 0.75 of the pair's, above the 0.4 of the fix, because the sinks are long stacks whose noise is mostly thermal, as the document *OTA* and finding 16 record.
   * - 5
     - The tail current source is in triode at -40 °C.
     - With ``vcmi`` = 0.55 V the common source of the pair sits at 1.73 V at sf_m40, which leaves the tail 55 to 150 mV. A 10 µA tail then delivers 5.5 µA and settling takes 1.52 µs.
     - serious
     - ``vcmi`` is 0.3 V, and the pair sits in its own n-well tied to its common source.
     - The headroom table of ``design/ota.tcl`` at 15 corners, which fails below Vdsat + 50 mV (cases ``headroom-at-limit`` and ``headroom-past-limit`` of ``tests/ota.test``), and ``settle`` at sf_m40. Not built yet: ``brief:bench:settle``. Case 1 of the second review shows that the summing nodes can settle well above ``vcmi``.
   * - 6
     - Slewing and switch poles were left out of the settling estimate.
     - A rising output slews on the 4 µA output branch, not the 10 µA tail, which takes 0.28 µs. A ``vcm`` switch sized as in the thesis, section 4.3.2 (table 4.2), has 54 kΩ at 0.9 V and 128 kΩ at 0.95 V at ss_m40. Settling then reaches 1.57 µs against the 1.5 µs row.
     - serious
     - Driven-node switches are sized for at most 10 kΩ from 0.8 V to 1.1 V at ss_m40. Slewing is taken from the branch current, and the estimate uses the cap-high corner and 125 °C. The design target is 1.2 µs.
     - ``settle`` at ss_m40, sf_m40, fs_m40 and ss_125, and the switch resistance at 0.95 V at ss_m40 against a DC sweep. The switch part is case ``tgate-resistance`` of ``tests/tgate.test``, which holds ``benches/tgate_ron.sp`` on ``tgate_w10l0p15x2`` within 5 % of a DC sweep and of the operating point, and ``signoff sim signoff/thetra.toml tgate_ron`` reads a peak of 8.58 kOhm from 0.8 V to 1.1 V at ss_m40 on the extracted cell. Not built yet: ``brief:bench:settle``.
   * - 7
     - The incremental loop had no headroom for OTA offset.
     - With a full-scale input equal to Vrc, an input at -FS with 3 mV of OTA offset drifts the state by 0.51 V over 128 cycles. The last codes at that end are off by 4 to 48 LSB.
     - serious
     - The input range is ±0.225 V differential, 90 % of the code range, and the OTA gain target holds over ±0.55 V differential.
     - A loop over the last 300 codes at each end with ±5 mV and ±18 mV of OTA offset leaves no code off by more than 1 LSB. One transistor-level conversion at each end runs with a planted 3 mV offset source. Not built yet: ``brief:case:offset_end_codes``, ``brief:case:offset_transistor_ends``.
   * - 8
     - Transient benches contained ``trnoise``.
     - 100 µV rms of output noise against a settling window of ±48.8 µV reads ``settle_us`` as 2.29 µs instead of 1.03 µs, and the figure changes from run to run.
     - serious
     - Noise enters only the ``snr`` loop and the static check of ``trnoise`` against ``.noise``.
     - ``settle`` run twice gives the same figure, and a project test fails when a deck behind a binding row contains ``trnoise``. Not built yet: ``brief:test:settle_repeat``, ``brief:test:no_trnoise``.
   * - 9
     - The C4 plate fault cannot fail as first planned.
     - A patch of the layout alone fails LVS, because the MiM capacitor is polarised. With the schematic patched as well, the substrate parasitic of the moved bottom plate changes G_inv by about 4·10\ :sup:`-7`, since the summing-node plate carries no signal charge in the corrected sequence of the thesis, section 6.2.1.
     - serious
     - Layout and schematic are patched together. The change through the lateral coupling of C4's met3 plates is predicted from the array's neighbour map before the layout is frozen. A fault that is not caught stays on the pending list with its measured figure and this analysis, and the design is not weakened to catch it.
     - The ``[[fault]]`` entry with LVS passing under the patch, and the prediction against the extracted figure. Not built yet: ``brief:fault:c4_reversed``, ``brief:test:c4_coupling_prediction``.
   * - 10
     - One Tian probe misreads the fully differential loop.
     - Under a stiff common-mode servo a single probe in one feedback path reads T ≈ 1 + 2·Tdm, 6 dB high, so a 63 dB OTA reads 69 dB and passes the 66 dB row.
     - minor
     - Probes sit in both feedback paths and are split into differential and common mode.
     - Tightening the bench servo tenfold moves ``gain_min_db`` by less than 0.1 dB, on the OTA's schematic at tt_27 (case ``gain-servo`` of ``tests/ota.test``) and on a test stand-in (case ``gain-servo`` of ``tests/otabench.test``). Case ``gain-single-probe`` of the latter shows the single probe reading 6 dB high under a stiff common-mode loop.
   * - 11
     - The kT/C noise was counted once per cycle.
     - Bottom-plate sampling takes a kT/C sample in both phases, 4kT(C1+C3)/C1² = 121 µV rms per cycle instead of 86 µV. At ff_125 with the cap-low corner and the OTA noise of the kit's models, the SNR falls to 78.6 dB.
     - minor (stretch row)
     - The formula is corrected, and the SNR is evaluated at every corner with the flicker term that the residue inversion does not chop.
     - ``snr`` at tt_125 and ff_125, and the per-cycle noise of the loop against a ``trnoise`` transient at one corner. Not built yet: ``brief:bench:snr``, ``brief:test:snr_noise``.
   * - 12
     - The cycle timing did not add up.
     - Phases of 2.3 µs with 0.1 µs of non-overlap give a cycle of 4.8 µs, not 5 µs.
     - minor
     - Each phase lasts 2.4 µs.
     - The test of the sequence generator checks the period. Not built yet: ``brief:test:seq_period``.

Cases of the second review
--------------------------

A second reading of the plan found three more cases. They were found by reading, and nothing was simulated for them at the time. For this document, case 1 was run in an ideal study deck, case 3 was checked against the kit's PNP model and by computation, and case 2 was checked by arithmetic only.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Case
     - Status
     - Covered by
   * - 1, the input common mode is never set
     - Shown by ``design/input_common_mode.sp``. The closed form of the case holds, and shorting the bottom plates of C1 in the transfer phase removes the shift. The fix is a rule for ``adc_core``, which is not built yet.
     - ``brief:case:input_cm_range_ends``
   * - 2, OTA offset uses up the RSD redundancy
     - Open. The arithmetic of the case holds. The OTA's input pair has 160 um² of gate per device, and ``ota_offset`` over 40 mismatch samples at tt_27 reads -2.11 mV to 1.66 mV (mean and 3 sigma) on the schematic against the 5 mV target. The behavioural loop that would show the case is not built yet.
     - the own row ``ota_offset``, ``brief:case:dnl_ota_offset``
   * - 3, PNP saturation-current mismatch stays in dVBE
     - Confirmed by computation and by the kit's model, whose own mismatch already exceeds the row. The fix is a rule for ``sensor_frontend``, which is not built yet.
     - ``brief:case:sensor_planted_mismatch``, ``brief:bench:sensor``

Input common mode
~~~~~~~~~~~~~~~~~

In steps B and D, C1 samples ``vinp`` and ``vinn`` with its top plates at ``vcmi`` and moves its bottom plates to ``vcm`` in the transfer phase. Nothing else fixes the common mode of the summing nodes, so it follows from charge conservation. With the output common mode held at ``vcm`` and C3 sampling and transferring ``vcm``, one cycle gives::

   (C1 + C2 + C3)·(x[k+1] - vcm) = C2·(x[k] - vcm) + C1·(vcmi - Vin,cm) + C3·(vcmi - vcm)

The summing-node common mode x therefore tends to vcmi + C1/(C1+C3)·(vcm - Vin,cm), which is the formula of the case. C2 only sets the rate, a factor C2/(C1+C2+C3) = 3/7 per cycle, so the shift is complete to 1.4 % after five cycles and holds for the rest of the conversion. A reference common mode other than ``vcm`` adds C3/(C1+C3)·(vcm - Vref,cm) in the same way.

When the bottom plates of C1p and C1n are shorted to each other in the transfer phase instead, the top-plate common-mode charge of C1 stays at C1·(vcmi - Vin,cm) in both phases and C1 adds no common-mode charge. The balance becomes (C2 + C3)·(x[k+1] - vcm) = C2·(x[k] - vcm) + C3·(vcmi - vcm), whose fixed point is ``vcmi`` for any input common mode. The shorted bottom plates then sit at the input common mode, so their substrate parasitic sees no step once x has settled. The differential transfer is unchanged, because both bottom plates still end at one potential.

``design/input_common_mode.sp`` runs this charge transfer with ideal switches and an ideal fully differential amplifier of gain 10\ :sup:`5` whose output common mode is ``vcm`` by construction. It uses C1 = 1.5 pF, C2 = 1.5 pF and C3 = 0.5 pF per side, ``vcmi`` = 0.3 V, ``vcm`` = 0.9 V, phases of 2.4 µs with 0.1 µs of non-overlap, one reset cycle as in step A and then 20 cycles. Run with ``ngspice -b`` in ngspice 45, it prints:

.. list-table::
   :header-rows: 1

   * - Input
     - Figure
     - C1 bottom plates to ``vcm``
     - C1 bottom plates shorted
     - Closed form
   * - 0.5 V common mode, 0 differential
     - summing-node common mode after 20 cycles
     - ``cm_tied_0v5`` = 0.6 V
     - ``cm_shorted_0v5`` = 0.3 V
     - ``cm_formula_0v5`` = 0.6 V
   * - 0.9 V common mode, 0 differential
     - summing-node common mode after 20 cycles
     - ``cm_tied_0v9`` = 0.3 V
     - ``cm_shorted_0v9`` = 0.3 V
     - ``cm_formula_0v9`` = 0.3 V
   * - 0.5 V common mode, 20 mV differential
     - differential output after 20 cycles
     - ``vout_diff_tied`` = 0.39994 V
     - ``vout_diff_shorted`` = 0.39994 V
     - ``vout_diff_formula`` = 0.4 V

The simulated common modes agree with the closed forms to the six digits printed. The differential outputs of the two variants are equal, and their difference from 20·(C1/C2)·20 mV is the finite gain. The deck leaves out charge injection, plate parasitics, the OTA's input capacitance, the switched-capacitor CMFB and the transistor-level tail, so it says nothing about the headroom of the tail itself.

With the plates tied to ``vcm``, a PNP emitter at about 0.5 V at 125 °C lifts the OTA inputs from 0.3 V to about 0.6 V, beyond the 0.55 V at which the plan finds the tail in triode at sf_m40 (*Thetra architecture*, section OTA). VBE is lowest at the hot end, so the shift is largest there, while the pair's threshold and so the tail's need for headroom are largest at -40 °C. Both ends of the temperature range must therefore be run together with both ends of the input common-mode range.

The fix for ``adc_core`` has three parts. The bottom plates of C1p and C1n are shorted to each other in the transfer phase of input sampling. The common-mode ranges of ``vinp``/``vinn``, ``vrefp``/``vrefn`` and ``vthp``/``vthn`` are specified to cover the sensor's VBE from -40 °C to 125 °C. These ranges are not set yet. The core benches run at both ends of these ranges (``brief:case:input_cm_range_ends``).

OTA offset in the cyclic steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each cyclic step adds (C1+C3)/C4·Vos to the residue, 24 mV for the allowed 18 mV of OTA offset, and no inversion follows to cancel it. With d5 = 0, the next code edge is placed correctly only while 62.5 mV + 2·e_lo - e_hi + Voff stays positive, where e_lo and e_hi are the threshold errors of ``c_lo`` and ``c_hi`` and Voff is the offset added by the step. Threshold errors of -20 mV and +20 mV leave 2.5 mV, and an offset of -24 mV turns this into -21.5 mV. An error e in the residue that enters the last decision moves the code by e/Vrc LSB, so alternate edges move by 21.5 mV/250 mV = 0.09 LSB. This raises the DNL budget of *Thetra architecture*, section Budgets, from 0.49 LSB to 0.56 LSB when the 0.09 LSB takes the place of the 0.02 LSB comparator share, and to 0.58 LSB when it adds to it. Either total exceeds the 0.5 LSB row.

The arithmetic above was checked for this document. Nothing was simulated, because the behavioural loop is not built yet. The ``dnl`` bench as planned takes the extracted capacitor values and the comparator offsets, but neither an OTA offset nor random capacitor mismatch. The case stays open until the following are in place.

* The OTA offset is measured over mismatch. The bench ``ota_offset`` and its own row exist, and the schematic reads -2.11 mV to 1.66 mV (mean and 3 sigma of 40 samples at tt_27).
* The ``dnl`` loop runs with the 3-sigma OTA offset in both signs, together with random capacitor mismatch (``brief:case:dnl_ota_offset``).
* The design targets for the OTA and comparator offsets are lowered until their sum fits the redundancy. The OTA's target is 5 mV (3 sigma), and the comparator's threshold target is ±15 mV about ±62.5 mV, its 3-sigma offset plus its trip-point error. The comparator reads mean ± 3 sigma from -4.665 mV to 4.685 mV over 40 samples at tt_m40 and trip points within 3.51 mV of ±62.5 mV on its extracted cell (see *Comparator*).

PNP saturation-current mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rotation of the six mirror elements averages the current ratio, but QA always carries one unit and QB five. A saturation-current ratio IsA/IsB therefore adds (kT/q)·ln(IsA/IsB) to dVBE at every step and survives the average. At 300.15 K, where kT/q = 25.865 mV, a 1 % mismatch gives 0.257 mV and dVBE = (kT/q)·ln 5 = 41.63 mV. For a fixed ratio of saturation currents the fraction ln(1.01)/ln 5 = 0.618 % does not depend on temperature, so the figure of 0.62 % in the case holds, against the 0.1 % 3-sigma ``dvbe_spread`` row.

The kit's models were read for ``sky130_fd_pr__pnp_05v5_W3p40L3p40``. In the combined model library (``libs.tech/combined``), which ``signoff`` loads and whose ``tt_mm`` section sets ``MC_MM_SWITCH`` = 1 for mismatch samples, every instance draws its own ``mm_is`` and ``mm_bf`` from ``AGAUSS``, both divided by √mult.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Sigma per unit
     - Scales
   * - ``mm_is``
     - 0.13 × 1.662 % = 0.216 %
     - IS and XTI
   * - ``mm_bf``
     - 0.45 × 5.537 % = 2.49 %
     - BF, ISE and VAF

ngspice evaluates ``AGAUSS`` anew at each use of these parameters, so IS, XTI, BF, ISE and VAF each vary on their own draw. A scratch operating point of one mismatch sample, printed with ``showmod`` and not kept, shows IS and XTI of one instance moving by different amounts. The library in ``libs.tech/ngspice`` describes the same statistics in comments only and fixes its mismatch parameters at zero, so a deck that loads it sees no PNP mismatch.

From the IS term alone, QA and QB of four units each give a sigma of 0.216 %·√(2/4) = 0.153 % in ln(IsA/IsB). Its 3-sigma value of 0.46 % is 0.28 % of dVBE, about three times the row, so the kit's own mismatch fails the row without any planted error. This figure was computed from the model text and leaves out the BF term. XTI = 5·(1 + ``mm_is``) varies with an absolute sigma of 5 × 0.216 % = 0.011, and that deviation times ln(T/303.15 K) adds to ln Is, since the model's reference temperature is 30 °C. That is negligible at 27 °C but about 0.28 % per unit at -40 °C and 0.29 % at 125 °C, as large as the IS term, and a one-point trim of the PTAT gain does not remove it.

Exchanging the roles of QA and QB, with the six mirror steps run in both positions and averaged, puts ln(IsA/IsB) into the two halves with opposite signs, so the term cancels in the average. This is a rule for ``sensor_frontend``, which is not built yet. The ``sensor`` bench keeps its 40 mismatch samples (``brief:bench:sensor``) and adds a planted 1 % IS mismatch between QA and QB, which must read back as 0.62 % with fixed roles and near zero with the exchange (``brief:case:sensor_planted_mismatch``).

A scratch operating-point run on the same models, not kept, also read dVBE between 1.2 % and 3.5 % above (kT/q)·ln 5 at 27 °C for one unit at currents from 0.1 µA to 4 µA. That is outside the 1 % allowed to the second route for dVBE in *Thetra architecture*, section Figures checked a second way, and exchanging the roles does not remove it. The ``sensor`` bench has to reproduce it before the second route is set (``brief:case:dvbe_systematic``).

Findings of the third review
----------------------------

The five findings come from *Design review of the plan*, section Third review. They concern the OTA's current, which the first schematic put at 57 uA. Each was worked through again while the cell was re-sized, with the device tables and the benches named below, and none eased a requirement.

.. list-table::
   :header-rows: 1
   :widths: 3 14 28 7 26 22

   * - #
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The planned sink does not exist.
     - At 13 µA a sink of 20/20 um has a gm/Id of 3.6 but a saturation voltage of 0.40 V at 125 °C, so the NMOS stack needs 0.56 V at a 0.5 V output. A sink of 20/8 um reaches 0.25 V but 2.43 pA/√Hz, and the cell 28.9 nV/√Hz.
     - serious
     - Sinks are chosen by their saturation voltage at 125 °C and lengthened by stacking, and only part of each sink takes its gate from ``cmc``. The plan's stack of two 20 um devices put 1.5 to 1.8 pF on the folding node, because its upper device sits only about 0.1 V into saturation, and its booster loop rang near 10 MHz. The cell therefore stacks a 4 um device over a 20 um device, which in probes at 125 °C had nearly the same noise and saturation voltage and 0.24 pF of drain capacitance at 0.3 V against 1.8 pF. Two of the 13 chains of each sink are on ``cmc``.
     - The headroom table of ``design/ota.tcl`` at 15 corners, at least 58 mV over the sinks' saturation voltage. Case ``tables-stack-route`` of ``tests/tables.test`` holds the stack's noise current from the tables within 20 % of ``.noise`` of the stack at tt_27 (1.882 against 1.880 pA/√Hz for 20 chains at 14 µA), and its gm, gds and gmb within 5 %. ``ota_noise`` at 15 corners reads at most 26.8 nV/√Hz on the schematic.
   * - 17
     - Noise and settling assumed different pairs.
     - Settling scaled the first schematic's 80/1 um pair to 1.78 to 1.95 MHz and 1.28 µs, while the noise needed about 144 µS of gm, a pair of about 500/1 um whose 1.56 pF per side lowers β.
     - serious
     - One pair geometry serves both budgets, with its gate capacitance in β. ``design/ota.tcl`` takes β = C4/(C4 + Cs + Cin) with the pair's own gate capacitance and overlaps. The pair is 160/1 um at 9 µA per device.
     - ``ota_settle`` on the schematic at all 15 corners, 0.91 to 1.12 µs against the 1.2 µs target, and the sizing's estimate 3 to 4 % above it at every corner. The runs on the extracted cell at ss_125 and sf_m40 wait for the OTA's layout (``brief:cell:ota``).
   * - 18
     - Bias and boosters cannot fit in 4 µA.
     - Four boosters of about 1 µA take the whole allowance. The first schematic's boosters drew 3.6 µA and its bias and reference legs 7.5 µA, 12.9 µA at tt_125, so the revised cell would draw about 39 µA.
     - serious
     - Every leg is counted in the sizing. The boosters draw 0.69 µA each on the NMOS side and 0.34 µA each on the PMOS side, and their cascodes take their gates from the reference diodes. Bias, references and boosters draw 5.0 µA with the 1 µA reference. The cell aims at 30 µA, and the own row ``ota_supply`` holds it to 35 µA.
     - The own row ``ota_supply`` at 15 corners, 30.3 to 31.0 µA on the schematic. Case ``supply-branches`` of ``tests/ota.test`` holds the supply of ``ota_noise`` within 2 % of the sum of the operating point's branch currents at tt_27 (30.73 µA both), and cases ``supply-at-ceiling`` and ``supply-past-ceiling`` hold the sizing's ceiling.
   * - 19
     - The upper sources were left out of the hot noise total.
     - A 10/4 um source at 4 µA injects 0.81 pA/√Hz, 7.9 to 9.2 nV/√Hz at the input.
     - minor
     - The upper sources are counted in the sizing, 5.3 nV/√Hz per side at tt_27.
     - Case ``noise-shares`` of ``tests/ota.test``, which holds the sizing's shares of the pair, the sinks and the upper sources within 20 % of the ``.noise`` contributions at tt_27.
   * - 20
     - A cascode saturation voltage of 50 mV is not reachable.
     - At 4 µA and 125 °C the NMOS cascode's saturation voltage is 77 mV at 10/0.5 um and 57 mV at 100/0.5 um.
     - minor
     - The headroom sums take the NMOS cascode's saturation voltage from the tables at every corner.
     - The headroom table of ``design/ota.tcl`` at 15 corners, which leaves the NMOS cascode at least 86 mV over its saturation voltage at a 0.5 V output.

The reviewer's other figures were checked against the schematic. The rising output slews on its 4 µA branch, the tail keeps 276 mV or more over its saturation voltage at every corner, and the loop crosses unity near 2 to 3 MHz with a phase margin of 88 degrees and 37 dB of gain margin. The sizing puts the folding-node pole near 100 MHz, and with the short upper devices of the sinks the loop-gain sweeps at sf_m40 and ss_125 fall smoothly from the crossover to the phase crossing near 80 MHz.

Findings 22, 24 and 27 of the fourth review
-------------------------------------------

The fourth review, *Design review of the plan*, section Fourth review, concerns the core. Its finding 22 is the comparator's, and findings 24 and 27 are covered by the core's schematic and its ``settle`` bench, as the document *Converter core* records. The other findings of that review wait for the core's layout and its other benches.

.. list-table::
   :header-rows: 1
   :widths: 3 14 28 7 26 22

   * - #
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Comparator trip points move with the threshold common mode.
     - A four-input latch weighs its pairs by gm. With the threshold pair 0.1 V above the signal pair's 0.9 V, the trip points reach ±78 to ±94 mV by the reviewer's estimate, which uses up the RSD margin, and the offset ramp at zero threshold difference cannot see it.
     - serious
     - The threshold pair sits at ``vcm`` within 10 mV. The comparator keeps its input devices in strong inversion with a tail of 16 fingers, so that 10 mV of common mode moves its trip points by at most 3.51 mV on the extracted cell.
     - The own row ``comparator_trip``, the trip points of ``c_hi`` and ``c_lo`` with the threshold pair at 0.89 V and 0.91 V at ss_m40, sf_m40 and ff_125, at most 5 mV from ±62.5 mV; the case ``trip-gm-ratio`` of ``tests/comparator.test`` against the pairs' gm ratio; the case ``threshold-high``, where the threshold pair at 1.0 V moves the trip points to ±99.3 mV at ss_m40 on the schematic. The ``dnl`` bench is to take the trip points (``brief:bench:dnl``).
   * - 24
     - The 1.2 us settling target had no room for the core.
     - The extracted OTA alone takes 1.16 to 1.19 us, and the core adds the poles of the switches inside the loop and the CMFB's Cs, about 1.25 us by the reviewer's estimate.
     - minor
     - Those terms are in the settling budget, and the core's schematic is timed at ss_125 and sf_m40 before it is laid out.
     - ``settle`` on the core's schematic at 15 corners, 0.622 us to 0.820 us, with 0.819 us at ss_125 and 0.782 us at sf_m40. The integration transfer loads each output with some 2 pF against the 2.8 pF of the OTA's own bench, so no switch or β·GBW was changed. The row ``settling`` stays open, and with the extracted subcells in the core's schematic the step fails it at ss_m40.
   * - 27
     - The CMFB's excursion target could not be met.
     - With Cc = Cs = 0.25 pF the output common mode rose 150 to 210 mV during a 0.8 V step in the plan's probe and returned within 2 mV by the end of the phase.
     - minor
     - The target is the end-of-phase error of 5 mV, and the rise is printed.
     - ``settle`` prints ``cm_rise_mv`` and ``cm_error_mv`` at 15 corners, 175 to 222 mV and at most 4.19 mV on the core's schematic. In the core, with the comparators' kick, Cc of one unit left up to 9.8 mV, so ``design/cmfb.tcl`` now sizes Cc to three units and Cs to one. Against a continuous control of unit gain the switched-capacitor CMFB settles the step 27 % later at ss_125 and 1 % later at sf_m40, in scratch runs that the core's manual names.
