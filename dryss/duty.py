import argparse
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import corners, measure, sources, spice
from .decks import ROOT, TRANSIENT_OPTIONS, BenchError, Setup, wrdata_block

BENCH = "duty"
CELLS = ["bias", "dcc", "spine"]

# CASES
# The dcc must correct 42% to 58% (design review, S4), wider than the CK buffer's own 50.2 to 50.7%.
INPUT_DUTIES = (0.42, 0.58)
FREQUENCIES = (0.6e9, 1.2e9)
JUDGED_CYCLES = 50
DRIFT_LIMIT_V = 2e-3


@dataclass(frozen=True)
class Case:
    frequency: float
    duty: float

    @property
    def tag(self):
        return f"{self.frequency / 1e6:.0f}_{self.duty * 100:.0f}"

    @property
    def period(self):
        return 1 / self.frequency


CASES = [Case(frequency, duty) for frequency in FREQUENCIES for duty in INPUT_DUTIES]

# CLOCK SOURCE
# CK's 10 to 90% edges at the vco's CK buffer, in ps, from the oscillator deck with the divider's front and the dcc on
# CK (extracted vco, no mismatch), near 1.3 and 0.63 GHz at tt, 1.13 and 0.50 at ss, 1.72 and 0.93 at ff.
EDGES_PS = {
    "tt": {0.6e9: (53, 44), 1.2e9: (47, 37)},
    "ss": {0.6e9: (66, 57), 1.2e9: (57, 49)},
    "ff": {0.6e9: (43, 35), 1.2e9: (39, 30)},
    # Each crossing takes the edges of the corner with its process. No corner shares both process and temperature
    # with ss_cold or ff_hot, so those two keep their process's edges at the other temperature.
    "ss_cold": {0.6e9: (66, 57), 1.2e9: (57, 49)},
    "ff_hot": {0.6e9: (43, 35), 1.2e9: (39, 30)},
    "ss_low_passives": {0.6e9: (66, 57), 1.2e9: (57, 49)},
    "ff_high_passives": {0.6e9: (43, 35), 1.2e9: (39, 30)},
}
# The CK buffer's last stage (pfet 4 um, nfet 2 um) passes 0.6 to 0.9 mA with 0.9 V across it at tt, so CK reaches the
# dcc through 1 kOhm.
SOURCE_OHMS = 1000

# START VALUES
# VC, SENSE_AVG, SENSEB_AVG and VMID where each case settles, from nominal runs of this bench without mismatch
# (python3 -m dryss.duty --corner C --starts, 2 us a case from VC at VMID). A sample starts there and settles by its
# mismatch alone.
STARTS = {
    "tt": {"600_42": (1.2842, 0.8897, 0.8967, 1.2566), "600_58": (0.9652, 0.8908, 0.8953, 1.2566),
           "1200_42": (1.1388, 0.8870, 0.8928, 1.2565), "1200_58": (0.9834, 0.8877, 0.8920, 1.2565)},
    "ss": {"600_42": (1.1580, 0.8545, 0.8601, 1.1939), "600_58": (0.9119, 0.8554, 0.8588, 1.1939),
           "1200_42": (1.0855, 0.8578, 0.8627, 1.1939), "1200_58": (0.9448, 0.8584, 0.8622, 1.1939)},
    "ff": {"600_42": (1.5707, 0.9305, 0.9403, 1.3193), "600_58": (0.9901, 0.9331, 0.9375, 1.3193),
           "1200_42": (1.2256, 0.9261, 0.9326, 1.3193), "1200_58": (1.0226, 0.9269, 0.9316, 1.3193)},
    "ss_cold": {"600_42": (1.1183, 0.8302, 0.8377, 1.1937), "600_58": (0.9681, 0.8309, 0.8369, 1.1937),
                "1200_42": (1.0930, 0.8139, 0.8210, 1.1937), "1200_58": (1.0003, 0.8143, 0.8205, 1.1937)},
}
START_NODES = ("vc", "sense_avg", "senseb_avg", "vmid")

