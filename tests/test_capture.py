"""Capture range against hand-worked walks."""

import os

import pytest

from celbal import capture
from celbal.model import Sink

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
# 235 uA for 100 us on 47 nF is 0.5 V a phase
CURRENT = 235e-6
STEP = 0.5


def sink(leg_up=0.03, leg_down=0.03, current=CURRENT):
    return Sink(nominal={31: current}, raised={31: current * (1 + leg_up)}, lowered={31: current * (1 - leg_down)})


def test_walk_rate_starts_at_the_first_residual_past_the_bound():
    residuals = [0.01, -0.03, -0.06, -0.08, -0.09]
    assert capture.walk_rate(residuals) == pytest.approx(-0.015)
    assert capture.walk_rate(residuals, periods=1) == pytest.approx(-0.02)
    assert capture.walk_rate([0.01, 0.04, 0.049]) is None
    assert capture.walk_rate([0.01, 0.04, 0.051]) is None


def test_four_percent_walks_out_by_one_percent_a_period():
    # past the threshold the leg is on every period, so 4% - 3% of a phase remains
    for side, sign in (("cathodic", -1), ("anodic", 1)):
        result = capture.case(sink(), 31, side, 0.04, 2.68e-3, 300, 100, rf=1e30)
        assert not result["held"]
        assert result["rate"] == pytest.approx(sign * 0.01 * STEP)


def test_unequal_legs_set_each_side_apart():
    # leg_up 2.6% corrects the cathodic side, leg_dn 3.6% the anodic side
    row = capture.code_rows(sink(leg_up=0.026, leg_down=0.036), 2.68e-3, 300, 100, [31], rf=1e30)[0]
    cathodic, anodic = row["sides"]["cathodic"], row["sides"]["anodic"]
    assert cathodic["held"] == 0.025
    assert cathodic["fixed"] == pytest.approx(0.025 * CURRENT)
    assert cathodic["beyond"] == 0.0275
    assert cathodic["cases"][0.0275]["rate"] == pytest.approx(-0.0015 * STEP)
    assert cathodic["cases"][0.04]["rate"] == pytest.approx(-0.014 * STEP)
    assert anodic["held"] == 0.035
    assert anodic["fixed"] == pytest.approx(0.035 * CURRENT)
    assert anodic["cases"][0.0375]["rate"] == pytest.approx(0.0015 * STEP)
    assert anodic["cases"][0.04]["rate"] == pytest.approx(0.004 * STEP)


def test_the_widened_window_is_the_worst_sign():
    # 13 mV steps from 0: LO at -27.68 mV trips at -52 mV, LO at -22.32 mV at -26 mV and then never below -48 mV
    for offset in (2.68e-3, -2.68e-3):
        result = capture.case(sink(current=470e-6), 31, "cathodic", 0.026, offset, 300, 100, rf=1e30)
        assert result["worst"] == pytest.approx(0.052)
        assert not result["held"]


def test_largest_held_stops_at_the_first_miss_in_either_order():
    cases = {0.01: {"held": True}, 0.0125: {"held": False}, 0.015: {"held": True}}
    assert capture.largest_held(cases) == 0.01
    assert capture.largest_held(dict(reversed(list(cases.items())))) == 0.01
    assert capture.largest_held({0.01: {"held": False}, 0.0125: {"held": True}}) is None


def test_check_case_takes_the_bench_excess_with_its_sign():
    # -4 units of 2.48 uA at 248 uA is a 4% anodic excess; Rf takes about 0.1 mV a period off the walk
    table = sink(current=248e-6)
    step = 248e-6 * 100e-6 / 47e-9
    anodic = capture.check(table, -4, 15, 0.0, 0.0, 0.0)
    cathodic = capture.check(table, 4, 15, 0.0, 0.0, 0.0)
    assert anodic[-1] - anodic[-2] == pytest.approx(0.01 * step, rel=0.03)
    assert cathodic[-1] - cathodic[-2] == pytest.approx(-0.01 * step, rel=0.03)
    assert anodic[0] == pytest.approx(0.04 * step, rel=1e-3)


def test_loop_log_reads_every_period():
    residuals = capture.read_loop_log(os.path.join(CASES, "capture_loop.log"))
    assert len(residuals) == 15
    assert residuals[0] == pytest.approx(0.02110)
    assert residuals[-1] == pytest.approx(0.10885)


@pytest.mark.parametrize("name", ["capture_loop_gap.log", "capture_loop_garbled.log", "no_such.log"])
def test_missing_or_garbled_loop_log_fails(name):
    with pytest.raises(capture.LogError):
        capture.read_loop_log(os.path.join(CASES, name))


def arguments(out, table="sink_codes.csv", log="capture_loop.log"):
    return [os.path.join(CASES, table), "--offset-mv", "2.68", "--offset-source", "a test", "--corner", "tt",
            "--commit", "0000000", "--periods", "200", "--last", "100", "--bridge-pc", "8.25",
            "--bridge-source", "a test", "--check-offset-mv", "0.005", "0.005",
            "--loop-log", os.path.join(CASES, log), "--loop-excess", "-4", "--loop-commit", "0000000",
            "--loop-command", "a command", "--out", out]


@pytest.mark.parametrize("table, log", [("sink_codes_garbled.csv", "capture_loop.log"),
                                        ("sink_codes.csv", "capture_loop_garbled.log")])
def test_command_fails_on_a_bad_input(tmp_path, table, log):
    out = str(tmp_path / "capture.rst")
    assert capture.main(arguments(out, table, log)) == 1
    assert not os.path.exists(out)


def test_command_writes_the_page(tmp_path):
    # 100 periods do not carry the slow walks at codes 1 to 3 past 50 mV, which 10,000 do
    out = str(tmp_path / "capture.rst")
    assert capture.main(arguments(out)) == 0
    text = open(out).read()
    assert "at commit 0000000" in text and "corner tt" in text
    assert text.count('\n   "') == 31 + 15
    assert "3.00% at codes 4 to 31" in text
    assert "passes 50 mV after period 3 on transistors" in text
