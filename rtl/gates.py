#!/usr/bin/env python3
"""Sequencer gate netlist in ngspice's XSPICE digital primitives."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile

# Yosys generic gates and the XSPICE model of each, with their port order
GATES = {
    "$_NOT_": ("gate_inverter", ("A",)),
    "$_AND_": ("gate_and", ("A", "B")),
    "$_NAND_": ("gate_nand", ("A", "B")),
    "$_OR_": ("gate_or", ("A", "B")),
    "$_NOR_": ("gate_nor", ("A", "B")),
    "$_XOR_": ("gate_xor", ("A", "B")),
    "$_XNOR_": ("gate_xnor", ("A", "B")),
}

# Flip-flops with an active-high asynchronous reset to 0 or set to 1
FLOPS = {"$_DFF_PP0_": "reset", "$_DFF_PP1_": "set"}

# $_MUX_ is Y = S ? B : A, a three-input table on (A, B, S), A first
MUX_TABLE = "01010011"

SYNTH = """read_slang {sources}
hierarchy -top {top}
synth -flatten -top {top} -noabc
dfflegalize -cell $_DFF_PP0_ 01 -cell $_DFF_PP1_ 01
abc -g AND,NAND,OR,NOR,XOR,XNOR,MUX
opt_merge
opt_clean -purge
write_json {json}
"""


class GateError(RuntimeError):
    """A netlist that cannot be written as XSPICE gates."""


def synthesise(sources, top, folder):
    """Yosys's generic-gate netlist of the top module, as its JSON."""
    path = os.path.join(folder, top + ".json")
    script = SYNTH.format(sources=" ".join(os.path.abspath(source) for source in sources), top=top, json=path)
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if result.returncode != 0:
        raise GateError("yosys failed on {}: {}".format(top, (result.stderr or result.stdout).strip()[-2000:]))
    with open(path) as handle:
        return json.load(handle)


