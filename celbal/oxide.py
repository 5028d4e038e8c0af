"""Gate-oxide stress of every MOS in a channel run."""

import argparse
import os
import re
import sys

import numpy

MOS = re.compile(r"^sg13_(hv|lv)_(nmos|pmos)$")
GROUND = {"0", "gnd"}
PAIRS = (("g", "s", "gate to source"), ("g", "d", "gate to drain"), ("g", "b", "gate to bulk"))
DOT_IGNORED = {
    ".lib", ".param", ".option", ".options", ".temp", ".ic", ".nodeset", ".model", ".end",
    ".save", ".meas", ".measure", ".tran", ".dc", ".ac", ".op", ".func", ".csparam", ".print",
    ".endl", ".title",
}
# element letters of ngspice other than subcircuits and MOS
OTHER_ELEMENTS = set("abcdefghijklnopqrstuvwyz")


class OxideError(ValueError):
    """A netlist or waveform that cannot be measured."""


def read_lines(path):
    """Logical lines of a deck, lowercased, with continuations joined and .control blocks left out."""
    if not os.path.exists(path):
        raise OxideError("{}: no such netlist".format(path))
    lines = []
    with open(path) as handle:
        for text in handle:
            text = text.split(";")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+"):
                if not lines:
                    raise OxideError("{}: continuation before any line".format(path))
                lines[-1] = (lines[-1][0] + " " + text[1:], lines[-1][1])
            else:
                lines.append((text.strip(), path))

    # drop the control block, follow the run's own includes
    logical = []
    in_control = False
    for text, origin in lines:
        words = text.lower().split()
        if words[0] == ".control":
            in_control = True
        elif words[0] == ".endc":
            in_control = False
        elif in_control:
            continue
        elif words[0] in (".include", ".inc"):
            target = words[1].strip("'\"") if len(words) > 1 else ""
            if not target:
                raise OxideError("{}: .include without a file".format(origin))
            # absolute paths are the kit's models, whose MOS are the leaves here
            if not os.path.isabs(target):
                logical.extend(read_lines(os.path.join(os.path.dirname(origin), target)))
        else:
            logical.append((words, origin))
    return logical


def split_instance(words):
    """Nodes and cell name of an X line."""
    fields = [word for word in words[1:] if "=" not in word and word != "params:"]
    fields = fields[:next((index for index, word in enumerate(fields) if "{" in word), len(fields))]
    if len(fields) < 2:
        raise OxideError("instance {} has no nodes".format(words[0]))
    return fields[:-1], fields[-1]


def parse(lines):
    """Cells, top-level elements and global nodes of a deck."""
    cells = {}
    top = []
    global_nodes = set(GROUND)
    current = None
    for words, origin in lines:
        head = words[0]
        if head == ".subckt":
            if len(words) < 2 or current is not None:
                raise OxideError("{}: cannot read '{}'".format(origin, " ".join(words)))
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = (words[1], {"ports": ports, "elements": []})
        elif head == ".ends":
            if current is None:
                raise OxideError("{}: .ends without .subckt".format(origin))
            cells[current[0]] = current[1]
            current = None
        elif head == ".global":
            global_nodes.update(words[1:])
        elif head.startswith("."):
            if head not in DOT_IGNORED:
                raise OxideError("{}: cannot read '{}'".format(origin, " ".join(words)))
        else:
            if head[0] == "x":
                nodes, cell = split_instance(words)
                element = (head, nodes, cell)
            elif head[0] == "m":
                if len(words) < 6:
                    raise OxideError("{}: cannot read '{}'".format(origin, " ".join(words)))
                element = (head, words[1:5], words[5])
            elif head[0] in OTHER_ELEMENTS:
                continue
            else:
                raise OxideError("{}: cannot read '{}'".format(origin, " ".join(words)))
            (current[1]["elements"] if current else top).append(element)
    if current is not None:
        raise OxideError("subcircuit {} has no .ends".format(current[0]))
    return cells, top, global_nodes


def flatten(cells, top, global_nodes):
    """Every MOS of the deck as (path, model, terminal nets), and the cells left unopened."""
    devices = []
    unopened = {}

    def walk(elements, prefix, nets):
        for name, nodes, cell in elements:
            path = prefix + name
            mapped = [nets(node) for node in nodes]
            if MOS.match(cell):
                if len(mapped) != 4:
                    raise OxideError("{}: a MOS needs 4 terminals, has {}".format(path, len(mapped)))
                devices.append((path, cell, dict(zip("dgsb", mapped))))
            elif cell in cells:
                ports = cells[cell]["ports"]
                if len(ports) != len(mapped):
                    raise OxideError("{}: {} nodes for the {} ports of {}".format(
                        path, len(mapped), len(ports), cell))
                binding = dict(zip(ports, mapped))
                inner = path + "."
                walk(cells[cell]["elements"], inner,
                     lambda node, binding=binding, inner=inner: binding.get(
                         node, node if node in global_nodes else inner + node))
            elif name[0] == "x":
                unopened[cell] = unopened.get(cell, 0) + 1

    walk(top, "", lambda node: node)
    return devices, unopened


