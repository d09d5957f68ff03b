.. ------------------------------------------------------------------
.. sampler_stress.rst     attempts on the sampler terminal voltages
.. ------------------------------------------------------------------

============================================
sampler_stress: attempts and best figures
============================================

The project row sampler_stress holds the largest voltage between two
terminals of any sampler device over vdd to at most 1. Sections 1 to 3 give
the stress bench's figure (stress.terminal_ratio, full-scale input), which
held the row while the attempts were made, and Section 4 the stage ramp's,
which holds it now. Every figure in Sections 1 to 3 is from the schematic,
from ``signoff sim signoff/lovresidue.toml stress --corner ...`` on the
netlist named, in scratch copies of the project.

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

4. Reading from the stage ramp
==============================

The row now reads stage.terminal_ratio, the largest voltage between two
terminals of any sampler device over the whole stage ramp, so the stress
bench's four runs leave CI. The two readings were compared at every corner
on the schematic sampler with the amplifier extracted (signoff sim of the
stage and stress benches, before commit 0c08dbc). They are listed below.

.. list-table:: terminal_ratio, stress bench against stage ramp
   :header-rows: 1

   * - Corner
     - stress bench (worst pair)
     - stage ramp (worst pair)
   * - typ
     - 1.0186 (xchgp, boost plate to gate, phi1 rise)
     - 1.0209 (xchgp, the same pair, at x = +0.84)
   * - slow_cold
     - 1.0235 (xplna, relb to plmid, first phi1 fall)
     - 1.0235 (the same pair and edge)
   * - slow_hot
     - 1.0176 (xplna, relb to plmid)
     - 1.0202 (xchgp, boost plate to gate, at x = +0.84)
   * - fast_hot
     - 1.0184 (xchgn, boost plate to gate)
     - 1.0234 (xchgp, boost plate to gate, at x = +0.84)

The ramp reads the same or higher at every corner. At the phi1 rise the DAC
bottom plates left by the previous conversion kick the input, and plates
above it raise the boost plate against the lagging gate. The ramp reaches
an input of +0.84 with all seven plates on vrefp, while the stress bench's
PN bits never leave every plate above a full-scale input, so the stress
bench under-reads. ``make stress`` runs both benches side by side.
