.. ============================================================================
.. rules.rst    Sizing rules of fieldsizer and their proof cases
.. ============================================================================

=====================================
Sizing rules of ``fieldsizer``
=====================================

1. Scope
========

This document describes the four sizing rules of the Tcl package ``fieldsizer`` and of its front end ``bin/fieldsizer``, their input checks, and the proof cases that hold them. The rules are those of *A 14-bit 250-MS/s current-steering CMOS digital-to-analog converter*, section 3.2, equations (4) to (6), and of *A 16b 4GSPS Two-Times Interleaved DAC with INL ≤ ±2.9LSB*, section 2.3. Every figure below was printed on this machine on 2026-12-19 by ``bin/fieldsizer`` or by the suites ``tests/rules.test`` and ``tests/front_end.test`` in ``make test``, at the revision that adds this document.

2. Rules
========

Each rule is a procedure in the namespace ``fieldsizer`` with its inverse beside it. The following table gives the forms and the procedures.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Rule
     - Form
     - Procedures
   * - Yield, printed
     - σ(I)/I ≤ (2^N·C)^−0.5, C = Φ⁻¹(0.5 + Y/2)
     - ``sigma_for_yield N Y printed``, ``yield_for_sigma N σ printed``
   * - Yield, original
     - σ(I)/I ≤ 1/(2C·√(2^N))
     - ``sigma_for_yield N Y original``, ``yield_for_sigma N σ original``
   * - Area
     - S = [2A_VT²/(Vgs − Vth)² + A_β²/2]/(σ(I)/I)²
     - ``area_for_sigma σ A_VT A_β Vov``, ``sigma_for_area S A_VT A_β Vov``
   * - Output impedance
     - SFDR = (2^(2−N)·Zo/R_L)² as a power ratio
     - ``sfdr_for_impedance N R_L Zo``, ``impedance_for_sfdr N R_L SFDR``
   * - Skew
     - SFDR = 20·log10(1/(Δt·π·f))
     - ``sfdr_for_skew f Δt``, ``skew_for_sfdr f SFDR``

The original form is that of the statistical yield model which the first paper cites. Both forms are kept, because the project compares their predictions with the Monte Carlo yield of the drawn DAC. The inverse of either yield form returns the yield as 2Φ(C) − 1 = erf(C/√2).

A_VT and A_β are the constants of a transistor pair, so one device carries half of each variance, as in the paper's form. Zo is the output impedance of one LSB unit with its switch, and R_L is the load on each output.

3. Units
========

The procedures and the front end take the units of the following table. Results are printed as ``name = value`` lines.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Unit
     - Option and key
   * - Resolution N
     - bits, a positive integer
     - ``bits``
   * - Yield Y and unit sigma σ(I)/I
     - fraction
     - ``yield``, ``sigma``
   * - A_VT
     - mV·µm
     - ``avt``
   * - A_β
     - %·µm
     - ``abeta``
   * - Overdrive Vgs − Vth
     - V
     - ``overdrive``
   * - Unit area S
     - µm²
     - ``area``
   * - Load R_L and impedance Zo
     - Ω
     - ``load``, ``impedance``
   * - SFDR
     - dB
     - ``sfdr``
   * - Frequency f
     - Hz
     - ``frequency``
   * - Skew Δt
     - s
     - ``skew``

4. Front end
============

``bin/fieldsizer`` runs one rule per call, or every rule on one specification file. The commands are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - Prints
   * - ``yield -bits N -yield Y``
     - C and σ(I)/I by both forms
   * - ``yield -bits N -sigma S``
     - the yield by both forms
   * - ``area -avt A -abeta B -overdrive V -sigma S``
     - the unit area
   * - ``area -avt A -abeta B -overdrive V -area S``
     - the unit sigma
   * - ``impedance -bits N -load R -sfdr D``
     - the Zo needed for D
   * - ``impedance -bits N -load R -impedance Z``
     - the SFDR of Z
   * - ``skew -frequency F -sfdr D``
     - the largest skew for D
   * - ``skew -frequency F -skew T``
     - the SFDR of T
   * - ``rules SPEC [-out FILE]``
     - C, both sigmas, the area at each sigma, the Zo and the skew for the SFDR target

