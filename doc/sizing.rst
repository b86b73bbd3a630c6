.. ============================================================================
.. sizing.rst    Sizing of the synapse DAC by fieldsizer
.. ============================================================================

================================
Sizing of the synapse DAC
================================

1. Scope
========

This report describes how ``fieldsizer size`` turns the DAC specification ``design/synapse_dac/dac_spec.tcl`` into the device sizes of ``design/synapse_dac/sizes.tcl``, and what the sized DAC is predicted to yield. Unless a section names another command, every figure comes from ``make`` on 2026-12-20 on this machine (8 cores), with ngspice 45, the SKY130A kit under ``$PDK_ROOT`` and the fitted constants of *Mismatch fit of nfet_01v8*, at the revision that adds the placement order. That run wrote ``build/order/order.tcl`` and ``build/size/sizes.tcl``, which are committed as ``design/synapse_dac/order.tcl`` and ``sizes.tcl``. It chose the same devices as the earlier run of the width search, and of its figures only the image shares moved, by at most 0.0007, because the Monte Carlo now takes each element's group from the order. ``make`` then writes the cell netlist and the layout from it, so the chain from specification to GDS is one job. The margins over mismatch of sections 2.6 and 3.7 come from ``make`` at the revision that adds them (e462052), run with 8 jobs on 2026-12-20 beside other work on the machine. That run kept every size of the earlier one and changed only the switch device and the margin figures of the file.

2. Method
=========

2.1 Specification
-----------------

The specification file is a Tcl dict with comments. INL and DNL limits and the conditions of each corner are read from the ``[[corner]]`` tables of the locked limits file, so the sizing follows the specification's own corners. The paths of the limits file, the fit files, the width check, the order and the resistor card are read from the specification's own folder, so the tool reads the same files from whichever folder it is run. The inputs are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Meaning
   * - ``bits``, ``thermometer_bits``
     - 10, 6
     - 63 thermometer cells of 16 units and a binary LSB cell
   * - ``unit_current``
     - 250 nA
     - current of one unit source
   * - ``limits``, ``corners``
     - the nine corners
     - tt, ss and ff at −40, 27 and 85 °C, 1.8 V, with ``inl_limit_lsb`` = 1 and ``dnl_limit_lsb`` = 0.5
   * - ``full_scale_row``
     - ``full_scale``
     - the row of the limits file whose maximum, 268.54 µA, is the highest full-scale current
   * - ``inl_yield``, ``dnl_yield``
     - 0.98, 0.98
     - predicted yield of each row at the worst corner
   * - ``image_dbc``, ``image_share``
     - −66 dBc, 0.90
     - share of dies whose A/B image stays below the limit
   * - ``record``, ``cycles``
     - 256, 31
     - coherent tone of the sfdr benches
   * - ``dies``, ``seed``
     - 10 000, 20261219
     - numeric Monte Carlo
   * - ``fits``, ``width_check``
     - four families, the width check
     - fitted width families W = 0.42, 1, 2 and 4 µm, and the check of their interpolation at unused widths
   * - ``widths``, ``series_max``, ``length_step``
     - ten widths, 3, 1 µm
     - candidate widths from 0.42 to 4 µm, the longest stack and the length grid
   * - ``confirm_pairs``, ``confirm_seed``, ``confirm_runs``
     - 1000, 20261220, 4
     - the chosen unit's own pair deck and the most such runs
   * - ``groups``, ``replica_units``
     - 4, 16 to 64
     - local bias groups and the replica sizes offered
   * - ``order``, ``local_width``, ``global_width``
     - the built order, 1, 1
     - the placement order whose groups the Monte Carlo reads, and the widths of a local block and of the global array in slot pitches
   * - ``gradient_linear``, ``gradient_quadratic``, ``gradient_budget``
     - 1 %, 1 %, 0.2 LSB
     - span of each gradient term over the row, and the INL budget of the gradient check
   * - ``tracking_current``, ``global_current``
     - 2 µA, 2 µA
     - current of each cascode tracking replica and of the global array
   * - ``bias_first``, ``bias_max``
     - 30 µA, 90 µA
     - bias budget, first cut and limit
   * - ``output_low``, ``load_spread``
     - 1.24 V, 0.14
     - lowest output at full scale, and the high end of the res_high_po sheet
   * - ``load_device``, ``resistor_models``
     - res_high_po, the kit's card
     - the load and the card whose tc1, tc2 and tnom are read
   * - ``margin``, ``source_target``
     - 50 mV, 100 mV
     - least Vds − Vdsat, and the unit's margin that the bias aims at
   * - ``margin_yield``, ``margin_copies``, ``margin_seed``, ``margin_runs``
     - 0.98, 200, 20261221, 4
     - share of dies in which every margin of the row holds, the halves of each spread deck, its seed, and the most units whose spread is run for one switch
   * - ``margin_agreement``
     - 0.25
     - largest relative difference between the sizing's margin σ and the bias bench's spread at tt_27 and ss_85
   * - ``switch_devices``
     - nfet_01v8, nfet_01v8_lvt
     - kit devices offered for the switch, at ``switch_w`` and ``switch_l``
   * - cascode, switch, splitter
     - 0.42/1, 0.42/0.15, 0.42/4
     - fixed sizes

