.. ============================================================================
.. row.rst    Drawn row of the synapse DAC
.. ============================================================================

===========================
Drawn row of the synapse DAC
===========================

1. Scope
========

This report describes ``synapse_dac``, the row of the whole DAC that ``layout/row.tcl`` draws by abutment from the signed-off blocks, its top netlist, its sign-off and the first runs of the extracted row. The rails that the blocks share and the tests of every pair of neighbours are described in *Rails and seams of the synapse DAC row*. Unless a section names another run, the layout and sign-off figures come from the ``.ci/run`` on a clean clone of 4bc2fe6, and the simulated figures from ``signoff sim signoff/synapse_dac.toml row --corner tt_27`` on f1c0415.

2. Floor plan
=============

2.1 Blocks
----------

The row holds 70 blocks in 71 slots of 12.74 µm. From the left, each group of 16 slots has its local block in its middle, after its eighth cell. The loads and the global array stand between groups 1 and 2, the loads on the left. Every block keeps its own height and stands on one base line, so ``lsb_cell`` and ``bias_global`` rise above the cells. The slot count of each block comes from the specification's ``local_width``, ``global_width`` and ``load_width``, and the generator refuses a block whose drawn width differs. ``fieldsizer::row_blocks`` gives the sequence of blocks, and both the layout generator and the netlister take the row from it. The order search places the blocks in the same way, so the positions of its gradient check are those of the drawn cells (``tests/row.test``, case ``plan-geometry``).

The blocks of the row are listed in the following table, for the committed order.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Block
     - Count
     - Slots
   * - ``dac_cell``
     - 61
     - every cell slot but those below
   * - ``dac_cell_end``
     - 2
     - 15 and 47, the last cells of groups 0 and 2, where the first cell of the next group abuts
   * - ``lsb_cell``
     - 1
     - 49, the ``lsb_slot`` of the order
   * - ``bias_local``
     - 4
     - the middle of each group
   * - ``load``
     - 1
     - left of the global array
   * - ``bias_global``
     - 1
     - two slots at the row's centre

The LSB cell has no group-end variant, so the order search keeps it out of slots 15 and 47, and the row generator and the netlister refuse an order that puts it there. Adding ``load_width`` to the specification widened the gap at the row's centre by one slot, and the order was searched again, with a worst gradient INL of 0.1158 LSB against the 0.2 LSB budget. The LSB cell moved from slot 51 to slot 49.

2.2 Outline
-----------

The outline is 904.54 µm × 95.86 µm. The blocks stand 8.04 µm above the row's bottom edge, over a band that holds the VSS strap and the tracks of the global array's lines (section 3). The LSB cell, 87.82 µm tall, sets the top edge.

3. Wiring
=========

3.1 VSS
-------

VSS runs as a strap of metal 4, 5.0 µm wide, along the whole bottom edge. A metal 4 riser from the strap meets the VSS rail of every slot through a via 3, 5.0 µm from the slot's left side, so every block of the row has one tie for each slot that it takes. VSS is pinned on the strap at both ends and at the centre.

The strap is wider than the 1 µm of *fieldsizer architecture*, section 5. ``signoff`` extracts the row with one port node for VSS, at the pin on the right end, so every bench of the row feeds VSS at that end alone. With a strap of 1.2 µm, the first draw, the row fed at that end put group 0's local block 2.55 mV above the pin and the cells of group 3 up to 0.478 mV from their local block, against the 0.3 mV rule (``signoff sim`` of the row bench at tt_27 on 33e13fa). The metal 3 rails of the blocks give 0.0435 Ω/µm and the strap 0.047 Ω/□, so the 5.0 µm strap brings the row to 0.0077 Ω/µm, which holds the rule with the whole current entering at one end.

3.2 Lines of the global array
-----------------------------

The eight lines VBS0 to VBC3 leave the global array on metal 4 risers, 0.7 µm apart, those of groups 0 and 1 at its left side and those of groups 2 and 3 at its right side. Each riser drops to its own metal 3 track in the band under the blocks. There are four tracks, 0.34 µm wide at a pitch of 0.7 µm, the first 0.45 µm above the strap, which a metal 4 plate over 3 µm wide needs from other metal 4. Each side of the centre uses them for its two groups. At its local block each track rises on metal 4 to the group's VBS rail, 8.0 µm from the block's left side, or to its VBC rail, 9.4 µm from it. The global array's current thus enters each group at its local block. No metal 4 crosses the strap, because the strap lies under the tracks.

