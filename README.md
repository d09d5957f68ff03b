# lovresidue

lovresidue is the calibrated first stage of a 12-bit, 40 MS/s pipelined ADC
for a receiver's baseband, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to
85 C). It samples a 1.0 Vpp differential input with a bootstrapped switch,
resolves it with six StrongARM comparators behind a capacitive front end,
subtracts a seven-element capacitor DAC level that includes one PN-driven
element, and amplifies the residue by about 2 with an open-loop,
source-degenerated, resistor-loaded amplifier. A statistics-based background
calibration (Mafi, Yargholi and Yavari, "Statistics-Based Digital Background
Calibration of Residue Amplifier Nonlinearity in Pipelined ADCs", Sections II
and III) removes the amplifier's gain and cubic error. Each window's step
is scaled by the residue counts that the window itself saw, so the loop
gain per window stays between 1/8 and 1/2 for any input, including sines
that peak on a DAC level, and the cubic estimate uses only the segments
that the input crossed whole. It is synthesizable
SystemVerilog (rtl/), verified around a real-number model of the stage
(model/) whose parameters come from block runs at each corner, and taken
through the kit's stock OpenROAD flow (flow/).

```
  inp/inn --+--> [sampler] ==7+7 bottom plates==> [cdac] --top plates--> [resamp] --> outp/outn
            |                                       ^  vrefp vrefn  vcma <--'          (next stage)
            +--> [subadc: 2 ladders, 6 x comparator] --d1..d6-->'
  clk ---------> [clockgen: phases, flip-flops] --> t1..t6 out, pn in
  t1..t6, pn, backend code --> [lovresidue_cal: estimator, corrector, LFSR] --> dout
```

The residue amplifier and its bias are drawn (layout/resamp.py) and signed
off on their own in signoff/resamp.toml. Every stage bench simulates the
amplifier extracted from that layout, with the other blocks as schematics.

## 1 Results

The table lists the stage's figures per corner. Every figure comes from one
run of `.ci/run` in a clean clone at commit 0c08dbc (the sign-off runs of
signoff/lovresidue.toml and signoff/resamp.toml). The transistor rows run
the amplifier extracted from its layout with the other blocks as
schematics; the command labels them "on the schematic" because most blocks
are. The model rows run the real-number model, whose parameters come from
that run's block runs at the same corner, with the calibration logic in
Verilator. The comparator offsets are mean +/- 3 sigma over 30 fixed-seed
mismatch samples at typical. The noise is an estimate from .noise, because
ngspice has no periodic noise analysis. Rows not yet met are listed in
signoff/pending.

| Row | Figure | View | Limit | typ | slow_cold | slow_hot | fast_hot |
| --- | --- | --- | --- | --- | --- | --- | --- |
| function_typical | sine.sndr_db (dB) | extracted | >= 64 | 76.82 | | | |
| function_corners | stage.rebuild_error_lsb (LSB) | extracted | <= 4 | 0.99 | 1.30 | 1.31 | 1.13 |
| gain_error | stage.gain_error_pct (%) | extracted | +/-10 | 2.28 | 7.85 | -6.87 | -3.42 |
| nonlinearity | stage.nonlinearity_pct (%) | extracted | <= 2 | 0.49 | 0.45 | 0.55 | 0.57 |
| residue_range | stage.residue_peak | extracted | <= 1 | 0.59 | 0.64 | 0.54 | 0.56 |
| power | stage.power_mw (mW) | extracted | <= 4.4 | 3.04 | | | |
| model_agreement | stage.model_gain_error_pct (%) | model against extracted | +/-0.5 | -0.003 | -0.072 | -0.041 | +0.025 |
| sndr_calibrated | calibration.sndr_db (dB), +15% / -15% start | model with logic | >= 64 | 67.76 / 67.75 | 68.54 / 68.56 | 67.45 / 67.48 | 66.25 / 66.23 |
| sndr_calibrated_stretch | calibration.sndr_db (dB) | model with logic | >= 68 (stretch) | 67.75 | 68.54 | 67.45 | 66.23 |
| sndr_uncalibrated | calibration.sndr_uncal_db (dB) | model | reported | 52.15 | 49.05 | 50.48 | 49.83 |
| settling | settling.error_mv (mV, worse order) | extracted | <= 0.5 | | 0.27 | 0.09 | |
| noise | noise.input_uvrms (uV, estimate) | extracted | <= 130 | 101.6 | 82.1 | 106.0 | 120.5 |
| noise_stretch | noise.input_uvrms (uV, estimate) | extracted | <= 100 (stretch) | 101.6 | 82.1 | 106.0 | 120.5 |
| comparator_offset_1 to _6 | comparator.offsetK_mv (mV) | schematic | +/-40 | -33.1 to +30.5 (comparator 6) | | | |
| startup | startup.current_ratio | extracted | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | 1.000 |
| logic_bench | logic_bench.failures (12 listed misses apart) | model with logic | 0 | 0 | | | |
| logic_reset | logic_reset.unknown_outputs | logic | 0 | 0 | | | |
| logic_violations | flow.violations | routed logic | 0 | 0 | | | |
| logic_setup_slack | flow.setup_slack_ns (ns, slow and fast) | routed logic | >= 0 | 9.62 | | | |
| logic_hold_slack | flow.hold_slack_ns (ns, slow and fast) | routed logic | >= 0 | 0.10 | | | |
| logic_area | flow.core_area_um2 (um2) | routed logic | reported | 302551 | | | |
| amp_settling | amp.settling_error_mv (mV, resamp alone) | extracted | <= 0.5 | | 0.025 | 0.13 | |
| compression (project) | transfer.compression_pct (%), 14 conversions | extracted | <= 1.5 | 0.99 | 1.38 | 1.22 | 1.28 |
| sampler_stress (project) | stage.terminal_ratio, over the ramp | extracted | <= 1 | 1.021 | 1.023 | 1.020 | 1.023 |
| shortfall (project) | calibration.shortfall_db (dB), worst of three runs | model with logic | <= 1 | -0.17 | -0.91 | -0.17 | -0.39 |
| core_area | resamp.area_um2 (um2) | layout | reported | 6802 | | | |

