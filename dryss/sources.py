import re
import subprocess
from pathlib import Path

from .phase_noise import GROUPS

ROOT = Path(__file__).resolve().parent.parent

# SOURCES
SOURCES = {
    "model": "model",
    "schematic": "schematic with the extracted vco",
    "extracted": "extracted vco alone",
    "rtl": "RTL around the model",
    "routed": "routed layout of the logic with its extracted wires",
    "blocks": "schematic of blocks without the vco",
}
MODEL, SCHEMATIC, EXTRACTED, RTL, ROUTED, BLOCKS = (SOURCES[key] for key in ("model", "schematic", "extracted", "rtl",
                                                                             "routed", "blocks"))

# LABELS MADE OF THE SOURCES' WORDS
# Random jitter is a model estimate, whatever simulations feed it, so its label says that first.
JITTER = f"{MODEL} estimate from .noise and the ISF on the {SCHEMATIC}"
COMPARISON = f"{MODEL} against the {SCHEMATIC}"
# The tuning bench reads the bias devices' operating point from a deck that swaps the vco's schematic back in, because
# the extraction renumbers its devices.
MARGIN = f"{SCHEMATIC}, except the vco's own schematic for this operating point"
# The logic's power rests on an assumed activity rather than a simulation, so its label gives it.
POWER = f"{ROUTED}, at the typical corner with 0.1 transitions a REF cycle on each data input"

# FIGURES BY BENCH
TRANSISTOR = {
    "loop": ["phase_pp_ps", "frequency_error_ppm", "spur_dbc", "power_mw", "phase_first_ps", "lock_offset_ps",
             "first_error_ps", "step_applied_ps", "held_slope_mv_per_ps", "band", "kvco_mhz_per_v", "vctrl_v",
             "open_loop_residual_ppm", "open_loop_drift_ppm", "closed_start_ppm", "open_loop_runs", "m", "trim",
             "trim_delta", "kvco_chord_mhz_per_v"],
    "tuning": ["fmin_ghz", "fmax_ghz", "overlap_min_pct", "span_min_pct", "band_step_min_pct", "stalled_points"],
    "settle": ["band_settle_ppm", "fmax_doubled_wires_ghz", "bypass_release_ppm", "bypass_tau_ns", "bypass_short_uv",
               "floor_sensitivity_pct_per_mv", "bypass_release_cold_ppm", "bypass_tau_cold_ns", "bypass_short_cold_uv"],
    "blocks": ["pump_error_pct", "helper_error_pct", "sscp_error_pct", "helper_up_ua", "helper_down_ua", "sscp_sink_ua",
               "sscp_source_ua", "sscp_gm_ua_per_v", "sscp_code31_ratio", "sscp_code12_ratio", "filter_r_kohm",
               "filter_c1_pf", "filter_c2_pf", "kpd_ua_per_rad", "kpd_product_ua_per_rad", "kpd_over_product",
               "first_share", "second_share", "detector_m", "detector_trim", "band", "vctrl_v",
               "sampling_dvdphi_v_per_rad", "window_periods", "detector_fit_rms_pct", "sample_delay_ps"],
    "sampling": ["dvdphi_v_per_rad", "pulse_cycles", "pulse_cycles_min", "tp_tref", "band", "window_periods",
                 "sample_delay_s", "lock_offset_ps", "retiming_setup_ps", "retiming_hold_ps", "vctrl_v", "lock_lead_ps",
                 "pulse_margin_ps", "lock_offset_max_ps", "retiming_margin_ps"],
    "jitter": ["ring_hz", "ring_offset_pct", "vctrl_v", "vctrl_runs", "ring_isf_rms", "pb_mhz_per_v", "nb_mhz_per_v",
               "dcc_rise_ps_per_mv", "hold_noise_uv"],
}
# Benches that hold no vco
WITHOUT_VCO = {
    "trim": ["inl_lsb", "inl_code", "step_min_lsb", "step_max_lsb", "sscp_gm_ua_per_v"],
    "duty": ["duty_min_pct", "duty_max_pct", "input_duty_min_pct", "input_duty_max_pct", "vc_drift_mv",
             "dcc_power_uw", "spine_power_mw"],
}
FIGURES = {bench: dict.fromkeys(names, SCHEMATIC) for bench, names in TRANSISTOR.items()}
FIGURES |= {bench: dict.fromkeys(names, BLOCKS) for bench, names in WITHOUT_VCO.items()}
FIGURES["loop"] |= {"step_error_pct": COMPARISON, "kpd_ua_per_rad": MODEL, "first_share": MODEL}
FIGURES["tuning"] |= {f"{device}_margin_{end}_schematic_v": MARGIN
                      for device in ("floor", "v2i") for end in ("low", "high")}
