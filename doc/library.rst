Primitive library
=================

The package ``thetra`` in ``lib/`` paints layouts in Magic. Every dimension it draws comes from the kit's own Magic files, read when the package loads, so a cell that builds is drawn to the kit it was built for.

Kit rules
---------

``thetra::rules::load KIT`` reads the DRC section of ``$PDK_ROOT/KIT/libs.tech/magic/KIT.tech`` and the device defaults of ``KIT.tcl`` beside it. Each constant is looked up by the rule name in the kit's own message, its kind and its layers, and converted to micrometres. A kit that is not installed, a missing or unreadable rule file, a rule file without a DRC section and a rule that is missing or carries two values all stop the load with an error. ``thetra::rule KEY`` returns one constant.

.. list-table::
   :header-rows: 1

   * - Key
     - Kit rule
     - sky130A value (um)
   * - ``diff.width``
     - diff/tap.1
     - 0.15
   * - ``licon.width``
     - licon.1
     - 0.17
   * - ``licon.gate``
     - licon.11
     - 0.055
   * - ``licon.tap``
     - licon.7
     - 0.12
   * - ``poly.endcap``
     - poly.8
     - 0.13
   * - ``pcon.pdiff``
     - licon.9 + psdm.5a
     - 0.235
   * - ``via1.width``
     - via.1a + 2 * via.4a
     - 0.26
   * - ``dnwell.nwellin``, ``dnwell.nwellout``
     - nwell.5a, 7
     - 1.03, 0.4
   * - ``capm.m3space``
     - capm.11
     - 1.34
   * - ``m4.widespace``
     - met4.5b, beside metal4 over 3 um wide
     - 0.4
   * - ``pnp_05v5_W3p40L3p40.amin``, ``.amax``
     - emitter area window of the device in the extraction section
     - 11.55, 11.57 (um\ :sup:`2`)
   * - ``nfet_01v8.wmin``, ``nfet_01v8.lmin``
     - device defaults
     - 0.42, 0.15

The full list of keys is in ``lib/rules.tcl``.

Leaf cells
----------

.. list-table::
   :header-rows: 1

   * - Procedure
     - Draws
   * - ``finger DEVICE X Y W L ?HEAD?``
     - one ``nfet_01v8`` or ``pfet_01v8`` gate with a contacted strip on each side and a contacted poly head above or below; refuses W or L under the kit's minimum and sizes off the 5 nm grid
   * - ``sdcontact DEVICE X Y W``
     - a source or drain contact column from diffusion to metal1
   * - ``tap TYPE X1 Y1 X2 Y2``
     - a ``ptap`` or ``ntap`` strip with li and metal1 along its length and one contact every 12 um or less
   * - ``stack BOTTOM TOP X1 Y1 X2 Y2``
     - a contact region from diffusion, tap or poly up to li or metal1
   * - ``via LEVEL X Y``
     - a via1, via2 or via3 with its metal ends
   * - ``wire NET Y PINS``
     - metal4 risers from each pin, metal2, metal3 or metal4, to a metal3 trunk at height Y, a metal4 pin taking its riser without a via3; refuses a pin on another layer, a riser that comes within the metal4 spacing of another net's riser, a trunk that comes within the metal3 spacing of another net's trunk, and a trunk through a placed part
   * - ``pick INSTANCE NET ...``, ``width PART``, ``height PART``
     - the pins of a placed part on any of the nets named, as ``wire`` takes them, and the size of a part's box; ``pick`` refuses a net that the part has no pin on
   * - ``levels BASE NETS MARGIN PITCH``, ``span NETS MARGIN PITCH``
     - the trunk heights of a routing channel, the first a margin above its base and the others a pitch apart, and the channel's height with a margin below and above
   * - ``mimunit X Y SIDE``
     - one MiM unit, a square capm of side SIDE with its lower left corner at X Y on a metal3 plate, contacted over its whole area by mimcc to a metal4 patch; refuses SIDE under the kit's minimum and off the 5 nm grid
   * - ``mimtop X Y SIDE NET COLUMN``
     - the top plate of the unit at X Y as a metal4 pin on its patch at the top edge, in COLUMN, as ``wire`` takes it; refuses a column whose riser would leave the patch
   * - ``mimbottom X Y SIDE NET COLUMN ?EDGE?``
     - a metal3 tab from the bottom plate of the unit at X Y, below the unit in COLUMN or, with EDGE ``left`` or ``right``, on that side level with the plate's foot, returning the plate as a metal3 pin at the tab's end, the tab just long enough for a via3 and its riser beside the capm and the patch; refuses any other EDGE
   * - ``mimplates X Y SIDE TOP BOTTOM ?COLUMN? ?EDGE?``
     - one MiM unit with its top plate from ``mimtop`` and its bottom plate from ``mimbottom``, in COLUMN, the unit's centre by default, and with the tab below the unit unless EDGE says otherwise
   * - ``mimgroup X Y SIDE PITCH PLACES TOP BOTTOM COLUMN``
     - MiM units in parallel at the columns and rows of PLACES, counted in steps of PITCH from the unit at X Y, each joined to its neighbours by a metal3 bridge between the bottom plates and a metal4 bridge between the patches, returning the top plate on the highest unit over COLUMN and the bottom plate on a tab below the lowest; refuses an empty group, a place given twice, a unit that no chain of neighbours joins to the others, a pitch off the grid or under the capm spacing, and a column over no unit

