import numpy
import pytest

from dryss import range_sweep

from dryss.range_sweep import RangeSweepError, missed_rows, summary

BOUNDS = {"range_low": ("max", 0.6), "range_high": ("min", 1.2), "band_overlap": ("min", 3)}


def geometric_table(ratio=0.9):
    """Bands that fall by a fixed ratio a code, each spanning 0.8 to 1.6 GHz at band 0."""
    return {band: (0.8 * ratio ** band, 1.2 * ratio ** band, 1.6 * ratio ** band) for band in range(16)}


# RANGE, OVERLAP AND STEP

def test_equal_bands_overlap_fully_and_do_not_step():
    found = summary({band: (1.0, 1.5, 2.0) for band in range(16)})
    assert found["lowest_ghz"] == 1.0
    assert found["highest_ghz"] == 2.0
    assert found["overlap_min_pct"] == pytest.approx(100.0)
    assert found["band_step_min_pct"] == pytest.approx(0.0)
    assert found["stalled_points"] == 0


def test_geometric_bands():
    found = summary(geometric_table())
    assert found["lowest_ghz"] == pytest.approx(0.8 * 0.9 ** 15)
    assert found["highest_ghz"] == pytest.approx(1.6)
    # The next band's top over this band's bottom: 1.6 x 0.9 / 0.8 - 1
    assert found["overlap_min_pct"] == pytest.approx(80.0)
    assert found["band_step_min_pct"] == pytest.approx((1 / 0.9 - 1) * 100)


def test_least_overlap_and_step_come_from_the_worst_pair():
    table = geometric_table()
    bottom, middle, top = table[7]
    table[7] = (1.3 * bottom, middle, top)
    found = summary(table)
    # Band 7's bottom against band 8's top: 1.6 x 0.9 / (0.8 x 1.3) - 1
    assert found["overlap_min_pct"] == pytest.approx((1.44 / 1.04 - 1) * 100)
    # Band 6's centre against band 7's, which rose by the square root of 1.3
    assert found["band_step_min_pct"] == pytest.approx((1 / (0.9 * 1.3 ** 0.5) - 1) * 100)


def test_middle_level_counts_in_the_range_only():
    table = geometric_table()
    table[15] = (table[15][0], 0.1, table[15][2])
    table[0] = (table[0][0], 2.5, table[0][2])
    found = summary(table)
    assert found["lowest_ghz"] == 0.1
    assert found["highest_ghz"] == 2.5
    assert found["overlap_min_pct"] == pytest.approx(80.0)
    assert found["band_step_min_pct"] == pytest.approx((1 / 0.9 - 1) * 100)


# STALLED POINTS

def test_stalled_bottom_is_left_out_of_range_and_overlap():
    table = geometric_table()
    table[0] = (0.0, table[0][1], table[0][2])
    found = summary(table)
    assert found["stalled_points"] == 1
    assert found["lowest_ghz"] == pytest.approx(0.8 * 0.9 ** 15)
    assert found["overlap_min_pct"] == pytest.approx(80.0)
    # Band 0 has no centre, so the band search's order breaks there, as the tuning bench reads it.
    assert found["band_step_min_pct"] == pytest.approx(-100.0)


def test_stalled_top_of_the_slowest_band_drops_its_step():
    table = geometric_table()
    table[15] = (table[15][0], table[15][1], 0.0)
    found = summary(table)
    assert found["stalled_points"] == 1
    assert found["overlap_min_pct"] == pytest.approx(80.0)
    assert found["band_step_min_pct"] == pytest.approx((1 / 0.9 - 1) * 100)


def test_all_stalled_gives_no_figures():
    found = summary({band: (0.0, 0.0, 0.0) for band in range(16)})
    assert found == {"lowest_ghz": None, "highest_ghz": None, "overlap_min_pct": None, "band_step_min_pct": None,
                     "stalled_points": 48}


def test_missing_band_is_refused():
    table = geometric_table()
    del table[9]
    with pytest.raises(RangeSweepError):
        summary(table)


# ROWS

def test_rows_met_at_their_limits():
    figures = {"lowest_ghz": 0.6, "highest_ghz": 1.2, "overlap_min_pct": 3.0}
    assert missed_rows(figures, BOUNDS) == []


@pytest.mark.parametrize("figure, value, row", [("lowest_ghz", 0.61, "range_low"), ("highest_ghz", 1.19, "range_high"),
                                                ("overlap_min_pct", 2.9, "band_overlap")])
def test_each_row_missed(figure, value, row):
    figures = {"lowest_ghz": 0.5, "highest_ghz": 1.5, "overlap_min_pct": 10.0} | {figure: value}
    assert missed_rows(figures, BOUNDS) == [row]


def test_missing_figures_miss_their_rows():
    figures = summary({band: (0.0, 0.0, 0.0) for band in range(16)})
    assert missed_rows(figures, BOUNDS) == ["range_low", "range_high", "band_overlap"]


# LATE FREQUENCY
def steady_edges(frequency, stop, start=3e-9):
    period = 1 / frequency
    return numpy.arange(start, stop - period / 2, period)


def test_a_steady_ring_reads_its_frequency_without_drift():
    value, drift = range_sweep.late_frequency(steady_edges(1e9, 50e-9), 50e-9)
    assert value == pytest.approx(1e9, rel=1e-6)
    assert abs(drift) < 1e-6


def test_a_ring_that_dies_out_before_the_end_is_stalled():
    edges = steady_edges(0.7e9, 20e-9)
    assert range_sweep.late_frequency(edges, 50e-9) == (0.0, None)


def test_a_ring_still_speeding_up_is_read_late_and_marked_drifting():
    periods = numpy.linspace(1.2e-9, 0.9e-9, 60)
    edges = 3e-9 + numpy.cumsum(periods)
    value, drift = range_sweep.late_frequency(edges, edges[-1] + 0.5e-9)
    assert value > 1.05e9
    assert drift > range_sweep.DRIFT_PCT
    assert range_sweep.unsettled(drift)


def test_three_edges_are_a_stalled_point():
    assert range_sweep.late_frequency(numpy.array([1e-9, 2e-9, 3e-9]), 3.5e-9) == (0.0, None)
