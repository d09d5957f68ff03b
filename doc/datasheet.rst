.. ------------------------------------------------------------------
.. datasheet.rst     lovresidue first stage datasheet
.. ------------------------------------------------------------------

=====================================
lovresidue first stage, IHP SG13G2
=====================================

1. Description
==============

lovresidue is the first stage of a 12-bit, 40 MS/s pipelined ADC at 1.2 V
(1.08 to 1.32 V, -40 to 85 C) with a 1.0 Vpp differential full scale. The
input is sampled on the bottom plates of a seven-element capacitor DAC by
bootstrapped switches, and on the front-end capacitors of six StrongARM
comparators on the same edge (phi1e). In the amplify phase each DAC element
is driven to a reference by its comparator, the seventh by a PN bit, and an
open-loop degenerated amplifier drives the residue y = G (x - g D) onto the
next stage's 1.2 pF capacitors, where D = (d1 + ... + d6 + p)/7. G is about
2 and positive. The amplifier's gain and cubic error are removed by a
background calibration in logic (lovresidue_cal), which watches the
statistics of the digitized residue and forms the corrected output
D_out = D + alpha1 D_o + alpha3 D_o^3 from the backend's code D_o of y
(Mafi, Yargholi and Yavari, "Statistics-Based Digital Background
Calibration of Residue Amplifier Nonlinearity in Pipelined ADCs", Sections
II and III).

All analog figures use x = V_diff / 0.5 V, so the input and the backend
range are both +/-1. Comparator k (k = 1 to 6) has the threshold (2k-7)/7.
g, the DAC's weight against the input's, is 0.994 to 0.995 at every corner:
the sub-ADC's ladders draw 286 uA through the 5 ohm reference sources, so
the DAC's levels sit about 0.55% inside the input's scale. This is a
full-scale error that scales every code alike, and the calibration keeps it
(the PN element carries the same weight).

2. Pins
=======

The stage's pins are listed below.

.. list-table:: Stage pins
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - in
     - differential input, common mode 0.60 V
   * - outp, outn
     - out
     - residue to the next stage, outp the drain under topp
   * - vrefp, vrefn
     - in
     - references, 0.85 V and 0.35 V
   * - clk
     - in
     - 40 MHz conversion clock, phi1 while high
   * - pn
     - in
     - PN bit, sampled at clk rise and applied in the following phi2
   * - t1 .. t6
     - out
     - comparator decisions, captured at clk rise
   * - vdd, vss
     - supply
     - 1.2 V analog and logic supply

The calibration logic's pins are listed below. Coefficients are signed
Q2.22 words (LSB 2^-22), and codes are two's complement over +/-1 (LSB
1/2048).

.. list-table:: Calibration logic pins
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - conversion clock, 40 MHz
   * - rst_n
     - in
     - reset, asserted asynchronously, released through two flip-flops
   * - therm[5:0]
     - in
     - t1 to t6 from the stage
   * - backend[11:0]
     - in
     - backend code of the stage output
   * - cal_freeze
     - in
     - holds alpha1, alpha3 and the lock state; correction goes on
   * - pn_force, pn_level
     - in
     - drive pn to pn_level and leave those conversions out of estimation
   * - alpha1_init[23:0]
     - in
     - alpha1 loaded in reset
   * - pn
     - out
     - PN bit to the stage, from a degree-23 LFSR (x^23 + x^18 + 1)
   * - dout[11:0]
     - out
     - corrected output code, saturated
   * - alpha1[23:0], alpha3[23:0]
     - out
     - gain and cubic coefficients, the integrators themselves
   * - locked
     - out
     - set after three accepted windows with a small gain error

3. Operating conditions
=======================

The stage is specified over the conditions below. The four locked corners
combine them as typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, slow
passives), slow_hot (ss, 1.08 V, 85 C, slow passives) and fast_hot (ff,
1.32 V, 85 C, fast passives).

.. list-table:: Operating conditions
   :header-rows: 1

   * - Quantity
     - Value
   * - supply vdd
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - references
     - 0.85 V and 0.35 V through 5 ohm each
   * - input source
     - 25 ohm and 2 pF per side, 0.60 V common mode
   * - clock
     - 40 MHz, 100 ps edges from 50 ohm
   * - load
     - next stage: 64 um / 160 um transmission gate and 1.2 pF cap_cmim per
       side, sampling on its bottom plates
   * - power-up
     - clk held low while vdd comes up, and until the start-up row's read
       time (Section 6)

4. Timing
=========

The phases are made from clk by kit standard cells in clockgen. Their order
within one conversion is given below.

.. list-table:: Phases of one conversion
   :header-rows: 1

   * - Phase
     - Action
   * - phi1 (clk high)
     - sampler on, DAC and comparator bottom plates track the input, top
       plates at vcma
   * - phi1e falls
     - top-plate switches open together; the sampling instant
   * - phi2 (clk low, after the non-overlap)
     - comparator front ends step to their taps, DAC elements go to the
       references as the comparators decide, the amplifier settles
   * - clkc (phi2 delayed)
     - comparators regenerate and hold
   * - clk rises
     - flip-flops capture t1 to t6 and the next PN bit

The stage uses the pn value present at clk rise k for conversion k and
presents that conversion's t1 to t6 after rise k+1. The logic samples them
at rise k+2, and its parameter LATENCY gives the clocks by which the
backend's code of the same conversion follows. The logic delays the sub-ADC
code and its own PN bit by that count, so each backend code meets its own
D and p. The corrected code leaves four clocks after the backend code is
sampled.

5. Blocks
=========

The leaf cells and their main sizes are listed below. Each cell file gives
the reason for every size beside the device.