A tap strip carries one contact every 12 um or less, not a full row of cuts. Each cut is a node in resistance extraction, and with full rows the OTA's rings gave an extracted netlist of 70,000 resistors, which made each Newton iteration of its benches a hundred times slower than on the schematic or worse. The kit's latch-up rule reaches 15 um from a tap contact, so the sparse contacts still cover every diffusion of the library's rows.

Primitives
----------

.. list-table::
   :header-rows: 1

   * - Procedure
     - Contents
   * - ``diffpair DEVICE W L FINGERS``
     - a pair in two rows of two halves, ABBA over BAAB on the left and BAAB over ABBA on the right, with common source, one end dummy of the same W and L at each end of every half row, and a tap ring with a tap column between the halves
   * - ``pnparray SIDE ?ROLES?``
     - a 3 x 3 common-centroid array of ``pnp_05v5_W3p40L3p40`` units in a p-tap collector grid, with the assignment given or the default below; refuses an emitter outside the kit's area window or off the grid and an assignment whose QA or QB centroid is off the centre unit
   * - ``pnpunit X Y SIDE ?TIED?``
     - one PNP unit centred on X Y, an emitter of SIDE x SIDE contacted to metal1 in a base well with an n-tap ring on metal1, the emitter joined to the ring when TIED
   * - ``ptapring X1 Y1 X2 Y2 ?NET? ?COLUMNS? ?ROWS?``
     - a closed p-tap ring contacted to metal1, with optional tap columns and rows across it; refuses a size under which its contacts no longer fit
   * - ``ntapring X1 Y1 X2 Y2 ?NET? ?COLUMNS? ?ROWS?``
     - the same in n-tap, in an n-well over all that the ring holds
   * - ``dnwring X1 Y1 X2 Y2 ?NET?``
     - a deep n-well under an n-well ring that overlaps its edge by the kit's inner and outer margins, with an n-tap ring in the middle of the n-well ring; refuses a size under the deep n-well width or with an opening under the n-well spacing
   * - ``mirror DEVICE W L LC COUNTS ROWS COLUMNS``
     - a cascode mirror array of branches with the unit counts given as a dictionary, placed point-symmetric on a grid of units, with an end dummy of the mirror's W and L at both ends of every row, in a tap ring with a tap row between the unit rows
   * - ``bank DEVICE ROWS ?OPTIONS?``
     - rows of fingers in one tap ring, each row a width and a sequence of strips and gates from ``chain``, with an end dummy at both ends of every row and every net on a metal3 strap beside the ring; options set the dummies' gate net, the ring's net, the strap sides and the strap order
   * - ``chain CHAIN ...`` and ``flip CHAIN``
     - a row's sequence from chains that share their end strips, and a chain read from its other end; refuse a chain without a closing strip and a chain that does not begin on the strip that the one before it ends on
   * - ``mimarray TABLE SIDE ROWS COLUMNS``
     - MiM units of side SIDE placed by an assignment table of ROWS x COLUMNS units inside a ring of dummy units, each plate routed to its own port; refuses a table of another size, an odd number of columns, a capacitor off the centre and an n side that is not the mirror image of the p side
   * - ``tgate W L FINGERS``
     - a CMOS transmission gate of FINGERS fingers of W and L per device, with a dummy of FINGERS/2 fingers of the same W and L on its ``b`` side, a p-tap strip below and an n-tap strip above in place of a ring; refuses an odd finger count, a dummy under the kit's minimum width, a length under the kit's minimum and sizes off the 5 nm grid
   * - ``driver WN WP L``
     - two inverters of one ``nfet_01v8`` finger of WN and one ``pfet_01v8`` finger of WP, both of length L, in one row pair over a p-tap strip and under an n-tap strip; refuses a width or length under the kit's minimum and sizes off the 5 nm grid

Differential pair
-----------------

A pair's dummies take the pair's source on their outer strip and the rail on their gate, which keeps them off. Each half row ends on drains of one device, so each drain carries the dummies of two half rows. The tap column is there because Magic's latch-up rules in the full style are met only within about 7.5 um of a tap contact.

The dummies of a pair appear in its schematic as devices of their own, gate on the rail. Drain, source and gate tracks are metal2, and the drain and source tracks end in pins on both sides, so that a block wires each drain from its own side. Each drain has two tracks in the channel between the rows, joined by metal1 jumpers at both ends, and the two gate channels stack their tracks in opposite orders. The gate tracks of both rows join on metal3 straps outside the ring, ``ga`` on the left and ``gb`` on the right, each beside a strap of the rail.

The wiring capacitances below come from the pex netlist of ``signoff run signoff/thetra.toml --only pex`` on ``diffpair_p_w5l1x8``. They show what the symmetric routing buys.

.. list-table::
   :header-rows: 1

   * - Coupling
     - Side A (fF)
     - Side B (fF)
   * - drain to own gate
     - 2.55
     - 2.59
   * - drain to other gate
     - 0.23
     - 0.17
   * - drain to source
     - 8.96
     - 9.24
   * - drain to ``vdd``
     - 1.30
     - 1.28
   * - gate to ``vdd``
     - 4.57
     - 4.57
   * - gate to source
     - 6.18
     - 6.23

