CMFB
====

Circuit
-------

``cmfb`` is the switched-capacitor common-mode feedback of the OTA. On each side a capacitor Cc joins the output to ``cmc``, and a capacitor Cs is charged between ``vcm`` and ``ibias`` in phase 1 and placed between the output and ``cmc`` in phase 2. Each capacitor is one MiM unit of 11 x 11 um, 0.25 pF, as in the converter's array. The switches on the bottom plates, which the outputs and ``vcm`` drive, are the driven-node switch ``tgate_w10l0p15x2``. The switches on the top plates, towards ``cmc`` and ``ibias``, are the summing-node switch ``tgate_w0p42l0p3x2``, whose small size keeps the charge it injects small. Every switch has its half-size dummy on the capacitor's side.

.. list-table::
   :header-rows: 1

   * - Device
     - Cell
     - Joins
     - Closed in
   * - ``XCCP``, ``XCCN``
     - ``sky130_fd_pr__cap_mim_m3_1``, 11 x 11 um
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

``layout/cmfb.tcl`` builds the cell from the library. The switches are parts, instances of the signed-off primitive cells, and the capacitors are drawn by ``thetra::mimplates``, which gives each unit a metal4 pin on its top plate and a metal3 pin at the end of a tab below it. Side n is the mirror image of side p about the vertical axis.

.. figure:: figures/cmfb.png

   The CMFB, 59.22 x 59.21 um, as ``doc/figures/render.py`` draws it from ``build/gds/cmfb.gds``.

.. list-table::
   :header-rows: 1

   * - Part
     - Placed
   * - ``tgate_w10l0p15x2``
     - four times in the bottom row, ``XS2P`` and ``XS1N`` mirrored
   * - ``tgate_w0p42l0p3x2``
     - four times in the top row, ``XT2P`` and ``XT1N`` mirrored

The four capacitors form one row, Cc next to the axis and Cs outside it, with the kit's capm spacing to unrelated metal3 between neighbouring units. Every bottom plate faces the row of driven-node switches below, and every top plate the row of summing-node switches above, so no wire of a top plate comes near an output. The phase 2 switches of each side stand under and over its Cc, the phase 1 switches under and over its Cs. Both plates of Cc leave in the column of the ``a`` strap of its phase 2 switches, and both plates of Cs in the column of the ``b`` strap of its phase 1 switches, so each plate meets one of its switches on a single metal4 riser.

The channel between the bottom switches and the capacitors holds the trunk of ``csp_bottom`` and ``csn_bottom``, and the channel between the capacitors and the top switches those of ``csp_top``, ``csn_top`` and ``cmc``. These trunks keep the capm spacing of 1.34 um from every unit. The trunk of ``cmc`` is 4 um long across the axis, between the phase 2 switches of the top row. Each output leaves its Cc on a riser that runs down over the a strap of its phase 2 switch to a short trunk under the bottom row.

The four clock nets have one trunk above the top row and one below the bottom row. The two trunks of a net join on a riser at each side beyond the capacitors, so no clock wire runs between the capacitors. ``vcm`` and ``ibias`` have one trunk each across the cell, under the bottom row and above the top row. The tap strips of each row join on metal1 along the row, and columns at each side beyond the clock risers join the two rows, ``vss`` on metal1 outside and ``vdd`` on metal2 inside, so neither crosses the other's strips on its own layer.

The cell takes 3506.4 um\ :sup:`2` (``cmfb.area_um2`` of ``signoff run signoff/thetra.toml --only drc,lvs,pex``). Its width is set by the capacitor row, and its height mostly by the 27 um of the driven-node switches. The wiring capacitances below come from its pex netlist, ``build/signoff/thetra/netlists/cmfb.spice``, extracted with capacitances only, and include the capacitances inside the parts. Every figure equals that of its mirror partner. The coupling of a top plate to its own bottom plate, about 10.7 fF beside the MiM device, is the one that Magic reports between the metal4 patch and the metal3 plate of every unit, as in the MiM array. Of the 11.12 fF from an output to its Cs bottom plate and the 10.00 fF from ``vcm`` to it, 9.88 fF lie inside the driven-node switch between its ``a`` and ``b``.

.. list-table::
   :header-rows: 1

   * - Net
     - To ``vss`` (fF)
     - Largest couplings (fF)
     - Total (fF)
   * - ``outp``, ``outn``
     - 4.65
     - own Cs bottom plate 11.12, ``cmc`` 10.75, each other 2.31
     - 32.40 each
   * - ``cmc``
     - 3.50
     - ``outp`` and ``outn`` 10.75 each, ``csp_top`` and ``csn_top`` 1.64 each
     - 29.72
   * - ``csp_top``, ``csn_top``
     - 3.07
     - own bottom plate 10.69, ``cmc`` 1.64, ``ph1_on`` 1.17, ``ibias`` 1.07
     - 19.72 each
   * - ``csp_bottom``, ``csn_bottom``
     - 8.92
     - own output 11.12, own top plate 10.69, ``vcm`` 10.00
     - 48.42 each

``make check-layout`` checks both switch cells as parts of the CMFB, with their half-size dummies.