.. list-table:: Leaf cells
   :header-rows: 1

   * - Cell
     - Design
   * - sampler
     - one bootstrap circuit per side, seven 3.5 um NMOS switches in an
       isolated p-well (the kit's isolbox, 16 x 6 um estimated), local
       phases that sequence plate grounding, gate discharge and boost
       release; 31 to 47 ohm per side over the corners
   * - cdac
     - seven 300 fF cap_cmim units per side, PMOS 12 um (six fingers) and
       NMOS 10 um drivers gated by phi2, 100 um PMOS top-plate switches,
       10 pF decoupling per reference
   * - ladder
     - two ladders of seven 500 ohm rppd segments (3.5 kohm), 2 pF on each
       tap, one for the plates that track inp and one for those that track
       inn, in one cell because their segments are drawn interleaved
   * - comparator
     - two 100 fF front-end capacitors, 6/10 um track switches, 48/40 um
       tap switches in wells tied to their own tap (the NMOS in an isolated
       p-well) with equal dummies on the taps, 1/2 um top-plate switches,
       a StrongARM latch with a 10 um tail, an input pair of two 1 um /
       0.5 um units a side and cross-coupled units of 1.5 um / 0.25 um
       (NMOS) and 1.5 um / 0.13 um (PMOS), a phi2 buffer whose pin stage
       is 4/8 um
   * - clockgen
     - kit cells: non-overlapping phases, phi1e lead, clkc 0.9 ns after
       phi2 (two delay cells), seven flip-flops
   * - resamp
     - 150 um / 0.15 um NMOS pair, split tails of 576 um / 0.3 um a side
       (0.96 mA each at typical), 451 ohm rppd loads, 185 ohm rppd
       degeneration, constant-gm bias with 2 um mirrors, a 4 um core and a
       cascode on XN2, a bias resistor that is 80% rsil, start-up that
       senses vcma, vcma replica with 2.4 pF

The bias resistor is 0.9 kohm of rppd in series with 3.1 kohm of rsil.
rsil's positive temperature coefficient holds the tail current up at the
cold end and down at the hot end (Section 10.1).

6. Performance
==============

The stage's figures per corner are given below. They come from the
clean-clone run of ``.ci/run`` at commit 7d1b68a, whose sign-off runs
simulate the amplifier, the comparator, the ladder and the DAC extracted
from their layouts and the sampler and clock generator as schematics with
junction areas (Section 11 gives the views). The limits are the
specification's.
The noise is an estimate from .noise, because ngspice has no periodic noise
analysis.

.. list-table:: Stage figures (drawn cells extracted, CI run at 7d1b68a)
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
   * - SNDR of a -1 dBFS, 18.75 MHz sine, rebuilt (dB)
     - at least 64
     - 73.25
     -
     -
     -
   * - worst rebuilt ramp sample (12-bit LSB)
     - at most 4
     - 1.23
     - 1.81
     - 1.63
     - 0.77
   * - stage gain error against 2 (%)
     - +/-10
     - -0.39
     - -0.46
     - -2.94
     - 0.38
   * - deviation from the best-fit line at full residue (%)
     - at most 2
     - 0.38
     - 0.63
     - 0.52
     - 0.28
   * - largest residue of the ramp
     - at most 1
     - 0.58
     - 0.59
     - 0.56
     - 0.58
   * - analog power, supply and references (mW)
     - at most 4.4
     - 2.86
     -
     -
     -
   * - settling error 10 ns into phi2, worse order (mV)
     - at most 0.5
     -
     - 0.019
     - 0.029
     -
   * - input-referred noise, .noise estimate (uV rms)
     - at most 130
     - 106.3
     - 86.9
     - 108.2
     - 124.3
   * - bias current after start-up and kick, over forced
     - 0.98 to 1.02
     - 1.000
     - 0.998
     - 0.999
     - 1.000
   * - cubic compression at full residue, transfer bench (%)
     - at most 1.5
     - 0.63
     - 1.37
     - 0.84
     - 0.42
   * - model against transistors, best-fit stage gain (%)
     - +/-0.5
     - +0.083
     - +0.080
     - +0.062
     - +0.072
   * - calibrated SNDR, model with logic, worse start (dB)
     - at least 64
     - 67.30
     - 68.52
     - 67.23
     - 66.22
   * - calibrated SNDR below the oracle's, worst of three runs (dB)
     - at most 1
     - 0.13
     - -0.84
     - -0.02
     - 0.25
   * - sampler terminal voltage over vdd, over the stage ramp
     - at most 1
     - 1.0187
     - 1.0234
     - 1.0183
     - 1.0192
   * - comparator 1 offset with no mismatch (mV)
     - +/-3
     - +1.5
     - +1.5
     - +1.5
     - +1.5
   * - comparator 2 offset with no mismatch (mV)
     - +/-3
     - +1.5
     - +0.5
     - +1.5
     - +0.5
   * - comparator 3 offset with no mismatch (mV)
     - +/-3
     - +0.5
     - -0.5
     - +1.5
     - +0.5
   * - comparator 4 offset with no mismatch (mV)
     - +/-3
     - +0.5
     - +0.5
     - -0.5
     - +0.5
   * - comparator 5 offset with no mismatch (mV)
     - +/-3
     - -0.5
     - -0.5
     - -0.5
     - +0.5
   * - comparator 6 offset with no mismatch (mV)
     - +/-3
     - -1.5
     - -1.5
     - -1.5
     - +0.5
   * - amplifier alone: settling error 10 ns after a full-residue step (mV)
     - at most 0.5
     -
     - 0.052
     - 0.028
     -

Gain, nonlinearity and compression are taken against the residue that the
amplifier sees, x - g D, with g fitted in the same least-squares fit. The
compression is -b3 (2/7)^2 / b1 of a cubic fit on the transfer bench, which
reads the residue on the DAC's bottom plates. The calibration needs it at
1.5% or less (review case T9 gives the loop model).

Every binding row holds with at least 10% margin but the noise at
fast_hot, which has 4% (124.3 uV against 130 uV). The amplifier's output
noise on the next stage's capacitors is 187 uV there (174 uV before the
range redesign), because the longer degeneration and the three times wider
tails add their own noise, and the sampled kT/C term is 82 uV. The 117 uV
that would keep 10% needs about 6% less amplifier noise or 6% more gain at
fast_hot. The gain is centred for the range grid (Section 10), so that aim
stands in signoff/pending.

The start-up row is read on the amplifier and its bias alone, with no
clock, 2.9 us after the start of a 100 ns supply ramp and about 2 us after
the end of a 10 us ramp. With clk running while vdd comes up, the
top-plate switches hold vcma above the start-up's sense level and the bias
starts late. At slow_hot it fails the start-up row at that read time.

The sine reads 73.25 dB against 80.46 dB in the CI run at b1e147d, before
the comparator, ladder and DAC were drawn. Every one of its 32 rebuilt
conversions is within 0.52 LSB (12-bit) of the fitted sine, so no single
decision or settling step stands out. The drawn DAC's top plate couples
1.36 to 1.59 fF to the bottom plates of its own seven units (the centre
units most) and 0.1 to 0.6 fF to those of the other side (extracted
netlist), which moves the element weights against each other by up to
about 0.08%, or 0.45 LSB at the stage's output. Fitting one weight per
element to the same 32 conversions (the CI run's sine record, read again
with the rebuild fit and six more terms) brings the error from 0.28 to
0.09 LSB rms, or 83.2 dB, with element weights of -0.34 to +0.22 LSB:
elements 3 and 4, whose plates couple most to their own top plate and
least to the other, read heaviest, and element 1 lightest. Each unit's
Metal5 frame couples to the top plates of its two neighbours in the row:
the units of elements 3 and 4 sit between units of their own side, and
those of element 1 between the centre dummy and a unit of the other side.
In one row with dummies at the centre and the ends no order gives every
element the same neighbours. The calibration corrects the amplifier's gain
and cubic, not the DAC's elements, so this stands in signoff/pending as an
open design item.

The sampler's largest terminal voltage is 1.0234 vdd at slow_cold and
1.0193 vdd at fast_hot, which is 1.345 V against the 1.5 V maximum
drain-source voltage that the header of the kit's LV MOS corner library
(cornerMOSlv.lib) gives. The project row
holds it at vdd, and six recorded attempts leave it at 1.015 to 1.026
(doc/attempts/sampler_stress.rst), so the row carries them as
out_of_reach in signoff/lovresidue.toml.

The transfer bench fits its cubic to 14 conversions, one for each DAC code
and PN level, spread evenly over the residue. On the amplifier before the
range redesign the same bench at slow_cold (extracted amplifier) read
1.378% with 14 conversions, 1.346% with 20 and 1.255% with 28, so the
estimate moves by up to 0.12 points with the residues it is fitted to, and
the 14-conversion form reads the most. With
28 conversions (the CI run at 1792591) the four corners read 0.98, 1.25,
1.18 and 1.26%. The stage ramp reads 1.41 to 1.47% at the slow corners,
because its cubic is fitted to 20 samples across every code.

The held residue of the typical stage ramp against the amplified residue
x - g D is shown below, drawn by ``python3 -m lovresidue.plots transfer``
from the stage run folder (build/signoff/lovresidue/spec/stage/typ) of the
CI run at 7d1b68a.

.. image:: figures/stage_transfer.png

The best-fit stage gain is given below for each view. The extracted figure
is the stage ramp's, with the drawn cells extracted and the sampler and
clock generator as schematics. The model figure is the real-number model's on the same ramp's
sampled inputs, decided codes and PN bits, with b0 to b3 and g from the
stage bench's own transfer run at the corner (Section 7.2). No run of the
whole stage with every block as its schematic was made for these figures,
so that column is empty.

.. list-table:: Best-fit stage gain by view (CI run at 7d1b68a)
   :header-rows: 1

   * - Corner
     - Schematic
     - Extracted
     - Model
     - Model against extracted (%, limit +/-0.5)
   * - typ
     -
     - 1.9922
     - 1.9939
     - +0.083
   * - slow_cold
     -
     - 1.9907
     - 1.9923
     - +0.080
   * - slow_hot
     -
     - 1.9411
     - 1.9424
     - +0.062
   * - fast_hot
     -
     - 2.0076
     - 2.0091
     - +0.072

7. Calibration
==============

7.1 Estimator
-------------

