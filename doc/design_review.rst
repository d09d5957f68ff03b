.. ------------------------------------------------------------------
.. design_review.rst     review findings and their coverage
.. ------------------------------------------------------------------

=========================
lovresidue design review
=========================

1. Plan review
==============

The plan was broken by working concrete cases through it by hand and with
small behavioural loop models. No circuit had been simulated at that point.
Each finding below is fixed in the plan and in the design, and the table
names the bench, row or test that covers it.

.. list-table:: Plan findings
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The model's gain took the top-plate attenuation from the DAC alone,
       so the amplifier's gates on the top plates were missed and the model
       gain came out 1.5 to 4% high.
     - serious
     - b0 to b3 come from one charge-domain run of cdac, resamp and the
       load together, stepped through codes and PN.
     - model_agreement (stage bench)
   * - R2
     - The noise deck had no operating point in phi2, because the top
       plates touch only capacitors and open switches.
     - serious
     - The top plates are held at vcma through noiseless 10 Mohm resistors
       and the deck prints its operating point.
     - noise bench (op_topp, op_outp, op_vcma)
   * - R3
     - The worst settling step is a full residue of one sign held on the
       next stage followed by a full residue of the other, about 0.53 V,
       which needs 7 time constants.
     - serious
     - 7 tau budget, next-stage switch of 100 ohm at most, DAC start within
       2.5 ns, and a settling bench that drives both orders.
     - settling (both orders, slow_cold and slow_hot)
   * - R4
     - The amplifier stack needed 1.14 V at slow_hot, and the falling-side
       tail entered triode at every residue.
     - serious
     - RL near 500 ohm, Rs near 175 ohm, tail Vdsat near 0.15 V, vcma 50 mV
       above the tail's edge.
     - stage (nonlinearity, function_corners) at slow_hot
   * - R5
     - The planned ladder fault (taps k and 7-k exchanged) only swapped two
       comparators and failed no row.
     - serious
     - The fault exchanges tap1 and tap3.
     - fault ladder_tap_swap against comparator_offset
   * - R6
     - A silent gain-error estimator (DC or small input) read as lock.
     - serious
     - Windows are accepted only with enough conversions near each probe,
       2^18-conversion windows, three accepted windows for lock.
     - logic_bench cases small_input, idle_input and dc_start
   * - R7
     - The two loops were budgeted separately although they are coupled,
       and the first steps gave 59.7 dB.
     - serious
     - alpha1 steps 2^-18 then 2^-21, alpha3 step 2^-19.
     - calibration (sndr_calibrated, both starts)
   * - R8
     - A 2% nonlinearity read as 5% cubic compression does not support
       64 dB once comparator offsets push residues beyond the probes.
     - serious
     - Design for 3% compression and 30 mV comparator offset (3 sigma).
     - nonlinearity, comparator_offset, calibration (40 mV offset pattern)
   * - R9
     - Comparator 6 ran its input pair near cut-off at slow_cold.
     - serious
     - Capacitive front end sampling on phi1e, stepping to the taps in phi2,
       so one pair sees x minus its threshold at vcma.
     - comparator (offset1_mv to offset6_mv)
   * - R10
     - The noise factor left out the split tails.
     - serious
     - F includes the tails and Rs falls to 175 ohm.
     - noise at fast_hot
   * - R11
     - The sign of G was not stated.
     - minor
     - The pair inverts and outp is the drain under topp, so G is positive.
     - stage (gain_error_pct)
   * - R12
     - Aperture skew between comparators and DAC was underestimated.
     - minor
     - Removed by the shared phi1e sampling edge (R9).
     - sine (residue_peak at 19.375 MHz)
   * - R13
     - One tail per side gives nearer 5 mV amplifier offset (3 sigma).
     - minor
     - Taken into the range budget.
     - stage (residue_peak); calibration (offset pattern in the model)
   * - R14
     - dout wrapped at x = +1.
     - minor
     - dout saturates.
     - logic_bench case overrange
   * - R15
     - The comparator bench could print only comparator 6.
     - minor
     - One slow ramp across all six thresholds, later a search per
       comparator (T2).
     - comparator_offset_1 to comparator_offset_6
   * - R16
     - The whole-stage run time was never measured.
     - minor
     - A 4-conversion run is timed before bench lengths are set.
     - README, Section 4