A missing or unknown key, a garbled number, a yield outside the open interval (0, 1), a switch device other than the two offered, a spread deck of fewer than 10 or more than 1000 halves, a resolution outside 1 to 16 bits, a missing fit, width check, limits or card file, a folder given in place of a file, a width outside the fitted ones, a corner that the limits file lacks, a card without one coefficient and an output_low above a corner's supply each stop the tool with a message that names the key, before anything is written.

2.2 Candidates and operating points
-----------------------------------

Each width of the ``widths`` list offers a single device at every length from 4 to 20 µm in steps of 1 µm, and stacks of two and three equal devices where the stack is longer than one device fewer could be: two devices of 11 to 20 µm and three of 14 to 20 µm. The kit's nfet_01v8 has no model bin beyond 20.2 µm, so the stack is how a unit reaches a longer channel. Each width takes A_VT and A_β from its two nearest fitted families, linearly in 1/W, as the kit scales a device's threshold offset (*Mismatch fit of nfet_01v8*, section 8). The ten widths give 340 candidates.

For each corner and width one ngspice deck holds one half cell per candidate, with one thread and its own run folder. Eight unit sources mirror a diode of the same stack at their own current, with the drain of their top device held at its Vdsat plus 100 mV. A diode-connected cascode carries the half's 2 µA with its source at the same voltage, which gives the cascode gate voltage. One switch of each offered device carries 2 µA from an output held at the lowest output of section 2.5 and sets its own common node. The deck reads the unit's margin, the top device's Vds − Vdsat, the cascode gate voltage and the cascode's margin, Vcommon − Vsource − Vdsat, once for each switch. A deck that fails is split in two and both halves are run again, until each candidate that fails stands alone, and such a candidate is dropped and listed. In this run 0.42/20 fails at ss_27, ss_m40 and ss_85, alone and in both stacks, where the operating point meets a singular matrix at the unit's nodes.

A stack's gm is built from the bottom up with the kit's gm, gmbs and gds of each device. Below any node the devices act as I = Σ c_k·v_k + r·v, where v_k are the gate voltages and v is the node's. The device above, with g = gm + gmbs + gds, scales every c_k by g/(r + g), adds its own weight gm·r/(r + g) and leaves r' = gds·r/(r + g). The gm/Id of the unit is Σ c_k / Id. A threshold offset of σ_VT in each device spreads the current by σ_VT·√(Σ c_k²), which is the spread of one device of the whole stack's area at an effective gm/Id of √(n·Σ c_k²) / Id. The top device, in saturation, carries the larger weight, so a stack of two is about 6 % worse than one device of twice the length with equal weights would be. The unit's σ(I)/I at each corner is σ = √((gm/Id)²·A_VT² + A_β²) / √(2·n·W·L) with that effective gm/Id, and the corner of highest effective gm/Id sets the sizing. A separate deck at each corner gives the gm/Id of the splitter, whose bit 0 error is half its pair spread.

2.3 Numeric Monte Carlo
-----------------------

The Monte Carlo (``fieldsizer/predict.tcl``) draws 10 000 dies with Tcl's own generator and a fixed seed, and every corner and candidate sees the same draws. Each die holds the following errors.

* Each half of each thermometer cell, drawn as one Gaussian of √8 unit errors.
* Each bit of the LSB cell, per half, from its 4, 2 or 1 units, and bit 0 from one unit with the splitter's error.
* The gain of each of the four local bias groups. The replica of n units gives σ/√n, and the PMOS copy into the block is taken as sized for the same σ, so the group's σ is σ·√(2/n). The group of each thermometer cell and of the LSB cell is read from the placement order of section 5.

In normal mode both halves carry the code, and INL and DNL are taken against the endpoint line. The INL of a segmented code is the sum of a coarse and a fine part, so its extremes come from 64 plus 16 levels. The DNL is taken inside a segment and at each of the 63 carries. In random return-to-zero mode half A carries the code on even updates and half B on odd ones, so the output is (S_A + S_B)/2 + (−1)ⁿ·(S_A − S_B)/2. At the image bin, fs/2 − f, the second term gives the conjugate of DFT(S_A − S_B) at the tone's bin, and the first term the DFT of S_A + S_B at the image bin. That is the quantised record's own content there, −81.6 dBc after the hold for 31 cycles in 256, plus the error of the sum. Both come from complex weights of each element and bit over the 256 codes of the tone, and they are added with their phases before the magnitude is taken. For this tone both lie on the imaginary axis, so the record's content adds to the A/B image along the same line. The ratio to |DFT(code)| at the tone's bin is multiplied by the zero-order hold's response at the image over that at the tone, 0.799, because the sfdr_rz bench analyses the held output. The load's time constant changes that ratio by 0.06 dB and is left out.

2.4 Choice and confirmation of the unit
---------------------------------------

The search runs once for each offered switch. The candidates whose margins hold at every corner with that switch (section 2.6) are sorted by their worst-corner σ, and a bisection finds the largest σ that meets all three targets there. Among the candidates at or below that σ, the one of least unit area is checked by its own Monte Carlo. For each candidate the replica starts at 16 units and grows through the offered sizes only while the DNL row misses and the bias stays within 90 µA. The cascode, switch and splitter sizes are those of the specification, checked by the margins of section 2.6. Of the units that the switches give, the one of least area is kept with its switch, and at equal area the switch listed first.

The chosen unit is then confirmed by a deck of 1000 pairs of its own stack, each device drawing its own offset, at its own drain voltage and at the corner of its highest gm/Id, with a fixed seed, one thread and its own run folder. The gate is moved once by a Newton step on the logarithm of the bank's mean current, so that the mean lands at 250 nA, and the mean must end within 2 % of it. The unit's σ is the pair spread over √2. The unit is sized on the larger of the fitted and the confirmed σ at every corner. If it then misses a target, the search goes on with every candidate not yet confirmed taken at the fitted σ times the largest ratio found so far, and stops with a miss after four confirmation runs.

2.5 Load
--------

The load is set at the lowest output over corners, temperature and the full-scale tolerance. The highest full-scale current is the maximum of the specification's ``full_scale`` row, 268.54 µA. The temperature coefficients of the res_high_po body, tc1 = 0.514·10⁻³ and tc2 = 1.22·10⁻⁶ at tnom = 30 °C, are read from the kit's card ``models_resistors.spice``, where they stand as two ``.param`` lines. At each corner the load must leave output_low, 1.24 V, across the high end of the sheet, 1.14 times nominal, at the corner's temperature. The corner that needs the least load sets it, and the margins of section 2.2 are taken at that output. The factor is applied to the whole resistor, although the kit gives the head resistance no temperature coefficient, which errs on the low side of the output.

2.6 Margins over mismatch
-------------------------

A margin that holds at the nominal point can still fail in many halves of a row. The minimum-size switch sets the common node, and under mismatch its threshold moves that node, and with it the cascode's margin, by tens of millivolts. Each of the two margins of a half must therefore hold at least ``margin`` above zero at k σ below its centre, at every corner. A row holds 63 thermometer cells of two halves with two margins each, 252 margins. For all of them to hold in 98 % of dies, each may fail in 1 − 0.98^(1/252) = 8.0·10⁻⁵ of draws, so k = 3.7745.

The σ of each margin comes from a spread deck at each corner. It holds 200 independent halves, each a unit stack of eight units in one instance with its ``mult``, a cascode and the switch that is on, with every device drawing its own offset and a fixed seed. The unit gates sit at the candidate's VBS and the cascode gates at its VBC, both from the operating-point deck, and the outputs at the lowest output. The bias lines are thus ideal, so the deck gives the spread of one half's own devices. The centre of a margin is the lesser of its nominal value and its mean over the halves. The cascode in the operating-point deck is a diode, so its drain sits higher than in a cell and the kit's drain-induced barrier lowering puts its source about 9 mV above the cell's at ss_85. The mean of the spread deck sees the cell's drain.

A spread deck of every candidate would cost nine decks each, so the decks run only for the unit that the search picks. The margins of a candidate without decks of its own take the largest σ met so far at each corner, which depends mostly on the switch and the cascode, and none before the first deck. A picked unit whose margins miss is set aside, the candidates are assessed again, and the search goes on, for at most ``margin_runs`` units a switch. The sizes file records the switch, k and the σ of both margins at every corner.

3. Results
==========

3.1 Sizes
---------

The chosen sizes are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Note
   * - unit source
     - two 0.42/13 µm in series, 8 units a half
     - 10.92 µm² of gate, σ(I)/I = 1.054 % at ff_m40
   * - cascode
     - 0.42/1 µm
     - gate 1.224 to 1.427 V over the corners
   * - switch
     - 0.42/0.15 µm, nfet_01v8_lvt
     - minimum size, low threshold (section 3.7)
   * - splitter
     - 0.42/4 µm, two equal
     - as before
   * - local replica
     - 16 units
     - group σ 0.373 %, PMOS copy target σ 0.264 %
   * - load
     - 1772.6 Ω at 30 °C
     - 2085.4 Ω at the high end of the sheet and 85 °C
   * - bias current
     - 26 µA
     - within the 30 µA first cut

3.2 Predicted yields per corner
-------------------------------

The predictions at each corner's effective gm/Id are given in the following table. The INL and DNL yields of the Monte Carlo, and its image share, are beside the INL yield that the printed yield rule and its original form give for the same σ.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm/Id (V⁻¹)
     - σ(I)/I (%)
     - INL yield, Monte Carlo
     - DNL yield, Monte Carlo
     - Image share
     - INL yield, printed rule
     - INL yield, original form
   * - tt_27
     - 5.122
     - 0.8456
     - 1.0000
     - 1.0000
     - 0.9661
     - 1.0000
     - 0.9354
   * - tt_m40
     - 6.056
     - 0.9935
     - 1.0000
     - 1.0000
     - 0.9348
     - 1.0000
     - 0.8842
   * - tt_85
     - 4.571
     - 0.7590
     - 1.0000
     - 1.0000
     - 0.9786
     - 1.0000
     - 0.9605
   * - ss_27
     - 4.803
     - 0.7955
     - 1.0000
     - 1.0000
     - 0.9731
     - 1.0000
     - 0.9505
   * - ss_m40
     - 5.654
     - 0.9297
     - 1.0000
     - 1.0000
     - 0.9487
     - 1.0000
     - 0.9072
   * - ss_85
     - 4.298
     - 0.7162
     - 1.0000
     - 1.0000
     - 0.9855
     - 1.0000
     - 0.9709
   * - ff_27
     - 5.424
     - 0.8933
     - 1.0000
     - 1.0000
     - 0.9554
     - 1.0000
     - 0.9197
   * - ff_m40
     - 6.437
     - 1.0540
     - 1.0000
     - 1.0000
     - 0.9199
     - 1.0000
     - 0.8618
   * - ff_85
     - 4.830
     - 0.7997
     - 1.0000
     - 1.0000
     - 0.9725
     - 1.0000
     - 0.9493