lovresidue_cal corrects each conversion as D_out = D + D_res with
D_res = alpha1 D_o + alpha3 D_o^3, and estimates the two coefficients from
the statistics of D_res against the PN bit p. With Delta = 2/7 and
W = Delta/10, the instantaneous gain error compares D_res with -Delta/2
when p = +1 and with +Delta/2 when p = -1, and the instantaneous nonlinear
error compares the counts beyond the windows of width W at both ends of
each conditional range (equations 23 to 50 of the reference). Every
comparison carries a dither uniform over two backend codes, so the mean
signs move smoothly with alpha1 and alpha3 rather than in steps of one code.

The signs are summed over windows of 2^18 conversions. At a window's end
alpha1 moves against its summed gain signs, shifted down by the power of
two at or above the number of conversions that fell within Delta/64 of the
comparison levels (2^10 at least), and by 2^-6 more. The summed signs grow
with the residue density at the comparison levels, and that count measures
the same density, so the loop gain per window stays between 1/8 and 1/2
for every input: 0.49 for a uniform input, 0.30 for the -1 dBFS test sine
and 0.31 to 0.36 for sines that peak on a DAC level, where the fixed steps
of earlier logic gave 2.5 to 5.0 and limit-cycled (``make loopgain``).
alpha3 moves with its summed nonlinear signs, shifted down by the power of
two at or above the count in its windows, and by 2^-2 more.

A window moves alpha1 only when each of four gain probes, a band Delta/8
wide on either side of -Delta/2 for p = +1 and of +Delta/2 for p = -1,
holds 1024 conversions or more. The nonlinear signs of a segment (a
sub-ADC code) count only when the codes on both sides of it occur 1024
times or more in the window, so the input crossed the whole segment and
both ends of its residue range fill for the cubic's reason alone. The two
outer segments never count. Lock and alpha3 need full gain probes and 1024
conversions or more in the counted segments' windows, so a DC, idle or
small input, or one that sits on a DAC level, never moves alpha3 or locks.
Once locked, alpha1's step is a power of two smaller, and both steps take a
further power of two at 16, 32, 64 and more locked windows (alpha1 once
only), so the loops first converge and then average their sign noise as a
running mean would. The settings are listed below.

.. list-table:: Estimator settings
   :header-rows: 1

   * - Setting
     - Value
   * - window
     - 2^18 conversions
   * - acceptance count, each gain probe, each counted code, all counted
       cubic windows
     - 1024 conversions (2^-8 of a window)
   * - alpha1 step before lock
     - summed gain signs x 2^-(6 + k1), 2^k1 the power of two at or above
       the count within Delta/64 of the comparison levels, 2^10 at least
   * - alpha1 step once locked
     - 2^-1 of the above, 2^-2 after 16 locked windows
   * - alpha3 step, while locked
     - summed nonlinear signs of the counted segments x 2^-(2 + k3 + n),
       2^k3 the power of two at or above their window count, n = 0 to 6,
       one more at each doubling of the locked windows from 16
   * - comparison dither
     - uniform, 16 steps of 2^-15 (two backend codes at alpha1 near 1/2),
       LFSR x^20 + x^17 + 1
   * - lock
     - three accepted windows in a row with the summed gain signs below 2^-5
       of 2^k1 in magnitude (about 0.2% of gain error for a uniform input)
   * - loss of lock
     - one window accepted for alpha1 with the summed gain signs at 2^-3 of
       2^k1 and 2048 or more in magnitude
   * - integrators
     - alpha1 and alpha3, 24 bits, signed Q2.22, saturating
   * - correction arithmetic
     - D_o (alpha1 - 1/2 + alpha3 D_o^2) + D_o/2, bracket cut to Q.15 and
       held within +/-1/4 (alpha1 between 1/4 and 3/4), D_o^2 from the ten
       top bits of D_o
   * - PN sequence
     - LFSR x^23 + x^18 + 1, period 8388607, nonzero reset seed

7.2 Model and oracle
--------------------

model/stage_model.sv is a real-number model of the stage with an ideal
12-bit backend. For each conversion it takes

* d_k = sgn(x - t_k) for the six thresholds t_k,
* D = (d_1 + ... + d_6 + p)/7 and r = x + n - g D, with n Gaussian,
* y = b0 + b1 r + b2 r^2 + b3 r^3, clipped to +/-1,
* the backend code round(2048 y), saturated to 12 bits.

Its parameters come from block runs that the bench using the model makes
at the same corner. b0 to b3 and g come from one charge-domain run of the
sampler, the DAC, the extracted amplifier and the next stage, with both
ladders on the references, stepped through DAC codes and both PN levels
(lovresidue/transfer_bench.py). The plates give the input's and the DAC's
weights apart, so g carries the references' droop. The thresholds come from
a trip-point search of the sub-ADC to 4 mV, and the noise from the noise
bench's .noise estimate. The calibration bench adds comparator offsets at
the specification's 40 mV limit as a fixed pattern (+40, -40, +40, -40,
+40, -40 mV for comparators 1 to 6), because a corner run has no mismatch.

The model also gives the oracle's output: the same conversion corrected
with alpha1 = 1/(b1 g) and alpha3 = -b3 alpha1/b1^3 held from reset. The
estimator's figure of merit is the shortfall, the oracle's SNDR less the
calibrated SNDR over the same record. The oracle's alpha3 cancels the
cubic but leaves the fifth-order term that alpha3 D_o^3 adds, so a
correction slightly above it can beat it, and a shortfall below zero is
possible.

The stage bench drives the same residue path with its own ramp's sampled
inputs, decided codes and PN bits, without the offset pattern, and compares
the two best-fit gains (model_agreement). The figures of both are in
Section 6.

7.3 Results
-----------

The calibrated figures per corner are given below. They come from the
calibration bench of the clean-clone ``.ci/run`` at commit 7d1b68a, on the
model with its parameters from that run's block runs (drawn cells
extracted, sampler schematic) and the comparator offset pattern. Each
calibrating run takes 3.4e7 conversions of a sine at 19.0 MHz (31129 cycles
in 2^16 conversions), and the SNDR is that of the last 2^16 outputs. The
frozen figure holds alpha1 at 1/(b1 g) and alpha3 at zero. Within 1 dB of
the oracle is the first block, of those taken every 2^21 conversions, from
which every later block lies within 1 dB of the oracle's SNDR over the same
block.

.. list-table:: Calibration on the model (CI run at 7d1b68a)
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
   * - SNDR, -1 dBFS, +15% / -15% start (dB)
     - at least 64
     - 67.35 / 67.30
     - 68.52 / 68.52
     - 67.27 / 67.23
     - 66.34 / 66.22
   * - SNDR, 0.86 of full scale, +15% start (dB)
     -
     - 67.20
     - 68.13
     - 67.00
     - 66.19
   * - oracle SNDR, -1 dBFS / 0.86 of full scale (dB)
     -
     - 67.43 / 67.17
     - 67.65 / 67.29
     - 67.21 / 66.88
     - 66.47 / 66.20
   * - worst shortfall of the three runs (dB)
     - at most 1
     - 0.13
     - -0.84
     - -0.02
     - 0.25
   * - SNDR frozen at the ideal gain (dB)
     - reported
     - 55.15
     - 49.06
     - 52.90
     - 57.94
   * - within 1 dB of the oracle, +15% / -15% / 0.86 (millions of
       conversions)
     -
     - 27.3 / 27.3 / 12.6
     - 10.5 / 18.9 / 12.6
     - 23.1 / 23.1 / 12.6
     - 23.1 / 27.3 / 10.5
   * - alpha1 / alpha3 at the end, +15% start
     -
     - 0.50225 / 0.01121
     - 0.49969 / 0.02270
     - 0.51460 / 0.01580
     - 0.49934 / 0.00792
   * - model gain b1 g
     -
     - 1.9911
     - 2.0013
     - 1.9433
     - 2.0027
   * - model noise, .noise estimate (uV rms)
     -
     - 106.3
     - 86.9
     - 108.2
     - 124.3

