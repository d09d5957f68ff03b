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
and III) will remove the amplifier's gain and cubic error; it is not built
yet.

```
  inp/inn --+--> [sampler] ==7+7 bottom plates==> [cdac] --top plates--> [resamp] --> outp/outn
            |                                       ^  vrefp vrefn  vcma <--'          (next stage)
            +--> [subadc: ladder, 6 x comparator] --d1..d6-->'
  clk ---------> [clockgen: phases, flip-flops] --> t1..t6 out, pn in
```

## 1 Results

The table lists the whole stage's figures on transistors, from the schematic
netlists with junction areas and estimated wire loads (no layout yet). Every
figure comes from one run of `signoff run signoff/lovresidue.toml` in a
clean clone (`.ci/run`). Rows not yet met, and parts not yet built, are
listed in signoff/pending. The comparator offset is
mean +/- 3 sigma over 30 fixed-seed mismatch samples at typical; the noise
is an estimate from .noise, because ngspice has no periodic noise analysis.

| Row | Figure | Limit | typ | slow_cold | slow_hot | fast_hot |
| --- | --- | --- | --- | --- | --- | --- |
| function_typical | sine.sndr_db (dB) | >= 64 | 85.95 | | | |
| function_corners | stage.rebuild_error_lsb (LSB) | <= 4 | 0.45 | 1.00 | 0.66 | 1.15 |
| gain_error | stage.gain_error_pct (%) | +/-10 | -1.13 | -1.97 | -6.78 | -2.83 |
| nonlinearity | stage.nonlinearity_pct (%) | <= 2 | 0.48 | 0.62 | 0.51 | 0.47 |
| residue_range | stage.residue_peak | <= 1 | 0.57 | 0.57 | 0.54 | 0.56 |
| power | stage.power_mw (mW) | <= 4.4 | 2.70 | | | |
| settling | settling.error_mv (mV, worse order) | <= 0.5 | | 0.22 | 0.07 | |
| noise | noise.input_uvrms (uV, estimate) | <= 130 | 102 | 84 | 106 | 120 |
| noise_stretch | noise.input_uvrms (uV, estimate) | <= 100 (stretch) | 102 | 84 | 106 | 120 |
| comparator_offset | comparator.offset_mv (mV) | +/-40 | -31.0 to +17.9 (mean -6.6, sigma 8.1) | | | |
| startup | startup.current_ratio | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | 1.000 |

The model rows (model_agreement, sndr_calibrated) and the logic rows wait
for the real-number model and the calibration logic, which are not built
yet. The noise stretch row is missed at every corner but slow_cold. Both
planted faults (ladder taps 1 and 3 exchanged, bias without its start-up
device) are caught by the sign-off's faults check.

The transfer of the typical stage ramp is shown below (held residue against
residue, schematic).

![stage transfer](doc/figures/stage_transfer.png)

## 2 Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). Only a last line of `SIGNOFF PASS` is signed off. While
rows or parts stand in signoff/pending the verdict is `SIGNOFF OPEN`.

## 3 Set-up and use

Two commands do all the set-up on a fresh machine with ngspice, the IHP
SG13G2 PDK (`PDK_ROOT`) and `signoff` installed:

| Command | What it does |
| --- | --- |
| `make` | runs the stage's main job, the whole-stage sine bench at typical, and prints its figures |
| `make test` | runs what CI runs: the unit tests of the measurement code, then `signoff run` on each configuration in signoff/, then prints signoff/pending |

`make bench BENCH=settling CORNER=slow_hot` runs one bench at one corner, and
`make plots` redraws the transfer plot from the typical stage run.

## 4 Simulation time

A whole-stage run of 4 conversions at typical, timed before the bench
lengths were set, took 103 s of CPU time with a 20 ps maximum time step and
56 s with a 200 ps maximum step, at equal held residues within 0.25 mV
(scratch runs of the stage ramp deck). Every whole-stage bench uses the
200 ps maximum step. At that rate a 48-conversion stage ramp took 10.5 to
11 minutes per corner and the 66-conversion sine bench 15 minutes at typical
(`signoff sim` runs). The second cut of the comparator, with wider switches,
made every conversion dearer, and a 48-conversion ramp then took 19 minutes
of CPU time at slow_cold on a loaded machine, so the stage ramp was cut to
40 conversions to keep the longest single run under 20 minutes.

A whole `.ci/run` in a clean clone on this 8-core machine took 3159 s (53 minutes): the spec check 2184 s and the two planted faults most of the rest.

## 5 Files

| Path | Contents |
| --- | --- |
| spice/ | the leaf cells (sampler, comparator, ladder, cdac, resamp, clockgen) and the parents subadc and stage |
| benches/ | the ngspice decks and the next-stage load; sine.sp, settling.sp and comparator.sp are generated by `python3 -m lovresidue.benchgen` |
| lovresidue/ | bench drivers and the measurement code (gain, nonlinearity, rebuild error, SNDR, settling, offsets) |
| tests/ | unit tests of the measurement code, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures |
