import math

import numpy as np
import pytest

from dryss.measure import (
    MeasureError,
    crossings,
    duty_cycle,
    frequency,
    frequency_error_ppm,
    peak_to_peak,
    period,
    phase_errors,
    read_wrdata,
    spur_dbc,
    worst,
)

OUTPUT_HZ = 1.2e9
REFERENCE_HZ = 50e6
STEPS = 50
VDD = 1.8


# SIGNALS

def sine(frequency_hz, cycles, phase):
    """Sine about VDD/2, STEPS samples a cycle."""
    time = np.arange(STEPS * cycles + 1) / (frequency_hz * STEPS)
    return time, VDD / 2 + VDD / 2 * np.sin(2 * np.pi * frequency_hz * time + phase)


def clock(frequency_hz, cycles, duty, offset, ramp=0.1):
    """Trapezoid clock; ramps of a fraction ramp of a cycle, mid-level crossings at offset-shifted phases."""
    time = np.arange(STEPS * cycles + 1) / (frequency_hz * STEPS)
    phase = np.mod(frequency_hz * time + offset, 1.0)
    rising = np.clip(phase / ramp, 0, 1)
    falling = np.clip((phase - duty) / ramp, 0, 1)
    return time, VDD * (rising - falling)


def modulated_edges(count, amplitude, phase=0.4, start=30e-12):
    """Edges of the output clock with sinusoidal phase modulation at the reference frequency."""
    index = np.arange(count)
    ideal = index / OUTPUT_HZ
    return start + ideal + amplitude * np.sin(2 * np.pi * REFERENCE_HZ * ideal + phase)


def write_wrdata(path, names, rows):
    """File in ngspice wrdata format: header of names, then '% e ' fields."""
    lines = ["".join(f" {name}" for name in names)]
    lines += ["".join(f"{value: e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# CROSSINGS, FREQUENCY, PERIOD

def test_sine_frequency_and_period():
    time, values = sine(OUTPUT_HZ, 40, phase=0.3)
    rises = crossings(time, values, VDD / 2, "rise")
    assert frequency(rises) == pytest.approx(OUTPUT_HZ, rel=1e-6)
    assert period(rises) == pytest.approx(1 / OUTPUT_HZ, rel=1e-6)


def test_sine_crossings_at_analytic_times():
    phase = 0.3
    time, values = sine(OUTPUT_HZ, 40, phase)
    step = 1 / (OUTPUT_HZ * STEPS)
    shift = phase / (2 * np.pi)
    rises = crossings(time, values, VDD / 2, "rise")
    falls = crossings(time, values, VDD / 2, "fall")
    assert len(rises) == 40 and len(falls) == 40
    assert rises == pytest.approx((np.arange(1, 41) - shift) / OUTPUT_HZ, abs=1e-3 * step)
    assert falls == pytest.approx((np.arange(40) + 0.5 - shift) / OUTPUT_HZ, abs=1e-3 * step)


def test_clock_crossings_at_analytic_times():
    offset, ramp = 0.123, 0.1
    time, values = clock(OUTPUT_HZ, 20, duty=0.4, offset=offset, ramp=ramp)
    step = 1 / (OUTPUT_HZ * STEPS)
    rises = crossings(time, values, VDD / 2, "rise")
    falls = crossings(time, values, VDD / 2, "fall")
    assert rises == pytest.approx((np.arange(1, 21) + ramp / 2 - offset) / OUTPUT_HZ, abs=1e-3 * step)
    assert falls == pytest.approx((np.arange(20) + 0.4 + ramp / 2 - offset) / OUTPUT_HZ, abs=1e-3 * step)


def test_crossing_on_a_sample_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.5, 1.0, 1.0])
    assert crossings(time, values, 0.5, "rise") == pytest.approx([1.0])
    assert len(crossings(time, values, 0.5, "fall")) == 0


# DUTY CYCLE

def test_duty_cycle_40_percent():
    time, values = clock(OUTPUT_HZ, 20, duty=0.4, offset=0.123)
    assert duty_cycle(time, values, VDD / 2) == pytest.approx(40.0, abs=1e-3)


def test_duty_cycle_inverted_reads_60_percent():
    time, values = clock(OUTPUT_HZ, 20, duty=0.4, offset=0.123)
    assert duty_cycle(time, VDD - values, VDD / 2) == pytest.approx(60.0, abs=1e-3)


def test_duty_cycle_needs_two_whole_cycles():
    time, values = clock(OUTPUT_HZ, 2, duty=0.4, offset=0.5)
    assert len(crossings(time, values, VDD / 2, "rise")) == 2
    with pytest.raises(MeasureError):
        duty_cycle(time, values, VDD / 2)


# FREQUENCY ERROR