Every corner meets the specification's 64 dB from both starts, and
slow_cold reaches the 68 dB stretch row. Every calibrated run ends within
1 dB of the oracle. The calibrated figures are within 0.25 dB of the CI run
at b1e147d, before the comparator, ladder and DAC were drawn (67.30,
68.28, 67.33 and 66.26 dB from the worse start), although the model gain
rose by 1.3 to 2.2% (lighter top plates once each extracted transistor is
one device, less the longer degeneration) and the compression by up to
0.11 points. The
calibration comes within 1 dB of the oracle after 1.05e7 to 2.73e7
conversions, against the 1e7 aimed at, because the alpha3 estimate needs
many windows (Section 7.4). The
convergence at fast_hot is drawn below by ``python3 -m lovresidue.plots
calibration`` from a run of the calibration bench at fast_hot on commit
0c08dbc, before the range redesign, whose figures equal those of that
commit's CI run. alpha1 reaches the
oracle's within about 4e6 conversions from either start, lock follows, and
alpha3 then rises to its final value within about 1e7.

.. image:: figures/calibration_convergence.png

7.4 Inputs
----------

The logic bench runs the model with the logic (tests/cases/logic_model.svh,
typed-in typical-like parameters with the 40 mV offset pattern and 1.5%
compression) on the inputs below, each for 2^24 conversions from a +15%
start. The shortfall is that of the last 2^16 outputs, both fitted to the
input they came from, so the same figure serves every input. alpha1 must
end within 0.3% of the oracle's, and alpha3's mean over the last eight
windows within 20% of the oracle's when the loop locked, or at zero when
it never did. The figures are from the logic bench of the CI run at 0c08dbc.

.. list-table:: Input cases (logic bench, CI run at 0c08dbc)
   :header-rows: 1

   * - Input
     - Calibrated / oracle SNDR (dB)
     - Shortfall (dB)
     - alpha1 error
     - alpha3 / oracle's
   * - sine, 0.10 of full scale
     - 31.39 / 47.48
     - 16.09 (miss)
     - +0.38% (miss)
     - never locked
   * - sine, 0.20
     - 40.12 / 54.06
     - 13.94 (miss)
     - +0.43% (miss)
     - never locked
   * - sine, 0.2867 (DAC level 2/7 plus 0.3%)
     - 43.51 / 57.42
     - 13.91 (miss)
     - +0.31% (miss)
     - never locked
   * - sine, 0.30
     - 43.97 / 57.80
     - 13.83 (miss)
     - +0.31% (miss)
     - never locked
   * - sine, 0.50
     - 44.98 / 61.71
     - 16.72 (miss)
     - +0.28%
     - never locked
   * - sine, 0.5731 (DAC level 4/7 plus 0.3%)
     - 62.58 / 63.27
     - 0.69
     - +0.03%
     - 0.96
   * - sine, 0.70
     - 65.29 / 64.67
     - -0.62
     - -0.06%
     - 1.09
   * - sine, 0.71
     - 65.14 / 64.83
     - -0.32
     - -0.02%
     - 1.10
   * - sine, 0.80
     - 66.40 / 66.09
     - -0.30
     - -0.01%
     - 0.99
   * - sine, 0.86 (DAC level 6/7 plus 0.3%)
     - 62.70 / 66.89
     - 4.19 (miss)
     - +0.06%
     - 0.82
   * - sine, 0.90
     - 63.97 / 67.26
     - 3.29 (miss)
     - +0.02%
     - 0.89
   * - sine, 0.99
     - 67.96 / 68.09
     - 0.13
     - +0.07%
     - 0.93
   * - sine, -1 dBFS at 39.7 kHz
     - 66.70 / 67.21
     - 0.51
     - -0.07%
     - 1.31 (miss)
   * - two tones, 17.1 and 19.0 MHz, -7 dBFS each
     - 64.52 / 64.00
     - -0.52
     - -0.00%
     - 1.04
   * - 64 tones of random phase, 0.6 to 19.5 MHz, -12 dBFS rms
     - 53.10 / 53.09
     - -0.01
     - +0.06%
     - 1.03

No input limit-cycles, and every input that fills the gain probes moves
alpha1 toward the oracle's. Below 0.51 of full scale the offset pattern
leaves no segment with its cubic windows inside it that the input crosses
whole, so alpha3 stays at zero and these inputs fall 14 to 17 dB short.
alpha1 then settles on the best line without the cubic, 0.3 to 0.45% above
the oracle's. Above 0.51 the estimate of alpha3 scatters by about 11% of
its value (sigma) after 2^24 conversions, because with the offset pattern
each window's cubic signs carry the PN bits of the conversions between
every moved threshold and its window. Runs of the same input with other
noise draws fall more than 1 dB short in about three of ten
(doc/attempts/shortfall.rst), and 0.86 and 0.90 of full scale do so in this
run. The misses are listed in tests/cases/logic_misses.txt and
signoff/pending. The bench's other cases (DC at 0.12, 0 and 2/7 of full
scale after lock, idle, small and DC inputs from reset, overrange, freeze,
PN force, latencies of 0, 3 and 5 and a reset in mid-run) all pass.

7.5 SNDR against level
----------------------

``make levels`` runs the calibration bench's block runs at typical and then
the model with the logic at each level from -40 to 0 dBFS, in 1 dB steps
to -4 dBFS and 0.25 dB steps above, and at each DAC level plus 0.3%, each
for 3.4e7 conversions from a +15% start, beside a frozen run. The result,
from a run of ``make levels`` on the logic and benches of commit 0c08dbc,
is drawn below.

.. image:: figures/calibration_levels.png

Below -26 dBFS the input never fills the gain probes, so alpha1 keeps its
+15% start and the calibrated output lies below even the frozen one, as
the logic must leave an input that it cannot measure. At -26 and -25 dBFS
the sine stays inside the middle segment, alpha1 converges and the output
comes within 0.7 dB of the oracle. From -24 to -6 dBFS alpha1 converges to
within 0.2 to 1.2% of the oracle's, on the best line without the cubic, but
under the offset pattern no segment with
its cubic windows inside it is crossed whole, so alpha3 stays at zero and
the output lies 10 to 16 dB below the oracle and 1.4 to 5 dB above the
frozen output. From -5 dBFS up the loop locks and ends within -0.2 to
4.6 dB of the oracle. The shortfall is largest from -3.75 to -2 dBFS, where
alpha3 ended 0.82 to 0.93 of the oracle's in this run and the cubic error
weighs most against a smaller signal (Section 7.4 gives its scatter). At
0 dBFS the output saturates for all three.

7.6 Long records
----------------

Records too long for CI run on the model through ``make records``
(studies/records.toml), which makes the calibration bench's block runs at
one corner and then runs the model with the logic past 3.4e7 calibrating
conversions from a +15% start. Its figures at fast_hot, from a run at
commit 1792591 with the earlier logic (fixed steps), in the folder
build/records, are listed below. They have not been run again with the
present logic. The spectrum holds 2^20 outputs of a -1 dBFS sine with
498061 cycles (18.999 MHz), and the code density takes a ramp from -1.02
to +1.02 over 2^22 conversions, about 1000 a code. The end codes are left
out of the density.

.. list-table:: Long records on the model, fast_hot (make records, earlier logic)
   :header-rows: 1

   * - Figure
     - Value
   * - SNDR of 2^20 calibrated outputs
     - 65.30 dB
   * - SNDR of 2^20 outputs frozen at the ideal gain
     - 49.80 dB
   * - largest DNL of the calibrated output
     - 0.52 LSB
   * - largest INL, end points fitted
     - 0.73 LSB
   * - missing codes
     - 0

The frozen spectrum shows the odd harmonics of the amplifier's cubic
folded about the sampling rate, and calibration takes them down to the
noise floor. The spectra and the code density, drawn by ``make plots``
from the same run folder, are shown below.

.. image:: figures/calibration_spectra.png

.. image:: figures/calibrated_linearity.png

8. Comparator offsets
=====================

Each comparator's offset is found by a search over +/-250 mV around its
threshold, with its tap partner deciding on the same input, one 2.15 ns
conversion a decision. The search starts at the threshold, reaches out
16, 48 and 144 mV and then to the window's edge until it has a level on
each side of the trip, and then halves that bracket to 1 mV, or to 16 mV
beyond +/-64 mV, where every trip fails the 40 mV row by far. The 30
fixed-seed mismatch samples at typical of the clean-clone ``.ci/run`` at
commit 7d1b68a (drawn comparator and ladder extracted) gave the offsets
below. Before they were drawn (b1e147d, schematic) the rows read -27.7 to
+28.4 mV.

