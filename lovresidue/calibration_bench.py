# ------------------------------------------------------------------
# calibration_bench.py     stage model and calibration logic in Verilator
# ------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, model
from .benchgen import ROOT
from .logic_reset import design_sources
from .measure import MeasureError

CONVERSIONS = 34_000_000
CHECKPOINT = 2 ** 21
RECORD = 2 ** 16
SINE_BIN = 31129
START_ERRORS = (0.15, -0.15)
LATENCY = 3

# -1 dBFS for the start cases, and the DAC level 6/7 plus 0.3%, where the
# sine's peak dwells at a comparison point
AMPLITUDE = 0.8912509381337456
LEVEL_CASES = {"level_086": 0.8600}

# the frozen run needs only its last record after reset
FROZEN_CONVERSIONS = 2 * RECORD

ALPHA_FRACTION = 22
SOURCES = ["model/stage_model.sv", "model/calibration_tb.sv", "model/calibration_main.cpp"]


def alpha_code(value):
    """A coefficient as the logic's signed Q2.22 word."""
    code = int(round(value * 2 ** ALPHA_FRACTION))
    if not -2 ** 23 <= code < 2 ** 23:
        raise MeasureError(f"{value} does not fit the 24-bit coefficient")
    return code & 0xFFFFFF


def block_starts(total, checkpoint=CHECKPOINT, record=RECORD):
    """First conversion of each recorded block: every checkpoint clear of the last block, then the last block."""
    starts = list(range(checkpoint, total - 2 * record + 1, checkpoint))
    return starts + [total - record]


# ------------------------------------------------------------------
# build and runs
# ------------------------------------------------------------------

def build(folder, record_log2=16, signal_bin=SINE_BIN):
    """Verilate the model, the logic and the testbench in folder, with the parameters written there."""
    folder = Path(folder)
    command = ["verilator", "--cc", "--exe", "--build", "-j", "1", "-MAKEFLAGS", "OPT_FAST=-O2",
               "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "calibration_tb", f"-GLATENCY={LATENCY}", f"-GRECORD_LOG2={record_log2}",
               f"-GSINE_BIN={signal_bin}", f"-I{folder}",
               "--Mdir", str(folder / "obj"), "-o", "calibration",
               *[str(ROOT / source) for source in SOURCES], *[str(source) for source in design_sources()]]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "verilator.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    binary = folder / "obj" / "calibration"
    if done.returncode != 0 or not binary.is_file():
        raise SystemExit(f"the Verilator build failed; see {folder / 'verilator.log'}")
    return binary


def run_binary(binary, folder, conversions, alpha1, freeze, checkpoint=CHECKPOINT, ramp=False, amplitude=AMPLITUDE):
    """One run of the Verilator binary in folder; a failed run stops the bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    arguments = [str(binary), f"+conversions={conversions}", f"+checkpoint={checkpoint}",
                 f"+alpha1_init={alpha_code(alpha1)}", f"+freeze={int(freeze)}", f"+ramp={int(ramp)}",
                 f"+amplitude={amplitude:.17g}"]
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(" ".join(arguments) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise SystemExit(f"the calibration run failed (exit {done.returncode}); see {folder / 'run.log'}")
    return folder


def simulate(binary, folder, conversions, alpha1, freeze, amplitude=AMPLITUDE):
    folder = run_binary(binary, folder, conversions, alpha1, freeze, amplitude=amplitude)
    return read_run(folder, conversions)


def read_run(folder, conversions):
    """SNDR of each recorded block, with its first conversion, and the coefficients' trace."""
    folder = Path(folder)
    starts = block_starts(conversions)
    sndrs = block_sndrs(folder / "blocks.txt", len(starts))
    trace = read_trace(folder / "trace.txt")
    return starts, sndrs, trace


def read_oracle(folder, conversions):
    """SNDR of the oracle's output in each recorded block of a run."""
    return block_sndrs(Path(folder) / "oracle.txt", len(block_starts(conversions)))


def block_sndrs(path, count):
    codes = read_codes(path, count * RECORD)
    return [measure.coherent_sndr_db(block, SINE_BIN) for block in codes.reshape(count, RECORD)]


def read_codes(path, count):
    if not Path(path).is_file():
        raise MeasureError(f"there is no record {path}")
    try:
        codes = np.loadtxt(path, dtype=np.int64, ndmin=1)
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not one integer") from None
    if codes.size != count:
        raise MeasureError(f"{path} holds {codes.size} codes, not {count}")
    if np.any(codes < -2048) or np.any(codes > 2047):
        raise MeasureError(f"{path} holds a code outside 12 bits")
    return codes


