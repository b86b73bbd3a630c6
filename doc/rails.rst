.. ============================================================================
.. rails.rst    Rails and seams of the synapse DAC row
.. ============================================================================

=====================================
Rails and seams of the synapse DAC row
=====================================

1. Scope
========

The row of the synapse DAC is drawn by abutment, so every block carries its rails at the heights of ``dac_cell`` and every seam between neighbours must pass the kit's rules. This report gives the rail plan, the rails and ports of each block, the repairs at the seams, and the abutment tests of every pair of neighbours that the row holds. The row itself is described in *Drawn row of the synapse DAC*. Unless a section names another run, the figures come from the layouts that ``make`` draws from the committed sizes at 84871c4, from ``tclsh tests/abutment.test`` on that tree, and from ``signoff run signoff/synapse_dac.toml -j 8`` on the same tree.

2. Rail plan
============

``draw::rail_plan`` in ``layout/draw.tcl`` sets the rails from the sizes. The heights follow the unit array and the switches of ``dac_cell``, since its VBS line lies under the bars' gate contact and its band of lines lies over the array's top tap. Every generator reads the plan, and ``draw::rail_lines`` paints it. The rails for the committed sizes are listed in the following table. Every rail is metal 3 and runs from side to side.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 12 48

   * - Rail
     - Net
     - Centre (µm)
     - Width (µm)
     - Carried by
   * - VBS
     - VBS
     - 0.355
     - 0.40
     - ``dac_cell``, ``lsb_cell``, ``bias_local``, and ``dac_cell_end`` short of its right side
   * - VSS
     - VSS
     - 1.055
     - 0.40
     - every block
   * - Low shield
     - VSS
     - 28.590
     - 0.34
     - every block
   * - OUTP
     - OUTP
     - 29.260
     - 0.40
     - every block
   * - VBC
     - VBC
     - 29.930
     - 0.34
     - ``dac_cell``, ``lsb_cell``, ``bias_local``, and ``dac_cell_end`` short of its right side
   * - OUTN
     - OUTN
     - 30.600
     - 0.40
     - every block
   * - High shield
     - VSS
     - 31.270
     - 0.34
     - every block
   * - VDDA
     - VDDA
     - 32.990
     - 0.40
     - every block
   * - VDDD
     - VDDD
     - 35.110
     - 0.40
     - every block
   * - CLK
     - CLK
     - 38.635
     - 0.40
     - every block

VBS and VBC are the lines of one group. The global array and the loads stand between groups 1 and 2, so they do not carry them. The rail plan also sets the block height of 39.04 µm, that of ``dac_cell``. The taller blocks keep their own heights, and their rails meet those of their neighbours at the bottom.

Besides the rails, some other shapes reach the sides of the cells, so that cells side by side join them. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 24 50

   * - Shape
     - Height (µm)
     - Blocks
   * - CLK track, metal 1
     - 37.385 to 37.645
     - ``dac_cell``, ``dac_cell_end``, ``lsb_cell``
   * - n-well of the latches
     - 33.415 to 36.385
     - ``dac_cell``, ``dac_cell_end``, ``lsb_cell``
   * - High-threshold implant
     - 33.735 to 36.065
     - ``dac_cell``, ``dac_cell_end``, ``lsb_cell``
   * - N+ implant of the fingers
     - 0.675 to 27.715
     - ``dac_cell``, ``dac_cell_end``, ``lsb_cell``, ``bias_local``
   * - P+ implant of the array's top tap
     - 28.380 to 28.800
     - every block but ``bias_global``
   * - P+ implant of the high shield's tap
     - 31.060 to 31.480
     - ``dac_cell``, ``dac_cell_end``, ``lsb_cell``, ``bias_local``
   * - P+ implant of the latch rails
     - 31.995 to 32.415, 37.725 to 38.145
     - ``dac_cell``, ``dac_cell_end``, ``lsb_cell``
   * - N+ implant of the VDDD tap
     - 34.900 to 35.320
     - ``dac_cell``, ``dac_cell_end``, ``lsb_cell``

3. Blocks
=========

3.1 Rails and ports
-------------------

