.. ============================================================================
.. design_review.rst    Findings of the plan's reviews and their coverage
.. ============================================================================

=====================
Design review table
=====================

1. Scope
========

This table lists every finding of the design review of the architecture (*Design review of the architecture*, section 1), every case of the second review of the plan, the findings of the later reviews of the sized DAC, of the cell floor plan and of the row's assembly, and those of the work on the latches, the LSB cell, the bias blocks and the rails of the row. Each entry gives the failing case, its severity, the fix and the test or run that covers it. The status column says whether that test or run is built and what it showed. An entry stays here after it is met.

2. Findings of the design review
================================

The findings R1 to R11 are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A cascode gate fixed at 1.0 V leaves the unit sources in triode, because body effect raises the switch and cascode gate-source voltages. Full scale falls to 201 to 239 µA and the carry DNL reaches −1.45 LSB at tt_27.
     - serious
     - The cascode gate comes from a tracking replica. The LSB cascodes run at the MSB current density.
     - Cell bench ``cell`` on the extracted ``dac_cell`` at all nine corners, rows ``cell_ia``, ``cell_ib``, ``cell_margin_source`` and ``cell_margin_cascode``. Later the dc bench margins.
     - met for the cell: on the extracted ``dac_cell`` of the sized unit, two 0.42/13 µm in series, drawn as a finger array, with its outputs at the lowest output of 1.24 V, at all nine corners the half currents are 1.9995 to 2.0002 µA, the least source margin is 71 mV and the least cascode margin 75 mV, both at ss_85, in ``signoff run``. The source margin of a stack is that of its top device. The bench's own bias replica was retuned for the stack, and the drawn ``bias_local`` must hold the same window. The sizing itself checks both margins at every corner (*Sizing of the synapse DAC*, section 2.2). Fed by the drawn bias chain, ``bias_global`` from an ideal 1 µA IREF and ``bias_local``, the extracted ``dac_cell`` gives half currents of 1.9842 to 1.9924 µA, a least source margin of 70.7 mV and a least cascode margin of 77.6 mV, both at ss_85, in the bias bench (rows ``bias_ia``, ``bias_ib``, ``bias_margin_source`` and ``bias_margin_cascode``, *Bias blocks and loads of the synapse DAC*, section 4). With the low-threshold switch and the clamp of 1.5/0.42 µm (finding V6), the extracted ``dac_cell`` keeps a least source margin of 106.3 mV at ff_m40 and a least cascode margin of 149.1 mV at ss_85 in the cell bench, and 105.2 mV and 153.2 mV in the bias bench, in the ``signoff run`` on 3879576. The dc bench margins are not yet built (pending ``synapse_dac:spec:full_scale``).
   * - R2
     - The printed yield rule at N = 10 and Y = 0.9 gives σ(I)/I = 2.44 %, which yields about 92 % at tt_27 and 75 % at ff_m40, so 40 samples pass the 90 % row only by luck.
     - serious
     - The unit is sized at the corner of highest gm/Id for a predicted yield of 98 % or more on both rows, by a numeric Monte Carlo.
     - Tool test on a case of known σ, predicted yield printed beside the ngspice Monte Carlo.
     - met for the sizing: the numeric Monte Carlo at the printed rule's 2.44 % reads an INL yield of 0.920, and 0.746 at 1.25 times that σ, against 0.926 and 0.757 by hand (``tests/size.test``, cases ``r2-printed`` and ``r2-ff-m40``). ``make size`` sizes the unit at ff_m40, the corner of highest gm/Id, where the INL and DNL yields are 1.000 (*Sizing of the synapse DAC*, section 3.2). The predicted yield beside the ngspice Monte Carlo needs the static bench (pending ``fieldsizer:yield_prediction``).
   * - R3
     - Mismatch sampled at tt_27 alone lets a design that fails at ff_m40 pass.
     - serious
     - ff_m40 is a corner of both yield rows in the locked specification.
     - ``signoff run``, rows ``inl_yield`` and ``dnl_yield``.
     - in the locked specification; the rows are pending until the static bench exists
   * - R4
     - The gain error of each local bias group of 256 units enters every major carry in full, so the DNL yield falls to 0.70 to 0.87.
     - serious
     - The group error is part of the sizing and prediction Monte Carlo, and the replica grows at the unit's current density within a 90 µA bias budget.
     - Tool test with a group-error case, row ``dnl_yield``.
     - met for the sizing: a group error of σ·√2/4 at σ = 2.44 % lowers the DNL yield of the Monte Carlo from 0.989 to 0.705 (``tests/size.test``, case ``r4-groups``), and the sizing grows the replica only while the DNL row misses (case ``replica-least``). At the chosen σ the DNL yield is 1.000 with a 16-unit replica and 26 µA of bias. Measured on the drawn blocks: over 40 samples of the extracted ``bias_global`` and four ``bias_local``, the σ of a group's gain is 0.311 % at tt_27 and 0.371 % at ff_m40, against the 0.299 % and 0.373 % that the sizing assumes, so the sizing input stands (row ``bias_group_sigma``, *Bias blocks and loads of the synapse DAC*, section 5). The bias chain draws 26.9 µA at most with IREF, against the ceiling of 81 µA. The DNL row itself needs the static bench (pending ``synapse_dac:spec:dnl_yield``).
   * - R5
     - A static run of the extracted row costs far more than the first budget, and the DNL fault alone would take about 100 minutes on a third of the cores.
     - serious
     - Levels are solved as operating points with CLK held, ``signoff run -j`` is given twice the core count, and the CI table is rebuilt from timed runs.
     - Timed run on the first extracted netlist, stage times printed by ``.ci/run``.
     - started: one run on the extracted cell is timed and scaled to 3000 transistors in *Mismatch and cost facts of dac_cell*, section 3. A static run was estimated at 60 to 76 s with KLU, which is now set for every simulation, against the 50 s target. One operating point of the extracted row is now timed (*Drawn row of the synapse DAC*, section 7): with resistance it needs 225 Newton iterations at 0.165 to 0.184 s each, 43 to 47 s, after 34 to 49 s of loading and expansion, where the estimate assumed 40 iterations at about 0.02 s (finding W2). ``.ci/run`` prints its stage times. The static bench is not yet built (pending ``synapse_dac:spec:inl_nominal``).
   * - R6
     - In random return-to-zero mode one half carries the code, so the full scale is halved. Two full sub-DACs would exceed the 350 µA supply limit.
     - serious
     - Half scale is the design's choice, stated in the datasheet and the Verilog-A model.
     - dc bench in both modes, stretch row ``full_scale_rz``.
     - not yet built (pending ``synapse_dac:spec:full_scale``, ``views:datasheet``)
   * - R7
     - A gradient check with one sign of each term passes an order that fails on a die turned by 180°.
     - serious
     - Worst case over the four sign combinations and over two reference models, budget 0.2 LSB.
     - Tool tests with both signs and unequal amplitudes in both orders, fault ``sequential_order``.
     - met: ``fieldsizer gradient`` takes the worst over the four sign combinations and over the row's centre and the local blocks. The committed order reads 0.1182 LSB at worst, and a sequential order 1.73 LSB against the centre and 0.381 LSB against the blocks (``make check-gradient``, *Sizing of the synapse DAC*, section 5.3). ``tests/order.test`` holds hand cases on four cells and on the row of 64, the worst signs under unequal amplitudes in both orders, a 16-slot order whose worst lies against the blocks and the budget 0.2 % either side. The fault ``sequential_order`` is caught in ``signoff run``.
   * - R8
     - tcllib's inverse normal accepts any probability, so a yield typed as 90 or 0 writes an absurd unit size.
     - serious
     - A yield outside (0, 1), a non-integer resolution and any non-finite or non-positive result are rejected before writing.
     - Tool tests at 0, 1, 90 and just inside the range, and a garbled input file.
     - met for the rules: ``tests/rules.test`` refuses a yield of 0, 1, 90 and −0.1, accepts 10⁻⁶ and 0.999999, refuses a resolution that is no positive integer, every other input at and just below zero, and every result that is not finite and positive. ``tests/front_end.test`` shows that a bad, garbled, missing or incomplete specification file exits 1 and leaves the output file unwritten (*Sizing rules of fieldsizer*, section 5). ``tests/size.test`` shows the same for the sizing step: a yield of 0, 1 or 98, a garbled number, a non-integer resolution, a missing key, fit file or limits file each exit 1 and write neither the sizes nor a run folder.
   * - R9
     - With a record of M = 64 updates the quantization floor of an ideal 10-bit DAC is 65.0 dBc, below the 66 dBc stretch row.
     - minor
     - The shortest record whose ideal-quantizer floor is 72 dBc or more.
     - sfdr bench test on an ideal quantizer.
     - not yet built (pending ``synapse_dac:spec:sfdr``)
   * - R10
     - The impedance rule needs 1.02 GΩ per unit for 66 dBc, while a half is about 100 MΩ at the tone frequency. A Zo taken at DC overstates the SFDR by 37 dB.
     - minor
     - Zo is taken at the tone frequency on the extracted cell, and the switch length is studied.
     - Cell bench ``cell``, row ``cell_sfdr_rule`` and the stretch rows ``cell_zo``, ``cell_zo_rule`` and ``cell_zo_plain``.
     - started: Zo of half A at 2.5 MHz on the extracted finger array cell of the sized unit is 593 MΩ (ff_m40) to 1272 MΩ, taken as the change of the OUTP admittance when the half is steered there, in the ``signoff run`` of ``make check`` in the ``.ci/run`` of 2026-12-20 on a clean clone. The rule needs 64 MΩ for 60 dBc and gives 79.3 dBc or more. The cell whose units lay along the row read 182 to 266 MΩ and 69.1 dBc or more. Its unit drains carried 19 fF of wiring against 3.5 to 4.6 fF now, which accounts for about half of the rise (*Mismatch and cost facts of dac_cell*, section 4.3). The plain impedance at OUTP is 12.5 to 12.9 MΩ, the cell's code-independent output wiring. The switch length study is not yet built (pending ``synapse_dac:spec:sfdr``).
   * - R11
     - The dc bench held both outputs at 1.5 V while it measured the supply current, so it read load current as well.
     - minor
     - Full scale with the outputs held, supply current with the outputs free.
     - dc bench.
     - not yet built (pending ``synapse_dac:spec:supply``)

