"""Capture range of the charge-balance loop."""

import argparse
import os
import re
import sys
import time

from celbal.model import change_per_period
from celbal.trains import BOUND, OFFSET_SIGNS, TableError, add_train_arguments, read_sink_table, with_offsets

MISMATCHES = tuple(round(0.01 + 0.0025 * step, 4) for step in range(13))
SIDES = ("cathodic", "anodic")
RATE_PERIODS = 10
# the loop drive's unit_excess, 1% of the code-31 current
UNIT_EXCESS = 2.48e-6
CHECK_CODE = 31
PERIOD_LINE = re.compile(r"^period\s+(\d+): residual\s+([-+]?\d+\.\d+) mV")


class LogError(ValueError):
    """A loop run's log that cannot be read."""


def excess(side, mismatch):
    """Cathodic and anodic excess of a mismatch on one side."""
    if side == "cathodic":
        return mismatch, 0.0
    if side == "anodic":
        return 0.0, mismatch
    raise ValueError("no side {}".format(side))


def walk_rate(residuals, periods=RATE_PERIODS, bound=BOUND):
    """Mean change a period over up to `periods` periods from the first residual past the bound.

    None if no residual passes the bound, or only the last one does.
    """
    for index, value in enumerate(residuals):
        if abs(value) > bound:
            following = residuals[index:index + periods + 1]
            return change_per_period(following) if len(following) > 1 else None
    return None


def trial(channel, side, mismatch, periods, last):
    """Largest residual magnitude over the last periods of a train, and its walk-out rate."""
    cathodic, anodic = excess(side, mismatch)
    residuals = channel.run(periods, cathodic_excess=cathodic, anodic_excess=anodic)
    return max(abs(value) for value in residuals[-last:]), walk_rate(residuals)


def case(sink, code, side, mismatch, offset, periods, last, **settings):
    """Worst of the four offset sign pairs: the largest settled residual and the fastest walk-out."""
    results = [trial(with_offsets(sink.channel(code, **settings), offset, signs), side, mismatch, periods, last)
               for signs in OFFSET_SIGNS]
    worst = max(settled for settled, _ in results)
    rates = [rate for _, rate in results if rate is not None]
    return {"worst": worst, "held": worst <= BOUND, "rate": max(rates, key=abs) if rates else None}


def largest_held(cases):
    """Largest mismatch that is held together with every smaller one, or None."""
    held = None
    for mismatch in sorted(cases):
        if not cases[mismatch]["held"]:
            break
        held = mismatch
    return held


def side_result(cases, current):
    """The held mismatch, its fixed current and the first step beyond it."""
    held = largest_held(cases)
    beyond = [mismatch for mismatch in sorted(cases) if held is None or mismatch > held]
    return {"held": held, "fixed": None if held is None else held * current,
            "beyond": beyond[0] if beyond else None, "cases": cases}


def code_rows(sink, offset, periods, last, codes, mismatches=MISMATCHES, **settings):
    """Every mismatch on each side at every code."""
    rows = []
    for code in codes:
        print("capture: code {}".format(code), flush=True)
        row = {"code": code, "current": sink.nominal[code], "sides": {}}
        for side in SIDES:
            cases = {mismatch: case(sink, code, side, mismatch, offset, periods, last, **settings)
                     for mismatch in mismatches}
            row["sides"][side] = side_result(cases, sink.nominal[code])
        rows.append(row)
    return rows


def read_loop_log(path):
    """Residuals in V of every period printed by celbal/residual.py, numbered from 1 without a gap."""
    if not os.path.exists(path):
        raise LogError("{}: no such loop log".format(path))
    found = []
    with open(path) as handle:
        for line in handle:
            match = PERIOD_LINE.match(line.strip())
            if match:
                found.append((int(match.group(1)), float(match.group(2)) * 1e-3))
    if len(found) < 2:
        raise LogError("{}: fewer than two periods".format(path))
    if [number for number, _ in found] != list(range(1, len(found) + 1)):
        raise LogError("{}: the periods are not numbered 1 to {}".format(path, len(found)))
    return [value for _, value in found]


def check(sink, units, periods, offset_hi, offset_lo, bridge):
    """Model residuals of the loop bench's case at code 31 with the bench excess in units of 2.48 uA."""
    channel = sink.channel(CHECK_CODE, offset_hi=offset_hi, offset_lo=offset_lo, bridge_charge=bridge)
    share = abs(units) * UNIT_EXCESS / channel.current
    cathodic, anodic = excess("cathodic" if units > 0 else "anodic", share)
    return channel.run(periods, cathodic_excess=cathodic, anodic_excess=anodic)


