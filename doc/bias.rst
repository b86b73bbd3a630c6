.. ============================================================================
.. bias.rst    Bias blocks and loads of the synapse DAC
.. ============================================================================

=======================================
Bias blocks and loads of the synapse DAC
=======================================

1. Scope
========

This report describes the bias chain from IREF to the cells, drawn as ``bias_global`` and ``bias_local``, and the two output loads, drawn as ``load``. Unless a section names another run, every figure comes from the ``signoff run`` of ``make check`` on the extracted blocks at all nine corners, in the ``.ci/run`` named in section 6. The sizes of the bias devices are kept in ``design/synapse_dac/bias.tcl``, which the netlister and the three layout generators read, so the two views carry the same sizes. The unit, the cascode and the load value come from the sizes file.

2. Bias chain
=============

2.1 Circuit
-----------

IREF, 1 µA sunk by the block, enters an NMOS mirror in ``bias_global``. One copy of the mirror sinks 1 µA from the PMOS diode PS, whose copies feed 4 µA into VBS of each local block. A second copy sinks 1 µA from the PMOS diode PC, whose copies feed 2 µA into VBC of each local block. The global array thus sends currents, not voltages, and each local block takes its own stretch of VSS as reference.

``bias_local`` holds a replica of 16 unit sources, drawn as the finger array of a cell, which is a diode on VBS through two copies of the cell's cascode at the cell's current density, so the replica's units see the drain voltage of the cell's units. The tracking replica is a copy of the cell's cascode at 2 µA, a diode on VBC over a long foot of 0.42/12 µm gated by VBC and a clamp diode of 5/1 µm. The unit drains of the cells then sit at the drop across the foot, which tracks their Vdsat over process and temperature, and the clamp takes part of the current when hot. The tracking replica is the one that the cell benches use with ideal sources (``benches/bias_replica.spice``).

The currents of the chain are listed in the following table. Every current is drawn from VDDA except IREF, which the bench draws from VDDA as well.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Branch
     - Current (µA)
     - Count
   * - IREF into the reference of the NMOS mirror
     - 1
     - 1
   * - PMOS diode PS and PC
     - 1
     - 2
   * - VBS copy into a local block
     - 4
     - 4
   * - VBC copy into a local block
     - 2
     - 4
   * - Total
     - 27
     -

The sizing counts 26 µA from VDDA, four groups of 4 µA and 2 µA and 2 µA for the global array (``bias_current`` of the sizes file). The bench's figure includes IREF as well, so it reads about 27 µA against the bias ceiling of 81 µA, the supply row's 350 µA less the 268.8 µA that 1024 units draw at the +5 % edge of full scale.

2.2 Devices of the global array
-------------------------------

The devices of ``bias_global`` are listed in the following table, with the names of the netlist.

.. list-table::
   :header-rows: 1
   :widths: 18 18 18 12 34

   * - Device
     - Type
     - W/L (µm)
     - Fingers
     - Role
   * - XN1R, XN1S, XN1C
     - nfet_01v8
     - 4/8
     - 1 each
     - bottom devices of the reference and its two copies
   * - XN2R, XN2S, XN2C
     - nfet_01v8
     - 4/1
     - 8 each
     - top devices, gates on IREF, which hold the bottom devices' drains
   * - XPSR, XPS0 to XPS3
     - pfet_01v8
     - 1.95/16
     - 1, and 4 each
     - diode PS and the VBS copies
   * - XPCR, XPC0 to XPC3
     - pfet_01v8
     - 2/4
     - 1, and 2 each
     - diode PC and the VBC copies
   * - XPDS, XPDC
     - pfet_01v8
     - as their row
     - 3 and 5
     - dummy fingers with both ends on VDDA

2.3 Choice of the PMOS copies
-----------------------------

