"""Clock edges that a run stepped over.

A bench clock edge is resolved when the run holds a time point at both of
its corners, so that the sampled clock passes from its low to its high level
within the edge's own rise time. An edge whose corners are not time points
is stretched over the whole step that crosses it, and every flip-flop then
acts late by up to that step.
"""

import argparse
import os
import sys

from celbal.residual import WaveError, read_waves

LOW, HIGH = 0.1, 0.9
# the edge time of the bench clocks that benches/clock_edges.py writes, s
RISE = 5e-9


def edges(time, clock):
    """Every edge as (direction, last time at the old level, first time at the new level).

    The levels are 10% and 90% of the clock's swing in the run.
    """
    bottom, top = min(clock), max(clock)
    if top - bottom <= 0:
        raise WaveError("the clock never switches")
    low, high = bottom + LOW * (top - bottom), bottom + HIGH * (top - bottom)

    found, level, left = [], None, None
    for when, value in zip(time, clock):
        if value <= low:
            if level == "high":
                found.append(("fall", left, when))
            level, left = "low", when
        elif value >= high:
            if level == "low":
                found.append(("rise", left, when))
            level, left = "high", when
    return found


def late(found, rise_time, tolerance=1e-3):
    """The edges of found whose sampled transition takes longer than the clock's own rise time."""
    if rise_time <= 0:
        raise WaveError("the clock's rise time must be positive")
    return [edge for edge in found if edge[2] - edge[1] > rise_time * (1 + tolerance)]


def missed(time, clock, rise_time, tolerance=1e-3):
    """Edges of a sampled clock that take longer than its own rise time."""
    return late(edges(time, clock), rise_time, tolerance)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waves", help="wrdata table with the columns time and clock, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--rise", type=float, default=RISE, help="the bench clock's edge time, s")
    args = parser.parse_args()

    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), args.waves)
    try:
        waves = read_waves(path, ("time", "clock"))
        found = edges(waves["time"], waves["clock"])
        stepped = late(found, args.rise)
    except WaveError as error:
        sys.exit("clock: {}".format(error))
    if not found:
        sys.exit("clock: {} holds no clock edge".format(path))

    print("clock: {} edges, {} without a time point at both corners".format(len(found), len(stepped)))
    for direction, left, right in stepped[:20]:
        print("clock: {} edge between {:.9g} and {:.9g} s".format(direction, left, right))
    print("clock_edges = {}".format(len(found)))
    print("clock_edges_missed = {}".format(len(stepped)))


if __name__ == "__main__":
    main()
