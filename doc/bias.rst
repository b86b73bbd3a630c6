.. ============================================================================
.. bias.rst    Bias blocks and loads of the synapse DAC
.. ============================================================================

=======================================
Bias blocks and loads of the synapse DAC
=======================================

1. Scope
========

This report describes the bias chain from IREF to the cells, drawn as ``bias_global`` and ``bias_local``, and the two output loads, drawn as ``load``. Unless a section names another run, every figure comes from the ``signoff run`` of ``make check`` on the extracted blocks at all nine corners, in the ``.ci/run`` named in section 6. The figures of the tracking replica's clamp in sections 2.5, 4 and 5 come from the runs that section 6 names. The sizes of the bias devices are kept in ``design/synapse_dac/bias.tcl``, which the netlister and the three layout generators read, so the two views carry the same sizes. The unit, the cascode and the load value come from the sizes file.

2. Bias chain
=============

2.1 Circuit
-----------

IREF, 1 µA sunk by the block, enters an NMOS mirror in ``bias_global``. One copy of the mirror sinks 1 µA from the PMOS diode PS, whose copies feed 4 µA into VBS of each local block. A second copy sinks 1 µA from the PMOS diode PC, whose copies feed 2 µA into VBC of each local block. The global array thus sends currents, not voltages, and each local block takes its own stretch of VSS as reference.

``bias_local`` holds a replica of 16 unit sources, drawn as the finger array of a cell, which is a diode on VBS through two copies of the cell's cascode at the cell's current density, so the replica's units see the drain voltage of the cell's units. The tracking replica is a copy of the cell's cascode at 2 µA, a diode on VBC over a long foot of 0.42/12 µm gated by VBC and a clamp diode of 1.5/0.42 µm. The unit drains of the cells then sit at the drop across the foot, which tracks their Vdsat over process and temperature, and the clamp takes part of the current when hot. The clamp is sized for the cell's low-threshold switch, sky130_fd_pr__nfet_01v8_lvt of 0.42/0.15 µm, which the cell takes in a change of its own (section 2.5). The tracking replica is the one that the cell benches use with ideal sources (``benches/bias_replica.spice``).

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

The VBC copies need headroom, because VBC reaches 1.42 V at ss_27, and a σ near 1 %, because the foot of the tracking replica is a triode device that turns about half of a relative current error into volts of VBC. With copies of 1.5/0.75 µm units, VBC spread by 34 mV at tt_27 and 39 mV at ff_m40 over 40 mismatch samples of the schematic, and the least source margin of the cell among them was 46 mV and 26 mV. With units of 2/4 µm, as drawn, VBC spread by 11 mV in the same runs and the least source margin was 87 mV and 70 mV. These runs had the standard switch and the clamp of 5/1 µm.

2.4 Choice of the NMOS mirror
-----------------------------

The copies of the NMOS mirror work into PS, at 0.24 V at ss_m40, while the reference sits at its own gate voltage of about 0.7 V. A single NMOS of 1/8 µm lost 1.5 % to 3.1 % of its current there, and the half current of the cell fell to 1.936 to 1.967 µA at the nine corners in a throwaway schematic run of the whole chain, outside the 1 % of the cell rows. Each mirror device is therefore a long bottom device under a wide top device of the same gate. The top device holds the bottom one at the same drain voltage, about 0.1 to 0.2 V, in the reference and in the copies. The top device must stay long: with a top of 0.25 µm the copy lost 3.5 % to 5.4 % at 0.25 V in throwaway runs of one mirror. The bottom of 4/8 µm under a top of 32/1 µm, drawn as eight fingers, keeps the half current within 0.8 % of 2 µA at every corner (section 4).

2.5 Choice of the clamp
-----------------------

The unit drains of a cell sit at the foot's drop. The source margin needs that drop above the Vdsat of the unit's top device and the drop of the device under it. The cascode margin needs it below the switch source less the cascode's Vdsat. The low-threshold switch raises the switch source. In the bias bench on the schematic at ss_85, it raises the least cascode margin from 77.6 mV to 194.7 mV and moves the least source margin from 70.7 mV to 73.4 mV, with the clamp of 5/1 µm. That room lets the drop rise at the hot corners, where the source margin was least. The replica aims at a least source margin of 95 mV or more, near 100 to 120 mV, and a least cascode margin of 140 mV or more at every corner, so that both keep the rows' 50 mV over mismatch.

