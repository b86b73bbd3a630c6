.. ============================================================================
.. cell_facts.rst    Mismatch, cost and floor plan of the extracted cell
.. ============================================================================

==========================================
Mismatch and cost facts of ``dac_cell``
==========================================

1. Scope
========

This report records how the extracted current cell ``dac_cell`` carries the kit's mismatch, and what one ngspice run on it costs. Every figure was taken on 2026-12-19 on this machine (8 cores), with ngspice 45 and the sign-off header of ``signoff``, from the layout that ``layout/dac_cell.tcl`` draws in the revision that adds this report. Section 2 answers whether the unit sources keep their own mismatch draws. Section 3 splits the run time and scales it to a row of 3000 transistors. The cell measured here has the first-cut unit of 0.42/16. The sizing has since made the unit two 0.42/13 devices in series (*Sizing of the synapse DAC*), and section 4.3 of that report repeats the 40-seed check of section 2.3 on the sized cell. The schematic now writes every unit device on its own line without a multiplier, so the remark of section 2.4 on ``mult`` holds for the benches' multiplied devices only. Section 4 describes the cell as it is now drawn, with its units as vertical fingers under shared poly bars, and its figures come from the runs that section names.

2. Mismatch of the unit sources
===============================

2.1 Devices after extraction
----------------------------

``signoff extract signoff/synapse_dac.toml dac_cell`` gives 22 devices of ``sky130_fd_pr__nfet_01v8``. The 16 unit sources stay separate devices, each with W = 0.42 µm and L = 16 µm and no multiplier, eight on SA and eight on SB. The cascodes (0.42/1) and the four switches (0.42/0.15) follow. The switches have since become the kit's low-threshold ``sky130_fd_pr__nfet_01v8_lvt``, which the key ``switch_device`` of ``sizes.tcl`` names, and extract as that device. Magic therefore does not merge the unit fingers, and each unit takes its own mismatch draw in ngspice. Netgen merges the parallel units for the comparison only.

2.2 Hand value
--------------

The kit's ``nfet_01v8`` card draws one threshold offset per instance, ``sw_mm_vth0`` / sqrt(l·w·mult), scaled by a length factor (0.008·8/l + 0.992), a width factor (0.035·7/w + 0.965) and an area factor (0.001·56/(w·l) + 0.999). The following table gives the hand value for one unit and for one half of eight units. The gm/Id is the cell bench's value at tt_27.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - ``sw_mm_vth0`` of nfet_01v8
     - 3.356 mV·µm
   * - length, width and area factors at 0.42/16
     - 0.996, 1.548, 1.007
   * - σ(Vt) of one unit
     - 2.01 mV
   * - gm/Id of the unit at tt_27
     - 6.08 V⁻¹
   * - σ(I)/I of one unit
     - 1.22 %
   * - σ(I)/I of one half, eight independent units
     - 0.432 %

2.3 Simulated value
-------------------

The run ``signoff sim signoff/synapse_dac.toml cell --samples 40 --corner tt_27`` draws 40 fixed seeds on the extracted cell and its bias replica. The replica moves both halves together, so the spread of one half's own units is taken from the difference of the two half currents, σ(I_A − I_B) / (√2 · 2 µA). The result is compared with the hand value in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - σ(I_A − I_B), 40 samples
     - 14.1 nA
   * - σ(I)/I of one half, simulated
     - 0.499 %
   * - σ(I)/I of one half, hand value
     - 0.432 %
   * - ratio
     - 1.15
   * - σ(I_A) alone, replica included
     - 0.57 %

A standard deviation from 40 samples has a standard error of about 11 %, so the ratio lies within 1.4 standard errors of 1. The same run on the layout drawn by the generator of commit cc94672, whose devices are numbered differently and so draw other offsets, gave 11.0 nA, a ratio of 0.90. Had the eight units of a half been merged into one device of W = 3.36 µm, the width factor would fall from 1.548 to 1.038 and the hand value to 0.29 %. The 40 samples alone separate that case only weakly, so the device list of section 2.1 is the firm answer.

2.4 Multiplier hazard
---------------------

ngspice's ``m`` on an instance of the kit's subcircuit multiplies the current but does not set the subcircuit's ``mult``, by which the kit divides the mismatch. A line with ``m=8`` therefore draws one offset of a single unit's size for all eight units, √8 too large. The first schematic, written with ``m=8`` alone, gave σ(I_A − I_B) = 30.6 nA over the same 40 seeds, against 10.8 nA once ``mult`` repeated the count. The schematic of ``dac_cell`` and every multiplied device of the bench now carry ``mult`` equal to ``m``. LVS counts ``m`` alone, so the comparison is unchanged. The extracted cell is not affected, because it has no multiplier.

