# Merge parallel MOS of an extracted netlist

import argparse
import re
import sys

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_\w*[np]mos$", re.IGNORECASE)
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$", re.IGNORECASE)
ELEMENTS = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"


class MergeError(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        return None
    value, suffix = float(match.group(1)), match.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix.startswith("mil"):
        return value * 25.4e-6
    return value * SCALE.get(suffix[:1], 1.0)


def logical_lines(text):
    """Join continuation lines, keeping the number of the first."""
    lines = []
    for index, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise MergeError("line {}: continuation with nothing to continue".format(index))
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((index, line))
    return lines


def parse_mos(number_of_line, line):
    """Return (name, nets, model, parameters) of a MOS line, or None for another element."""
    tokens = line.split()
    head = [token for token in tokens if "=" not in token]
    params = tokens[len(head):]
    if any("=" in token for token in tokens[:len(head)]) or any("=" not in token for token in params):
        raise MergeError("line {}: parameters must follow the nets and the model: {}".format(number_of_line, line))
    if tokens[0][0].upper() == "X" and not MOS_MODEL.match(head[-1]):
        return None
    if len(head) != 6:
        raise MergeError("line {}: a MOS needs four nets and a model: {}".format(number_of_line, line))

    parameters = {}
    for token in params:
        key, _, value = token.partition("=")
        if not key or not value:
            raise MergeError("line {}: parameter without a name or a value: {}".format(number_of_line, token))
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters or number(parameters[key]) is None:
            raise MergeError("line {}: MOS without a numeric {}: {}".format(number_of_line, key, line))
    for key in JUNCTION + ("m",):
        if key in parameters and number(parameters[key]) is None:
            raise MergeError("line {}: {} is not a number: {}".format(number_of_line, key, line))
    return head[0], tuple(head[1:5]), head[5], parameters


def swap_source_and_drain(mos):
    """The same MOS with source and drain exchanged, junctions following their terminals."""
    name, nets, model, parameters = mos
    partner = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
    swapped = {partner.get(key, key): value for key, value in parameters.items()}
    return name, (nets[2], nets[1], nets[0], nets[3]), model, swapped


def check_capacitor(number_of_line, line):
    tokens = line.split()
    if len(tokens) < 4 or number(tokens[3]) is None:
        raise MergeError("line {}: capacitor without a numeric value: {}".format(number_of_line, line))


def group_key(nets, model, parameters):
    """Nets, model and every parameter that is neither a junction nor m, by value where numeric."""
    values = []
    for key in sorted(parameters):
        if key in JUNCTION or key == "m":
            continue
        value = number(parameters[key])
        values.append((key, "{:.9g}".format(value) if value is not None else parameters[key].lower()))
    return tuple(net.lower() for net in nets), model.lower(), tuple(values)


def write_mos(group):
    name, nets, model, parameters = group["first"]
    count = group["count"]
    fields = [name] + list(nets) + [model]
    for key, value in parameters.items():
        if key == "m":
            continue
        if key in JUNCTION:
            if len(group["texts"][key]) > 1:
                value = "{:.6g}".format(group["sums"][key] / count)
        fields.append("{}={}".format(key, value))
    for key in JUNCTION:
        if key not in parameters and group["sums"][key]:
            fields.append("{}={:.6g}".format(key, group["sums"][key] / count))
    fields.append("m={}".format(count))
    return " ".join(fields)


def merge(text):
    """Return the merged netlist and its counts; raise MergeError on what cannot be read."""
    lines = logical_lines(text)
    output = []
    groups = {}
    counts = {"mos_in": 0, "units_in": 0, "dropped": 0, "mos_out": 0, "other": 0}
    open_subckt = None

    for index, line in lines:
        if not line or line.startswith("*"):
            output.append(line)
            continue

        word = line.split()[0].lower()
        if line.startswith("."):
            if word == ".subckt":
                if open_subckt is not None:
                    raise MergeError("line {}: .subckt inside {}".format(index, open_subckt))
                open_subckt = line.split()[1] if len(line.split()) > 1 else ""
                groups = {}
            elif word == ".ends":
                if open_subckt is None:
                    raise MergeError("line {}: .ends without .subckt".format(index))
                open_subckt = None
            output.append(line)
            continue

        if word[0].upper() not in ELEMENTS or len(line.split()) < 3:
            raise MergeError("line {}: not an element line: {}".format(index, line))

        if word[0] == "c":
            check_capacitor(index, line)
        mos = parse_mos(index, line) if word[0] in "xm" else None
        if mos is None:
            counts["other"] += 1
            output.append(line)
            continue

        # Source and drain are interchangeable, so fingers drawn in either
        # orientation join one group
        if mos[1][0].lower() > mos[1][2].lower():
            mos = swap_source_and_drain(mos)

        # Drop a dummy only when every terminal is on one net
        name, nets, model, parameters = mos
        units = int(round(number(parameters.get("m", "1"))))
        counts["mos_in"] += 1
        counts["units_in"] += units
        if len({net.lower() for net in nets}) == 1:
            counts["dropped"] += units
            continue

        # Copies made with m share one mismatch draw, which SG13G2 scales by
        # 1/sqrt(m W L). That is the right statistics for a matched group, and
        # units on other nets, which must mismatch apart, stay separate instances.
        # Junctions are summed per unit, so that their average times m keeps the totals.
        key = group_key(nets, model, parameters)
        group = groups.get(key)
        if group is None:
            group = {"first": mos, "count": 0, "sums": dict.fromkeys(JUNCTION, 0.0),
                     "texts": {junction: set() for junction in JUNCTION}}
            groups[key] = group
            output.append(group)
        group["count"] += units
        for junction in JUNCTION:
            text = parameters.get(junction, "0")
            group["sums"][junction] += units * number(text)
            group["texts"][junction].add(text)

    if open_subckt is not None:
        raise MergeError("end of input inside .subckt {}".format(open_subckt))
    if counts["mos_in"] + counts["other"] == 0:
        raise MergeError("no element in the input")

    # Write merged groups in place of their first unit
    merged = []
    for entry in output:
        if isinstance(entry, dict):
            merged.append(write_mos(entry))
            counts["mos_out"] += 1
        else:
            merged.append(entry)
    return "\n".join(merged) + "\n", counts


def main():
    parser = argparse.ArgumentParser(description="Merge the parallel MOS of a flat extracted netlist.")
    parser.add_argument("source", help="Magic's extracted netlist, build/extracted/CELL.spice")
    parser.add_argument("target", help="merged netlist to write")
    args = parser.parse_args()

    # Read and merge, failing on anything that is not understood
    try:
        with open(args.source) as handle:
            text = handle.read()
        merged, counts = merge(text)
    except (OSError, MergeError) as error:
        print("merge_extracted: {}: {}".format(args.source, error), file=sys.stderr)
        return 1

    header = "* Merged from {} by layout/merge_extracted.py\n".format(args.source)
    with open(args.target, "w") as handle:
        handle.write(header + merged)

    print("merge_extracted: {} MOS ({} units) in, {} shorted dummy units dropped, {} MOS out, "
          "{} other elements kept, wrote {}".format(counts["mos_in"], counts["units_in"], counts["dropped"],
                                                   counts["mos_out"], counts["other"], args.target))
    return 0


if __name__ == "__main__":
    sys.exit(main())
