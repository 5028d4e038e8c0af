"""Bench clocks that list every edge."""

import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import clock_edges  # noqa: E402


@pytest.mark.parametrize("entry", clock_edges.DRIVES, ids=[entry[0] for entry in clock_edges.DRIVES])
def test_committed_drive_matches_its_generator(entry):
    name, title, comment, runs, tail, hold = entry
    with open(os.path.join(clock_edges.ROOT, name)) as handle:
        assert handle.read() == clock_edges.drive(title, comment, runs, tail, hold)


def times(runs, clock=20e-6, hold=None):
    """Corner times of the clock source in seconds, with clock as given."""
    values = []
    for expression, _ in clock_edges.corners(runs, hold):
        text = expression.strip("{}").replace("clock", repr(clock)).replace("u", "e-6").replace("n", "e-9")
        values.append(eval(text))
    return values


def test_corners_rise_and_fall_every_half_period_and_stay_in_order():
    values = times((("10u", 3),))
    assert values[:5] == pytest.approx([0, 10e-6, 10.005e-6, 20e-6, 20.005e-6])
    assert values[-1] == pytest.approx(60.005e-6)
    assert all(later > earlier for earlier, later in zip(values, values[1:]))
    levels = [level for _, level in clock_edges.corners((("10u", 3),))]
    assert levels[1:5] == ["0", "{vddl}", "{vddl}", "0"]


def test_a_stopped_clock_leaves_a_gap_and_restarts():
    values = times((("10u", 2), ("100u", 1)))
    assert values[8] == pytest.approx(40.005e-6)
    assert values[9] == pytest.approx(100e-6)
    assert len(values) == 1 + 4 * 3
    assert re.match(r"Vclk clk_src 0 PWL\(0 0\n\+ ", clock_edges.source((("10u", 1),)))


def test_a_held_gap_has_a_corner_every_step_and_stays_in_order():
    values = times((("10u", 2), ("100u", 1)), hold="200n")
    gap = [value for value in values if 40.005e-6 < value < 100e-6]
    assert len(gap) == 299
    steps = [later - earlier for earlier, later in zip([40.005e-6] + gap, gap + [100e-6])]
    assert max(steps) <= 200e-9 * (1 + 1e-9)
    assert all(later > earlier for earlier, later in zip(values, values[1:]))
    levels = [level for (time, level) in clock_edges.corners((("10u", 2), ("100u", 1)), "200n")[9:9 + 299]]
    assert set(levels) == {"0"}