# RUN LENGTH
# Cycles a case runs before its last 50, which are judged.
SETTLE_CYCLES = {"600_42": 450, "600_58": 100, "1200_42": 150, "1200_58": 150}
# The start runs begin at VMID, as the product does when EN rises.
START_RUN_S = 2e-6

# NUMERICS
# With a 42% input at 0.6 GHz VC settles where the delay barely follows it, so 2 mV of VC is about 0.005% of duty. At
# 50 steps a cycle VC sat there in a numerical limit cycle of 2 to 4 mV, 40 mV from where it settles at 75 or 100 steps
# (ff), and reltol = 3e-4 scattered the far end's high time by 10 ps from cycle to cycle (ff, 58% at 0.6 GHz), so the
# bench takes 75 steps a cycle at the default reltol.
STEPS_PER_CYCLE = 75

VECTORS = ["v(ck)", "v(spine_far)", "v(xdcc.vc)", "v(xdcc.sense_avg)", "v(xdcc.senseb_avg)", "i(vdcc)", "i(vspine)"]


# DECK

def wire_lines():
    """The spine wire's five sections, as spice/dryss.spice joins them."""
    lines = [re.sub(r"\bVSS\b", "0", line) for line in (ROOT / "spice/dryss.spice").read_text().splitlines()
             if re.match(r"[rc]wire\d", line)]
    if len(lines) != 10:
        raise BenchError(f"spice/dryss.spice gives {len(lines)} cards of the spine wire, expected 10")
    return lines


def case_parameters(corner, case, start):
    rise, fall = (edge * 1e-12 / 0.8 for edge in EDGES_PS[corner][case.frequency])
    values = {"freq": case.frequency, "duty": case.duty, "rise": rise, "fall": fall}
    values |= {f"{node}0": level for node, level in zip(START_NODES, start)}
    return values


def deck(setup, runs, vectors=VECTORS, initial=None):
    """One session: each run is (name, case, start values, stop, first stored time). Cases switch by alterparam and
    reset, so a mismatch sample holds for all of them."""
    first = case_parameters(setup.corner, runs[0][1], runs[0][2])
    initial = initial or ".ic " + " ".join(f"v(xdcc.{node})={{{node}0}}" for node in START_NODES)
    body = [setup.includes(top=False),
            ".param " + " ".join(f"{name}={value:.6e}" for name, value in first.items()),
            "vdcc vdd_dcc 0 {vdd}", "vspine vdd_spine 0 {vdd}", "vbias vdd_bias 0 {vdd}",
            # EN high from the start, the bias cell making NBIAS
            "xbias vdd_bias 0 vdd_bias nbias pbias bias", "ven en 0 dc {vdd}",
            "vck ck_source 0 pulse(0 {vdd} 0 {rise} {fall} {duty/freq - (rise + fall)/2} {1/freq})",
            f"rck ck_source ck {SOURCE_OHMS}",
            "xdcc vdd_dcc 0 nbias ck en spine_far spine_farb dcc_out dcc",
            "xspine vdd_spine 0 dcc_out spine_near spine_far spine_farb spine", *wire_lines(),
            initial, TRANSIENT_OPTIONS, ".control"]
    for index, (name, case, start, stop, stored) in enumerate(runs):
        if index:
            values = case_parameters(setup.corner, case, start)
            body += [f"alterparam {key} = {value:.6e}" for key, value in values.items()] + ["reset"]
        step = spice.maxstep(case.frequency, STEPS_PER_CYCLE)
        body += [f"tran {step:.4e} {stop:.6e} {stored:.6e} {step:.4e}"]
        body += wrdata_block(f"{name}.txt", vectors)
        body += [f'echo "{spice.PROGRESS} {name} done, {index + 1} of {len(runs)}"', "destroy all"]
    return "\n".join(body + [".endc"])


# MEASUREMENT

def window(table, stop, cycles, period):
    """The table's rows over the last cycles before stop."""
    inside = table["time"] >= stop - cycles * period
    if inside.sum() < 10 * cycles:
        raise BenchError(f"{inside.sum()} points over the last {cycles} cycles, expected at least {10 * cycles}")
    return {name: values[inside] for name, values in table.items()}


