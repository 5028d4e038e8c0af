"""Charge-balance model against hand-worked periods."""

import pytest

from celbal.model import Channel, LOWER, NOMINAL, RAISE, Sink, bridge_charge, change_per_period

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


def test_sink_gives_the_step_and_legs_of_each_code():
    sink = Sink(nominal={30: 240e-6, 31: 248e-6}, raised={30: 247.2e-6, 31: 256e-6},
                lowered={30: 234e-6, 31: 240e-6})
    assert sink.dac_step(31) == pytest.approx(8e-6)
    assert sink.leg_up(31) == pytest.approx(8 / 248)
    assert sink.leg_down(31) == pytest.approx(8 / 248)
    assert sink.leg_up(30) == pytest.approx(0.03)
    assert sink.leg_down(30) == pytest.approx(0.025)
    channel = sink.channel(30, offset_hi=1e-3)
    assert (channel.current, channel.leg_up, channel.leg_down) == pytest.approx((240e-6, 0.03, 0.025))
    assert channel.offset_hi == 1e-3


def test_bridge_charge_is_recovered_from_nominal_periods():
    for charge in (47e-12, -94e-12):
        channel = Channel(current=248e-6, bridge_charge=charge)
        residuals = channel.run(4, start=0.2, forced=NOMINAL)
        assert bridge_charge(Channel(current=248e-6), [0.2] + residuals) == pytest.approx(charge, rel=1e-9)


def test_bridge_charge_leaves_out_the_rf_decay():
    # 0.2 V decays by about 0.136 mV a period, which is not bridge charge
    channel = Channel(current=248e-6)
    residuals = channel.run(3, start=0.2, forced=NOMINAL)
    assert change_per_period([0.2] + residuals) == pytest.approx(-0.2 * 320e-6 / 0.47, rel=3e-3)
    assert bridge_charge(channel, [0.2] + residuals) == pytest.approx(0.0, abs=1e-18)


def test_bridge_charge_needs_two_records():
    with pytest.raises(ValueError):
        bridge_charge(ideal(), [0.01])
