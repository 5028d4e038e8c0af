"""Block runs of the model bench."""

import math
import os
import re
import subprocess

from celbal.model import Sink

# the sequencer's gates are written by make rtl
PARENTS = ("build/celbal_sequencer_gates.sp", "netlist/celbal_dac.sp", "netlist/celbal_sink.sp",
           "netlist/celbal_logic.sp", "netlist/celbal_channel.sp")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
STATES = ("nominal", "raise", "lower")


class BlockError(RuntimeError):
    """A block run that failed or printed what cannot be read."""


def read(path):
    with open(path) as handle:
        return handle.read()


def without_includes(text):
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def prepare(folder, root, pdk_root):
    """Give ngspice the kit's compiled models and the project as sourcepath."""
    # The run starts in the bench folder, so the block decks find benches/*.inc through sourcepath.
    models = os.path.join(pdk_root, "ihp-sg13g2/libs.tech/ngspice/osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ng_nomodcheck\n")
        handle.write("set sourcepath = ( {} )\n".format(root))
        for name in OSDI:
            handle.write("osdi {}\n".format(os.path.join(models, name)))

    gates = os.path.join(root, PARENTS[0])
    if not os.path.exists(gates):
        raise BlockError("{} is missing: run make rtl".format(gates))


def compose(title, deck, params, header, stdcells, netlist, parents):
    """Text of a run: header, cells, parents, the run's parameters, then the block deck."""
    parents = "\n".join(without_includes(text) for text in parents)
    lines = [".param {}={}".format(name, params[name]) for name in sorted(params)]
    return "\n".join(["* model bench: {}".format(title), header, ".include {}".format(stdcells), netlist,
                      parents, "* run parameters"] + lines + [".include {}".format(deck), ".end", ""])


def simulate(name, deck, params, environ=None, root=None):
    """Run one block deck in the bench folder on the configuration's header and cells."""
    environ = os.environ if environ is None else environ
    root = os.getcwd() if root is None else root
    folder = environ["SIGNOFF_DIR"]
    stdcells = os.path.join(environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    text = compose(name, deck, params, read(environ["SIGNOFF_HEADER"]), stdcells, read(environ["SIGNOFF_NETLIST"]),
                   [read(os.path.join(root, path)) for path in PARENTS])
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)

    # run it, and fail on any error or a stopped transient
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(output)
    failed = [line for line in output.splitlines()
              if "Timestep too small" in line or line.lower().startswith("error")]
    if result.returncode != 0 or failed:
        raise BlockError("{}: ngspice failed: {}".format(name, failed[:1] or result.returncode))
    return result.stdout


def figure(output, name):
    """The one value printed as 'name = value'."""
    values = re.findall(r"^{}\s*=\s*(\S+)\s*$".format(re.escape(name)), output, re.MULTILINE)
    if len(values) != 1:
        raise BlockError("{} printed {} times".format(name, len(values)))
    try:
        value = float(values[0])
    except ValueError:
        raise BlockError("{} printed as {}".format(name, values[0]))
    if math.isnan(value) or math.isinf(value):
        raise BlockError("{} is not finite".format(name))
    return value


def sink_currents(output, codes):
    """Sink currents by code and leg state from the lines 'sink CODE STATE = AMPS'.

    Every code and state must be there once, with a current that the sink
    can carry.
    """
    found = {}
    for match in re.finditer(r"^sink\s+(\S+)\s+(\S+)\s*=\s*(\S+)\s*$", output, re.MULTILINE):
        try:
            code, state, current = float(match.group(1)), float(match.group(2)), float(match.group(3))
        except ValueError:
            raise BlockError("unreadable sink line: {}".format(match.group(0)))
        key = (int(round(code)), STATES[int(round(state))] if 0 <= state < len(STATES) else None)
        if key[1] is None or key in found:
            raise BlockError("unexpected sink line: {}".format(match.group(0)))
        found[key] = current
    for code in codes:
        for state in STATES:
            if (code, state) not in found:
                raise BlockError("no sink current for code {} in the {} state".format(code, state))
            current = found[(code, state)]
            if math.isnan(current) or not 0.0 <= current < 1e-3 or (code > 0 and current <= 0.0):
                raise BlockError("sink current {} A for code {} in the {} state".format(current, code, state))
    if len(found) != len(codes) * len(STATES):
        raise BlockError("sink lines for codes outside {}..{}".format(min(codes), max(codes)))
    return Sink(*({code: found[(code, state)] for code in codes} for state in STATES))
