# ------------------------------------------------------------------
# model.py     stage model parameters from block runs
# ------------------------------------------------------------------

import dataclasses
import re
import subprocess
from pathlib import Path

import numpy as np
from numpy.polynomial import Polynomial

from . import comparator_bench, comparator_post, measure, transfer_bench
from .benchgen import FULL_SCALE_VOLTS, ROOT
from .measure import MeasureError
from .ngspice import printed_value, run_deck, simulate_deck, with_netlist

# The transfer run is noiseless, so 10 conversions of the transfer
# bench's plan fit the cubic.
TRANSFER_CONVERSIONS = 10

# The model's thresholds need no finer search than 4 mV, a tenth of the
# 40 mV offsets that the pattern adds, and 4 mV takes two decisions fewer
# a comparator than the comparator bench's 1 mV. Its grid is symmetric
# about each threshold, as 8 mV's would not be.
THRESHOLD_STEP_MV = 4

# comparator offsets at the specification's 40 mV limit, alternating in
# sign so that every code boundary moves
OFFSET_PATTERN_MV = (40, -40, 40, -40, 40, -40)

PARAMETERS_FILE = "stage_params.svh"


@dataclasses.dataclass
class StageParameters:
    thresholds: tuple
    dac_weight: float
    coefficients: tuple
    sigma: float

    @property
    def gain(self):
        """Small-signal stage gain on the DAC's scale, b1 g, against which alpha1 is set."""
        return self.coefficients[1] * self.dac_weight

    def with_offset_pattern(self):
        shifted = tuple(t + offset * 1e-3 / FULL_SCALE_VOLTS for t, offset in zip(self.thresholds, OFFSET_PATTERN_MV))
        return dataclasses.replace(self, thresholds=shifted)


# ------------------------------------------------------------------
# parameters from block figures
# ------------------------------------------------------------------

def model_transfer(sampled_input, coarse, sampled, level, output):
    """DAC weight g and b0..b3 of y = sum b_k (x - g D)^k from the transfer run.

    The run gives the bottom-plate residue r_t = sampled - level. The plates
    take s x + c1 of the input and g' D + c2 of the DAC, so
    r_t = s (x - g D) + c with g = g' / s, and the model's cubic is the
    transfer cubic composed with that line.
    """
    sampled_input, coarse, sampled, level, output = measure._vectors(
        sampled_input, coarse, sampled, level, output, least=8)
    if np.ptp(sampled_input) == 0 or np.ptp(coarse) == 0:
        raise MeasureError("the input or the DAC level never moves")
    input_scale, input_offset = np.polyfit(sampled_input, sampled, 1)
    dac_scale, dac_offset = np.polyfit(coarse, level, 1)
    if input_scale <= 0 or dac_scale <= 0:
        raise MeasureError("the plates do not follow the input or the DAC code")
    cubic = Polynomial(np.polyfit(sampled - level, output, 3)[::-1])
    composed = cubic(Polynomial([input_offset - dac_offset, input_scale]))
    coefficients = np.zeros(4)
    coefficients[:composed.coef.size] = composed.coef
    return float(dac_scale / input_scale), tuple(float(b) for b in coefficients)


def thresholds(offsets_mv):
    """Comparator thresholds (2k-7)/7 moved by their measured offsets, normalized."""
    if len(offsets_mv) != 6:
        raise MeasureError(f"six comparator offsets are needed, not {len(offsets_mv)}")
    return tuple((2 * k - 7) / 7 + offset * 1e-3 / FULL_SCALE_VOLTS for k, offset in enumerate(offsets_mv, 1))


def noise_sigma(input_uvrms):
    if not np.isfinite(input_uvrms) or input_uvrms <= 0:
        raise MeasureError(f"an input-referred noise of {input_uvrms} uV is not a noise")
    return input_uvrms * 1e-6 / FULL_SCALE_VOLTS


# ------------------------------------------------------------------
# block runs
# ------------------------------------------------------------------

def transfer_run(folder, header, netlist):
    steps = transfer_bench.plan(TRANSFER_CONVERSIONS)
    table = simulate_deck(transfer_bench.deck(header, netlist, steps), folder, "transfer")
    count = len(steps)
    sampled, level = transfer_bench.plate_levels(table, count)
    _, output = transfer_bench.samples(table, count)
    sampled_input = np.array([x for _, _, x in steps])
    coarse = np.array([transfer_bench.dac_level(ones, pn) for ones, pn, _ in steps])
    return model_transfer(sampled_input, coarse, sampled, level, output)