def declared_ports(text, top):
    """Port names of an ANSI module header, in the order written."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    match = re.search(r"\bmodule\s+{}\b\s*(#\s*\((?:[^()]|\([^()]*\))*\))?\s*\(([^;]*)\)\s*;".format(re.escape(top)), text)
    if not match:
        raise GateError("no ANSI header of module {} in the sources".format(top))
    names = []
    for part in match.group(2).split(","):
        words = re.findall(r"[A-Za-z_]\w*", re.sub(r"\[[^\]]*\]", " ", part))
        if words:
            names.append(words[-1])
    return names


def port_nets(module, order):
    """Each port bit as (name, direction, bit) in the order of the RTL's header, a bus's bit 0 first.

    Yosys's own port order can differ from the header's, and the subcircuit
    is instantiated by position.
    """
    if sorted(order) != sorted(module["ports"]):
        raise GateError("the header's ports {} are not the netlist's {}".format(order, sorted(module["ports"])))
    bits = []
    for name in order:
        port = module["ports"][name]
        width = len(port["bits"])
        for index, bit in enumerate(port["bits"]):
            bits.append((name if width == 1 else "{}{}".format(name, index), port["direction"], bit))
    return bits


def write(design, top, order):
    """The subcircuit text of one synthesised module, its ports in the given order."""
    if top not in design.get("modules", {}):
        raise GateError("the netlist has no module {}".format(top))
    module = design["modules"][top]
    ports = port_nets(module, order)
    if any(direction not in ("input", "output") for _, direction, _ in ports):
        raise GateError("{} has a port that is neither input nor output".format(top))

    # Name input nets after their ports and the rest by bit number
    names = {bit: name for name, direction, bit in ports if direction == "input"}

    def net(bit):
        if bit in ("0", "1"):
            return "const{}".format(bit)
        if bit in ("x", "z"):
            raise GateError("{} has an undriven or unknown bit".format(top))
        return names.get(bit, "n{}".format(bit))

    # One primitive a cell, with "{out}" in place of its output net
    primitives, used = {}, set()
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        pins = {pin: bits[0] for pin, bits in cell["connections"].items()}
        if kind in GATES:
            model, inputs = GATES[kind]
            values = [net(pins[pin]) for pin in inputs]
            vector = values[0] if len(values) == 1 else "[{}]".format(" ".join(values))
            text, output = "{{name}} {} {{out}} {}".format(vector, model), pins["Y"]
        elif kind == "$_MUX_":
            vector = " ".join(net(pins[pin]) for pin in ("A", "B", "S"))
            text, output = "{{name}} [{}] {{out}} gate_mux".format(vector), pins["Y"]
        elif kind in FLOPS:
            level = net(pins["R"])
            set_net, reset_net = (level, "NULL") if FLOPS[kind] == "set" else ("NULL", level)
            text = "{{name}} {} {} {} {} {{out}} NULL gate_dff".format(net(pins["D"]), net(pins["C"]), set_net, reset_net)
            output = pins["Q"]
        else:
            raise GateError("{} ({}) has no XSPICE primitive here".format(name, kind))
        if output in primitives:
            raise GateError("bit {} has two drivers".format(output))
        primitives[output] = (kind, text)
        used.update(bit for pin, bit in pins.items() if pin not in ("Y", "Q"))
    undriven = sorted(str(bit) for bit in used if bit not in primitives and bit not in names and bit not in ("0", "1"))
    if undriven:
        raise GateError("{} has undriven nets: {}".format(top, ", ".join(undriven)))
    lines = [text.format(name="a{}".format(index), out=net(bit)) for index, (bit, (_, text)) in
             enumerate(primitives.items())]

    # Give every output port a driver of its own: a copy of its flip-flop, so
    # that outputs which Yosys merged still switch together, or else a buffer
    outputs = []
    for name, direction, bit in ports:
        if direction != "output":
            continue
        outputs.append(name)
        if bit in ("x", "z") or bit not in primitives and bit not in ("0", "1") and bit not in names:
            raise GateError("output {} of {} has no driver".format(name, top))
        if bit in primitives and primitives[bit][0] in FLOPS:
            lines.append(primitives[bit][1].format(name="a_" + name, out=name))
        else:
            lines.append("a_{} {} {} gate_buffer".format(name, net(bit), name))
            used.add(bit)

    # Constant levels from pull cells
    constants = []
    if "0" in used:
        constants.append("aconst0 const0 gate_pulldown")
    if "1" in used:
        constants.append("aconst1 const1 gate_pullup")

    inputs = [name for name, direction, _ in ports if direction == "input"]
    header = [
        "* {} in XSPICE gates".format(top),
        "* Generated by rtl/gates.py from Yosys's synthesis of the RTL; do not edit.",
        "",
        ".subckt {} {}".format(top, " ".join(inputs + outputs)),
    ]
    models = [".model gate_{0} d_{0}".format(kind) for kind in
              ("inverter", "buffer", "and", "nand", "or", "nor", "xor", "xnor", "dff", "pulldown", "pullup")]
    models.append('.model gate_mux d_lut table_values="{}"'.format(MUX_TABLE))
    return "\n".join(header + constants + lines + models + [".ends {}".format(top), ""])


def netlist(sources, top):
    """Synthesise the top module and write its subcircuit, ports in the header's order."""
    with tempfile.TemporaryDirectory() as folder:
        design = synthesise(sources, top, folder)
    order = []
    for source in sources:
        with open(source) as handle:
            text = handle.read()
        if re.search(r"\bmodule\s+{}\b".format(re.escape(top)), text):
            order = declared_ports(text, top)
    return write(design, top, order)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sources", nargs="+", help="SystemVerilog files")
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    # Synthesise, then write the subcircuit
    print("gates: synthesising {} with Yosys".format(args.top), flush=True)
    text = netlist(args.sources, args.top)
    with open(args.out, "w") as handle:
        handle.write(text)
    count = sum(1 for line in text.splitlines() if line.startswith("a"))
    print("gates: wrote {} with {} primitives".format(args.out, count))


if __name__ == "__main__":
    try:
        main()
    except GateError as error:
        sys.exit("gates: {}".format(error))
