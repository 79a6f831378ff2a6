import numpy as np
import pytest

from dryss.measure import MeasureError
from dryss.timing import lock_lead, lock_offset, lock_offsets, retiming_margin, unclean_windows

RING = 1 / 1.2e9
REFERENCE = 1 / 50e6
N = 24
VDD = 1.8


# SYNTHETIC EDGES

def free_running(div_delay, replica_delay, drift=3e-12, cycles=6, start=15e-9):
    """Edges of a ring that drifts against the reference by drift each reference cycle.

    DIV follows the tap's crossing by div_delay, every N ring cycles; REFQ follows SCLK by replica_delay."""
    sampling = start + REFERENCE * np.arange(cycles)
    ring_period = REFERENCE / N + drift / N
    crossings = start - 0.3 * RING + ring_period * np.arange(N * (cycles + 1))
    divided = crossings[5::N] + div_delay
    reference = sampling + replica_delay
    return sampling, crossings, reference, divided, ring_period


def trapezoid(time, windows, vdd=VDD):
    """A logic signal that starts low and moves linearly through each (start, end) window, alternately up and down."""
    values = np.zeros_like(time)
    level = 0.0
    for index, (start, end) in enumerate(windows):
        target = vdd if index % 2 == 0 else 0.0
        ramp = np.clip((time - start) / (end - start), 0, 1)
        values = np.where(time >= start, level + (target - level) * ramp, values)
        level = target
    return values


# LOCK-POINT OFFSET

@pytest.mark.parametrize("div_delay, replica_delay", [(220e-12, 140e-12), (140e-12, 220e-12)])
def test_lock_offset_is_the_delay_difference_in_either_order(div_delay, replica_delay):
    sampling, crossings, reference, divided, period = free_running(div_delay, replica_delay)
    assert lock_offset(sampling, crossings, reference, divided, period) == pytest.approx(div_delay - replica_delay, abs=1e-14)


def test_lock_offset_adds_the_sampler_lead_in_lock():
    sampling, crossings, reference, divided, period = free_running(200e-12, 150e-12)
    found = lock_offset(sampling, crossings, reference, divided, period, lock_lead=-20e-12)
    assert found == pytest.approx(30e-12, abs=1e-14)


def test_lock_offset_ignores_whole_ring_cycles_of_div():
    sampling, crossings, reference, divided, period = free_running(200e-12, 150e-12)
    found = lock_offsets(sampling, crossings, reference, divided + 3 * period, period)
    assert found == pytest.approx(np.full(len(found), 50e-12), abs=1e-14)


def test_lock_offset_fails_without_div_edges():
    sampling, crossings, reference, _, period = free_running(200e-12, 150e-12)
    with pytest.raises(MeasureError, match="no DIV edges"):
        lock_offset(sampling, crossings, reference, [], period)


def test_lock_offset_fails_without_replica_after_any_sampling_edge():
    sampling, crossings, _, divided, period = free_running(200e-12, 150e-12)
    with pytest.raises(MeasureError, match="no sampling edge"):
        lock_offset(sampling, crossings, sampling[:1] - 1e-9, divided, period)


def test_lock_offset_fails_on_a_zero_period():
    sampling, crossings, reference, divided, _ = free_running(200e-12, 150e-12)
    with pytest.raises(MeasureError, match="positive"):
        lock_offset(sampling, crossings, reference, divided, 0.0)


@pytest.mark.parametrize("lead", [-40e-12, 25e-12])
def test_lock_lead_in_either_order(lead):
    sampling = 15e-9 + REFERENCE * np.arange(5)
    crossings = sampling[0] + lead - 2 * RING + RING * np.arange(N * 5)
    assert lock_lead(sampling, crossings, RING) == pytest.approx(lead, abs=1e-14)


def test_lock_lead_fails_without_crossings():
    with pytest.raises(MeasureError, match="no tap crossing edges"):
        lock_lead([15e-9], [], RING)


# RETIMING MARGIN

def test_unclean_windows_of_a_trapezoid():
    time = np.linspace(0, 10e-9, 100001)
    values = trapezoid(time, [(2e-9, 2.1e-9), (5e-9, 5.1e-9)])
    found = unclean_windows(time, values, VDD)
    assert np.array(found) == pytest.approx(np.array([[2.01e-9, 2.09e-9], [5.01e-9, 5.09e-9]]), abs=1e-13)


def test_unclean_windows_fail_on_a_still_signal():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError, match="never moves"):
        unclean_windows(time, np.zeros_like(time), VDD)


def test_retiming_margin_setup_and_hold():
    clock = 1e-9 + RING * np.arange(20)
    windows = [(clock[4] + 300e-12, clock[4] + 400e-12), (clock[10] + 250e-12, clock[10] + 350e-12)]
    setup, hold = retiming_margin(clock, windows, RING)
    assert setup == pytest.approx(RING - 400e-12, abs=1e-15)
    assert hold == pytest.approx(250e-12, abs=1e-15)


def test_retiming_margin_is_negative_when_the_edge_falls_inside_the_window():
    clock = 1e-9 + RING * np.arange(20)
    setup, hold = retiming_margin(clock, [(clock[6] - 50e-12, clock[6] + 30e-12)], RING)
    assert setup == pytest.approx(-30e-12, abs=1e-15)
    assert hold == pytest.approx(RING - 50e-12, abs=1e-15)


def test_retiming_margin_fails_without_clock():
    with pytest.raises(MeasureError, match="no clock edges"):
        retiming_margin([], [(1e-9, 1.1e-9)], RING)


def test_retiming_margin_fails_without_windows():
    with pytest.raises(MeasureError, match="no data windows"):
        retiming_margin(RING * np.arange(5), [], RING)


def test_retiming_margin_fails_when_no_window_is_inside_the_clock_run():
    with pytest.raises(MeasureError, match="both sides"):
        retiming_margin(RING * np.arange(5), [(10e-9, 10.1e-9)], RING)
