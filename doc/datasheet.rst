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
open-loop degenerated amplifier drives the residue y = G (x - D_a - p/7)
onto the next stage's 1.2 pF capacitors. G is about 2 and positive. The
amplifier's gain and cubic error are left for the background calibration,
which is not built yet.

All analog figures use x = V_diff / 0.5 V, so the input and the backend
range are both +/-1. Comparator k (k = 1 to 6) has the threshold (2k-7)/7.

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

3. Timing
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

4. Blocks
=========

The leaf cells and their main sizes are listed below. Each cell file gives
the reason for every size beside the device.

.. list-table:: Leaf cells
   :header-rows: 1

   * - Cell
     - Design
   * - sampler
     - one bootstrap circuit per side, seven 3.5 um NMOS switches in a
       switched well, 32 to 47 ohm per side over the corners
   * - cdac
     - seven 300 fF cap_cmim units per side, PMOS 12 um and NMOS 10 um
       drivers gated by phi2, 100 um PMOS top-plate switches, 10 pF
       decoupling per reference
   * - ladder
     - seven 250 ohm rppd segments (1.75 kohm), 2 pF on each tap
   * - comparator
     - two 100 fF front-end capacitors, 6/10 um track switches, 16/40 um
       tap switches with half-charge dummies on the taps, 1/2 um top-plate
       switches, one StrongARM pair of 2 um / 0.5 um
   * - clockgen
     - kit cells: non-overlapping phases, phi1e lead, clkc 0.9 ns after
       phi2 (two delay cells), seven flip-flops
   * - resamp
     - 100 um / 0.2 um NMOS pair, split 0.92 mA tails, 410 ohm rppd loads,
       133 ohm rppd degeneration, constant-gm bias with start-up, vcma
       replica with 2.4 pF

5. Performance
==============

The whole stage's figures on the schematic netlists, from the sign-off run
in a clean clone, are given below by corner. Section 1 of the README holds
the same table with the rows' limits.

.. list-table:: Stage figures (schematic)
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
   * - SNDR of a -1 dBFS, 19.375 MHz sine, rebuilt (dB)
     - 85.95
     -
     -
     -
   * - worst rebuilt ramp sample (12-bit LSB)
     - 0.45
     - 1.00
     - 0.66
     - 1.15
   * - stage gain error against 2 (%)
     - -1.13
     - -1.97
     - -6.78
     - -2.83
   * - deviation from the best-fit line at full residue (%)
     - 0.48
     - 0.62
     - 0.51
     - 0.47
   * - largest residue of the ramp
     - 0.57
     - 0.57
     - 0.54
     - 0.56
   * - analog power, supply and references (mW)
     - 2.70
     -
     -
     -
   * - settling error 10 ns into phi2, worse order (mV)
     -
     - 0.22
     - 0.07
     -
   * - input-referred noise, .noise estimate (uV rms)
     - 102
     - 84
     - 106
     - 120
   * - bias current after start-up and kick, over forced
     - 1.000
     - 1.000
     - 1.000
     - 1.000

The noise estimate adds the sampled track-phase noise across the DAC (67 uV
at typical) to the amplifier's output noise on the next stage's capacitors
(153 uV at typical), referred to the input by the stage gain of the same
deck. The frozen-phase operating point of the noise deck puts the top plates
at vcma (0.717 V at typical), within 6 mV of their common mode in phi2 of a
whole-stage transient.

The comparator offsets over 30 fixed-seed mismatch samples at typical are
given in the README. Block figures from the design runs (sampler 32 to
47 ohm per side, top-plate attenuation 0.91 to 0.92, clkc 0.9 ns after phi2
at typical and 1.2 to 1.4 ns at the slow corners) come from scratch
schematic runs of each block.

6. Verification
===============

Every figure comes from ngspice with the kit's PSP, rppd and cap_cmim models,
run by the sign-off command on the schematic netlists. The benches are
listed below.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Form
   * - stage
     - 48-conversion full-scale ramp of the whole stage with a seeded PN
       sequence, every corner
   * - sine
     - 64 conversions of a -1 dBFS sine at 19.375 MHz, typical corner
   * - settling
     - a full residue of one sign then of the other, each held in a 40 ns
       phi2, slow corners
   * - noise
     - .noise of the amplify phase (DAC, amplifier, next stage) and of the
       track phase (sampler and DAC); an estimate, because ngspice has no
       periodic noise analysis
   * - comparator
     - the sub-ADC on one staircase ramp, 30 mismatch samples at typical
   * - startup
     - the amplifier and bias with supply ramps of 100 ns and 10 us, then a
       current kick

The benches' source impedances, references, edges and next-stage load are
those of the specification's environment: 25 ohm and 2 pF per input side,
5 ohm references, 100 ps edges from 50 ohm, and a next stage of a 64 um /
160 um transmission gate and 1.2 pF per side. The next stage samples on its
bottom plates, 0.5 ns before clk rises, and tracks from 1 ns after clk falls.
