CMFB
====

Circuit
-------

``cmfb`` is the switched-capacitor common-mode feedback of the OTA. On each side a capacitor Cc joins the output to ``cmc``, and a capacitor Cs is charged between ``vcm`` and ``ibias`` in phase 1 and placed between the output and ``cmc`` in phase 2. The capacitors are built of the MiM unit of the converter's array, 11 x 11 um and 0.25 pF. Cc is three units in parallel and Cs one unit, the sizes that the hand analysis in ``design/cmfb.tcl`` chooses to keep the output common mode within 5 mV of ``vcm`` at the end of each phase. The switches on the bottom plates, which the outputs and ``vcm`` drive, are the driven-node switch ``tgate_w10l0p15x2``. The switches on the top plates, towards ``cmc`` and ``ibias``, are the summing-node switch ``tgate_w0p42l0p3x2``, whose small size keeps the charge it injects small. Every switch has its half-size dummy on the capacitor's side.

.. list-table::
   :header-rows: 1

   * - Device
     - Cell
     - Joins
     - Closed in
   * - ``XCCP``, ``XCCN``
     - ``sky130_fd_pr__cap_mim_m3_1``, 11 x 11 um, m = 3
     - top plate ``cmc``, bottom plate ``outp`` or ``outn``
     -
   * - ``XCSP``, ``XCSN``
     - ``sky130_fd_pr__cap_mim_m3_1``, 11 x 11 um
     - top plate ``csp_top`` or ``csn_top``, bottom plate ``csp_bottom`` or ``csn_bottom``
     -
   * - ``XS1P``, ``XS1N``
     - ``tgate_w10l0p15x2``
     - ``vcm`` to the bottom plate of Cs
     - phase 1
   * - ``XT1P``, ``XT1N``
     - ``tgate_w0p42l0p3x2``
     - ``ibias`` to the top plate of Cs
     - phase 1
   * - ``XS2P``, ``XS2N``
     - ``tgate_w10l0p15x2``
     - the output to the bottom plate of Cs
     - phase 2
   * - ``XT2P``, ``XT2N``
     - ``tgate_w0p42l0p3x2``
     - ``cmc`` to the top plate of Cs
     - phase 2

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
     - Connects
   * - ``outp``, ``outn``
     - metal3
     - bottom, beside the axis on its own side
     - the OTA's outputs, the bottom plates of Cc and the phase 2 switches of Cs
   * - ``vcm``
     - metal3
     - bottom, on the axis
     - the output common-mode reference
   * - ``ph1_on``, ``ph1_off``, ``ph2_on``, ``ph2_off``
     - metal3
     - bottom, on the axis
     - the gates of the switches of each phase, ``on`` high and ``off`` low to close them, as a driver gives them
   * - ``cmc``
     - metal3
     - above the capacitors, on the axis
     - the OTA's common-mode control input and the top plates of Cc
   * - ``ibias``
     - metal3
     - top, on the axis
     - the OTA's ``ibias`` pin, the reference for ``cmc``
   * - ``vdd``
     - metal1
     - top, on the axis
     - the n-tap strips and n-wells of all switches
   * - ``vss``
     - metal1
     - bottom, on the axis
     - the p-tap strips of all switches

Layout
------

``layout/cmfb.tcl`` builds the cell from the library. The switches are parts, instances of the signed-off primitive cells. Cs is drawn by ``thetra::mimplates``, and the three units of Cc by ``thetra::mimgroup``, which joins neighbouring units by a metal3 bridge between their bottom plates and a metal4 bridge between their top plates. Side n is the mirror image of side p about the vertical axis.

.. figure:: figures/cmfb.png

   The CMFB, 59.52 x 71.69 um, as ``doc/figures/render.py`` draws it from ``build/gds/cmfb.gds``.

.. list-table::
   :header-rows: 1

   * - Part
     - Placed
   * - ``tgate_w10l0p15x2``
     - four times in the bottom row, ``XS2P`` and ``XS1N`` mirrored
   * - ``tgate_w0p42l0p3x2``
     - four times in the top row, ``XT2P`` and ``XT1N`` mirrored

Capacitors
~~~~~~~~~~

The eight units stand in two rows of four between the two rows of switches, with the capm spacing to unrelated metal3 between neighbouring units, a pitch of 12.48 um in both directions. On each side Cs takes the outer place of the upper row and Cc the other three, an L of units joined by bridges in the middle of their shared edges. The phase 2 switches of each side stand under and over the inner column, the phase 1 switches under and over the outer one.

