#!/usr/bin/env python3
"""Model bench: block runs give the parameters, the model predicts, the channel answers."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.getcwd())

from celbal import residual  # noqa: E402
from celbal.model import Channel, LOWER, NOMINAL, RAISE, change_per_period  # noqa: E402

PARENTS = ("netlist/celbal_dac.sp", "netlist/celbal_sink.sp", "netlist/celbal_logic.sp",
           "netlist/celbal_channel.sp")
EXCESS = 2.48e-6
PERIODS = 3
PERIOD = 320e-6
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class BenchError(RuntimeError):
    pass


def read(path):
    with open(path) as handle:
        return handle.read()


def without_includes(text):
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def with_params(text, values):
    """Set the value of each named parameter on the deck's own .param lines."""
    for name, value in values.items():
        pattern = re.compile(r"^(\.param\b[^\n]*?\b{}=)(\S+)".format(re.escape(name)), re.MULTILINE)
        text, count = pattern.subn(lambda match: match.group(1) + str(value), text)
        if count != 1:
            raise BenchError("parameter {} found {} times".format(name, count))
    return text


def with_stop(text, stop):
    text, count = re.subn(r"^tran (\S+) (\S+)", lambda match: "tran {} {:g}".format(match.group(1), stop),
                          text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError("the deck has {} tran lines".format(count))
    return text


def deck_body(path, title=True):
    """A bench deck without its title and its includes, with benches/*.inc inlined."""
    lines = read(path).splitlines()[1 if title else 0:]
    body = []
    for line in lines:
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match and match.group(1).startswith("benches/"):
            body.append(deck_body(match.group(1), title=False))
        elif not match:
            body.append(line)
    return "\n".join(body)


def simulate(name, body):
    """Run one deck in the bench folder on the configuration's header and cells."""
    folder = os.environ["SIGNOFF_DIR"]
    parents = "\n".join(without_includes(read(path)) for path in PARENTS)
    parents = parents.replace("$ROOT/build/celbal_sequencer.vvp", "./sequencer.vvp")
    stdcells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    text = "\n".join(["* model bench: {}".format(name), read(os.environ["SIGNOFF_HEADER"]),
                      ".include {}".format(stdcells), read(os.environ["SIGNOFF_NETLIST"]),
                      parents, body, ".end", ""])
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if "Timestep too small" in line or line.startswith("Error")]
    if result.returncode != 0 or failed:
        raise BenchError("{}: ngspice failed: {}".format(name, failed[:1] or result.returncode))
    return result.stdout


def figure(output, name):
    values = re.findall(r"^{}\s*=\s*(\S+)".format(re.escape(name)), output, re.MULTILINE)
    if len(values) != 1:
        raise BenchError("{} printed {} times".format(name, len(values)))
    return float(values[0])


def prepare(folder):
    """Give ngspice the kit's compiled models and the sequencer under a lower-case name."""
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ng_nomodcheck\n")
        for name in OSDI:
            handle.write("osdi {}\n".format(os.path.join(models, name)))
    link = os.path.join(folder, "sequencer.vvp")
    if os.path.lexists(link):
        os.remove(link)
    target = os.path.abspath("build/celbal_sequencer.vvp")
    if not os.path.exists(target):
        raise BenchError("{} is missing: run make rtl".format(target))
    os.symlink(target, link)


def sink_current(legup, legdn):
    body = with_params(deck_body("benches/fullscale.sp"), {"legup": legup, "legdn": legdn})
    return figure(simulate("sink_{}{}".format(legup, legdn), body), "current_ua") * 1e-6


def channel_run(name, values):
    body = with_params(deck_body("benches/loop.sp"), values)
    body = with_stop(body, 350e-6 + (PERIODS - 1) * PERIOD)
    simulate(name, body)
    records = residual.measure(residual.read_waves(os.path.join(os.environ["SIGNOFF_DIR"], "loop.dat")), 0.5)
    if len(records) != PERIODS:
        raise BenchError("{}: {} periods measured where the run has {}".format(name, len(records), PERIODS))
    return [record["residual"] for record in records]


def main():
    prepare(os.environ["SIGNOFF_DIR"])

    # block runs
    print("model: sink current with each leg state", flush=True)
    nominal = sink_current(0, 1)
    channel = Channel(current=nominal, leg_up=sink_current(1, 1) / nominal - 1.0,
                      leg_down=1.0 - sink_current(0, 0) / nominal)
    print("model: offset of one comparator", flush=True)
    offset = figure(simulate("comparator", deck_body("benches/comparator.sp")), "offset_mv") * 1e-3
    channel.offset_hi = channel.offset_lo = offset

    # bridge charge error a period, balanced pulses with no excess
    print("model: bridge charge error, {} periods with no excess".format(PERIODS), flush=True)
    settled = channel_run("bridge", {"excess": 0, "balance": 0})
    channel.bridge_charge = change_per_period(settled) * channel.cdl
    print("sink {:.3f} uA, leg up {:+.3%}, leg down {:+.3%}, offset {:.2f} mV, bridge {:+.2f} pC a period".format(
        channel.current * 1e6, channel.leg_up, -channel.leg_down, offset * 1e3, channel.bridge_charge * 1e12))

    # channel against model in each balance state, 1% cathodic excess
    states = (
        (NOMINAL, {"excess": 1, "balance": 0, "test": 0, "test_leg": 0}),
        (RAISE, {"excess": 1, "balance": 1, "test": 1, "test_leg": 1}),
        (LOWER, {"excess": 1, "balance": 1, "test": 1, "test_leg": 0}),
    )
    errors = []
    for state, values in states:
        print("model: channel run, {} state".format(state), flush=True)
        transistors = change_per_period(channel_run(state, values))
        predicted = change_per_period(channel.run(PERIODS, cathodic_excess=EXCESS / channel.current, forced=state))
        error = abs(predicted - transistors) / abs(transistors) * 100.0
        errors.append(error)
        print("{}: transistors {:+.3f} mV, model {:+.3f} mV a period, error {:.2f}%".format(
            state, transistors * 1e3, predicted * 1e3, error))
    print("agreement_pct = {:.3f}".format(max(errors)))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, residual.WaveError, KeyError, OSError) as error:
        print("model: {}".format(error), file=sys.stderr)
        sys.exit(1)
