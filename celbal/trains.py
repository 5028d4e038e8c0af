"""Long pulse trains of the charge-balance model at every code."""

import argparse
import csv
import math
import os
import sys
import time

from celbal.model import Sink

SINK_COLUMNS = ("code", "nominal_a", "raise_a", "lower_a")
EXCESS_CASES = (
    ("cathodic 1%", 0.01, 0.0),
    ("cathodic 2%", 0.02, 0.0),
    ("anodic 1%", 0.0, 0.01),
    ("anodic 2%", 0.0, 0.02),
)
OFFSET_SIGNS = ((1, 1), (1, -1), (-1, 1), (-1, -1))
BOUND = 50e-3
RESTART_CODE = 31
RESTART_START = -0.528


class TableError(ValueError):
    """A sink table that cannot be read."""


def write_sink_table(path, sink, header):
    """Write the sink currents of every code as CSV under a comment line."""
    with open(path, "w", newline="") as handle:
        handle.write("# {}\n".format(header))
        writer = csv.writer(handle)
        writer.writerow(SINK_COLUMNS)
        for code in sorted(sink.nominal):
            writer.writerow([code] + ["{:.6e}".format(table[code])
                                      for table in (sink.nominal, sink.raised, sink.lowered)])


def read_sink_table(path, codes=range(0, 32)):
    """Read a sink table; every code must be there once with finite positive currents."""
    if not os.path.exists(path):
        raise TableError("{}: no such sink table".format(path))
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#")) if row]
    if not rows or tuple(rows[0]) != SINK_COLUMNS:
        raise TableError("{}: the header is not {}".format(path, ",".join(SINK_COLUMNS)))
    tables = ({}, {}, {})
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(SINK_COLUMNS):
            raise TableError("{}: row {} has {} fields".format(path, number, len(row)))
        try:
            code = int(row[0])
            currents = [float(field) for field in row[1:]]
        except ValueError:
            raise TableError("{}: row {} is not a code and three currents".format(path, number))
        if code in tables[0]:
            raise TableError("{}: code {} appears twice".format(path, code))
        if any(math.isnan(value) or math.isinf(value) or value < 0.0 or value > 1e-3 for value in currents):
            raise TableError("{}: code {} has a current out of range".format(path, code))
        for table, value in zip(tables, currents):
            table[code] = value
    missing = [code for code in codes if code not in tables[0]]
    if missing:
        raise TableError("{}: no currents for codes {}".format(path, missing))
    if any(tables[0][code] <= 0.0 for code in codes if code > 0):
        raise TableError("{}: a code above 0 carries no current".format(path))
    return Sink(*tables)


def worst_settled(channel, periods, last, cathodic_excess=0.0, anodic_excess=0.0, start=0.0):
    """Largest residual magnitude over the last periods of a train."""
    residuals = channel.run(periods, start=start, cathodic_excess=cathodic_excess, anodic_excess=anodic_excess)
    return max(abs(value) for value in residuals[-last:])


def return_periods(channel, periods, start, cathodic_excess=0.0, anodic_excess=0.0, bound=BOUND):
    """Periods until the residual is first inside the bound, or None if it never is."""
    residuals = channel.run(periods, start=start, cathodic_excess=cathodic_excess, anodic_excess=anodic_excess)
    for number, value in enumerate(residuals, start=1):
        if abs(value) <= bound:
            return number
    return None


def with_offsets(channel, offset, signs):
    channel.offset_hi, channel.offset_lo = signs[0] * offset, signs[1] * offset
    return channel


def code_rows(sink, offset, periods, last, codes):
    """The worst residual of every code and excess case over the offset sign pairs."""
    rows = []
    for code in codes:
        print("trains: code {}".format(code), flush=True)
        row = {"code": code, "current": sink.nominal[code], "leg_up": sink.leg_up(code),
               "leg_down": sink.leg_down(code), "worst": {}, "signs": {}}
        for name, cathodic, anodic in EXCESS_CASES:
            results = [(worst_settled(with_offsets(sink.channel(code), offset, signs), periods, last,
                                      cathodic, anodic), signs) for signs in OFFSET_SIGNS]
            row["worst"][name], row["signs"][name] = max(results)
        rows.append(row)
    return rows


def restart_rows(sink, offset, periods, last):
    """Periods to come back inside the bound from the restart residual at code 31, and the settled worst."""
    rows = []
    for name, cathodic, anodic in EXCESS_CASES:
        counts, settled = [], []
        for signs in OFFSET_SIGNS:
            channel = with_offsets(sink.channel(RESTART_CODE), offset, signs)
            counts.append(return_periods(channel, periods, RESTART_START, cathodic, anodic))
            settled.append(worst_settled(channel, periods, last, cathodic, anodic, start=RESTART_START))
        rows.append({"excess": name, "periods": None if None in counts else max(counts), "settled": max(settled)})
    return rows


def misses(rows):
    """Every case over the bound, with the cause that the parameters show."""
    found = []
    for row in rows:
        for name, cathodic, anodic in EXCESS_CASES:
            if row["worst"][name] <= BOUND:
                continue
            leg = row["leg_up"] if cathodic else row["leg_down"]
            if leg <= cathodic + anodic:
                cause = "the leg ratio of {:.2%} is no larger than the excess".format(leg)
            else:
                cause = "one excess step and the offset carry the residual past the bound"
            found.append((row["code"], name, row["worst"][name], cause))
    return found


