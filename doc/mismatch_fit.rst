.. ============================================================================
.. mismatch_fit.rst    Fit of the mismatch constants and its cross-checks
.. ============================================================================

==============================
Mismatch fit of ``nfet_01v8``
==============================

1. Scope
========

This report describes how ``fieldsizer fit`` obtains the constants A_VT and A_β of the area rule from Monte Carlo runs of ``nfet_01v8`` pairs, and how far they agree with the kit's own mismatch model. Unless a section names another command, every figure comes from ``make fit`` on 2026-12-19 on this machine (8 cores), with ngspice 45 and the SKY130A kit under ``$PDK_ROOT``, at the revision that adds this report. That run wrote ``build/fit/mismatch.tcl``, which is committed as ``fit/mismatch.tcl``. Sections 6 and 8 give the figures of a later ``make fit FIT_JOBS=3`` on 2026-12-20, which adds the families of W = 1 and 4 µm and the width check, and which wrote ``fit/mismatch.tcl`` and ``fit/w2/mismatch.tcl`` again without a change.

2. Method
=========

2.1 Decks
---------

Each deck in ``fit/`` holds a bank of 200 pairs of one geometry (``fit/bank.spice``). The kit's subcircuit draws one threshold offset per instance, so one run gives 400 independent devices. The models are the kit's continuous FET models at tt with ``MC_MM_SWITCH`` set (``fit/models_tt_mm.spice``), at 27 °C. A deck's name gives its role, as the following table shows.

.. list-table::
   :header-rows: 1

   * - Deck
     - Role
     - W (µm)
     - L (µm)
     - Area (µm²)
     - Seed
   * - ``fit_l4.sp``
     - fit
     - 0.42
     - 4
     - 1.68
     - 1004
   * - ``fit_l8.sp``
     - fit
     - 0.42
     - 8
     - 3.36
     - 1008
   * - ``fit_l20.sp``
     - fit
     - 0.42
     - 20
     - 8.40
     - 1020
   * - ``unseen_l16.sp``
     - unseen, inside the family
     - 0.42
     - 16
     - 6.72
     - 1016
   * - ``outside_l0p15.sp``
     - outside the family
     - 0.42
     - 0.15
     - 0.063
     - 1015

The family is W = 0.42 µm, the unit source's width, because the kit's width factor changes fastest near that width. The fit lengths bracket the unit source of 0.42/16, and the unseen deck is that unit source itself. The longest fit length is 20 µm, because the longest model bin of ``nfet_01v8`` ends at 20.2 µm and a deck of 0.42/32 stops with no valid model. The outside deck is the switch device of ``dac_cell``.

2.2 Measurement
---------------

Every drain sits at 1.8 V, behind its own zero-volt source. The bank is solved at two gate voltages and 5 mV either side of each (``fit/measure.spice``). The first, 0.84 V, is the gate voltage at which one 0.42/16 device carries the unit current of 250 nA at tt and 27 °C. Each deck sets it as ``vg_unit``. The second, 1.8 V, inverts the channel strongly. At each gate voltage the spread is the sample standard deviation of 2(I₁ − I₂)/(I₁ + I₂) over the 200 pairs, and gm/Id is the central difference of the bank's mean current, divided by the mean current.

2.3 Fit
-------

The pair model is σ²(ΔI/I)·W·L = A_β² + (gm/Id)²·A_VT², with A_VT and A_β as pair constants, as in the area rule. The three fit decks give six samples, and the two squared constants are solved by weighted least squares. A sample variance of n pairs has a relative error of √(2/(n − 1)), so each sample is weighted by the inverse square of its fitted value, in two passes. A negative A_β² is set to zero and A_VT fitted alone. The unseen deck must then be predicted within 20 % at both gate voltages, or the fit fails and writes nothing. An outside deck is only reported.

``bin/fieldsizer fit`` fails without writing if ngspice is missing, if a run exits with an error or logs one, or if any line of a run's output does not read ``name = number``. ``tests/fit.test`` holds those cases, the least squares on synthetic samples, and the hand case of section 4.4.

3. Results
==========

3.1 Constants
-------------

The fitted constants are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
   * - A_VT
     - 7.5409 mV·µm
   * - A_β
     - 0.83674 %·µm
   * - width family
     - W = 0.42 µm, L = 4 to 20 µm

3.2 Every geometry
------------------