2. Second review
================

A second reading of the plan and specification found the cases below.

.. list-table:: Second-review cases
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the loop locked, a long DC input leaves the gain-error sign
       following the PN bit. alpha1 random-walks with a net drift of the
       LFSR's one surplus bit per period, about 1.2% gain error after
       10 s, while locked stays high.
     - serious
     - alpha1 and alpha3 are committed only from accepted windows, and a
       DC input fills at most one band of each gain probe, so its windows
       are never accepted.
     - logic_bench case dc_hold (lock, 2^22 conversions of DC, sine
       again); cases small_input, idle_input and dc_start
   * - S2
     - At slow_cold the constant-gm tail falls and the amplifier's cubic
       compression rises past the 3% target.
     - serious
     - The case held in a block run (0.40 mA tail, 4.1% compression). A
       resistor-defined share in the bias core made a second stable
       low-current state, so every current was raised instead (0.92 mA tail
       at typical, 0.58 mA at slow_cold) with RL at 410 ohm. A flatter
       blend with a single operating point is still open.
     - stage (nonlinearity) at slow_cold: 0.60% on the schematic
   * - S3
     - The backend's latency is undefined, so a pipelined backend returning
       its code several clocks after therm pairs the residue with the wrong
       sub-ADC code and PN bit.
     - serious
     - A static latency parameter delays therm and the PN bit together,
       and logic_bench runs latencies of zero and several clocks.
     - logic_bench cases latency_0 and latency_5 (the calibration bench
       runs a latency of 3)

3. Review of the first cut
==========================

The landed first cut was read as a designer would (netlists, benches and a
clean-clone CI run), and a fresh reading of the plan looked for faults
between its parts. The cases below were fixed in the plan and in the
design.