def read_raw(path):
    """Time and node voltages of an ngspice raw file, binary or ASCII, as a dict of arrays."""
    if not os.path.exists(path):
        raise OxideError("{}: no such waveform file".format(path))
    with open(path, "rb") as handle:
        data = handle.read()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise OxideError("{}: no data section".format(path))
        line = data[position:end].decode("ascii", "replace")
        position = end + 1
        if line.startswith(("Binary:", "Values:")):
            section = line.split(":")[0]
            break
        if line.startswith("\t"):
            names.append(line.split()[1].lower())
        elif ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()

    if "complex" in header.get("Flags", ""):
        raise OxideError("{}: complex data, a transient is needed".format(path))
    points = int(header.get("No. Points", "0"))
    count = int(header.get("No. Variables", "0"))
    if points < 1 or count != len(names) or not names or names[0] != "time":
        raise OxideError("{}: empty waveform or no time vector".format(path))

    if section == "Binary":
        values = numpy.frombuffer(data, dtype="<f8", count=-1, offset=position)
        if values.size < points * count:
            raise OxideError("{}: {} values where the header gives {}".format(
                path, values.size, points * count))
        table = values[:points * count].reshape(points, count)
    else:
        fields = data[position:].split()
        if len(fields) < points * (count + 1):
            raise OxideError("{}: {} fields where the header gives {}".format(
                path, len(fields), points * (count + 1)))
        table = numpy.array(fields[:points * (count + 1)], dtype=float).reshape(points, count + 1)[:, 1:]
    if not numpy.all(numpy.isfinite(table)):
        raise OxideError("{}: a value is not finite".format(path))
    return {name: table[:, index] for index, name in enumerate(names)}


def stress(devices, waves):
    """Largest gate-oxide voltage of each device, worst first, as (volts, path, model, pair, time)."""
    time = waves["time"]

    def voltage(net):
        if net in GROUND:
            return numpy.zeros_like(time)
        key = "v({})".format(net)
        if key not in waves and net not in waves:
            raise OxideError("node {} is not in the waveforms".format(net))
        return waves.get(key, waves.get(net))

    results = []
    for path, model, nets in devices:
        gate = voltage(nets["g"])
        worst = None
        for first, second, label in PAIRS:
            across = numpy.abs(gate - voltage(nets[second]))
            index = int(numpy.argmax(across))
            if worst is None or across[index] > worst[0]:
                worst = (float(across[index]), path, model, label, float(time[index]))
        results.append(worst)
    return sorted(results, reverse=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest gate-oxide voltage of every MOS in a run")
    parser.add_argument("waves", help="ngspice raw file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--netlist", default="run.sp", help="simulated deck, relative likewise")
    parser.add_argument("--list", type=int, default=10, help="devices printed, worst first")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        print("oxide: reading {}".format(args.netlist))
        cells, top, global_nodes = parse(read_lines(os.path.join(folder, args.netlist)))
        devices, unopened = flatten(cells, top, global_nodes)
        if not devices:
            raise OxideError("no MOS found in the netlist")
        print("oxide: {} MOS in {} cells".format(len(devices), len(cells)))
        if unopened:
            print("oxide: kit devices without a netlist, no MOS: {}".format(
                ", ".join("{} ({})".format(cell, number) for cell, number in sorted(unopened.items()))))
        print("oxide: reading {}".format(args.waves))
        waves = read_raw(os.path.join(folder, args.waves))
        print("oxide: {} time points to {:.1f} us".format(len(waves["time"]), waves["time"][-1] * 1e6))
        results = stress(devices, waves)
    except OxideError as error:
        print("oxide: {}".format(error), file=sys.stderr)
        return 1

    for volts, path, model, label, at in results[:args.list]:
        print("{:7.3f} V  {:<34} {:<13} {:<15} at {:9.3f} us".format(volts, path, model, label, at * 1e6))
    volts, path, model, label, at = results[0]
    print("worst: {} ({}), {}, {:.3f} V at {:.3f} us".format(path, model, label, volts, at * 1e6))
    print("oxide_v = {:.4f}".format(volts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