Every binding row is met but sampler_stress, which is missed at every
corner and stands in signoff/pending with its attempts in
doc/attempts/sampler_stress.rst. The stretch rows noise_stretch (three
corners) and sndr_calibrated_stretch (all but slow_cold) are missed. The
logic bench's input cases judge the calibration against the oracle
correction (the model corrected with its own ideal coefficients) for sines
from 0.1 to 0.99 of full scale, a low-frequency sine, two tones and a
noise-like signal. Twelve of their checks miss and are listed in
tests/cases/logic_misses.txt and signoff/pending: every sine below 0.51 of
full scale, where the 40 mV offset pattern leaves the cubic estimate
nothing to measure, two sines at 0.86 and 0.90 of full scale, where the
cubic estimate's scatter after 2^24 conversions costs 3 to 4 dB, and the
low-frequency sine's alpha3 (doc/attempts/shortfall.rst and datasheet
Section 7.4). All planted faults are caught: the ladder's taps 1 and 3
exchanged, once on comparator_offset_1 (+169.1 mV at mean + 3 sigma) and
once through the model's sub-ADC run on sndr_calibrated (45.9 to 60.7 dB
over the corners and both starts); the bias without its start-up devices
(current_ratio 0.0018); an alpha1 step of the wrong sign and fixed alpha1
and alpha3 steps in the logic (4 failed checks in logic_bench each); and
one input-pair unit of the layout wired to the other side (lvs).

The held residue of the typical stage ramp against the amplified residue
is shown below, drawn by `make plots` from the stage run folder of the CI
run at 1792591, whose stage figures are the same as those above.

![stage transfer](doc/figures/stage_transfer.png)

## 2 Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). Only a last line of `SIGNOFF PASS` is signed off. While
rows or parts stand in signoff/pending the verdict is `SIGNOFF OPEN`.

## 3 Set-up and use

Two commands do all the set-up on a fresh machine with ngspice, KLayout,
Magic, Netgen, Icarus Verilog, Verilator, Yosys, OpenROAD with
OpenROAD-flow-scripts (`FLOW_HOME`), the IHP SG13G2 PDK (`PDK_ROOT`) and
`signoff` installed (`.ci/run` installs Icarus Verilog and Verilator from
Debian where they are missing, and numpy and pytest from PyPI):

| Command | What it does |
| --- | --- |
| `make` | runs the stage's main job, the whole-stage sine bench at typical, and prints its figures |
| `make test` | runs what CI runs: the layout, the unit tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending |

Both build the amplifier's layout first (`make layout`), because the stage
benches simulate it extracted. Other targets, all outside CI:

