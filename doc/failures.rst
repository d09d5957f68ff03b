.. ------------------------------------------------------------------
.. failures.rst     design failures met while building
.. ------------------------------------------------------------------

==========================
lovresidue design failures
==========================

Each note gives what failed, its cause and its fix. Figures come from
schematic block runs at the corner named.

1. Residue amplifier
====================

1.1 Gain low at slow_hot
   With the bias core and pair at 0.13 um, gm times the bias resistor
   ranged 1.04 to 1.27 over the corners (moderate inversion and short
   channel), and the best-fit gain fell to 1.84 at slow_hot, an 11% stage
   gain error. The pair, core and replica moved to 0.2 um and the pair
   widened to 100 um, which gave A between 2.01 and 2.17.

1.2 Tails below saturation at rest
   The first replica drop of 0.12 V left the tail's Vds under its Vdsat. The
   replica resistor was lengthened and the tail widened, which left 45 mV or
   more at the worst output.

1.3 Second operating point from a blended bias
   An rppd across the bias core's diode, meant to flatten the current at
   slow_cold, created a second stable state with a 0.06 to 0.16 mA tail at
   the slow corners. It was dropped, and the currents were raised instead
   (0.46 mA tail at slow_cold, 2.8% compression).

1.4 Noise deck pulled off its operating point
   1 Gohm resistors holding the gates at vcma let gate leakage pull them
   59 mV low, and their own noise dominated. The holding resistors became
   noiseless (noisy=0), and the output noise is taken on the next stage's
   capacitors, where it is sampled.

1.5 Start-up fault recovered by leakage
   Without its start-up device the bias still started on both supply ramps,
   and after the kick it recovered within 12 us. The kick case is now read
   about 4 us after the kick, which still shows a real recovery in about
   15 ns. At fast_hot leakage restarts the bias within 0.9 us, so the fault
   is caught at the other three corners only.

1.6 Settling too slow for the 10 ns row
   The first cut (RL 500 ohm, 0.74 mA tail) had a time constant near
   0.85 ns with an ideal 100 ohm load switch, 6.0 ns to settle a 0.59 V step
   to 0.5 mV at slow_cold, which left too little of the 10 ns for a DAC that
   starts up to 2.5 ns late. RL fell to 410 ohm and the tails grew 25% to
   keep I RL, and Rs fell to 133 ohm to hold the gain. The same step now
   settles in 5.1 ns at slow_cold and 4.9 ns at slow_hot.

1.7 Top-plate attenuation lower than planned
   A differential AC run gave G = 1.86 at slow_hot, because the pair's gate
   and Miller capacitance bring a near 0.91 rather than 0.95. Rs was
   shortened so that A rose 3.5%, which centres G within 5% of 2 at every
   corner.

1.8 Replica off the pair's current density
   More tail current in the same pair raised its Vgs against the replica,
   which would have moved vcma. The replica device was narrowed to 6 um to
   keep the pair's current density.

1.9 Flatter bias moved the gain with it
   A bias resistor wholly of rsil flattened the tail current over the
   corners, but its temperature coefficient also moved the gain: +11.6% at
   slow_cold while slow_hot needed about 8% more, so no single Rs kept both
   within 9%. The bias resistor is now 60% rsil in series with rppd, with
   the tail mirror at 1.2 units (0.75 mA at slow_cold instead of 0.58 mA).

1.10 Compression rose with current on a short pair
   With a 0.2 um pair the fast_hot compression grew with the tail current
   (1.35% at 1.36 mA, 2.79% at 1.62 mA), and a wider pair helped typical
   but hurt slow_cold. The pair moved to 0.3 um, which gives 1.30% at
   slow_cold and 1.15% at fast_hot on the transfer bench.

1.11 rhigh in the degeneration
   A share of rhigh in Rs evened out the gain over the corners but raised
   the fast_hot compression to 1.47 to 1.62%. It was dropped.