3.3 Input lines and pins
------------------------

Each cell's TA and TB run up on metal 2 from the cell's top to the row's top edge, where they are pinned. IREF rises from the global array's line on metal 4 to the top edge. The LSB lines are pinned at the top of the LSB cell, which is the top edge. The rails that the row's pins name are pinned over the loads.

The pins of the top cell are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Pin
     - Layer
     - Place
   * - TA[62:0], TB[62:0]
     - metal 2
     - top edge, over the cell of each line
   * - LA[3:0], LB[3:0]
     - metal 2
     - top edge, over the LSB cell
   * - IREF
     - metal 4
     - top edge, at the centre of the global array
   * - OUTP, OUTN, CLK, VDDA, VDDD
     - metal 3
     - on their rails over the loads
   * - VSS
     - metal 4
     - on the strap at both ends and at the centre

TA[k] and TB[k] are the lines of the k-th MSB cell from the left, so the pins stand in order along the top edge. The thermometer elements in switching order map to these lines through the order, and the top netlist lists that table in its header for the decoder.

4. Top netlist
==============

``design/synapse_dac/netlist.tcl`` writes ``synapse_dac.spice`` when it is given the order, from the same sizes, order and specification as the layout. Each block is one instance. An MSB cell is named after its slot, from ``XSLOT00`` to ``XSLOT63`` without the LSB cell's slot, a local block after its group, from ``XLOCAL0`` to ``XLOCAL3``, and the other blocks after their kind, ``XLSB``, ``XLOAD`` and ``XGLOBAL``. The subcircuits of the blocks come from their own netlists.

The key ``slot_units`` of the sizes file gives a slot another unit count than ``units_a`` + ``units_b``, as a list of slots each with its count. Half B gives up units first, down to half the count. ``layout/dac_cell.tcl`` then draws ``dac_cell_u<count>`` and ``dac_cell_end_u<count>`` with the missing units as dummy fingers, the row places the variant in that slot, and the netlister writes the variant's subcircuit into ``synapse_dac.spice``. The sizing writes no ``slot_units``, so every cell of the design has 16 units. ``tests/row.test``, case ``short-cell-views``, draws and netlists a 15-unit cell in slot 40 and finds it in both views.

5. Sign-off
===========

``synapse_dac`` is a cell of ``signoff/synapse_dac.toml`` with resistance extracted as well as capacitance. Its results in the ``signoff run`` of that ``.ci/run`` are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck or in Magic's full rules
   * - lvs
     - 4009 devices and 141 ports match, the ports in the configuration's order
   * - pex
     - 5373 fF and 111 805 resistors of wiring

5.1 Area
--------

The area of each part of the row is listed in the following table. The blocks' areas are their outlines from ``signoff``, and wiring is the rest of the row's outline, the band under the blocks and the empty space above the lower blocks included.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Part
     - Area (µm²)
     - Share
   * - 63 cells (``dac_cell`` and ``dac_cell_end``)
     - 31 334
     - 36.1 %
   * - ``lsb_cell``
     - 1 119
     - 1.3 %
   * - Four ``bias_local`` and ``bias_global``
     - 4 242
     - 4.9 %
   * - ``load``
     - 497
     - 0.6 %
   * - Wiring and empty space
     - 49 517
     - 57.1 %
   * - Outline
     - 86 709
     - 100 %

The blocks add up to 37 192 µm², 0.0372 mm², and the outline is 0.0867 mm², over the 0.05 mm² of the stretch row ``area`` (review case V1). Drawn at the height of ``dac_cell``, with the LSB cell in three slots and the global array in four as *fieldsizer architecture*, section 5, plans, the row would take 75 slots, 955.5 µm, and over the same band of 8.04 µm its outline would be 955.5 µm × 47.08 µm, 0.0450 mm², under the stretch row. That step is not drawn.

5.2 Antenna
-----------

``signoff`` does not check antenna rules, so ``make check`` runs ``bin/antenna`` on the row before ``signoff``. It runs Magic's antenna check with the kit's rules and fails on any violation or on a run that does not finish. On the row it found no violation in 687 gate nets. Its method and tests are described in section 8.

6. Extracted row
================

6.1 Bench
---------