| Command | What it does |
| --- | --- |
| `make bench BENCH=settling CORNER=slow_hot` | one bench at one corner |
| `make transfer CORNER=slow_cold` | the DAC, amplifier and load transfer (gain, compression, b0 to b3) |
| `make lengths CORNER=typ` | the shortened stage, sine and transfer benches against their longer forms |
| `make crossed` | each block's shortest bench at five crossed corners (studies/crossed.toml) |
| `make mismatch` | the DAC, amplifier and load over 30 mismatch samples at typical, with the bias current's spread (amp_supply_spread) |
| `make range` | the transfer and comparator benches over the range grid (studies/grid.toml, 24 conditions), the calibration at the grid's worst compression, and the grid table in build/range/range.rst |
| `make yield` | the calibration bench over the 30 mismatch seeds, each sample on its own comparator offsets, at typical and at the range configuration's worst compression (YIELD_CORNER, YIELD_AT), with mean, sigma, least and mean - 3 sigma |
| `make calibration CORNER=fast_hot` | the model with the calibration logic at one corner (the CI bench) |
| `make records CORNER=fast_hot` | a 2^20-point calibrated spectrum and the code density of a slow ramp on the model (studies/records.toml) |
| `make levels` | calibrated, oracle and frozen SNDR of the model with the logic from -40 to 0 dBFS at typical (studies/levels.toml), and its plot |
| `make loopgain` | the alpha1 and alpha3 loop gain per window for a uniform input, the test sine and sines on the DAC levels |
| `make stress CORNER=typ` | the four-conversion sampler stress bench beside the stage ramp that now holds its row (studies/stress.toml) |
| `make bench BENCH=flow` | the calibration logic through the stock OpenROAD flow |
| `make plots` | the datasheet's figures from the runs of `make bench BENCH=stage`, `make calibration` and `make records` (needs matplotlib) |

## 4 Simulation time

The clean-clone `.ci/run` at commit 0c08dbc on this 8-core machine took
1993 s (33.2 minutes) and passed, with 127.9 minutes of user and 1.6
minutes of system CPU (`time bash .ci/run`), within the 40 minutes and 200
CPU minutes that CI must keep to. Its parts were the stage's specification
runs (1029 s), the stage's five faults (941 s) and the amplifier's
configuration (about 25 s). The run time of each bench in that run, with up
to eight runs at once, is listed below against the plan's CPU budget
(../shared/architecture.md Section 4.6; every run here is one thread but
the flow's two). Each time is from the first to the last file that the run
wrote in its folder.

| Bench | Corners | Run time per corner (s) | Plan (CPU minutes) |
| --- | --- | --- | --- |
| sine (32 conversions) | typ | 678 | 16 |
| stage (20 conversions, the sampler's terminal ratio, then the model's transfer and noise runs and the model) | typ, slow_cold, slow_hot, fast_hot | 487, 683, 485, 492 | 58 for four |
| comparator | typ, 30 samples | 30 a sample on average (40 at most), 913 in all | 28 |
| calibration (block runs, Verilator build, three 3.4e7-conversion runs, one frozen run) | typ, slow_cold, slow_hot, fast_hot | 136, 139, 132, 130 | 18 for four |
| flow (two threads) | none | 478 | 11 |
| settling | slow_cold, slow_hot | 182, 134 | 8 for two |
| transfer (14 conversions) | typ, slow_cold, slow_hot, fast_hot | 64, 63, 58, 59 | 7 for four |
| logic_bench (29 cases, 15 of them inputs against the oracle) | none | 284 | 6 with logic_reset |
| startup | every corner | 24 to 26 | 4 for four with noise |
| noise | every corner | 4 to 6 | |
| logic_reset | none | about 1 | |
| amp (signoff/resamp.toml, with DRC, LVS and extraction) | slow_cold, slow_hot | about 25 for the whole configuration | 7 with the drawn leaves |

The stress bench's four runs (70 to 106 s each at 38ce419's load) left CI,
because the stage ramp now reads the sampler's terminal ratio (README
Section 1, doc/attempts/sampler_stress.rst). The faults took 941 s: the
ladder fault reran the 30 comparator samples two at a time (940 s), the
same taps seen by the model reran the calibration at every corner (540 s),
the bias fault the startup bench (90 s), and the two logic faults the logic
bench (66 s each, because the bench stops after its first run of cases
that has a failure not on its list of misses). Every run was faster than in
the runs at 617834e and 38ce419 (the sine 678 s against 1144 and 981 s, the
stage at slow_cold 683 s against 1094 and 949 s), so the machine was less
loaded or faster this time. The changes of this run added a third
calibrating run a corner, the logic bench's input cases, a second logic
fault and a flow on twice the cells (the flow's CPU time was 13.3 minutes
in a run of its own against 10.4 to 10.9 before), and took away the stress
bench's four runs.