def first_past(residuals, bound=BOUND):
    """Period number of the first residual past the bound, or None."""
    for number, value in enumerate(residuals, start=1):
        if abs(value) > bound:
            return number
    return None


def percent(value):
    return "{:.2f}".format(value * 100) if value is not None else "none"


def rate_text(value):
    return "{:+.3f}".format(value * 1e3) if value is not None else "none"


def held_sentence(rows, side):
    """Compact statement of one side's held mismatch over runs of codes."""
    spans = []
    for row in rows:
        held = row["sides"][side]["held"]
        if spans and spans[-1][2] == held:
            spans[-1][1] = row["code"]
        else:
            spans.append([row["code"], row["code"], held])
    parts = []
    for first, last, held in spans:
        codes = "code {}".format(first) if first == last else "codes {} to {}".format(first, last)
        parts.append("{} at {}".format("{}%".format(percent(held)) if held is not None else "none", codes))
    return ", ".join(parts)


def render(rows, settings, bridge_row, loop):
    """The generated page, as reStructuredText."""
    low, high = settings["mismatches"][0], settings["mismatches"][-1]
    lines = [
        "Capture range",
        "=============",
        "",
        ".. Generated by celbal/capture.py through make capture; do not edit by hand.",
        "",
        "This page is generated by ``make capture`` at commit {commit}, with the sink run at corner {corner} "
        "(``signoff sim benches/trains.toml sink_codes --corner {corner}``).".format(**settings),
        "The charge-balance model ran {periods:,} periods at every code from {first} to {last_code}, with the sink "
        "current and leg ratios of each code from that run (benches/model_sink.sp). The phase mismatch was a "
        "cathodic or anodic excess of {low}% to {high}% of the code's own current in steps of {step}%, and each "
        "comparator's offset was set to plus and minus {offset_mv:.2f} mV ({offset_source}) in all four sign "
        "pairs. The bridge's charge error is left out of the table, because its block run is made at code 31 "
        "only.".format(low=percent(low), high=percent(high), step=percent(settings["mismatches"][1] - low),
                        **settings),
        "",
        "A mismatch is held when the largest residual magnitude over the last {last:,} periods is within "
        "50 mV for every offset sign pair. The held column gives the largest step that is held together with "
        "every smaller one, and the fixed current is that step times the code's current, so the true limit "
        "lies between it and the next step. The walk-out rate is the mean residual change a period over the "
        "{rate_periods} periods from the first residual past 50 mV, fastest of the four sign pairs, at the "
        "first step beyond the held one and at {high}%.".format(high=percent(high), **settings),
        "",
        ".. csv-table:: Capture range by code",
        "   :header: \"Code\", \"Current (uA)\", "
        "\"Cathodic held (%)\", \"Cathodic held (uA)\", \"Cathodic walk beyond (mV a period)\", "
        "\"Cathodic walk at {high}% (mV a period)\", "
        "\"Anodic held (%)\", \"Anodic held (uA)\", \"Anodic walk beyond (mV a period)\", "
        "\"Anodic walk at {high}% (mV a period)\"".format(high=percent(high)),
        "",
    ]
    for row in rows:
        cells = [str(row["code"]), "{:.3f}".format(row["current"] * 1e6)]
        for side in SIDES:
            result = row["sides"][side]
            beyond = result["beyond"]
            cells += [percent(result["held"]),
                      "{:.3f}".format(result["fixed"] * 1e6) if result["fixed"] is not None else "none",
                      rate_text(result["cases"][beyond]["rate"]) if beyond is not None else "none",
                      rate_text(result["cases"][high]["rate"])]
        lines.append("   " + ", ".join("\"{}\"".format(cell) for cell in cells))
    lines.append("")

    lines += ["The largest held cathodic mismatch is {}. The largest held anodic mismatch is {}.".format(
        held_sentence(rows, "cathodic"), held_sentence(rows, "anodic")), ""]

    if bridge_row is not None:
        lines += [
            "At code 31 with the bridge's charge error of {bridge_pc:+.2f} pC a period ({bridge_source}) and the "
            "same offsets, the largest held mismatch is {cathodic}% cathodic and {anodic}% anodic, and the walk-out "
            "rate at {high}% is {cathodic_rate} mV and {anodic_rate} mV a period.".format(
                cathodic=percent(bridge_row["sides"]["cathodic"]["held"]),
                anodic=percent(bridge_row["sides"]["anodic"]["held"]), high=percent(high),
                cathodic_rate=rate_text(bridge_row["sides"]["cathodic"]["cases"][high]["rate"]),
                anodic_rate=rate_text(bridge_row["sides"]["anodic"]["cases"][high]["rate"]), **settings),
            "",
        ]

    if loop is not None:
        lines += [
            "Transistor check",
            "----------------",
            "",
            "The loop bench ran the whole channel for {count} periods at code 31, tt, 27 C, 1 kOhm, with a bench "
            "excess of {units:+g} (in units of 2.48 uA, {side} {share:.3f}% of the code-31 current), at commit "
            "{loop_commit}: ``{loop_command}``. Its residuals come from {log}. The model ran the same case with "
            "the sink table above, comparator offsets of {offset_hi_mv:+.3f} and {offset_lo_mv:+.3f} mV and a "
            "bridge charge error of {bridge_pc:+.2f} pC a period ({bridge_source}).".format(**loop, **settings),
            "",
            "The residual first passes 50 mV after period {transistor_first} on transistors and after period "
            "{model_first} in the model. From there to period {count} it changes by {transistor_rate} mV a period "
            "on transistors and by {model_rate} mV a period in the model, a difference of {error:.1f}% of the "
            "transistor figure.".format(**loop),
            "",
            ".. csv-table:: Residual at each strobe, code 31",
            "   :header: \"Period\", \"Transistors (mV)\", \"Model (mV)\"",
            "",
        ]
        for number, (transistor, model) in enumerate(zip(loop["transistors"], loop["model"]), start=1):
            lines.append("   \"{}\", \"{:+.2f}\", \"{:+.2f}\"".format(number, transistor * 1e3, model * 1e3))
        lines.append("")
    return "\n".join(lines)


