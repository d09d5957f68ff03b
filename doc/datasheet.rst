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
2 and positive. The amplifier's gain and cubic error are left for the
background calibration, which is not built yet.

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
     - seven 300 fF cap_cmim units per side, PMOS 12 um and NMOS 10 um
       drivers gated by phi2, 100 um PMOS top-plate switches, 10 pF
       decoupling per reference
   * - ladder
     - seven 500 ohm rppd segments (3.5 kohm), 2 pF on each tap; the
       sub-ADC has two, one for the plates that track inp and one for
       those that track inn
   * - comparator
     - two 100 fF front-end capacitors, 6/10 um track switches, 16/40 um
       tap switches with equal dummies on the taps, 1/2 um top-plate
       switches, one StrongARM pair of 2 um / 0.5 um
   * - clockgen
     - kit cells: non-overlapping phases, phi1e lead, clkc 0.9 ns after
       phi2 (two delay cells), seven flip-flops
   * - resamp
     - 150 um / 0.3 um NMOS pair, split tails of 1.06 mA at typical
       (0.75 mA at slow_cold), 422 ohm rppd loads, 133 ohm rppd
       degeneration, constant-gm bias whose resistor is 60% rsil, start-up,
       vcma replica with 2.4 pF

The bias resistor is 2.6 kohm of rppd in series with 3.9 kohm of rsil.
rsil's positive temperature coefficient lifts the tail current at the cold
corner, where the constant-gm core alone fell to 0.58 mA and the cubic
compression reached 2.5%.