A second clean-clone run at aa62478, whose only change after 0c08dbc that
reaches a bench is how the calibration bench counts a block above its
oracle (no block of this run was), gave the same figures in 2014 s (33.6
minutes) with 128.8 minutes of user and 1.7 of system CPU. Its
specification runs took 1000 s and its faults 991 s, with the sine at
715 s, the stage at 500, 710, 475 and 456 s, the calibration at 130 to
141 s, the logic bench at 272 s and the flow at 459 s. A third
clean-clone run at c41465c, which only shares one helper between the two
convergence figures and reads the loop-gain study's parameters from their
file, gave the same figures in 2073 s (34.6 minutes) with 123.2 minutes of
user and 1.6 of system CPU. The commits after c41465c change only this
README.

The run before these changes, at commit 1792591, took 3125 s and 250.3
CPU minutes: its comparator search took 54 conversions of 2.8 ns a sample
wherever the trip lay (about 100 s a sample), and the ladder fault's rerun
of the 30 samples, two at a time, took 1534 s. doc/failures.rst 4.6 gives
the present search.

The sine, the stage ramp and the transfer bench were shortened, and
`make lengths` runs each against its longer form at one corner. The sine
and the ramp were compared at typical (`make lengths CORNER=typ`) on the
design before the amplifier was drawn:

| Bench | Short form | Long form |
| --- | --- | --- |
| sine | 32 conversions at 18.75 MHz: 80.52 dB, residue peak 0.596, 316 s | 64 conversions at 19.375 MHz: 85.95 dB, residue peak 0.623, 613 s |
| stage | 20 conversions: gain error -0.95%, nonlinearity 0.60%, compression 1.42%, rebuild 0.93 LSB, 206 s | 40 conversions: gain error -1.00%, nonlinearity 0.47%, compression 1.27%, rebuild 0.45 LSB, 406 s |

The short ramp fits its cubic to fewer points and reads 0.1 to 0.15 points
more nonlinearity and compression than the long one, so the compression
row uses the transfer bench. The transfer bench went from 28 conversions
to 14, one for each DAC code and PN level. The transfer part of `make
lengths` at fast_hot (`signoff sim studies/lengths.toml transfer
transfer_long`, schematic amplifier) and a run of the same bench at 14, 20
and 28 conversions at slow_cold (extracted amplifier, scratch
configuration), both with the transfer bench of 617834e, gave the figures
below.

| Corner (view) | 14 conversions | 20 conversions | 28 conversions |
| --- | --- | --- | --- |
| fast_hot (schematic) | compression 1.358%, gain error -1.93%, nonlinearity 0.38% | not run | compression 1.335%, gain error -1.84%, nonlinearity 0.43% |
| slow_cold (extracted) | compression 1.378%, gain error 7.78%, nonlinearity 0.39% | compression 1.346%, gain error 7.83%, nonlinearity 0.39% | compression 1.255%, gain error 7.91%, nonlinearity 0.42% |

The cubic's estimate moves with the residues that it is fitted to, by up
to 0.12 points at slow_cold, and the 14-conversion form reads the most
compression at both corners. In the CI runs at ae041a7 and 617834e (the
same figures) it read 0.002 to 0.12 points above the 28-conversion form of
the run at 1792591 at every corner; Section 1 gives the present figures.

## 5 Files

| Path | Contents |
| --- | --- |
| spice/ | the leaf cells (sampler, comparator, ladder, cdac, resamp, clockgen) and the parents subadc and stage |
| layout/ | resamp.py, the layout script of the amplifier and its bias |
| benches/ | the ngspice decks and the next-stage load; sine.sp, settling.sp and comparator.sp are generated by `python3 -m lovresidue.benchgen` |
| lovresidue/ | bench drivers and the measurement code (gain, DAC weight, compression, nonlinearity, rebuild error, SNDR, oracle shortfall, settling, offsets, terminal voltages, model parameters, code density, loop gain) |
| rtl/ | the calibration logic, lovresidue_cal and its submodules |
| model/ | the real-number stage model and the testbenches that run it with the logic |
| flow/ | the OpenROAD flow set-up of the logic and its script, run.sh |
| tests/ | unit tests of the measurement code, the logic's testbenches (tests/logic), the logic bench's model parameters and its listed misses (tests/cases) and the planted faults (tests/faults) |
| signoff/ | the sign-off configurations (lovresidue.toml at the locked corners, range.toml at the range grid's worst conditions, resamp.toml for the drawn amplifier, and stage.shared.toml, the cells, benches and settings that the first two share), the locked limits and the pending list |
| studies/ | configurations for the runs outside CI (lengths, crossed corners, range grid, mismatch, yield, long model records, level sweep, sampler stress bench) |
| doc/ | datasheet, design review, design failures, attempts on unmet rows |