def plot(rows, high, path, source):
    """Held mismatch and its fixed current against code, and the walk-out rate at the largest mismatch."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = [row["code"] for row in rows]
    figure, (held_axis, rate_axis) = plt.subplots(1, 2, figsize=(9, 3.2))
    current_axis = held_axis.twinx()
    for side, marker in (("cathodic", "o"), ("anodic", "x")):
        results = [row["sides"][side] for row in rows]
        held = [result["held"] * 100 if result["held"] is not None else float("nan") for result in results]
        fixed = [result["fixed"] * 1e6 if result["fixed"] is not None else float("nan") for result in results]
        rates = [abs(result["cases"][high]["rate"]) * 1e3 if result["cases"][high]["rate"] is not None
                 else float("nan") for result in results]
        held_axis.plot(codes, held, marker=marker, markersize=3, linewidth=1, label="{} (%)".format(side))
        current_axis.plot(codes, fixed, marker=marker, markersize=3, linewidth=1, linestyle="--",
                          color="grey", label="{} (uA)".format(side))
        rate_axis.plot(codes, rates, marker=marker, markersize=3, linewidth=1, label=side)
    held_axis.set_ylim(0, 4.5)
    held_axis.set_xlabel("code")
    held_axis.set_ylabel("largest held mismatch (%)")
    current_axis.set_ylabel("as a fixed current (uA, dashed)")
    held_axis.legend(loc="lower right", fontsize=8, frameon=False)
    held_axis.grid(alpha=0.3)
    rate_axis.set_xlabel("code")
    rate_axis.set_ylabel("walk-out at {:.0f}% (mV a period)".format(high * 100))
    rate_axis.legend(loc="upper left", fontsize=8, frameon=False)
    rate_axis.grid(alpha=0.3)
    for axis in (held_axis, rate_axis):
        axis.set_xlim(0, 32)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Description": "Generated by celbal/capture.py from " + source})
    print("capture: wrote {}".format(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    add_train_arguments(parser)
    parser.add_argument("--bridge-pc", type=float, help="bridge charge error a period at code 31, pC")
    parser.add_argument("--check-offset-mv", type=float, nargs=2, metavar=("HI", "LO"),
                        help="the comparators' own offsets for the transistor check, mV")
    parser.add_argument("--bridge-source", help="the run that gave the bridge charge and offsets, for the page")
    parser.add_argument("--loop-log", help="post.log of the loop bench's run beyond the range")
    parser.add_argument("--loop-excess", type=float, help="that run's bench excess, units of 2.48 uA")
    parser.add_argument("--loop-commit", help="commit of that run")
    parser.add_argument("--loop-command", help="command of that run")
    parser.add_argument("--out", required=True)
    parser.add_argument("--plot", help="PNG of the held mismatch and walk-out rate against code")
    args = parser.parse_args(argv)
    if not 0 < args.last <= args.periods:
        parser.error("--last must lie between 1 and --periods")
    check_args = (args.loop_excess, args.loop_commit, args.loop_command, args.bridge_pc, args.check_offset_mv,
                  args.bridge_source)
    if args.loop_log and None in check_args:
        parser.error("--loop-log needs --loop-excess, --loop-commit, --loop-command, --bridge-pc, "
                     "--check-offset-mv and --bridge-source")
    if args.bridge_pc is not None and args.bridge_source is None:
        parser.error("--bridge-pc needs --bridge-source")
    if args.loop_excess == 0:
        parser.error("--loop-excess must not be 0")

    # read the sink table and the transistor run first, so that a bad input stops before the trains
    try:
        sink = read_sink_table(args.table)
        transistors = read_loop_log(args.loop_log) if args.loop_log else None
    except (TableError, LogError) as error:
        print("capture: {}".format(error), file=sys.stderr)
        return 1

    # trains over every mismatch, side and code
    started = time.process_time()
    codes = range(1, 32)
    offset = args.offset_mv * 1e-3
    rows = code_rows(sink, offset, args.periods, args.last, codes)
    bridge_row = None
    if args.bridge_pc is not None:
        print("capture: bridge charge error at code {}".format(CHECK_CODE), flush=True)
        bridge_row = code_rows(sink, offset, args.periods, args.last, [CHECK_CODE],
                               bridge_charge=args.bridge_pc * 1e-12)[0]
    seconds = time.process_time() - started
    trains = (len(codes) + (bridge_row is not None)) * len(SIDES) * len(MISMATCHES) * len(OFFSET_SIGNS)
    print("capture: {} trains of {} periods in {:.1f} s of CPU".format(trains, args.periods, seconds), flush=True)

    # model against the transistor run, over the periods past 50 mV
    loop = None
    if transistors is not None:
        model = check(sink, args.loop_excess, len(transistors), args.check_offset_mv[0] * 1e-3,
                      args.check_offset_mv[1] * 1e-3, args.bridge_pc * 1e-12)
        transistor_first, model_first = first_past(transistors), first_past(model)
        if transistor_first is None or transistor_first == len(transistors):
            print("capture: the loop run does not walk past 50 mV before its last period", file=sys.stderr)
            return 1
        start = transistor_first - 1
        transistor_rate, model_rate = change_per_period(transistors[start:]), change_per_period(model[start:])
        error = abs(model_rate - transistor_rate) / abs(transistor_rate) * 100.0
        print("capture: transistors {:+.3f} mV, model {:+.3f} mV a period from period {}, {:.1f}%".format(
            transistor_rate * 1e3, model_rate * 1e3, transistor_first, error))
        loop = {"count": len(transistors), "units": args.loop_excess,
                "side": "cathodic" if args.loop_excess > 0 else "anodic",
                "share": abs(args.loop_excess) * UNIT_EXCESS / sink.nominal[CHECK_CODE] * 100,
                "loop_commit": args.loop_commit, "loop_command": args.loop_command, "log": args.loop_log,
                "offset_hi_mv": args.check_offset_mv[0], "offset_lo_mv": args.check_offset_mv[1],
                "transistor_first": transistor_first,
                "model_first": model_first if model_first is not None else "none",
                "transistor_rate": rate_text(transistor_rate), "model_rate": rate_text(model_rate),
                "error": error, "transistors": transistors, "model": model}

    settings = {"commit": args.commit, "corner": args.corner, "periods": args.periods, "last": args.last,
                "first": codes[0], "last_code": codes[-1], "offset_mv": args.offset_mv,
                "offset_source": args.offset_source, "mismatches": MISMATCHES, "rate_periods": RATE_PERIODS,
                "bridge_pc": args.bridge_pc, "bridge_source": args.bridge_source}
    with open(args.out, "w") as handle:
        handle.write(render(rows, settings, bridge_row, loop))
    print("capture: wrote {}".format(args.out))
    if args.plot:
        plot(rows, MISMATCHES[-1], args.plot, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