The measured spread of each deck and the spread that the fitted constants predict are given in the following table. The error is the predicted spread over the measured one, less one.

.. list-table::
   :header-rows: 1

   * - Deck
     - Gate (V)
     - gm/Id (1/V)
     - Measured σ(ΔI/I) (%)
     - Predicted (%)
     - Error (%)
   * - ``fit_l4``
     - 0.84
     - 6.2562
     - 3.7789
     - 3.6966
     - −2.18
   * - ``fit_l4``
     - 1.8
     - 1.3915
     - 1.0294
     - 1.0354
     - +0.59
   * - ``fit_l8``
     - 0.84
     - 6.2868
     - 2.7229
     - 2.6263
     - −3.55
   * - ``fit_l8``
     - 1.8
     - 1.4196
     - 0.7776
     - 0.7412
     - −4.68
   * - ``fit_l20``
     - 0.84
     - 6.0833
     - 1.5090
     - 1.6089
     - +6.62
   * - ``fit_l20``
     - 1.8
     - 1.4263
     - 0.4489
     - 0.4702
     - +4.74
   * - ``unseen_l16``
     - 0.84
     - 6.1178
     - 1.6711
     - 1.8087
     - +8.24
   * - ``unseen_l16``
     - 1.8
     - 1.4254
     - 0.4937
     - 0.5255
     - +6.43
   * - ``outside_l0p15``
     - 0.84
     - 8.7745
     - 67.106
     - 26.572
     - −60.40
   * - ``outside_l0p15``
     - 1.8
     - 1.0378
     - 10.320
     - 4.5645
     - −55.77

A standard deviation from 200 pairs has a standard error of about 5 %, so the residuals of the fit decks lie within about 1.3 standard errors.

3.3 Unseen geometry
-------------------

The unit source of 0.42/16 was not used by the fit and is predicted within +8.24 % at 0.84 V and +6.43 % at 1.8 V, inside the 20 % limit.

3.4 Geometry outside the family
-------------------------------

The switch device of 0.42/0.15 is predicted 60.4 % low at 0.84 V and 55.8 % low at 1.8 V. This is a listed miss. It is expected from the kit's model, whose length factor is 1.419 and area factor 1.888 at this size against 0.996 and 1.007 at the unit source, so one Pelgrom constant cannot hold across both. The fitted constants are therefore used only for L of 4 to 20 µm, at W = 0.42 µm or, through the width model of section 8, at widths between the fitted ones.

4. Cross-checks
===============

4.1 A_VT against the kit's model
--------------------------------

The kit's ``nfet_01v8`` card draws ``delvto`` = ``sw_mm_vth0`` · g / √(W·L·mult), with g a unit Gaussian, ``sw_mm_vth0`` = 3.356 mV·µm, and the length, width and area factors (0.008·8/L + 0.992), (0.035·7/W + 0.965) and (0.001·56/(W·L) + 0.999). A pair difference carries √2 times one device's offset, so the kit's pair constant of a geometry is √2 · 3.356 mV·µm times the three factors. The following table gives that hand value beside the constant that each deck shows alone at 0.84 V, σ(ΔI/I)·√(W·L)/(gm/Id).

.. list-table::
   :header-rows: 1

   * - Geometry
     - Factors L, W, area
     - Kit pair constant (mV·µm)
     - Measured at 0.84 V (mV·µm)
     - Ratio
   * - 0.42/4
     - 1.008, 1.548, 1.032
     - 7.647
     - 7.829
     - 1.024
   * - 0.42/8
     - 1.000, 1.548, 1.016
     - 7.464
     - 7.939
     - 1.064
   * - 0.42/16
     - 0.996, 1.548, 1.007
     - 7.373
     - 7.081
     - 0.960
   * - 0.42/20
     - 0.995, 1.548, 1.006
     - 7.355
     - 7.189
     - 0.977
   * - 0.42/0.15
     - 1.419, 1.548, 1.888
     - 19.68
     - 19.20
     - 0.975

Every ratio lies within 1.3 standard errors of one. The fitted A_VT of 7.5409 mV·µm lies within the kit's hand values of the family, 7.355 to 7.647 mV·µm, and 2.3 % above the value at the unit source.

4.2 A_β
-------

