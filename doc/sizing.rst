.. ============================================================================
.. sizing.rst    Sizing of the synapse DAC by fieldsizer
.. ============================================================================

================================
Sizing of the synapse DAC
================================

1. Scope
========

This report describes how ``fieldsizer size`` turns the DAC specification ``design/synapse_dac/dac_spec.tcl`` into the device sizes of ``design/synapse_dac/sizes.tcl``, and what the sized DAC is predicted to yield. Unless a section names another command, every figure comes from ``make size`` on 2026-12-19 on this machine (8 cores), with ngspice 45, the SKY130A kit under ``$PDK_ROOT`` and the fitted constants of *Mismatch fit of nfet_01v8*, at the revision that adds this report. That run wrote ``build/size/sizes.tcl``, which is committed as ``design/synapse_dac/sizes.tcl``. ``make`` then writes the cell netlist and the layout from it, so the chain from specification to GDS is one job.

2. Method
=========

2.1 Specification
-----------------

The specification file is a Tcl dict with comments. INL and DNL limits and the conditions of each corner are read from the ``[[corner]]`` tables of the locked limits file, so the sizing follows the specification's own corners. The inputs are listed in the following table.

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
   * - ``fits``, ``length_step``
     - two families, 1 µm
     - fitted width families and the length grid of the candidates
   * - ``groups``, ``replica_units``
     - 4, 16 to 64
     - local bias groups and the replica sizes offered
   * - ``tracking_current``, ``global_current``
     - 2 µA, 2 µA
     - current of each cascode tracking replica and of the global array
   * - ``bias_first``, ``bias_max``
     - 30 µA, 90 µA
     - bias budget, first cut and limit
   * - ``output_low``, ``load_spread``
     - 1.24 V, 0.14
     - lowest output at full scale, and the high end of the res_high_po sheet
   * - ``margin``, ``source_target``
     - 50 mV, 100 mV
     - least Vds − Vdsat, and the unit's margin that the bias aims at
   * - cascode, switch, splitter
     - 0.42/1, 0.42/0.15, 0.42/4
     - fixed devices

A missing or unknown key, a garbled number, a yield outside the open interval (0, 1), a resolution that is no positive integer, a missing fit or limits file, and a corner that the limits file lacks each stop the tool with a message that names the key, before anything is written.

2.2 Candidates and operating points
-----------------------------------

Every fitted width family offers its width at every length from its least to its greatest fitted length in steps of 1 µm, 34 candidates in all. For each corner and family one ngspice deck holds one half cell per candidate, with one thread and its own run folder. Eight unit sources mirror a diode at their own current, with their drains held at Vdsat plus 100 mV. A diode-connected cascode carries the half's 2 µA with its source at the same voltage, which gives the cascode gate voltage. One switch carries 2 µA from an output held at 1.24 V and sets the common node. The deck reads the unit's gm/Id and Vdsat, the cascode gate voltage and the cascode's margin, Vcommon − Vsource − Vdsat. A deck that fails is run again one candidate at a time, and a candidate that the kit cannot simulate is dropped and listed. In this run 0.42/20 fails at ss_27, ss_m40 and ss_85, where the operating point meets a singular matrix at the unit's nodes. A lone diode of 0.42/20 at ss_85 stops with the kit card's message that Pclm is negative.

The unit's σ(I)/I at each corner follows from the fitted pair constants of its family, σ = √((gm/Id)²·A_VT² + A_β²) / √(2·W·L). The corner of highest gm/Id sets the sizing. A separate deck at each corner gives the gm/Id of the splitter, whose bit 0 error is half its pair spread.

2.3 Numeric Monte Carlo
-----------------------

The Monte Carlo (``fieldsizer/predict.tcl``) draws 10 000 dies with Tcl's own generator and a fixed seed, and every corner and candidate sees the same draws. Each die holds the following errors.

* Each half of each thermometer cell, drawn as one Gaussian of √8 unit errors.
* Each bit of the LSB cell, per half, from its 4, 2 or 1 units, and bit 0 from one unit with the splitter's error.
* The gain of each of the four local bias groups. The replica of n units gives σ/√n, and the PMOS copy into the block is taken as sized for the same σ, so the group's σ is σ·√(2/n). Thermometer cell t follows group t mod 4, and the LSB cell group 3, which assumes a placement order that interleaves the groups.

