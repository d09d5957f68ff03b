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
and III) removes the amplifier's gain and cubic error. It is synthesizable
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
run of `.ci/run` in a clean clone at commit 617834e (the sign-off runs of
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
| sndr_calibrated | calibration.sndr_db (dB), +15% / -15% start | model with logic | >= 64 | 67.51 / 67.51 | 68.11 / 68.16 | 66.76 / 66.76 | 65.28 / 65.22 |
| sndr_calibrated_stretch | calibration.sndr_db (dB) | model with logic | >= 68 (stretch) | 67.51 | 68.11 | 66.76 | 65.22 |
| sndr_uncalibrated | calibration.sndr_uncal_db (dB) | model | reported | 52.15 | 49.05 | 50.48 | 49.83 |
| settling | settling.error_mv (mV, worse order) | extracted | <= 0.5 | | 0.27 | 0.09 | |
| noise | noise.input_uvrms (uV, estimate) | extracted | <= 130 | 101.6 | 82.1 | 106.0 | 120.5 |
| noise_stretch | noise.input_uvrms (uV, estimate) | extracted | <= 100 (stretch) | 101.6 | 82.1 | 106.0 | 120.5 |
| comparator_offset_1 to _6 | comparator.offsetK_mv (mV) | schematic | +/-40 | -33.1 to +30.5 (comparator 6) | | | |
| startup | startup.current_ratio | extracted | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | 1.000 |
| logic_bench | logic_bench.failures | model with logic | 0 | 0 | | | |
| logic_reset | logic_reset.unknown_outputs | logic | 0 | 0 | | | |
| logic_violations | flow.violations | routed logic | 0 | 0 | | | |
| logic_setup_slack | flow.setup_slack_ns (ns, slow and fast) | routed logic | >= 0 | 15.12 | | | |
| logic_hold_slack | flow.hold_slack_ns (ns, slow and fast) | routed logic | >= 0 | 0.11 | | | |
| logic_area | flow.core_area_um2 (um2) | routed logic | reported | 156430 | | | |
| amp_settling | amp.settling_error_mv (mV, resamp alone) | extracted | <= 0.5 | | 0.025 | 0.13 | |
| compression (project) | transfer.compression_pct (%), 14 conversions | extracted | <= 1.5 | 0.99 | 1.38 | 1.22 | 1.28 |
| sampler_stress (project) | stress.terminal_ratio | extracted | <= 1 | 1.019 | 1.023 | 1.018 | 1.018 |
| core_area | resamp.area_um2 (um2) | layout | reported | 6802 | | | |

Every binding row is met but sampler_stress, which is missed at every
corner and stands in signoff/pending with its attempts in
doc/attempts/sampler_stress.rst. The stretch rows noise_stretch (three
corners) and sndr_calibrated_stretch (all but slow_cold) are missed. All
planted faults are caught: the ladder's taps 1 and 3 exchanged, once on
comparator_offset_1 (+169.1 mV at mean + 3 sigma) and once through the
model's sub-ADC run on sndr_calibrated (56.9 to 60.6 dB over the corners
and both starts); the bias
without its start-up devices (current_ratio 0.0018); an alpha1 step of the
wrong sign in the logic (26 failed checks in logic_bench); and one
input-pair unit of the layout wired to the other side (lvs).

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
| `make mismatch` | the DAC, amplifier and load over 30 mismatch samples at typical |
| `make calibration CORNER=fast_hot` | the model with the calibration logic at one corner (the CI bench) |
| `make records CORNER=fast_hot` | a 2^20-point calibrated spectrum and the code density of a slow ramp on the model (studies/records.toml) |
| `make bench BENCH=flow` | the calibration logic through the stock OpenROAD flow |
| `make plots` | the datasheet's figures from the runs of `make bench BENCH=stage`, `make calibration` and `make records` (needs matplotlib) |

## 4 Simulation time