3. Cases of the second review
=============================

The second review of the plan was made by reading the plan and the specification, without simulation. None of the parts that its three cases concern is built yet, so each case was recomputed from the plan's figures with the skew rule, the hold response and the element counts, and each held for the plan. The following table lists them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - The latch phase and the decoder's output edge are not defined. If the lines change while the latches are transparent, each line's own delay reaches its switch. By the skew rule, 1 ns of spread gives 42.1 dB at 2.5 MHz, and 60 dBc needs less than 0.13 ns. A decoder in ``d_cosim`` without delays hides this.
     - serious
     - Latches transparent while CLK is high. Decoder and swapper outputs change only after the falling edge, with setup and hold times to the latch. Both sfdr benches spread the line delays by several ns.
     - sfdr and sfdr_rz benches with spread line delays, decoder testbench for the output edge.
     - met for the cells: each half of ``dac_cell`` and each bit half of ``lsb_cell`` has a latch transparent while CLK is high. With lines arriving 2 to 11 ns after the falling edge, the latch bench reads at most 37 ps of skew at all nine corners after extraction, against 0.13 ns in row ``latch_skew``, with a setup of at most 45 ps and a hold of −50 ps (*Latch, drivers and the LSB cell*, section 4.2). The decoder and the sfdr benches are not yet built (pending ``rtl:decoder``, ``synapse_dac:spec:sfdr``).
   * - S2
     - In random return-to-zero mode a gain difference between halves A and B puts an image at fs/2 − f. With σ(I)/I = 2 % and 512 units per half the difference has σ = 0.125 %, and the image after the hold response is −66.0 dBc at one sigma, so about 32 % of dies miss the 66 dBc row. A bench without mismatch cannot show it.
     - serious
     - The A/B gain image is part of the sizing Monte Carlo, with at least 90 % of samples at 66 dBc or more, and sfdr_rz is also run with mismatch.
     - Sizing Monte Carlo, sfdr_rz with mismatch samples.
     - met for the sizing: with the zero-order hold of the output and the record's own content at the image bin (finding T1), the Monte Carlo's image share at σ = 2 % is 0.659, so a third of dies miss as the case says, and it agrees with a numerical integral of the image's shifted Gaussian within 0.001 (``tests/size.test``, cases ``s2-share-0.02`` and ``s2-integral``). The sized unit keeps 0.920 of dies below −66 dBc at ff_m40 with σ = 1.05 %. sfdr_rz with mismatch is not yet built (pending ``fieldsizer:sizing:ab_image``).
   * - S3
     - A neuron in random return-to-zero mode with every weight at code 0 still draws 64 µA per DAC from OUTP, because the returning half sends one element of each pair there. Four DACs draw 256 µA into a single-ended capacitor, and the neuron fires.
     - serious
     - The neuron's input is OUTP alone, with OUTN tied to VDDA. Code 0 draws no current from OUTP, and the neuron's DACs stay in normal mode.
     - Neuron bench at code 0.
     - not yet built (pending ``release3:neuron:outp_only``)