Cascode mirror
--------------

A mirror unit is one diffusion of four gates, in the order mirror, cascode, cascode, mirror, with the drain in the middle and a source strip at each end. Neighbouring units share their source strips, and the middle node of a unit needs no wire. Each branch has its own drain ``dNAME``, middle node ``xNAME`` and cascode gate ``cNAME``, so a block can drive each cascode from its own booster and reach the folding nodes. The mirror gate ``g`` is common. Units are placed by ``centroid``, which hands out the cell pairs that are point-symmetric about the grid's centre by turns, so every branch has its centroid on the centre. A branch with an odd count takes the centre cell, which needs a grid of odd rows and columns, and at most one branch may be odd.

Each unit row has a band of metal2 tracks below it for the middle nodes and drains, and a band above it for the gates. In both bands the branches pair off in the order given, the first one taking the middle when their number is odd, and the two branches of a pair lie mirrored between rail shields. Odd rows swap the two branches of every pair, because the deeper track of a band has the longer risers. Gate nets leave on metal3 straps on the left and the drain-side nets on the right. A row of gates whose heads would come closer than the kit's poly, li or metal1 spacing is refused, which sets a least length of 0.26 um for a row of equal gates.

The mirror's wiring capacitances below come from the pex netlist of ``signoff run signoff/thetra.toml --only pex`` on ``mirror_n_w1l4c2_1x4x4``, summed over all other nets.

.. list-table::
   :header-rows: 1

   * - Net
     - Branch a (fF)
     - Branch b (fF)
   * - drain
     - 38.89
     - 38.34
   * - middle node
     - 39.10
     - 39.58
   * - cascode gate
     - 42.75
     - 45.23
   * - drain to own middle node
     - 17.09
     - 16.55
   * - drain to ``vss``
     - 4.36
     - 4.47

Bank
----

A bank is the library's general array of current sources and small devices, for rows that neither ``diffpair`` nor ``mirror`` fits. A chain is a list of strips and gates from a source strip to a drain strip, such as ``vss ibias 20 sa ibias 4 xa`` for a 4 um device over a 20 um device, and a row is a sequence of chains in which neighbours share the strip between them. Two chains of one branch share a drain when the second is flipped, and a chain may share a drain with a chain of another branch on the same drain net. A lone chain stands at a row end with its drain beside the dummy. Each row may have its own width, and each gate its own length.

The bank adds a dummy at both ends of every row with the length of its neighbour, its gate on the off rail and its outer strip on the ring's net. A dummy whose inner strip is a signal net is a device of the schematic, and one with all its terminals on the rail is dropped by LVS. Strips on the ring's net run down on metal1 to the tap row or ring below, and dummy gates on the ring's net run up to the next one. Every other strip net has a metal2 track below its row and every other gate net one above, and each net leaves on one metal3 strap beside the ring, gates on the left and strips on the right unless the block asks otherwise. Banks that a block stacks in one column take the same strap order for the nets they share, so their straps meet in the same columns. A pfet bank in a well of its own, such as a pair whose well is its source, takes that net as the ring's net and ``vdd`` as the dummies' gate.

Transmission gate
-----------------

A switch is a CMOS transmission gate. The NMOS and the PMOS each have an even number of fingers with ``a`` on the end strips and ``b`` on the inner ones. Beside each device lies a dummy of half as many fingers of the same W and L, so its width is exactly half the switch's, with every strip on ``b``. The NMOS dummy takes ``off`` and the PMOS dummy takes ``on``, so each dummy is clocked in antiphase to its device and takes up the channel charge that the device releases towards ``b``. A cell is named ``tgate_wWlLxN`` for fingers of width W and length L, N fingers per device and N/2 per dummy, with ``p`` for the decimal point.

The NMOS rows sit over a p-tap strip and the PMOS rows under an n-tap strip in their n-well. The cell has no ring, since a block puts its own taps around its switches, but these two strips let the cell pass LVS alone. Gate heads face the two gate tracks between the rows, and neighbouring heads of one device join in poly, li and metal1. The PMOS dummy stands further right than the NMOS dummy, because both dummy gates cross the gate tracks to reach the other device's gate net. The source and drain tracks of both devices join on two metal3 straps, ``a`` on the left and ``b`` on the right.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Connects
   * - ``a``
     - metal3
     - the driving side of the switch
   * - ``b``
     - metal3
     - the dummy side: the summing node for a summing-node switch, the capacitor plate for a driven-node switch
   * - ``on``
     - metal2
     - NMOS gates and PMOS dummy gates; high closes the switch
   * - ``off``
     - metal2
     - PMOS gates and NMOS dummy gates; the complement of ``on``
   * - ``vdd``
     - metal1
     - n-tap and PMOS bodies
   * - ``vss``
     - metal1
     - p-tap and NMOS bodies

The on-resistance of a transmission gate peaks inside the range of 0.8 V to 1.1 V, where neither device has much overdrive, so the driven-node switch is sized for its peak at ss_m40 rather than for the ends of the range. Two fingers of 10 um of ``nfet_01v8`` and ``pfet_01v8`` hold that peak under the 10 kOhm target. Low-threshold devices are not used. The kit has no ``pfet_01v8_lvt`` model at L = 0.15 um, and the standard devices meet the target at a width whose gate capacitance is small beside the 1.5 pF that the switch drives.