The kit draws no current-factor offset, yet the fit returns A_β = 0.837 %·µm. At 1.8 V each fit deck's own constant is 22 to 27 % above its value at 0.84 V (9.59, 10.04 and 9.12 mV·µm for L = 4, 8 and 20 µm), so the threshold offset moves the current by more than gm/Id per volt in strong inversion. A second simulation, ``fit/check/sensitivity.sp``, measures that directly. It runs one device of each fit length without mismatch, raises the kit's global threshold shift by 1 mV, and compares −ΔI/I per volt of ``delvto`` with the device's own gm/Id. It was run as ``ngspice -b ../../../fit/check/sensitivity.sp`` in ``build/fit/check`` with the fit's ``.spiceinit``. The ratios are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Gate (V)
     - L = 4 µm
     - L = 8 µm
     - L = 20 µm
   * - 0.84
     - 1.013
     - 1.004
     - 0.995
   * - 1.8
     - 1.240
     - 1.270
     - 1.264

Near the unit's operating point the threshold offset acts through gm/Id alone. In strong inversion it also changes the mobility, because the kit's mobility degradation grows with the threshold voltage. A sensitivity k times gm/Id adds (k² − 1)·(gm/Id·A_VT)² to the pair variance, which the two-term model reads as A_β². With the kit's pair constants and the gm/Id of section 3.2 this gives A_β of 0.78, 0.83 and 0.81 %·µm for the three lengths, so the fitted 0.837 %·µm is this effect and not noise. At the unit's gm/Id of about 6.1 it adds 1.7 % to the predicted σ(I)/I, which errs on the safe side.

4.3 gm/Id
---------

The same deck prints each device's own gm/Id. At 0.84 V it reads 6.2675, 6.2965 and 6.0891 for L = 4, 8 and 20 µm, and at 1.8 V 1.3990, 1.4237 and 1.4280. The bank's central differences of section 3.2 lie within 0.2 % and 0.6 % of these.

4.4 Spread and gm/Id of the reader
----------------------------------

The case ``hand`` in ``tests/cases/fit`` holds three pairs whose spread and gm/Id were computed by hand (0.02 and 6.0 at the first gate voltage, 0.01 and 2.8 at the second). ``tests/fit.test`` reads it back to 1e-6.

5. Use in the area rule
=======================

The area rule takes the overdrive of the square law, for which gm/Id = 2/(Vgs − Vth). With the fitted constants, the first-cut unit source of 0.42/16 at the cell bench's gm/Id of 6.08 at tt_27 gives σ(I)/I = 1.271 % (``bin/fieldsizer area -avt 7.5409 -abeta 0.83674 -overdrive 0.328947 -area 6.72``). The hand value of *Mismatch and cost facts of dac_cell*, section 2.2, from the kit's factors alone, is 1.22 %.

A unit of larger area in this family is limited by the longest model bin of 20.2 µm. Larger units come from the wider families of sections 7 and 8.

6. Run time
===========

The figures of this section come from ``make fit FIT_JOBS=3`` on 2026-12-20 on this machine, with ``PDK_ROOT=/opt/pdk`` and ``PDK=sky130A``. For that run the ``ngspice`` on the path was a shell wrapper that starts ``/usr/local/bin/ngspice`` under ``/usr/bin/time``, so each run folder received its deck's CPU time, and ``make`` itself ran under ``/usr/bin/time``. The CPU time of each deck, user and system time added, is listed in the following table.

.. list-table::
   :header-rows: 1

   * - Folder
     - Deck
     - CPU time (s)
   * - ``fit``
     - ``fit_l4``
     - 7.08
   * - ``fit``
     - ``fit_l8``
     - 6.98
   * - ``fit``
     - ``fit_l20``
     - 7.27
   * - ``fit``
     - ``unseen_l16``
     - 7.32
   * - ``fit``
     - ``outside_l0p15``
     - 6.81
   * - ``fit/w1``
     - ``fit_l4``
     - 7.18
   * - ``fit/w1``
     - ``fit_l8``
     - 7.17
   * - ``fit/w1``
     - ``fit_l20``
     - 7.27
   * - ``fit/w1``
     - ``unseen_l16``
     - 7.65
   * - ``fit/w2``
     - ``fit_l4``
     - 7.60
   * - ``fit/w2``
     - ``fit_l8``
     - 8.21
   * - ``fit/w2``
     - ``fit_l20``
     - 7.77
   * - ``fit/w2``
     - ``unseen_l16``
     - 8.35
   * - ``fit/w4``
     - ``fit_l4``
     - 8.37
   * - ``fit/w4``
     - ``fit_l8``
     - 7.76
   * - ``fit/w4``
     - ``fit_l20``
     - 8.00
   * - ``fit/w4``
     - ``unseen_l16``
     - 7.98
   * - ``fit/widths``
     - ``w0p55_l14``
     - 7.61
   * - ``fit/widths``
     - ``w0p75_l20``
     - 7.51
   * - ``fit/widths``
     - ``w1p5_l12``
     - 7.74
   * - ``fit/widths``
     - ``w3_l10``
     - 7.71