The clean-clone `.ci/run` at commit 617834e on this 8-core machine took
2028 s (33.8 minutes) and passed, with 189.3 minutes of user and 1.6
minutes of system CPU (`time bash .ci/run`), within the 40 minutes and 200
CPU minutes that CI must keep to. Its parts were the stage's specification
runs (1378 s), the stage's four faults (618 s) and the amplifier's
configuration (about 30 s). The run time of each bench in that run, with up
to eight runs at once, is listed below against the plan's CPU budget
(../shared/architecture.md Section 4.6; every run here is one thread but
the flow's two).

| Bench | Corners | Run time per corner (s) | Plan (CPU minutes) |
| --- | --- | --- | --- |
| sine (32 conversions) | typ | 1144 | 15 |
| stage (20 conversions, then the model's transfer and noise runs and the model) | typ, slow_cold, slow_hot, fast_hot | 796, 1094, 777, 775 | 16 a corner |
| comparator | typ, 30 samples | 56 a sample on average (66 at most), 1670 in all; 36 to 40 decisions a sample | 1 a sample |
| calibration (block runs, Verilator build, two 3.4e7-conversion runs, one frozen run) | typ, slow_cold, slow_hot, fast_hot | 202, 208, 189, 200 | 4 a corner |
| flow (two threads) | none | 462 (10.9 CPU minutes) | 10 |
| settling | slow_cold, slow_hot | 288, 218 | 2 a corner |
| transfer (14 conversions) | typ, slow_cold, slow_hot, fast_hot | 105, 102, 92, 97 | |
| stress | typ, slow_cold, slow_hot, fast_hot | 116, 154, 115, 106 | |
| logic_bench | none | 157 | |
| startup | every corner | 43 to 45 | 2 a corner |
| noise | every corner | 9 to 11 | 2 a corner |
| logic_reset | none | about 1 | |
| amp (signoff/resamp.toml, with DRC, LVS and extraction) | slow_cold, slow_hot | about 30 for the whole configuration | 6 |

The faults took 618 s: the ladder fault reran the 30 comparator samples
two at a time (617 s, 20.5 CPU minutes, 40 to 44 decisions a sample),
the same taps seen by the model reran the calibration at every corner
(296 s), the logic fault the logic bench (97 s) and the bias fault the
startup bench (59 s), about 33.5 CPU minutes in all against the plan's 40.
The totals keep to the budget, but four lines of the plan do not: the sine
(19.1 minutes against 15), the stage at slow_cold (18.2 minutes against
16; the other corners took 12.9 to 13.3), the settling bench (4.8 and 3.6 minutes
against 2) and the flow (10.9 against 10). signoff/pending lists them as
bench_times. The machine's own speed moves these figures by about 12%.
A second clean-clone run at 38ce419, whose changes after 617834e touch
only the docs, signoff/pending and a comment in the comparator deck, gave
the same figures in 1833 s (30.6 minutes) with 170.5 minutes of user and
1.4 of system CPU. Its specification runs took 1211 s and its faults
596 s, with the sine at 981 s, the stage at 696, 949, 671 and 681 s, the
comparator at 47 s a sample (59 at most), the calibration at 148 to 172 s,
the settling bench at 272 and 202 s and the flow at 428 s (10.4 CPU
minutes).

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
| lovresidue/ | bench drivers and the measurement code (gain, DAC weight, compression, nonlinearity, rebuild error, SNDR, settling, offsets, terminal voltages, model parameters, code density) |
| rtl/ | the calibration logic, lovresidue_cal and its submodules |
| model/ | the real-number stage model and the testbenches that run it with the logic |
| flow/ | the OpenROAD flow set-up of the logic and its script, run.sh |
| tests/ | unit tests of the measurement code, the logic's testbenches (tests/logic), the logic bench's model parameters (tests/cases) and the planted faults (tests/faults) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| studies/ | configurations for the runs outside CI (lengths, crossed corners, mismatch, long model records) |
| doc/ | datasheet, design review, design failures, attempts on unmet rows |