The summing-node switch conducts through its NMOS at ``vcmi`` = 0.3 V, where the PMOS is off. At the kit's minimum finger width of 0.42 um and L = 0.3 um its on-resistance is about a quarter of the driven-node target at both corners below. It is therefore kept at the smallest size, which also keeps its charge injection and its leakage at 125 C into the summing node smallest. The PMOS has the same size, so the dummies stay one finger each.

The figures below come from ``signoff sim signoff/thetra.toml tgate_ron --corner ss_m40`` and ``--corner tt_27`` on the extracted netlists. The two switch cells are extracted with wiring resistance. Against the same runs with ``--schematic``, it adds 25 to 55 Ohm to the driven-node switch and about 0.35 kOhm to the summing-node switch. The bench ``benches/tgate_ron.sp`` holds ``a`` at each level, drives 100 nA into ``b`` and divides the voltage across the switch by it.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_m40 (kOhm)
     - tt_27 (kOhm)
   * - driven-node switch at 0.8 V, ``ron_0v80_kohm``
     - 0.27
     - 0.19
   * - driven-node switch at 0.95 V, ``ron_0v95_kohm``
     - 2.88
     - 0.59
   * - driven-node switch at 1.1 V, ``ron_1v10_kohm``
     - 3.20
     - 0.73
   * - driven-node switch, peak from 0.8 V to 1.1 V, ``ron_max_kohm``
     - 8.58 at 1.02 V
     - 0.86 at 1.03 V
   * - summing-node switch at 0.3 V, ``ron_summing_0v30_kohm``
     - 2.48
     - 2.68

``signoff sim signoff/thetra.toml tgate_ron`` at all 15 corners gives the highest peak at ss_m40, then 5.17 kOhm at sf_m40 and 3.38 kOhm at tt_m40, and at most 4.14 kOhm for the summing-node switch, at ss_125.

``make test`` runs the bench on the schematic at ss_m40 and checks its 0.95 V figure against two other routes, each within 5 %. One is the slope of the current over 2 mV across the switch, the other is 1/(gds_n + gds_p) from the operating point at zero drain-source voltage. It also checks the peak against the 10 kOhm target. The bench runs only under ``signoff sim``, since no row of the specification uses it.

Switch driver
-------------

Each switch group of the converter core has a local driver, two inverters beside its switches. The first inverter makes ``off`` from the group's control pin ``in``, the second makes ``on`` from ``off``, so a bench's digital source sees only an inverter input and both gate polarities of every switch come from the core itself. A cell is named ``driver_nWNpWPlL`` for an NMOS of width WN, a PMOS of width WP and both of length L, with ``p`` for the decimal point.

.. figure:: figures/driver_n1p2l0p3.png

   The driver ``driver_n1p2l0p3``, 2.985 x 5.26 um, as ``doc/figures/render.py`` draws it from ``build/gds/driver_n1p2l0p3.gds``.

Each inverter is one NMOS finger over the p-tap strip and one PMOS finger under the n-tap strip in its n-well, on one poly gate. The PMOS row stands where the gate heads of both devices fall on one poly contact between the rows, so the rows are as close as that contact allows and leave no channel for tracks between them. The rail strips run straight to their tap strips on metal1. An output strip cannot leave on metal1 past the gate head beside it, so each output joins its NMOS and PMOS strips on a metal1 bar beyond the head, and the bar of ``off`` runs on to the head of the second gate. The second inverter stands at the diffusion spacing from the first, or further where the bar of ``off`` needs more to keep the metal1 spacing to the second inverter's rail strips.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Edge
     - Connects
   * - ``in``
     - metal2
     - left, at the height of the gate contacts
     - the gate of the first inverter
   * - ``off``
     - metal2
     - right, at the middle of the NMOS row
     - the first inverter's output, driving the second inverter, the PMOS switch gates and the NMOS dummy gates
   * - ``on``
     - metal2
     - right, at the middle of the PMOS row
     - the second inverter's output, driving the NMOS switch gates and the PMOS dummy gates
   * - ``vdd``
     - metal1
     - top
     - n-tap, PMOS sources and bodies
   * - ``vss``
     - metal1
     - bottom
     - p-tap, NMOS sources and bodies

The signal ports lie at three different heights, and nothing but the n-well reaches the left and right edges of the box, so drivers can abut side by side, mirrored or not, and meet only in their wells. ``driver_n1p2l0p3`` takes 15.70 um\ :sup:`2` (``driver_n1p2l0p3.area_um2`` of ``signoff run signoff/thetra.toml --only drc,lvs,pex`` at the commit that brought it in). Its pex netlist, extracted with wire resistance, holds 4.44 fF of wiring, 0.59 fF of it on ``in``, 1.82 fF on ``off`` and 0.99 fF on ``on``.

The driver's devices are 0.3 um long. A first cell of 0.15 um devices, ``driver_n1p2l0p15``, leaked 271 nA from ``vdd`` at ff_125 with its input low, which over the core's 26 drivers made 7 uA of the core's supply current at that corner. The same cell at 0.3 um leaks 0.03 nA there, and its edges into the core's switch gates stay within a few nanoseconds, against 50 ns between the early and the late openings.

