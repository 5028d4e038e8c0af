"""Residual and charge measurement on pulse trains of known charge."""

import os

import pytest

from celbal import residual

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def records(name):
    return residual.measure(residual.read_waves(case(name)), threshold=0.5)


def test_charge_per_phase_matches_the_train():
    for record in records("balanced.dat"):
        assert record["cathodic"] == pytest.approx(-24.8e-9, rel=1e-4)
        assert record["anodic"] == pytest.approx(24.8e-9, rel=1e-4)


def test_excess_shows_in_the_anodic_charge_only():
    record = records("excess.dat")[0]
    assert record["cathodic"] == pytest.approx(-24.8e-9, rel=1e-4)
    assert record["anodic"] == pytest.approx(25.048e-9, rel=1e-4)


def test_residual_is_read_at_the_rising_strobe_edge():
    # the train moves the residual by 7 mV at the falling edge
    values = [record["residual"] for record in records("balanced.dat")]
    assert values == pytest.approx([-10e-3, -20e-3, 30e-3], abs=1e-6)


def test_residual_sign_is_work_minus_ret():
    first = records("balanced.dat")[0]
    assert first["residual"] < 0


def test_worst_residual_in_either_order():
    forward = residual.worst_residual(records("excess.dat"), last=2)
    reverse = residual.worst_residual(records("excess_reversed.dat"), last=2)
    assert forward == pytest.approx(45e-3, abs=1e-6)
    assert reverse == pytest.approx(45e-3, abs=1e-6)


def test_worst_residual_looks_only_at_the_last_periods():
    assert residual.worst_residual(records("balanced.dat"), last=2) == pytest.approx(30e-3, abs=1e-6)
    assert residual.worst_residual(records("balanced.dat"), last=1) == pytest.approx(30e-3, abs=1e-6)
    with pytest.raises(residual.WaveError, match="periods measured"):
        residual.worst_residual(records("balanced.dat"), last=4)


def test_main_prints_every_period_and_the_figure(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert residual.main([case("balanced.dat"), "--periods", "3", "--last", "2"]) == 0
    out = capsys.readouterr().out
    assert out.count("period ") == 3
    assert "residual_mv = 30.000" in out
    assert "charge_anodic_nc = 24.80" in out


def test_main_fails_on_a_wrong_period_count(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert residual.main([case("balanced.dat"), "--periods", "15"]) == 1
    assert "3 periods measured" in capsys.readouterr().err


@pytest.mark.parametrize("name, message", [
    ("missing.dat", "no such waveform file"),
    ("no_strobe_column.dat", "missing columns strobe"),
    ("garbled.dat", "not a number"),
    ("truncated.dat", "fields where the header has"),
    ("backwards_time.dat", "time goes backwards"),
])
def test_bad_input_fails_clearly(name, message, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(residual.WaveError, match=message):
        residual.read_waves(case(name))
    assert residual.main([case(name), "--periods", "3"]) == 1
    assert message in capsys.readouterr().err


def test_off_switch_charge_counts_each_switch_only_while_off(capsys, monkeypatch):
    # 1 pC through SWP_R in the anodic phase, 2 pC through park in the
    # cathodic phase, 5 nA through SWP_W for the 120 us before the anodic phase;
    # the 1 ns edge of SWP_R's on current adds about 0.04 pC
    expected = 1e-12 + 2e-12 + 0.6e-12
    found = [record["off"] for record in records("offswitch.dat")]
    assert found == pytest.approx([expected, expected], rel=2e-2)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert residual.main([case("offswitch.dat"), "--periods", "2", "--last", "2", "--offswitch"]) == 0
    out = capsys.readouterr().out
    assert "offswitch_mv = {:.4f}".format(max(found) / 47e-9 * 1e3) in out


def test_off_switch_columns_are_required_when_asked(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert residual.main([case("balanced.dat"), "--periods", "3", "--offswitch"]) == 1
    assert "missing columns i_swpr" in capsys.readouterr().err


def test_last_strobe_counts_when_the_run_ends_during_it():
    values = [record["residual"] for record in records("open_strobe.dat")]
    assert values == pytest.approx([-12e-3, 21e-3], abs=1e-6)


def test_a_breakpoint_written_twice_changes_nothing():
    plain = records("balanced.dat")
    repeated = records("repeated_time.dat")
    for first, second in zip(plain, repeated):
        assert second["residual"] == pytest.approx(first["residual"], abs=1e-9)
        assert second["anodic"] == pytest.approx(first["anodic"], rel=1e-9)
