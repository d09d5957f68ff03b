.. ------------------------------------------------------------------
.. shortfall.rst     attempts on the calibration's oracle shortfall
.. ------------------------------------------------------------------

=====================================
shortfall: attempts and best figures
=====================================

The calibration's shortfall is the SNDR of the calibrated output less that
of the same model corrected with its own ideal coefficients, alpha1 =
1/(b1 g) and alpha3 = -b3 alpha1/b1^3, held from reset. The project row
shortfall holds calibration.shortfall_db at 1 dB or less, and the logic
bench fails an input case whose shortfall after its 2^24 conversions is
over 1 dB. Every figure below is from the model with the logic, with the
logic bench's model parameters (tests/cases/logic_model.svh, 40 mV offset
pattern) unless typical parameters are named (b1 = 2.058, g = 0.9943,
b3 = -0.249, 101.6 uV). The scratch runs used a testbench like
model/calibration_tb.sv with the amplitude and the conversion at which
reset is released as arguments, in a scratch folder outside the project.

1. Cause
========

alpha1 is resolved to about 0.05% well within a run, so the shortfall is
set by alpha3. At -1 dBFS an alpha3 10% below the oracle's costs 1.8 dB
and 10% above costs 0.3 dB (numpy model of the stage, typical parameters),
so a shortfall of 1 dB needs alpha3 within about -6% and +15%.

With the 40 mV pattern each moved threshold leaves a band of about 0.08 of
full scale between it and the nearest cubic window. Every conversion in
that band is below both half-lines of its pair whatever its PN bit, so it
adds its PN bit to the window's cubic sum and nothing else. The expectation
of the sum over the PN bit (lovresidue/loop_gain.py's cubic_statistics,
-1 dBFS sine) changes by 245 counts a window for alpha3 moving by its own
value, while the PN bits of the 17% of conversions in those bands give a
noise of 211 counts, so a single window estimates alpha3 to 0.86 of its
value (sigma). A run of 2^24 conversions holds about 50 accepted windows
after lock and resolves alpha3 to about 11%, and 3.4e7 conversions to about
8%. The sign statistics therefore need about 2.5e8 conversions for 1 dB,
and a run of the specification's length lies above 1 dB in a fraction of
its noise draws. Thresholds within W = Delta/10 of their ideal place leave
no such band, and the same estimate then gives about 5% in 2^24
conversions.

2. Attempts
===========

The table lists each attempt with its figure. Each later attempt keeps the
earlier one's changes unless it names them.

.. list-table:: Attempts on the shortfall
   :header-rows: 1
   :widths: 5 45 50

   * - No.
     - Change
     - Figure (run)
   * - 1
     - Steps normalized by the window's gain-probe count (2^-3 after the
       shift), per-segment INE pairs, a fixed alpha1 shift of 2^-6 once
       locked, alpha3 shift 2^-3
     - alpha3 swung between 0.73 and 1.39 of the oracle's; shortfall 2.6 dB
       at -1 dBFS and 7.5 dB at 0.99 of full scale after 1.7e7
       conversions (scratch, typical parameters)
   * - 2
     - Both steps a power of two down every 8 locked windows, up to four
     - alpha3 0.82 to 0.94 when the gears stopped it; 0.8 of full scale
       locked with alpha1 1.3% off and drove alpha3 negative, 9.6 dB short
       (scratch, typical parameters, 1.7e7 conversions)
   * - 3
     - Gears moved by the error's sign, a gear slower on each sign change
       and a gear faster after three of one sign; normalization by the
       count within Delta/16 of the comparison levels
     - alpha3 0.55 to 1.14 of the oracle's after 1.7e7 conversions,
       shortfall 0.48 to 7.1 dB (scratch, typical parameters), because the
       cubic sum's noise changes its sign long before alpha3 is near
   * - 4
     - Gears on the doublings of the windows since lock, as a running mean,
       alpha3 shift 2^-1
     - -1 dBFS, 3.4e7 conversions, eight reset times: alpha3 0.84 to 1.04
       of the oracle's, mean 0.916, shortfall -0.03 to 2.1 dB (scratch,
       typical parameters). The mean sits low because each comparison
       level lies between two fixed backend codes, so the mean sign is a
       staircase in alpha3 with steps of about 9%
   * - 5
     - A dither uniform over two backend codes on every comparison, from
       its own LFSR
     - the same eight runs: alpha3 mean 0.966, shortfall -0.21 to 1.54 dB,
       three of eight over 1 dB (scratch, typical parameters)
   * - 6
     - Normalization within Delta/64 of the levels and an alpha1 shift of
       2^-6, so the alpha1 loop gain stays within 1/8 to 1/2 for every
       input; alpha3 shift 2^-2; lock within 2^-5 of the scaled count
     - 0.86 and 0.90 of full scale, ten reset times each, 2^24
       conversions: alpha3 mean 0.909, sigma 0.105, 8 of 20 over 1 dB. The
       loops held a slow joint error, alpha1 0.15% high and alpha3 35% low,
       once both had geared down (scratch)
   * - 7
     - First gear after 16 locked windows, alpha1 one gear at most
       (the present logic)
     - the same twenty runs: alpha3 mean 0.990, sigma 0.109, median
       shortfall 0.22 dB, 6 of 20 over 1 dB, worst 4.9 dB (scratch);
       -1 dBFS with typical parameters, 3.4e7 conversions, ten reset
       times: shortfall -0.07 to 2.6 dB, 2 of 10 over 1 dB, calibrated
       SNDR 64.8 to 67.5 dB (scratch)

3. Best figures
===============

The present logic's figures in the project's own benches are given in the
datasheet, Section 7, with the runs that made them. The logic bench's
cases over 1 dB are listed in tests/cases/logic_misses.txt and
signoff/pending. A shortfall of 1 dB in 2^24 conversions at every input
needs a cubic estimate with less PN noise per window than the sign
comparisons of the reference give at the 40 mV offset pattern, or
comparator offsets within about W of their ideal thresholds.
