# ------------------------------------------------------------------
# ngspice.py     batch ngspice runs inside a run folder
# ------------------------------------------------------------------

import subprocess
from pathlib import Path

from .waveform import read_table


def simulate_deck(deck, folder, name):
    """Run NAME.sp in folder and read the NAME.txt table that it writes."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    failed = [line for line in log.split("\n")
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode != 0 or failed:
        raise SystemExit(f"ngspice failed (exit {done.returncode}): {failed[:2]}; see {path.parent / (name + '.log')}")
    return read_table(Path(folder) / f"{name}.txt")