1.12 Transfer bench read next to a clock edge
   The transfer bench first read the DAC level 0.1 ns before phi2 fell.
   With steps of up to 200 ps the interpolation took in the edge and moved
   the levels by up to 2.6e-3 with the code, which halved the apparent
   slow_cold compression. The sampled input is now read at 11.5 ns and the
   DAC level at 23 ns into the conversion.

1.13 Extracted gain at the edge of the row
   The drawn amplifier's output step came out 1.5% below the schematic's,
   and the whole-stage gain error at slow_hot read -9.93% against the
   +/-10% row (+4.26% at slow_cold). The loads moved from 2.915 um to
   3.05 um, which gives -6.87% at slow_hot and +7.85% at slow_cold.

1.14 Wide fingers read as a different device
   A scratch bias with 32 to 96 um of PMOS in two fingers (16 and 48 um a
   finger) gave a three-unit mirror 4.2 uA against its 15.7 uA unit, and
   mirrors with unequal finger widths moved their ratio by up to 20%
   between corners. Every unit of a mirror now has the same finger (8 um
   for the bias PMOS and the tails, 7.5 um for the pair), and every width
   is a whole number of them.

1.15 Start-up device left on at the cold corners
   XS2 sensed vbc, which sits near 0.35 V at ss and -40 C, below XS2's
   threshold, so su stayed up and XS3 injected 0.7 uA into the running core
   at 1.32 V. The bias current then rose 31% from 1.08 to 1.32 V at ss,
   wcs, -40 C. XS2 now senses vcma, which is above 0.5 V whenever the core
   runs. vcma is at 0 V when the core does not run only while the clock is
   stopped. A running clock holds it up through the top-plate switches, so
   clk is held low during power-up (datasheet Section 3).

1.16 All-rppd bias resistor
   With RB all rppd the core is a true constant-gm bias and the gain moved
   only 2.8 points over temperature (DC sweep, schematic), but the tail
   current doubled from -40 to 85 C. At the cold end the load drop fell to
   0.13 V and the pair compressed 8.9% at ss, 1.08 V, -40 C, wcs, and a
   current raised to fix that left no headroom at ff, 1.08 V, 85 C. 80% of
   RB is rsil now, which holds the current ratio over temperature near 1.3.

1.17 Bias resistor off the drawing grid
   XRV at 2.034 um put the far head of the kit's rppd cell off the 5 nm
   grid and DRC failed eight Offgrid rules. Every resistor length and every
   finger width is now a multiple of 5 nm (a 6.82 um pair finger failed in
   the same way).

1.18 Gain off centre once every leaf was drawn
   With the comparator, ladder and DAC drawn and every extracted transistor
   simulated as one multi-finger device (5.22), the transfer bench read
   +7.70% at the range configuration's high-gain corner, -3.26% at its
   low-gain corner and 1.486% of compression at its compression corner,
   against 1.5%. XRS went from 1.085 um to 1.16 um, which reads +5.31%,
   -5.11% and 1.371% there.

2. Bench environment
====================

2.1 Next-stage switch far above 100 ohm
   A 12u/12u transmission gate measured 1.1 kohm at 0.70 V and 11.7 kohm at
   0.55 V at slow_cold (1.08 V), because neither device has overdrive near
   mid-supply. The amplifier then took 14 to 16 ns to settle at the slow
   corners. The gate became a PMOS-heavy 64u/160u pair, which measures
   85 ohm at 0.70 V and 40 ohm at 0.80 V at slow_cold and 63 ohm at 0.70 V
   at slow_hot. The amplifier's outputs stay between about 0.65 and 1.0 V,
   where it is at most 100 ohm at every corner.

2.2 Held residue changed by the next stage's own switch
   With the transmission gate alone, opening it dumped signal-dependent
   channel charge on the 1.2 pF capacitors, which raised the held residue by
   11% of its value and read as a 10% gain error. The next stage now samples
   on its bottom plates, which open 0.2 ns before the gates, and the held
   residue is read across each capacitor.