3. Cost of one run
==================

3.1 Method
----------

The bench ``cost`` (``benches/cost.sh``) reads the sign-off header and the extracted netlist, and runs decks of 1 and of 64 cells. ``benches/cost_figures.tcl`` turns ngspice's own timers into the figures, and its arithmetic is compared with a hand calculation on made-up logs in ``tests/cost.test``. Each deck solves two operating points, with each of ngspice's two direct solvers, the default sparse solver and KLU. The time of a part per device is the difference between the 64-cell and the 1-cell deck, divided by the 63 × 22 added transistors. The extracted cell's 60 capacitors are counted with its transistors. The row figures scale linearly to 3000 transistors and assume 40 Newton iterations an operating point, the figure for an operating point after ``alter`` in *fieldsizer architecture*, section 8.1. Ordering is per analysis, and per iteration counts matrix load, factor and solve. The figures come from ``signoff sim signoff/synapse_dac.toml cost --corner tt_27 --samples 3 -j 1``. Repeated runs on this machine spread by about ±25 %, so ranges are given.

3.2 Results
-----------

The measured split is listed in the following table, beside the first estimate of *fieldsizer architecture*, section 8.1.

.. list-table::
   :header-rows: 1

   * - Part
     - Measured
     - First estimate
   * - loading the models (sign-off header)
     - 0.36 to 0.48 s
     - 9.7 s
   * - expansion, per transistor with mismatch
     - 3.5 to 4.9 ms
     - 1.1 ms
   * - Newton iteration, per 1000 transistors, KLU
     - 5.9 to 7.4 ms
     - 4 ms
   * - Newton iteration, per 1000 transistors, sparse
     - 11.4 to 12.4 ms
     - not given
   * - ordering, per transistor and operating point, KLU
     - 0.003 to 0.004 ms
     - not given
   * - ordering, per transistor and operating point, sparse
     - 0.48 to 0.64 ms
     - not given

The sign-off header loads only the continuous FET, resistor and capacitor models of one corner. Loading the kit's whole ``sky130.lib.spice`` with ``.lib ... tt`` took 10.9 s in one run here, which explains the first estimate.

3.3 Scaled to a 3000-transistor row
-----------------------------------

The figures scaled to the extracted row are given in the following table, with the static bench's 68 operating points as the example.

.. list-table::
   :header-rows: 1

   * - Figure
     - KLU
     - Sparse
   * - loading and expansion
     - 11 to 15 s
     - 11 to 15 s
   * - one operating point of 40 iterations
     - 0.72 to 0.90 s
     - 2.9 to 3.3 s
   * - static run of 68 operating points
     - 60 to 76 s
     - 210 to 240 s

With the default solver, ordering the matrix again for every operating point costs about as much as its 40 Newton iterations. The configuration therefore sets ``[spice] options = "klu"`` for every simulation. Even with KLU, a static run is above the 50 s target of *fieldsizer architecture*, section 8.2, because the expansion with mismatch costs three to four times and a Newton iteration one and a half to two times the first estimate. The static bench, when built, is to be timed on the extracted row, and the CI table rebuilt from that run.

3.4 Cell bench on the finger array
----------------------------------

One run of the cell bench on the extracted finger array cell of section 4 took 0.92 to 1.10 s and held at most 125 MiB, in three runs of the deck of sample 1 at ff_m40 under ``/usr/bin/time``. ``signoff run`` makes 9 nominal runs and 80 runs with mismatch (40 seeds at tt_27 and at ff_m40), about 1.5 CPU-minutes, and the whole ``signoff run`` of ``make check`` took 16 s on 8 cores in the ``.ci/run`` of 2026-12-20 on a clean clone of 61d33cb. With the LSB and latch benches it took 65 s in the ``.ci/run`` on a clean clone of bd1a859, and with the bias bench 79 s on a clean clone of d4c63c5.

4. Finger array
===============

4.1 Floor plan
--------------

``layout/dac_cell.tcl`` draws the cell from ``sizes.tcl`` with the procedures of ``layout/draw.tcl``, which the later generators are to share. The unit sources form one array of 18 vertical diffusion fingers, 0.42 µm wide at a pitch of 0.69 µm: a dummy at each end and the 16 unit slots between them in the order ABBA ABBA ABBA ABBA, so both halves have their centroid at the cell's centre. Each of the two series devices of a unit is one horizontal poly bar, 13 µm long, that crosses every finger. The bars lie 0.21 µm apart over the uncontacted node between the devices of a unit, and a poly spine right of the last finger joins them to one poly contact below the array, which carries VBS. The sources join one VSS bar of metal 1 over the bottom tap strip. Each drain runs up in li to the drain strap of its half, A below and B above, and each dummy runs on to the top tap strip, so both ends of a dummy are on VSS. The cascodes and switch pairs come from the kit's generator and sit above the top tap strip, under the metal 3 lines of the outputs, and the latch and drivers of each half sit above its switch pair (*Latch, drivers and the LSB cell*, section 2). An empty slot, where a sizing gives a half fewer than eight units, becomes a dummy finger like those at the ends.