MiM array
---------

``mimarray_w11_5x8`` holds the converter's four capacitors of both sides in one common-centroid array. The unit is Cu = 0.25 pF, a ``sky130_fd_pr__cap_mim_m3_1`` of w = l = 11 um, so C1, C2 and C4 are 6 units (1.5 pF) and C3 is 2 units (0.5 pF) on each side. Every top plate, the capm reached from metal4, is a port of its own, and so is every bottom plate, the metal3 under it. The 30 dummy units of the outer ring have both plates on ``vss``.

Assignment
~~~~~~~~~~

The layout and the neighbour report read one assignment table, ``layout/mimarray_w11_5x8.txt``. It holds one line per row of units, top row first, and one net name per unit, with the ring written out as ``dummy``.

===  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Row  1      2      3      4      5      6      7      8      9      10
===  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
1    dummy  dummy  dummy  dummy  dummy  dummy  dummy  dummy  dummy  dummy
2    dummy  c1p    c3p    c2p    c4p    c4n    c2n    c3n    c1n    dummy
3    dummy  c1n    c2p    c4p    c1n    c1p    c4n    c2n    c1p    dummy
4    dummy  c2n    c4n    c2n    c4n    c4p    c2p    c4p    c2p    dummy
5    dummy  c1p    c2p    c4p    c1p    c1n    c4n    c2n    c1n    dummy
6    dummy  c1n    c3n    c2n    c4n    c4p    c2p    c3p    c1p    dummy
7    dummy  dummy  dummy  dummy  dummy  dummy  dummy  dummy  dummy  dummy
===  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

The unit centroid of every capacitor lies at the array centre, in row 4 between columns 5 and 6. The n side is the mirror image of the p side about the vertical centre line, so both sides of a capacitor see the same neighbours and the same wiring. On each side, C3's two units lie diagonally opposite each other about the centre, in the top and bottom inner rows. Placing the n side as the image of the p side under a half turn is not possible, because C3's two units would then have to belong to both sides.

``thetra::mimtable::load FILE`` reads a table in Magic or in plain ``tclsh``. It refuses a file that cannot be read, rows of unequal length, a name other than ``c1p`` to ``c4n`` and ``dummy``, a capacitor on the ring or a dummy inside it, and a side of a capacitor that does not hold its number of units. ``thetra::mimtable::centroids`` returns each capacitor's centroid offset from the centre in pitches, ``worst`` picks the one furthest off, and ``centred`` stops with that capacitor and its offset. ``mimarray`` refuses a table that fails any of these.

Routing
~~~~~~~

All units sit at one pitch in each direction, 17.1 um across and 14.05 um down for this table, so the centroids in the table are the centroids on silicon. The pitches follow from the most tracks that any channel of the table needs. A unit in the left half takes its top plate to the vertical channel on its left, a unit in the right half to the channel on its right, and the central channel stays empty. The top plate leaves the unit on a metal4 tab and drops by via3 onto a metal3 track that rises to a metal4 bus above the array. Each bottom plate drops a metal3 tab into the channel below the unit and lands by via2 on a metal2 track, which runs out to a metal3 bus beside the array on the unit's side. A metal2 bus below the array joins the left and right buses of a net. No wire crosses a unit, C4's included.

Metal3 tracks keep the 1.34 um of capm.11 from every capm, which sets the width of the vertical channels. Two metal3 shields on ``vss`` flank the tracks of every used vertical channel and tie to the dummy ring at both ends, so the top tracks, which pass the bottom plates of other capacitors, couple to ground instead. They cost two track pitches, 1.24 um, of the pitch across.

Each dummy shorts its top plate to its bottom plate by a via3 on its outer side, and metal4 joins the dummies around the ring. The routing is the mirror image of itself with p and n exchanged, except for the order of the buses above and below the array.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Edge
     - Connects
   * - ``c1p_top`` to ``c4p_top``
     - metal4
     - left, above the array
     - the top plates of the p side
   * - ``c1n_top`` to ``c4n_top``
     - metal4
     - right, above the array
     - the top plates of the n side
   * - ``c1p_bottom`` to ``c4p_bottom``
     - metal3
     - bottom, left of the array
     - the bottom plates of the p side
   * - ``c1n_bottom`` to ``c4n_bottom``
     - metal3
     - bottom, right of the array
     - the bottom plates of the n side
   * - ``vss``
     - metal4
     - bottom, at the centre
     - both plates of the dummies

The cell is 177.1 x 106.0 um, 18,771 um\ :sup:`2` as ``signoff run signoff/thetra.toml --only drc,lvs,pex`` reports it.

Extracted wiring
~~~~~~~~~~~~~~~~

The capacitances below are the sums of the wiring capacitors in the pex netlist of the same run, whose total is 1584 fF. Magic reports between each unit's metal4 patch and its own metal3 plate about 10.7 fF besides the device, because its extraction does not let the capm, which is on the top plate's net, shield metal4 from metal3. That adds about 4 % to every unit alike and leaves the ratios of the capacitors as they are.

