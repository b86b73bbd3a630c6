.. ============================================================================
.. latch_lsb.rst    Latch, drivers and LSB cell of the synapse DAC
.. ============================================================================

==========================================
Latch, drivers and the LSB cell
==========================================

1. Scope
========

This report describes the latch and switch drivers that each half of ``dac_cell`` now carries, and the binary cell ``lsb_cell`` of the four LSBs. Unless a section names another run, every figure comes from the ``signoff run`` of ``make check`` in the ``.ci/run`` of 2026-12-20 on a clean clone of bd1a859, on the extracted cells at all nine corners. The device sizes of the latch are kept in ``design/synapse_dac/latch.tcl``, which the netlister and both layout generators read, so the two views carry the same sizes.

2. Latch and drivers
====================

2.1 Circuit
-----------

Each half has one level-sensitive latch, transparent while CLK is high, and two drivers on VDDD, in eight transistors. An inverter makes DN, the inverse of the half's line. While CLK is high, one pass transistor loads node LP from DN and another loads node LN from the line. Each driver inverts its node onto one switch gate, LP onto GP and LN onto GN, so GP follows the line and steers the half to OUTP. The decoder changes its lines only after the falling edge of CLK, so at the rising edge both nodes of every half take their new levels at once, and the inversion of the line has already settled in the low phase. The devices are listed in the following table, with the names of half A in ``dac_cell``.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 14 28

   * - Device
     - Type
     - Nodes (d, g, s)
     - W/L (µm)
     - Role
   * - XLA_IP, XLA_IN
     - pfet_01v8_hvt, nfet_01v8
     - DNA, TA, VDDD or VSS
     - 0.42/0.15
     - inverts the line
   * - XLA_TP
     - nfet_01v8
     - LPA, CLK, DNA
     - 0.42/0.15
     - passes DN to LP
   * - XLA_TN
     - nfet_01v8
     - LNA, CLK, TA
     - 0.42/0.15
     - passes the line to LN
   * - XLA_DPP, XLA_DPN
     - pfet_01v8_hvt, nfet_01v8
     - GPA, LPA, VDDD or VSS
     - 0.84/0.15, 0.42/0.15
     - drives the OUTP switch
   * - XLA_DNP, XLA_DNN
     - pfet_01v8_hvt, nfet_01v8
     - GNA, LNA, VDDD or VSS
     - 0.84/0.15, 0.42/0.15
     - drives the OUTN switch

An NMOS pass transistor pulls its node down fast and up slowly, to a threshold below VDDD. After the drivers' inversion, each switch gate therefore rises fast and falls slowly, and the gates cross high, so that both switches are never off together. A node left a threshold below VDDD would hold the PMOS of its driver partly on. Every PMOS is therefore the kit's high-threshold device, which keeps that current small. The latch nodes hold their levels on their own capacitance through the low phase. A throwaway run of one half on the schematic held both switch gates within 4 mV of their rails through a low phase of 20 µs at ff_85, in both directions, and at ss_m40 and tt_27 in one, with the line changed just after the falling edge.

2.2 Choice of the circuit
-------------------------

Three circuits of at most eight transistors a half were compared first, in throwaway runs on the schematic with one switch pair, its cascode and an ideal 2 µA tail, at tt_27, ss_m40, ff_85 and ss_85. The circuit of section 2.1 crossed above 1.7 V at every corner. A single pass transistor with an inverter and a keeper crossed at 0.25 V at ss_m40 in one direction, because one driver then lags the other by an inverter delay. PMOS pass transistors on a local inverted clock with cross-coupled NMOS crossed between 0.9 V and 1.3 V. With driver PMOS of 0.84 µm and driver NMOS of 1 µm length, each half of the chosen circuit drew 1.4 to 12.8 µA from VDDD with standard PMOS, through the driver whose input sat a threshold below VDDD, and 0.12 to 1.35 µA with high-threshold PMOS in the drivers.

On the extracted cells the wiring on the switch gates slowed the rising gate. With driver PMOS of 0.42 µm, a ``signoff sim`` of the latch bench gave a crossover of 1.28 V at ff_85, against 1.6 V on the schematic. Driver PMOS of 0.84 µm raised it to 1.54 V (finding L3 of *Design review of fieldsizer*). The wider PMOS only makes its row taller, so the cell keeps its width.

2.3 Timing figures
------------------