A specification file is a Tcl dict with the keys ``bits``, ``yield``, ``avt``, ``abeta``, ``overdrive``, ``load``, ``sfdr`` and ``frequency``. Lines that start with ``#`` are comments. With ``-out`` the figures are also written to FILE as a generated dict. The file is written only after every figure has been computed, and it is moved into place whole.

The front end exits with 0 on success, 1 when an input or a result is refused, and 2 on a call that is not a command.

5. Input checks
===============

Every input is checked before a rule uses it, and every result is checked before it is returned, so a refused call prints one line naming the quantity and writes nothing. The checks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Input or result
     - Refused when
   * - Any number
     - it is not a plain decimal number, or it is not finite. Hexadecimal, octal, padded and non-finite strings, which Tcl reads as numbers, are refused.
   * - Resolution
     - it is not a whole number written in decimal without a leading zero
   * - Each input of a rule
     - it lies outside its range in the table below
   * - Any result
     - it is not finite, or it is zero or negative, including an overflow to Inf, an underflow to zero and an SFDR at or below 0 dB
   * - Specification file
     - it is missing, a folder or empty, it is not a dict of names and values, a key is unknown, missing or given twice, or a value is more than one word

The ranges bound each rule to the current-steering DACs that it serves, up to the 16 bits of the second paper. Past them a rule still returns a number, which no design can use. The bad-input probe of *Design review of the architecture*, section 5, case T5, was given an area of 1.39·10²⁹⁸ µm² for 1000 bits and a skew of 1.27·10⁻²⁷ s for 400 dB. Both ends of each range are accepted. The ranges are held in one table, ``fieldsizer::bounds`` in ``fieldsizer/checks.tcl``, from which ``bin/fieldsizer help`` prints them, and they are given in the following table.

.. list-table::
   :header-rows: 1

   * - Input
     - Least
     - Greatest
     - Unit
   * - Resolution N
     - 1
     - 16
     - bits
   * - Yield Y
     - 0.5
     - 0.9999
     - fraction
   * - Unit sigma σ(I)/I
     - 1e-4
     - 0.1
     - fraction
   * - A_VT
     - 0.5
     - 50
     - mV·µm
   * - A_β
     - 0
     - 10
     - %·µm
   * - Overdrive Vgs − Vth
     - 0.05
     - 1.8
     - V
   * - Unit area S
     - 0.01
     - 1e6
     - µm²
   * - Load R_L
     - 1
     - 1e6
     - Ω
   * - Impedance Zo
     - 1
     - 1e15
     - Ω
   * - SFDR
     - 20
     - 120
     - dB
   * - Frequency f
     - 1e3
     - 1e10
     - Hz
   * - Skew Δt
     - 1e-15
     - 1e-6
     - s

A_β of zero is accepted, while A_VT has a positive least value. The kit's ``nfet_01v8`` draws a threshold offset per instance and no current-factor term, so a fit of its pairs returns A_β near zero, and exactly zero when the fit is bounded at zero. The area rule then rests on the A_VT term alone.

Inside the ranges every result is finite, so the guards against an overflow and an underflow are tried on the result check itself. A result at or below zero is still reachable, such as the SFDR of 1 Ω on 10 bits and 2 kΩ, which is −114 dB.

6. Inverse normal
=================

Φ⁻¹ is tcllib's ``math::special::invnorm``. tcllib's ``math::statistics::Inverse-cdf-normal`` was tried first and is not used, because it is off in the fourth digit and levels off near 5.16 as the probability nears 1. The following table compares both with Python's ``statistics.NormalDist``, which served as the second method.

.. list-table::
   :header-rows: 1

   * - p
     - ``invnorm``
     - ``Inverse-cdf-normal``
     - ``NormalDist``
   * - 0.75
     - 0.674489750
     - 0.675010
     - 0.674489750
   * - 0.95
     - 1.644853625
     - 1.645442
     - 1.644853627
   * - 0.99
     - 2.326347874
     - 2.328255
     - 2.326347874
   * - 0.999
     - 3.090232305
     - 3.094144
     - 3.090232306
   * - 0.9999999
     - 5.199337588
     - 5.105178
     - 5.199337582