The sizing assumes that the PMOS copy into a local block has the σ of the block's 16-unit replica, σ(I)/I of the unit over 4, which is 0.2114 % at tt_27 and 0.2635 % at ff_m40. The kit's mismatch of pfet_01v8 is a threshold term of 5.856 mV·µm over √(W·L·mult). In strong inversion σ(I)/I of a copy then falls with its length and with the root of its current, and hardly with its width, because a wider device runs at a higher gm/Id. Throwaway banks of 100 copies of four 1 µA units on one diode, at 0.95 V of drain, gave the σ of a copy in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Unit W/L (µm)
     - tt_27 (%)
     - ff_m40 (%)
     - Vsg at ss_m40 (V)
   * - 2/8
     - 0.424
     - 0.488
     - 1.43
   * - 3/8
     - 0.421
     - 0.477
     - 1.38
   * - 2/16
     - 0.216
     - 0.248
     - 1.56
   * - 3/16
     - 0.215
     - 0.243
     - 1.49
   * - 2/20
     - 0.173
     - 0.199
     - 1.61

A length of 16 µm meets the assumed σ at ff_m40. The PMOS diode needs the highest source-gate voltage, 1.56 V at ss_m40 for 2/16 µm, so its drain PS sits only 0.24 V above VSS. A width of 1.95 µm lets ten fingers of a row fit between the n-well insets of a two-slot array (section 3.3).

The VBC copies need headroom, because VBC reaches 1.42 V at ss_27, and a σ near 1 %, because the foot of the tracking replica is a triode device that turns about half of a relative current error into volts of VBC. With copies of 1.5/0.75 µm units, VBC spread by 34 mV at tt_27 and 39 mV at ff_m40 over 40 mismatch samples of the schematic, and the least source margin of the cell among them was 46 mV and 26 mV. With units of 2/4 µm, as drawn, VBC spread by 11 mV in the same runs and the least source margin was 87 mV and 70 mV.

2.4 Choice of the NMOS mirror
-----------------------------

The copies of the NMOS mirror work into PS, at 0.24 V at ss_m40, while the reference sits at its own gate voltage of about 0.7 V. A single NMOS of 1/8 µm lost 1.5 % to 3.1 % of its current there, and the half current of the cell fell to 1.936 to 1.967 µA at the nine corners in a throwaway schematic run of the whole chain, outside the 1 % of the cell rows. Each mirror device is therefore a long bottom device under a wide top device of the same gate. The top device holds the bottom one at the same drain voltage, about 0.1 to 0.2 V, in the reference and in the copies. The top device must stay long: with a top of 0.25 µm the copy lost 3.5 % to 5.4 % at 0.25 V in throwaway runs of one mirror. The bottom of 4/8 µm under a top of 32/1 µm, drawn as eight fingers, keeps the half current within 0.8 % of 2 µA at every corner (section 4).

3. Layout
=========

3.1 bias_local
--------------

``layout/bias_local.tcl`` draws the unit array of ``dac_cell``, with the dummy finger at each end and the units in ABBA groups of four, and the two cascodes at the cascodes' places in ``dac_cell``. Both drain straps carry the replica's node, so they are joined along the array. The cascode drains reach VBS on metal 2 columns across the array. The tracking replica lies above the VBC line: a tap on VSS, the clamp, the copy and the foot turned upright. The lines VBS, VBC and VSS lie at the heights of ``dac_cell``'s lines, so that the cells of a group reach the block by abutment, and the block draws no metal 3 on ``dac_cell``'s tracks of OUTP, OUTN, the shields, VDDD and CLK, which the row may run through it. The block measures 12.74 µm × 44.42 µm, 565.91 µm², one slot. It draws a replica of 16 units and refuses another count with a message, because a larger replica needs more cascodes than the floor plan holds.

3.2 Pins
--------

The ports of the three blocks are listed in the following table. Every pin is a metal 3 line.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Block
     - Ports
     - Lines
   * - ``bias_local``
     - VBS VBC VSS
     - across the block, at ``dac_cell``'s heights
   * - ``bias_global``
     - IREF VBS0 to VBS3 VBC0 to VBC3 VDDA VSS
     - VSS across the block at ``dac_cell``'s height, the others 0.3 µm short of the sides
   * - ``load``
     - OUTP OUTN VDDA VSS
     - across the block, VSS at ``dac_cell``'s height

