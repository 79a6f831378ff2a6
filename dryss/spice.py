"""Write and run ngspice decks for the benches, one process and one thread each."""

import os
import re
import subprocess
from pathlib import Path

from . import corners

FAILURE = re.compile(r"^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small|doAnalyses: .*failed|"
                     r"no such vector|Unable to open", re.I)


class SimulationError(RuntimeError):
    pass


def run(folder, name, body):
    """Run deck NAME.sp in folder and return its log. Any ngspice error raises SimulationError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(corners.SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder.resolve())})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode or failures:
        reason = failures[0] if failures else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {reason}")
    return log


def maxstep(frequency_hz, steps_per_cycle=50):
    return 1.0 / (steps_per_cycle * frequency_hz)


def analysis_seconds(log):
    """ngspice's own count of the time spent in analyses."""
    found = re.findall(r"Total analysis time \(seconds\) = ([\d.]+)", log)
    return sum(map(float, found))
