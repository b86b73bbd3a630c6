.. ============================================================================
.. cell_facts.rst    Mismatch and simulation cost of the extracted cell
.. ============================================================================

==========================================
Mismatch and cost facts of ``dac_cell``
==========================================

1. Scope
========

This report records how the extracted current cell ``dac_cell`` carries the kit's mismatch, and what one ngspice run on it costs. Every figure was taken on 2026-12-19 on this machine (8 cores), with ngspice 45 and the sign-off header of ``signoff``, from the layout that ``layout/dac_cell.tcl`` draws in the revision that adds this report. Section 2 answers whether the unit sources keep their own mismatch draws. Section 3 splits the run time and scales it to a row of 3000 transistors. The cell measured here has the first-cut unit of 0.42/16. The sizing has since made the unit two 0.42/13 devices in series (*Sizing of the synapse DAC*), and section 4.3 of that report repeats the 40-seed check of section 2.3 on the sized cell. The schematic now writes every unit device on its own line without a multiplier, 32 unit devices in a cell of 38, so the remark of section 2.4 on ``mult`` holds for the benches' multiplied devices only.

2. Mismatch of the unit sources
===============================

2.1 Devices after extraction
----------------------------

``signoff extract signoff/synapse_dac.toml dac_cell`` gives 22 devices of ``sky130_fd_pr__nfet_01v8``. The 16 unit sources stay separate devices, each with W = 0.42 µm and L = 16 µm and no multiplier, eight on SA and eight on SB. The cascodes (0.42/1) and the four switches (0.42/0.15) follow. Magic therefore does not merge the unit fingers, and each unit takes its own mismatch draw in ngspice. Netgen merges the parallel units for the comparison only.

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