2.3 Memory of the previous residue through the pair's Cgd
   The next stage first closed its switches when clk fell, before this
   stage's top plates had sampled, so the held previous residue swung the
   amplifier's outputs and the pair's gate-drain capacitance carried 2% of
   it into the new sample. The whole-stage ramp rebuilt to only 17 LSB. The
   next stage now closes its switches 1 ns after clk falls, once phi1e has
   fallen, as its own phases would, and the top-plate attenuation no longer
   depends on the previous conversion (-0.868 within 0.2% over a run of
   alternating full residues at typ).

3. Sub-ADC
==========

3.1 Thresholds off by half a step
   In the first cut the latch's kickback at clkc pulled both front-end
   plates through tap switches whose resistance differs with the tap
   voltage, so every threshold moved by about 71 mV. The tap switches were
   widened to 4u/11u and the input pair made smaller.

3.2 Tap capacitance against kickback
   50 fF on each tap let the other comparator on the same tap move the
   threshold by 30 mV, and 250 fF to 1 pF still left 10 to 20 mV. The taps
   carry 2 pF.

3.3 Comparators stuck at slow_cold
   At ss, -40 C and 1.08 V the tap gates measured 12 to 18 kohm near 0.5 V
   and the track switches about 250 kohm, so comparators 2 to 5 never saw
   their input. The tap switches became 16u/40u (4.3 kohm at worst), the
   track switches 6u/10u, and clkc moved to 0.9 ns after phi2 at typical
   (1.2 to 1.4 ns at the slow corners) through two kit delay cells, still
   inside the 2.5 ns allowed before the DAC starts.

3.4 Taps pulled toward mid-supply
   The wider switches' channel charge pulled each tap toward mid-supply and
   raised the offsets to 10 to 16 mV. Dummy switches of the same size on the
   taps return that charge, and the ladder segments were halved to 250 ohm so
   that the taps recover before clkc. The ladder draws 286 uA, and the 5 ohm
   reference sources shrink the thresholds by about 2 mV more.

3.5 Kickback made into offset by unequal switches
   With 16u/16u tap switches the low tap measured 123 ohm and the high tap
   327 ohm, which turned the common-mode kick into a differential one. A
   1:2.5 NMOS to PMOS ratio equalises them at typical and fast_hot. At
   slow_cold the NMOS is still weak, and comparators 3 and 4 sit near
   13 mV there.

3.6 Outer thresholds pulled toward zero
   The 30 mismatch samples showed mean offsets of +6.7 to -7.7 mV whose
   signs pulled the outer thresholds toward zero. Comparator k's own plates
   barely move at its trip point, but its partner's plate on the same tap
   steps by the whole threshold, up to 0.36 V, and the two plates together
   draw a charge that squeezes every tap toward mid-supply. A probe at
   comparator 1's trip showed tap1 - tap6 short by 10.4 mV after phi2 and
   still by 3.9 mV at clkc, on top of 2.0 mV of reference droop. Halving
   the tap switches, halving the tap capacitors and halving the ladder all
   left 4 to 7 mV. The sub-ADC now has two ladders of 3.5 kohm at the same
   total current, one for the plates that track inp and one for those that
   track inn, so a partner's plate step no longer lands on a tap that this
   comparator uses. The nominal offsets at typical fell to 0.5 mV.

3.7 Offsets quantized by the staircase
   The staircase bench stepped 4 to 15 mV near each trip point, so a
   reading stood for a band of 5 to 10 mV. It became a binary search per
   comparator, one conversion for each decision, to 1 mV (4.6 gives its
   present form).

3.8 Ladder fault read as not measured
   With the search window at +/-45 mV, the exchanged taps clamped
   comparator 1 at the window's edge in every sample, and the sign-off
   refused a row whose samples are all equal as not measured. The window is
   +/-250 mV, so a comparator on the wrong tap reads its own trip point
   (about 141 mV) and fails by value.