4. Findings of the review of the sized DAC
==========================================

The review of the sized DAC (*Design review of the architecture*, section 5) recomputed the sizing with an independent Monte Carlo, a 1000-pair run of the unit and direct pair runs over widths and lengths. Its findings T1 to T6 are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T1
     - The image share leaves out the quantised record's own content at the image bin, −81.6 dBc after the hold, and with it the share of the 2/14 µm unit at ff_m40 falls from 0.913 to 0.900.
     - serious
     - The DFT of S_A + S_B at the image bin, with its phase, is added to the conjugate of the A/B sum before the magnitude is taken.
     - ``tests/size.test``, cases ``image-content``, ``image-direct``, ``s2-share-*`` and ``s2-integral``.
     - met: the image-bin weights add up to a direct DFT of the quantised record, −81.63 dBc after the hold. One die's Monte Carlo image equals that of its own output record, half A on even and half B on odd updates, within 0.001 dB. The integral with the record's content, 0.659 and 0.950 at σ = 2 % and 0.93 %, agrees with a hand evaluation on the imaginary axis. ``fieldsizer predict`` of the 2/14 µm unit now reads 0.899 at ff_m40, against 0.912 before (*Sizing of the synapse DAC*, section 3.5).
   * - T2
     - res_high_po rises 3.4 % from 27 to 85 °C, so the 1920.7 Ω load left 1.221 V at full scale, or 1.192 V at +5 % full scale, below the 1.24 V at which the margins were taken.
     - serious
     - The load is set and the margins taken at the lowest output over corners, temperature and the full-scale tolerance, with tc1 and tc2 read from the kit's card.
     - ``tests/size.test``, cases ``load-kit-card``, ``load-hand``, ``load-orders``, ``load-card-faults`` and ``load-no-pdk-root``; cell bench at output_low.
     - met: tc1 = 0.514·10⁻³ and tc2 = 1.22·10⁻⁶ at tnom = 30 °C are read from the card. With the highest full-scale current of the ``full_scale`` row, 268.54 µA, the load is 1772.6 Ω and leaves 1.240 V at the 85 °C corners. The sizing's margins and the cell bench's outputs are at that voltage.
   * - T3
     - The W = 2 µm fit reads 3.7 % low at the unit's own geometry, 1.40 % against 1.35 % over 1000 pairs, and the extracted cell read 1.17 % against 1.126 % at ff_m40.
     - serious
     - The chosen unit is confirmed by a 1000-pair deck at its own geometry, current and worst corner, and sized on the larger σ.
     - ``make size``, confirmation ratio in ``sizes.tcl``; ``tests/size.test``, cases ``confirm-*`` and ``loop-*``.
     - met: the chosen stack of two 0.42/13 µm reads 1.0329 % over 1000 pairs at ff_m40 against 1.0540 % fitted, a ratio of 0.980, so it is sized on the fitted σ. The stand-in cases show the search moving on after a confirmed miss and stopping after four runs.
   * - T4
     - The Monte Carlo assumes that cell t follows group t mod 4. With consecutive groups the INL yield at ff_m40 falls to 0.385, and nothing checks the drawn order.
     - serious
     - predict reads each element's group from order.tcl.
     - Test with a consecutive order, and the gradient check.
     - met: the Monte Carlo reads the group of every element and of the LSB cell from ``order.tcl``, and ``sizes.tcl`` names the order. At σ = 1.054 % and ff_m40 the INL yield is 1.000 with the committed order and 0.449 with consecutive groups over 4000 dies (``tests/order.test``, case ``t4-groups``). The search keeps one element of each group in every run of four.
   * - T5
     - Eight of 61 bad inputs to the front end were handled badly, among them a lost ``sizes.spice`` that ``make`` does not rebuild and spec paths read from the current folder.
     - serious
     - Each fault gets a test that fails before its fix.
     - ``tests/front_end.test``, ``tests/size.test``.
     - met: every fault has a case that fails on the revision before the repair and passes after it. Run on that revision, 14 of the 25 cases of ``tests/front_end.test`` and 8 of the 32 of ``tests/rules.test`` failed, among them every new case. ``build/design/sizes.spice`` is a target of ``make netlist``, and case ``make-signoff-files`` checks every build path of the signoff configuration against make's own targets. ``-out`` naming a folder or nothing, and a bad ``-jobs``, are refused before any deck or file is written. Each input of the rules has a range, held in one table and printed by ``bin/fieldsizer help``, with a case just past each end. Paths inside a specification are read from its folder. A folder given as an input file, and each garbled or missing input, is reported with the kind of file. A second run in a claimed run folder is refused, and a run whose make is stopped by SIGTERM or SIGKILL stops its ngspice and writes nothing (cases ``claim-in-use``, ``parent-make-term`` and ``parent-make-kill``). The README lists the make targets with their run times, and the last line of ``make check`` repeats the signoff verdict.
   * - T6
     - The search offered only the W = 0.42 and 2 µm families and chose 2/14 µm, about twice the gate area needed.
     - serious
     - Widths from 0.42 to 4 µm, lengths to the 20 µm bin and stacks past it, with constants that hold at each width and their error at unused widths reported.
     - ``make fit``, ``make size``; *Mismatch fit of nfet_01v8*, section 8.
     - met: families at W = 0.42, 1, 2 and 4 µm, interpolated in 1/W, miss four unused widths by at most −4.15 %. The search over ten widths and stacks of up to three devices chose two 0.42/13 µm in series, 10.92 µm² against 28 µm². Of the review's direct runs, 0.5/20, 0.75/20 and 1/20 µm are predicted 1.7 to 3.1 % low.