.. list-table:: First-cut review cases
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - comparator_post printed offset_mv for comparator 6 alone, so
       comparators 1 to 5 were held to nothing.
     - serious
     - Six rows, comparator_offset_1 to comparator_offset_6, on
       offset1_mv to offset6_mv of the same 30 samples.
     - comparator_offset_1 to comparator_offset_6
   * - T2
     - The staircase stepped 4 to 15 mV near the trip points, so a 25 mV
       reading stood for 20 to 30 mV. The mean offsets also pulled the
       outer thresholds up to 8 mV toward zero.
     - serious
     - A search per comparator to 1 mV with its tap partner on the same
       input, and two ladders so that a partner's plate step never lands on
       this comparator's tap. The window is +/-250 mV, because a fault
       clamped at +/-45 mV read the same in every sample and was refused as
       not measured. The search first reaches out from the threshold and
       then halves, to 1 mV within +/-64 mV and 16 mV beyond
       (doc/failures.rst 4.6).
     - comparator; tests/test_comparator_post.py;
       tests/test_comparator_search.py; fault ladder_tap_swap
   * - T3
     - The startup bench read xm3 inside each copy, which extraction
       renames and the common-centroid split removes.
     - serious
     - current_ratio is each copy's supply current over its forced
       operating point's; the bias fault removes the start-up from the
       layout too.
     - startup; fault bias_no_startup
   * - T4
     - The layout fault patched layout/resamp.py, but the GDS came from
       make layout, so the copy would test the unpatched GDS.
     - serious
     - The fault carries build = "make layout".
     - fault layout_swap in signoff/resamp.toml
   * - T5
     - The 66-conversion sine waited behind the 30 comparator samples and
       did not finish in the command's 30 minutes, so CI failed.
     - serious
     - Locked rows ordered longest bench first, a 32-conversion sine at
       18.75 MHz, a 20-conversion stage ramp, both compared with their
       longer forms.
     - README Section 4; make lengths
   * - T6
     - The model's offset pattern would lower its best-fit slope by about
       0.4% by itself.
     - serious
     - The stage bench drives the model with its own ramp's inputs,
       codes and PN bits, without the pattern.
     - model_agreement (stage bench)
   * - T7
     - 16-bit coefficient ports could not hold 2^-21 steps.
     - serious
     - 24-bit integrators and ports.
     - logic_bench cases convergence_up and convergence_down
   * - T8
     - The DAC's levels sit 0.5% below the input's scale (ladder current
       through the 5 ohm reference sources), which scattered the transfer
       against x - D and hid its curvature.
     - serious
     - Gain, nonlinearity and compression are taken against x - g D with
       g fitted in the same least-squares fit.
     - stage (dac_weight, gain_error, nonlinearity, compression);
       tests/test_measure.py
   * - T9
     - Refitted that way, slow_cold compression was 2.5%, which leaves the
       calibrated SNDR no margin.
     - serious
     - Pair at 0.3 um, bias resistor 60% rsil (0.75 mA tail at
       slow_cold), compression at most 1.5% at every corner.
     - compression (project row); transfer bench
   * - 3
     - The sampler put 1.37 V across a cascode's gate and well at the
       phi1 rise at fast_hot, and up to 1.094 vdd elsewhere at the other
       corners.
     - serious
     - Well junctions modelled, local timing rebuilt (1.024 vdd at worst);
       not closed.
     - sampler_stress (project row, pending)
   * - 4
     - The isolated p-wells of the sampler had no junctions in the
       schematic.
     - minor
     - The kit's isolbox on each well (16 x 6 um estimated).
     - stress, sine, stage
   * - 7
     - The datasheet described a 48-conversion ramp while the bench ran
       40.
     - minor
     - Every bench description and figure is taken from the code and the
       run named beside it.
     - datasheet Section 12
   * - 8
     - FULL_SCALE_VOLTS was defined three times and the edge-pairing loop
       twice.
     - minor
     - One constant in benchgen; the comparator search no longer pairs
       edges.
     - unit tests


4. Cases met while building the model and the logic
===================================================

The cases below were met in model runs while the model and the
calibration logic were built. They change the logic's window rules, so
they are listed with the plan's findings.

.. list-table:: Model and logic cases
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - From a -15% start the digitized residue spans 0.85 Delta, the outer
       cubic windows stay empty, every window is rejected and alpha1 never
       moves (28.1 dB).
     - serious
     - alpha1 commits from windows whose four gain probes are filled, each
       a pair of bands Delta/8 wide on either side of +/-Delta/2. Lock and
       alpha3 need all eight probes.
     - calibration (start_down); logic_bench case convergence_down
   * - M2
     - At -3 dBFS the cubic windows held fewer conversions than the
       acceptance count of 2^-6 of a window, so calibration stopped.
     - serious
     - Acceptance count 2^-8 of a window (1024 conversions).
     - logic_bench cases convergence_up and convergence_down (-1 dBFS);
       no bench runs -3 dBFS
   * - M3
     - A transfer deck without the sub-ADC's ladders gives the DAC levels
       without the references' 0.5% droop (T8), so the model's DAC weight
       would not be the stage's.
     - minor
     - Both ladders load the references in the transfer deck.
     - model_agreement (stage bench)
   * - M4
     - The gain signs were summed against fixed levels of a 12-bit code, so
       the mean sign was a staircase in alpha1 and alpha3 with steps of
       about 0.17% and 9%, and alpha3 settled 8% below the oracle's.
     - serious
     - A dither uniform over two backend codes on every comparison, from an
       LFSR of its own.
     - logic_bench input cases (alpha3 within 20%); doc/attempts/shortfall.rst
   * - M5
     - With both loops geared down after eight locked windows, alpha1 0.15%
       high and alpha3 35% low held each other for the rest of the run.
     - serious
     - The first gear after 16 locked windows, alpha1 one gear at most.
     - logic_bench input cases; doc/attempts/shortfall.rst
   * - M6
     - The gain probes, Delta/8 to Delta/4 from the comparison levels,
       misjudged the density at the levels by up to three times, so a
       normalized step still left loop gains of 0.15 to 0.94 over the
       input cases.
     - minor
     - The step is scaled by the count within Delta/64 of the levels.
     - make loopgain (Section 5)