Each deck takes 6.8 to 8.4 CPU-seconds. The five stages of ``make fit`` took 16 to 20 s each on the wall clock, and the whole target 88 s. Its CPU time was 168.8 s, of which the 21 ngspice runs took 159.3 s and the Tcl front end the rest. The fit therefore uses 2.8 of the 5 CPU-minutes that the build row of *fieldsizer architecture*, section 8.2, allows for the whole build, which also holds the sizing, the netlist and the layout. One earlier run of ``bin/fieldsizer fit -jobs 1`` on the five decks of the first family took 34 s.

7. Second width family, W = 2 µm
================================

7.1 Decks
---------

The sizing of the synapse DAC (*Sizing of the synapse DAC*, section 3) needs a unit of lower σ(I)/I than the W = 0.42 µm family reaches at ff_m40, so a second family of W = 2 µm is fitted from the decks in ``fit/w2/``. They share the bank, models and measurement of section 2 and differ in geometry, seed and gate voltage, as the following table shows. The gate voltage near the unit's operating point is 0.67 V, at which one 2/18 device carries 250 nA at tt and 27 °C. ``make fit`` runs the folder as a fit of its own and writes ``build/fit/w2/mismatch.tcl``, committed as ``fit/w2/mismatch.tcl``.

.. list-table::
   :header-rows: 1

   * - Deck
     - Role
     - W (µm)
     - L (µm)
     - Area (µm²)
     - Seed
   * - ``fit_l4.sp``
     - fit
     - 2
     - 4
     - 8
     - 2004
   * - ``fit_l8.sp``
     - fit
     - 2
     - 8
     - 16
     - 2008
   * - ``fit_l20.sp``
     - fit
     - 2
     - 20
     - 40
     - 2020
   * - ``unseen_l16.sp``
     - unseen, inside the family
     - 2
     - 16
     - 32
     - 2016

7.2 Results
-----------

The constants of ``make fit`` on 2026-12-19 are A_VT = 4.9934 mV·µm and A_β = 0.58302 %·µm, for L = 4 to 20 µm. The spread of each deck is compared with the prediction in the following table.

.. list-table::
   :header-rows: 1

   * - Deck
     - Point
     - gm/Id (V⁻¹)
     - σ measured (%)
     - σ predicted (%)
     - Error (%)
   * - ``fit_l4``
     - unit
     - 13.808
     - 2.5270
     - 2.4464
     - −3.19
   * - ``fit_l4``
     - strong
     - 1.3911
     - 0.3265
     - 0.3206
     - −1.80
   * - ``fit_l8``
     - unit
     - 12.976
     - 1.7463
     - 1.6263
     - −6.87
   * - ``fit_l8``
     - strong
     - 1.4211
     - 0.2474
     - 0.2296
     - −7.18
   * - ``fit_l20``
     - unit
     - 12.854
     - 0.9021
     - 1.0191
     - +12.96
   * - ``fit_l20``
     - strong
     - 1.4388
     - 0.1307
     - 0.1463
     - +11.90
   * - ``unseen_l16``
     - unit
     - 12.872
     - 1.1188
     - 1.1409
     - +1.97
   * - ``unseen_l16``
     - strong
     - 1.4358
     - 0.1615
     - 0.1634
     - +1.13

The unseen geometry is predicted within 2 %, well inside the 20 % limit.

7.3 Against the kit's model
---------------------------