.. list-table::
   :header-rows: 1

   * - Coupling (fF)
     - C1p
     - C1n
     - C2p
     - C2n
     - C3p
     - C3n
     - C4p
     - C4n
   * - top to own bottom, besides the devices
     - 63.93
     - 63.93
     - 63.96
     - 63.96
     - 21.28
     - 21.28
     - 64.00
     - 64.00
   * - top to other bottoms
     - 1.52
     - 1.52
     - 1.28
     - 1.28
     - 0.57
     - 0.57
     - 0.85
     - 0.85
   * - bottom to other tops
     - 1.04
     - 1.04
     - 1.15
     - 1.15
     - 0.31
     - 0.31
     - 1.73
     - 1.73
   * - top to other tops
     - 57.14
     - 72.00
     - 64.78
     - 64.31
     - 39.50
     - 38.84
     - 57.60
     - 46.37
   * - top to ``vss`` and substrate
     - 25.15
     - 18.39
     - 21.24
     - 21.37
     - 14.47
     - 14.57
     - 24.91
     - 28.78
   * - bottom to other bottoms
     - 65.81
     - 85.05
     - 110.04
     - 110.30
     - 72.24
     - 72.50
     - 106.65
     - 86.80
   * - bottom to ``vss`` and substrate
     - 47.12
     - 39.08
     - 34.98
     - 34.83
     - 12.55
     - 12.46
     - 43.38
     - 49.78

The couplings between a top plate and other bottom plates are the same on both sides to the last digit, since they arise inside the mirrored array. The differences between p and n in the other rows come from the bus levels above and below the array, where ``c1p`` runs nearest the array and ``c4n`` outermost.

Neighbours of C4
~~~~~~~~~~~~~~~~

``tclsh checks/neighbours.tcl TABLE`` prints, for every C4 unit, its row and column in the table and the nets of its four neighbours, with the ring's dummy beside a unit at the edge of the inner array. It ends each side with the number of edges C4 shares with each net. It stops with the reader's message on a table that the reader refuses. On ``layout/mimarray_w11_5x8.txt`` it counts these shared edges.

.. list-table::
   :header-rows: 1

   * - Side
     - Same capacitor, other side
     - C2, same side
     - C2, other side
     - C1, same side
     - C1, other side
     - dummy
   * - C4p
     - 3
     - 8
     - 5
     - 2
     - 4
     - 2
   * - C4n
     - 3
     - 8
     - 5
     - 2
     - 4
     - 2

PNP array
---------

``pnparray`` places nine units at one pitch, set by the n-well spacing between their base wells. A p-tap strip runs in the middle of every gap and around the array, so each unit sits in a closed collector ring of its own, at the same distance on all four sides.

The collector current of a substrate PNP leaves through the p-substrate to the nearest taps. A unit whose ring is open on one side sends part of its current to the ring of its neighbour, through a longer path in the substrate and past the neighbour's base well, so its collector resistance and its share of substrate current under the next unit differ from those of the other units. The layout check therefore requires every unit to have its own closed ring, not only the array to lie inside one. The roles come from one list, read row by row from the lower left, which the procedure holds as its default.

.. list-table::
   :header-rows: 1

   * - Row
     - Left
     - Middle
     - Right
   * - top
     - QA
     - QB
     - QA
   * - middle
     - QB
     - dummy
     - QB
   * - bottom
     - QA
     - QB
     - QA

Every unit has the same four metal2 tracks across it: a base track over the top and the bottom strip of its n-tap ring, the ``ea`` track above the emitter's centre and the ``eb`` track below it. Each emitter takes three vias to the track of its own net, and each ring three vias to each base track, so QA and QB units differ only in which of the two emitter tracks their vias reach. The ``ea`` tracks join on a metal3 strap left of the array and the ``eb`` tracks on one to the right, each with a base strap outside it. The dummy's emitter is joined to its ring on metal1, so it sits at the base potential and carries no current.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Connects
   * - ``ea``
     - metal3
     - the emitters of the four QA units
   * - ``eb``
     - metal3
     - the emitters of the four QB units
   * - ``base``
     - metal3
     - the n-well bases of all nine units and the dummy's emitter
   * - ``vss``
     - metal1
     - the p-tap collector grid