3.9 Tap switches short of their taps at slow_cold
   With their bulks on the rails, the tap switches of comparators 3 and 4
   (taps near 0.55 V) had too little drive at ss, 1.08 V, -40 C: the
   plates were 4 mV short of their taps at clkc, and the low and high tap
   switches (4.3 against 0.8 kohm) turned the latch's common-mode kickback
   into 17 mV of offset. Each switch now sits in a well tied to its own tap
   (the NMOS in an isolated p-well), and the NMOS is 48u against the
   PMOS's 40u, which balances the two at 1.08 V. The nominal offsets are
   within 2.5 mV at every corner.

3.10 Heavier phi2 buffer delayed the residue's settled reference
   Doubling the comparator's phi2 buffer for the wider switches put 288u of
   gate on the phi2 net and slowed its edges at slow_cold from 0.37 to
   0.61 ns. phi2 then fell 529 ps after clk, the settling bench's settled
   reference landed on the next stage's early edge, and the settling row
   read 1.03 mV at slow_cold. The pin stage is now 4u/8u (12u of gate a
   comparator) and drives one inverter, and a third stage makes phi2b, so
   phi2 falls 431 ps after clk and the row reads 0.006 mV.

3.11 Drawn latch too slow for the DAC's start
   The DAC may start 2.5 ns after phi2, and clkc follows phi2 by up to
   1.4 ns (slow_hot) and the element driver takes 0.28 ns, which leaves
   0.82 ns from clkc to a decision 1 mV either side of the trip. The
   schematic latch took 0.92 ns at slow_cold and the drawn one 1.14 ns,
   with about 6 fF of wiring and shields on each latch node. The tail went
   from 2 um to 10 um (ten 1 um fingers), the cross-coupled NMOS units
   from 0.75 um / 0.2 um to 1.5 um / 0.25 um (at ss and -40 C the 0.2 um
   gate's threshold is higher and it carries less current per um), the
   PMOS units to 1.5 um / 0.13 um, the reset devices to 0.3 um and the
   output inverters to 0.5/1.5 um, and the latch rows moved closer. The
   extracted cell takes 0.75 ns at slow_cold and 0.72 ns at slow_hot, the
   kickback's common-mode step on the plates fell from 33 to 29 mV at
   slow_cold, and the offset sigma over 30 schematic samples at typical
   went from 7.10 to 6.95 mV.

3.12 Tail strips beside the pair's drains
   A tail of two 3.5 um fingers ran its vss strips beside the inner input
   units' xb drains and read +3.9 mV of nominal offset at slow_hot. The
   tail has ten 1 um fingers at the pair's height. A tail of four fingers
   put its middle gate contact on a vss source strip and shorted clkc to
   vss, so the count is 2 modulo 4 and the middle strip is a drain.

3.13 oa and ob crossing on Metal1
   The Metal1 piece of the oa and ob crossing beside the PMOS row added
   0.05 fF to vdd on one net and moved the trip 0.4 mV. Both crossings are
   on Metal3 and Metal4, at x = +/-0.9 um so that their via stacks do not
   meet.

4. Benches
==========

4.1 Whole-stage operating point failed
   With clk low at the start, the DAC bottom plates, the top plates and the
   comparator plates all floated, and the operating point ended in NaN.
   Every whole-stage bench now starts in phi1 with clk high, and gives the
   clock generator's loops a .nodeset. The comparator bench had the same
   fault (its operating point fell back to a transient one in the sign-off
   run) and now starts with phi1 and phi1e high.

4.2 Sampled noise read on one element
   The first noise deck read the sampled noise across element 1 alone, whose
   own switch gives kT/(300 fF), and reported 168 uV. The deck now reads the
   mean of the seven bottom-plate differences less the top-plate difference,
   which is the sampled charge over 7 Cu (67 uV at typical).

4.3 Time step set by the print step
   ngspice took the .tran print step as its largest time step, so the
   whole-stage runs stepped at 20 ps throughout and 4 conversions cost
   103 s. A 200 ps maximum step halves that with held residues equal within
   0.25 mV.

4.4 Startup bench probed an inner device
   The startup bench read the tail current of xm3 inside each copy, which
   the extracted amplifier renames and the common-centroid split removes.
   It now reads each copy's own supply current against the forced
   operating point's.

4.5 Start-up fault hidden by the layout
   Once the stage simulated the extracted amplifier, a patch that removed
   the start-up devices from the schematic alone changed nothing, because
   the layout still drew them. The fault now removes them from the layout
   script too and rebuilds the layout (build = "make layout").

4.6 Comparator search over CI's time budget
   The comparator bench halved a +/-250 mV window nine times for each
   comparator, 54 conversions of 2.8 ns a sample, wherever the trip lay.
   With the ladder fault rerunning the 30 samples two at a time, the
   clean-clone CI run at 1792591 took 52.1 minutes and 250 CPU minutes, of
   which the comparator samples took about 100. The search now starts at
   the threshold, reaches out 16, 48 and 144 mV and then to the window's
   edge until it has a level on each side of the trip, and halves that
   bracket to 1 mV, or to 16 mV beyond +/-64 mV, where every trip fails the
   40 mV row by far. A trip within 16 mV takes six conversions. Each
   conversion is 2.15 ns long, with the phases 0.15 ns earlier and the
   decision's sign read 0.7 ns after clkc, and steps of at most 30 ps.
   Four mismatch samples took 37 to 39 conversions instead of 54, and 22
   of their 24 offsets were the same; the other two moved by one step,
   each a trip within a small part of a step of a level, through the
   30 ps step (with 20 ps all 24 were the same). The ladder fault's
   samples take 40 to 44 conversions. The sub-ADC runs of the model use
   the same search at 4 mV, with 26 conversions instead of 42. In the
   clean-clone CI run at 617834e the six comparator rows moved by at most
   0.26 mV, the model's thresholds and every calibration figure were the
   same, and CI took 33.8 minutes and 190.9 CPU minutes.

4.7 Ladder error read where no comparator decides
   The first tap bench read each tap's error at clkc for full-scale inputs
   of both signs, where every plate of one ladder steps the same way:
   7.3 to 7.9 mV, fifteen times a 0.5 mV limit, at every corner. No
   comparator is near its trip there, so those errors decide nothing. The
   bench now puts the input on each comparator's threshold in turn and
   reads that comparator's tap pair against the settled ladder (1.16 to
   1.88 mV), and the row's limit counts the pair, not one tap.

