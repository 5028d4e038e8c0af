"""Long pulse trains against hand-worked bands."""

import math
import os

import pytest

from celbal import trains
from celbal.model import Channel, Sink

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
STEP = 248e-6 * 100e-6 / 47e-9     # one phase's charge on Cdl, 0.5277 V
DECAY = math.exp(-320e-6 / (10e6 * 47e-9))


def ideal(**settings):
    return Channel(current=248e-6, rf=1e30, **settings)


def test_no_excess_keeps_the_start_less_the_rf_decay():
    channel = Channel(current=248e-6)
    for start in (0.02, -0.02):
        assert trains.worst_settled(channel, 500, 1, start=start) == pytest.approx(0.02 * DECAY ** 500, rel=1e-9)
    residuals = channel.run(3, start=0.01)
    assert residuals == pytest.approx([0.01 * DECAY, 0.01 * DECAY ** 2, 0.01 * DECAY ** 3], rel=1e-12)


def test_cathodic_excess_settles_in_its_band():
    # steps of -0.01 STEP reach -0.05 STEP, past -25 mV, and a raise of +0.02 STEP follows
    residuals = ideal().run(2000, cathodic_excess=0.01)[-900:]
    assert min(residuals) == pytest.approx(-0.05 * STEP)
    assert max(residuals) == pytest.approx(-0.03 * STEP)
    assert trains.worst_settled(ideal(), 2000, 900, cathodic_excess=0.01) == pytest.approx(0.05 * STEP)


def test_anodic_excess_settles_in_its_band():
    residuals = ideal().run(2000, anodic_excess=0.01)[-900:]
    assert max(residuals) == pytest.approx(0.05 * STEP)
    assert min(residuals) == pytest.approx(0.03 * STEP)


def test_offset_widens_the_band_on_its_own_side():
    # LO at -28.09 mV: -0.05 STEP (-26.4 mV) no longer trips, -0.06 STEP does
    assert trains.worst_settled(ideal(offset_lo=3.09e-3), 2000, 900, cathodic_excess=0.01) == \
        pytest.approx(0.06 * STEP)
    assert trains.worst_settled(ideal(offset_hi=3.09e-3), 2000, 900, cathodic_excess=0.01) == \
        pytest.approx(0.05 * STEP)
    assert trains.worst_settled(ideal(offset_hi=3.09e-3), 2000, 900, anodic_excess=0.01) == \
        pytest.approx(0.06 * STEP)


def test_two_percent_excess_settles_within_one_step_of_the_threshold():
    # -0.02 STEP steps: -10.6, -21.1, -31.7 mV, then +0.01 STEP back to -26.4 and -21.1
    residuals = ideal().run(2000, cathodic_excess=0.02)[-900:]
    assert min(residuals) == pytest.approx(-0.06 * STEP)
    assert max(residuals) == pytest.approx(-0.04 * STEP)


def test_code_rows_take_the_worst_offset_signs_on_each_side():
    sink = Sink(nominal={31: 248e-6}, raised={31: 248e-6 * 1.03}, lowered={31: 248e-6 * 0.97})
    row = trains.code_rows(sink, 3.09e-3, 1000, 900, [31])[0]
    # with Rf the walk no longer repeats, so the worst lies within one excess step past the widened threshold
    for name, side in (("cathodic 1%", 1), ("anodic 1%", 0)):
        assert 28.09e-3 < row["worst"][name] <= 28.09e-3 + 0.01 * STEP
        assert row["signs"][name][side] == 1
    assert 28.09e-3 < row["worst"]["cathodic 2%"] <= 28.09e-3 + 0.02 * STEP


def test_restart_returns_at_the_hand_worked_period():
    # raise and 1% cathodic excess: +0.02 STEP a period from -528 mV after one nominal period
    channel = ideal()
    first = -0.528 - 0.01 * STEP
    expected = 1 + math.ceil((-0.05 - first) / (0.02 * STEP))
    assert trains.return_periods(channel, 200, -0.528, cathodic_excess=0.01) == expected
    # lower and 1% anodic excess: -0.02 STEP a period from +528 mV
    assert trains.return_periods(channel, 200, 0.528, anodic_excess=0.01) == expected
    assert trains.return_periods(channel, 5, -0.528, cathodic_excess=0.01) is None


def test_misses_name_a_leg_below_the_excess():
    rows = [{"code": code, "leg_up": leg, "leg_down": 0.03,
             "worst": {"cathodic 1%": worst, "cathodic 2%": 0.01, "anodic 1%": 0.01, "anodic 2%": 0.01}}
            for code, leg, worst in ((1, 0.009, 0.2), (2, 0.03, 0.04))]
    for order in (rows, rows[::-1]):
        found = trains.misses(order)
        assert [(code, name) for code, name, _, _ in found] == [(1, "cathodic 1%")]
        assert "no larger than the excess" in found[0][3]


def test_sink_table_reads_every_code():
    sink = trains.read_sink_table(os.path.join(CASES, "sink_codes.csv"))
    assert sink.nominal[31] == pytest.approx(248e-6)
    assert sink.dac_step(17) == pytest.approx(8e-6)
    assert sink.leg_up(5) == pytest.approx(0.03)
    assert sink.leg_down(5) == pytest.approx(0.03)


def test_sink_table_round_trip(tmp_path):
    sink = Sink(nominal={0: 0.0, 1: 8e-6}, raised={0: 0.0, 1: 8.3e-6}, lowered={0: 0.0, 1: 7.7e-6})
    path = str(tmp_path / "table.csv")
    trains.write_sink_table(path, sink, "round trip")
    assert trains.read_sink_table(path, codes=range(2)) == sink


@pytest.mark.parametrize("name", ["sink_codes_missing.csv", "sink_codes_garbled.csv", "sink_codes_twice.csv",
                                  "no_such_table.csv", "balanced.dat"])
def test_missing_or_garbled_sink_table_fails(name):
    with pytest.raises(trains.TableError):
        trains.read_sink_table(os.path.join(CASES, name))


def test_command_fails_on_a_garbled_table(tmp_path):
    out = str(tmp_path / "trains.rst")
    assert trains.main([os.path.join(CASES, "sink_codes_garbled.csv"), "--offset-mv", "3.09", "--corner", "tt",
                        "--offset-source", "a test", "--commit", "0000000", "--out", out]) == 1
    assert not os.path.exists(out)


def test_command_writes_the_page(tmp_path):
    out = str(tmp_path / "trains.rst")
    assert trains.main([os.path.join(CASES, "sink_codes.csv"), "--offset-mv", "3.09", "--corner", "tt",
                        "--offset-source", "a test", "--commit", "0000000", "--periods", "300", "--last", "200",
                        "--out", out]) == 0
    text = open(out).read()
    assert "at commit 0000000" in text and "corner tt" in text
    assert text.count('\n   "') == 31 + 4
    assert "No case exceeds 50 mV" in text