The bench ``row`` (``benches/row.sh`` and ``benches/row_bench.tcl``) drives every line high with CLK high, so the latches pass code 1023, feeds IREF from an ideal 1 µA, and holds both outputs at ``output_low`` of the sizes, 1.24 V. The full-scale current is the difference of the two holding currents, so the loads, which carry the same current into both held outputs, drop out of it. On the extracted netlist the bench finds, for every cell and local block, the pieces of VSS under its unit stacks and the pieces of OUTP at its switches, and prints their voltages against the VSS port and the OUTP port. No row of the specification reads the bench, so ``signoff run`` does not run it, and its figures come from ``signoff sim``.

6.2 Full scale
--------------

The full-scale current at tt_27 without mismatch is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Netlist
     - Full scale (µA)
   * - Schematic
     - 254.33
   * - Extracted with resistance
     - 254.30
   * - Difference
     - −0.03

The extracted row carries 0.01 % less. Its cells stand at most 0.17 mV from their local block on VSS, which moves a cell by at most about 0.1 % at the unit's gm/Id of 5.1 V⁻¹ at tt_27. Each local block stands in the middle of its group, so along VSS its cells lie on both sides of it, and the sum moves less than the largest cell. The cells farthest from the loads also lose 4.0 mV of drain voltage on OUTP, which moves a cell's current through its output impedance by far less. Both figures are 0.56 % under 255.75 µA. The bias bench reads the same share at tt_27 in the ``signoff run`` of section 5, 1.9889 µA for a half of 8 units fed through the whole bias chain, so the shortfall is that of the chain from IREF, not of the row.

6.3 Drops
---------

The drops along VSS at code 1023, with VSS fed at the right end, are listed in the following table beside the hand figures of *fieldsizer architecture*, section 5. Each figure is the mean voltage of the VSS pieces under a block's unit stacks.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Group
     - Local block (mV)
     - Farthest cell (mV)
   * - 0
     - 1.0212
     - 1.0248
   * - 1
     - 0.9728
     - 1.0030
   * - 2
     - 0.7067
     - 0.8322
   * - 3
     - 0.3575
     - 0.5311

The largest difference between a cell and its own local block is 0.174 mV, under the 0.3 mV of the rule. By hand, the row's 283 µA (*fieldsizer architecture*, section 5) spread evenly along 904.5 µm of 0.0077 Ω/µm and fed at one end puts the far end I r L / 2 = 0.99 mV above the pin, and group 0's block, 108 µm from that end, 0.97 mV. The run reads 1.02 mV there. The hand figures of *fieldsizer architecture*, section 5, assume pins at both ends and the centre: 0.26 mV with the metal 3 rails alone, about half that with a strap. The row fed at one end holds the rule with the wider strap of section 3.1.

The largest drop along OUTP from its pin over the loads to a cell's switch is 4.04 mV at full scale, under the 5 mV that *fieldsizer architecture*, section 5, allows. The 0.4 µm output rails carry about half the current to each side of the loads. By hand, 128 µA spread evenly along the 465 µm right of the pin, on 0.1175 Ω/µm, gives I r L / 2 = 3.5 mV at the right end. The hand figure leaves out the wiring inside the cells, and the run reads 15 % more.

7. Cost
=======

One operating point of the row at tt_27 is split in the following table, from ngspice's own timers, beside the estimates that *Mismatch and cost facts of dac_cell*, section 3.3, scaled from one cell to 3000 transistors, and the memory that *fieldsizer architecture*, section 8.2, gives for the row. The runs are ``signoff sim signoff/synapse_dac.toml row --corner tt_27``, the same with ``--schematic``, and the same with ``--samples 2``, whose two samples ran at once, each on c1c2dc4 and again on f1c0415, so each figure is given as the range of its runs. The runs of one figure spread by up to half, as the machine's load changed.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Part
     - Extracted, with mismatch
     - Extracted, without
     - Schematic, without
     - Estimate
   * - netlist loading
     - 25.0 to 27.4 s
     - 14.8 to 23.9 s
     - 0.4 to 0.7 s
     - 0.36 to 0.48 s
   * - expansion
     - 24.8 to 36.8 s
     - 18.8 to 24.7 s
     - 20.6 to 27.1 s
     - 11 to 15 s with the loading
   * - Newton iterations
     - 287 to 329
     - 225
     - 32
     - 40
   * - operating point
     - 64.7 to 103.6 s
     - 43.0 to 46.8 s
     - 0.9 to 1.4 s
     - 0.72 to 0.90 s
   * - ngspice's largest size
     - 3.03 GB
     - 3.03 GB
     - 2.89 GB
     - 3.2 GB