4.8 Element error read on the next stage's kick
   The element bench first took its settled value at the end of phi2 and
   read the next stage's early-edge kick as 0.61 mV of error. It reads the
   settled value 1 ns before phi2 falls.

4.9 Sub-ADC search without its load cell
   Once the DAC was extracted, no listed cell brought the kit's inverter
   into the command benches' netlist, and the calibration bench's sub-ADC
   search, which loads each comparator output with one, stopped with
   "unknown subckt" in make range. The calibration benches of
   stage.shared.toml and studies/yield.toml list sg13g2_inv_1.

4.10 Layout fault's build refused by the extraction
   With the netlists built inside make layout, the amplifier's layout fault
   failed its build, because the extraction match refused the patched
   layout before LVS saw it, and the command counts a failed build as no
   catch. make layout builds the GDS only and make netlists extracts, so
   that fault is caught by LVS again, the start-up fault rebuilds with
   make netlists, and the comparator's fault is a command fault on make
   netlists.

5. Layout
=========

5.1 Tap ring corners (pSD.b)
   Tap pieces 0.3 um apart left their pSD 0.24 um apart. The gap is 0.4 um.

5.2 Dummy gate tie (M1.b)
   The tie left a notch 0.13 um from the end of the gate bar. The tie is
   drawn into the bar.

