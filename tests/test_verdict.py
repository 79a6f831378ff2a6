from dryss.loop import verdict

MET = {"phase_pp_ps": 3.2, "frequency_error_ppm": 4.0, "spur_dbc": -50.0, "power_mw": 7.0}


def row(lines, name):
    return next(line for line in lines if line.split()[0] == name)


def test_typical_rows_met_and_locked():
    lines = verdict(MET, "tt")
    assert row(lines, "lock_typical").endswith("met")
    assert row(lines, "power").endswith("met")
    assert lines[-1] == "locked at tt: yes, by the rows lock and lock_frequency"


def test_phase_over_limit_is_not_locked():
    lines = verdict(MET | {"phase_pp_ps": 10.5}, "tt")
    assert row(lines, "lock").endswith("MISSED")
    assert row(lines, "lock_frequency").endswith("met")
    assert lines[-1].startswith("locked at tt: no")


def test_frequency_over_limit_is_not_locked():
    lines = verdict(MET | {"frequency_error_ppm": 101.0}, "ss")
    assert row(lines, "lock").endswith("met")
    assert row(lines, "lock_frequency").endswith("MISSED")
    assert lines[-1].startswith("locked at ss: no")


def test_typical_rows_left_out_at_other_corners():
    names = {line.split()[0] for line in verdict(MET, "ff")}
    assert "lock_typical" not in names and "power" not in names
    assert "lock" in names and "spur" in names


def test_spur_sign_is_held():
    assert row(verdict(MET | {"spur_dbc": -30.0}, "tt"), "spur").endswith("MISSED")
    assert row(verdict(MET | {"spur_dbc": -40.0}, "tt"), "spur").endswith("met")


def test_missing_figure_is_not_a_pass():
    lines = verdict({"spur_dbc": -50.0, "power_mw": 7.0}, "tt")
    assert "not measured" in row(lines, "lock")
    assert lines[-1].startswith("locked at tt: no")