5. Review of the landed stage over its operating space
======================================================

The landed stage was run beyond its four corners and its one -1 dBFS
calibration input, and a fresh reading of the plan's new sections followed.
The cases below name the test or run that covers each one. The cases of the
stage's operating range (U3 to U7, W1, W6 to W8) are built, with the
range budget's supply and temperature terms still open in signoff/pending,
and the case of the drawn sub-ADC and DAC (W5) is not built yet and says
so.

.. list-table:: Operating-space cases
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Sines of 0.85 to 0.87 and of 0.3 of full scale never locked and
       gave 18 to 36 dB, because a fixed step makes the loop gain per
       window the residue density at the comparison levels, above 2 for a
       sine that peaks on a DAC level.
     - serious
     - Each step is the window's summed signs shifted down by the power of
       two at or above its own count near the levels (alpha1) or in the
       counted cubic windows (alpha3), then by 2^-6 and 2^-2, with a
       further power of two once locked and on each doubling of the
       locked windows from 16.
     - logic_bench cases level_0p2867, level_0p5731, level_0p86 (alpha1
       within 0.3%); calibration (level_086); fault fixed_step; make
       loopgain
   * - U2
     - Locked at 0.5 and 0.7 of full scale, alpha3 settled 15 to 25% low,
       because an INE pair compared windows that the input filled
       unequally.
     - serious
     - A segment's pair counts only when the codes on both sides of it
       occur in the window (at least 1024 times).
     - logic_bench cases level_0p70, level_0p71 (alpha3 within 20%,
       shortfall); level_0p50 never locks and is a listed miss
   * - U3
     - Stage gain outside +/-10% at crossings of supply, temperature and
       passives.
     - serious
     - A 0.15 um pair near velocity saturation, a core and mirrors with
       long devices, a cascode on XN2 and a start-up that senses vcma. The
       gain stays within -6.98 to +4.12% over the range grid (extracted).
       The supply term is 4.63 points against 2 and the temperature term
       4.12 against 4, both open with their attempts
       (doc/attempts/range_gain.rst).
     - range_gain (signoff/range.toml); make range; signoff/pending
   * - U4
     - 62.9 dB calibrated at ff, 1.08 V, 85 C, fast passives.
     - serious
     - Tails three times wider and a lower vcma give the pair the headroom,
       and 80% rsil in the bias resistor holds the hot current down. The
       headroom table is worked at the grid's highest current against its
       lowest supply (datasheet Section 10). The worst compression over the
       grid is 1.29% (ss, wcs, 1.32 V, -40 C) and the calibrated SNDR there
       68.21 dB (make range).
     - range_compression, range_sndr_calibrated (signoff/range.toml)
   * - U5
     - Bias current sigma 9% over mismatch.
     - minor
     - Core devices of 96 and 384 um2, mirrors at 2 um and a tail unit of
       18 um2. make mismatch gives 1.78%, and make yield a calibrated SNDR
       of mean - 3 sigma 66.81 dB at typical.
     - make mismatch (amp_supply_spread); make yield
   * - U6
     - Comparators 3 and 4 unsettled at slow_cold.
     - serious
     - Each tap switch sits in a well tied to its own tap, the NMOS is
       widened to balance the PMOS at 1.08 V, and the phi2 buffer keeps a
       small pin stage. The plates reach their taps within 0.05 mV before
       clkc at slow_cold, and the nominal offsets stay within 2.5 mV at
       every locked corner.
     - comparator_nominal_1 to _6; make range
   * - U7
     - CI at 95% of its CPU budget.
     - serious
     - The sampler's terminal ratio is read from the stage ramp, the ladder
       fault is aimed at comparator_nominal_1 (four runs) and its model
       entry at range_sndr_calibrated (one run).
     - README Section 4 (measured CI time)
   * - W1
     - The CPU budget did not add up.
     - serious
     - As U7. The range configuration's four runs and the nominal
       comparator rows are paid by the ladder fault's move.
     - README Section 4
   * - W2
     - Both windows reached is not enough (0.7 of full scale fills them
       3.8 to 1).
     - serious
     - Both neighbouring codes must occur, as U2.
     - logic_bench cases level_0p70, level_0p71
   * - W3
     - A DC input on a DAC level could lock with no pair counted.
     - serious
     - alpha3 moves and lock is declared only from a window whose gain
       probes are full and whose counted segments' cubic windows hold 1024
       conversions or more.
     - logic_bench cases dc_zero and dc_level (after lock), idle_input,
       small_input, dc_start
   * - W4
     - A 1% bound on alpha3 cannot be met by a correct estimator.
     - minor
     - alpha3 is judged by the shortfall, with a bound of 20% on its mean
       over the last eight windows of a case.
     - logic_bench input cases (alpha3 check)
   * - W5
     - A fixed 1 mV input measures a drawn comparator's offset.
     - minor
     - Not built yet (the comparator is not drawn).
     - not covered yet
   * - W6
     - The yield run left out the worst-compression condition.
     - minor
     - make yield runs the calibration bench over the 30 seeds at typical
       and at the range configuration's worst-compression condition, each
       sample on its own comparator offsets. Mean - 3 sigma is 66.81 and
       67.58 dB.
     - make yield (datasheet Section 9)
   * - W7
     - Settling step at the range budget's worst output.
     - minor
     - The budget's worst output is now 0.815 (datasheet Section 9). The
       settling bench's worst reading, 0.039 mV at slow_hot for a 0.53 V
       step, scales to 0.06 mV for 0.815 V, inside the 0.5 mV row.
     - settling (slow_cold, slow_hot)
   * - W8
     - The headroom table's condition was not named.
     - minor
     - The datasheet's headroom table names its condition (ff, fast
       passives, 1.08 V, 85 C).
     - datasheet Section 10
   * - W9
     - With clk running while vdd comes up, the top-plate switches hold
       vcma above XS2's threshold and the bias starts late at slow_hot.
     - serious
     - The power-up sequence holds clk low.
     - datasheet Sections 3 and 6, no bench