Every rail that a block carries is a pin of that block. A block that only passes a rail through has the rail as a port that reaches no device, in the layout and in the schematic alike. The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 16 40 28

   * - Block
     - Size (µm)
     - Ports
     - Passed through
   * - ``dac_cell``
     - 12.74 × 39.04
     - OUTP OUTN TA TB CLK VBS VBC VDDA VDDD VSS
     - VDDA
   * - ``dac_cell_end``
     - 12.74 × 39.04
     - OUTP OUTN TA TB CLK VBS VBC VDDA VDDD VSS
     - VDDA
   * - ``lsb_cell``
     - 12.74 × 87.82
     - OUTP OUTN LA3 LA2 LA1 LA0 LB3 LB2 LB1 LB0 CLK VBS VBC VDDA VDDD VSS
     - none
   * - ``bias_local``
     - 12.74 × 44.56
     - OUTP OUTN CLK VBS VBC VDDA VDDD VSS
     - OUTP OUTN CLK VDDA VDDD
   * - ``bias_global``
     - 25.48 × 77.35
     - IREF VBS0 to VBS3 VBC0 to VBC3 OUTP OUTN CLK VDDA VDDD VSS
     - OUTP OUTN CLK VDDD
   * - ``load``
     - 12.74 × 39.04
     - OUTP OUTN CLK VDDA VDDD VSS
     - CLK VDDD

The shields are tied to VSS inside every block: in ``dac_cell``, ``lsb_cell`` and ``bias_local`` on the metal 2 spine at the axis, in ``bias_global`` on its VSS column, which now runs on from the mirror's top tap to the high shield, and in ``load`` on its two VSS columns. ``bias_global`` joins its VDDA to the VDDA rail by a via on its VDDA column. The lines of the four groups in ``bias_global`` still stop 0.3 µm short of its sides, for the row to route.

3.2 Group-end cell
------------------

``layout/dac_cell.tcl`` draws ``dac_cell`` and, in the same run, ``dac_cell_end``, whose VBS and VBC lines stop 0.30 µm short of its right side. Nothing else differs, so the netlister writes the same netlist under the other name. The row places ``dac_cell_end`` in the last slot of group 0 and of group 2, slots 15 and 47 of today's order, left of the first cell of the next group. The 0.30 µm gap is the kit's metal 3 spacing.

The plan was a cell whose lines stop 0.15 µm short, placed on both sides of the seam with one copy mirrored. ``dac_cell`` cannot be mirrored against its own kind. With the right sides together the bars' poly contacts stand 0.10 µm apart, against 0.21 µm, and the metal 1 and metal 2 of the VBS vias break their spacing. With the left sides together the end dummy fingers stand 0.26 µm apart, against 0.27 µm. The cases ``mirror-right`` and ``mirror-left`` of ``tests/abutment.test`` show both. One unmirrored cell with the full gap needs neither.

``dac_cell_end`` holds the binding rows of the cell bench, as ``cell_end_*`` rows of the bench ``cell_end``. Both cell benches include ``benches/cell_body.spice`` and differ only in the cell that they place. The half currents, both margins and the gm/Id spread of ``dac_cell_end`` equal those of ``dac_cell`` at every corner to the digits that ``signoff`` writes. The SFDR of the output-impedance rule reads 0.04 to 0.28 dB higher. The two cells differ only in the capacitance of their VBS and VBC lines, and VBC runs between OUTP and OUTN.

4. Seams
========

4.1 Implants
------------

A review that abutted the blocks in KLayout found two implant faults (review case V5). The repairs are described below.

- **Local block.** The tap under the tracking replica stood 1.2 µm above VBC, so its P+ implant overlapped that of ``dac_cell``'s tap under the high shield by 0.28 µm at the seam, under the kit's 0.38 µm width. The tap now lies under the high shield, at the height of ``dac_cell``'s tap, so the two implants meet edge to edge. The replica moved up by 0.14 µm with it, and the block grew from 44.42 to 44.56 µm.
- **Global array.** Its bottom tap started 0.40 µm inside its sides, so its implant ended 0.275 µm from the side and 0.33 µm from the implant of a cell's bottom tap on its right, which starts 0.055 µm inside the cell. The bottom tap now starts 0.45 µm inside, which leaves exactly the kit's 0.38 µm. The review's repair, an implant hint run out to the side, would leave 0.055 µm there, since the cell's bottom tap cannot reach its own left side: on the cell to its left it would come 0.10 µm from the bars' poly contact.

Magic fills implant gaps between subcells when it writes their parent, so a row that Magic writes would not show either fault. The abutment tests place the pairs with KLayout, which adds nothing, so the seams are judged as the blocks are drawn.

4.2 Load
--------

The load had OUTP, OUTN and VDDA at 2.325, 4.215 and 3.27 µm, where they would have met the finger arrays of its neighbours, and no CLK or VDDD. It is now drawn on the row's rails at the height of ``dac_cell``. The two resistors lie one over the other just under the rails that they feed, between a tap under the low shield, whose implant runs out to the sides as ``dac_cell``'s does, and a tap under the VDDA rail. The outer heads reach OUTP and OUTN by 0.60 µm and 1.15 µm of metal 2. The inner heads reach VDDA by a metal 2 plate that passes over the upper tap without a via. Two metal 2 columns at the block's ends take both taps down to the VSS rail and up to both shields. The extracted load reads the same resistance as before to the digits of *Bias blocks and loads of the synapse DAC*, section 4, because the extraction adds capacitance only.