``invnorm`` agrees to about 10⁻⁹, which sets the round trip of the yield rule through its inverse to within 10⁻⁸ of the yield. ``invnorm`` refuses a probability of 0 or 1 by itself, but the yield check above comes first.

7. Proof cases and hand checks
==============================

The two proof cases of the papers, and one hand calculation for each rule at a second point, are tcltest cases of ``make test``. The following table lists them with the figures that the run printed. The hand values were computed from each rule's form outside the package, with C from Python's ``statistics.NormalDist``, and each is held to a relative error of 10⁻⁴ or less, which catches a factor of 2, a swapped argument and a swapped sign.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case
     - Hand or paper value
     - Printed
     - Test
   * - Printed yield rule, 14 bits at 90 %
     - 0.61 %
     - 0.609153 %
     - ``proof-yield``
   * - Skew rule, 500 fs at 2 GHz
     - 50 dB
     - 50.0570 dB
     - ``proof-skew``
   * - Printed yield rule, 10 bits at 90 % (finding R2)
     - 2.4366 %
     - 2.43661 %
     - ``hand-yield-10``
   * - Original yield rule, 10 bits at 90 %
     - 0.94993 %
     - 0.949933 %
     - ``hand-yield-10``
   * - Both forms, 12 bits at 99 %
     - 0.97356 %, 0.30330 %
     - 0.973557 %, 0.3033 %
     - ``hand-yield-12``
   * - Yield of a 2 % unit at 10 bits, both forms
     - 0.985370, 0.565345
     - 0.98537, 0.565345
     - ``hand-yield-inverse``
   * - Area at 5 mV·µm, 1 %·µm, 0.2 V and 1 %
     - 13.0 µm²
     - 13.0 µm²
     - ``hand-area``
   * - Impedance rule, 1 GΩ at 10 bits and 2 kΩ
     - 65.8146 dB
     - 65.8146 dB
     - ``hand-impedance``
   * - Zo for 66 dB at 10 bits and 2 kΩ (finding R10)
     - 1.02157 GΩ
     - 1.02157 GΩ
     - ``hand-impedance``
   * - Skew rule, 1 ns at 2.5 MHz (case S1)
     - 42.098 dB
     - 42.0982 dB
     - ``hand-skew``
   * - Skew for 60 dB at 2.5 MHz (case S1)
     - 0.12732 ns
     - 0.127324 ns
     - ``hand-skew``

Each hand check was also run against copies of ``rules.tcl`` with a planted error: a doubled A_VT term, a dropped halving of the A_β term, C doubled in the printed form, a doubled skew, 0.5 + Y in place of 0.5 + Y/2, and 2^(1−N) in place of 2^(2−N). Each copy failed at least two cases of ``tests/rules.test``. This was run once at the revision that adds this document, and the copies are not part of the suite.

No procedure of the rules picks a worst or a least value, so the suites hold no case of unequal values in both orders.

8. The synapse DAC by the yield rule
====================================

The following table gives σ(I)/I of one 250 nA unit that both forms allow at the synapse DAC's 10 bits, from ``bin/fieldsizer yield -bits 10``. The specification's INL limit is 1 LSB, while the paper's model counts the yield of an INL below 0.5 LSB, so neither form is the DAC's yield, and the unit is sized by the numeric Monte Carlo of the sizing step.

.. list-table::
   :header-rows: 1

   * - Yield
     - C
     - σ(I)/I, printed form
     - σ(I)/I, original form
   * - 0.90
     - 1.64485
     - 2.43661 %
     - 0.949933 %
   * - 0.98
     - 2.32635
     - 2.04886 %
     - 0.671654 %
   * - 0.99
     - 2.57583
     - 1.94711 %
     - 0.606601 %

The impedance rule needs 5.12 × 10⁸ Ω per unit for 60 dB at 10 bits and 2 kΩ, which is 64 MΩ for a half of eight units, the figure of the cell bench's row ``cell_zo_rule``. The skew rule allows 0.127 ns at 2.5 MHz for 60 dB.