The lines run across the cell on metal 3, as the following table lists them from the bottom.

.. list-table::
   :header-rows: 1

   * - Line
     - Width (µm)
     - Lies over
   * - VBS
     - 0.40
     - the bars' poly contact
   * - VSS
     - 0.40
     - the source contacts and the lower bar's edge
   * - VSS shield
     - 0.34
     - the top tap strip
   * - OUTP
     - 0.40
     - the cascodes
   * - VBC
     - 0.34
     - the cascodes' gate contacts
   * - OUTN
     - 0.40
     - the risers from the cascodes to the switches
   * - VSS shield
     - 0.34
     - the switch pairs
   * - VDDD
     - 0.40
     - the VDDD rail between the rows of PMOS
   * - CLK
     - 0.40
     - the second VSS rail of the latches

The lines TA and TB enter from the top side on metal 2.

The taps that reach the cell's sides stop 0.135 µm short of them, half the tap spacing, and mask hints run their P+ implant and the fingers' N+ implant out to the sides. Two cells placed side by side at the cell's width therefore join their implants and pass Magic's full rules, which the case ``series2-abutted`` of ``tests/layout.test`` checks. Placed 0.01 µm closer, their tap strips break the 0.27 µm diffusion spacing (case ``series2-abutted-close``).

4.2 Size
--------

``signoff run`` prints the figure ``dac_cell.area_um2``, here from the ``signoff run`` of ``make check`` in the ``.ci/run`` of 2026-12-20 on a clean clone. The following table sets the finger array cell beside the cell whose units lay along the row. The unit gate is the 32 devices of 0.42/13 µm, 174.72 µm².

.. list-table::
   :header-rows: 1

   * - Figure
     - Units along the row
     - Finger array
   * - width
     - 27.75 µm
     - 12.74 µm
   * - height
     - 25.25 µm
     - 32.12 µm
   * - area by ``signoff``
     - 709.66 µm²
     - 409.21 µm²
   * - unit gate share
     - 25 %
     - 42.7 %
   * - gate share with the dummy fingers
     - 25 %
     - 48.0 %

The 18 fingers at the 0.69 µm pitch take 12.15 µm of the width. The rest is 0.13 µm left of the first finger and 0.46 µm right of the last for the poly spine, the bars' contact and its nitride cut. The fingers take 26.79 µm of the height, the tap strip and the VBS and VSS lines 0.8 µm below them, and the drain straps, the top tap, the cascodes, the output lines and the switches 4.53 µm above them. *fieldsizer architecture*, section 4.6, expects about 12 µm × 40 µm with 36 % unit gate, so the cell is 0.74 µm wider and 7.9 µm lower than that, with more of its area in unit gate. The latch and drivers of each half have since added 6.92 µm to the height, so the cell with them measures 12.74 µm × 39.04 µm, 497.37 µm² with 35.1 % unit gate (*Latch, drivers and the LSB cell*, section 3.3).

At this pitch 64 cells without latches took a row of 815.4 µm and 26 189 µm², 0.026 mm², against 0.045 mm² for the earlier cell and the 0.05 mm² of the stretch row ``area``. With the latches, 63 cells and the taller LSB cell take 32 453 µm² of cells in an outline of 0.0716 mm². With the four local blocks one slot wide and the global array two, as drawn and as the placement order assumes (*Sizing of the synapse DAC*, section 5.1), the row is 70 pitches, 891.8 µm, long.

The fingers' middles lie 13.99 µm from the nearer tap strip, inside the 15 µm of the kit's latch-up rule LU.2, with taps only at the two ends of the fingers. The generator refuses fingers whose middle would lie more than 14.9 µm from them, which at two devices in series is a unit over 13.91 µm long (cases ``latchup-just-inside``, ``latchup-just-past`` and ``series3-refused``). A longer unit would need tap columns at the array's sides, which are not drawn.

4.3 Devices and wiring
----------------------

Before the latches, Magic extracted 42 devices: 32 unit devices, the 4 devices of the two dummy fingers, the 2 cascodes and the 4 switches. The latches and drivers add 16, to 58. The netlister writes the dummy fingers as stacks like the units, each from VSS through its own node to VSS with its gates on VBS, so LVS meets every device one for one (review case U4). A cell with an empty slot writes one more dummy finger for each. The extraction's wiring capacitance was 41.54 fF in all before the latches, and is 61.99 fF with them (``dac_cell.wiring_fF``). The capacitance on the unit drains fell with the layout, as the following table shows for the two layouts extracted by ``signoff extract``, with the sized unit in both.

