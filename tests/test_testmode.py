"""Threshold implied by test-mode runs of known decisions."""

import os

import pytest

from celbal import residual, testmode

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
STEP = 0.03 * 248e-6 * 100e-6 / 47e-9


def waves(name, required=testmode.REQUIRED):
    return residual.read_waves(os.path.join(CASES, name), required)


def test_leg_step_at_code_31():
    assert testmode.leg_step(31) == pytest.approx(15.83e-3, rel=1e-3)
    assert testmode.leg_step(1) == pytest.approx(STEP / 31)


def test_walk_up_counts_periods_to_dec_hi():
    direction, start, residuals, periods = testmode.count_periods(waves("testmode_up.dat"), 0.5)
    assert (direction, periods) == (1, 3)
    assert start == pytest.approx(-20e-3, abs=1e-9)
    assert residuals == pytest.approx([-4.2e-3, 11.6e-3, 27.4e-3, 43.2e-3], abs=1e-9)
    assert testmode.implied_threshold(start, periods, STEP, direction) == pytest.approx(19.575e-3, abs=1e-5)


def test_walk_down_counts_periods_to_dec_lo():
    direction, start, _, periods = testmode.count_periods(waves("testmode_down.dat"), 0.5)
    assert (direction, periods) == (-1, 3)
    assert testmode.implied_threshold(start, periods, STEP, direction) == pytest.approx(-19.575e-3, abs=1e-5)


def test_decision_on_the_other_pin_is_not_counted():
    with pytest.raises(residual.WaveError, match="no decision"):
        testmode.count_periods(waves("testmode_wrong_pin.dat"), 0.5)


def test_error_in_steps_from_the_printout(capsys):
    assert testmode.main([os.path.join(CASES, "testmode_up.dat"), "--code", "31"]) == 0
    printed = capsys.readouterr().out
    assert "periods = 3" in printed
    assert "threshold_error_steps = 0.343" in printed


def test_missing_decision_columns_fail(capsys):
    assert testmode.main([os.path.join(CASES, "balanced.dat"), "--code", "31"]) == 1
    assert "missing columns" in capsys.readouterr().err