.. list-table:: Comparator offsets over 30 mismatch samples (typ, CI run at 7d1b68a)
   :header-rows: 1

   * - Comparator
     - Mean (mV)
     - Sigma (mV)
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - 1
     - 3.40
     - 7.81
     - -20.0
     - 26.8
   * - 2
     - 3.77
     - 6.95
     - -17.1
     - 24.6
   * - 3
     - -0.07
     - 7.07
     - -21.3
     - 21.1
   * - 4
     - 0.63
     - 7.57
     - -22.1
     - 23.4
   * - 5
     - -0.37
     - 8.32
     - -25.3
     - 24.6
   * - 6
     - -1.10
     - 7.94
     - -24.9
     - 22.7

With no mismatch the six offsets read +1.5, +1.5, +0.5, +0.5, -0.5 and
-1.5 mV at typical and within 1.5 mV at slow_cold, slow_hot and fast_hot
(rows comparator_nominal_1 to _6, Section 6), and within 2.5 mV over the
range grid (Section 10.2). The outer thresholds read inward, with the sign
of the 0.57% that the comparator bench's 5 ohm reference resistors take
from the ladder's span, less the outward step that the other plates give
the taps at phi2 (signoff/ladder.toml reads 1.16 to 1.91 mV of it at the
outer thresholds).

Each tap switch sits in a well tied to its own tap, the NMOS in an
isolated p-well, so neither half carries body effect, and the NMOS is
48 um against the PMOS's 40 um, which balances the low and the high tap at
1.08 V. Before, the plates of comparators 3 and 4 (taps near 0.55 V) were
still 4 mV short of their taps at clkc at slow_cold, and the unequal
switches turned the latch's common-mode kickback into -16.5 mV of offset
with no mismatch. Now every plate is within 0.05 mV of its tap before clkc
at slow_cold (scratch probe deck on the comparator bench). The wells and
the wider switches spread the offsets more than before (comparator 2's
sigma rose from 6.0 to 9.4 mV), still inside the 40 mV rows. The drawn
latch's wider cross-coupled units bring the sigmas to 7.0 to 8.3 mV. The phi2
buffer keeps a 4/8 um pin stage, because a heavier one slowed the phi2
edges and delayed the residue's settled reference (doc/failures.rst 3.10).

9. Amplifier mismatch and range
===============================

The DAC, the amplifier and its load were run over 30 fixed-seed mismatch
samples at typical with the transfer bench (``make mismatch``, the kit's
mismatch models for MOS, rppd and cap_cmim, drawn cells extracted, 14
conversions, design of commit 7d1b68a). The results are given below.

.. list-table:: DAC, amplifier and load over 30 mismatch samples (typ, make mismatch)
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - input-referred offset (mV)
     - -0.94
     - 4.98
     - -9.98
     - 9.54
   * - gain error against 2 (%)
     - -0.47
     - 0.66
     - -1.85
     - 0.90
   * - deviation from the best-fit line at full residue (%)
     - 0.181
     - 0.023
     - 0.152
     - 0.234
   * - cubic compression at full residue (%)
     - 0.65
     - 0.05
     - 0.57
     - 0.76
   * - amplifier supply current (mA)
     - 1.994
     - 0.044
     - 1.885
     - 2.074

The bias current spreads by 2.19% (sigma over mean), inside the 3% that
the range budget allows. The core devices (96 and 384 um2 at 4 um), the
2 um mirrors and the tail unit XN3 (18 um2) set it, and the stretch row
amp_supply_spread of studies/mismatch.toml prints it. No sample compresses
more than 0.76%. On the design of b1e147d, with the amplifier extracted one
device a finger, the same run gave an offset sigma of 2.10 mV and a
current spread of 1.78%. A transistor whose fingers are joined takes one
draw of the kit's per-device length and width mismatch, where the
one-finger form took one a finger and the schematic one a unit, which is
the likely cause of the wider offset; no run has isolated it.

The calibrated SNDR over the same 30 seeds is given below (``make
yield``, design of commit 7d1b68a). Each sample runs the calibration
bench's block runs under its own mismatch, so the model takes that
sample's comparator offsets from its own sub-ADC search, without the fixed
40 mV offset pattern of the CI run, and calibrates from +15% and -15%
gain error. The worse start is the sample's figure. The second condition
is the range configuration's worst compression.

.. list-table:: Calibrated SNDR over 30 mismatch samples (make yield, model with logic)
   :header-rows: 1

   * - Condition
     - Mean (dB)
     - Sigma (dB)
     - Least (dB)
     - Mean - 3 sigma (dB)
   * - typ
     - 67.23
     - 0.25
     - 66.65
     - 66.49
   * - ss, wcs, 1.32 V, -40 C
     - 68.14
     - 0.32
     - 67.38
     - 67.20

Mean - 3 sigma is at least 64 dB at both conditions, as the range budget
requires. On the design of b1e147d, before the comparator, ladder and DAC
were drawn, the same run gave 66.81 and 67.58 dB.

The kit's cap_cmim mismatch model scales a unit by 1 + 0.01 N / sqrt(A),
where N is a standard normal draw and A the area in um2, so a 300 fF unit
(14.075 um square, 198 um2) has a spread of 0.071% (one sigma).

The range budget with these figures is given below, output-referred at the
largest gain, 2 (1 + 0.0531 + 3 x 0.0066) = 2.146 (the range grid's
highest transfer gain, Section 10, plus three sigma of mismatch).

.. list-table:: Range budget at G = 2.146
   :header-rows: 1

   * - Term
     - Input (normalized)
     - Output
   * - quantization and PN element, Delta/2 each
     - 0.286
     - 0.614
   * - comparator offset at the 40 mV limit
     - 0.080
     - 0.172
   * - aperture skew, 50 ps at 19 MHz
     - 0.005
     - 0.011
   * - amplifier offset, 3 sigma (15.0 mV)
     - 0.030
     - 0.064
   * - worst output
     -
     - 0.861 (0.139 left)

10. Operating range
===================

The stage must meet its rows anywhere inside the specification's ranges.
``make range`` runs the transfer bench and the comparator bench (no
mismatch), with the drawn cells extracted, at every condition of the range
grid
(devices ss, tt, ff; passives wcs, bcs; 1.08 and 1.32 V; -40 and 85 C),
then the calibration bench at the condition of most compression.
signoff/range.toml holds the grid's highest gain, lowest gain and most
compression in CI as corners of its own.

10.1 Bias and headroom
----------------------

The gain is RL over the sum of half the degeneration and the pair's 1/gm,
with the pair's gm set by a constant-gm core. Three choices hold it over
the range. The pair at 0.15 um runs near velocity saturation, so its gm
moves less with temperature than at 0.3 um and its own cubic is smaller.
The core and its mirrors use long devices, XN2 has a cascode, and the
start-up senses vcma, so from 1.08 to 1.32 V at typical the core current
moves 1.6% and the amplifier's supply current 4.4% (DC operating point,
schematic). 80% of the bias resistor is rsil, whose temperature coefficient
holds the cold current up and the hot current down. That keeps the load
drop between 0.29 and 0.55 V over the grid (DC operating point,
schematic), the window in which the pair is linear enough at the cold end
and keeps its headroom at the hot end.

The stack is tightest where the bias current is highest against the lowest
supply, at fast devices, fast passives, 85 C and 1.08 V. Its operating
point at full residue on the falling side is given below (DC operating
point of the schematic amplifier with the residue applied to its inputs,
design of b1e147d).

.. list-table:: Headroom at ff, fast passives, 1.08 V, 85 C, full residue
   :header-rows: 1

   * - Term
     - Volts
   * - load drop at rest (1.29 mA a side)
     - 0.525
   * - output swing on the falling side
     - 0.133
   * - pair drain-source (its Vdsat 0.184)
     - 0.254
   * - tail drain-source (its Vdsat 0.153)
     - 0.168
   * - total
     - 1.080