.. list-table::
   :header-rows: 1

   * - Node
     - Units along the row
     - Finger array
   * - SA
     - 18.99 fF
     - 3.54 fF
   * - SB
     - 19.49 fF
     - 4.62 fF
   * - VBS
     - 112.39 fF
     - 24.80 fF

The earlier drain straps ran over the channels of the top devices, while the new straps run above the array. Zo of half A at 2.5 MHz rose from 182 to 266 MΩ over the nine corners, in the ``signoff run`` of commit 8711416, to 593 to 1272 MΩ. These figures, and those of the throwaway run below, are of the cell with the standard switch nfet_01v8. With the low-threshold switch of the shipped cell, Zo of half A at the lowest output falls to 222 MΩ at ff_85 (*Sizing of the synapse DAC*, section 3.7). A throwaway run of the cell bench with the difference of the two layouts added as capacitors on SA and SB (15.45 fF and 14.87 fF) read 591 MΩ at tt_27, against 1212 MΩ without them and 261 MΩ for the earlier cell, and 402 MΩ at ff_m40. The drain wiring therefore accounts for about half of the rise in decibels, and the rest was not split further. The earlier cell also joined the two devices of a unit through contacted diffusion and a metal 1 strap, where the finger array has 0.21 µm of uncontacted diffusion. SB carries 1.08 fF more than SA, most of it to VSS (2.42 fF against 0.94 fF), and strap B runs 0.14 µm from the metal 1 of the top tap strip along the whole cell. The two straps couple to each other by 1.93 fF.

4.4 Rows at nine corners
------------------------

The cell bench on the extracted finger array cell gives the figures of the following table, from the ``signoff run`` of ``make check`` in the ``.ci/run`` of 2026-12-20 on a clean clone. The half currents of both halves agree to the digits shown, and the nominal difference of the halves is below 4·10⁻⁶ nA at every corner, because without mismatch the two halves differ only in wiring capacitance, which does not act at DC.

.. list-table::
   :header-rows: 1

   * - Corner
     - I_A = I_B (µA)
     - I_A − I_B (nA)
     - Source margin (mV)
     - Cascode margin (mV)
     - SFDR rule (dBc)
   * - tt_27
     - 1.99996
     - −8·10⁻⁸
     - 119.5
     - 206.4
     - 85.5
   * - tt_m40
     - 1.99993
     - −4·10⁻⁶
     - 112.4
     - 274.6
     - 81.9
   * - tt_85
     - 1.99998
     - −3·10⁻⁹
     - 75.7
     - 197.6
     - 83.0
   * - ss_27
     - 1.99977
     - −3·10⁻⁹
     - 122.5
     - 81.6
     - 86.0
   * - ss_m40
     - 1.99978
     - 3·10⁻⁹
     - 123.2
     - 152.5
     - 83.4
   * - ss_85
     - 1.99953
     - −3·10⁻⁹
     - 71.2
     - 74.8
     - 81.0
   * - ff_27
     - 2.00006
     - −3·10⁻⁹
     - 115.2
     - 310.4
     - 81.6
   * - ff_m40
     - 2.00002
     - 1·10⁻⁸
     - 104.9
     - 376.4
     - 79.3
   * - ff_85
     - 2.00017
     - 3·10⁻⁹
     - 77.1
     - 299.3
     - 79.4

With the latch and drivers drawn, the same rows in the ``.ci/run`` on a clean clone of bd1a859 keep the currents and margins of the table to the digits shown, I_A − I_B stays below 2·10⁻⁷ nA, the SFDR rule gives 79.2 dBc or more, and Zo of half A lies between 585 and 1251 MΩ. The table and these figures are of the cell with the standard switch nfet_01v8. With the low-threshold switch of the shipped cell, Zo of half A at the lowest output falls to 222 MΩ at ff_85, and the SFDR rule there to 70.8 dBc (*Sizing of the synapse DAC*, section 3.7).

Every row of the cell bench is met at every corner: the half currents lie within 1 % of 2 µA, the least source margin is 71.2 mV and the least cascode margin 74.8 mV, both at ss_85, and the SFDR rule gives 79.3 dBc or more against 60 dBc. The currents and margins equal those of the earlier cell, because the bench's replicas set the node voltages and the extracted capacitance does not act at DC. The unit σ from 40 and 300 mismatch samples is compared with the sizing in *Sizing of the synapse DAC*, section 4.3.

