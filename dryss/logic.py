import argparse
import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .sources import labels

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic"
SOURCES = ["dryss_sync.sv", "dryss_div_counter.sv", "dryss_trim.sv", "dryss_logic.sv"]
PARAMETERS_DIR = ROOT / "tests" / "cases"
TIMESCALE = ("1ns", "1ps")

# Each suite is one Icarus run: (name, top level, cocotb module).
SUITES = [
    ("reset", "dryss_logic", "reset_cases"),
    ("trim_rule", "dryss_trim", "trim_cases"),
    ("cases", "dryss_logic", "logic_cases"),
]


class LogicRunError(RuntimeError):
    """A build or simulation that could not run, as opposed to a case that failed."""


class NoLock(RuntimeError):
    """A cold start that ran and did not lock."""


def work_dir():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise LogicRunError(f"cocotb is not installed: {error}") from error
    return get_runner("icarus")


def _environment(extra=None):
    # The runner hands its own sys.path to the simulator as PYTHONPATH, so the bench goes there.
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    environment = {"DRYSS_PARAMETERS_DIR": str(PARAMETERS_DIR)}
    environment.update(extra or {})
    return environment


def build(top, folder):
    missing = [path for path in [RTL / name for name in SOURCES] + [RTL / "trim_table.svh"] if not path.exists()]
    if missing:
        raise LogicRunError(f"missing {', '.join(str(path.relative_to(ROOT)) for path in missing)}")
    runner = _runner()
    log = folder / f"build_{top}.log"
    try:
        runner.build(sources=[RTL / name for name in SOURCES], includes=[RTL], hdl_toplevel=top,
                     build_dir=folder / f"sim_{top}", timescale=TIMESCALE, always=True, log_file=log)
    except (SystemExit, Exception) as error:
        raise LogicRunError(f"Icarus build of {top} failed ({error}), see {log}") from error
    return runner


def simulate(runner, top, module, folder, name, extra=None, testcase=None):
    """One Icarus run; returns [(case, passed, reason)] from its results file."""
    results = folder / f"{name}.results.xml"
    log = folder / f"{name}.log"
    if results.exists():
        results.unlink()
    try:
        runner.test(test_module=module, hdl_toplevel=top, build_dir=folder / f"sim_{top}",
                    test_dir=folder, results_xml=str(results), extra_env=_environment(extra),
                    testcase=testcase, log_file=log, seed=1)
    except SystemExit as error:
        raise LogicRunError(f"Icarus run {name} ended with {error.code}, see {log}") from error
    except Exception as error:
        raise LogicRunError(f"Icarus run {name} could not run: {error}, see {log}") from error
    return read_results(results, log)


def read_results(results, log):
    if not results.exists():
        raise LogicRunError(f"no results file {results}, see {log}")
    try:
        root = ElementTree.parse(results).getroot()
    except ElementTree.ParseError as error:
        raise LogicRunError(f"unreadable results file {results}: {error}") from error
    rows = []
    for testcase in root.iter("testcase"):
        problem = testcase.find("failure")
        if problem is None:
            problem = testcase.find("error")
        if testcase.find("skipped") is not None:
            rows.append((testcase.get("name"), False, "skipped"))
        elif problem is None:
            rows.append((testcase.get("name"), True, ""))
        else:
            reason = (problem.get("message") or problem.text or "failed").strip().splitlines()[0]
            rows.append((testcase.get("name"), False, reason))
    if not rows:
        raise LogicRunError(f"no cases in {results}, see {log}")
    return rows


def lock_times(log):
    """Lock time, band and codes that each cold-start case printed, by case name."""
    pattern = re.compile(r"^cold start (\w+) N = (\d+): (.*)$")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = pattern.match(line.strip())
        if match:
            found[f"cold_start_{match.group(1)}_n{match.group(2)}"] = match.group(3)
    return found


def run_all():
    """Every suite; rows of (case, passed, reason), cold-start figures by case, and the suites that could not run."""
    folder = work_dir()
    rows, notes, broken = [], {}, []
    for name, top, module in SUITES:
        try:
            runner = build(top, folder)
            rows += simulate(runner, top, module, folder, name)
        except LogicRunError as error:
            broken.append((name, str(error)))
            continue
        if name == "cases":
            notes = lock_times(folder / f"{name}.log")
    return rows, notes, broken


def cold_start(parameters_path, n_value):
    """Cold start of the logic around the plant at one parameter set and N; the lock time in us."""
    if n_value not in range(12, 25):
        raise ValueError(f"N = {n_value} is outside 12 to 24")
    parameters_path = Path(parameters_path).resolve()
    if not parameters_path.exists():
        raise LogicRunError(f"no parameters at {parameters_path}")
    folder = work_dir() / f"cold_start_{parameters_path.stem}_n{n_value}"
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "lock.json"
    if result.exists():
        result.unlink()
    runner = build("dryss_logic", folder)
    rows = simulate(runner, "dryss_logic", "cold_start", folder, "cold_start",
                    extra={"DRYSS_COLD_START_PARAMETERS": str(parameters_path),
                           "DRYSS_COLD_START_N": str(n_value), "DRYSS_COLD_START_RESULT": str(result)})
    failed = [reason for _, passed, reason in rows if not passed]
    if failed or not result.exists():
        raise NoLock(f"no lock from {parameters_path} at N = {n_value}: {'; '.join(failed)}")
    return json.loads(result.read_text())["lock_time_us"]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m dryss.logic")
    parser.parse_args(arguments)
    rows, notes, broken = run_all()
    for name, passed, reason in rows:
        figures = f", {notes[name]}" if name in notes else ""
        print(f"{name}: passed{figures}" if passed else f"{name}: failed, {reason}")
    for name, reason in broken:
        print(f"{name}: could not run, {reason}")
    failed = sum(1 for _, passed, _ in rows if not passed)
    print(f"failed = {failed}")
    print(f"passed = {len(rows) - failed}")
    print("\n".join(labels("logic", ["failed", "passed"])))
    return 2 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