5.3 Pin labels (Pin.f)
   Pin boxes ran past the ends of their wires. The labels sit on the wires.

5.4 Resistor heads (pSD.b)
   An rppd head's pSD sat 0.26 um from the ptap row. The array moved up
   0.4 um.

5.5 Single-strip terminals (M1.d, M2.d)
   Terminals of one strip were under the minimum metal area. They get
   taller Metal1 and 0.5 um Metal2 pads. The same pads on every strip broke
   Metal2 spacing on the 0.6 um track pitch, so only single strips get them.

5.6 Decoupling capacitor tabs (M4.b)
   Two stacked via pads of the vss tab were too close, and the vss Metal5
   tab touched the vcma Metal5 island, a short found by reading the script
   before LVS. The pads are joined with Metal3 and Metal4 bars and the tabs
   sit 2 um apart.

5.7 Bias columns on one x
   A PMOS and an NMOS column of the bias landed at the same x, so their
   Via3 overlapped. The PMOS row is shifted, and the script stops when two
   columns meet.

5.8 Series resistors with equal segments
   Every rppd segment carries its own two heads, and 20 um of body is not
   twice 10 um once the heads count, so equal segments could not hold both
   XRB and XRV within 0.2% with a practical count. XRB took two segments of
   4.865 um and XRV four of 4.795 um, which held both totals within 0.03%
   at typical and kept their centroids together. The range redesign kept
   the two and four segments at 1.455 and 1.625 um.

5.9 Bias row built only with its start-up devices
   With the longer bias devices the PMOS row's shift of 0.6 um kept every
   column clear of the NMOS row's, but the patched copy without XS1 to XS3
   put two vbc columns on one x, the script stopped, and the start-up
   fault's build failed in CI. A shift of 1.5 um clears the columns with
   and without the start-up devices (1.2 to 2.4 um do).

5.10 Unit centres off the grid (cdac)
   The first unit pitch put the unit centres at 7.0375 um. Vias came out
   0.185 um (V1.a, V2.a, TV1.a), the MIM left slivers (MIM.c), and the
   flipped standard-cell rows met 2.5 nm apart (pSD.d1, CntB.a1). Every
   base coordinate is on the 5 nm grid, and via arrays snap their corners.

5.11 Metal2 steps at wire corners (cdac)
   Pads and wires of different widths met at L corners and left 0.015 um
   steps and 0.13 um notches (M2.a, M2.b). Corners are drawn with square
   ends and equal widths.

5.12 Stacked vias at 0.6 um pitch (cdac)
   The 0.4 um middle pads of neighbouring stacks left 0.2 um gaps (M3.b,
   M4.b). Stacks of several cuts have solid metal over the whole array.

5.13 vrefn on the tap stack (cdac)
   A ptap's Metal1 to Metal4 stack sat on the vrefn Metal3 column, and LVS
   found vrefn shorted to vss. The column moved off the tap.

5.14 Buried layer of the well tap (cdac)
   The ntap1 PCell draws nBuLay, which sat 1.96 um from the standard cells'
   NWell against 2.2 and 3.2 um (NBL.c, NBL.d). The tap column moved 1.3 um.

5.15 Centre dummy without a way to vss (cdac)
   The top-plate buses above and below the row leave no room to take the
   centre dummy's TopMetal1 out. Its MIM is 1.7 um shorter at both ends,
   TopVia1 rows tie its plates inside its own footprint, and a Metal4 track
   joins it to the ring.

5.16 Driver fingers too long for the standard-cell rows (cdac)
   The up switches' 3 um fingers and their gate bar did not fit the 3.78 um
   pitch of the standard-cell rows beside them. They have six 2 um fingers
   instead of four of 3 um, with the same width.

