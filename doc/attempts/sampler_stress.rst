.. ------------------------------------------------------------------
.. sampler_stress.rst     attempts on the sampler terminal voltages
.. ------------------------------------------------------------------

============================================
sampler_stress: attempts and best figures
============================================

The project row sampler_stress holds stress.terminal_ratio, the largest
voltage between two terminals of any sampler device over vdd at full-scale
input, to at most 1. Every figure below is from the schematic, from
``signoff sim signoff/lovresidue.toml stress --corner ...`` on the netlist
named, in scratch copies of the project.

1. Figures
==========

The row's figure for each design is listed below, worst device in brackets.

.. list-table:: terminal_ratio by design and corner
   :header-rows: 1

   * - Design
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
   * - landed sampler
     -
     -
     -
     - 1.0475 (xoffan, gate to well)
   * - 1: isolated-well junctions (isolbox)
     - 1.0477
     - 1.0939
     - 1.0517
     - 1.0360 (xchgn, boost cap to gate)
   * - 2: 1 + charge dummy on mid
     -
     -
     -
     - 1.0669 (xselan, sel to relb)
   * - 3: 1 + wider selb
     -
     -
     -
     - 1.0365 (xselap, relb to vdd)
   * - 4: 1 + stronger relp, smaller reln
     -
     -
     -
     - 1.0679 (xrelbn, relb to rel)
   * - 5: local timing rebuilt (present design)
     - 1.0166
     - 1.0237
     - 1.0177
     - 1.0164

2. Attempts
===========

Attempt 1 put the kit's isolbox device on each isolated p-well (p-well to
n-tub and n-tub to substrate). The well had floated about 60 mV below
ground between its two switches at the phi1 rise, and its junction
capacitance now holds it within 22 mV.

Attempts 2 to 4 changed one timing device at a time. Each moved the worst
pair to another weakly held node (rel, relb or sel) without lowering it.

Attempt 5 rebuilt the local timing so that each phase waits for the one
before it: the boost plate falls only after relb is up (NAND of phi1 and
relb), rel rises only after the plate is high (NOR of phi1 and plateb, with
the phi1 device on the supply side), relb is a skewed inverter with 14 fF,
plateb and sel carry small caps, the pass device is 3 um, the discharge
device 1 um with half-size charge dummies on mid and on the well. Twenty
variants were run at the four corners, and the one listed is the best. The
switches' on-resistance stayed at 31 to 47 ohm per side (scratch deck,
5 uA through each side's plates in phi1), and the typical sine gave
78.75 dB.

3. What remains
===============

In the present design the worst pairs are relb against plmid at the first
phi1 fall at the slow corners, where the bench starts from an operating
point in phi1 with the boost capacitor uncharged; plateb against relhi at
the phi1 rise at typical; and the boost capacitor against the gate at the
phi1 rise at fast_hot, where the gate dips 10 to 25 mV below ground while
it floats between rel falling and the pass device turning on. Each is a
kick of 15 to 30 mV through a device's overlap capacitance into a node that
sits one vdd from another terminal of the same device, so the row needs
those nodes held by a driver at the moment of each edge, which the
present topology does not give.