The sensor ties ``base`` and ``vss`` to ground. The wiring capacitances of ``pnparray_w3p4_3x3`` in the pex netlist of ``signoff run signoff/thetra.toml --only drc,lvs,pex`` are 13.03 fF from ``ea`` to ``base`` and 12.98 fF from ``eb`` to ``base``.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Ports
   * - ``diffpair_p_w5l1x8``
     - the OTA's PMOS input pair, 8 fingers of 5/1 per device, in its own n-well tied to the common source by the n-tap ring
     - ``da db ga gb s vdd``
   * - ``diffpair_n_w5l1x8``
     - an NMOS pair of the same structure in a p-tap ring on ``vss``, the comparator's signal and reference pairs
     - ``da db ga gb s vss``
   * - ``pnparray_w3p4_3x3``
     - the sensor's 3 x 3 array of ``pnp_05v5_W3p40L3p40`` units, four QA, four QB and a dummy with its emitter on the base
     - ``ea eb base vss``
   * - ``ptapring_n_w5l1x2``
     - an ``nfet_01v8`` of two 5/1 fingers inside a p-tap ring on ``vss``
     - ``d g s vss``
   * - ``dnwring_n_w5l1x2``
     - the same device in an isolated p-well with its own p-tap ring, inside a deep n-well ring
     - ``d g s vpw vdnw``
   * - ``mirror_n_w1l4c2_1x4x4``
     - the OTA's NMOS folding sinks with their cascodes and a reference branch, ratio 1:4:4 in a three by three grid, units of two 1/4 mirror and two 1/2 cascode fingers, six end dummies
     - ``dref da db xref xa xb cref ca cb g vss``
   * - ``tgate_w10l0p15x2``
     - the driven-node switch, two fingers of 10/0.15 per device, dummies of one finger
     - ``a b on off vdd vss``
   * - ``tgate_w0p42l0p3x2``
     - the summing-node switch, two fingers of 0.42/0.3 per device, dummies of one finger
     - ``a b on off vdd vss``
   * - ``driver_n1p2l0p3``
     - the local switch driver, two inverters of an NMOS of 1/0.3 and a PMOS of 2/0.3
     - ``in on off vdd vss``
   * - ``bank_n_w5l20u4_1x2x2``
     - stacked nfet chains of a 4 um finger over a 20 um finger on one gate, a reference chain and two branches of two chains, as in the OTA's sinks
     - ``dref da db xref xa xb g vss``
   * - ``bank_p_w5l4_1x4x4``
     - a pfet mirror of 5/4 um fingers on one gate, a reference finger and two branches of four, as in the OTA's upper sources
     - ``dref da db g vdd``
   * - ``mimarray_w11_5x8``
     - the converter's capacitors C1 to C4 of both sides, 40 MiM units of 11.0 x 11.0 um in 5 rows of 8 inside a ring of 30 dummy units
     - ``c1p_top c1p_bottom`` to ``c4n_top c4n_bottom``, ``vss``

Model helpers
-------------

Capacitor values
~~~~~~~~~~~~~~~~

``model/capacitors.tcl`` reads the capacitors of an extracted netlist for the behavioural loop. It is plain Tcl and runs in ``tclsh``.

.. code-block:: tcl

   source model/capacitors.tcl
   set values [capacitors::values $netlist {C1p {sump c1p_bottom} C1n {sumn c1n_bottom}} \
       -header $header -folder $folder]

Each capacitor is named with its top net and its bottom net. The result is a dict from each name to its capacitance in farads. ``capacitors::measure`` takes the same arguments and returns, for each name, a dict of ``value``, ``mim`` (the MiM devices), ``wiring`` (the extracted capacitors) and ``units`` (the MiM devices, each counted ``m`` times).

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``-header FILE``
     - ``$SIGNOFF_HEADER``
     - the model header of the run, which sets the corner
   * - ``-folder DIR``
     - ``$SIGNOFF_DIR/capacitors``
     - where the ngspice deck and its log are written
   * - ``-cell NAME``
     - the only subcircuit
     - the subcircuit to read when the netlist holds more than one

The netlist is flat, as ``signoff extract`` and Magic's ``ext2spice`` write it, with or without a ``.subckt`` around it. A capacitor's value is the sum of its ``sky130_fd_pr__cap_mim_m3_1`` devices from the top net to the bottom net, and of the extracted capacitors between the two nets in either order. Only ``m`` multiplies a device, as in simulation, and an ``mf`` that differs from ``m`` is refused. Net names are compared without regard to case.

The MiM values come from the kit's model through the header, not from a formula in the reader. One ngspice run, on one thread, instantiates each distinct width and length once and prints the capacitance of the model's inner capacitor ``c1``. With mismatch switched on in the header, each size takes one draw.

The reader stops with an error, and never returns a value, when the netlist is missing or empty, when a line, a value or a parameter cannot be read, when a listed capacitor has no MiM device from its top net to its bottom net, when a device has its plates reversed, when another capacitor device or a negative extracted capacitance sits between the two nets, when the netlist instantiates its own subcircuits, and when the header is missing, ngspice is not on the ``PATH``, ngspice fails or it prints no value for a size.

From the command line, the reader prints each capacitor with its parts.

.. code-block:: sh

   tclsh model/capacitors.tcl ?-header FILE? ?-folder DIR? ?-cell NAME? NETLIST NAME TOP BOTTOM ?NAME TOP BOTTOM ...?

Unit value
~~~~~~~~~~

Case ``mim-area`` of ``tests/capacitors.test`` draws one 11.0 x 11.0 um unit, with metal3 around the MiM layer by the kit's margin and one MiM contact region under metal4, checks it clean in Magic's full rules, extracts it with ``ext2spice`` and reads it with the kit's model library at tt. The case passes when the value read is within 5 % of 2 fF/um² x (w + 0.15 um)(l + 0.15 um) = 248.6 fF. The case leaves the netlist in ``build/mimunit.spice``, and the figures below were read from it after ``make test`` with

.. code-block:: sh

   printf '.lib %s/sky130A/libs.tech/ngspice/sky130.lib.spice tt\n' $PDK_ROOT > build/library_tt.spice
   tclsh model/capacitors.tcl -header build/library_tt.spice -folder build/capacitors build/mimunit.spice Cu top bottom