At W = 2 µm the kit's width factor is 1.0875, against 1.548 at 0.42 µm, and the length and area factors lie between 1.000 and 1.008. The kit's pair constant, √2 × ``sw_mm_vth0`` × the three factors, is therefore 5.18 to 5.23 mV·µm over the family. The fitted A_VT is 0.955 to 0.965 of it. Taken from each unit point alone as σ·√(W·L)/(gm/Id), the constant reads 5.18 (L = 4), 5.38 (L = 8), 4.44 (L = 20) and 4.92 mV·µm (L = 16). The 20 µm deck reads 14 % below the kit, against a sampling error of about 5 % for 200 pairs, so the fit predicts that length 13 % high. The error is on the safe side for sizing, and no geometry of the family is predicted low by more than 7.2 %.

As in the first family, A_β is the apparent term that the kit's mobility coupling gives in strong inversion (section 4.2), since the kit draws a threshold offset alone.

8. Families of W = 1 and 4 µm and the width model
=================================================

8.1 Decks
---------

The sizing searches unit widths from 0.42 to 4 µm, so two more families are fitted, W = 1 µm from ``fit/w1/`` and W = 4 µm from ``fit/w4/``. They share the bank, models and measurement of section 2 and the lengths of section 7, as the following table shows. ``make fit`` runs each folder as a fit of its own and writes ``build/fit/w1/mismatch.tcl`` and ``build/fit/w4/mismatch.tcl``, committed as ``fit/w1/mismatch.tcl`` and ``fit/w4/mismatch.tcl``.

.. list-table::
   :header-rows: 1

   * - Deck
     - Role
     - W (µm)
     - L (µm)
     - Area (µm²)
     - Seed
   * - ``w1/fit_l4.sp``
     - fit
     - 1
     - 4
     - 4
     - 3004
   * - ``w1/fit_l8.sp``
     - fit
     - 1
     - 8
     - 8
     - 3008
   * - ``w1/fit_l20.sp``
     - fit
     - 1
     - 20
     - 20
     - 3020
   * - ``w1/unseen_l16.sp``
     - unseen, inside the family
     - 1
     - 16
     - 16
     - 3016
   * - ``w4/fit_l4.sp``
     - fit
     - 4
     - 4
     - 16
     - 4004
   * - ``w4/fit_l8.sp``
     - fit
     - 4
     - 8
     - 32
     - 4008
   * - ``w4/fit_l20.sp``
     - fit
     - 4
     - 20
     - 80
     - 4020
   * - ``w4/unseen_l16.sp``
     - unseen, inside the family
     - 4
     - 16
     - 64
     - 4016

The gate voltage near the unit's operating point was found by ``fit/check/unit_gate.sp``, run as ``ngspice -b ../../../fit/check/unit_gate.sp`` in ``build/fit/check`` with the fit's ``.spiceinit`` on 2026-12-20. It sweeps the gate of one device of each geometry without mismatch, with the drain at 1.8 V as in the pair decks, and prints the voltage at which the device carries 250 nA at tt and 27 °C. Its values and the values that the decks use, rounded to 10 mV, are listed in the following table. The same run gives 0.84 V and 0.67 V for the units of the first two families, the values that their decks already held.

.. list-table::
   :header-rows: 1

   * - Geometry (µm)
     - Gate voltage (V)
     - Deck value (V)
     - Decks
   * - 0.42/16
     - 0.8386
     - 0.84
     - ``fit/``
   * - 1/20
     - 0.7535
     - 0.75
     - ``fit/w1/``
   * - 2/18
     - 0.6671
     - 0.67
     - ``fit/w2/``
   * - 4/20
     - 0.6191
     - 0.62
     - ``fit/w4/``
   * - 0.55/14
     - 0.7881
     - 0.79
     - ``fit/widths/w0p55_l14.sp``
   * - 0.75/20
     - 0.7902
     - 0.79
     - ``fit/widths/w0p75_l20.sp``
   * - 1.5/12
     - 0.6624
     - 0.66
     - ``fit/widths/w1p5_l12.sp``
   * - 3/10
     - 0.6001
     - 0.60
     - ``fit/widths/w3_l10.sp``

8.2 Constants
-------------

The constants of the four families from the run of section 6 are listed in the following table. Every unseen deck is predicted within 4.5 % at the new widths.

.. list-table::
   :header-rows: 1

   * - Family W (µm)
     - A_VT (mV·µm)
     - A_β (%·µm)
     - L (µm)
     - Worst unseen error (%)
   * - 0.42
     - 7.5409
     - 0.83674
     - 4 to 20
     - +8.24
   * - 1
     - 5.7419
     - 0.63698
     - 4 to 20
     - +4.44
   * - 2
     - 4.9934
     - 0.58302
     - 4 to 20
     - +1.97
   * - 4
     - 5.0623
     - 0.60796
     - 4 to 20
     - +3.71

