"""Clock edges that a run stepped over."""

import subprocess
import sys

import pytest

from celbal.clock import edges, missed
from celbal.residual import WaveError

EDGE = 5e-9
VDDL = 1.2


def sampled(stepped_over=(), inside=()):
    """A 20 us clock from 10 us, four edges, each edge's corners as time points unless stepped over.

    An edge in stepped_over is crossed by one 100 ns step; an edge in inside
    also gets a point in its middle.
    """
    time, clock = [0.0], [0.0]
    for index in range(4):
        start = 10e-6 + index * 10e-6
        low, high = (0.0, VDDL) if index % 2 == 0 else (VDDL, 0.0)
        if index in stepped_over:
            time += [start - 50e-9, start + 50e-9]
            clock += [low, high]
        else:
            time += [start, start + EDGE]
            clock += [low, high]
            if index in inside:
                time.insert(-1, start + EDGE / 2)
                clock.insert(-1, VDDL / 2)
        time.append(start + 5e-6)
        clock.append(high)
    return time, clock


def test_resolved_edges_are_not_missed():
    time, clock = sampled(inside=(1,))
    assert [edge[0] for edge in edges(time, clock)] == ["rise", "fall", "rise", "fall"]
    assert missed(time, clock, EDGE) == []


@pytest.mark.parametrize("index, direction", [(0, "rise"), (1, "fall"), (3, "fall")])
def test_an_edge_crossed_by_one_step_is_missed(index, direction):
    time, clock = sampled(stepped_over=(index,))
    found = missed(time, clock, EDGE)
    assert len(found) == 1
    assert found[0][0] == direction
    assert found[0][2] - found[0][1] == pytest.approx(100e-9)


def test_every_stepped_edge_counts():
    time, clock = sampled(stepped_over=(0, 2, 3))
    assert len(missed(time, clock, EDGE)) == 3


def test_a_rise_time_half_the_clock_s_misses_every_edge():
    time, clock = sampled()
    assert len(missed(time, clock, EDGE / 2)) == 4


def test_a_clock_that_never_switches_fails():
    with pytest.raises(WaveError):
        edges([0.0, 1e-6, 2e-6], [0.0, 0.0, 0.0])


def test_a_rise_time_of_zero_fails():
    time, clock = sampled()
    with pytest.raises(WaveError):
        missed(time, clock, 0.0)


def write(path, time, clock, names="time clock"):
    lines = [" " + names] + [" {:.10e} {:.10e}".format(when, value) for when, value in zip(time, clock)]
    path.write_text("\n".join(lines) + "\n")


def run(path):
    return subprocess.run([sys.executable, "-m", "celbal.clock", str(path)], capture_output=True, text=True)


def test_command_prints_the_count(tmp_path):
    time, clock = sampled(stepped_over=(2,))
    write(tmp_path / "run.dat", time, clock)
    result = run(tmp_path / "run.dat")
    assert result.returncode == 0, result.stderr
    assert "clock_edges = 4" in result.stdout
    assert "clock_edges_missed = 1" in result.stdout


@pytest.mark.parametrize("names", ["time work", "time clock"])
def test_command_fails_on_a_missing_column_or_file(tmp_path, names):
    time, clock = sampled()
    if names == "time work":
        write(tmp_path / "run.dat", time, clock, names)
    assert run(tmp_path / "run.dat").returncode != 0