In normal mode both halves carry the code, and INL and DNL are taken against the endpoint line. The INL of a segmented code is the sum of a coarse and a fine part, so its extremes come from 64 plus 16 levels. The DNL is taken inside a segment and at each of the 63 carries. In random return-to-zero mode the halves take turns, so their difference, modulated by (−1)ⁿ, puts an image of the tone at fs/2 − f. Its ratio to the tone is |DFT(S_A − S_B)| / |DFT(code)| at the tone's bin, from complex weights of each element over the 256 codes of the tone. The ratio is multiplied by the zero-order hold's response at the image over that at the tone, 0.799 for 31 cycles in 256, because the sfdr_rz bench analyses the held output. The load's 2.6 ns time constant changes that ratio by 0.06 dB and is left out.

2.4 Choice of the unit and the other devices
---------------------------------------------

The candidates whose margins hold at every corner are sorted by their worst-corner σ, and a bisection finds the largest σ that meets all three targets there. Among the candidates at or below that σ, the one of least area is confirmed by its own Monte Carlo. For each candidate the replica starts at 16 units and grows through the offered sizes only while the DNL row misses and the bias stays within 90 µA. The cascode, switch and splitter are those of the specification, checked by the margins of section 2.2. The load is set so that full scale, 255.75 µA, leaves 1.24 V across the high end of the res_high_po spread.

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
     - 2/14 µm, 8 a half
     - family W = 2 µm, σ(I)/I = 1.126 % at ff_m40
   * - cascode
     - 0.42/1 µm
     - gate 1.005 to 1.083 V over the corners
   * - switch
     - 0.42/0.15 µm
     - minimum
   * - splitter
     - 0.42/4 µm, two equal
     - bit 0 error 5.3 % of its half unit at ff_m40
   * - local replica
     - 16 units
     - group σ 0.398 %, PMOS copy target σ 0.281 %
   * - load
     - 1920.7 Ω
     - 2189.6 Ω at the high end of the spread
   * - bias current
     - 26 µA
     - within the 30 µA first cut

3.2 Predicted yields per corner
-------------------------------

The predictions at each corner's gm/Id are given in the following table. The INL and DNL yields of the Monte Carlo, and its image share, are beside the INL yield that the printed yield rule and its original form give for the same σ.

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
     - 14.280
     - 0.9561
     - 1.0000
     - 1.0000
     - 0.9529
     - 1.0000
     - 0.8978
   * - tt_m40
     - 16.672
     - 1.1152
     - 1.0000
     - 1.0000
     - 0.9143
     - 1.0000
     - 0.8388
   * - tt_85
     - 12.732
     - 0.8531
     - 1.0000
     - 1.0000
     - 0.9738
     - 1.0000
     - 0.9330
   * - ss_27
     - 14.146
     - 0.9471
     - 1.0000
     - 1.0000
     - 0.9549
     - 1.0000
     - 0.9010
   * - ss_m40
     - 16.511
     - 1.1045
     - 1.0000
     - 1.0000
     - 0.9175
     - 1.0000
     - 0.8428
   * - ss_85
     - 12.618
     - 0.8456
     - 1.0000
     - 1.0000
     - 0.9748
     - 1.0000
     - 0.9354
   * - ff_27
     - 14.410
     - 0.9647
     - 1.0000
     - 1.0000
     - 0.9512
     - 1.0000
     - 0.8947
   * - ff_m40
     - 16.828
     - 1.1256
     - 1.0000
     - 1.0000
     - 0.9121
     - 1.0000
     - 0.8349
   * - ff_85
     - 12.842
     - 0.8604
     - 1.0000
     - 1.0000
     - 0.9727
     - 1.0000
     - 0.9306

The image is the binding target. At 2/13 the σ at ff_m40 is 1.197 % and the image share 0.8935, so the unit of least area that meets 0.90 is 2/14. The INL and DNL rows are met with almost every die, so 40 samples of the static bench are expected to pass both rows. The two forms of the yield rule disagree by up to 16 points at this σ. The printed form reads 1.0 like the Monte Carlo, and the original form, which asks for half the σ at N = 10, reads 0.83 to 0.94. Which one predicts the ngspice INL yield is left to the static bench (pending ``fieldsizer:yield_prediction``).

3.3 Candidates not chosen
-------------------------

The W = 0.42 µm family cannot reach the image target. Its longest simulable unit at every corner, 0.42/19, gives σ(I)/I = 1.331 % at ff_m40 and an image share of 0.854, and 0.42/20 is dropped because the kit fails at the ss corners. At 250 nA a longer channel lowers gm/Id and σ together, and a wider one lowers σ only through the kit's width factor, so the second family was fitted at W = 2 µm, where that factor falls from 1.548 to 1.088. ``make size`` prints the worst-corner σ of every candidate. The W = 2 µm family spans 2.94 % (2/4) to 0.83 % (2/20).