The latch bench (``benches/latch.sp``) runs two updates at 20 MS/s on one ``dac_cell`` and one ``lsb_cell`` from one bias replica, with both outputs held by sources. Every line toggles at every update, the lines of half A and half B in opposite directions, and the lines settle between 2 and 11 ns after the falling CLK edge. Its figures are defined in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Figure
     - Definition
   * - ``skew_ns``
     - Spread of the switching instants of the 2 halves of ``dac_cell`` and the 8 bit halves of ``lsb_cell`` over both rising edges, so both directions. A half switches where its gates cross, timed from CLK at 50 %. The search for the crossing opens at the falling edge, so a latch that passed its lines in the low phase would show their spread.
   * - ``cross_v``
     - Least level of the higher switch gate during a transition, over every half and edge.
   * - ``dip_mv``
     - Largest fall of a common switch node below its value just before the edge.
   * - ``setup_ns``
     - Delay from a line edge to the switching instant with CLK held high, less the delay from the CLK edge to the switching instant with early lines, worst of the four transitions of a ``dac_cell``.
   * - ``hold_ns``
     - Least offset of a line edge after the falling CLK edge at which a cell, and every cell with a later offset, keeps its on gate above 90 % and its off gate below 10 % of VDDD until the next rising edge. Seven cells change their lines at −100 to 100 ps, so the figure is resolved to 25 ps near zero.
   * - ``iddd_ua``
     - Mean VDDD current of one ``dac_cell`` over two whole updates with both lines toggling.

3. LSB cell
===========

3.1 Bits
--------

``lsb_cell`` has the 16 unit sources of ``dac_cell`` in the same finger array. In each half, bit 3 takes 4 units, bit 2 takes 2, bit 1 takes 1, and the eighth unit is split by two equal cascodes into bit 0 and a dummy, so that both halves together weigh 8, 4, 2 and 1 units. Each bit has its cascode, its switch pair and its latch with drivers, as a half of ``dac_cell`` has. The cascodes of bits 3 to 1 keep the current density of the MSB cascode, so their length grows as their current falls, and the splitter takes its size from ``sizes.tcl``. The cascodes of one half are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 40

   * - Cascode
     - W/L (µm)
     - Current
     - Drain
   * - XM2A3
     - 0.42/2
     - 1 µA
     - switch pair of bit 3
   * - XM2A2
     - 0.42/4
     - 500 nA
     - switch pair of bit 2
   * - XM2A1
     - 0.42/8
     - 250 nA
     - switch pair of bit 1
   * - XM2A0
     - 0.42/4
     - 125 nA
     - switch pair of bit 0
   * - XM2AD
     - 0.42/4
     - 125 nA
     - switch XM3AD, held on by VDDD, to VDDA

The dummy reaches VDDA through a switch held on, so that the two splitters see the drain voltage of an on switch. With the dummy's drain on VDDA itself, the splitters split about 52/48 towards the dummy, and bit 0 read −0.0517 LSB at ss_m40 in a run on the schematic, past the 0.05 LSB of its row (finding L1). With the switch, bit 0 lies within 0.0024 LSB at every corner.

3.2 Floor plan
--------------

``layout/lsb_cell.tcl`` draws the finger array of ``dac_cell`` with the slots A3 A1 A3 A2 A2 A3 A0 A3 B3 B0 B3 B2 B2 B3 B1 B3 from the left, so half A lies left of the axis and half B is its mirror. Bits 3 take the two drain straps. The two units of bit 2 are joined in li over their drain contacts, and bits 2, 1 and 0 rise from one finger each on metal 2. A gradient inside one cell moves a bit by far less than its mismatch, so the bits were not given common centroids.

The ten cascodes stand upright above the top tap strip, kit devices turned a quarter turn, centred on one height, so that one metal 1 bus joins their gate pads and one column takes it to VBC. Above them lie four bands like the band of ``dac_cell``, for bits 3, 2, 1 and 0 from the bottom, each with its output lines, two switch pairs, two latches, rails and taps. The common nodes of bit 3 rise to the first band on metal 2 with a metal 3 jog, and those of the other bits on metal 4 from stacks above the cascodes. The lines of the lower bands come down from the top side in metal 2 channels beside the bands above them, and jog on metal 3 to their latches. The output, CLK and VDDD lines of the bands reach the lines that ``dac_cell`` has at the same heights on four metal 4 straps, and VSS runs up the axis on metal 2. Every port is labelled on metal: the lines on metal 2 at the top side, the others on the metal 3 lines at the heights of ``dac_cell``, with VDDA on a line of its own among them.