def side_text(name, signs):
    """The offset of the comparator on the excess's side; the other one never acts."""
    if name.startswith("cathodic"):
        return "LO {}".format("+" if signs[1] > 0 else "-")
    return "HI {}".format("+" if signs[0] > 0 else "-")


def render(rows, restart, settings):
    """The generated page, as reStructuredText."""
    names = [name for name, _, _ in EXCESS_CASES]
    lines = [
        "Long pulse trains",
        "=================",
        "",
        ".. Generated by celbal/trains.py through make trains; do not edit by hand.",
        "",
        "This page is generated by ``make trains`` at commit {commit}, with the sink run at corner {corner}.".format(
            **settings),
        "The charge-balance model ran {periods:,} periods at every code from {first} to {last_code}, with the sink "
        "current and leg ratios of each code from one sink run over every code (benches/model_sink.sp). "
        "Each comparator's offset was set to plus and minus {offset_mv:.2f} mV ({offset_source}) in all four "
        "sign pairs, "
        "and the bench excess was 1% or 2% of the code's own current, cathodic or anodic. "
        "The bridge's charge error is left out, because its block run is made at code 31 only.".format(**settings),
        "",
        "Each entry is the largest residual magnitude over the last {last:,} periods, worst of the four "
        "offset sign pairs, with the sign of the offset of the comparator on the excess's side "
        "(a positive offset widens the window).".format(**settings),
        "",
        ".. csv-table:: Worst residual by code",
        "   :header: \"Code\", \"Current (uA)\", \"leg_up (%)\", \"leg_dn (%)\", {}".format(
            ", ".join("\"{} (mV)\"".format(name) for name in names)),
        "",
    ]
    for row in rows:
        cells = [str(row["code"]), "{:.3f}".format(row["current"] * 1e6), "{:.3f}".format(row["leg_up"] * 100),
                 "{:.3f}".format(row["leg_down"] * 100)]
        cells += ["{:.2f} ({})".format(row["worst"][name] * 1e3, side_text(name, row["signs"][name])) for name in names]
        lines.append("   " + ", ".join("\"{}\"".format(cell) for cell in cells))
    lines.append("")

    found = misses(rows)
    lines += ["Cases over 50 mV", "----------------", ""]
    if found:
        lines += ["These cases are listed misses.", ""]
        lines += ["- code {}, {}: {:.2f} mV, {}".format(code, name, worst * 1e3, cause)
                  for code, name, worst, cause in found]
    else:
        worst = max(max(row["worst"].values()) for row in rows)
        lines.append("No case exceeds 50 mV. The largest residual is {:.2f} mV.".format(worst * 1e3))
    lines.append("")

    lines += [
        "Restart",
        "-------",
        "",
        "A reset in the gap can leave {:.0f} mV on Cdl at code {}. The table gives the periods until the "
        "residual read at the strobe is first inside 50 mV, and the largest magnitude over the last {:,} "
        "periods, each the worst of the four offset sign pairs.".format(
            RESTART_START * 1e3, RESTART_CODE, settings["last"]),
        "",
        ".. csv-table:: Return from the restart residual",
        "   :header: \"Excess\", \"Periods\", \"Settled worst (mV)\"",
        "",
    ]
    for row in restart:
        if row["periods"] is None:
            lines.append("   \"{}\", \"never\", \"{:.2f}\"".format(row["excess"], row["settled"] * 1e3))
        else:
            lines.append("   \"{}\", \"{}\", \"{:.2f}\"".format(row["excess"], row["periods"],
                                                              row["settled"] * 1e3))
    lines.append("")
    return "\n".join(lines)


def add_train_arguments(parser):
    """The sink table, offset, run and length arguments that every train command takes."""
    parser.add_argument("table", help="sink table of every code, from benches/sink_codes.py")
    parser.add_argument("--offset-mv", type=float, required=True, help="comparator offset at 3 sigma, mV")
    parser.add_argument("--offset-source", required=True, help="the run that gave the offset, for the page")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--periods", type=int, default=10000)
    parser.add_argument("--last", type=int, default=9000)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    add_train_arguments(parser)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if not 0 < args.last <= args.periods:
        parser.error("--last must lie between 1 and --periods")

    try:
        sink = read_sink_table(args.table)
    except TableError as error:
        print("trains: {}".format(error), file=sys.stderr)
        return 1

    # trains at every code, then the restart case
    started = time.process_time()
    codes = range(1, 32)
    rows = code_rows(sink, args.offset_mv * 1e-3, args.periods, args.last, codes)
    print("trains: restart from {:.0f} mV".format(RESTART_START * 1e3), flush=True)
    restart = restart_rows(sink, args.offset_mv * 1e-3, args.periods, args.last)
    seconds = time.process_time() - started
    trains = (len(codes) + 2) * len(EXCESS_CASES) * len(OFFSET_SIGNS)
    print("trains: {} trains of {} periods in {:.1f} s of CPU, {:.2f} us a period".format(
        trains, args.periods, seconds, seconds / (trains * args.periods) * 1e6))

    settings = {"commit": args.commit, "corner": args.corner, "periods": args.periods, "last": args.last,
                "first": codes[0], "last_code": codes[-1], "offset_mv": args.offset_mv,
                "offset_source": args.offset_source}
    with open(args.out, "w") as handle:
        handle.write(render(rows, restart, settings))
    print("trains: wrote {}".format(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