def read_trace(path):
    """Rows of conversion, alpha1 and alpha3 (as reals) and locked."""
    if not Path(path).is_file():
        raise MeasureError(f"there is no trace {path}")
    try:
        rows = np.loadtxt(path, dtype=np.int64, ndmin=2)
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not four integers") from None
    if rows.shape[1] != 4 or rows.shape[0] < 1:
        raise MeasureError(f"{path} does not hold rows of four integers")
    return np.column_stack([rows[:, 0], rows[:, 1] / 2 ** ALPHA_FRACTION, rows[:, 2] / 2 ** ALPHA_FRACTION, rows[:, 3]])


# ------------------------------------------------------------------
# bench
# ------------------------------------------------------------------

def worse_start(sndrs):
    """Name and SNDR of the start that calibrated to the lower SNDR."""
    return measure.worst_case(sndrs, lowest=True)


def build_model(folder, parameters):
    """The Verilator binary of the model with these parameters, built in folder/verilator."""
    build_folder = folder / "verilator"
    build_folder.mkdir(parents=True, exist_ok=True)
    model.write_parameters(parameters, build_folder)
    return build(build_folder)


def print_block_figures(parameters, found):
    print(f"model_gain = {parameters.gain:.6g}")
    print(f"model_noise_uvrms = {found['noise']:.6g}")
    for k, offset in enumerate(found["subadc"], 1):
        print(f"model_offset{k}_mv = {offset:.6g}")


def sample_offsets_run(folder, parameters, found):
    """Both starts on the sample's own thresholds, without the offset pattern."""
    binary = build_model(folder, parameters)

    ideal = 1 / parameters.gain
    sndrs, traces = {}, {}
    for error in START_ERRORS:
        name = f"start_{'up' if error > 0 else 'down'}"
        _, blocks, traces[name] = simulate(binary, folder / name, CONVERSIONS, (1 + error) * ideal, False)
        sndrs[name] = blocks[-1]

    print_block_figures(parameters, found)
    for name, sndr in sndrs.items():
        print(f"{name}_sndr_db = {sndr:.6g}")
        print(f"{name}_locked = {traces[name][-1, 3]:.0f}")
    print(f"sndr_db = {worse_start(sndrs)[1]:.6g}")
    return 0


def parse_options(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lovresidue.calibration_bench")
    parser.add_argument("--sample-offsets", action="store_true",
                        help="the sample's own comparator offsets, no offset pattern, the two starts only")
    return parser.parse_args(argv)


def main(argv):
    options = parse_options(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    parameters, found = model.block_runs(folder / "blocks", header, netlist)
    if options.sample_offsets:
        return sample_offsets_run(folder, parameters, found)

    binary = build_model(folder, parameters.with_offset_pattern())

    ideal = 1 / parameters.gain
    runs = {f"start_{'up' if error > 0 else 'down'}": (CONVERSIONS, (1 + error) * ideal, False) for error in START_ERRORS}
    runs.update({name: (CONVERSIONS, (1 + START_ERRORS[0]) * ideal, False, amplitude)
                 for name, amplitude in LEVEL_CASES.items()})
    runs["frozen"] = (FROZEN_CONVERSIONS, ideal, True)
    results = {name: simulate(binary, folder / name, *settings) for name, settings in runs.items()}
    oracles = {name: read_oracle(folder / name, CONVERSIONS) for name in ("start_up", "start_down", *LEVEL_CASES)}

    print_block_figures(parameters, found)

    # Blocks start every 2^21 conversions, so the conversions taken to come
    # within 1 dB of the oracle are known to that resolution.
    shortfalls = {}
    for name, oracle in oracles.items():
        starts, sndrs, trace = results[name]
        shortfalls[name] = oracle[-1] - sndrs[-1]
        if name not in LEVEL_CASES:
            print(f"sndr_db = {sndrs[-1]:.6g}")
        print(f"{name}_sndr_db = {sndrs[-1]:.6g}")
        print(f"{name}_settled_conversions = {measure.settled_at(starts, sndrs):.6g}")
        print(f"{name}_alpha1 = {trace[-1, 1]:.8g}")
        print(f"{name}_alpha3 = {trace[-1, 2]:.8g}")
        print(f"{name}_locked = {trace[-1, 3]:.0f}")
        print(f"{name}_oracle_sndr_db = {oracle[-1]:.6g}")
        print(f"{name}_shortfall_db = {shortfalls[name]:.6g}")
        print(f"{name}_oracle_conversions = {measure.within_oracle_at(starts, sndrs, oracle):.6g}")
    print(f"sndr_uncal_db = {results['frozen'][1][-1]:.6g}")
    print(f"shortfall_db = {measure.worst_case(shortfalls)[1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
