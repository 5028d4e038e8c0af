#!/usr/bin/env python3
"""Model bench: block runs give the parameters, the model predicts, the channel answers."""

import os
import sys

sys.path.insert(0, os.getcwd())

from celbal import clock, residual  # noqa: E402
from celbal.blocks import BlockError, figure, prepare, simulate, sink_currents  # noqa: E402
from celbal.model import LOWER, NOMINAL, RAISE, bridge_charge, change_per_period  # noqa: E402

CODE = 31
# the drive's unit_excess, 1% of the code-31 current
EXCESS = 2.48e-6
PERIODS = 3
RS = 1000


def records(name, deck, params, waves):
    """Residual at every strobe of a run of a few periods, and its clock edges stepped over if it has a clock."""
    simulate(name, deck, dict(params, periods=PERIODS))
    columns = residual.read_waves(os.path.join(os.environ["SIGNOFF_DIR"], waves))
    found = residual.measure(columns, 0.5)
    if len(found) != PERIODS:
        raise BlockError("{}: {} periods measured where the run has {}".format(name, len(found), PERIODS))
    late = len(clock.missed(columns["time"], columns["clock"], clock.RISE)) if "clock" in columns else 0
    return [record["residual"] for record in found], late


def main():
    prepare(os.environ["SIGNOFF_DIR"], os.getcwd(), os.environ["PDK_ROOT"])

    # sink currents of the code in use and the code below it
    print("model: sink run, codes {} and {} in each leg state".format(CODE - 1, CODE), flush=True)
    output = simulate("sink", "benches/model_sink.sp", {"first_code": CODE - 1, "last_code": CODE, "vload": 1.0})
    sink = sink_currents(output, range(CODE - 1, CODE + 1))
    channel = sink.channel(CODE)

    # both comparators in their channel roles
    print("model: comparator run, HI and LO trip points", flush=True)
    output = simulate("comparator", "benches/model_comparator.sp", {})
    if figure(output, "bracket_ok") != 1:
        raise BlockError("a comparator trip point lies outside the search range")
    channel.offset_hi = figure(output, "offset_hi_mv") * 1e-3
    channel.offset_lo = figure(output, "offset_lo_mv") * 1e-3

    # bridge and sink alone, nominal legs and no excess
    print("model: bridge run, {} periods with no excess".format(PERIODS), flush=True)
    settled, _ = records("bridge", "benches/model_bridge.sp", {"code": CODE, "rs": RS}, "bridge.dat")
    channel.bridge_charge = bridge_charge(channel, settled)

    print("sink_ua = {:.4f}".format(channel.current * 1e6))
    print("dac_step_ua = {:.4f}".format(sink.dac_step(CODE) * 1e6))
    print("leg_up_pct = {:.4f}".format(channel.leg_up * 100))
    print("leg_down_pct = {:.4f}".format(channel.leg_down * 100))
    print("offset_hi_mv = {:.4f}".format(channel.offset_hi * 1e3))
    print("offset_lo_mv = {:.4f}".format(channel.offset_lo * 1e3))
    print("bridge_pc = {:.3f}".format(channel.bridge_charge * 1e12), flush=True)

    # channel against model in each balance state, 1% cathodic excess
    base = {"code": CODE, "excess": 1, "rs": RS, "start": 0}
    states = (
        (NOMINAL, {"balance": 0, "test": 0, "test_leg": 0}),
        (RAISE, {"balance": 1, "test": 1, "test_leg": 1}),
        (LOWER, {"balance": 1, "test": 1, "test_leg": 0}),
    )
    errors, missed = [], 0
    for state, values in states:
        print("model: channel run, {} state".format(state), flush=True)
        found, late = records(state, "benches/model_channel.sp", dict(base, **values), "channel.dat")
        transistors = change_per_period(found)
        missed += late
        predicted = change_per_period(channel.run(PERIODS, cathodic_excess=EXCESS / channel.current, forced=state))
        error = abs(predicted - transistors) / abs(transistors) * 100.0
        errors.append(error)
        print("{}: transistors {:+.3f} mV, model {:+.3f} mV a period, error {:.3f}%".format(
            state, transistors * 1e3, predicted * 1e3, error), flush=True)
    print("clock_edges_missed = {}".format(missed))
    print("agreement_pct = {:.3f}".format(max(errors)))


if __name__ == "__main__":
    try:
        main()
    except (BlockError, residual.WaveError, KeyError, OSError, ValueError) as error:
        print("model: {}".format(error), file=sys.stderr)
        sys.exit(1)