The falling-side pair keeps 70 mV above its Vdsat. The tails sit at their
Vdsat at rest (0.145 V against 0.153 V) and below it on the side whose
source falls, so the tails act partly as resistors at this condition only.
The compression there is 1.16% (extracted, Section 10.2). The
degeneration was 1.085 um at b1e147d, against 1.16 um now, and the table
was not worked again.

10.2 Range grid
---------------

The figures of ``make range`` on the design of commit 7d1b68a (transfer
bench with the drawn DAC, amplifier and ladder extracted, comparator bench
with the drawn comparator and ladder extracted and without mismatch,
calibration bench at the condition of most compression) are given below.
The two tables are written by lovresidue/range_table.py into
build/range/range.rst and copied here.

.. list-table:: Transfer and nominal comparator figures over the range grid
   :header-rows: 1

   * - Condition
     - Gain error (%)
     - Compression (%)
     - Supply (mA)
     - Offset 1 (mV)
     - Offset 2 (mV)
     - Offset 3 (mV)
     - Offset 4 (mV)
     - Offset 5 (mV)
     - Offset 6 (mV)
     - Largest offset magnitude (mV)
   * - ss_wcs 1.08 V -40 C
     - -0.54
     - 1.37
     - 1.342
     - +1.5
     - +0.5
     - -0.5
     - +0.5
     - -0.5
     - -1.5
     - 1.5
   * - ss_wcs 1.08 V 85 C
     - -3.04
     - 0.84
     - 1.729
     - +1.5
     - +1.5
     - +1.5
     - -0.5
     - -0.5
     - -1.5
     - 1.5
   * - ss_wcs 1.32 V -40 C
     - +3.35
     - 1.37
     - 1.403
     - +1.5
     - +1.5
     - +0.5
     - +0.5
     - -0.5
     - -1.5
     - 1.5
   * - ss_wcs 1.32 V 85 C
     - +1.29
     - 0.78
     - 1.801
     - +1.5
     - +0.5
     - +0.5
     - +0.5
     - -0.5
     - -0.5
     - 1.5
   * - ss_bcs 1.08 V -40 C
     - -0.46
     - 0.95
     - 2.002
     - +1.5
     - +0.5
     - -0.5
     - +0.5
     - -0.5
     - -0.5
     - 1.5
   * - ss_bcs 1.08 V 85 C
     - -4.45
     - 1.26
     - 2.564
     - +1.5
     - +1.5
     - +0.5
     - -0.5
     - -0.5
     - -1.5
     - 1.5
   * - ss_bcs 1.32 V -40 C
     - +2.22
     - 0.74
     - 2.094
     - +1.5
     - +0.5
     - +0.5
     - +0.5
     - -0.5
     - -0.5
     - 1.5
   * - ss_bcs 1.32 V 85 C
     - -0.88
     - 0.41
     - 2.674
     - +1.5
     - +0.5
     - +0.5
     - +0.5
     - +0.5
     - -0.5
     - 1.5
   * - tt_wcs 1.08 V -40 C
     - -0.80
     - 1.13
     - 1.443
     - +1.5
     - +1.5
     - +0.5
     - -0.5
     - -0.5
     - -1.5
     - 1.5
   * - tt_wcs 1.08 V 85 C
     - -3.09
     - 0.75
     - 1.842
     - +2.5
     - +1.5
     - +1.5
     - -0.5
     - -0.5
     - -1.5
     - 2.5
   * - tt_wcs 1.32 V -40 C
     - +3.32
     - 1.15
     - 1.506
     - +1.5
     - +1.5
     - +0.5
     - +0.5
     - -0.5
     - -0.5
     - 1.5
   * - tt_wcs 1.32 V 85 C
     - +1.54
     - 0.71
     - 1.917
     - +1.5
     - +0.5
     - +0.5
     - +0.5
     - +0.5
     - -0.5
     - 1.5
   * - tt_bcs 1.08 V -40 C
     - -1.39
     - 0.82
     - 2.128
     - +1.5
     - +1.5
     - +0.5
     - -0.5
     - -0.5
     - -0.5
     - 1.5
   * - tt_bcs 1.08 V 85 C
     - -5.11
     - 1.03
     - 2.702
     - +1.5
     - +1.5
     - +1.5
     - +0.5
     - -0.5
     - -0.5
     - 1.5
   * - tt_bcs 1.32 V -40 C
     - +1.64
     - 0.64
     - 2.222
     - +1.5
     - +0.5
     - +0.5
     - +0.5
     - +0.5
     - -0.5
     - 1.5
   * - tt_bcs 1.32 V 85 C
     - -1.15
     - 0.36
     - 2.814
     - +1.5
     - +0.5
     - +0.5
     - +0.5
     - +0.5
     - -0.5
     - 1.5
   * - ff_wcs 1.08 V -40 C
     - +1.24
     - 1.06
     - 1.548
     - +2.5
     - +1.5
     - +1.5
     - -0.5
     - -0.5
     - -1.5
     - 2.5
   * - ff_wcs 1.08 V 85 C
     - -1.32
     - 0.73
     - 1.957
     - +2.5
     - +1.5
     - +1.5
     - +0.5
     - -0.5
     - -0.5
     - 2.5
   * - ff_wcs 1.32 V -40 C
     - +5.31
     - 1.11
     - 1.611
     - +1.5
     - +1.5
     - +0.5
     - +0.5
     - -0.5
     - -0.5
     - 1.5
   * - ff_wcs 1.32 V 85 C
     - +3.31
     - 0.71
     - 2.033
     - +1.5
     - +0.5
     - +0.5
     - +0.5
     - +0.5
     - -0.5
     - 1.5
   * - ff_bcs 1.08 V -40 C
     - -0.01
     - 0.78
     - 2.259
     - +1.5
     - +1.5
     - +1.5
     - -0.5
     - -0.5
     - -0.5
     - 1.5
   * - ff_bcs 1.08 V 85 C
     - -4.01
     - 1.16
     - 2.843
     - +1.5
     - +1.5
     - +0.5
     - +0.5
     - -0.5
     - -0.5
     - 1.5
   * - ff_bcs 1.32 V -40 C
     - +3.27
     - 0.60
     - 2.352
     - +1.5
     - +0.5
     - +0.5
     - +0.5
     - +0.5
     - -0.5
     - 1.5
   * - ff_bcs 1.32 V 85 C
     - +0.34
     - 0.42
     - 2.956
     - +1.5
     - +0.5
     - +0.5
     - +0.5
     - +0.5
     - +0.5
     - 1.5

.. list-table:: Extremes of the range grid against their budgets
   :header-rows: 1

   * - Term
     - Condition
     - Value
     - Budget
     - Verdict
   * - highest gain error
     - ff_wcs 1.32 V -40 C
     - +5.31 %
     - +9 %
     - PASS
   * - lowest gain error
     - tt_bcs 1.08 V 85 C
     - -5.11 %
     - -9 %
     - PASS
   * - gain span over supply
     - ff_wcs 85 C
     - +4.63 points
     - 2 points
     - FAIL
   * - gain span over temperature
     - ff_bcs 1.08 V
     - -4.00 points
     - 4 points
     - FAIL
   * - most compression
     - ss_wcs 1.32 V -40 C
     - 1.37 %
     - 1.5 %
     - PASS
   * - worst comparator offset
     - tt_wcs 1.08 V 85 C
     - 2.5 mV
     - 3 mV
     - PASS
   * - calibrated SNDR, worse start
     - ss_wcs 1.32 V -40 C
     - 68.42 dB
     - 64 dB
     - PASS

The gain stays within -5.11 to +5.31% and the compression within 1.37%
over the whole grid, and the calibrated SNDR at the most compression is
68.42 dB from the worse start (68.49 dB from the other). Every nominal
comparator offset is within 2.5 mV. The supply and temperature terms of
the gain, 4.63 and 4.00 points, miss the range budget's 2 and 4 points
(the temperature term by 0.001) and stand in signoff/pending with their
attempts (doc/attempts/range_gain.rst). Before the comparator, ladder and
DAC were drawn (commit b1e147d, the amplifier extracted with one device a
finger, doc/failures.rst 5.22) the same grid gave -6.98 to +4.12%, 1.29%,
68.24 dB, 4.63 and 4.12 points, and one conversion of comparator 5's search
at ff, wcs, 1.32 V, 85 C that ended in a failed operating point (-8.5 mV),
which did not recur at 7d1b68a.