3.4 Area
--------

The 1024 unit sources hold 28 672 µm² of gate. The drawn ``dac_cell`` is 766.97 µm² (``signoff run --only drc,lvs,pex``), so 64 cells take about 49 100 µm² before the bias blocks and loads, against the 50 000 µm² stretch row of the specification. The row is not drawn yet (pending ``cells:row``), so the area row stays open.

4. Cross-checks
===============

4.1 Monte Carlo against hand values
-----------------------------------

The suite ``tests/size.test`` holds the checks of the Monte Carlo. A unary case without groups gives the σ of the INL at mid code within 5 % of σ·√(2^N)/2. At σ = 2.44 %, the printed rule's value for 90 % at N = 10, the INL yield is compared with the Brownian-bridge value 1 − 2·Σ(−1)^(k−1)·exp(−2k²x²), x = 1/(32σ), which is 0.925. The image share is compared with the probability that a two-dimensional Gaussian, whose covariance follows from the element weights, lies inside the limit, computed by numerical integration in the test.

4.2 Operating points against the cell bench
-------------------------------------------

The cell bench reads the unit's gm/Id on the extracted ``dac_cell`` under its own bias replica (``signoff sim signoff/synapse_dac.toml cell --corner C``). It agrees with the sizing's deck within 0.5 %, as the following table shows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sizing deck
     - Cell bench
   * - tt_27
     - 14.280
     - 14.269
   * - ss_m40
     - 16.511
     - 16.437
   * - ff_m40
     - 16.828
     - 16.764
   * - ss_85
     - 12.618
     - 12.629

4.3 Predicted σ against ngspice Monte Carlo
-------------------------------------------

The run ``signoff sim signoff/synapse_dac.toml cell --samples 40 --corner C`` draws 40 fixed seeds on the extracted cell. The spread of one half is taken from the difference of the two half currents, σ(I_A − I_B) / (√2 · 2 µA), and compared with σ/√8 of the sizing in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - σ(I_A − I_B)
     - Half, simulated
     - Half, predicted
     - Ratio
   * - tt_27
     - 10.9 nA
     - 0.385 %
     - 0.338 %
     - 1.14
   * - ff_m40
     - 12.7 nA
     - 0.449 %
     - 0.398 %
     - 1.13

A σ from 40 samples has a standard error of about 11 %, and both corners use the same seeds, so the two ratios are not independent. They lie within 1.3 standard errors of 1. The fit predicts the 2/8 geometry 6.9 % low at the unit point (*Mismatch fit of nfet_01v8*, section 7.2), which would explain part of it. A unit 13 % worse than predicted would lower the image share at ff_m40 below 0.90, so the 500-sample run of ``make mc-long`` (pending ``mc:long``) and the sfdr_rz bench with mismatch (pending ``fieldsizer:sizing:ab_image``) decide the image row.

5. Review findings
==================

The sizing answers three findings of *Design review of the architecture*. For R2, the Monte Carlo at σ = 2.44 % reads an INL yield near 92 %, and 75 % at 1.25 times that σ, as the review found, so the unit is sized at the corner of highest gm/Id. For R4, a group error of σ·√2/4 at σ = 2.44 % lowers the DNL yield from 0.99 to about 0.70. At the chosen σ the same group error leaves the DNL yield at 1.0, so the replica stays at 16 units. For S2, the image share at σ = 2 % is 0.664, so a third of dies miss −66 dBc, as the review estimated. Without the hold response of section 2.3 the share would be 0.559. The sizing meets 0.90 at ff_m40 with σ = 1.13 %, near the 1.2 % that the plan gives.

6. Run time
===========

``make size`` takes 66 s with 8 jobs. One run of ``bin/fieldsizer size design/synapse_dac/dac_spec.tcl -jobs 1`` took 100 s and 99 s of CPU time, and wrote the same file. The operating points alone, 27 decks and 51 single runs of the three W = 0.42 µm decks at the ss corners that fail, took 37 s on one job. The rest is the Monte Carlo, about 2.7 s for each evaluation of 10 000 dies after 2.3 s of drawing, for the bisection, the confirmation and the nine corners. The build stage of *fieldsizer architecture*, section 8.2, allows 5 CPU-minutes, and the fit and the sizing together take about 2.9.