The loop gain per window, the fraction of a small coefficient error that
one accepted window removes, is given below for the logic bench's model. It
is computed by ``make loopgain`` (lovresidue/loop_gain.py) from the mean
signs over the PN bit of a dense sample of each input, at the oracle's
coefficients, before lock.

.. list-table:: Loop gain per window (make loopgain)
   :header-rows: 1

   * - Input
     - alpha1, fixed 2^-18 step
     - alpha1, normalized
     - alpha3, normalized
   * - uniform over full scale
     - 0.98
     - 0.49
     - 0.52
   * - -1 dBFS test sine
     - 1.18
     - 0.30
     - 0.41
   * - 0.2867 of full scale (DAC level 2/7 plus 0.3%)
     - 4.98
     - 0.31
     - no counted segment
   * - 0.5731 of full scale (DAC level 4/7 plus 0.3%)
     - 2.89
     - 0.36
     - 0.29
   * - 0.8600 of full scale (DAC level 6/7 plus 0.3%)
     - 2.55
     - 0.32
     - 0.41

A loop gain above 2 limit-cycles, as the fixed step did at every DAC level.
The normalized steps keep the alpha1 loop gain between 0.30 and 0.49 and
the alpha3 loop gain between 0.29 and 0.52. The uniform input's alpha3 gain
sits just above 1/2 because its cubic-window count lies just under a power
of two.
