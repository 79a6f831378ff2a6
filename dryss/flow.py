import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .sources import labels

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
REPORTS = Path("reports") / "sky130hd" / "dryss_logic" / "base"
LOGS = Path("logs") / "sky130hd" / "dryss_logic" / "base"
FIGURES = ["route_violations", "antenna_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
           "setup_slack_fast_ns", "hold_slack_fast_ns", "area_um2", "cells", "flip_flops", "power_mw"]
# Lines of the flow that show its progress: each stage as it starts, its time, and each timing session.
PROGRESS = re.compile(r"^(Running \S+, stage |Elapsed time: |timing: |timing at )")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    """A tool that failed, or a report that is missing or that the bench cannot read."""


def work_dir():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# RUN
def run(folder):
    """flow/run.sh into the folder, its output to flow.log and its progress to stderr."""
    if not SCRIPT.exists():
        raise FlowError(f"missing {SCRIPT}")
    log = folder / "flow.log"
    with open(log, "w") as record:
        process = subprocess.Popen(["bash", str(SCRIPT), str(folder)], cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            record.write(line)
            if PROGRESS.match(line):
                print(f"flow: {line.rstrip()}", file=sys.stderr, flush=True)
        code = process.wait()
    if code != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        print("\n".join(f"flow: {line}" for line in tail), file=sys.stderr)
        raise FlowError(f"{SCRIPT} exited with {code}, see {log}")
    return log


# REPORTS
def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def one(text, pattern, path, what):
    """The single match of pattern in a report, as floats; none or several is an error naming the file."""
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{path}: expected one line with {what}, found {len(found)}")
    groups = found[0] if isinstance(found[0], tuple) else (found[0],)
    try:
        return [float(group) for group in groups]
    except ValueError as error:
        raise FlowError(f"{path}: unreadable {what}: {found[0]}") from error


def route_violations(path, log):
    """Violations in the detailed router's report, where each begins with 'violation type:'. The report of a clean
    route is empty, so the count must also agree with the router's last count in its log."""
    text = read(path)
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not re.match(r"^\s+(srcs|comment|bbox)\s*[:=]", line):
            raise FlowError(f"{path}: unparsed line: {line.strip()}")
    counted = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", read(log), flags=re.MULTILINE)
    if not counted:
        raise FlowError(f"{log}: no violation count of the detailed router")
    if int(counted[-1]) != count:
        raise FlowError(f"{path} holds {count} violations, but {log} ends with {counted[-1]}")
    return count


def session_errors(text, path):
    """A timing session that printed an error or a warning is void, whatever it printed after. A warning there is an
    SDC name that matches nothing, or an endpoint or port that check_setup finds unconstrained."""
    for line in text.splitlines():
        if re.match(r"^\s*(\[ERROR|\[WARNING|Error\b|ERROR\b|Warning\b)", line):
            raise FlowError(f"{path}: {line.strip()}")


def slacks(path):
    """Worst setup and hold slack (ns) of one timing session's log."""
    text = read(path)
    session_errors(text, path)
    setup = one(text, r"^worst slack max (\S+)\s*$", path, "worst slack max")[0]
    hold = one(text, r"^worst slack min (\S+)\s*$", path, "worst slack min")[0]
    # OpenSTA gives an infinite slack where no path is timed.
    if not (math.isfinite(setup) and math.isfinite(hold)):
        raise FlowError(f"{path}: no timed path, worst slack {setup:g} and {hold:g}")
    return setup, hold


def antenna_violations(path):
    """Nets that break the antenna rule, from check_antennas in the typical session's log."""
    text = read(path)
    session_errors(text, path)
    nets = one(text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", path, "the antenna net count")[0]
    return int(nets)


def area_um2(path):
    text = read(path)
    return one(text, rf"^Design area ({NUMBER}) um\^2 {NUMBER}% utilization\.\s*$", path, "the design area")[0]


def cell_usage(path):
    """Logic cells and flip-flops from report_cell_usage. Taps, fills, decaps and antenna diodes are not logic."""
    text = read(path)
    total = one(text, rf"^\s*Total\s+(\d+)\s+{NUMBER}\s*$", path, "the total cell count")[0]
    sequential = one(text, rf"^\s*Sequential cell\s+(\d+)\s+{NUMBER}\s*$", path, "the sequential cell count")[0]
    physical = 0
    for name in ("Tap cell", "Fill cell", "Decap cell", "Antenna cell", "Endcap cell", "Welltie cell"):
        found = re.findall(rf"^\s*{name}\s+(\d+)\s+{NUMBER}\s*$", text, flags=re.MULTILINE)
        if len(found) > 1:
            raise FlowError(f"{path}: expected at most one line with the {name.lower()} count, found {len(found)}")
        physical += int(found[0]) if found else 0
    return int(total) - physical, int(sequential)


def power_mw(path):
    """Total power from report_power, in mW."""
    text = read(path)
    watts = one(text, rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+100\.0%\s*$", path,
                "the total power")[0]
    return watts * 1e3


def figures(folder):
    """The ten figures from the reports of a finished run in the folder."""
    folder = Path(folder)
    timing = folder / "timing"
    setup_slow, hold_slow = slacks(timing / "slow.log")
    setup_fast, hold_fast = slacks(timing / "fast.log")
    typical = timing / "typical.log"
    session_errors(read(typical), typical)
    cells, flip_flops = cell_usage(typical)
    return {
        "route_violations": route_violations(folder / REPORTS / "5_route_drc.rpt", folder / LOGS / "5_2_route.log"),
        "antenna_violations": antenna_violations(typical),
        "setup_slack_slow_ns": setup_slow,
        "hold_slack_slow_ns": hold_slow,
        "setup_slack_fast_ns": setup_fast,
        "hold_slack_fast_ns": hold_fast,
        "area_um2": area_um2(typical),
        "cells": cells,
        "flip_flops": flip_flops,
        "power_mw": power_mw(typical),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m dryss.flow")
    parser.parse_args(arguments)
    folder = work_dir()
    try:
        run(folder)
        found = figures(folder)
    except (FlowError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        value = found[name]
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    print("\n".join(labels("flow", FIGURES)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