Every target is met at ff_m40, the corner of highest gm/Id. The image is the binding target, with a share of 0.9199 against 0.90, a margin of 0.020 or about seven sampling errors of 10 000 dies. The INL and DNL yields are 1.0000 against 0.98. The next shorter stack, two 0.42/12 µm at 10.08 µm², reads σ = 1.140 % and misses the image share. The two forms of the yield rule disagree by up to 14 points at this σ. The printed form reads 1.0 like the Monte Carlo. At N = 10 the original form asks for 1/(2√C) of the printed rule's σ, where C is the rule's yield constant (*Sizing rules of fieldsizer*), so 0.39 of it at 90 % yield and 0.33 at 98 %, and at this σ it reads 0.86 to 0.97. Which one predicts the ngspice INL yield is left to the static bench (pending ``fieldsizer:yield_prediction``).

3.3 Confirmation of the unit
----------------------------

One confirmation run was needed. Its figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Unit
     - Corner
     - Pairs
     - Fitted σ (%)
     - Confirmed σ (%)
     - Ratio
   * - 0.42/13 µm × 2
     - ff_m40
     - 1000
     - 1.0540
     - 1.0329
     - 0.980

The confirmed σ lies 2 % under the fitted one, within the 2.2 % standard error of a σ from 1000 pairs, so the unit is sized on the fitted σ. ``sizes.tcl`` records both, with the ratio.

3.4 Load and headroom
---------------------

The 85 °C corners need the least load, so they set it. The lowest output at full scale is 1.240 V at tt_85, ss_85 and ff_85, 1.258 V at 27 °C and 1.274 V at −40 °C. The least margins of the unit, the top device's Vds − Vdsat, are 99.6 to 99.9 mV, as the bias aims. With the standard switch the least cascode margin was 58.5 mV at ss_85, and with the low-threshold switch it is 175.4 mV there. Before the load was set at temperature, it was 1920.7 Ω and left 1.221 V at 85 °C, or 1.192 V at the top of the full-scale tolerance, below the 1.24 V at which the margins were taken. With the standard switch the stacks of two 0.42 µm devices of 14 µm and longer lost the cascode margin at ss_85, because their top device's drain sits higher. With the low-threshold switch two of 14 µm keep it, and the stacks of 19 µm and longer still lose it.

3.5 Candidates not chosen
-------------------------

Of the 340 candidates, 315 keep their margins at every corner with the low-threshold switch, 22 lose them and 3 are dropped. The margins count at k σ below their centre with the σ of the chosen unit's spread decks, the only ones that ran for this switch. With the standard switch 304 kept the nominal margins. The fitted σ of some of them at ff_m40, beside the direct 400-pair runs of the review of the sized DAC (seed 17, ff, −40 °C, 250 nA) where it gives one, is listed in the following table.

.. list-table::
   :header-rows: 1

   * - Unit (µm)
     - Area (µm²)
     - Fitted σ (%)
     - Review's run (%)
     - Headroom
   * - 0.42/19
     - 7.98
     - 1.331
     -
     - kept
   * - 0.5/20
     - 10.00
     - 1.193
     - 1.213
     - kept
   * - 0.42/12 × 2
     - 10.08
     - 1.140
     -
     - kept
   * - 0.42/13 × 2
     - 10.92
     - 1.054
     -
     - kept
   * - 0.42/14 × 2
     - 11.76
     - 0.980
     -
     - kept
   * - 0.5/12 × 2
     - 12.00
     - 1.064
     -
     - kept
   * - 0.6/20
     - 12.00
     - 1.121
     -
     - kept
   * - 0.75/20
     - 15.00
     - 1.047
     - 1.075
     - kept
   * - 1/20
     - 20.00
     - 0.972
     - 1.003
     - kept
   * - 2/14
     - 28.00
     - 1.126
     - 1.200
     - kept

The fitted σ lies 1.7 to 6.2 % under the review's runs. A σ from 400 pairs has a standard error of 3.5 %, and the 2/14 µm unit was already found 3.7 % low at tt_27 in that review, which is why the chosen unit is confirmed by its own deck. At 250 nA a narrow, long unit runs at a higher overdrive, so its gm/Id and its current mismatch for a given area are lower. The previous unit, 2/14 µm, is now at 1.126 % and 0.899 of image share with the record's content, so it would miss the target.

3.6 Area
--------