5. Findings of the review of the cell floor plan and the bench plan
===================================================================

The review of the cell floor plan and the bench plan (*Design review of the architecture*, section 6) measured the drawn cell, timed runs on a 64-cell probe and probed the front end. Its findings U1 to U11 are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - U1
     - The sized cell laid its 0.42 µm units along the row and measured 27.75 µm × 25.25 µm, 25 % of it unit gate, so 64 cells took 0.045 mm² and the row was about 1.9 mm long.
     - serious
     - Unit array as vertical fingers at the 0.69 µm pitch under shared poly bars, ABBA with end dummies.
     - Cell area and gate share printed by ``signoff``, cell rows at nine corners.
     - met: ``dac_cell`` is drawn as 18 fingers under two shared bars and measures 12.74 µm × 32.12 µm, 409.21 µm² by ``signoff``, with 42.7 % of it unit gate. drc, lvs and pex pass, every row of the cell bench is met at all nine corners after extraction, and two cells side by side pass Magic's full rules (``tests/layout.test``, case ``series2-abutted``). 64 cells take 0.026 mm² and 815.4 µm of row (*Mismatch and cost facts of dac_cell*, section 4). With the latch and drivers the cell measures 12.74 µm × 39.04 µm and 35.1 % unit gate, and the LSB cell, 87.82 µm tall, sets the row's outline at 0.0716 mm² (finding L4).
   * - U2
     - The A/B image taken from the full scales of the two halves weights every element equally and correlates with the true image at only 0.96.
     - serious
     - Per-element A and B currents composed into the alternating record, in a study outside CI.
     - ``make image-check``
     - not yet built (pending ``fieldsizer:sizing:ab_image``)
   * - U3
     - A static run of the 64-cell probe takes 89 s, and operating points after ``alter`` fall back to gmin stepping once the latches are in.
     - serious
     - Static method chosen from timed runs, the budget rebuilt on measured figures.
     - Timed static run, CI stage times.
     - not yet built (pending ``synapse_dac:spec:inl_nominal``)
   * - U4
     - Each end dummy finger under a shared poly bar is a transistor, so the row holds about 250 more devices than counted.
     - minor
     - Counted in the cost budget.
     - Cost report.
     - met for the cell: the netlister writes each dummy finger as a stack like a unit, and LVS meets the devices of the cell, 4 of them in the two dummy fingers, one for one, now 58 with the latches (``tests/netlist.test``, cases ``good-dummies`` and ``series2-dummies``). 64 such cells hold 256 dummy devices. The lvs of the drawn row meets 4009 devices one for one in the ``signoff run`` named in *Drawn row of the synapse DAC*, section 5.
   * - U5
     - The bias ceiling of 90 µA with the 268.8 µA that 1024 units draw at +5 % full scale allows 358.8 µA against the 350 µA supply row.
     - minor
     - Ceiling of 81 µA from the supply and full-scale rows.
     - Sizing test.
     - not yet repaired: ``bias_max`` is still 90 µA in ``design/synapse_dac/dac_spec.tcl``. The sizing uses 26 µA, so the chosen bias meets the supply row.
   * - U6
     - ``signoff`` extracts capacitance only unless a cell asks for rc, so nothing simulated would see the VSS drop along the row.
     - minor
     - rc extraction of the row and a hand check of the VSS rail.
     - Row, dc bench.
     - met for the row: ``synapse_dac`` is extracted with resistance, 111 805 wiring resistors in the ``.ci/run`` on a clean clone of 4bc2fe6. Fed at one end, the row bench reads 1.02 mV at group 0's local block against 0.97 mV by hand (*Drawn row of the synapse DAC*, section 6.3). The dc bench is not yet built (pending ``synapse_dac:spec:full_scale``).
   * - U7
     - The cell bench read gm/Id from two copies of the units, so under mismatch it read their mismatch, from −3.1 to 15.7 at ff_m40.
     - minor
     - One copy, or the figure only without mismatch.
     - Cell bench test.
     - met: the bench solves one probe copy at VBS and 1 mV above it. Row ``cell_gmid_spread`` holds its σ over 40 samples at tt_27 and ff_m40 within 1 % of its mean, and reads 0.16 % at both corners in ``signoff run`` on the cell with its latches. Over 300 samples at ff_m40 the mean lies 0.03 % below the nominal value (*Sizing of the synapse DAC*, section 4.3).
   * - U8
     - Eight of 150 front-end inputs were handled badly.
     - serious
     - Each fault gets a test that fails before its fix.
     - ``tests/front_end.test``
     - not yet repaired
   * - U9
     - VBS carries about 60 pF behind a 4 µA replica, so a transient that starts with the latches out of the operating point's states drifts for microseconds.
     - serious
     - Transient benches start from an operating point at the first update's levels and print the drift of VBS and VBC.
     - sfdr, sfdr_rz and settle benches.
     - not yet built (pending ``synapse_dac:spec:sfdr``, ``synapse_dac:spec:settling``)
   * - U10
     - The sfdr transient takes 770 s and 4 GB a run, so 18 runs pass the CI budget.
     - serious
     - Benches save only the nodes they measure, and the static method and sfdr step are made cheaper before their rows are added.
     - CI stage times, cost report.
     - not yet built (pending ``synapse_dac:spec:sfdr``)
   * - U11
     - An operating point of the 64-cell probe holds 2.76 GB, so 16 row runs at once would need about 48 GB.
     - serious
     - ``-j`` set from memory as well as cores, transient benches at three corners in CI.
     - CI stage times and peak memory.
     - not yet built; no row bench runs in ``signoff run`` yet (pending ``synapse_dac:spec:inl_nominal``). One run of the cell bench holds at most 125 MiB (*Mismatch and cost facts of dac_cell*, section 3.4), and one operating point of the extracted row 3.03 GB in ngspice's own count (*Drawn row of the synapse DAC*, section 7).