The clamp's threshold falls with temperature, so the clamp lowers the drop at 85 °C and carries little current at −40 °C, where the foot alone sets it. A weaker clamp therefore raises the hot corners and leaves the cold ones, and a longer foot raises every corner. The alternatives run are listed in the following table, with the low-threshold switch in the bias bench on the schematic. Each row gives the least of the nine corners' least source margins and its corner, the range at the three 85 °C corners, the greatest, and the least cascode margin, which falls at ss_85 in every row. The half currents stay within 1.9843 to 1.9926 µA and the bias current near 26.8 µA in every row.

.. list-table::
   :header-rows: 1
   :widths: 11 11 11 17 17 17 16

   * - Foot (µm)
     - Clamp (µm)
     - Clamp area (µm²)
     - Least source margin (mV)
     - Source margin at 85 °C (mV)
     - Greatest source margin (mV)
     - Least cascode margin (mV)
   * - 0.42/12
     - 5/1
     - 5.00
     - 73.4 at ss_85
     - 73.4 to 78.2
     - 123.8
     - 194.7
   * - 0.42/12
     - 3/1
     - 3.00
     - 92.8 at ss_85
     - 92.8 to 94.8
     - 132.0
     - 175.2
   * - 0.42/12
     - 2.5/1
     - 2.50
     - 98.4 at ss_85
     - 98.4 to 99.8
     - 134.4
     - 169.6
   * - 0.42/12
     - 2/1
     - 2.00
     - 103.7 at ff_85
     - 103.7 to 105.7
     - 137.2
     - 162.7
   * - 0.42/12
     - 1.5/1
     - 1.50
     - 105.2 at ff_m40
     - 109.7 to 113.7
     - 140.3
     - 154.2
   * - 0.42/12
     - 1/1
     - 1.00
     - 105.3 at ff_m40
     - 117.1 to 125.3
     - 143.9
     - 142.4
   * - 0.42/12
     - 1.5/0.75
     - 1.13
     - 105.2 at ff_m40
     - 108.3 to 112.7
     - 140.3
     - 155.2
   * - 0.42/12
     - 1.5/0.5
     - 0.75
     - 105.2 at ff_m40
     - 110.7 to 116.2
     - 142.0
     - 151.6
   * - 0.42/12
     - 1.5/0.42, drawn
     - 0.63
     - 105.2 at ff_m40
     - 107.8 to 114.6
     - 141.7
     - 153.2
   * - 0.42/12
     - 1.25/0.42
     - 0.53
     - 105.2 at ff_m40
     - 111.8 to 120.6
     - 143.3
     - 147.1
   * - 0.42/12
     - 1/0.5
     - 0.50
     - 105.3 at ff_m40
     - 119.9 to 130.1
     - 145.4
     - 137.5
   * - 0.42/12
     - none
     - 0
     - 105.3 at ff_m40
     - 152.8 to 172.5
     - 172.5
     - 94.4
   * - 0.42/11.5
     - 1.5/1
     - 1.50
     - 94.7 at ff_m40
     - 101.8 to 106.7
     - 128.9
     - 161.2
   * - 0.42/12.5
     - 2.5/1
     - 2.50
     - 103.6 at ss_85
     - 103.6 to 105.6
     - 143.6
     - 164.3
   * - 0.42/13
     - 5/1
     - 5.00
     - 81.3 at ss_85
     - 81.3 to 87.4
     - 146.3
     - 186.8
   * - 0.42/13
     - 3/1
     - 3.00
     - 102.1 at ss_85
     - 102.1 to 105.1
     - 148.6
     - 165.8
   * - 0.42/14
     - 5/1
     - 5.00
     - 87.6 at ss_85
     - 87.6 to 94.9
     - 167.9
     - 180.4