The 1024 unit sources hold 11 182 µm² of gate, against 28 672 µm² for the 2/14 µm unit. The drawn ``dac_cell`` of the new unit is 27.75 × 25.25 µm, 700.7 µm² by its outline and 709.66 µm² by the area figure of ``signoff run``, against 766.97 µm² for the 2/14 µm cell. Its 16 units hold 174.7 µm² of gate, 24.9 % of the outline, against 58 % before. A narrow unit drawn along the row costs as much height for its tap, gate contact and gap as a wide one, so that cell shrank by only 8.5 % while the gate area fell by 61 %. The cell is now drawn as a finger array of the same unit, 12.74 × 32.12 µm and 409.21 µm² by ``signoff run``, with 42.7 % of it unit gate, so 64 cells take 26 189 µm² before the bias blocks and loads, against the 50 000 µm² stretch row of the specification (*Mismatch and cost facts of dac_cell*, section 4.2). The drawn row's outline is 0.0867 mm² at the blocks' own heights (*Drawn row of the synapse DAC*, section 5.1), so the stretch row ``area`` is not met.

3.7 Switch and margins over mismatch
------------------------------------

The search ran with both offered switches. With the standard nfet_01v8, the unit of section 3.1 keeps 58.5 mV of cascode margin at ss_85, but its spread deck reads a σ of 47.3 mV, so the margin at k σ below its centre lies at −120 mV, and 50 mV would need 229 mV. The kit draws the threshold offset of a 0.42/0.15 µm nfet_01v8 from 3.356 mV·µm over √(W·L), times its width, length and area factors of 1.55, 1.42 and 1.89, which is 55 mV. Its low-threshold device nfet_01v8_lvt draws 5.456 mV·µm over √(W·L) without those factors, 22 mV at the same size, and its lower threshold lifts the common node. The following table gives the sizing's figures of the unit's margins at both switches, at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Source margin (mV)
     - σ (mV)
     - Cascode margin, nfet_01v8_lvt (mV)
     - σ (mV)
     - Least margin at k σ (mV)
   * - tt_27
     - 99.8
     - 7.70
     - 357.6
     - 21.03
     - 67.8
   * - tt_m40
     - 99.9
     - 7.60
     - 426.0
     - 21.44
     - 68.8
   * - tt_85
     - 99.9
     - 7.78
     - 300.0
     - 20.47
     - 67.1
   * - ss_27
     - 99.6
     - 7.64
     - 239.1
     - 21.41
     - 65.8
   * - ss_m40
     - 99.8
     - 7.52
     - 316.1
     - 21.62
     - 67.2
   * - ss_85
     - 99.8
     - 7.72
     - 175.4
     - 21.14
     - 64.7
   * - ff_27
     - 99.8
     - 7.73
     - 464.5
     - 20.32
     - 69.2
   * - ff_m40
     - 99.9
     - 7.64
     - 526.5
     - 21.32
     - 69.9
   * - ff_85
     - 99.8
     - 7.80
     - 409.7
     - 18.56
     - 68.7

With the low-threshold switch the source margin binds at every corner. Its mean over the spread deck lies 6 to 9 mV below the nominal value, because the cell's cascode sees a lower drain than the operating-point deck's diode. The least margin at k σ is 64.7 mV at ss_85, against the 50 mV of ``margin``.

The headroom can come from four places, and the sizing or a run of it with an edited specification gives each one's effect on the unit of section 3.1 at ss_85, as the following table shows. The cascode gate target moves headroom between the two margins but leaves their sum, 158 mV at ss_85 with the standard switch, against the 308 mV that both margins need at k σ. A higher lowest output leaves the common node where it is, because the switch stays in saturation and its gate is driven to VDDD, so 160 mV of output swing buy 10 mV of margin.

.. list-table::
   :header-rows: 1

   * - Change
     - Cascode margin (mV)
     - σ (mV)
     - At k σ (mV)
     - Cost
   * - none, nfet_01v8, lowest output 1.24 V
     - 58.5
     - 47.3
     - −120.1
     - 
   * - lowest output 1.40 V, load 1266.2 Ω
     - 68.6
     - 47.8
     - −111.8
     - swing 0.40 V against 0.56 V, 2.9 dB less signal, 2.9 dB more from the impedance rule
   * - cascode gate target
     - sum of both margins unchanged
     - 
     - 
     - no headroom gained
   * - nfet_01v8 with a wider unit, 1/18 µm
     - 265.6
     - 52.6
     - 67.0
     - unit of 18.00 µm² against 10.92 µm², 7250 µm² more gate in the row
   * - nfet_01v8_lvt
     - 175.4
     - 21.1
     - 95.6
     - the kit's LVTN implant, no area and no swing, Zo lower at the hot corners

The run with the lowest output at 1.40 V is ``bin/fieldsizer size`` on a copy of the specification with ``output_low 1.40`` and the standard switch alone, on 2026-12-20. Like the run of the committed specification, it set aside the unit of section 3.1 after its spread decks and chose the 1/18 µm unit. The 1/18 µm unit's cascode margin spreads by 52.6 mV, against 47.3 mV for the narrow stack, which its higher nominal margin more than pays for.

