"""Charge-balance model against hand-worked periods."""

import pytest

from celbal.model import Channel, LOWER, NOMINAL, RAISE, change_per_period

STEP = 248e-6 * 100e-6 / 47e-9     # one phase's charge on Cdl, 0.5277 V


def ideal():
    return Channel(current=248e-6, rf=1e30)


def test_each_state_moves_the_residual_by_its_charge():
    channel = ideal()
    assert channel.step(0.0, NOMINAL, cathodic_excess=0.01) == pytest.approx(-0.01 * STEP)
    assert channel.step(0.0, RAISE, cathodic_excess=0.01) == pytest.approx(0.02 * STEP)
    assert channel.step(0.0, LOWER, cathodic_excess=0.01) == pytest.approx(-0.04 * STEP)
    assert channel.step(0.0, NOMINAL, anodic_excess=0.01) == pytest.approx(0.01 * STEP)


def test_unequal_legs_are_kept_apart():
    channel = Channel(current=248e-6, leg_up=0.02, leg_down=0.04, rf=1e30)
    assert channel.step(0.0, RAISE) == pytest.approx(0.02 * STEP)
    assert channel.step(0.0, LOWER) == pytest.approx(-0.04 * STEP)


def test_bridge_charge_and_rf_enter_with_their_signs():
    channel = Channel(current=248e-6, bridge_charge=47e-12, rf=1e30)
    assert channel.step(0.0, NOMINAL) == pytest.approx(1e-3)
    leaky = Channel(current=248e-6)
    decay = 320e-6 / (10e6 * 47e-9)
    assert leaky.step(0.1, NOMINAL) == pytest.approx(0.1 * (1 - decay), rel=1e-6)


def test_decisions_follow_the_window_and_offsets():
    channel = ideal()
    assert channel.decide(0.026) == LOWER
    assert channel.decide(-0.026) == RAISE
    assert channel.decide(0.024) == NOMINAL
    shifted = Channel(current=248e-6, offset_hi=0.005, offset_lo=-0.005)
    assert shifted.decide(0.026) == NOMINAL
    assert shifted.decide(-0.021) == RAISE


def test_loop_holds_a_cathodic_excess_inside_the_band():
    residuals = ideal().run(60, cathodic_excess=0.01)
    settled = residuals[20:]
    # five excess steps reach past -25 mV, and a raise of two steps follows
    assert min(settled) == pytest.approx(-0.05 * STEP)
    assert max(settled) == pytest.approx(-0.03 * STEP)
    assert min(settled) > -0.0305
    assert max(settled) < -0.0140


def test_loop_holds_an_anodic_excess_inside_the_band():
    residuals = ideal().run(60, anodic_excess=0.01)
    assert max(residuals[20:]) < 0.0305
    assert min(residuals[20:]) > 0.0140


def test_forced_state_and_balance_off_ignore_the_comparators():
    channel = ideal()
    walked = channel.run(10, cathodic_excess=0.01, balance=False)
    assert walked[-1] == pytest.approx(-0.10 * STEP)
    raised = channel.run(3, cathodic_excess=0.01, forced=RAISE)
    assert change_per_period(raised) == pytest.approx(0.02 * STEP)


def test_change_per_period_needs_two_records():
    with pytest.raises(ValueError):
        change_per_period([0.01])