The clamp of 1.5/0.42 µm is drawn. It is the smallest clamp run that keeps every least source margin at 95 mV or more, the 85 °C corners within 100 to 120 mV and the cascode margin at 150 mV or more. The last bound leaves 10 mV over the aim of 140 mV, because the cell bench reads the cascode margin 3 to 4 mV lower and the extracted cell is not yet drawn with the low-threshold switch. The clamps of 2/1, 1.5/1, 1.5/0.75 and 1.5/0.5 µm meet the same bounds in more area, and so do the feet of 12.5 and 13 µm with clamps of 2.5/1 and 3/1 µm. The foot stays at 0.42/12 µm. The generator sets the block's height from the foot's upper end, so a longer foot raises the block by its added length, and the cold corners already keep 105 mV at ff_m40. A foot of 11.5 µm loses 10 mV there. The rows that meet the bounds keep 123 to 149 mV at the 27 °C corners, more than the aim of 100 to 120 mV, because the clamp carries little current at 27 °C.

The margins over 40 mismatch samples of the schematic with the low-threshold switch are given in the following table, as the mean, the σ and the mean less three σ.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Clamp and corner
     - Source mean (mV)
     - Source σ (mV)
     - Source mean − 3σ (mV)
     - Cascode mean (mV)
     - Cascode σ (mV)
     - Cascode mean − 3σ (mV)
   * - 1.5/0.42, ss_85
     - 108.1
     - 9.9
     - 78.3
     - 140.8
     - 18.2
     - 86.2
   * - 1.5/0.42, tt_27
     - 125.1
     - 10.2
     - 94.4
     - 311.2
     - 18.1
     - 257.0
   * - 1.5/0.42, ff_m40
     - 97.3
     - 10.0
     - 67.4
     - 510.3
     - 18.1
     - 456.0
   * - 5/1, ss_85
     - 67.2
     - 10.4
     - 35.9
     - 181.9
     - 18.4
     - 126.9
   * - 5/1, tt_27
     - 113.0
     - 10.1
     - 82.7
     - 323.4
     - 18.0
     - 269.3
   * - 5/1, ff_m40
     - 97.3
     - 10.0
     - 67.3
     - 510.4
     - 18.1
     - 456.1

With the clamp of 1.5/0.42 µm, both margins keep 50 mV three σ below their mean at the three corners, and the least is the source margin at ff_m40 with 67.4 mV. The clamp of 5/1 µm keeps only 35.9 mV of source margin three σ below the mean at ss_85. The clamp changes the spread by 0.5 mV at most. The sample means lie 6.5 to 12.4 mV under the nominal figures of the schematic, which equal those of section 4 within 0.1 mV.

3. Layout
=========

3.1 bias_local
--------------

``layout/bias_local.tcl`` draws the unit array of ``dac_cell``, with the dummy finger at each end and the units in ABBA groups of four, and the two cascodes at the cascodes' places in ``dac_cell``. Both drain straps carry the replica's node, so they are joined along the array. The cascode drains reach VBS on metal 2 columns across the array. The tracking replica lies above the VBC line: a tap on VSS under the high shield, at the height of ``dac_cell``'s tap there, then the clamp, the copy and the foot turned upright. The clamp's gate and drain, both on the foot's upper node, are joined on metal 1. At a length of 0.42 µm the metal 1 of the gate contact and that of the drain lie closer than the kit's 0.14 µm, which Magic's DRC found on the first draw. The block carries every rail of the row at the heights of ``dac_cell`` (*Rails and seams of the synapse DAC row*, section 2), so that the cells of a group reach VBS, VBC and VSS by abutment and OUTP, OUTN, VDDA, VDDD and CLK pass through it. The block measures 12.74 µm × 44.56 µm, 567.69 µm², one slot. It draws a replica of 16 units and refuses another count with a message, because a larger replica needs more cascodes than the floor plan holds.

3.2 Pins
--------