The sizing keeps the low-threshold switch, because its unit takes the least area. The lowest output, the load and the output swing do not change. The headroom that the cascode gains is taken from the switch itself. The decks of the cell bench at ff_85 and ss_85 that the ``signoff run`` on 3879576 left, run again with the common node of half A printed, put it at 1.113 V and 0.966 V, so the on switch keeps only 127 mV of drain-source voltage at the lowest output at ff_85, against 274 mV at ss_85. Its gain as a cascode falls there, and so does Zo. Between the ``signoff run`` on 7e1e9aa, with the standard switch, and the one on 3879576, Zo of half A at 2.5 MHz falls most at the fast corners, from 585 to 222 MΩ at ff_85 and from 760 to 590 MΩ at ff_27, and rises at ss_85, from 707 to 1520 MΩ. The output-impedance rule's SFDR falls from 79.2 to 70.8 dBc at ff_85, the least of the nine corners, against the 60 dBc of row ``cell_sfdr_rule``. No row holds the switch's own saturation margin, and the switch length is not yet studied against Zo (pending ``synapse_dac:spec:sfdr``, review finding R10).

4. Cross-checks
===============

4.1 Monte Carlo against hand values
-----------------------------------

The suite ``tests/size.test`` holds the checks of the Monte Carlo. A unary case without groups gives the σ of the INL at mid code within 5 % of σ·√(2^N)/2. At σ = 2.44 %, the printed rule's value for 90 % at N = 10, the INL yield is compared with the Brownian-bridge value 1 − 2·Σ(−1)^(k−1)·exp(−2k²x²), x = 1/(32σ), which is 0.925. The image share is compared with the probability that a two-dimensional Gaussian, whose covariance follows from the element weights, lies inside the limit, computed by numerical integration in the test.

4.2 Operating points against the cell bench
-------------------------------------------

The cell bench reads the gm/Id of a probe stack on the extracted ``dac_cell`` under its own bias replica by a second simulation. The probe of half A's units is solved at VBS and again with its own gate 1 mV higher, and the gm/Id is the change of its current over 1 mV and the first current. It agrees with the sizing deck's gm/Id, built from the devices' own gm, gmbs and gds, within 0.8 %, as the following table shows. The bench's drain voltages come from its own bias, so they differ from the sizing deck's. The bench values are those of the ``signoff run`` of ``make check`` in the ``.ci/run`` of 2026-12-20 on a clean clone, on the finger array cell, and they equal those of the earlier cell and of the earlier probe of two copies to four digits.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sizing deck
     - Cell bench
   * - tt_27
     - 4.790
     - 4.793
   * - ss_m40
     - 5.296
     - 5.296
   * - ff_m40
     - 6.044
     - 6.032
   * - ss_85
     - 4.005
     - 3.972

The case ``chain-second`` of ``tests/size.test`` checks the weight of each device of a stack of two 0.42/11 µm at tt_27 against a deck that moves each gate by 1 mV on its own. The weights agree within 0.4 %, and the top device's is 2.2 times the bottom one's.

4.3 Predicted σ against ngspice Monte Carlo
-------------------------------------------

The cell bench draws fixed seeds on the extracted cell and its two bias replicas. The replica moves both halves together, so the spread of the units is taken from the difference of the two half currents. One half holds eight units of 250 nA, so σ(I)/I of a unit is √8 · σ(I_A − I_B) / (√2 · 2 µA), which is σ(I_A − I_B) / 1 µA. The 40-sample rows are ``cell_dab_sigma`` of the ``signoff run`` in ``make check``, on the cell with its latches (*Latch, drivers and the LSB cell*). The 300-sample rows come from ``signoff sim signoff/synapse_dac.toml cell --samples 300 --corner C`` on the same layout, run on 2026-12-20. The following table sets them beside the σ of the sizing, with the standard error of a σ from n samples, 1/√(2(n − 1)) of it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - σ(I_A − I_B)
     - Unit σ, simulated
     - Unit σ, sizing
     - Ratio
   * - tt_27
     - 40
     - 9.16 nA
     - 0.916 %
     - 0.846 %
     - 1.08 ± 0.12
   * - ff_m40
     - 40
     - 11.37 nA
     - 1.137 %
     - 1.054 %
     - 1.08 ± 0.12
   * - tt_27
     - 300
     - 8.22 nA
     - 0.822 %
     - 0.846 %
     - 0.97 ± 0.04
   * - ff_m40
     - 300
     - 10.23 nA
     - 1.023 %
     - 1.054 %
     - 0.97 ± 0.04

Both corners use the same seeds, so the ratios of one sample count are not independent. The 40-sample ratios lie 0.7 standard errors above 1. The 300-sample runs, whose first 40 seeds are those of the 40-sample runs, read 0.97 at both corners, within 0.8 standard errors of 1 and of the 1000-pair confirmation, 0.98. The latches numbered the cell's devices anew, so the same seeds draw other offsets: on the finger array cell before the latches the 40 seeds read 0.84 and the 300 read 0.95, and on the earlier cell, whose units lay along the row, the 40 seeds read 0.92.

