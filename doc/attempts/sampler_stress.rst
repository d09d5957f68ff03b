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
netlist named, in scratch copies of the project. Section 5 records a sixth
attempt, which was not kept.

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

5. Attempt 6: holding the floating nodes
========================================

Attempt 6 went after the three weakly held nodes of Section 3 on the
present design. Two variants were run. Every figure below is from the
schematic sampler with the amplifier extracted, and the waveforms were read
from each run's own table.

The first variant held the gate discharge's cascode node (mid) at ground
from the phi1 rise until the pass device is on, through two 1 um NMOS in
series on each side, one gated by sel and one by plate (off in phi1, when
sel sits at the input). It also put a 6 fF cap_cmim from relhi to vdd. The
extra gate load on sel slowed its fall, so the pass device turned on later,
the gate floated longer and the boost plate rose further. The figure rose at
fast_hot, and the variant was dropped.

The second variant kept the relhi cap and doubled the discharge device
(offb, 2 um in two fingers, with its dummy on mid at 1 um). The relhi cap
removes relhi from the worst pairs, and the stronger discharge keeps the
gate's dip at the phi1 rise, while the DAC plates and sel fall before the
pass device is on, to 9 to 12 mV below ground (12 to 16 mV before). The
gate's boost in phi1 falls by 8 mV at typ and 15 mV at fast_hot, because
the larger device and dummy draw more charge at the phi1 rise. The plate was not changed, so the plmid dip
at the first phi1 fall remains.

The figures of both variants are listed below.

.. list-table:: Attempt 6, terminal_ratio (worst pair)
   :header-rows: 1

   * - Design, bench
     - typ
     - slow_cold
     - fast_hot
   * - present design, stress bench
     - 1.0186 (xchgp, boost plate to gate, phi1 rise)
     -
     - 1.0184 (xchgn, boost plate to gate, phi1 rise)
   * - 6a: mid hold and relhi cap, stress bench
     - 1.0182 (xchgn, boost plate to gate, phi1 rise)
     -
     - 1.0204 (xchgn, boost plate to gate, phi1 rise)
   * - 6b: relhi cap and 2 um offb, stress bench
     - 1.0162 (xpbp, plateb to plate, plate over vdd as relb rises)
     - no value, operating point failed
     - 1.0169 (xpbp, the same pair)
   * - 6b, stage ramp
     -
     - no value, operating point failed
     - 1.0198 (xchgp, boost plate to gate, phi1 rise at 500.6 ns)

At fast_hot the stage ramp of 6b gave a gain error of -3.416 %, a rebuild
error of 1.141 LSB, a nonlinearity of 0.575 %, a residue peak of 0.557 and a
model agreement of +0.025 %, which match the present design's figures in
the README (-3.42 %, 1.13 LSB, 0.57 %, 0.56 and +0.025 %). At slow_cold the
stress bench and the stage ramp of 6b both stopped before their first time
step. The operating point failed through gmin and source stepping, and the
transient start stopped on the substrate diode of the p-side isolbox
(xisop), so the row had no value at that corner. The typ and slow_hot
ramps and the sine were not run.

Attempt 6b lowers the figure by about 0.002 to 0.004 where it ran, but it
does not reach 1.0 and it breaks the operating point at slow_cold, so
spice/sampler.spice was left as it was. After 6b the next pairs lie within
0.003 of the worst: plate over vdd as relb rises (xpbp, xbotp), relb over
vdd (xrelbn) and rel below ground (xrelbp). phi1 itself dips below ground
at fast_hot (xplpa, 1.0128), and it comes from the clock generator, so the
row also needs the sampler's load on phi1 and each local rail-to-rail node
held within a few mV of its rail.

The runs are listed below. The stress bench ran in a scratch copy of the
project holding each variant, and the stage ramp ran in the work tree.

.. list-table:: Attempt 6 runs
   :header-rows: 1

   * - Design
     - Command
   * - present design
     - ``signoff sim studies/stress.toml stress --corner typ`` and ``--corner fast_hot``
   * - 6a
     - ``signoff sim studies/stress.toml stress --corner typ`` and ``--corner fast_hot``
   * - 6b
     - ``signoff sim studies/stress.toml stress --corner typ``, ``--corner slow_cold`` and ``--corner fast_hot``
   * - 6b
     - ``signoff sim signoff/lovresidue.toml stage --corner slow_cold`` and ``--corner fast_hot``