def duty_pct(time, values, level):
    """Duty at level over whole cycles. An output that stopped reads 0 or 100%, as the dcc's inputs see it."""
    if len(measure.crossings(time, values, level, "rise")) < 3:
        return 100.0 if np.mean(values) > level else 0.0
    return measure.duty_cycle(time, values, level)


def cycle_means(time, values, period, cycles):
    """Mean of values over each of the last cycles, by the trapezoid rule on the simulator's own points."""
    stop = time[-1]
    means = []
    for index in range(cycles):
        begin, end = stop - (cycles - index) * period, stop - (cycles - index - 1) * period
        grid = np.concatenate(([begin], time[(time > begin) & (time < end)], [end]))
        means.append(integral(grid, np.interp(grid, time, values)) / period)
    return np.array(means)


def integral(time, values):
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2))


def average(time, values):
    return integral(time, values) / (time[-1] - time[0])


def measure_case(table, case, vdd):
    """Far-end and input duty, VC's largest move and supply power over the last 50 cycles."""
    stop = table["time"][-1]
    last = window(table, stop, JUDGED_CYCLES, case.period)
    time = last["time"]
    vc = cycle_means(time, last["v(xdcc.vc)"], case.period, JUDGED_CYCLES)
    return {"duty_far_pct": duty_pct(time, last["v(spine_far)"], vdd / 2),
            "duty_input_pct": duty_pct(time, last["v(ck)"], vdd / 2),
            "vc_drift_mv": float(vc.max() - vc.min()) * 1e3,
            "vc_v": float(vc[-1]),
            "offset_mv": average(time, last["v(xdcc.senseb_avg)"] - last["v(xdcc.sense_avg)"]) * 1e3,
            "dcc_power_uw": -average(time, last["i(vdcc)"]) * vdd * 1e6,
            "spine_power_mw": -average(time, last["i(vspine)"]) * vdd * 1e3}


# JUDGING

def unsettled(results, limit_mv=DRIFT_LIMIT_V * 1e3):
    """Cases whose VC moved more than the limit over the last 50 cycles, as messages."""
    return [f"{tag}: VC moved {found['vc_drift_mv']:.2f} mV over the last {JUDGED_CYCLES} cycles, more than "
            f"{limit_mv:g} mV" for tag, found in results.items() if not found["vc_drift_mv"] <= limit_mv]


def figures(results):
    """The bench's figures from every case's measurements. A case or a measurement missing raises BenchError."""
    wanted = ("duty_far_pct", "duty_input_pct", "vc_drift_mv", "dcc_power_uw", "spine_power_mw")
    missing = [case.tag for case in CASES if case.tag not in results]
    missing += [f"{tag}.{name}" for tag, found in results.items() for name in wanted
                if not np.isfinite(found.get(name, np.nan))]
    if missing:
        raise BenchError(f"no measurement for {', '.join(missing)}")
    far = [results[case.tag]["duty_far_pct"] for case in CASES]
    given = [results[case.tag]["duty_input_pct"] for case in CASES]
    # Power at 1.2 GHz is the worse of the two inputs.
    fast = [results[case.tag] for case in CASES if case.frequency == max(FREQUENCIES)]
    return {"duty_min_pct": min(far), "duty_max_pct": max(far), "input_duty_min_pct": min(given),
            "input_duty_max_pct": max(given), "vc_drift_mv": max(results[case.tag]["vc_drift_mv"] for case in CASES),
            "dcc_power_uw": max(found["dcc_power_uw"] for found in fast),
            "spine_power_mw": max(found["spine_power_mw"] for found in fast)}


# RUNS

def starts(corner):
    if corner not in STARTS:
        raise BenchError(f"the bench holds no start values for the {corner} corner")
    table = STARTS[corner]
    if missing := [case.tag for case in CASES if case.tag not in table]:
        raise BenchError(f"the bench holds no start values for {', '.join(missing)} at {corner}")
    return table