The probe reads the gm/Id of one copy of the units at two operating points, so a mismatch draw moves it only through that copy's own current. On the cell with its latches, over 40 samples its σ is 0.16 % of its mean at both corners, against at most 1 % in row ``cell_gmid_spread``, and over 300 samples 0.20 % at tt_27 and 0.23 % at ff_m40. The mean of 6.0305 over 300 samples at ff_m40 lies 0.03 % below the nominal 6.0322. On the cell before the latches, the means of 4.7923 and 6.0317 over 300 samples lay within 0.02 % of the nominal 4.7930 and 6.0322. Read from two probe copies, each drawing its own offsets, the figure had spread from −3.1 to 15.7 at ff_m40 (review case U7). The 500-sample run of ``make mc-long`` (pending ``mc:long``) and the sfdr_rz bench with mismatch (pending ``fieldsizer:sizing:ab_image``) decide the image row.

4.4 Margin σ against the bias bench
-----------------------------------

``make check`` runs ``bin/fieldsizer margins`` after ``signoff run``. It reads the σ of both margins at tt_27 and ss_85 from ``sizes.tcl`` and the bias bench's spreads over 40 samples from the table ``spec/values.csv`` that ``signoff run`` leaves, and fails where the two differ by more than 25 %. The sizing's decks hold VBS and VBC ideal, so their σ is compared with the spread of the two halves' difference over √2, from which the shared bias lines cancel. The spread of each half, which adds the spread of VBC, is printed beside it. The following table gives the figures of the ``signoff run`` on 3879576 in mV (*Bias blocks and loads of the synapse DAC*, section 5).

.. list-table::
   :header-rows: 1

   * - Margin and corner
     - Sizing
     - Bench, own devices
     - Ratio
     - Bench, half A and half B
   * - source, tt_27
     - 7.70
     - 8.17
     - 0.943
     - 13.68, 14.13
   * - source, ss_85
     - 7.73
     - 8.16
     - 0.946
     - 13.94, 14.36
   * - cascode, tt_27
     - 21.03
     - 20.88
     - 1.007
     - 26.30, 18.46
   * - cascode, ss_85
     - 21.14
     - 21.25
     - 0.995
     - 26.86, 18.22

All four agree within 6 %, inside the ±11 % standard error of a σ from 40 samples. The same check on the extracted blocks with the standard switch, from ``signoff sim signoff/synapse_dac.toml bias --corner ss_85 --samples 40`` on d8fc400, gave 6.53 mV for the source margin's own spread and 47.8 mV for the cascode's, against the sizing's 8.16 mV and 47.3 mV for that switch. A swapped margin or a factor of 2 would show in both. The spread of each half's source margin, about 14 mV, holds about 11 mV from VBC, which the sizing's k σ leaves out. Rows ``bias_margin_source_3sigma`` and ``bias_margin_cascode_3sigma`` hold the least margins over the same samples with that spread included.

5. Placement order and gradient check
=====================================

5.1 Row and order
-----------------

The row holds 64 slots, numbered from its left end, one for each thermometer cell and one for the LSB cell. Four groups of 16 adjacent slots each have their local bias block in the middle, and the global array sits at the row's centre. A local block is one slot pitch wide and the global array two, as drawn (*Bias blocks and loads of the synapse DAC*, section 3.3), and these widths set the positions of the slots. ``fieldsizer order`` writes ``order.tcl`` from the specification alone, because the sizing's Monte Carlo reads its groups and no size enters the order. The file gives the slot of each thermometer element in switching order, the slot of the LSB cell and the group of every slot. Its reader refuses a missing or garbled file, a slot left out, given twice or past the row, a group that does not exist and a group that is not one span of 16 slots, with a message naming the fault.

The search takes the elements in runs of four, one from each group, so that the gain error of a group spreads evenly over the codes. The first order takes the slots of each group from its block outwards, alternating between the two sides, and the right half of the row mirrors the left. A descent then swaps two entries of one group, or two entries of one run, while the worst |INL| over the eight cases of section 5.2 falls, and at equal worst while their sum falls. The search has no random step. In this run it took 11 sweeps and 8 s, and it put the LSB cell in slot 51.

5.2 Gradient check
------------------

Each gradient term spans 1 % of the unit current over the row. The linear term runs from −0.5 % to +0.5 % between the centres of the outer slots, and the quadratic term from 0 at the centre to 1 % at the outer slots. Every cell's error is taken in two reference models. Referred to the row's centre, a cell carries the gradient at its own position. Referred to the local blocks, each block's replica sets the gain of its cells at the block's position, so a cell carries only its difference from its block. The INL of every code is taken against the endpoint line, over the four sign combinations of the two terms, because a die turned by 180° reverses the linear term. Within a segment the output is linear in the fine code, so the first and last codes of each segment give the extremes. The test ``direct-sum`` compares that with the sum over all 1024 codes, and the hand cases of ``tests/order.test`` check a linear and a quadratic gradient on four cells and a linear gradient on the sequential row of 64.

``make check-gradient`` runs ``bin/fieldsizer gradient`` on the committed order, prints the eight cases and the worst with its signs and model, and exits 1 where the worst exceeds 0.2 LSB. It is a step of ``make check``. The fault ``sequential_order`` of the sign-off configuration patches the committed order into the sequential one, and ``make check-gradient`` must then print ``gradient check missed``.

5.3 Results
-----------