The ports of the three blocks are listed in the following table. Every pin is a metal 3 line. The rails of the row run across each block at the heights of ``dac_cell``, and a rail that a block only passes through is a port that reaches no device.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Block
     - Ports
     - Lines
   * - ``bias_local``
     - OUTP OUTN CLK VBS VBC VDDA VDDD VSS
     - the rails across the block
   * - ``bias_global``
     - IREF VBS0 to VBS3 VBC0 to VBC3 OUTP OUTN CLK VDDA VDDD VSS
     - the rails but VBS and VBC across the block, the lines of the groups and IREF 0.3 µm short of the sides
   * - ``load``
     - OUTP OUTN CLK VDDA VDDD VSS
     - the rails but VBS and VBC across the block

3.3 bias_global
---------------

``layout/bias_global.tcl`` draws the array in two slots, 25.48 µm × 77.35 µm, 1970.9 µm². The NMOS mirror lies at the bottom in three rows, each a bottom device left of its top device, between two taps on VSS. The PMOS rows lie above it in one n-well: two rows of ten fingers of 1.95/16 µm and two rows of seven fingers of 2/4 µm, each drawn as a finger array under one poly bar, with a drain strap for each group and for the diode. The finger rows are kept in ``bias.tcl`` and read by both views. Every VBS copy has two fingers in each of its rows, placed about the rows' middle, so the four copies share one centroid. The diode's error is common to every group, so it takes an end of a row.

The n-well stays 1.27 µm inside the sides, the spacing that the kit needs from the n-well of a neighbour's latches, and every tap stays 0.4 µm inside, clear of a neighbour's N fingers. The bottom tap stays 0.45 µm inside, so that its implant keeps the kit's 0.38 µm from that of a cell's bottom tap on its right. The rails of the row but VBS and VBC run to the sides. The VSS column of the mirror runs on up to both shields, and the VDDA column has a via onto the VDDA rail. The first draw had its VSS line 0.5 µm above the bottom, where it would have joined the VBS line of the cell beside it, and an n-well 0.21 µm inside the sides. The abutment test found both (``tests/bias_layout.test``, case ``abutted-global``). The array takes two slots of the order, so ``global_width`` of the specification is 2 and the order was searched again. It meets the gradient budget with 0.1182 LSB at worst (*Sizing of the synapse DAC*, section 5.3).

3.4 load
--------

``layout/load.tcl`` draws two res_high_po resistors of 1.41 µm × 6.48 µm from the kit's generator, one above the other between two taps on VSS, in one slot of 12.74 µm × 39.04 µm, 497.37 µm². The resistors lie just under the rails of the row that they feed, and the lower tap lies under the low shield (*Rails and seams of the synapse DAC row*, section 4.2). The load was 5.70 µm tall, with its lines at heights of its own. The length comes from the sizes file's 1772.6 Ω through the kit card's sheet, head and width terms (``bias::load_length``), and gives 1772.66 Ω at 30 °C. A load that would need less than the kit's least length of 0.5 µm is refused.

4. Results at nine corners
==========================

The bias bench (``benches/bias.sp``) holds ``bias_global`` on an ideal 1 µA IREF, four ``bias_local`` on its outputs and one ``dac_cell`` on group 0 with its outputs at the lowest output of 1.24 V, as the cell bench holds them. A separate ``load`` sinks the highest full-scale current of the specification, 268.54 µA, from each output. The margins are read from probe copies at the cell's node voltages, as in the cell bench. The figures of the extracted blocks, with the low-threshold switch in ``dac_cell``, are listed at each corner in the following table.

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
     - 1.9889
     - 133.0
     - 321.8
     - 26.83
     - 0.9378
     - 1.3663
     - 1770.3
     - 1.3246
   * - tt_m40
     - 1.9861
     - 113.0
     - 411.2
     - 26.80
     - 0.9294
     - 1.2927
     - 1726.1
     - 1.3365
   * - tt_85
     - 1.9909
     - 112.2
     - 284.3
     - 26.85
     - 0.9456
     - 1.3840
     - 1822.2
     - 1.3107
   * - ss_27
     - 1.9872
     - 141.7
     - 191.0
     - 26.78
     - 0.9831
     - 1.4373
     - 1997.0
     - 1.2637
   * - ss_m40
     - 1.9843
     - 123.8
     - 287.6
     - 26.77
     - 0.9712
     - 1.3599
     - 1947.1
     - 1.2771
   * - ss_85
     - 1.9892
     - 114.6
     - 153.2
     - 26.79
     - 0.9938
     - 1.4511
     - 2055.7
     - 1.2480
   * - ff_27
     - 1.9903
     - 125.1
     - 438.0
     - 26.85
     - 0.8959
     - 1.3004
     - 1525.6
     - 1.3903
   * - ff_m40
     - 1.9876
     - 105.2
     - 520.7
     - 26.83
     - 0.8907
     - 1.2317
     - 1487.6
     - 1.4005
   * - ff_85
     - 1.9924
     - 107.8
     - 400.2
     - 26.88
     - 0.9012
     - 1.3192
     - 1570.2
     - 1.3783