def duty_bench(setup, repeat=False):
    """Every case in one session from its start values. With repeat, the first case runs again at the end, and the
    two runs of it are compared."""
    table = starts(setup.corner)
    runs = []
    for case in CASES:
        stop = (SETTLE_CYCLES[case.tag] + JUDGED_CYCLES) * case.period
        runs.append((case.tag, case, table[case.tag], stop, stop - (JUDGED_CYCLES + 2) * case.period))
    if repeat:
        runs.append((f"{runs[0][0]}_again",) + runs[0][1:])
    setup.simulate(BENCH, deck(setup, runs))
    results = {}
    for name, case, _, _, _ in runs:
        found = measure_case(measure.read_wrdata(setup.folder / f"{name}.txt", ["time"] + VECTORS), case, setup.vdd)
        print(f"{setup.corner}{setup.tag}: {name}: far end {found['duty_far_pct']:.3f}%, CK {found['duty_input_pct']:.3f}%, "
              f"VC {found['vc_v']:.4f} V moved {found['vc_drift_mv']:.3f} mV, averages {found['offset_mv']:+.2f} mV apart, "
              f"dcc {found['dcc_power_uw']:.1f} uW, "
              f"spine {found['spine_power_mw']:.3f} mW", file=sys.stderr)
        results[name] = found
    if repeat:
        first, again = results[runs[0][0]], results.pop(runs[-1][0])
        print(f"{setup.corner}{setup.tag}: {runs[0][0]} run twice: far end {first['duty_far_pct']:.4f} and "
              f"{again['duty_far_pct']:.4f}%, VC {first['vc_v']:.5f} and {again['vc_v']:.5f} V", file=sys.stderr)
    if failures := unsettled(results):
        raise BenchError("VC has not settled: " + "; ".join(failures))
    return figures(results)


def start_values(setup):
    """Each case for START_RUN_S from VC at VMID, printing where VC, the averages and VMID end, for STARTS."""
    runs = [(f"start_{case.tag}", case, (0.0,) * len(START_NODES), START_RUN_S, 0.0)
            for case in CASES]
    vectors = VECTORS + ["v(xdcc.vmid)"]
    # VC starts at VMID and the averages at mid-supply, as in the product when EN rises.
    initial = ".ic v(xdcc.vc)={0.6*vdd} v(xdcc.sense_avg)={vdd/2} v(xdcc.senseb_avg)={vdd/2}"
    setup.simulate("starts", deck(setup, runs, vectors, initial))
    lines = []
    for name, case, _, _, _ in runs:
        table = measure.read_wrdata(setup.folder / f"{name}.txt", ["time"] + vectors)
        last = window(table, table["time"][-1], JUDGED_CYCLES, case.period)
        levels = [cycle_means(last["time"], last[f"v(xdcc.{node})"], case.period, 1)[0] for node in START_NODES]
        found = measure_case(table, case, setup.vdd)
        print(f"{setup.corner}: {case.tag}: far end {found['duty_far_pct']:.3f}%, CK {found['duty_input_pct']:.3f}%, "
              f"VC moved {found['vc_drift_mv']:.3f} mV over the last {JUDGED_CYCLES} cycles", file=sys.stderr)
        lines.append(f'"{case.tag}": (' + ", ".join(f"{level:.4f}" for level in levels) + "),")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m dryss.duty")
    parser.add_argument("--corner", help="run outside signoff at this corner, without mismatch")
    parser.add_argument("--starts", action="store_true", help="print the start values of each case for the bench's table")
    parser.add_argument("--repeat", action="store_true", help="run the first case again in the same session and compare")
    options = parser.parse_args(arguments)
    try:
        setup = Setup.standalone(BENCH, options.corner, cells=CELLS) if options.corner else Setup.from_environment()
        if seed := os.environ.get("SIGNOFF_SEED"):
            setup.tag = f" seed {seed}"
        if options.starts:
            print("\n".join(start_values(setup)))
            return 0
        found = duty_bench(setup, options.repeat)
        lines = sources.labels(BENCH, found)
    except (BenchError, spice.SimulationError, measure.MeasureError, corners.CornerError, sources.SourceError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print("\n".join(lines))
    print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