The spread of each deck of W = 1 µm is compared with the prediction in the following table.

.. list-table::
   :header-rows: 1

   * - Deck
     - Point
     - gm/Id (V⁻¹)
     - σ measured (%)
     - σ predicted (%)
     - Error (%)
   * - ``fit_l4``
     - unit
     - 9.5850
     - 2.7642
     - 2.7702
     - +0.22
   * - ``fit_l4``
     - strong
     - 1.3960
     - 0.5059
     - 0.5119
     - +1.19
   * - ``fit_l8``
     - unit
     - 9.1076
     - 1.9103
     - 1.8626
     - −2.50
   * - ``fit_l8``
     - strong
     - 1.4284
     - 0.3774
     - 0.3672
     - −2.71
   * - ``fit_l20``
     - unit
     - 9.0459
     - 1.1418
     - 1.1701
     - +2.48
   * - ``fit_l20``
     - strong
     - 1.4441
     - 0.2299
     - 0.2338
     - +1.68
   * - ``unseen_l16``
     - unit
     - 9.0537
     - 1.2538
     - 1.3094
     - +4.44
   * - ``unseen_l16``
     - strong
     - 1.4414
     - 0.2517
     - 0.2611
     - +3.75

The spread of each deck of W = 4 µm is compared with the prediction in the following table.

.. list-table::
   :header-rows: 1

   * - Deck
     - Point
     - gm/Id (V⁻¹)
     - σ measured (%)
     - σ predicted (%)
     - Error (%)
   * - ``fit_l4``
     - unit
     - 17.015
     - 2.2223
     - 2.1587
     - −2.86
   * - ``fit_l4``
     - strong
     - 1.3856
     - 0.2367
     - 0.2321
     - −1.98
   * - ``fit_l8``
     - unit
     - 16.159
     - 1.4331
     - 1.4500
     - +1.18
   * - ``fit_l8``
     - strong
     - 1.4057
     - 0.1637
     - 0.1655
     - +1.09
   * - ``fit_l20``
     - unit
     - 16.005
     - 0.8921
     - 0.9084
     - +1.83
   * - ``fit_l20``
     - strong
     - 1.4235
     - 0.1043
     - 0.1054
     - +1.03
   * - ``unseen_l16``
     - unit
     - 16.035
     - 0.9811
     - 1.0175
     - +3.71
   * - ``unseen_l16``
     - strong
     - 1.4206
     - 0.1142
     - 0.1177
     - +3.04

8.3 Against the kit's model
---------------------------

The kit's pair constant of a geometry is √2 × ``sw_mm_vth0`` × the length, width and area factors, as in section 4.1. The following table compares the fitted A_VT of each family with that hand value.

.. list-table::
   :header-rows: 1

   * - Family W (µm)
     - Width factor
     - Kit pair constant, L = 4 to 20 µm (mV·µm)
     - Kit at L = 16 µm (mV·µm)
     - Fitted A_VT (mV·µm)
     - Fitted over kit at L = 16 µm
   * - 0.42
     - 1.548
     - 7.355 to 7.647
     - 7.373
     - 7.5409
     - 1.023
   * - 1
     - 1.210
     - 5.726 to 5.864
     - 5.734
     - 5.7419
     - 1.001
   * - 2
     - 1.0875
     - 5.139 to 5.234
     - 5.145
     - 4.9934
     - 0.971
   * - 4
     - 1.026
     - 4.846 to 4.922
     - 4.851
     - 5.0623
     - 1.044

The fitted A_VT lies within 4.4 % of the kit at every family. A spread from 200 pairs has a sampling error of about 5 %, so a constant fitted from three decks carries about 2.9 %, and the largest departure, at W = 4 µm, is 1.5 times that. The fitted A_VT rises by 1.4 % from W = 2 to 4 µm where the kit's falls by 5.7 %, which is this sampling error and not a trend of the kit. The ratio of A_β to A_VT lies between 0.111 and 0.120 %/mV in the four families. That is expected if A_β is the mobility coupling of section 4.2 at every width, though the sensitivity of section 4.2 was measured at W = 0.42 µm only.