The worst |INL| of the chosen order and of a sequential order, in which element t takes slot t and the LSB cell the last slot, are given in the following table. The figures come from ``make check-gradient`` and from ``bin/fieldsizer gradient tests/cases/order/sequential.tcl -spec design/synapse_dac/dac_spec.tcl``, run on 2026-12-20 at this revision.

.. list-table::
   :header-rows: 1

   * - Reference
     - Linear
     - Quadratic
     - Chosen order (LSB)
     - Sequential order (LSB)
   * - row's centre
     - \+
     - \+
     - 0.1173
     - 1.6874
   * - row's centre
     - \+
     - −
     - 0.1167
     - 1.7297
   * - row's centre
     - −
     - \+
     - 0.1159
     - 1.7175
   * - row's centre
     - −
     - −
     - 0.1182
     - 1.6994
   * - local blocks
     - \+
     - \+
     - 0.0649
     - 0.3355
   * - local blocks
     - \+
     - −
     - 0.0887
     - 0.3813
   * - local blocks
     - −
     - \+
     - 0.0887
     - 0.3812
   * - local blocks
     - −
     - −
     - 0.0649
     - 0.3356

The chosen order meets the budget with a worst of 0.1182 LSB, referred to the row's centre with both terms negative, at code 816, so 41 % of the budget is left. The sequential order misses in both models. Against the local blocks it reads 0.381 LSB, near the 0.33 LSB that *fieldsizer architecture*, section 3.4, expects. Against the row's centre it reads 1.73 LSB, where that section expects about 1 LSB. The linear term alone gives 1.30 LSB on a row without block widths, as the hand case ``hand-linear-row`` confirms, so the estimate of about 1 LSB is low.

5.4 Groups of the Monte Carlo
-----------------------------

The Monte Carlo reads the group of every thermometer element and of the LSB cell from the order, and ``sizes.tcl`` names the order that it used. In ``tests/order.test``, case ``t4-groups``, the sized unit at ff_m40, σ = 1.054 % with a group σ of 0.373 %, gives an INL yield of 1.000 over 4000 dies with the committed order and 0.449 with consecutive groups. The review of the sized DAC found 0.385 at σ = 1.126 %. The order ``tests/cases/order/mod4.tcl`` places element t in group t mod 4, as the Monte Carlo assumed before, and the specification of ``tests/size.test`` uses it, so that suite's figures are unchanged.

6. Review findings
==================

The sizing answers three findings of *Design review of the architecture*. For R2, the Monte Carlo at σ = 2.44 % reads an INL yield near 92 %, and 75 % at 1.25 times that σ, as the review found, so the unit is sized at the corner of highest gm/Id. For R4, a group error of σ·√2/4 at σ = 2.44 % lowers the DNL yield from 0.99 to about 0.70. At the chosen σ the same group error leaves the DNL yield at 1.0, so the replica stays at 16 units. For S2, the image share at σ = 2 % is 0.665 without the record's content and 0.659 with it, so a third of dies miss −66 dBc, as the review estimated. The sizing meets 0.90 at ff_m40 with σ = 1.05 %. The review of the sized DAC, findings T1 to T3 and T6, is answered by sections 2.2 to 2.5 and 3.3 to 3.5. Its finding T4, the group of each element from the placement order, is answered by section 5.4, and the gradient check of finding R7 of the first review by sections 5.2 and 5.3.

7. Run time
===========

``make fit size FIT_JOBS=4 SIZE_JOBS=4`` took 58 s for the fit and 199 s for the sizing. One run of ``bin/fieldsizer size design/synapse_dac/dac_spec.tcl -jobs 1`` took 332 s, with 304 s of user and 26 s of system time, and wrote the same file, against 100 s for the two-family search before. The operating points of 340 candidates at nine corners, 90 whole decks and the split decks of the three W = 0.42 µm decks that fail at the ss corners, take about half of it. The rest is the Monte Carlo, about 5 s for each evaluation of 10 000 dies, for the bisection and the nine corners, and the 1000-pair confirmation deck, about 40 s and 3 GB of memory on one thread. The fit takes 169 CPU-s (*Mismatch fit of nfet_01v8*, section 8). The build stage of *fieldsizer architecture*, section 8.2, allows 5 CPU-minutes, and the fit and the sizing together now take about 8.3, so the build row is missed by about two thirds. On a machine of two cores that is about four minutes of the build.

At the revision that adds the placement order, ``make`` with its default of 8 jobs took 197 s of wall time and 431 s of user time on 2026-12-20: 8 to 9 s for each of the five fit stages, 9 s for the order and 153 s for the sizing. The order's search runs on one thread and took 9 to 14 s in three runs, which adds about 0.2 CPU-minutes to the build row.

With the margins over mismatch and two offered switches, the sizing took 192 s of the 235 s of ``make`` in the ``.ci/run`` of 2026-12-20 on a clean clone of e76307e. It ran 27 spread decks, nine for the chosen unit with each switch and nine for the 1/18 µm unit with the standard switch, and a second confirmation deck, for the 1/18 µm unit. One spread deck of 200 halves took 4.0 to 4.3 s and held 554 MiB in two runs under ``/usr/bin/time`` at ss_85, so the decks take about 2 CPU-minutes. The standard switch's search, which does not win, costs 18 of the decks and the second confirmation, about 40 s on one thread.