3.3 bias_global
---------------

``layout/bias_global.tcl`` draws the array in two slots, 25.48 µm × 77.35 µm, 1970.9 µm². The NMOS mirror lies at the bottom in three rows, each a bottom device left of its top device, between two taps on VSS. The PMOS rows lie above it in one n-well: two rows of ten fingers of 1.95/16 µm and two rows of seven fingers of 2/4 µm, each drawn as a finger array under one poly bar, with a drain strap for each group and for the diode. The finger rows are kept in ``bias.tcl`` and read by both views. Every VBS copy has two fingers in each of its rows, placed about the rows' middle, so the four copies share one centroid. The diode's error is common to every group, so it takes an end of a row.

The n-well stays 1.27 µm inside the sides, the spacing that the kit needs from the n-well of a neighbour's latches, and every tap stays 0.4 µm inside, clear of a neighbour's N fingers. Only the VSS line runs to the sides. The first draw had its VSS line 0.5 µm above the bottom, where it would have joined the VBS line of the cell beside it, and an n-well 0.21 µm inside the sides. The abutment test found both (``tests/bias_layout.test``, case ``abutted-global``). The array takes two slots of the order, so ``global_width`` of the specification is 2 and the order was searched again. It meets the gradient budget with 0.1182 LSB at worst (*Sizing of the synapse DAC*, section 5.3).

3.4 load
--------

``layout/load.tcl`` draws two res_high_po resistors of 1.41 µm × 6.48 µm from the kit's generator, one above the other between two taps on VSS, in one slot of 12.74 µm × 5.70 µm, 72.62 µm². The length comes from the sizes file's 1772.6 Ω through the kit card's sheet, head and width terms (``bias::load_length``), and gives 1772.66 Ω at 30 °C. A load that would need less than the kit's least length of 0.5 µm is refused.

4. Results at nine corners
==========================

The bias bench (``benches/bias.sp``) holds ``bias_global`` on an ideal 1 µA IREF, four ``bias_local`` on its outputs and one ``dac_cell`` on group 0 with its outputs at the lowest output of 1.24 V, as the cell bench holds them. A separate ``load`` sinks the highest full-scale current of the specification, 268.54 µA, from each output. The margins are read from probe copies at the cell's node voltages, as in the cell bench. The figures at each corner are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - Corner
     - I_A (µA)
     - Source margin (mV)
     - Cascode margin (mV)
     - Bias (µA)
     - VBS (V)
     - VBC (V)
     - Load (Ω)
     - Lowest output (V)
   * - tt_27
     - 1.9887
     - 118.5
     - 209.6
     - 26.83
     - 0.9379
     - 1.3513
     - 1770.3
     - 1.3246
   * - tt_m40
     - 1.9859
     - 111.2
     - 278.1
     - 26.80
     - 0.9294
     - 1.2925
     - 1726.1
     - 1.3365
   * - tt_85
     - 1.9908
     - 75.4
     - 200.0
     - 26.86
     - 0.9460
     - 1.3427
     - 1822.2
     - 1.3107
   * - ss_27
     - 1.9870
     - 121.1
     - 85.3
     - 26.79
     - 0.9832
     - 1.4160
     - 1756.7
     - 1.3283
   * - ss_m40
     - 1.9842
     - 121.3
     - 156.6
     - 26.77
     - 0.9712
     - 1.3595
     - 1712.9
     - 1.3400
   * - ss_85
     - 1.9888
     - 70.7
     - 77.6
     - 26.82
     - 0.9943
     - 1.4020
     - 1808.3
     - 1.3144
   * - ff_27
     - 1.9902
     - 114.2
     - 312.9
     - 26.86
     - 0.8960
     - 1.2894
     - 1784.0
     - 1.3209
   * - ff_m40
     - 1.9875
     - 103.8
     - 379.1
     - 26.83
     - 0.8907
     - 1.2315
     - 1739.5
     - 1.3329
   * - ff_85
     - 1.9924
     - 76.7
     - 301.2
     - 26.88
     - 0.9015
     - 1.2844
     - 1836.4
     - 1.3069

