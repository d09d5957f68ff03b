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
  inp/inn --+--> [sampler] ==7+7 bottom plates==> [cdac*] --top plates--> [resamp*] --> outp/outn
            |                                        ^  vrefp vrefn  vcma <--'           (next stage)
            +--> [subadc: ladder*, 6 x comparator*] --d1..d6-->'
  clk ---------> [clockgen: phases, flip-flops] --> t1..t6 out, pn in
  t1..t6, pn, backend code --> [lovresidue_cal: estimator, corrector, LFSR] --> dout

  * drawn (layout/CELL.py), and simulated extracted in every stage bench
```

The residue amplifier with its bias, the comparator, the two reference
ladders and the capacitor DAC are drawn by short KLayout scripts
(layout/), each signed off on its own in signoff/CELL.toml. Every stage
bench simulates those four cells extracted from their layouts, with the
sampler and the clock generator as schematics. The extracted netlists are
signoff's Magic extraction with each transistor's fingers joined into one
device (layout/extract.py, `make netlists`), because the kit's MOS model
is written for whole multi-finger devices.

The amplifier's gain is set by its rppd load and degeneration against the
pair's gm, which a constant-gm bias holds, and it keeps its rows over the
whole range grid of process, passives, supply and temperature, whose worst
conditions signoff/range.toml signs off as corners of its own.

## 1 Results

The table lists the stage's figures per corner. Every figure comes from one
run of `.ci/run` in a clean clone at commit 7d1b68a (the sign-off runs of
signoff/lovresidue.toml, signoff/range.toml and the four drawn cells'
configurations). The transistor rows run the amplifier, comparator, ladder
and DAC extracted from their layouts, with the sampler and the clock
generator as schematics; the command labels them "on the schematic"
because two blocks are. The model rows run the real-number model, whose
parameters come from that run's block runs at the same corner, with the
calibration logic in Verilator. The comparator offsets are mean +/- 3
sigma over 30 fixed-seed mismatch samples at typical. The noise is an
estimate from .noise, because ngspice has no periodic noise analysis. The
last three rows are the drawn cells' own rows. Rows not yet met are listed
in signoff/pending.

| Row | Figure | View | Limit | typ | slow_cold | slow_hot | fast_hot |
| --- | --- | --- | --- | --- | --- | --- | --- |
| function_typical | sine.sndr_db (dB) | extracted | >= 64 | 73.25 |  |  |  |
| function_corners | stage.rebuild_error_lsb (LSB) | extracted | <= 4 | 1.23 | 1.81 | 1.63 | 0.77 |
| gain_error | stage.gain_error_pct (%) | extracted | +/-10 | -0.39 | -0.46 | -2.94 | 0.38 |
| nonlinearity | stage.nonlinearity_pct (%) | extracted | <= 2 | 0.38 | 0.63 | 0.52 | 0.28 |
| residue_range | stage.residue_peak | extracted | <= 1 | 0.58 | 0.59 | 0.56 | 0.58 |
| power | stage.power_mw (mW) | extracted | <= 4.4 | 2.86 |  |  |  |
| model_agreement | stage.model_gain_error_pct (%) | model against extracted | +/-0.5 | +0.083 | +0.080 | +0.062 | +0.072 |
| sndr_calibrated | calibration.sndr_db (dB), +15% / -15% start | model with logic | >= 64 | 67.35 / 67.30 | 68.52 / 68.52 | 67.27 / 67.23 | 66.34 / 66.22 |
| sndr_calibrated_stretch | calibration.sndr_db (dB) | model with logic | >= 68 (stretch) | 67.30 | 68.52 | 67.23 | 66.22 |
| sndr_uncalibrated | calibration.sndr_uncal_db (dB) | model | reported | 55.15 | 49.06 | 52.90 | 57.94 |
| settling | settling.error_mv (mV, worse order) | extracted | <= 0.5 |  | 0.019 | 0.029 |  |
| noise | noise.input_uvrms (uV, estimate) | extracted | <= 130 | 106.3 | 86.9 | 108.2 | 124.3 |
| noise_stretch | noise.input_uvrms (uV, estimate) | extracted | <= 100 (stretch) | 106.3 | 86.9 | 108.2 | 124.3 |
| startup | startup.current_ratio | extracted | 0.98 to 1.02 | 1.000 | 0.998 | 0.999 | 1.000 |
| comparator_offset_1 to _6 | comparator.offsetK_mv (mV), mean +/- 3 sigma of 30 samples | extracted | +/-40 | -25.3 (comparator 5) to +26.8 (comparator 1) |  |  |  |
| logic_bench | logic_bench.failures (12 listed misses apart) | model with logic | 0 | 0 |  |  |  |
| logic_reset | logic_reset.unknown_outputs | logic | 0 | 0 |  |  |  |
| logic_violations | flow.violations | routed logic | 0 | 0 |  |  |  |
| logic_setup_slack | flow.setup_slack_ns (ns, slow and fast) | routed logic | >= 0 | 9.62 |  |  |  |
| logic_hold_slack | flow.hold_slack_ns (ns, slow and fast) | routed logic | >= 0 | 0.10 |  |  |  |
| logic_area | flow.core_area_um2 (um2) | routed logic | reported | 302551 |  |  |  |
| comparator_nominal_1 (project) | comparator.offset1_mv (mV), no mismatch | extracted | +/-3 | +1.5 | +1.5 | +1.5 | +1.5 |
| comparator_nominal_2 (project) | comparator.offset2_mv (mV), no mismatch | extracted | +/-3 | +1.5 | +0.5 | +1.5 | +0.5 |
| comparator_nominal_3 (project) | comparator.offset3_mv (mV), no mismatch | extracted | +/-3 | +0.5 | -0.5 | +1.5 | +0.5 |
| comparator_nominal_4 (project) | comparator.offset4_mv (mV), no mismatch | extracted | +/-3 | +0.5 | +0.5 | -0.5 | +0.5 |
| comparator_nominal_5 (project) | comparator.offset5_mv (mV), no mismatch | extracted | +/-3 | -0.5 | -0.5 | -0.5 | +0.5 |
| comparator_nominal_6 (project) | comparator.offset6_mv (mV), no mismatch | extracted | +/-3 | -1.5 | -1.5 | -1.5 | +0.5 |
| compression (project) | transfer.compression_pct (%), 14 conversions | extracted | <= 1.5 | 0.63 | 1.37 | 0.84 | 0.42 |
| sampler_stress (project) | stage.terminal_ratio, over the ramp | extracted | <= 1 | 1.0187 | 1.0234 | 1.0183 | 1.0192 |
| shortfall (project) | calibration.shortfall_db (dB), worst of three runs | model with logic | <= 1 | 0.13 | -0.84 | -0.02 | 0.25 |
| amp_settling | amp.settling_error_mv (mV, resamp alone) | extracted | <= 0.5 |  | 0.052 | 0.028 |  |
| core_area | resamp.area_um2 (um2) | layout | reported | 11103 |  |  |  |
| regeneration (project) | regeneration.time_ns (ns, comparator alone) | extracted | <= 0.82 | 0.448 | 0.752 | 0.718 | 0.366 |
| threshold_error (project) | taps.error_mv (mV, ladder alone) | extracted | <= 2 | 1.59 | 1.18 | 1.16 | 1.91 |
| element_settling (project) | element.error_mv (mV, cdac alone) | extracted | <= 0.1 | 0.0098 | 0.0520 | 0.0459 | 0.0093 |

The range configuration (signoff/range.toml) holds the range grid's worst
conditions found by `make range` as corners of its own: ff, wcs, 1.32 V,
-40 C (highest gain), tt, bcs, 1.08 V, 85 C (lowest gain) and ss, wcs,
1.32 V, -40 C (most compression). Its rows in the same CI run are listed
below.

| Row | Figure | View | Limit | range_high_gain | range_low_gain | range_compression |
| --- | --- | --- | --- | --- | --- | --- |
| range_gain (project) | transfer.gain_error_pct (%) | extracted | +/-10 | 5.31 | -5.11 | 3.35 |
| range_compression (project) | transfer.compression_pct (%) | extracted | <= 1.5 | 1.11 | 1.03 | 1.37 |
| range_sndr_calibrated (project) | calibration.sndr_db (dB), +15% / -15% start | model with logic | >= 64 |  |  | 68.49 / 68.42 |

Outside CI, on the same design, `make mismatch` gives the amplifier's
bias current a spread of 2.19% (sigma over mean, 30 samples at typical)
and its offset a sigma of 4.98 mV, and `make yield` a calibrated SNDR with
mean - 3 sigma of 66.49 dB at typical and 67.20 dB at the range
configuration's worst compression (30 samples each, every sample on its
own comparator offsets; datasheet Section 9).

Every binding row is met but sampler_stress, which is missed at every
corner (1.0183 to 1.0234, or 1.345 V at fast_hot against the 1.5 V maximum
drain-source voltage of the kit's LV MOS corner library) and stands in
signoff/pending with six recorded attempts in
doc/attempts/sampler_stress.rst, which the row carries as out_of_reach.
The stretch rows noise_stretch (three corners) and sndr_calibrated_stretch
(all but slow_cold) are missed. The comparator's configuration ends
SIGNOFF OPEN, because the command's LVS does not read the kit's isolbox in
a schematic; that item stands in signoff/pending as a tool item, and the
extraction match of `make netlists` stands in for it (datasheet Section
11.2). Over the range grid of `make range` (datasheet Section 10) the gain
stays within -5.11 to +5.31%, but it moves 4.63 points with the supply
and 4.001 with temperature against the range budget's 2 and 4 points;
both stand in signoff/pending with their attempts in
doc/attempts/range_gain.rst. The logic bench's input cases judge the
calibration against the oracle correction (the model corrected with its
own ideal coefficients) for sines from 0.1 to 0.99 of full scale, a
low-frequency sine, two tones and a noise-like signal. Twelve of their
checks miss and are listed in tests/cases/logic_misses.txt and
signoff/pending: every sine below 0.51 of full scale, where the 40 mV
offset pattern leaves the cubic estimate nothing to measure, two sines at
0.86 and 0.90 of full scale, where the cubic estimate's scatter after 2^24
conversions costs 3 to 4 dB, and the low-frequency sine's alpha3
(doc/attempts/shortfall.rst and datasheet Section 7.4). All planted faults
are caught: the ladder's taps 1 and 3 exchanged, once on
comparator_nominal_1 (+150.5 mV at typical) and once through the model's
sub-ADC run on range_sndr_calibrated (44.9 dB); the bias without its
start-up devices (current_ratio 4.5e-7 at slow_cold); an alpha1 step of
the wrong sign and fixed alpha1 and alpha3 steps in the logic (4 failed
checks in logic_bench each); one input-pair unit of the amplifier's layout
wired to the other side (lvs); and one input-pair unit of the comparator's
layout wired to the other side (the extraction match of `make netlists`).

The sine reads 73.25 dB, against 80.46 dB before the comparator, ladder
and DAC were drawn. The drawn DAC's top plates couple unequally (1.36 to
1.59 fF) to their elements' bottom plates, and one fitted weight per
element takes the sine's error from 0.28 to 0.09 LSB rms (83.2 dB), so
the DAC's element coupling stands in signoff/pending as an open design
item (datasheet Section 6).

The held residue of the typical stage ramp against the amplified residue
is shown below, drawn by `python3 -m lovresidue.plots transfer` from the
stage run folder of the CI run at 7d1b68a.

![stage transfer](doc/figures/stage_transfer.png)

## 2 Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). Only a last line of `SIGNOFF PASS` is signed off. While
rows or parts stand in signoff/pending the verdict is `SIGNOFF OPEN`. In the
CI run at 7d1b68a the cdac, ladder, range and resamp configurations end
`SIGNOFF PASS`, and lovresidue (sampler_stress) and comparator (its LVS,
a tool item) end `SIGNOFF OPEN`.

## 3 Set-up and use

Two commands do all the set-up on a fresh machine with ngspice, KLayout,
Magic, Netgen, Icarus Verilog, Verilator, Yosys, OpenROAD with
OpenROAD-flow-scripts (`FLOW_HOME`), the IHP SG13G2 PDK (`PDK_ROOT`) and
`signoff` installed (`.ci/run` installs Icarus Verilog and Verilator from
Debian where they are missing, and numpy and pytest from PyPI):

| Command | What it does |
| --- | --- |
| `make` | runs the stage's main job, the whole-stage sine bench at typical, and prints its figures |
| `make test` | runs what CI runs: the layouts and their netlists, the unit tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending |

Both build the drawn cells' layouts (`make layout`) and their netlists
(`make netlists`) first, because the stage benches simulate them
extracted. Other targets, all outside CI:

| Command | What it does |
| --- | --- |
| `make layout` | the drawn cells' GDS in build/layout/ |
| `make netlists` | the drawn cells' netlists for simulation in build/own/ (signoff's Magic extraction with each transistor's fingers joined, and the comparator's isolated wells put back) |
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

The clean-clone `.ci/run` at commit 7d1b68a on this 8-core machine took
1726 s (28.8 minutes) and passed, with 129.7 minutes of user and 1.9
minutes of system CPU (`time bash .ci/run`), within the 40 minutes and 200
CPU minutes that CI must keep to. Its parts were the layouts and their
netlists, the unit tests, the three new cells' configurations (about 35,
45 and 60 s for cdac, comparator and ladder), the stage's specification
runs (1115 s), the stage's four faults (146 s), the range configuration
(144 s for its rows and 178 s for its fault) and the amplifier's
configuration (about 25 s). The run time of each bench in that run, with up
to eight runs at once, is listed below against the plan's CPU budget
(../shared/architecture.md Section 4.6; every run here is one thread but
the flow's two). Each time is from the first to the last file that the run
wrote in its folder.

| Bench | Corners | Run time per corner (s) | Plan (CPU minutes) |
| --- | --- | --- | --- |
| sine (32 conversions) | typ | 653 | 16 |
| stage (20 conversions, the sampler's terminal ratio, then the model's transfer and noise runs and the model) | typ, slow_cold, slow_hot, fast_hot | 485, 745, 496, 514 | 58 for four |
| comparator | typ, 30 samples, and every corner without mismatch | 43 a run on average (51 at most), 1473 in all for 34 runs | 28 and 4 |
| calibration (block runs, Verilator build, three 3.4e7-conversion runs, one frozen run) | typ, slow_cold, slow_hot, fast_hot | 137, 147, 143, 129 | 18 for four |
| flow (two threads) | none | 492 | 11 |
| settling | slow_cold, slow_hot | 219, 137 | 8 for two |
| transfer (14 conversions) | typ, slow_cold, slow_hot, fast_hot | 41, 42, 37, 41 | 7 for four |
| logic_bench (29 cases, 15 of them inputs against the oracle) | none | 244 | 6 with logic_reset |
| startup | every corner | 5 to 6 | 4 for four with noise |
| noise | every corner | 3 to 5 | |
| logic_reset | none | under 1 | |
| range configuration: transfer and calibration | range_high_gain, range_low_gain, range_compression | transfer 46, 47, 50; calibration 140 | 10 |
| amp (signoff/resamp.toml) | slow_cold, slow_hot | 4, 3 | 7 for the four drawn cells' configurations |
| regeneration (signoff/comparator.toml) | every corner | 4 to 7 | |
| taps (signoff/ladder.toml) | every corner | 44 to 51 | |
| element (signoff/cdac.toml) | every corner | 14 to 16 | |

No bench was shortened for the drawn cells. With signoff's extraction as
it comes, one device a finger, the stage bench took 18.0 minutes at
typical and the transfer bench 2.8 minutes (single runs beside other
work), which would not have fitted; with the fingers joined they take
about what the schematic cells took (doc/failures.rst 5.22). The startup
and noise benches, which run the amplifier alone, went from about a
minute to a few seconds for the same reason. The comparator takes 43 s a
run against 34 s, and the flow 492 s against 455 s, on a machine as loaded
as before.

The faults took 146 s in the stage's configuration: the ladder fault reran
the comparator at the four corners without mismatch, the bias fault the
startup bench (with the layouts and netlists rebuilt from the patched
scripts), and the two logic faults the logic bench (the bench stops after
its first run of cases that has a failure not on its list of misses). The
ladder fault's model entry reran the calibration at the range
configuration's one corner (178 s), and the comparator's layout fault
rebuilt the layouts and their netlists (25 s).

A second clean-clone run at ea6293b, which changes only documents, the
pending list, a plot label and the yield study after 7d1b68a, gave the same
figures in every configuration in 1826 s (30.4 minutes) with 144.3
minutes of user and 2.0 of system CPU, on a machine that was running
nothing else. A third clean-clone run at 3107a08, whose extract.py
splits its inputs in one pass (the netlists are byte-identical), passed
with the same figures in every configuration in 1886 s (31.4 minutes)
with 151.1 minutes of user and 2.0 of system CPU. The commits after
3107a08 change only documents.

The clean-clone run at b1e147d, before the comparator, ladder and DAC were
drawn, took 1514 s (25.2 minutes) with 125.8 minutes of user and 1.4 of
system CPU.

Outside CI, `make range` took 6.5 minutes with RANGE_JOBS=6 for the grid
and 2 minutes for its calibration, on the design of 7d1b68a before its CI
run. After the CI run, `make yield` took 26.7 minutes with YIELD_JOBS=5
and `make mismatch`'s transfer runs 8.9 minutes with three jobs, side by
side.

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
| layout/ | the layout scripts of the drawn cells (resamp.py, comparator.py, ladder.py, cdac.py), their shared drawing helpers (kit.py), and extract.py, which writes the netlists that the benches simulate |
| benches/ | the ngspice decks and the next-stage load; sine.sp, settling.sp and comparator.sp are generated by `python3 -m lovresidue.benchgen` |
| lovresidue/ | bench drivers and the measurement code (gain, DAC weight, compression, nonlinearity, rebuild error, SNDR, oracle shortfall, settling, offsets, terminal voltages, model parameters, code density, loop gain) |
| rtl/ | the calibration logic, lovresidue_cal and its submodules |
| model/ | the real-number stage model and the testbenches that run it with the logic |
| flow/ | the OpenROAD flow set-up of the logic and its script, run.sh |
| tests/ | unit tests of the measurement code and of layout/extract.py, the logic's testbenches (tests/logic), the logic bench's model parameters and its listed misses (tests/cases) and the planted faults (tests/faults) |
| signoff/ | the sign-off configurations (lovresidue.toml at the locked corners, range.toml at the range grid's worst conditions, resamp.toml, comparator.toml, ladder.toml and cdac.toml for the drawn cells, and stage.shared.toml, the cells, benches and settings that the first two share), the locked limits and the pending list |
| studies/ | configurations for the runs outside CI (lengths, crossed corners, range grid, mismatch, yield, long model records, level sweep, sampler stress bench) |
| doc/ | datasheet, design review, design failures, attempts on unmet rows |