6. Findings of the latch and LSB cell work
==========================================

Building the latches and the LSB cell (*Latch, drivers and the LSB cell*) brought up the findings of the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - The dummy splitter of bit 0 drained straight into VDDA at 1.8 V while the bit's splitter drained into a switch at about 1 V, so the two split 52/48 and bit 0 read −0.0517 LSB at ss_m40 on the schematic, past its row's 0.05 LSB.
     - serious
     - The dummy drains through a switch held on by VDDD, as bit 0 does through its on switch.
     - Rows ``lsb_weight0`` to ``lsb_weight3`` at nine corners, ``tests/lsb.test``.
     - met: bit 0 lies within 0.0024 LSB at every corner after extraction
   * - L2
     - The cell bench took its least margin from a vector built by ``compose``, which reads "0.1 -0.05" as one difference, so a negative margin of half B would have printed as a positive one. The margins of every earlier run were positive, so no row was passed by it.
     - serious
     - The lesser of two margins as (a + b − |a − b|) / 2, which fails where a margin is missing.
     - ``tests/cell_bench.test``, on the bench's own lines with margins in both orders.
     - met
   * - L3
     - With driver PMOS of 0.42 µm, the wiring of the extracted cells took the crossover of the switch gates at ff_85 from 1.6 V on the schematic to 1.28 V.
     - serious
     - Driver PMOS of 0.84 µm, which makes their row taller and keeps the cell's width.
     - Row ``latch_crossover``, at least 80 % of VDDD at nine corners.
     - met: 1.54 V or more
   * - L4
     - ``lsb_cell`` is 87.82 µm tall against 39.04 µm for ``dac_cell``, so a row of 64 slots has an outline of 0.0716 mm², over the 0.05 mm² of the stretch row ``area``.
     - minor
     - Two bits a band with narrower latches, which would remove two bands of 12.2 µm.
     - Stretch row ``area`` on the row.
     - not repaired: the drawn row's outline is 0.0867 mm², with the LSB cell setting its height (*Drawn row of the synapse DAC*, section 5.1)

7. Findings of the bias block work
==================================