FIGURES["settle"] |= {f"doubled_{net}_ff": EXTRACTED for net in ("r1", "r2", "r3", "tap")}
FIGURES["blocks"] |= {"bandwidth_min_mhz": MODEL, "bandwidth_max_mhz": MODEL, "peaking_db": MODEL,
                      "lock_time_us": RTL}
FIGURES["jitter"] |= {"band": MODEL} | dict.fromkeys(["rms_ps", "tap_floor_ps", "ring_free_dbc_1mhz",
                                                      "vco_free_dbc_1mhz"], JITTER)
FIGURES["jitter"] |= {f"{kind}_{group}_{unit}": JITTER for kind, unit in (("share", "pct"), ("alone", "ps"))
                      for group in GROUPS}
FIGURES["logic"] = {"failed": RTL, "passed": RTL}
# signoff/vco.toml: the vco_top deck, and the drawn cell's own figures from LVS and extraction
FIGURES["oscillator"] = {"fmax_ghz": EXTRACTED}
FIGURES["vco"] = {"area_um2": EXTRACTED, "wiring_fF": EXTRACTED}
# python3 -m dryss.flow: slack at the slow and fast corners, power at the typical one
FIGURES["flow"] = dict.fromkeys(["route_violations", "antenna_violations", "setup_slack_slow_ns",
                                 "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns", "area_um2",
                                 "cells", "flip_flops"], ROUTED) | {"power_mw": POWER}
# make model, the model at one N or over N from a committed parameter set and the committed jitter spectra
FIGURES["model"] = dict.fromkeys(["band", "delta", "m", "trim", "kvco_mhz_per_v", "bandwidth_mhz", "peaking_db",
                                  "bandwidth_min_mhz", "bandwidth_max_mhz"], MODEL)
FIGURES["model"] |= {"jitter_ps": JITTER, "lock_time_us": RTL} | {f"jitter_share_{group}_pct": JITTER
                                                                  for group in GROUPS}

# RULES
# A figure at one N (lock_time_n12_us, phase_pp_n12_ps) takes the source of its name without the N.
AT_N = re.compile(r"_n(1[2-9]|2[0-4])(?=_|$)")
MODEL_PREFIX = "model_"


class SourceError(LookupError):
    """A figure that the table of sources does not cover."""


def source(bench, figure):
    """The printed words for where the bench's figure comes from. A figure with no entry raises SourceError."""
    table = FIGURES.get(bench)
    if table is None:
        raise SourceError(f"the table of sources has no bench {bench}")
    if figure.startswith(MODEL_PREFIX):
        return MODEL
    for name in (figure, AT_N.sub("", figure)):
        if name in table:
            return table[name]
    raise SourceError(f"the table of sources gives no source for {bench}.{figure}")


def labels(bench, figures, behavioural=()):
    """One 'source of NAME: WORDS' line for each figure, in order. The line holds no ' = ', so signoff does not read
    it as a figure. Cells run as behavioural stand-ins are named after the schematic's words."""
    lines = []
    for figure in figures:
        words = source(bench, figure)
        if behavioural and SCHEMATIC in words:
            words += f", with {', '.join(sorted(behavioural))} as behavioural stand-ins"
        lines.append(f"source of {figure}: {words}")
    return lines


def run():
    """The commit that a run was made on, and whether the tree held changes beyond it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "run outside a git checkout"
    return f"run on {commit}" + (" with local changes" if changes else "")


def written(bench, corner, words):
    """The source string of a file that a bench writes: the bench, its corner, the table's words and the run."""
    return f"{bench} bench at {corner}, {words}, {run()}"


def written_source(path):
    """The source string in a written file's '# source = ' line, or 'no source given'."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError):
        return "no source given"
    found = [line.split("=", 1)[1].strip() for line in lines if re.fullmatch(r"#\s*source\s*=.*", line)]
    return found[0] if found else "no source given"
