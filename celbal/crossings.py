"""Table of the runs at the crossings of the ranges."""

import argparse
import os
import re
import sys
import tomllib

CONFIGS = ("signoff/celbal.limits.toml", "signoff/celbal.toml")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
MANIFEST_FIELDS = 6

# Figures of the shifter bench, which has no row: name, label, unit
SHIFTER_FIGURES = (
    ("safe_ok", "Levels and SAFE held (bench's own check, must be 1)", ""),
    ("delay_up_ns", "Delay, IN rising to OUT", "ns"),
    ("delay_down_ns", "Delay, IN falling to OUT", "ns"),
    ("delay_rail_up_ns", "Delay on a rail 0.8 V above VDD, rising", "ns"),
    ("delay_rail_down_ns", "Delay on a rail 0.8 V above VDD, falling", "ns"),
    ("monitor_release_v", "VDDL at which the monitor releases SAFE", "V"),
    ("powerup_out_max_v", "Highest OUT during a 1 us VDD ramp, VDDL down", "V"),
    ("slow_powerup_out_max_v", "Highest OUT during a 100 us VDD ramp, VDDL down", "V"),
)
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class CrossingsError(ValueError):
    """A run folder or report that cannot be read."""


def row_names(root):
    """Row name of each row's description, from the sign-off configuration."""
    names = {}
    for relative in CONFIGS:
        path = os.path.join(root, relative)
        try:
            with open(path, "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingsError("{}: {}".format(path, error)) from error
        for spec in config.get("spec", []):
            names[spec["about"]] = spec["name"]
    if not names:
        raise CrossingsError("no rows in the sign-off configuration")
    return names


def read_manifest(path):
    """Runs in table order: name, label, benches, command, exit status, CPU seconds."""
    if not os.path.exists(path):
        raise CrossingsError("{}: no manifest".format(path))
    runs = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.rstrip("\n").split("\t")
            if len(fields) != MANIFEST_FIELDS:
                raise CrossingsError("{}:{}: {} fields, not {}".format(
                    path, number, len(fields), MANIFEST_FIELDS))
            name, label, benches, command, status, cpu = fields
            try:
                runs.append({"name": name, "label": label, "benches": benches.split(),
                             "command": command, "status": int(status),
                             "cpu": None if cpu == "unknown" else float(cpu)})
            except ValueError as error:
                raise CrossingsError("{}:{}: {}".format(path, number, error)) from error
    if not runs:
        raise CrossingsError("{}: no runs".format(path))
    return runs


def read_table(path, names):
    """Rows of signoff's table.md, keyed by row name."""
    if not os.path.exists(path):
        return None
    rows = {}
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise CrossingsError("{}: not a signoff table".format(path))
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise CrossingsError("{}: garbled line: {}".format(path, line))
        row = dict(zip(TABLE_HEADER, cells))
        if row["Row"] not in names:
            raise CrossingsError("{}: unknown row: {}".format(path, row["Row"]))
        rows[names[row["Row"]]] = row
    return rows


def split_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_figures(path):
    """Figures that a deck printed as name = number."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    return figures


def shifter_figures(folder):
    """Figures of the one shifter run in a crossing's folder, or None."""
    runs = []
    bench = os.path.join(folder, "spec", "shifter")
    if os.path.isdir(bench):
        runs = sorted(os.listdir(bench))
    if len(runs) != 1:
        return None
    log = os.path.join(bench, runs[0], "run.log")
    if not os.path.exists(log):
        return None
    return read_figures(log)


def cell(row):
    """A row's figure and verdict as signoff gave them."""
    if row is None:
        return "no figure"
    if not row["Worst"]:
        return "no figure ({})".format(row["Status"])
    text = "{} {}".format(row["Worst"], row["Unit"]).strip()
    if not row["Status"].startswith("met"):
        text += " ({})".format(row["Status"])
    return text


def list_table(header, rows, widths=None):
    """An RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for entries in [header] + rows:
        for index, entry in enumerate(entries):
            lines.append("   {} {}".format("* -" if index == 0 else "  -", entry or ""))
    lines.append("")
    return lines


def collect(work, root):
    """Runs of the manifest with their rows and shifter figures."""
    names = row_names(root)
    runs = read_manifest(os.path.join(work, "manifest.tsv"))
    for run in runs:
        folder = os.path.join(work, run["name"])
        run["rows"] = read_table(os.path.join(folder, "spec", "table.md"), names)
        run["shifter"] = shifter_figures(folder) if "shifter" in run["benches"] else None
    return runs


def failures_of(run):
    """Rows missed and runs that gave no table, in words."""
    found = []
    if run["rows"] is None:
        found.append("{}: no table, signoff sim ended with status {}".format(
            run["label"], run["status"]))
        return found
    for name, row in run["rows"].items():
        if not row["Status"].startswith("met") or not row["Worst"]:
            found.append("{}: row {} at {}: {} {} ({})".format(
                run["label"], name, row["Where"], row["Worst"], row["Unit"], row["Status"]))
    if "shifter" in run["benches"]:
        figures = run["shifter"]
        if figures is None or "safe_ok" not in figures:
            found.append("{}: shifter bench gave no figures".format(run["label"]))
        elif figures["safe_ok"] != 1:
            found.append("{}: shifter bench's level check failed (safe_ok = {:g})".format(
                run["label"], figures["safe_ok"]))
    return found


def render(runs, commit):
    """doc/crossings.rst from the collected runs."""
    blocks = [run for run in runs if "shifter" in run["benches"]]
    singles = [run for run in runs if "shifter" not in run["benches"]]
    if not blocks:
        raise CrossingsError("no block runs in the manifest")

    lines = [
        "Crossings of the ranges",
        "=======================",
        "",
        "Each block's shortest bench runs once at the crossings of the supply, temperature and "
        "passive ranges that no sign-off corner covers. The runs are made by ``make crossings`` "
        "(crossings/run.sh), outside CI, at commit {}. The DAC array and the output mirror are "
        "simulated on their merged extracted netlists and every other block on its schematic, as "
        "in the channel's sign-off configuration. The limits and verdicts are signoff's own, "
        "and the sampled rows run their usual mismatch samples. This page is generated from the "
        "run folders by celbal/crossings.py and is not edited by hand.".format(commit),
        "",
        "The logic supply stays at the corner's own value (1.08 V at ss, 1.32 V at ff). The "
        "passive corners come from crossings/celbal.toml, which CI does not run.",
        "",
        "Block rows",
        "----------",
        "",
    ]

    # Block rows, one column a crossing
    order = []
    limits = {}
    for run in blocks:
        for name, row in (run["rows"] or {}).items():
            if name not in order:
                order.append(name)
                limits[name] = row["Limit"]
    header = ["Row", "Limit"] + [run["label"] for run in blocks]
    body = []
    for name in order:
        body.append([name, limits[name]] + [cell((run["rows"] or {}).get(name)) for run in blocks])
    lines += list_table(header, body)

    # Shifter bench figures
    lines += [
        "Level shifters and VDDL monitor",
        "-------------------------------",
        "",
        "The development bench benches/shifter.sp has no row. It drives the up shifters "
        "(celbal_level_up and celbal_level_up_b) on VDD and on a rail 0.8 V above it, with "
        "SAFE raised and released, and ramps VDDL into the VDDL monitor. It does not cover "
        "the return switch's shifter on VHR (celbal_level_hv) or the down shifters, which the "
        "whole-channel runs below exercise.",
        "",
    ]
    header = ["Figure", "Unit"] + [run["label"] for run in blocks]
    body = []
    for name, label, unit in SHIFTER_FIGURES:
        values = []
        for run in blocks:
            figures = run["shifter"] or {}
            values.append("{:.4g}".format(figures[name]) if name in figures else "no figure")
        body.append([label, unit] + values)
    lines += list_table(header, body)

    # Whole-channel runs at one crossing
    if singles:
        lines += [
            "Whole channel",
            "-------------",
            "",
            "The loop runs once where the sink's headroom is least, at slow process, 3.0 V and "
            "70 C, with a 1% cathodic excess and Rs of 5 kOhm. The power-up bench runs both "
            "supply orders where the shifters' pull-downs, driven from VDDL, are weakest against "
            "VDD, at slow process, 3.6 V and 0 C.",
            "",
        ]
        header = ["Bench", "Crossing", "Row", "Limit", "Figure"]
        body = []
        for run in singles:
            if run["rows"] is None:
                body.append([" ".join(run["benches"]), run["label"], "", "",
                             "no table (status {})".format(run["status"])])
                continue
            for name, row in run["rows"].items():
                body.append([" ".join(run["benches"]), run["label"], name, row["Limit"],
                             cell(row) + " at " + row["Where"]])
        lines += list_table(header, body)

    # Misses
    found = [entry for run in runs for entry in failures_of(run)]
    lines += ["Failures", "--------", ""]
    if found:
        lines += ["- " + entry for entry in found]
    else:
        lines.append("Every row was met and every run gave its figures.")
    lines.append("")

    # Runs and CPU time
    lines += ["Runs", "----", ""]
    header = ["Crossing", "Command", "Status", "CPU s"]
    body = [[run["label"], "``{}``".format(run["command"]), str(run["status"]),
             "not measured" if run["cpu"] is None else "{:.0f}".format(run["cpu"])]
            for run in runs]
    lines += list_table(header, body, widths=[20, 60, 8, 8])
    measured = [run["cpu"] for run in runs if run["cpu"] is not None]
    total = "{:.0f} s in all".format(sum(measured))
    if len(measured) < len(runs):
        total += " for the {} runs that were measured".format(len(measured))
    lines.append("The CPU time is user plus system time from /usr/bin/time, children included, "
                 "{}. A status of 1 is a missed row.".format(total))
    lines.append("")
    return "\n".join(lines), found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="folder of the crossing runs, with manifest.tsv")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--root", default=".", help="project root, for the row names")
    args = parser.parse_args(argv)

    try:
        print("crossings: reading {}".format(args.work))
        runs = collect(args.work, args.root)
        text, found = render(runs, args.commit)
    except CrossingsError as error:
        print("crossings: {}".format(error), file=sys.stderr)
        return 2
    with open(args.output, "w") as handle:
        handle.write(text)
    print("crossings: {} runs, {} failures, written to {}".format(len(runs), len(found),
                                                                   args.output))
    for entry in found:
        print("crossings: FAIL " + entry)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