Drawing the bias blocks and the loads (*Bias blocks and loads of the synapse DAC*) brought up the findings of the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - B1
     - The PMOS diode of the VBS copies needs up to 1.56 V of gate drive at ss_m40, so the NMOS copy that feeds it works at 0.24 V of drain. A single NMOS of 1/8 µm there lost 1.5 % to 3.1 % of its current against the IREF diode, and the half current of the cell fell to 1.936 to 1.967 µA in a throwaway schematic run of the chain.
     - serious
     - Each mirror device is a bottom device of 4/8 µm under a top device of 32/1 µm on the same gate, which holds the bottom devices of the reference and the copies at the same low drain voltage.
     - Rows ``bias_ia`` and ``bias_ib``, within 1 % of 2 µA at nine corners on the extracted blocks.
     - met: 1.9842 to 1.9924 µA
   * - B2
     - The foot of the tracking replica turns about half of a relative error of the VBC current into VBC. With PMOS copies of 1.5/0.75 µm, VBC spread by 34 to 39 mV over 40 samples of the schematic, and the least source margin of a cell among them fell to 26 mV at ff_m40.
     - serious
     - VBC copies of 2/4 µm units, in two rows about a common centroid.
     - Stretch row ``bias_margin_source_spread`` at tt_27 and ff_m40.
     - met: σ of 10.6 and 11.1 mV on the extracted blocks with the clamp of 5/1 µm, 13.4 and 12.7 mV with the clamp of 1.5/0.42 µm, and 12.1 and 11.7 mV with the blocks on the row's rails, each extraction giving the fixed seeds other draws (*Bias blocks and loads of the synapse DAC*, section 5). Rows ``bias_margin_source_3sigma`` and ``bias_margin_cascode_3sigma`` hold the margins with this spread (finding V6).
   * - B3
     - The global array drawn first had its VSS line 0.5 µm above its bottom, where it would have joined the VBS line of the cell beside it, and an n-well 0.21 µm inside its sides, 1.06 µm short of the spacing to a neighbour's latch well.
     - serious
     - VSS at the height of ``dac_cell``'s VSS line, every other line 0.3 µm short of the sides, the n-well 1.27 µm and the taps 0.4 µm inside.
     - ``tests/bias_layout.test``, cases ``abutted-global`` and ``abutted-close``, in Magic's full rules between two ``dac_cell``.
     - met
   * - B4
     - The half current spreads by 1.28 % at tt_27 and 1.52 % at ff_m40 over 40 samples, mostly through the NMOS mirror and the PMOS diode, which every group shares. With the nominal offset of −0.6 %, about 0.2 % of dies at ff_m40 fall outside the ±5 % of the full-scale row before any error of IREF.
     - minor
     - A larger NMOS mirror, which the height of the two-slot array does not hold. Widening its bottom devices from 2/8 to 4/8 µm lowered the spread at ff_m40 from 1.78 % to 1.52 %.
     - Stretch row ``bias_ia_spread``.
     - not repaired; the full-scale rows are nominal
   * - B5
     - The error check of ``tests/lsb.test`` and ``tests/cell_bench.test`` wrote ``\b`` in a Tcl regular expression, which Tcl reads as a backspace, so an ngspice error line never matched. A failed run was still caught by its missing figures.
     - minor
     - ``\y``, Tcl's word boundary.
     - Both suites, which pass with the check in force.
     - met
   * - B6
     - The load's length for a value just above its heads' 221 Ω came out at zero or below and would have been written to the netlist.
     - minor
     - ``bias::load_length`` refuses a length under the kit's least length of 0.5 µm.
     - ``tests/load.test``, case ``least-length``, and ``tests/netlist.test``, case ``bad-load``.
     - met

8. Findings of the review of the row's assembly
===============================================