The extracted row of these runs holds 111 814 wiring resistors and 28 194 capacitors besides its 4009 devices. The ``signoff run`` of section 5 counted 111 805 resistors on the same layout, and that of the ``.ci/run`` on f70022d 111 817, so Magic's resistance extraction varies by a few resistors from run to run. Its matrix has 38 106 equations and 438 354 non-zeroes, against 22 238 and 142 432 for the schematic, by ngspice's count. A Newton iteration costs 0.165 to 0.184 s on it against 0.021 to 0.030 s on the schematic, and its operating point needed gmin stepping. The memory is that of the devices, as section 8.2 estimated. The static bench of the row, which solves 68 levels, has to be planned on these figures (review case R5). The whole ``signoff sim`` of one nominal run of the extracted row took 6.6 to 7.0 minutes, most of it the extraction.

The stage times of the ``.ci/run`` on a clean clone of 4bc2fe6, 826 s in all, are listed in the following table beside *fieldsizer architecture*, section 8.2.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Stage
     - Measured
     - Section 8.2, at six runs at once
   * - build
     - 242 s
     - 3 minutes
   * - tests
     - 261 s
     - 2 minutes
   * - antenna check of the row
     - 43 s
     - not planned
   * - ``signoff run``
     - 274 s
     - not given as one stage
   * - of it: drc, lvs and pex of all cells
     - 50 s, 113 s and 246 s, in parallel
     - 8 minutes for the row
   * - of it: cell, LSB, latch and bias benches
     - 98 s
     - 1 minute

No bench of the row runs in ``signoff run`` yet, so the static, dc, settle and sfdr stages of section 8.2 are still to come. Its largest single process held 3.13 GB, by ``/usr/bin/time``.

8. Antenna check
================

``bin/antenna GDS -cell NAME`` runs Magic on ``layout/antenna.tcl`` in its own run folder. The Magic script reads the GDS, checks that the named cell exists, extracts it, counts the gate nets of the flat netlist, and runs Magic's antenna check in its debug form, which alone prints the ratio of each violation. Magic prints those lines on its error stream, so ``bin/antenna`` reads the log of both streams and judges it. Exit status 0 means that the check finished without a violation, 1 a violation and 2 a check that did not finish, and ``make check-antenna`` fails on either. A missing tool or file, a cell that is not in the GDS, a layout without a transistor gate, a crash, a step missing or out of order, and any line of the check that the reader does not know end in status 2.

The kit's rules are those of the extraction section of its Magic technology file, with the partial model. Each metal layer may carry 400 times the gate area that it reaches in its side area, and each via cut 3 or 6 times. A net that also reaches a diffusion has its limit raised by 2200 times the diffusion's area in Magic's internal units, so in practice a net tied to a drain passes. Magic prints no ratio for a net that passes, so a clean run gives no margin figure.

``tests/antenna.test`` holds 22 cases. Its planted case is a minimum NMOS of 0.42/0.15 µm with a metal 1 line of 0.23 µm width and length L on its gate, and no diffusion on that net. By hand the ratio is (2 (L + 0.23) × 0.36 µm + 0.0289 µm²) / 0.063 µm², the side area of the line at the kit's metal 1 thickness of 0.36 µm plus the cut of the gate contact, over the gate area, so the limit of 400 falls at L = 34.73 µm. The results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Line
     - Hand ratio
     - Magic's ratio
     - Result
   * - 100 µm
     - 1145.94
     - 1145.94
     - fails
   * - 100 µm, also on the drain
     - none
     - none
     - passes
   * - 34.72 µm
     - 399.887
     - none
     - passes
   * - 34.73 µm
     - 400.0016
     - 400.002
     - fails

The other cases are a missing GDS, a GDS without the named cell, a file that is not a GDS, the kit ``nokit``, a PATH without Magic, a stand-in Magic that dies in the middle of the check, ten logs edited to be cut or garbled, each of which fails, and ``dac_cell`` drawn from the committed sizes, which passes with 13 gate nets.

9. Limits of this work
======================

The following points are known and not repaired here.

- ``signoff`` gives VSS one port node, at the right-end pin, so no bench feeds VSS at the three pins. The strap is sized for that feed.
- The blocks keep their heights, so the outline is 0.0867 mm². The row at one height is not drawn.
- The bench ``row`` runs one code. The drop along OUTN at code 0 is taken to be that along OUTP at code 1023, since both rails are 0.4 µm wide and meet the loads at the same place, and was not run.
- The extracted loads draw 5.4 µA less each than the schematic's with the outputs held at 1.24 V (``idda_ua`` 648.85 against 659.74 µA). The cause is not studied here.