8.4 Width model
---------------

``fieldsizer::width_constants`` interpolates A_VT and A_β linearly in 1/W between the two fitted widths nearest a unit's width, because the kit's width factor is linear in 1/W. With the four families it refuses a width outside 0.42 to 4 µm, and it gives the lengths that both neighbours fitted. The kit's own formula shows how much the interpolation alone can err. The pair constant that the kit gives at each unused geometry of the width check is compared in the following table with the value interpolated between the kit's constants at the two neighbouring widths and the same length, beside the constants that the fitted families give.

.. list-table::
   :header-rows: 1

   * - Deck
     - W (µm)
     - L (µm)
     - Seed
     - Families (W, µm)
     - A_VT (mV·µm)
     - A_β (%·µm)
     - Kit pair constant (mV·µm)
     - Kit constant interpolated (mV·µm)
   * - ``w0p55_l14.sp``
     - 0.55
     - 14
     - 5014
     - 0.42 and 1
     - 6.8078
     - 0.7553
     - 6.7131
     - 6.7152
   * - ``w0p75_l20.sp``
     - 0.75
     - 20
     - 5020
     - 0.42 and 1
     - 6.1761
     - 0.6852
     - 6.1176
     - 6.1188
   * - ``w1p5_l12.sp``
     - 1.5
     - 12
     - 5012
     - 1 and 2
     - 5.2429
     - 0.6010
     - 5.3522
     - 5.3525
   * - ``w3_l10.sp``
     - 3
     - 10
     - 5010
     - 2 and 4
     - 5.0393
     - 0.5996
     - 4.9639
     - 4.9640

The interpolation of the kit's formula differs from the kit by 0.032 % at most, so the error of the width model is that of the fitted families. The gate voltages of these decks are those of section 8.1.

8.5 Error at unused widths
--------------------------

``bin/fieldsizer widths`` runs the decks of ``fit/widths/``, whose widths no family fits, and predicts the spread of each at both gate voltages from the constants of section 8.4 and the deck's own gm/Id. It fails and writes nothing when any error exceeds 20 %, the limit of the unseen decks, when a deck's width is a fitted one or lies outside the fitted widths, when a deck's length lies outside the lengths of its neighbours, when a fit file is missing or garbled, and when the deck folder is missing or empty. ``make fit`` writes ``build/fit/widths.tcl``, committed as ``fit/widths.tcl``. The errors of the run of section 6 are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Deck
     - Point
     - gm/Id (V⁻¹)
     - σ measured (%)
     - σ predicted (%)
     - Error (%)
   * - ``w0p55_l14``
     - unit
     - 7.5693
     - 1.8115
     - 1.8769
     - +3.61
   * - ``w0p55_l14``
     - strong
     - 1.4428
     - 0.4372
     - 0.4465
     - +2.13
   * - ``w0p75_l20``
     - unit
     - 7.6092
     - 1.2653
     - 1.2263
     - −3.08
   * - ``w0p75_l20``
     - strong
     - 1.4454
     - 0.3031
     - 0.2906
     - −4.15
   * - ``w1p5_l12``
     - unit
     - 13.611
     - 1.7304
     - 1.6879
     - −2.45
   * - ``w1p5_l12``
     - strong
     - 1.4324
     - 0.2342
     - 0.2267
     - −3.20
   * - ``w3_l10``
     - unit
     - 17.675
     - 1.5701
     - 1.6299
     - +3.81
   * - ``w3_l10``
     - strong
     - 1.4259
     - 0.1655
     - 0.1709
     - +3.22

The worst error is −4.15 %, at 0.75/20 µm in strong inversion, well inside the 20 % limit. Every error lies within the sampling error of one deck's spread, about 5 %. For a hand check of one row, the deck of 3/10 µm at the unit point takes A_VT = 5.0393 mV·µm and A_β = 0.5996 %·µm, and √(0.005997² + (17.675 × 0.0050393)²)/√30 gives 1.6299 %, the predicted value of the table. ``tests/fit.test`` holds the interpolation and the width check against hand values, errors just inside and just past 20 %, and every failure named above.

The error of one point has a standard deviation of about 6 %, from about 5 % for the deck and 2.9 % for the constants, so the check shows that the model errs by much less than 20 % but cannot resolve a model error of a few per cent.