The review of the row's assembly (*Design review of the architecture*, section 7) abutted the drawn blocks, counted the extracted devices, read the job handling of ``signoff`` and sampled the extracted bias chain and cell with 100 new seeds. Its findings V1 to V6, and the change of the locked corners that came with it, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - The blocks add up to 0.0368 mm², but 71 slots at the height of ``lsb_cell``, 87.82 µm, give an outline of 904.5 µm × 87.82 µm, 0.0794 mm², over the 0.05 mm² of the stretch row ``area``.
     - serious
     - First row at the present heights, then every block at the height of ``dac_cell`` with slot counts from the specification.
     - ``synapse_dac.area_um2`` in ``signoff run``.
     - first step drawn: the row at the blocks' own heights is 904.54 µm × 95.86 µm, 0.0867 mm², over the stretch row, while its blocks add up to 0.0372 mm² (*Drawn row of the synapse DAC*, section 5.1). The band under the blocks for the VSS strap and the global array's tracks takes 8.04 µm of the height. At the height of ``dac_cell`` over the same band the outline would be about 0.0450 mm². The second step is not drawn.
   * - V2
     - The drawn VSS carries 283 µA to one pin, so group 0's local block sits 1.26 mV above its end cell, four times the 0.3 mV rule, in a sawtooth that the gradient cases do not describe.
     - serious
     - VSS pins at both ends and the centre, a metal 4 strap over the row, benches fed at the pins, rc extraction of the row.
     - Row extracted with resistance, static bench.
     - repaired otherwise: VSS has pins at both ends and the centre and a metal 4 strap over the row, tied to the VSS rail in every slot, and the row is extracted with resistance. ``signoff`` gives VSS one port node, at the right-end pin, so the benches feed VSS there alone (finding W1), and the strap is 5.0 µm wide so that the rule holds with that feed. The row bench reads at most 0.174 mV between a cell and its local block at tt_27 (*Drawn row of the synapse DAC*, section 6.3). The static bench is not yet built (pending ``synapse_dac:spec:inl_nominal``).
   * - V3
     - ``dac_cell``, ``lsb_cell`` and ``bias_local`` run VBS and VBC from edge to edge, so two seams would join the lines of two groups. The load carries OUTP, OUTN and VDDA at other heights, and only ``lsb_cell`` carries VDDA.
     - serious
     - A group-end variant of ``dac_cell``, the load on the row's heights, a VDDA track in every block, one table of rails.
     - lvs of ``synapse_dac``, abutment tests of every neighbour pair.
     - repaired for the blocks: every generator reads one rail plan, whose table is in *Rails and seams of the synapse DAC row*, section 2, and every block carries the rails there, VDDA included. ``dac_cell_end`` stops VBS and VBC 0.30 µm short of its right side and sits left of each seam between groups. The review's two mirrored copies 0.15 µm short cannot abut, because ``dac_cell`` breaks poly.2 with its right sides together and difftap.3 with its left sides together (``tests/abutment.test``, cases ``mirror-right`` and ``mirror-left``). The load is redrawn on the row's rails. In ``tests/abutment.test`` all thirteen pairs pass both decks, join their rails and keep VBS and VBC to their group, and ``dac_cell_end`` passes drc, lvs, pex and its rows in the ``signoff run`` on 84871c4. The lvs of the drawn row meets its four groups and 4009 devices in the ``signoff run`` named in *Drawn row of the synapse DAC*, section 5.
   * - V4
     - The row's 4007 transistors need about 3.2 GB an operating point, and CI's ``-j 16`` would start runs needing 51 to 74 GB on 23 GiB.
     - serious
     - ``-j`` from memory, the 15-unit fault held by ``spec:dnl_nominal``, the transient corner lists set in the lock.
     - CI stage times and peak memory in the cost report.
     - not yet repaired; no row bench runs yet (pending ``synapse_dac:spec:inl_nominal`` and ``fault:msb_15_units``)
   * - V5
     - At every ``dac_cell``\|``bias_local`` seam the tap hints leave a 0.28 µm psdm neck, and the global array's bottom hint ends 0.33 µm from its neighbour's, both under 0.38 µm.
     - minor
     - The local block's top tap at the height of ``dac_cell``'s, the global array's hint run out to its side.
     - drc of ``synapse_dac``.
     - repaired for the blocks: the local block's tap lies under the high shield, where ``dac_cell`` has its tap. A hint run out to the global array's side would stand 0.055 µm from a cell's bottom tap implant, so the global array's bottom tap moved to 0.45 µm inside its sides instead, which leaves the kit's 0.38 µm. ``tests/abutment.test`` passes both pairs in the kit's deck and breaks psdm.1 0.01 µm closer. The drc of the drawn row, whose blocks Magic writes as drawn, finds nothing in the ``signoff run`` named in *Drawn row of the synapse DAC*, section 5.
   * - V6
     - The least cascode margin of a cell spreads by 44 to 45 mV over mismatch, set by the minimum-size switch's threshold. At ss_85, 45 of 100 new-seed samples have a half under 50 mV and 11 a cascode in triode, so nearly every die has cascodes in triode there. The sizing checked the margins at the nominal point only.
     - serious
     - The sizing holds each margin 50 mV above zero at 3.7745 σ below its centre, with σ from a deck of 200 halves of switch, cascode and unit, for every offered switch. The low-threshold switch at minimum size serves with the unit of least area. The clamp of the tracking replica is 1.5/0.42 µm, so that the source margin takes part of the room gained.
     - Rows ``bias_margin_source_3sigma`` and ``bias_margin_cascode_3sigma`` at ss_85, tt_27 and ff_m40, ``make check-margins``, ``tests/size.test`` cases ``margin-*``, ``loop-spread-*`` and ``switch-choice``, ``tests/bias.test`` case ``bias-halves-orders``.
     - met: three σ below the mean of 40 samples the least source margin keeps 73.0, 90.7 and 64.4 mV and the least cascode margin 91.6, 258.1 and 456.2 mV at ss_85, tt_27 and ff_m40 in the ``signoff run`` on 84871c4, against 36.0 and −57.0 mV at ss_85 before. The sizing's σ agrees with the bench's spread of one half's own devices within 6 % at tt_27 and ss_85 (*Sizing of the synapse DAC*, sections 3.7 and 4.4). The spread of VBC, about 11 mV of source margin, is held by the rows and not by the sizing's k σ. The low-threshold switch takes its headroom from its own drain: at ff_85 it keeps 127 mV of drain-source voltage at the lowest output, and Zo of half A there falls from 585 to 222 MΩ, which leaves 70.8 dBc in row ``cell_sfdr_rule`` against 60 dBc. No row holds the switch's own margin.
   * - Corners
     - The locked corners set no resistor corner, so the loads were simulated on the typical sheet, and their high end of 2085 Ω at 85 °C rested on the sizing's own arithmetic.
     - minor
     - The locked ss corners take the kit's high resistor and capacitor corner and the ff corners the low one.
     - Row ``load_low`` and every row of the cell, LSB, latch and bias benches at nine corners.
     - met: with the lock of 745761a every row stays met, and the lowest loaded output at ss_85 reads 1.248 V against 1.24 V, with the load at 2055.7 Ω, in the ``signoff run`` on 3879576

