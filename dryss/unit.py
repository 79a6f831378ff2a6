"""Run one block's unit bench at a corner: python3 -m dryss.unit CELL CORNER."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import corners

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(-?[\d.]+(?:e[-+]?\d+)?)\b", re.I)
from .spice import FAILURE


def run(cell, corner_name):
    deck = Path("benches/unit", f"{cell}.sp")
    if not deck.exists():
        raise corners.CornerError(f"no unit bench {deck}")
    folder = Path("build/unit", cell, corner_name)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "corner.spice").write_text(corners.header(corner_name))
    present = [name for name in corners.CELLS if Path("build/netlist", f"{name}.spice").exists()]
    # The drawn cells run as their extraction, as in every other bench.
    (folder / "cells.spice").write_text(corners.netlist(cells=present, extracted=Path(".")))
    (folder / ".spiceinit").write_text(corners.SPICEINIT)
    shutil.copy(deck, folder / "deck.sp")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder.resolve())})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    for line in log.splitlines():
        if FIGURE.match(line):
            print(line.strip())
    if done.returncode or failures:
        print(f"unit bench {cell} at {corner_name} failed: {failures[0] if failures else f'exit {done.returncode}'}; see {folder}/run.log",
              file=sys.stderr)
        return 1
    return 0


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m dryss.unit CELL CORNER", file=sys.stderr)
        return 2
    try:
        return run(*arguments)
    except corners.CornerError as error:
        print(error, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