def test_frequency_error_ppm_sign():
    fast = np.arange(200) / (OUTPUT_HZ * (1 + 100e-6)) + 7e-12
    slow = np.arange(200) / (OUTPUT_HZ * (1 - 100e-6)) + 7e-12
    assert frequency_error_ppm(fast, OUTPUT_HZ) == pytest.approx(100.0, abs=1e-3)
    assert frequency_error_ppm(slow, OUTPUT_HZ) == pytest.approx(-100.0, abs=1e-3)


def test_frequency_error_ppm_from_waveform():
    time, values = sine(OUTPUT_HZ * (1 + 100e-6), 200, phase=0.3)
    rises = crossings(time, values, VDD / 2, "rise")
    assert frequency_error_ppm(rises, OUTPUT_HZ) == pytest.approx(100.0, abs=0.01)


# PHASE ERRORS

def reference_and_output(shift):
    """Reference edges at 50 MHz and output edges at 1.2 GHz delayed by shift."""
    start = 1e-9
    reference = start + np.arange(10) / REFERENCE_HZ
    output = start + np.arange(24 * 10) / OUTPUT_HZ + shift
    return reference, output


@pytest.mark.parametrize("shift", [20e-12, -20e-12])
def test_phase_errors_sign(shift):
    reference, output = reference_and_output(shift)
    errors = phase_errors(reference, output, 1 / OUTPUT_HZ)
    assert errors == pytest.approx(np.full(10, shift), abs=1e-15)


@pytest.mark.parametrize("fraction, expected", [(0.45, 0.45), (0.55, -0.45), (-0.45, -0.45), (-0.55, 0.45)])
def test_phase_errors_wrap_near_half_period(fraction, expected):
    output_period = 1 / OUTPUT_HZ
    reference, output = reference_and_output(fraction * output_period)
    errors = phase_errors(reference, output, output_period)
    assert errors == pytest.approx(np.full(10, expected * output_period), abs=1e-15)


def test_phase_errors_half_period_wraps_to_minus_half():
    errors = phase_errors([1.0, 2.0, 3.0], np.arange(6) + 0.5, 1.0)
    assert list(errors) == [-0.5, -0.5, -0.5]


def test_phase_errors_stay_below_half_period_after_rounding():
    output_period = 1e-13
    just_below = np.nextafter(-output_period / 2, -np.inf)
    errors = phase_errors([0.0], [just_below], output_period)
    assert -output_period / 2 <= errors[0] < output_period / 2


def test_phase_errors_uncovered_reference_edge():
    reference, output = reference_and_output(20e-12)
    late = np.append(reference, output[-1] + 3 / OUTPUT_HZ)
    with pytest.raises(MeasureError, match="no output edge"):
        phase_errors(late, output, 1 / OUTPUT_HZ)


# SPUR

@pytest.mark.parametrize("amplitude", [0.5e-12, 1e-12, 2e-12])
def test_spur_of_known_phase_modulation(amplitude):
    # 20 whole reference periods and a part period that must be trimmed.
    edges = modulated_edges(24 * 20 + 11, amplitude)
    expected = 20 * math.log10(math.pi * amplitude * OUTPUT_HZ)
    assert spur_dbc(edges, REFERENCE_HZ) == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("extra", [6, 12, 18])
def test_spur_trims_part_period(extra):
    whole = spur_dbc(modulated_edges(24 * 20, 1e-12), REFERENCE_HZ)
    longer = spur_dbc(modulated_edges(24 * 20 + extra, 1e-12), REFERENCE_HZ)
    assert longer == pytest.approx(whole, abs=1e-6)


def test_spur_doubles_with_amplitude():
    small = spur_dbc(modulated_edges(24 * 20, 1e-12), REFERENCE_HZ)
    large = spur_dbc(modulated_edges(24 * 20, 2e-12), REFERENCE_HZ)
    assert large - small == pytest.approx(20 * math.log10(2), abs=0.05)


def test_spur_of_unmodulated_clock():
    assert spur_dbc(modulated_edges(24 * 20, 0.0), REFERENCE_HZ) < -100


def test_spur_ignores_other_frequencies():
    index = np.arange(24 * 20)
    ideal = index / OUTPUT_HZ
    edges = ideal + 1e-12 * np.sin(2 * np.pi * 3 * REFERENCE_HZ * ideal)
    assert spur_dbc(edges, REFERENCE_HZ) < -100


def test_spur_needs_one_reference_period():
    with pytest.raises(MeasureError, match="reference period"):
        spur_dbc(modulated_edges(20, 1e-12), REFERENCE_HZ)


# PEAK TO PEAK AND WORST

def test_peak_to_peak():
    assert peak_to_peak([0.2, -0.3, 0.5, 0.1]) == pytest.approx(0.8)


@pytest.mark.parametrize("values", [[], [0.1, float("nan")]])
def test_peak_to_peak_refuses(values):
    with pytest.raises(MeasureError):
        peak_to_peak(values)