The cell passes drc and lvs alone, and placed beside ``dac_cell`` at the cell width it passes Magic's full rules, while 0.01 µm closer it does not (``tests/lsb_layout.test``). The extracted cell holds 104 NMOS, of which the 18 switches are the low-threshold ``nfet_01v8_lvt`` of the sizes' ``switch_device``, and 24 PMOS.

3.3 Size
--------

The sizes of both cells are compared in the following table. The unit gate is the 32 devices of 0.42/13 µm, 174.72 µm².

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Cell
     - Width (µm)
     - Height (µm)
     - Area (µm²)
     - Unit gate
   * - ``dac_cell``
     - 12.74
     - 39.04
     - 497.37
     - 35.1 %
   * - ``lsb_cell``
     - 12.74
     - 87.82
     - 1118.83
     - 15.6 %

The latch rows made ``dac_cell`` 6.92 µm taller than the 32.12 µm of the cell without them. ``lsb_cell`` is 2.25 times as tall as ``dac_cell``, because each of its four bands holds the two switch pairs and two latches of one bit, and its ten cascodes stand 9 µm high. 63 cells of ``dac_cell`` and one ``lsb_cell`` take 32 453 µm² of cells, but the row's outline is as tall as its tallest cell, 87.82 µm × 815.4 µm, 0.0716 mm². This is the largest weakness of the cell, and section 6 names a way to shrink it.

4. Rows at nine corners
=======================

4.1 LSB weights
---------------

The LSB bench (``benches/lsb.sp``) holds ``lsb_cell`` and ``dac_cell`` on one bias replica, with CLK high so that the latches pass their lines. The unit is the current of ``dac_cell`` with both halves on OUTP, over 16. The weight of bit k is the current into OUTP with bit k of both halves on, less that with every bit off, over the unit, and the figure is the weight less 2^k. The errors are listed in the following table, in LSB, with the current of both dummies into VDDA.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14

   * - Corner
     - Bit 3
     - Bit 2
     - Bit 1
     - Bit 0
     - Dummies (µA)
   * - tt_27
     - 0.0029
     - 0.0021
     - 0.0011
     - 0.0004
     - 0.2510
   * - tt_m40
     - 0.0034
     - 0.0024
     - 0.0013
     - 0.0004
     - 0.2511
   * - tt_85
     - 0.0053
     - 0.0039
     - 0.0019
     - 0.0019
     - 0.2513
   * - ss_27
     - 0.0018
     - 0.0021
     - 0.0010
     - 0.0003
     - 0.2510
   * - ss_m40
     - 0.0018
     - 0.0020
     - 0.0010
     - 0.0002
     - 0.2510
   * - ss_85
     - 0.0037
     - 0.0046
     - 0.0020
     - 0.0023
     - 0.2514
   * - ff_27
     - 0.0038
     - 0.0022
     - 0.0013
     - 0.0003
     - 0.2511
   * - ff_m40
     - 0.0049
     - 0.0028
     - 0.0017
     - 0.0006
     - 0.2512
   * - ff_85
     - 0.0065
     - 0.0038
     - 0.0021
     - 0.0016
     - 0.2515

Every bit lies within 0.0066 LSB of its weight, against the rows' 0.05 LSB. The rows hold without mismatch. In 40 mismatch samples at tt_27 on the schematic, with the dummy's drain still on VDDA, the errors spread with σ of 0.032, 0.019, 0.014 and 0.031 LSB for bits 3 to 0, as independent units of about 0.93 % would, so a bit of one die lies well outside 0.05 LSB. That spread is the units' own mismatch, which the static bench and the sizing's Monte Carlo carry.

4.2 Latch timing
----------------

The latch bench gives the figures of the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Skew (ps)
     - Crossover (V)
     - Dip (mV)
     - Setup (ps)
     - Hold (ps)
     - VDDD (µA)
   * - tt_27
     - 16.6
     - 1.720
     - 23.8
     - 37.0
     - −50
     - 1.14
   * - tt_m40
     - 12.7
     - 1.775
     - 17.1
     - 39.4
     - −50
     - 0.57
   * - tt_85
     - 20.3
     - 1.678
     - 26.4
     - 33.7
     - −50
     - 2.10
   * - ss_27
     - 24.8
     - 1.789
     - 12.0
     - 45.1
     - −50
     - 0.84
   * - ss_m40
     - 36.8
     - 1.798
     - 8.4
     - 24.4
     - −50
     - 0.45
   * - ss_85
     - 27.2
     - 1.764
     - 15.5
     - 45.0
     - −50
     - 1.58
   * - ff_27
     - 13.3
     - 1.582
     - 33.4
     - 30.1
     - −50
     - 2.16
   * - ff_m40
     - 10.3
     - 1.651
     - 28.8
     - 34.3
     - −50
     - 0.96
   * - ff_85
     - 15.9
     - 1.536
     - 34.9
     - 27.3
     - −50
     - 3.79