def threshold_run(folder, header, netlist):
    deck = comparator_bench.comparator_deck(THRESHOLD_STEP_MV)
    run_deck(with_netlist(deck, header, netlist), folder, "subadc")
    rows = comparator_post.read_record(Path(folder) / comparator_bench.RECORD)
    return comparator_post.offsets_mv(rows, THRESHOLD_STEP_MV)


def noise_run(folder, header, netlist):
    deck = with_netlist((ROOT / "benches" / "noise.sp").read_text(), header, netlist)
    return printed_value(run_deck(deck, folder, "noise"), "input_uvrms")


def block_runs(folder, header, netlist, with_thresholds=True):
    """The model's parameters from its block runs, one after another, each in its own subfolder.

    The runs go in turn, because the command runs eight benches at once and
    more processes than cores slowed every run in CI.
    """
    folder = Path(folder)
    runs = {"transfer": transfer_run, "noise": noise_run}
    if with_thresholds:
        runs["subadc"] = threshold_run
    found = {name: run(folder / name, header, netlist) for name, run in runs.items()}
    dac_weight, coefficients = found["transfer"]
    offsets = found["subadc"] if with_thresholds else (0.0,) * 6
    return StageParameters(thresholds(offsets), dac_weight, coefficients, noise_sigma(found["noise"])), found


# ------------------------------------------------------------------
# model sources
# ------------------------------------------------------------------

def parameter_lines(parameters):
    names = [f"THRESHOLD{k}" for k in range(1, 7)] + ["DAC_WEIGHT", "B0", "B1", "B2", "B3", "SIGMA"]
    values = list(parameters.thresholds) + [parameters.dac_weight, *parameters.coefficients, parameters.sigma]
    width = max(len(name) for name in names)
    return [f"localparam real {name:<{width}} = {value:.12e};" for name, value in zip(names, values)]


def read_parameters(path):
    """The real parameters of a parameter file, as the model's testbenches include it, by name."""
    if not Path(path).is_file():
        raise MeasureError(f"there is no parameter file {path}")
    found = dict(re.findall(r"localparam real (\w+)\s*=\s*(\S+);", Path(path).read_text()))
    names = [f"THRESHOLD{k}" for k in range(1, 7)] + ["DAC_WEIGHT", "B0", "B1", "B2", "B3", "SIGMA"]
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path} gives no {', '.join(missing)}")
    try:
        return {name: float(found[name]) for name in names}
    except ValueError:
        raise MeasureError(f"{path} holds a parameter that is not a number") from None


def write_parameters(parameters, folder):
    path = Path(folder) / PARAMETERS_FILE
    path.write_text("// ------------------------------------------------------------------\n"
                    f"// {PARAMETERS_FILE}     stage model parameters\n"
                    "// ------------------------------------------------------------------\n"
                    "// Generated by lovresidue.model from this folder's block runs.\n\n"
                    + "\n".join(parameter_lines(parameters)) + "\n")
    return path


def run_icarus(folder, top, sources, name):
    """Compile and run an Icarus testbench in folder; a failed step stops the bench."""
    folder = Path(folder)
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", top, "-o", f"{name}.vvp",
                               *[str(source) for source in sources]],
                              cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise SystemExit(f"iverilog failed; see {folder / (name + '.compile.log')}")
    done = subprocess.run(["vvp", "-n", f"{name}.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise SystemExit(f"vvp failed (exit {done.returncode}); see {folder / (name + '.log')}")
    return done.stdout


def residue_codes(folder, parameters, sampled, therm, pn):
    """Backend codes of the model's DAC, amplifier and backend for given inputs, codes and PN bits."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_parameters(parameters, folder)
    therm = np.asarray(therm, dtype=int)
    lines = [f"{x:.12e} {int(sum(bit << k for k, bit in enumerate(bits)))} {int(p)}"
             for x, bits, p in zip(sampled, therm, pn)]
    (folder / "conversions.txt").write_text("\n".join(lines) + "\n")
    run_icarus(folder, "residue_tb", [ROOT / "model" / "stage_model.sv", ROOT / "model" / "residue_tb.sv"], "residue")
    codes = [line.split() for line in (folder / "model.txt").read_text().split("\n") if line.strip()]
    if len(codes) != len(lines) or any(len(code) != 1 for code in codes):
        raise MeasureError(f"the model gave {len(codes)} codes for {len(lines)} conversions")
    return np.array([int(code[0]) for code in codes])