5.17 clkc beside one plate track (comparator)
   The first drawing coupled 1.33 fF from clkc into topn against 0.08 fF
   into topp, and 1.6 fF from the tail into xb, which read -9.6 mV of
   nominal offset at typical. Each pair's tracks now run between vss
   shields, clkc runs between the two plate tracks, and the pair units face
   each other across their shared source.

5.18 Outer units beside the dummies (comparator)
   With A B B A in every row, the outer units carried about 0.3 fF more on
   xa or oa than the inner ones on xb or ob, and the latch reads about
   10 mV per fF on those nodes. The extracted trip was -2.8 mV with A B B A
   in every row and +6.3 mV with B A A B. The cross-coupled rows are drawn
   B A A B with a centre dummy below the A B B A input pair, so the two
   orders cancel, and the trip is within 1.2 mV at every corner.

5.19 Crossovers next to a vss stub (comparator)
   A Metal1 crossover of xa and xb sat 0.3 um from a vss stub with clkc on
   Metal4 above it, which added about 0.2 fF to xa. Only oa and ob cross,
   over the centre dummy, and clkc moved to the latch ends.

5.20 Isolated wells (comparator)
   The nBuLay must enclose the actives of an isolated well by 1.24 um and
   stay 0.39 um from other NWell (nmosi.b, nmosi.c), and NBL.c and NBL.d
   flagged the isolbox against the latch's well until its ring was
   strapped to vdd, because those rules follow connectivity. The actives
   sit 0.65 um inside the isolbox.

5.21 Shorts and opens found by LVS (comparator)
   A tall Metal2 pad on an inverter drain touched the vcma track, and the
   isolated tap switches' drains had no via onto the botp lane. The pad
   moved and the vias were added.

5.22 Extracted transistors one finger at a time
   signoff's Magic extraction writes every finger as a device of its own
   (w = the finger width, ng = 1, pre_layout = 0). The kit's MOS model is
   written for the whole device with its ng, and for the same gate split
   into one-finger devices it reads 218 fF of gate capacitance against
   161 fF for the amplifier's 150 um pair at 85 C (one-finger and joined
   forms of the same extracted device, ngspice .ac), so the top plates
   carried more load than the drawing has. With the amplifier, comparator,
   ladder and DAC in that form the stage bench took 18.0 minutes at typical
   against 8.2 with the fingers joined, and the transfer bench read -8.18%
   against -3.26% at the range configuration's low-gain corner.
   layout/extract.py joins the fingers that share all four nets and length
   (widths, ng, junction areas and perimeters summed on their own
   terminals) and keeps every extracted capacitor, and the configurations
   name that netlist as each drawn cell's extracted view. A joined device
   takes one draw of the kit's per-device length and width mismatch, so
   ``make mismatch`` reads the amplifier's offset sigma at 4.98 mV against
   2.10 mV in the one-finger form (datasheet Section 9).

6. Sampler
==========

6.1 Isolated well pulled below ground
   At the phi1 rise at fast_hot the well floated between its two switches
   and was kicked about 60 mV below ground, which put 1.38 V between the
   cascode's gate and well. The schematic had none of the well's junction
   capacitance. The kit's isolbox on each well holds it within 22 mV.

6.2 rel above vdd at the phi1 rise
   The weak 0.3/0.7 um pull-up let phi1's edge lift rel 44 to 50 mV above
   vdd through the pull-down's overlap. rel is now a NOR of phi1 and
   plateb with the phi1 device on the supply side, and overshoots by about
   10 mV.

6.3 Boost plate below ground at the phi1 rise
   At slow_cold phi1 released the boost plate on a fixed delay, before the
   gate load had drawn its charge, and the plate fell 0.1 V below ground.
   The plate now waits for relb.

6.4 Gate lagging its boost plate at the phi1 fall
   The 2 um pass device let the gate lag 0.15 to 0.2 V while the plate fell
   in 0.3 ns. It is 3 um, and the lag is at most 0.1 V.

6.5 sel and relb below ground
   sel dipped 0.05 to 0.1 V below ground at the first phi1 fall, when the
   boost capacitor is still uncharged, and relb 30 to 57 mV at the phi1
   rise from rel's Miller kick. relb is now a skewed inverter with a
   strong pull-down and 14 fF, sel has a holding device and 6 fF to its
   boost plate, and sela is weaker.

7. Model and calibration logic
==============================

7.1 Calibration stuck at a low-gain start
   From alpha1 at 0.85 of its ideal value the digitized residue spans only
   0.85 Delta, so the outer cubic windows at +/-(Delta - W) to +/-Delta
   stayed empty. Every window was rejected, alpha1 never moved, and the
   model with the logic ended at 28.1 dB (typ, no offset pattern). alpha1
   now commits from windows in which its own four gain probes are filled.
   Each is a band an eighth of Delta wide on either side of its comparison
   level, so a DC or idle input, whose residues sit at one point, fills at
   most one of a pair. Lock and alpha3 still need all eight probes.

7.2 Cubic windows rejected at -3 dBFS
   With an acceptance count of 2^-6 of the window, the four cubic windows
   of a -1 dBFS sine held about 5150 conversions against 4096 needed, and
   at -3 dBFS every window was rejected. The count is now 2^-8 of the
   window (1024). A DC, idle or small input fills none of them.

7.3 Logic too large for the flow
   The first corrector formed alpha1 D_o and alpha3 D_o^3 with four
   multipliers of full coefficient width (24 x 24 bits for the cubic). It
   mapped to 11604 cells, and the stock flow spent 12 minutes of one core
   in pin access and 11 minutes in each detailed-routing iteration. The
   corrector now forms D_o/2 + D_o (alpha1 - 1/2 + alpha3 D_o^2) with the
   bracket cut to Q.15 and D_o^2 taken from the ten top bits of D_o, so its
   three multipliers are 10 x 10, 14 x 11 and 14 x 12 bits. The logic maps
   to 5317 cells, and the logic bench gives the same answers.

7.4 Limit cycle at sines that peak on a DAC level
   A window moved alpha1 by its summed gain signs times a fixed 2^-18, so
   the loop gain per window was the residue density at the comparison
   levels over a uniform one. A sine whose peak dwells on a DAC level (2/7,
   4/7 or 6/7 of full scale) piles its residues on a level, the loop gain
   reached 2.5 to 5.0, and alpha1 swung by 12% from window to window
   without locking (18 to 36 dB). The summed signs are now shifted down by
   the power of two at or above the window's own count within Delta/64 of
   the levels, which keeps the loop gain between 0.30 and 0.49 for every
   input (make loopgain). The planted fault fixed_step restores the fixed
   step.

7.5 Mean signs in steps of one backend code
   The residue comes from a 12-bit code, so each comparison level lies
   between two fixed codes, and the mean gain and cubic signs stayed
   unchanged while alpha1 moved by up to 0.17% or alpha3 by up to 9%.
   alpha3 settled 8% below the oracle's on average and alpha1 up to 0.1%
   off. A dither uniform over two codes, from its own LFSR, now goes on
   every comparison.

7.6 Both loops geared down on a joint error
   With the steps a power of two smaller at every doubling of the locked
   windows from 8, a run could lock with alpha1 0.7% off. alpha1 and alpha3
   then held each other, alpha1 0.15% high and alpha3 35% low, for the rest
   of the run, because each loop's target moves with the other's error.
   The first gear now comes after 16 locked windows, and alpha1 takes one
   gear only.

7.7 Logic twice as large
   The per-segment sums (a cubic sum, a window count and a code count for
   each sub-ADC code) and the normalizing shifters took the logic from
   5595 to 11175 cells and its setup slack from 15.1 to 8.6 ns. The
   shifters now work on the sum at 2^-12 of the step's width, which gave
   10837 cells and 9.6 ns. The per-segment sums are the cost of U2's rule
   and stay.
