from dryss.loop import verdict

MET = {"phase_pp_ps": 3.2, "frequency_error_ppm": 4.0, "spur_dbc": -50.0, "power_mw": 7.0}


def row(lines, name):
    return next(line for line in lines if line.split()[0] == name)


def test_typical_rows_met_and_locked():
    lines = verdict(MET, "tt")
    assert row(lines, "lock_typical").endswith("met")
    assert row(lines, "power").endswith("met")
    assert lines[-1] == "locked at tt, N = 24: yes, by the rows lock and lock_frequency"


def test_phase_over_limit_is_not_locked():
    lines = verdict(MET | {"phase_pp_ps": 10.5}, "tt")
    assert row(lines, "lock").endswith("MISSED")
    assert row(lines, "lock_frequency").endswith("met")
    assert lines[-1].startswith("locked at tt, N = 24: no")


def test_frequency_over_limit_is_not_locked():
    lines = verdict(MET | {"frequency_error_ppm": 101.0}, "ss")
    assert row(lines, "lock").endswith("met")
    assert row(lines, "lock_frequency").endswith("MISSED")
    assert lines[-1].startswith("locked at ss, N = 24: no")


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
    assert lines[-1].startswith("locked at tt, N = 24: no")


def test_n12_held_to_its_own_rows():
    n12 = {"phase_pp_n12_ps": 3.2, "frequency_error_n12_ppm": 4.0, "step_error_n12_pct": 25.0}
    lines = verdict(n12, "ss", 12)
    assert row(lines, "lock_n12").endswith("met")
    assert row(lines, "model_agreement_n12").endswith("MISSED")
    assert "lock" not in {line.split()[0] for line in lines}
    assert lines[-1] == "locked at ss, N = 12: yes, by the rows lock_n12 and lock_frequency_n12"


def test_n12_phase_over_limit_is_not_locked():
    lines = verdict({"phase_pp_n12_ps": 10.5, "frequency_error_n12_ppm": 4.0}, "tt", 12)
    assert row(lines, "lock_n12").endswith("MISSED")
    assert lines[-1].startswith("locked at tt, N = 12: no")


def test_other_n_held_to_the_specification_rows():
    lines = verdict(MET, "tt", 18)
    assert lines[0].startswith("N = 18")
    assert row(lines, "lock").endswith("met")
    assert lines[-1] == "locked at tt, N = 18: yes, by the rows lock and lock_frequency"