@pytest.mark.parametrize("key, expected", [("max", 7.5), ("min", -2.0)])
def test_worst_in_both_orders(key, expected):
    values = [3.0, -2.0, 7.5, 0.5]
    assert worst(values, key) == expected
    assert worst(values[::-1], key) == expected


@pytest.mark.parametrize("values, key", [([], "max"), ([], "min"), ([1.0], "mean")])
def test_worst_refuses(values, key):
    with pytest.raises(MeasureError):
        worst(values, key)


# BAD EDGES AND ARRAYS

@pytest.mark.parametrize("edges", [[], [1e-9, 2e-9], [1e-9, 3e-9, 2e-9], [1e-9, 2e-9, 2e-9]])
def test_frequency_refuses_bad_edges(edges):
    with pytest.raises(MeasureError):
        frequency(edges)


def test_crossings_unknown_edge():
    with pytest.raises(MeasureError, match="edge"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "rising")


def test_crossings_mismatched_lengths():
    with pytest.raises(MeasureError, match="length"):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise")


def test_crossings_too_few_points():
    with pytest.raises(MeasureError):
        crossings([0.0], [0.0], 0.5, "rise")


# READ WRDATA

def test_read_wrdata_round_trip(tmp_path):
    time = np.arange(5) * 1e-11
    ck = np.array([0.0, 0.9, 1.8, 0.9, 0.0])
    tap = np.array([1.8, 1.2, 0.6, -1.25e-3, 0.0])
    path = write_wrdata(tmp_path / "ck.txt", ["time", "v(ck)", "v(tap)"], np.column_stack([time, ck, tap]))
    assert path.read_text().splitlines()[0] == " time v(ck) v(tap)"
    data = read_wrdata(path, ["v(ck)", "v(tap)"])
    assert set(data) == {"time", "v(ck)", "v(tap)"}
    assert data["time"] == pytest.approx(time, rel=1e-6)
    assert data["v(ck)"] == pytest.approx(ck, rel=1e-6)
    assert data["v(tap)"] == pytest.approx(tap, rel=1e-6)


def test_read_wrdata_refuses_repeated_time(tmp_path):
    rows = [[0.0, 0.0, 0.0, 1.8], [1e-11, 0.9, 1e-11, 1.2]]
    path = write_wrdata(tmp_path / "ck.txt", ["time", "v(ck)", "time", "v(tap)"], rows)
    with pytest.raises(MeasureError, match="wr_singlescale"):
        read_wrdata(path, ["v(ck)"])


def test_read_wrdata_missing_file(tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(MeasureError, match="no such file") as error:
        read_wrdata(path, ["v(ck)"])
    assert str(path) in str(error.value)


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_read_wrdata_empty_file(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match="empty") as error:
        read_wrdata(path, ["v(ck)"])
    assert str(path) in str(error.value)


def test_read_wrdata_header_only(tmp_path):
    path = write_wrdata(tmp_path / "ck.txt", ["time", "v(ck)"], [])
    with pytest.raises(MeasureError, match="no data"):
        read_wrdata(path, ["v(ck)"])


def test_read_wrdata_no_header(tmp_path):
    path = tmp_path / "ck.txt"
    path.write_text(" 0.000000e+00  1.800000e+00 \n")
    with pytest.raises(MeasureError, match="wr_vecnames"):
        read_wrdata(path, ["v(ck)"])


def test_read_wrdata_missing_name(tmp_path):
    path = write_wrdata(tmp_path / "ck.txt", ["time", "v(ck)"], [[0.0, 0.0], [1e-11, 0.9]])
    with pytest.raises(MeasureError, match=r"missing vector v\(tap\)") as error:
        read_wrdata(path, ["v(ck)", "v(tap)"])
    assert str(path) in str(error.value)


@pytest.mark.parametrize(
    "row, message",
    [
        (" 2.000000e-11  1.800000e+00 ", "line 4: 2 values"),
        (" 2.000000e-11  1.800000e+00  0.6 0.1 ", "line 4: 4 values"),
        (" 2.000000e-11  high  6.000000e-01 ", "line 4: value that is not a finite number"),
        (" 2.000000e-11  nan  6.000000e-01 ", "line 4: value that is not a finite number"),
        (" 5.000000e-12  1.800000e+00  6.000000e-01 ", "line 4: time is not increasing"),
        (" 1.000000e-11  1.800000e+00  6.000000e-01 ", "line 4: time is not increasing"),
    ],
)
def test_read_wrdata_garbled_row(tmp_path, row, message):
    path = tmp_path / "ck.txt"
    path.write_text(
        " time v(ck) v(tap)\n"
        " 0.000000e+00  0.000000e+00  1.800000e+00 \n"
        " 1.000000e-11  9.000000e-01  1.200000e+00 \n"
        f"{row}\n"
    )
    with pytest.raises(MeasureError, match=message) as error:
        read_wrdata(path, ["v(ck)", "v(tap)"])
    assert str(path) in str(error.value)