5. Abutment tests
=================

``tests/abutment.test`` draws every block from the committed sizes into its own folder. For each pair it places the two blocks side by side with ``tests/pair.py`` in KLayout and runs the kit's KLayout deck on the pair with the options of ``signoff``'s drc check. Magic then reads the pair with each block as a subcell, extracts it with its hierarchy and runs its full rules. The extracted netlist gives the node on each port of both blocks, so a rail that the seam joins has one node in both. VSS is tied to the substrate in every block, so its node says nothing of the rail itself, and a separate test checks every rail of every block against the plan by reading metal 3 at both sides, just inside and just outside its edges. Each pair is also placed 0.01 µm closer, which must break a rule.

``signoff``'s abutment check judges row cells of a cell library, with a site and rails at their top and bottom edges. The analog blocks here are no such cells, so the check does not apply to them, and these tests are the project's own. The drc and lvs of the drawn row in ``signoff run`` will judge the seams again when the row exists.

The results are given in the following table. Every pair passes both decks with no error as placed.

.. list-table::
   :header-rows: 1
   :widths: 26 26 22 26

   * - Pair, left first
     - Rails joined
     - Kept apart
     - 0.01 µm closer
   * - ``dac_cell``, ``dac_cell``
     - all eight
     - none
     - difftap.3
   * - ``dac_cell``, ``dac_cell_end``
     - all eight
     - none
     - difftap.3
   * - ``dac_cell_end``, ``dac_cell``
     - six
     - VBS, VBC
     - difftap.3, m3.2
   * - ``dac_cell``, ``lsb_cell``
     - all eight
     - none
     - difftap.3
   * - ``lsb_cell``, ``dac_cell``
     - all eight
     - none
     - difftap.3
   * - ``dac_cell``, ``bias_local``
     - all eight
     - none
     - difftap.3
   * - ``bias_local``, ``dac_cell``
     - all eight
     - none
     - difftap.3
   * - ``dac_cell``, ``bias_global``
     - six
     - VBS, VBC of the cell
     - nwell.2a
   * - ``bias_global``, ``dac_cell``
     - six
     - VBS, VBC of the cell
     - nwell.2a, psdm.1
   * - ``bias_global``, ``load``
     - six
     - none
     - no error
   * - ``load``, ``bias_global``
     - six
     - none
     - no error
   * - ``dac_cell``, ``load``
     - six
     - VBS, VBC of the cell
     - no error
   * - ``load``, ``dac_cell``
     - six
     - VBS, VBC of the cell
     - no error

The six rails are VSS, OUTP, OUTN, VDDA, VDDD and CLK, and the eight add VBS and VBC. No other two nets meet in any pair. The four pairs with the load do not break a rule 0.01 µm closer. The load keeps its taps and VSS columns 0.4 µm inside its sides, and its resistors' implant 0.85 µm, so a neighbour may come closer without a violation. These four cases are listed misses of the suite, which records that they still pass.

6. Rows after the redraw
========================

The ``signoff run`` on 84871c4 passed drc, lvs and pex of all six blocks, ``dac_cell_end`` among them, and met every row of the cell, group-end cell, LSB, latch and bias benches at all nine corners. The figures of the bias bench at nine corners equal those of *Bias blocks and loads of the synapse DAC*, section 4, to the digits given there. The rows over mismatch moved, because the redrawn blocks are extracted in another device order, so each fixed seed gives the devices other draws. Their new figures are in *Bias blocks and loads of the synapse DAC*, section 5.

7. Cost
=======

``tclsh tests/abutment.test`` took 111 s of wall-clock time on this machine (8 cores), with four cases at a time, and its largest process held 396 MiB, under ``/usr/bin/time -v`` on 84871c4. The kit's KLayout deck takes about 7 s a pair and Magic about 3 s. The group-end cell adds 89 runs of its bench to ``signoff run``, nine corners and 40 samples at two corners. In the ``.ci/run`` on a clean clone of 7ba44ed, ``make test`` took 221 s against 128 s in the run on 016955d before this work, and ``signoff run`` 89 s against 81 s.

8. Limits of this work
======================

The following points are known and not repaired here.

- The abutment tests cover each pair of neighbours alone. The row's VSS drop, the global array's eight lines and the pins of the top cell are covered in *Drawn row of the synapse DAC*.
- The load now takes a full slot height, 497.37 µm² where it took 72.62 µm², which adds 0.0004 mm² to the sum of the blocks but nothing to the row's outline at the present heights.
- The pairs with the load have slack at the seam, so their 0.01 µm cases cannot show that the decks see that seam.
