"""Write and run ngspice decks for the benches, one process and one thread each."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import corners

FAILURE = re.compile(r"^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small|doAnalyses: .*failed|"
                     r"no such vector|Unable to open", re.I)


PROGRESS = "progress:"


class SimulationError(RuntimeError):
    pass


def run(folder, name, body):
    """Run deck NAME.sp in folder and return its log. Any ngspice error raises SimulationError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(corners.SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{body}\n.end\n")
    # Output is read as it comes, so that a deck's progress lines reach the console while it runs. ngspice buffers its
    # output into a pipe in blocks, so stdbuf makes it line-buffered.
    with subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, env=os.environ | {"SPICE_USERINIT_DIR": str(folder.resolve())}) as process:
        lines = []
        for line in process.stdout:
            lines.append(line)
            if line.startswith(PROGRESS):
                print(f"  {name}: {line[len(PROGRESS):].strip()}", file=sys.stderr, flush=True)
    log = "".join(lines)
    (folder / f"{name}.log").write_text(log)
    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if process.returncode or failures:
        reason = failures[0] if failures else f"exit code {process.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {reason}")
    return log


def run_in_parts(stop, parts):
    """Control lines that run the deck's transient in parts, echoing the simulated time after each."""
    lines = []
    for part in range(1, parts):
        lines += [f"stop when time > {stop * part / parts:.6e}", "run" if part == 1 else "resume",
                  f'echo "{PROGRESS} {stop * part / parts * 1e9:.0f} of {stop * 1e9:.0f} ns simulated"', "delete all"]
    return lines + ["resume" if parts > 1 else "run"]


def maxstep(frequency_hz, steps_per_cycle=50):
    return 1.0 / (steps_per_cycle * frequency_hz)


def analysis_seconds(log):
    """ngspice's own count of the time spent in analyses."""
    found = re.findall(r"Total analysis time \(seconds\) = ([\d.]+)", log)
    return sum(map(float, found))