Half B equals half A to the digits shown. The half currents lie within 0.8 % of 2 µA against 1 %, the least source margin is 105.2 mV at ff_m40, the least cascode margin 153.2 mV at ss_85, the bias current at most 26.9 µA against 81 µA, and the lowest output 1.248 V against 1.24 V. The half current sits 0.4 % to 0.8 % low, most of it in the NMOS mirror's copy into PS. The slow corners take the kit's high resistor corner and the fast ones the low. The load reads 2055.7 Ω at ss_85, 1.4 % under the sizing's high-sheet end of 2085 Ω at 85 °C, which sets the lowest output of 1.24 V in the sizing.

The cell bench, whose replica is ``benches/bias_replica.spice``, gives a least source margin of 106.3 mV at ff_m40 and a least cascode margin of 149.1 mV at ss_85 on the extracted ``dac_cell``. On the schematics the operating points of both benches agree with the extracted ones within 0.1 mV, since the extraction adds only capacitance. With the standard switch and the clamp of 5/1 µm, the bias bench read 70.7 mV of source margin and 77.6 mV of cascode margin at ss_85. With the standard switch and the new clamp, the cascode margin fell to 36.0 mV there, so the replica and the switch are signed off together.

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
     - 0.326
     - 0.391
     - 0.299
     - 0.373
   * - Group σ with the sense (%)
     - 
     - 
     - 0.304
     - 0.378
   * - σ of the least source margin (mV)
     - 12.1
     - 11.7
     - 
     - 
   * - σ/mean of the half current (%)
     - 1.23
     - 1.46
     - 
     - 

The measured group σ lies within 9 % of the sizing's at both corners, well inside the 25 % at which the sizing input would be corrected, and within the ±11 % standard error of a σ from 40 samples. The sizing input stands. The half current spreads far more than the groups do, and the half currents of all groups move together. Most of that spread is the mismatch of the NMOS mirror and of the PMOS diode, which is common to every group, so it moves the full scale and not the linearity. At ff_m40 a spread of 1.46 % with the nominal offset of −0.6 % puts about 0.2 % of dies outside the ±5 % of the full-scale row, before any error of IREF itself. The bottom devices of the mirror run in weak inversion, because the copy into PS has only about 0.24 V, and a larger bottom device lowers the spread only with the root of its area. Widening it from 2/8 to 4/8 µm lowered the spread at ff_m40 from 1.78 % to 1.52 % in two extracted runs, which also differed in the VBC copies. The full-scale rows of the dc bench are nominal, so no row of the specification holds this spread.

The least margins of the cell hold over the same 40 samples at ss_85, tt_27 and ff_m40 in the rows ``bias_margin_source_3sigma`` and ``bias_margin_cascode_3sigma``, which take the mean less three σ against 50 mV. The bench also prints the margins of each half and their difference over √2, in which VBS and VBC cancel, so that the spread of one half's own devices can be set beside the sizing's (*Sizing of the synapse DAC*, section 4.4). The following table gives these figures in mV.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - ss_85
     - tt_27
     - ff_m40
   * - Least source margin, mean − 3σ
     - 73.0
     - 90.7
     - 64.4
   * - Least cascode margin, mean − 3σ
     - 91.6
     - 258.1
     - 456.2
   * - σ of the source margin, half A and half B
     - 12.2, 13.3
     - 12.4, 13.4
     - 
   * - σ of the source margin, own devices
     - 8.2
     - 8.2
     - 
   * - σ of the cascode margin, half A and half B
     - 24.5, 18.8
     - 24.5, 18.9
     - 
   * - σ of the cascode margin, own devices
     - 21.3
     - 20.9
     - 

