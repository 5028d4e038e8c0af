"""Electrode residual and charge per phase from a channel run.

The loop and power benches write their waveforms with ngspice's wrdata
(`set wr_singlescale`, `set wr_vecnames`) and call this module as their
post script.  The columns it needs are named in the header line:

    time      seconds
    work ret  terminal voltages, V
    ielec     electrode current from WORK towards RET, A
    strobe    comparator strobe, logic level
    cathodic  SWN_W gate drive, logic level (high in the cathodic phase)
    anodic    SWN_R gate drive, logic level (high in the anodic phase)

With --offswitch it also needs the drain currents of the switches that must
stay off in each phase: i_swpr (off from the cathodic phase's end to the
next one), i_swpw (off outside the anodic phase), i_park (off in both
phases) and i_swh (off from the cathodic phase's start to the anodic
phase's end).
"""

import argparse
import math
import os
import sys

REQUIRED = ("time", "work", "ret", "ielec", "strobe", "cathodic", "anodic")
OFF_SWITCHES = ("i_swpr", "i_swpw", "i_park", "i_swh")
CDL = 47e-9


class WaveError(ValueError):
    """A waveform file that cannot be measured."""


def read_waves(path, required=REQUIRED):
    """Read a wrdata table into a dict of column lists."""
    if not os.path.exists(path):
        raise WaveError("{}: no such waveform file".format(path))
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if not lines:
        raise WaveError("{}: empty waveform file".format(path))
    header = [name.lower() for name in lines[0]]
    missing = [name for name in required if name not in header]
    if missing:
        raise WaveError("{}: missing columns {}".format(path, ", ".join(missing)))
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise WaveError("{}:{}: {} fields where the header has {}".format(
                path, number, len(fields), len(header)))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError("{}:{}: a field is not a number".format(path, number))
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise WaveError("{}:{}: a field is not finite".format(path, number))
        for name, value in zip(header, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2:
        raise WaveError("{}: fewer than two time points".format(path))
    # ngspice may write a breakpoint twice, so equal times are kept
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveError("{}: time goes backwards".format(path))
    return columns


def crossing(time, logic, index, threshold):
    """Interpolated time where logic passes threshold between points index - 1 and index."""
    low, high = logic[index - 1], logic[index]
    share = (threshold - low) / (high - low)
    return time[index - 1] + share * (time[index] - time[index - 1])


def windows(time, logic, threshold):
    """Intervals (start, end) where a logic signal is above threshold; one still open at the end is left out."""
    spans = []
    start = time[0] if logic[0] > threshold else None
    for index in range(1, len(time)):
        if (logic[index - 1] > threshold) == (logic[index] > threshold):
            continue
        if logic[index] > threshold:
            start = crossing(time, logic, index, threshold)
        else:
            spans.append((start, crossing(time, logic, index, threshold)))
    return spans


def rising_edges(time, logic, threshold):
    """Times where a logic signal rises through threshold, including a last one still high at the end."""
    return [crossing(time, logic, index, threshold) for index in range(1, len(time))
            if logic[index - 1] <= threshold < logic[index]]


def sample(time, values, at):
    """Linear interpolation of values at time `at`."""
    if at < time[0] or at > time[-1]:
        raise WaveError("sample time {:g} s is outside the run".format(at))
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (at - time[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def integral(time, values, start, end):
    """Trapezoidal integral of values from start to end."""
    total = 0.0
    previous_time, previous_value = start, sample(time, values, start)
    for point_time, value in zip(time, values):
        if point_time <= start:
            continue
        if point_time >= end:
            break
        total += 0.5 * (value + previous_value) * (point_time - previous_time)
        previous_time, previous_value = point_time, value
    total += 0.5 * (sample(time, values, end) + previous_value) * (end - previous_time)
    return total


def off_charge(waves, cathodic_span, anodic_span):
    """Charge through the switches that must be off during one pulse, summed in magnitude."""
    time = waves["time"]
    start, end = cathodic_span[0], anodic_span[1]
    gap_and_anodic = (cathodic_span[1], end)
    pieces = [
        ("i_swpr", gap_and_anodic),
        ("i_swpw", (start, anodic_span[0])),
        ("i_park", cathodic_span),
        ("i_park", anodic_span),
        ("i_swh", (start, end)),
    ]
    return sum(abs(integral(time, waves[name], *span)) for name, span in pieces)


def measure(waves, threshold):
    """One record a stimulation period: residual at its strobe and the charge of each phase.

    The residual is V(WORK) - V(RET) at the strobe's rising edge.  Charges are
    positive for current from WORK to RET (anodic) and negative for the
    cathodic phase.
    """
    time = waves["time"]
    cathodic = windows(time, waves["cathodic"], threshold)
    anodic = windows(time, waves["anodic"], threshold)
    strobes = rising_edges(time, waves["strobe"], threshold)
    current = waves["ielec"]
    records = []
    for strobe in strobes:
        before = [span for span in anodic if span[1] < strobe]
        if not before:
            continue
        anodic_span = before[-1]
        earlier = [span for span in cathodic if span[1] <= anodic_span[0]]
        if not earlier:
            raise WaveError("anodic phase at {:g} s has no cathodic phase before it".format(anodic_span[0]))
        cathodic_span = earlier[-1]
        record = {
            "strobe": strobe,
            "residual": sample(time, waves["work"], strobe) - sample(time, waves["ret"], strobe),
            "cathodic": integral(time, current, *cathodic_span),
            "anodic": integral(time, current, *anodic_span),
        }
        if all(name in waves for name in OFF_SWITCHES):
            record["off"] = off_charge(waves, cathodic_span, anodic_span)
        records.append(record)
    if not records:
        raise WaveError("no complete stimulation period with a strobe after it")
    return records


def worst_residual(records, last):
    """Largest absolute residual over the last `last` periods."""
    if len(records) < last:
        raise WaveError("{} periods measured where the last {} are judged".format(len(records), last))
    return max(abs(record["residual"]) for record in records[-last:])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Residual and charge per phase of a channel run")
    parser.add_argument("waves", help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--periods", type=int, required=True, help="periods the run must hold")
    parser.add_argument("--last", type=int, default=5, help="periods judged at the end")
    parser.add_argument("--threshold", type=float, default=0.5, help="logic threshold, V")
    parser.add_argument("--offswitch", action="store_true",
                        help="also give the charge through the off switches a period")
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), args.waves)
    try:
        required = REQUIRED + (OFF_SWITCHES if args.offswitch else ())
        records = measure(read_waves(path, required), args.threshold)
        if len(records) != args.periods:
            raise WaveError("{} periods measured where the run has {}".format(len(records), args.periods))
        worst = worst_residual(records, args.last)
    except WaveError as error:
        print("residual: {}".format(error), file=sys.stderr)
        return 1

    for number, record in enumerate(records, start=1):
        line = "period {:2d}: residual {:+8.2f} mV, cathodic {:+8.3f} nC, anodic {:+8.3f} nC".format(
            number, record["residual"] * 1e3, record["cathodic"] * 1e9, record["anodic"] * 1e9)
        if args.offswitch:
            line += ", off switches {:.2f} pC".format(record["off"] * 1e12)
        print(line)
    print("residual_mv = {:.3f}".format(worst * 1e3))
    print("charge_cathodic_nc = {:.4f}".format(-records[-1]["cathodic"] * 1e9))
    print("charge_anodic_nc = {:.4f}".format(records[-1]["anodic"] * 1e9))
    if args.offswitch:
        print("offswitch_mv = {:.4f}".format(max(record["off"] for record in records) / CDL * 1e3))
    return 0


if __name__ == "__main__":
    sys.exit(main())
