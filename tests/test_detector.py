import numpy as np
import pytest

from dryss.decks import BenchError
from dryss.detector import reference_edges, response_fit, ring_crossings
from dryss.measure import MeasureError


def record(gain, weights, offset, steps=(0.0, -0.15, 0.15), cycles=(2, 7, 7), wander=0.004, before=0.05):
    """Phases held in steps with a slow wander, and the charges of a detector whose pulse follows the phase at its
    own sample and the ones before, with unknown phases before the record."""
    phases = np.repeat(steps, cycles) + wander * np.arange(sum(cycles))
    history = np.concatenate([np.full(len(weights) - 1, before), phases])
    charges = [gain * np.dot(weights, history[k + len(weights) - 1::-1][:len(weights)]) + offset for k in range(len(phases))]
    return phases, np.array(charges)


# KNOWN ANSWERS

@pytest.mark.parametrize("weights", [(1.0, 0, 0, 0, 0), (0.05, 0.4, 0.3, 0.15, 0.1), (0.5, 0.5, 0, 0, 0)])
def test_gain_weights_and_offset_recovered(weights):
    gain, offset = 2.0e-14, -3.0e-16
    found = response_fit(*record(gain, weights, offset))
    assert found[0] == pytest.approx(gain, rel=1e-6)
    assert found[1] == pytest.approx(weights, abs=1e-6)
    assert found[2] == pytest.approx(offset, rel=1e-6)
    assert found[3] < 1e-6 * gain


def test_factor_of_two_in_the_gain_is_seen():
    weights = (0.1, 0.5, 0.2, 0.1, 0.1)
    low = response_fit(*record(1.0e-14, weights, 0.0))[0]
    high = response_fit(*record(2.0e-14, weights, 0.0))[0]
    assert high / low == pytest.approx(2.0, rel=1e-6)


def test_swapped_sign_reads_negative():
    phases, charges = record(1.0e-14, (0.1, 0.5, 0.2, 0.1, 0.1), 0.0)
    assert response_fit(phases, -charges)[0] == pytest.approx(-1.0e-14, rel=1e-6)


def test_late_weights_are_not_read_as_early():
    early = response_fit(*record(1.0e-14, (0.6, 0.4, 0, 0, 0), 0.0))[1]
    late = response_fit(*record(1.0e-14, (0, 0, 0, 0.4, 0.6), 0.0))[1]
    assert early[0] == pytest.approx(0.6, abs=1e-6) and late[4] == pytest.approx(0.6, abs=1e-6)


def test_order_of_steps_does_not_matter():
    weights = (0.1, 0.5, 0.2, 0.1, 0.1)
    forward = response_fit(*record(1.5e-14, weights, 1e-16, steps=(0.0, -0.15, 0.15)))
    backward = response_fit(*record(1.5e-14, weights, 1e-16, steps=(0.15, -0.15, 0.0)))
    assert forward[0] == pytest.approx(backward[0], rel=1e-6)
    assert forward[1] == pytest.approx(backward[1], abs=1e-6)


# GARBLED INPUT

def test_unequal_lengths_fail():
    phases, charges = record(1.0e-14, (1.0, 0, 0, 0, 0), 0.0)
    with pytest.raises(MeasureError):
        response_fit(phases, charges[:-1])


def test_too_short_fails():
    with pytest.raises(MeasureError):
        response_fit(np.linspace(0, 0.2, 8), np.linspace(0, 2e-15, 8))


def test_non_finite_fails():
    phases, charges = record(1.0e-14, (1.0, 0, 0, 0, 0), 0.0)
    charges[3] = np.nan
    with pytest.raises(MeasureError):
        response_fit(phases, charges)


def test_constant_phase_fails():
    with pytest.raises(MeasureError):
        response_fit(np.zeros(16), np.linspace(0, 1e-15, 16))


# REFERENCE SOURCE

def test_reference_edges_rise_at_the_given_times():
    line = reference_edges([10e-9, 30e-9], 1.8)
    values = [float(value) for value in line[line.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    assert times[1:3] == pytest.approx([10e-9, 10.2e-9]) and levels[1:3] == [0.0, 1.8]
    assert times[5:7] == pytest.approx([30e-9, 30.2e-9]) and levels[5:7] == [0.0, 1.8]


def test_no_edges_hold_the_reference_low():
    assert reference_edges([], 1.8) == "vrefsource refsource 0 dc 0"


# PHASE AXIS

def ring_table(period=1.7e-9, lag=90e-12, jump=22e-12, first_sample=30.05e-9, stop=40e-9, step=1e-12):
    """CK as a sine and TAP lagging it, with TAP's crossing moving by `jump` at the first sample."""
    time = np.arange(0, stop, step)
    delay = np.where(time < first_sample, lag, lag + jump)
    return {"time": time, "v(ck)": 0.9 + 0.9 * np.sin(2 * np.pi * time / period),
            "v(tap)": 0.9 + 0.6 * np.sin(2 * np.pi * (time - delay) / period)}


def test_ring_crossings_keep_the_lag_before_the_first_sample():
    table = ring_table()
    crossings = ring_crossings(table, 1.8, 0.9, 30.05e-9, 1.7e-9)
    rising = np.arange(0, 40e-9, 1.7e-9)
    assert crossings[-1] - rising[-1] == pytest.approx(90e-12, abs=1e-12)


def test_ring_crossings_need_ck_before_the_first_sample():
    with pytest.raises(BenchError):
        ring_crossings(ring_table(), 1.8, 0.9, 0.5e-9, 1.7e-9)