11. Layout, power and area
==========================

Four leaves are drawn, each by a short script in layout/ that places the
kit's PCells (and, for the cdac, the kit's own standard-cell layouts) one
at a time (``make layout``). The view that the stage's figures use for
each leaf is listed below.

.. list-table:: Views of the leaves in the stage benches
   :header-rows: 1

   * - Leaf
     - View
     - Sign-off of the drawn cell
   * - sampler
     - schematic
     - not drawn
   * - comparator
     - extracted
     - signoff/comparator.toml (LVS by the stand-in of Section 11.2)
   * - ladder
     - extracted
     - signoff/ladder.toml
   * - cdac
     - extracted
     - signoff/cdac.toml
   * - resamp
     - extracted
     - signoff/resamp.toml
   * - clockgen
     - schematic
     - not drawn

The extracted view is signoff's Magic extraction of the layout with
capacitance only, with each transistor's fingers joined into one device of
the kit's multi-finger form (``make netlists``, layout/extract.py). The
kit's MOS model reads up to a third more gate capacitance from the same
gate written as one-finger devices, which moved the stage gain by about 5
points, more than doubled the stage bench's time and tripled the transfer
deck's (doc/failures.rst 5.22). Every
extracted capacitor is kept, and each configuration names that netlist as
the cell's extracted view, which the command checks against the schematic
and against its own extraction's capacitance.

11.1 Residue amplifier
----------------------

The residue amplifier, its bias, start-up and vcma replica are drawn by
layout/resamp.py. The cell is shown below.

.. image:: figures/resamp_layout.png

Its area and matching arrangement are listed below. A and B are the outp
and outn sides, D a dummy.

.. list-table:: resamp layout
   :header-rows: 1

   * - Item
     - Arrangement
   * - input pair XM1, XM2
     - two 75 um / 0.15 um units per side in one row, D A B B A D
   * - tails XM3, XM4
     - two 288 um / 0.3 um units per side in one row, D A B B A D
   * - loads XRL1, XRL2
     - two parallel 1 um x 3.2 um rppd segments per side, D A B B A D,
       dummies tied to vss
   * - degeneration XRS
     - one 2 um x 1.16 um rppd across the centre line
   * - bias and replica resistors XRB, XRV
     - one row, D V B V V B V D, so that both centroids coincide
   * - bias devices
     - one NMOS row (core, cascode, tail unit, replica, start-up) and one
       PMOS row of 2 um mirrors with 8 um fingers
   * - rsil part of the bias resistor XRB2
     - eight 0.5 um x 27.37 um segments in series
   * - guard and taps
     - ptap ring around the core, ptap columns beside the dummies, ptap row
       under the bias, ntap row in the PMOS well
   * - area
     - 11103 um2 (bounding box, signoff run on signoff/resamp.toml)

The extracted wiring adds 786 fF in all (capacitance-only
extraction of the signoff run on signoff/resamp.toml). The cell grew from
6802 um2 with the long bias devices (the PMOS row alone is about 120 um
long) and the wider tails.

11.2 Comparator
---------------

The comparator is drawn by layout/comparator.py and shown below. The sub-ADC
places six of them side by side.

.. image:: figures/comparator_layout.png

Its arrangement is listed below. A and B are the topp and topn sides of
the latch, D a dummy.

.. list-table:: comparator layout
   :header-rows: 1

   * - Item
     - Arrangement
   * - input pair Xm1a, Xm1b, Xm2a, Xm2b
     - one row about the tail, D A B B A D
   * - cross-coupled pairs Xm3 to Xm6
     - unit columns of shared gate poly, B A A B with end dummies and a
       dummy column at the centre, the reverse of the input pair's order,
       so that the offsets that the end dummies leave in each row cancel
   * - latch wiring
     - each pair's tracks (topp and topn, xa and xb, oa and ob) between
       vss shields, clkc between the two plate tracks, oa and ob crossing
       once over the centre dummy
   * - front end
     - capacitors, track, tap and top-plate switches, the tap-switch wells
       and their dummies mirrored about the vertical centre line, phase
       buffers on the centre line
   * - tap switches
     - the NMOS and its dummy in an isolated p-well (isolbox, 13.6 x
       10.92 um) tied to its tap, the PMOS in an n-well tied to its tap
   * - area
     - 1954 um2 (bounding box), 192 fF of extracted wiring