Half B equals half A to the digits shown. Every binding row of the bench is met at every corner: the half currents lie within 0.8 % of 2 µA against 1 %, the least source margin is 70.7 mV and the least cascode margin 77.6 mV, both at ss_85, against 50 mV, the bias current is at most 26.9 µA against 81 µA, and the lowest output is 1.307 V against 1.24 V. The half current sits 0.4 % to 0.8 % low, most of it in the NMOS mirror's copy into PS. The corners hold the resistors typical, so the load's high-sheet end of 2085 Ω at 85 °C, which sets the lowest output of 1.24 V in the sizing, is not simulated here.

5. Mismatch
===========

The bench's group figure compares group 0 with the mean of the four groups. Each group drives a sense of 256 units under 32 copies of the cascode, its drain at the lowest output, which is one group of 16 cells. The figure is the relative difference of group 0 from the mean, times √(4/3), because the difference of one group from the mean of four has √(3/4) of one group's σ. The sense's own units add σ(I)/I over 16 in quadrature, 0.053 % at tt_27 and 0.066 % at ff_m40. The spreads over 40 fixed seeds on the extracted blocks are given beside the sizing's group σ, σ(I)/I · √(2/16), in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt_27
     - ff_m40
     - Sizing tt_27
     - Sizing ff_m40
   * - Group σ (%)
     - 0.311
     - 0.371
     - 0.299
     - 0.373
   * - Group σ with the sense (%)
     - 
     - 
     - 0.304
     - 0.378
   * - σ of the least source margin (mV)
     - 10.6
     - 11.1
     - 
     - 
   * - σ/mean of the half current (%)
     - 1.28
     - 1.52
     - 
     - 

The measured group σ lies within 4 % of the sizing's at both corners, well inside the 25 % at which the sizing input would be corrected, and within the ±11 % standard error of a σ from 40 samples. The sizing input stands. The half current spreads far more than the groups do, and the half currents of all groups move together. Most of that spread is the mismatch of the NMOS mirror and of the PMOS diode, which is common to every group, so it moves the full scale and not the linearity. At ff_m40 a spread of 1.52 % with the nominal offset of −0.6 % puts about 0.2 % of dies outside the ±5 % of the full-scale row, before any error of IREF itself. The bottom devices of the mirror run in weak inversion, because the copy into PS has only about 0.24 V, and a larger bottom device lowers the spread only with the root of its area. Widening it from 2/8 to 4/8 µm lowered the spread at ff_m40 from 1.78 % to 1.52 % in two extracted runs, which also differed in the VBC copies. The full-scale rows of the dc bench are nominal, so no row of the specification holds this spread.

6. Runs and cost
================

The figures of sections 4 and 5 come from the ``.ci/run`` of 2026-12-20 on a clean clone of d4c63c5. One extracted run of the bias bench takes 1.7 s and holds 254 MiB, measured with ``/usr/bin/time -v`` on a deck that ``signoff run`` left. ``signoff run`` makes 89 of them, nine corners and 40 samples at tt_27 and ff_m40, about 150 CPU-seconds.

7. Limits of this work
======================

The following points are known and not repaired here.

- The local block is drawn for a replica of 16 units only. A sizing that chose 32 units would need four cascodes in the block, and the generator refuses it.
- The margins are rows at the nominal corners only. Over mismatch the least source margin spreads by 11 mV, so a die at ss_85, nominally at 70.7 mV, keeps 50 mV only within about 1.9 σ of its VBC.
- The loads are simulated at the typical sheet only, because the locked corners set no resistor corner.
- The lines of ``bias_global`` other than VSS stop short of the sides, so the row must route IREF, VDDA and the eight bias lines (pending ``cells:row``).