8.1 Findings of the rail work
-----------------------------

Drawing the blocks on one rail plan brought up the findings of the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - A1
     - The cost bench placed each cell with the ports of the cell before the latches. Since the latches came, its cells had VBS at 0 V, VBC on the VBS source and VDDD on the VBC source, so every run of the bench since then timed cells that carried no current. Its test used a stand-in cell with the same old ports, so it could not see this. The figures of *Mismatch and cost facts of dac_cell*, section 3, were taken before the latches and are not affected.
     - minor
     - The deck follows the port order of the committed netlist, and the stand-in cells of the test follow it too.
     - ``tests/cost.test``, case ``cost-wiring``, which reads the port of every node of a written deck from the committed netlist.
     - repaired
   * - A2
     - With Magic's full rules loaded, Magic's extraction finds no res_high_po device in the load of a pair, and the load drops out of the pair's netlist.
     - minor
     - The abutment tests extract each pair before they run Magic's rules on it.
     - ``tests/abutment.test``, cases ``abut-*`` with the load, which need both blocks in the netlist.
     - worked round in the tests; ``signoff`` runs drc and extraction in separate runs of Magic

8.2 Findings of the row work
----------------------------

Drawing and extracting the row brought up the findings of the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - W1
     - ``signoff`` extracts VSS of the row with one port node, at its right-end pin, so every bench feeds VSS at one end, not at the three pins of *fieldsizer architecture*, section 5. With the planned strap of 1.2 µm the row bench put the cells of group 3 up to 0.478 mV from their local block, against the 0.3 mV rule, and group 0's block 2.55 mV above the pin.
     - serious
     - The strap is 5.0 µm wide, sized for the whole current entering at one end.
     - Row bench, figure ``vss_span_mv``, by ``signoff sim``; ``tests/row.test``, case ``drawn-strap``.
     - met: 0.174 mV at tt_27 (*Drawn row of the synapse DAC*, section 6.3)
   * - W2
     - The row extracted with resistance holds 111 814 resistors and 28 194 capacitors beside its 4009 devices. Its operating point needs gmin stepping and 225 Newton iterations at 0.165 to 0.184 s each, 43 to 47 s, against 32 iterations and 0.9 to 1.4 s on the schematic.
     - serious
     - None here. The static bench is planned on the measured figures.
     - Cost table of *Drawn row of the synapse DAC*, section 7.
     - open (pending ``synapse_dac:spec:inl_nominal``)
   * - W3
     - The LSB cell has no group-end variant. Once the loads' slot entered the order's geometry, the search put the LSB cell in slot 47, where it would join VBS2 to VBS3.
     - minor
     - The search keeps the LSB cell out of the group-end slots, and the row generator and the netlister refuse an order that puts it there.
     - ``tests/order.test``, case ``committed-order``; ``tests/row.test``, cases ``plan-lsb-group-end`` and ``bad-order-lsb``.
     - repaired
   * - W4
     - A metal 4 plate over 3 µm wide needs 0.4 µm to other metal 4. Once the strap was 5.0 µm wide, the pads of the risers on the first track stood 0.30 µm from it, and the drc of the row in the ``.ci/run`` on a clean clone of f4bf4a6 found 4 marks of m4.5ab in the kit's deck and 16 of met4.5b in Magic's rules.
     - minor
     - The first track lies 0.45 µm from the strap.
     - drc of ``synapse_dac``.
     - repaired
   * - W5
     - The deliberate test bug ``sequential_order`` patches the committed order, whose header changed when the order was searched again, so the patch no longer applied and the fault failed to run in the same ``.ci/run``.
     - minor
     - The patch is written again against the new order.
     - The faults check of ``signoff run``.
     - repaired

9. Cases found sound
====================

The design review and the review of the cell floor plan also worked cases that did not fail. The following table gives the test that holds each of them.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Case
     - Covered by
     - Status
   * - A 15-unit MSB cell gives −1 LSB of DNL at its transition, so it cannot escape the DNL row.
     - Fault ``msb_15_units``, which must fail ``spec:dnl_yield``.
     - not yet built (pending ``fault:msb_15_units``)
   * - A metal strap across a cascode is caught by LVS, because the shorted device is dropped and one net disappears.
     - Fault ``cascode_short`` (``tests/faults/cascode_short.patch``), which must fail ``lvs``.
     - caught by ``lvs`` of ``dac_cell`` in ``signoff run``, with the patch made again for the generator that draws the band of switches and latches
   * - The LFSR's period is exactly 2^35 − 1, so all zeros is its only lock-up state, and reset loads a non-zero seed.
     - LFSR testbench against a Tcl reference model.
     - not yet built (pending ``rtl:lfsr``)
   * - The commonest seam of the row, ``dac_cell`` beside ``dac_cell``, is clean: the next cell's poly bars stand 0.235 µm from the spine, against 0.21 µm.
     - ``tests/abutment.test``, case ``abut-dac_cell-dac_cell`` in the kit's KLayout deck and Magic's full rules, and case ``closer-dac_cell-dac_cell``.
     - passes, and 0.01 µm closer breaks difftap.3, on 84871c4
   * - Two poly bars 0.21 µm apart over an uncontacted node, at the finger pitch of 0.42 µm plus the 0.27 µm diffusion spacing, break no rule of the kit.
     - ``drc`` of ``dac_cell``, in the kit's KLayout deck and Magic's full rules.
     - passes in ``signoff run`` on the finger array cell
