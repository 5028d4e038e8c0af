"""The sequencer's XSPICE gate netlist."""

import os
import re
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "rtl"))

import gates  # noqa: E402
from gates import GateError, declared_ports, write  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "gates_case.sv")
PERIOD = 100e-9

# Stimulus of the case, one row a clock period from the first rising edge:
# load, select, data
STIMULUS = [
    (0, 0, 0),
    (0, 1, 2),
    (1, 1, 2),
    (0, 0, 1),
    (1, 0, 1),
    (0, 1, 1),
    (0, 0, 2),
    (0, 1, 0),
]


def reference():
    """Outputs of the case at the end of each period: count, late, first, second, picked."""
    count, late, selected, picked = 3, 0, 0, 0
    rows = []
    for load, select, data in STIMULUS:
        # rising edge, then the falling edge half a period later
        count, selected, picked = (data if load else (count + 1) % 4), select, (data >> select) & 1
        late = count & 1
        rows.append((count, late, selected, selected, picked))
    return rows


def deck(netlist):
    """A run of the case's gates, inputs through adc_bridge and outputs through dac_bridge."""
    lines = ["* gate netlist case", netlist]

    # reset released before the first rising edge at 100 ns
    lines.append("Vrst rst 0 PWL(0 0 50n 0 51n 1)")
    clock = ["0 0"]
    for index in range(len(STIMULUS) + 1):
        rise = PERIOD * (index + 1)
        clock += ["{:g} 0 {:g} 1 {:g} 1 {:g} 0".format(rise, rise + 1e-9, rise + PERIOD / 2, rise + PERIOD / 2 + 1e-9)]
    lines.append("Vclk clk 0 PWL({})".format(" ".join(clock)))

    # inputs change a quarter period after each rising edge
    for name, column in (("load", 0), ("select", 1), ("data0", 2), ("data1", 2)):
        points, level = ["0 0"], 0
        for index, row in enumerate(STIMULUS):
            value = (row[2] >> (name == "data1")) & 1 if column == 2 else row[column]
            change = PERIOD * (index + 0.25)
            points.append("{:g} {} {:g} {}".format(change, level, change + 1e-9, value))
            level = value
        lines.append("V{0} {0} 0 PWL({1})".format(name, " ".join(points)))

    inputs = "clk rst load select data0 data1"
    outputs = "count0 count1 late first second picked"
    lines += [
        "ain [{}] [{}] bridge_in".format(inputs, " ".join(name + "_d" for name in inputs.split())),
        ".model bridge_in adc_bridge in_low=0.5 in_high=0.5",
        "Xcase {} {} gates_case".format(" ".join(name + "_d" for name in inputs.split()),
                                        " ".join(name + "_d" for name in outputs.split())),
        "aout [{}] [{}] bridge_out".format(" ".join(name + "_d" for name in outputs.split()), outputs),
        ".model bridge_out dac_bridge out_low=0 out_high=1",
    ]
    lines += ["R{0} {0} 0 1meg".format(name) for name in outputs.split()]
    lines += [".control", "tran 1n {:g}".format(PERIOD * (len(STIMULUS) + 1))]
    for index in range(len(STIMULUS)):
        at = PERIOD * (index + 1.9)
        for name in outputs.split():
            lines.append("meas tran {0}_{1} find v({0}) at={2:g}".format(name, index, at))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def netlist():
    return gates.netlist([CASE], "gates_case")


def test_gates_follow_the_rtl_through_reset_load_count_and_both_edges(netlist, tmp_path):
    path = tmp_path / "case.sp"
    path.write_text(deck(netlist))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {name: float(value) for name, value in re.findall(r"^(\w+_\d+)\s*=\s*(\S+)", result.stdout, re.M)}
    assert len(values) == 6 * len(STIMULUS)
    for index, expected in enumerate(reference()):
        count = round(values["count0_{}".format(index)]) + 2 * round(values["count1_{}".format(index)])
        got = (count,) + tuple(round(values["{}_{}".format(name, index)]) for name in ("late", "first", "second",
                                                                                          "picked"))
        assert got == expected, "period {}".format(index)


def test_ports_follow_the_header_and_merged_outputs_get_their_own_flip_flop(netlist):
    header = next(line for line in netlist.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == ("clk rst_n load select data0 data1 count0 count1 late first second picked").split()
    drivers = {line.split()[5]: line.split()[0] for line in netlist.splitlines() if line.endswith("gate_dff")}
    assert drivers["first"] != drivers["second"]
    assert "gate_buffer" not in "".join(line for line in netlist.splitlines() if line.startswith("a"))


def test_header_ports_in_written_order():
    text = """// case
module top #(parameter int N = 4, parameter logic [1:0] M = '0) (
    input  logic [N-1:0] a,  // first
    input  logic clk, /* clock */
    output logic [3:0] y
);
endmodule
"""
    assert declared_ports(text, "top") == ["a", "clk", "y"]


def test_missing_header_fails():
    with pytest.raises(GateError):
        declared_ports("module other (input a);\nendmodule\n", "top")


def cell(kind, **pins):
    return {"type": kind, "connections": {pin: [bit] for pin, bit in pins.items()}}


def design(cells, ports=None):
    ports = ports or {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}}
    return {"modules": {"top": {"ports": ports, "cells": cells}}}


def test_gate_and_flip_flop_polarity():
    text = write(design({"inv": cell("$_NOT_", A=2, Y=4), "set": cell("$_DFF_PP1_", C=2, D=4, R=2, Q=3),
                         "clear": cell("$_DFF_PP0_", C=2, D=4, R=2, Q=5)}), "top", ["a", "y"])
    lines = text.splitlines()
    assert "a inverter" not in text
    assert any(line.endswith("a n4 gate_inverter") for line in lines)
    assert any(line.split()[1:] == ["n4", "a", "a", "NULL", "y", "NULL", "gate_dff"] for line in lines)
    assert any(line.split()[1:] == ["n4", "a", "NULL", "a", "n5", "NULL", "gate_dff"] for line in lines)


@pytest.mark.parametrize("cells, order", [
    ({"latch": cell("$_DLATCH_P_", E=2, D=2, Q=3)}, ["a", "y"]),
    ({"inv": cell("$_NOT_", A=2, Y=4)}, ["a", "y"]),
    ({"inv": cell("$_NOT_", A="x", Y=3)}, ["a", "y"]),
    ({"inv": cell("$_NOT_", A=7, Y=3)}, ["a", "y"]),
    ({"one": cell("$_NOT_", A=2, Y=3), "two": cell("$_NOT_", A=2, Y=3)}, ["a", "y"]),
    ({"inv": cell("$_NOT_", A=2, Y=3)}, ["y", "a", "b"]),
])
def test_unmapped_undriven_or_misdeclared_netlists_fail(cells, order):
    with pytest.raises(GateError):
        write(design(cells), "top", order)


def test_missing_module_fails():
    with pytest.raises(GateError):
        write({"modules": {}}, "top", ["a", "y"])