The skew stays below 37 ps against the 0.13 ns of review case S1, although the lines arrive over 9 ns, because every switch moves on the rising CLK edge. The crossover stays above 1.53 V, 85 % of VDDD, against the row's 80 %, and the common nodes dip by 35 mV at most. The dip row's 50 mV keeps the cascode in saturation at ss_85, where the cell bench gives its least static margin of 74.8 mV, and the dip there is 15.5 mV. A line may change from 50 ps before the falling edge, and must settle 45 ps before the rising edge, so the decoder has nearly the whole low phase of 25 ns. The VDDD current of one ``dac_cell`` reaches 3.79 µA at ff_85, most of it in the drivers whose inputs sit a threshold below VDDD, so 63 cells would draw about 0.24 mA from VDDD there, and the LSB cell, with four times the latches, about 15 µA more. The specification sets no limit on VDDD. The bias lines moved by less than 0.7 mV (VBS) and 1.7 mV (VBC) across the record, from the bench's ideal-current replica, and no row binds them, because the bench reads no output current.

5. Cross-checks
===============

Each figure of the two benches is computed in the bench's own control block, and each kind was compared once with hand values, as the following table lists.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Figure
     - Check
     - Result
   * - skew, crossover, dip, setup, hold, supply
     - ``tests/latch.test`` runs the latch bench unchanged, with each cell replaced by PWL sources of known shape and no kit models. Two gates that start together, rising in 0.1 ns and falling in 0.4 ns, cross 0.08 ns later at 1.44 V, and the case's four transitions give 36.67 ps of skew and 1.20 V of crossover by hand.
     - all 10 cases pass, among them gates swapped, a slow rising gate (0.36 V), a late bit of the LSB cell (0.22 ns), a crossing just inside and just past the 5 ns window, a latch that does not retime (7.00 ns), a broken hold chain and gates that never cross, which void the run
   * - setup
     - ``tests/cases/latch/setup_direct.sp``, a direct run with the lines leading CLK by the measured setup, on the schematic with the earlier driver PMOS of 0.42 µm
     - at tt_27, ss_m40 and ff_85 the switching came 0.5 to 7.4 ps after that with early lines, against 5.7 to 20.6 ps with lines on the edge. It was not repeated with the 0.84 µm drivers
   * - LSB weights, unit, dummies
     - ``tests/lsb.test`` runs the LSB bench on cells edited by hand: a third unit on bit 2 of half A, and splitters of bit 0 twice as wide as the dummy's
     - bit 2 moves by +1 and bit 0 by +1/3 within 0.02 LSB, as the hand values give, and the other bits by less than 0.0005 LSB; the unit reads 250 nA and the dummies 0.25 µA, as the replica's 4 µA gives
   * - least margin of the cell bench
     - ``tests/cell_bench.test`` runs the bench's own lines on margins given in both orders, with one negative
     - the lesser margin, negative ones included (finding L2)

One run of the latch bench on the extracted cells took 32.5 s and held at most 688 MiB, at ff_85 under ``/usr/bin/time``, and one run of the LSB bench 2.5 s and 204 MiB at tt_27. ``signoff run`` makes nine runs of each.

6. Known weaknesses
===================

The following points are open.

- ``lsb_cell`` is 87.82 µm tall, and the row's outline follows it (section 3.3). Two bits a band, with latches narrowed to about 3 µm, would remove two of the four bands, 12.2 µm each. It was not tried.
- The latch nodes are dynamic in the low phase. Their hold was checked for 20 µs only in a throwaway run on the schematic, not on the extracted cell.
- Hold is resolved to 25 ps and reads −50 ps at every corner, so the bench shows only that the figure lies between −75 and −50 ps.
- The skew is read from two updates in one pattern of line arrivals, with the bench's sources driving the lines. The decoder's own drive and wiring are not in it (pending ``rtl:decoder``).
- The setup check of section 5 was made on the schematic before the driver PMOS were widened.