Cc leaves both plates in the column of the ``a`` strap of its phase 2 switches, the top plate from its upper unit and the bottom plate from its inner lower unit, so each plate meets its switch on a single metal4 riser. Cs leaves its top plate in the column of the ``b`` strap of its phase 1 switches. Its bottom plate leaves on a tab at the outer side, level with the unit's foot, and a riser from the tab runs down beside the outer unit of Cc. Every bottom plate thus reaches the driven-node switches below and every top plate the summing-node switches above, and no wire of a top plate runs beside an output.

Two rows keep the width of the former single row of four units and add one pitch to the height. One row of eight units at the same pitch, with the periphery of the former cell, would be about 109 um wide and take some 6,500 um\ :sup:`2`. In one row either the trunk of ``csp_top`` or that of ``cmc`` would also have to run over the three units of Cc, some 37 um, since Cs would stand three units out from the phase 2 switches. Cs takes the upper row so that its top plate, whose charge sets ``cmc``, stays as short as in the single row, and its bottom plate, which ``vcm`` or the output drives, takes the longer way down. The outer place keeps that riser away from the axis, where the outputs and ``cmc`` run.

Wiring
~~~~~~

The channel between the bottom switches and the capacitors holds the trunks of ``csp_bottom`` and ``csn_bottom``, and the channel between the capacitors and the top switches those of ``csp_top``, ``csn_top`` and ``cmc``. These trunks keep the capm spacing of 1.34 um from every unit. The trunk of ``cmc`` is 4 um long across the axis, between the phase 2 switches of the top row. Each output leaves its Cc on a riser that runs down over the ``a`` strap of its phase 2 switch to a short trunk under the bottom row.

The four clock nets have one trunk above the top row and one below the bottom row. The two trunks of a net join on a riser at each side beyond the capacitors, the first of them one trunk pitch of 0.8 um outside the riser of Cs, so no clock wire runs between the capacitors. ``vcm`` and ``ibias`` have one trunk each across the cell, under the bottom row and above the top row. The tap strips of each row join on metal1 along the row, and columns at each side beyond the clock risers join the two rows, ``vss`` on metal1 outside and ``vdd`` on metal2 inside, so neither crosses the other's strips on its own layer.

Area and parasitics
~~~~~~~~~~~~~~~~~~~

The cell takes 4267.0 um\ :sup:`2`, against 3506.4 um\ :sup:`2` with one unit for each capacitor. Its width is set by the capacitor rows, and its height by the two rows of units and the 27 um of the driven-node switches. The area is ``cmfb.area_um2`` of ``signoff run signoff/thetra.toml --only drc,lvs,pex -j 2`` on commit 0fc427e. The wiring capacitances below come from the pex netlist of that run, ``build/signoff/thetra/netlists/cmfb.spice``, extracted with capacitances only, and include the capacitances inside the parts. Every figure equals that of its mirror partner.

.. list-table::
   :header-rows: 1

   * - Net
     - To ``vss`` (fF)
     - Largest couplings (fF)
     - Total (fF)
   * - ``outp``, ``outn``
     - 9.04
     - ``cmc`` 32.20, own Cs bottom plate 12.47, each other 2.83
     - 60.34 each
   * - ``cmc``
     - 5.10
     - ``outp`` and ``outn`` 32.20 each, ``csp_top`` and ``csn_top`` 2.11 each, ``csp_bottom`` and ``csn_bottom`` 1.21 each
     - 77.56
   * - ``csp_top``, ``csn_top``
     - 2.82
     - own bottom plate 10.66, ``cmc`` 2.11, ``ph1_on`` 1.11, ``ibias`` 1.07
     - 19.80 each
   * - ``csp_bottom``, ``csn_bottom``
     - 9.24
     - own output 12.47, own top plate 10.66, ``vcm`` 10.02
     - 52.51 each

The coupling of a top plate to its own bottom plate beside the MiM device, about 10.7 fF a unit, is the one that Magic reports between the metal4 patch and the metal3 plate of every unit, as in the MiM array. The three units of Cc give 32.20 fF, 0.22 fF more than three times the 10.66 fF of Cs, so the bridges and the units' other neighbours add no more than that. A Cs top plate couples to its own output by 0.31 fF. Of the 12.47 fF from an output to its Cs bottom plate and the 10.02 fF from ``vcm`` to it, 9.88 fF lie inside the driven-node switch between its ``a`` and ``b``. The riser of a Cs bottom plate passes the patch of the Cc unit under it at 0.4 um, the spacing beside wide metal4, and gives about half of the 1.21 fF between ``cmc`` and that plate. With the riser 1 um further out, ``signoff extract`` gave 0.67 fF at 2 um more width, and the riser was left at the tab length of the library.

``make check-layout`` checks both switch cells as parts of the CMFB, with their half-size dummies.
