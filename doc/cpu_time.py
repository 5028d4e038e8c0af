#!/usr/bin/env python3
"""CPU time of a run of the project, by configuration and bench.

`sample FILE` reads the user and system time of every process working in the
project's build folder four times a second until it is stopped (SIGTERM or
SIGINT), then writes the last reading of each process to FILE.  `table FILE`
sums those readings by the run folder that each process worked in.  A process
that lives less than a quarter of a second is missed, and each is read up to a
quarter of a second before it ends, so the whole run's time is taken from
/usr/bin/time and this table only splits it.
"""

import argparse
import csv
import os
import signal
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")


def read_process(pid):
    """Start tick, command, working folder and CPU seconds of one process."""
    with open("/proc/{}/stat".format(pid)) as handle:
        text = handle.read()
    command = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    cpu = (int(fields[11]) + int(fields[12])) / TICK
    start = int(fields[19])
    folder = os.readlink("/proc/{}/cwd".format(pid))
    return start, command, folder, cpu


def sample(path, root):
    readings = {}
    stopped = []
    signal.signal(signal.SIGTERM, lambda *_: stopped.append(True))
    signal.signal(signal.SIGINT, lambda *_: stopped.append(True))
    print("cpu_time: sampling processes under {} four times a second".format(root), flush=True)

    # Keep the last reading of each process; a pid reused later has another start tick
    while not stopped:
        for name in os.listdir("/proc"):
            if not name.isdigit():
                continue
            try:
                start, command, folder, cpu = read_process(name)
            except (OSError, ValueError, IndexError):
                continue
            if folder.startswith(root):
                readings[(int(name), start)] = (command, os.path.relpath(folder, root), cpu)
        time.sleep(0.25)

    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pid", "start", "command", "folder", "cpu_s"])
        for (pid, start), (command, folder, cpu) in sorted(readings.items()):
            writer.writerow([pid, start, command, folder, "{:.2f}".format(cpu)])
    print("cpu_time: {} processes written to {}".format(len(readings), path))


def group(folder):
    """Configuration and bench of a run folder under build/signoff."""
    parts = folder.split(os.sep)
    if len(parts) >= 2 and parts[0] == "signoff":
        config = parts[1]
        rest = parts[2:]
        if len(rest) >= 2 and rest[0] == "spec":
            return config, rest[1]
        return config, rest[0] if rest else "(top)"
    return "other", parts[0] if parts else "(build)"


def table(path):
    totals = {}
    runs = {}
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit("cpu_time: {} holds no readings".format(path))
    for row in rows:
        key = group(row["folder"])
        totals[key] = totals.get(key, 0.0) + float(row["cpu_s"])
        if row["command"] == "ngspice":
            runs[key] = runs.get(key, 0) + 1

    print("| Configuration | Bench or check | ngspice runs | CPU s |")
    print("|---|---|---|---|")
    for key in sorted(totals, key=lambda item: -totals[item]):
        print("| {} | {} | {} | {:.0f} |".format(key[0], key[1], runs.get(key, 0), totals[key]))
    print("| all | sampled | {} | {:.0f} |".format(sum(runs.values()), sum(totals.values())))


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of a run by configuration and bench")
    parser.add_argument("action", choices=("sample", "table"))
    parser.add_argument("file", help="CSV of readings")
    parser.add_argument("--root", default="build", help="folder whose processes are read")
    args = parser.parse_args(argv)
    if args.action == "sample":
        sample(args.file, os.path.abspath(args.root))
    else:
        table(args.file)
    return 0


if __name__ == "__main__":
    sys.exit(main())