The source margin of each half spreads by about 13 mV, of which about 10 mV is common to both halves of the cell and comes from VBC. The foot of the tracking replica turns about half of a relative error of the VBC current into VBC (section 2.3). Before the new clamp, the ``.ci/run`` of 2026-12-20 on a clean clone of d4c63c5 gave a group σ of 0.311 % and 0.371 % and a σ of the least source margin of 10.6 mV and 11.1 mV. The new clamp changed the order in which Magic extracts the replica's devices, so each fixed seed gives the devices other draws. On the schematic, whose order did not change, the clamp moved the σ of the least source margin by 0.5 mV at most (section 2.5). The rise is therefore most likely a change of draws and not of the circuit, but no run with the same draws on the extracted blocks tests this. The redraw of the blocks on the row's rails changed the order once more, and moved the group σ from 0.315 % and 0.377 % to the figures of the table and the σ of the least source margin from 13.4 mV and 12.7 mV, with no device changed.

6. Runs and cost
================

The figures of section 4 come from ``signoff run signoff/synapse_dac.toml -j 8`` on 2026-12-20 on the tree of 3879576, with the low-threshold switch and the clamp of 1.5/0.42 µm drawn, and the same command on 84871c4, which draws the blocks on the row's rails, gave the same figures to the digits shown. The figures of section 5 come from the run on 84871c4. The figures with the standard switch and the new clamp come from ``signoff run signoff/synapse_dac.toml -j 3`` on e867f32. The mismatch table of section 2.5 comes from ``signoff sim signoff/synapse_dac.toml bias --corner C --schematic --samples 40`` at ss_85, tt_27 and ff_m40, with the switch lines of the ``dac_cell`` and ``lsb_cell`` schematics changed to sky130_fd_pr__nfet_01v8_lvt, and its rows of the clamp of 5/1 µm from the same command on 7e1e9aa with the switch lines changed likewise. The standard switch's figures of section 2.5 come from ``signoff sim signoff/synapse_dac.toml bias --schematic --samples 0`` on 7e1e9aa. The alternatives of section 2.5 are ngspice runs, one thread each, of the bias decks that ``signoff sim`` wrote at the nine corners, with the lines of the foot and the clamp of ``bias_local`` changed.

One extracted run of the bias bench took 3.18 to 3.75 s and held at most 316 MiB in three runs under ``/usr/bin/time`` of the deck of sample 1 at ss_85 that the ``signoff run`` on 84871c4 left, against 2.67 to 2.84 s and 315 MiB on the deck of the run on 3879576, before the blocks carried the row's rails. ``signoff run`` makes 129 of them, nine corners and 40 samples at tt_27, ss_85 and ff_m40, so the bench takes about 7 CPU-minutes.

7. Limits of this work
======================

The following points are known and not repaired here.

- The local block is drawn for a replica of 16 units only. A sizing that chose 32 units would need four cascodes in the block, and the generator refuses it.
- The sizing holds each margin at k σ of one half's own devices with VBS and VBC ideal. The spread of VBC, about 11 mV of source margin common to a group, is held only by the bench's rows over 40 samples at three σ.
- The 27 °C corners keep 125 to 142 mV of source margin, above the 105 to 124 mV of the other corners, because the clamp carries little current at 27 °C. No size of the clamp or the foot that was run flattens them.
- The load's high-sheet end of 2085 Ω at 85 °C is not simulated. The slow corners reach 2055.7 Ω at ss_85 with the kit's high resistor corner.
- The lines of the four groups and IREF stop short of the sides of ``bias_global``. The row takes them out on risers inside the array (*Drawn row of the synapse DAC*, section 3.2).