and the same with the library sections ``hh`` and ``ll``. The kit's ``ss`` and ``ff`` sections keep typical capacitors, so the capacitor corners of the library are ``hh`` and ``ll``. The headers that ``signoff sim`` writes take the kit's continuous models instead, whose MiM model has no perimeter term. The last three rows were read with the headers that ``signoff sim`` wrote at tt_27, ss_27 and ff_27 for a probe bench in a configuration outside the project, since the project has no bench yet. These corners carry typical, high and low capacitors.

.. list-table::
   :header-rows: 1

   * - Header
     - MiM (fF)
     - Wiring (fF)
     - Total (fF)
     - Total against 248.6 fF
   * - kit library, ``tt``
     - 249.24
     - 10.57
     - 259.81
     - +4.5 %
   * - kit library, ``hh``
     - 281.80
     - 10.57
     - 292.37
     - +17.6 %
   * - kit library, ``ll``
     - 217.26
     - 10.57
     - 227.83
     - -8.4 %
   * - ``signoff sim``, tt_27
     - 248.65
     - 10.57
     - 259.21
     - +4.3 %
   * - ``signoff sim``, ss_27
     - 281.98
     - 10.57
     - 292.55
     - +17.7 %
   * - ``signoff sim``, ff_27
     - 217.54
     - 10.57
     - 228.11
     - -8.3 %

The wiring term is the capacitance that Magic's extraction adds between the metal4 and the metal3 of the two plates, beside the MiM device. It does not change with the corner, and it takes 4.2 % of the 5 % that the case allows at tt.

Layout check
------------

``make check-layout`` runs ``checks/matching.tcl`` in Magic on every built primitive and on every part that a block's layout places, and prints one line for each, ending in ``pass`` or ``fail`` with what was found. It exits non-zero when a primitive fails, when a layout is missing or cannot be read, when a cell's name begins with no known primitive, and when the check does not finish.

The check reads each layout in two ways. It parses the ``.mag`` file into the rectangles of every layer, refusing any line it cannot read, and it extracts the cell with Magic for its devices, each with its type, lower left corner, size and terminal nets. It takes the kind of primitive from the first word of the cell's name, which every primitive cell carries, and nothing from the procedures that drew the cell.

.. list-table::
   :header-rows: 1

   * - Primitive
     - What must hold
   * - ``diffpair``, ``mirror``, ``bank``
     - Gates of one height that share a diffusion form a row. Each row has at least three gates, and both end gates have the W and L of the gate beside them and their gate on ``vdd`` or ``vss``. Every transistor lies inside a closed ring of the tap type of its body.
   * - ``ptapring``, ``dnwring``
     - Every transistor lies inside a closed p-tap ring, or n-tap ring for ``dnwring``.
   * - ``tgate``
     - A transistor whose two diffusion terminals share a net is a dummy. For each device type the dummies are half as wide as the switch, and their gate is the other type's switch gate.
   * - ``mimarray``
     - Every place of the array's grid holds a unit, and every unit on the edge of the grid has both plates on ``vss``. Every other capacitor, named by its top and bottom nets, has the centroid of its units within 2.5 nm of the centre of the grid.
   * - ``pnparray``
     - Every place of the array's grid holds a unit. A unit whose emitter is on its base is a dummy. Every other emitter net has the centroid of its units within 2.5 nm of the centre of the grid, and every unit lies inside a closed p-tap ring that holds no other unit.

A ring is found from the tap rectangles alone. They and the bounds of the layout cut the plane into cells, and a flood through the cells that no tap covers joins the places that no tap separates. A device that the flood from the border reaches lies outside any closed ring, so a gap of one 5 nm grid step is found. In a PNP array, two units that one flood joins share a ring, and the check names both.

The grid of an array is found from its units, not from the procedure that drew them. Each unit is placed by the lower left corner that extraction gives it, which lies at the same place in every unit. Along each axis the grid runs from the least to the greatest position at the least step between neighbouring positions. A unit off that grid fails, and so does a place without a unit, named as a gap in the dummy ring when it lies on the edge. Centroids are measured from the centre of the grid, so a missing unit cannot move the centre that it is judged against. Two dummy units deleted at places that are point-symmetric about the centre leave the centroid of the remaining units where it was, and are found only as gaps.

Two faults of ``signoff/thetra.toml`` plant what only this check can see, since neither changes the extracted R and C of the cell.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted by
     - The check prints
   * - ``ring_deleted``
     - ``tests/faults/delete_ring.tcl``, a build step that deletes the p-tap of the built ``diffpair_n_w5l1x8``
     - ``lie outside any closed p-tap ring``
   * - ``dummy_swapped``
     - ``tests/faults/dummy_swapped.patch`` on ``lib/diffpair.tcl``, which makes the left end dummy of the first half row an active finger
     - ``left end gate is on ga, not on a rail``

``tests/matching.test`` writes small layouts into ``tests/cases/`` and runs the check on them. A ring with a gap one grid step wide, a dummy 5 nm shorter than the fingers, a dummy with its gate on a signal net, a capacitor unit moved one pitch, a capacitor on the edge of an array, two dummy units missing at point-symmetric places, one missing dummy unit, a missing capacitor unit, a dummy wider than half its switch, an unknown cell, a missing and a garbled layout each fail, and their correct counterparts pass. The test also builds ``pnparray_w3p4_3x3`` with the library, which passes, and writes a copy of it with a 0.3 um gap cut across the collector strip between the centre unit and the unit above it, in every tap layer, which fails and names both units.