The comparator's own row holds its regeneration, clkc to a vdd/2 output
difference 1 mV either side of its trip point, within 0.82 ns: the DAC may
start up to 2.5 ns after phi2 within the settling budget, the clock generator's
clkc follows phi2 by up to 1.4 ns and the element driver takes 0.28 ns.
The drawn cell takes 0.45, 0.75, 0.72 and 0.37 ns at typ, slow_cold,
slow_hot and fast_hot (CI run at 7d1b68a). In the stage netlist of that
run, with six drawn comparators on clkc, clkc follows phi2 by 1.13 ns at
slow_cold and 1.31 ns at slow_hot (second conversion, vdd/2 crossings, a
two-conversion run of the stage bench's deck), inside the 1.4 ns that the
limit assumes.

The command's LVS does not read the kit's isolbox in a schematic, so the
comparator's LVS item stands in signoff/pending with a reason that starts
with 'tool:'. ``make netlists`` stands in for it: signoff's Magic and
netgen match the drawing against the schematic without its two wells,
and layout/extract.py puts the wells back at their schematic size, which
is the size that the kit's KLayout deck reads from the layout. The
comparator's layout fault is judged by that match.

11.3 Ladder
-----------

The sub-ADC's two reference ladders are one cell, drawn by
layout/ladder.py and shown below.

.. image:: figures/ladder_layout.png

Its arrangement is listed below. p and n are the segments of the ladder
for the inp plates and of the one for the inn plates.

.. list-table:: ladder layout
   :header-rows: 1

   * - Item
     - Arrangement
   * - segments Xrp1 to Xrp7 and Xrn1 to Xrn7
     - one row, D p1 n1 p2 n2 ... p7 n7 D, so that both ladders see the
       same gradient and its bow cancels in tap k of ladder p less tap 7-k
       of ladder n
   * - segment wiring
     - every segment lands one head on a near track and the other on a
       far track through the same vias, riser and half-jumper, so every
       segment carries the same series metal; the reference ends use the
       same half-jumper
   * - tap decoupling Xcp1 to Xcp6, Xcn1 to Xcn6
     - six 2 pF cap_cmim above the row and six below, each beside its
       tap's fan-out, bottom plates on one vss sheet
   * - guard and taps
     - ptap ring around the row
   * - area
     - 24759 um2 (bounding box), 229 fF of extracted wiring

11.4 DAC
--------

The capacitor DAC with its drivers, top-plate switches and reference
decoupling is drawn by layout/cdac.py and shown below.

.. image:: figures/cdac_layout.png

Its arrangement is listed below. Place 0 is the centre of the unit row,
and places run from -7 to +7.

.. list-table:: cdac layout
   :header-rows: 1

   * - Item
     - Arrangement
   * - units Xcup1 to Xcup7 and Xcun1 to Xcun7
     - one row of 15 places at a 15.875 um pitch; element k's topp unit
       at place +1, -2, -3, -4, -5, +6, +7 (k = 1 to 7) and its topn unit
       at the mirror place, so each element and each side share the row's
       centre; the centre place is a dummy
   * - dummies
     - a row of 17 units above and one below, and one at each end, each
       with both plates on vss
   * - top plates
     - topp and topn buses as mirror images on TopMetal1 between the unit
       row and the dummy rows, 252.7 um each, ending at their top-plate
       switches; no bottom-plate or driver wire crosses them
   * - bottom plates and drivers
     - each bottom plate on its own Metal4 track under the row to its
       drivers at the left end, in rows of kit standard cells beside the
       PMOS and NMOS switches
   * - reference decoupling Xdecp1, Xdecp2, Xdecn1, Xdecn2
     - four 57.7 um cap_cmim below the array
   * - area
     - 38973 um2 (bounding box), 950 fF of extracted wiring

Each extracted top plate carries about 70 fF of wiring: 28 fF to ground,
15 fF to the other top plate, 13 fF to vcma, 1.4 fF to phi1eb and 1.4 to
1.6 fF to each of its own bottom plates, the same on both sides within
0.5 fF (extracted netlist of make netlists). Before the DAC was drawn the
schematic estimated 40 fF per plate to ground.

11.5 Logic and power
--------------------

The calibration logic goes through the kit's stock OpenROAD flow
(flow/run.sh) with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
libraries, a 25 ns clock and a 5% derate on late and early paths. Its
results in the CI run at 7d1b68a (the same as at 0c08dbc, because the logic
did not change) are listed below. The worst setup path, at
the slow corner, runs at a window's end from a segment's code count through
the counted-segment sum, its power-of-two exponent and the step's shifter
into alpha3, and arrives about 15 ns into the 25 ns period. The worst hold
path, at the fast corner, is a bare flip-flop to flip-flop shift of the
corrector's coarse level between its first two pipeline registers, with
0.10 ns to spare.

.. list-table:: Calibration logic after routing (flow bench, CI run at 7d1b68a)
   :header-rows: 1

   * - Figure
     - Value
   * - routing, antenna, slew, capacitance and fanout violations
     - 0
   * - worst setup slack, slow / fast corner (ns)
     - 9.62 / 18.29
   * - worst hold slack, slow / fast corner (ns)
     - 0.26 / 0.10
   * - core area
     - 302551 um2
   * - standard cells after routing
     - 10837 (634 flip-flops after synthesis)
   * - utilization and placement density
     - 40% core utilization, 0.60 density, one site of padding per cell

The logic is twice the size of the first cut (156430 um2, 5595 cells),
because each sub-ADC code keeps its own cubic sum, window count and code
count for the per-segment rule of Section 7.1 (doc/failures.rst 7.7).

The analog stage draws 2.86 mW at typical (Section 6), 2.90 mW before the
comparator, ladder and DAC were drawn and 3.04 mW before the range
redesign. The logic's power was not estimated. The drawn cells' areas are
1954 um2 for one comparator (six in the sub-ADC), 24759 um2 for the
ladders, 38973 um2 for the DAC and 11103 um2 for the amplifier, about
86600 um2 of analog cells beside the logic's 302551 um2 core.

12. Verification
================

Every figure comes from ngspice with the kit's PSP, rppd, rsil, cap_cmim
and isolbox models, run by the sign-off command. The benches are listed
below.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Form
   * - stage
     - 20-conversion full-scale ramp of the whole stage with a seeded PN
       sequence, and the largest voltage between two terminals of any
       sampler device over the whole record, every corner
   * - sine
     - 32 conversions of a -1 dBFS sine at 18.75 MHz (15 cycles), typical
       corner
   * - settling
     - a full residue of one sign then of the other, each held in a 40 ns
       phi2, both orders, slow corners
   * - noise
     - .noise of the amplify phase (DAC, amplifier, next stage) and of the
       track phase (sampler and DAC); an estimate, because ngspice has no
       periodic noise analysis
   * - comparator
     - the sub-ADC, one 2.15 ns conversion for each decision of a search
       per comparator (six decisions for a trip within 16 mV of its
       threshold), 30 mismatch samples at typical and one run without
       mismatch at every corner
   * - startup
     - the amplifier and bias with supply ramps of 100 ns and 10 us, then a
       current kick, read as each copy's supply current, every corner
   * - transfer
     - sampler, DAC, amplifier and next stage over 14 conversions, one for
       each code and PN pair, every corner and the range configuration's
       three corners
   * - amp (signoff/resamp.toml)
     - the extracted amplifier alone, fed from seven 300 fF units per side
       through the DAC's own drivers and the drawn DAC's top-plate wiring,
       slow corners
   * - regeneration (signoff/comparator.toml)
     - the extracted comparator alone on comparator 3's taps, its trip
       point found by bisection to 0.04 mV, then clkc to a vdd/2 output
       difference at 1 mV either side of it, every corner
   * - taps (signoff/ladder.toml)
     - the extracted ladders under the six comparators (schematic), one
       conversion with the input on each comparator's threshold, that
       comparator's tap pair at clkc against the settled ladder, every
       corner
   * - element (signoff/cdac.toml)
     - the extracted DAC with the sampler, amplifier and next stage, one
       element stepped through the full reference both ways, its plate
       3 ns into phi2 against its settled value, every corner
   * - calibration
     - the model's block runs at the corner (transfer over 10 conversions,
       sub-ADC search to 4 mV, noise), then the model with lovresidue_cal in
       Verilator for 3.4e7 conversions of a -1 dBFS, 19.0 MHz sine from
       +15% and from -15% gain error and of a sine at 0.86 of full scale
       from +15%, each beside the oracle's output, and 2^17 conversions
       with the coefficients frozen at the ideal gain; every corner, and
       the range configuration's worst-compression corner
   * - logic_bench
     - lovresidue_cal around the model with typed-in typical-like
       parameters (tests/cases/logic_model.svh), 29 cases with known
       answers, 15 of them inputs judged against the oracle (Section 7.4),
       in Verilator; no corner
   * - logic_reset
     - lovresidue_cal in Icarus, every output bit checked for X or Z after
       reset and after a reset in mid-run; no corner
   * - flow
     - lovresidue_cal through the kit's stock OpenROAD flow with the slow
       and fast libraries and a 5% derate (flow/run.sh); no corner

The benches' source impedances, references, edges and next-stage load are
those of Section 3. The planted faults and what caught them in the CI run
at 7d1b68a are listed below.

.. list-table:: Planted faults
   :header-rows: 1

   * - Fault
     - Row
     - Caught by
   * - ladder taps 1 and 3 exchanged
     - comparator_nominal_1
     - +150.5 mV at typical (138 to 150.5 mV at the four corners)
   * - ladder taps 1 and 3 exchanged, seen by the model
     - range_sndr_calibrated (signoff/range.toml)
     - 44.9 dB at the range configuration's worst compression
   * - bias start-up removed from the schematic and the layout
     - startup
     - current_ratio of 4.5e-7 at slow_cold
   * - one input-pair unit of the amplifier's layout wired to the other
       side
     - lvs (signoff/resamp.toml)
     - no match (12 NMOS in the layout against 11)
   * - one input-pair unit of the comparator's layout wired to the other
       side
     - the extraction match of ``make netlists`` (signoff/comparator.toml,
       in place of its LVS)
     - no match, make netlists exits with 2
   * - alpha1 stepped with the gain error instead of against it
     - logic_bench
     - 4 failed checks in the first run of cases
   * - fixed alpha1 and alpha3 steps in place of the normalized ones
     - logic_bench
     - 4 failed checks in the first run of cases

The ladder fault reran the comparator at the four corners without mismatch
in place of the 30 samples, and its model entry reran the calibration at
one corner in place of four, so the stage's faults took 146 s and the
model entry 178 s, against 941 s for both at 0c08dbc.

The runs outside CI are ``make lengths`` (the shortened benches against
their longer forms, README Section 4), ``make range`` (Section 10),
``make mismatch`` and ``make yield`` (Section 9), ``make records`` (Section
7.6), ``make levels`` (Section 7.5), ``make loopgain`` (Section 7.1) and
``make stress`` (the four-conversion stress bench beside the stage ramp).
``make crossed`` and its studies/crossed.toml were not run again after the
range redesign, because ``make range`` covers every crossing. The range
grid and the mismatch samples run on the transistor benches, and only the
range grid's worst condition and the yield samples go through the model
and the logic. The calibration's other inputs run on the logic bench's
typed-in model and, in ``make levels``, on the typical corner's model, not
at the other corners. No bench estimates the logic's power, and the
logic's gate-level netlist after the flow was not simulated.
