"""Reading the model bench's block runs."""

import pytest

from celbal.blocks import BlockError, compose, figure, sink_currents

SINK = """sink 30 0 = 0.000240295
sink 30 1 = 0.000247496
sink 30 2 = 0.000233095
sink 31 0 = 0.000248314
sink 31 1 = 0.000255754
sink 31 2 = 0.000240874
"""


def test_sink_lines_give_currents_by_state():
    sink = sink_currents(SINK, range(30, 32))
    assert sink.nominal[31] == pytest.approx(248.314e-6)
    assert sink.raised[31] == pytest.approx(255.754e-6)
    assert sink.lowered[31] == pytest.approx(240.874e-6)
    assert sink.dac_step(31) == pytest.approx(8.019e-6)
    assert sink.leg_up(31) == pytest.approx(0.029962, abs=1e-6)
    assert sink.leg_down(31) == pytest.approx(0.029962, abs=1e-6)


def test_sink_lines_in_any_order():
    lines = SINK.splitlines()
    assert sink_currents("\n".join(reversed(lines)), range(30, 32)) == sink_currents(SINK, range(30, 32))


@pytest.mark.parametrize("text", [
    SINK.replace("sink 31 2 = 0.000240874\n", ""),
    SINK.replace("0.000255754", "0.00025x"),
    SINK + "sink 31 2 = 0.000240874\n",
    SINK + "sink 29 0 = 0.000232\n",
    SINK.replace("sink 30 2", "sink 30 3"),
    SINK.replace("0.000248314", "-0.000248314"),
    SINK.replace("0.000248314", "nan"),
    "",
])
def test_missing_or_garbled_sink_lines_fail(text):
    with pytest.raises(BlockError):
        sink_currents(text, range(30, 32))


def test_figure_reads_one_printed_value():
    assert figure("offset_hi_mv = -1.25\noffset_lo_mv = 0.5\n", "offset_hi_mv") == -1.25
    assert figure("offset_hi_mv = -1.25\noffset_lo_mv = 0.5\n", "offset_lo_mv") == 0.5


@pytest.mark.parametrize("text", ["", "offset_hi_mv = 1\noffset_hi_mv = 2\n", "offset_hi_mv = one\n",
                                  "offset_hi_mv = nan\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(BlockError):
        figure(text, "offset_hi_mv")


def test_run_parameters_come_ahead_of_the_block_deck():
    parent = ".include celbal_bias.sp\n.include ../build/celbal_sequencer_gates.sp\n.subckt celbal_logic A\n.ends\n"
    text = compose("bridge", "benches/model_bridge.sp", {"rs": 1000, "periods": 3}, "* tt\n.param vdd=3.3",
                   "/kit/cells.spice", ".subckt celbal_bias A\n.ends", [parent]).splitlines()
    assert text[0] == "* model bench: bridge"
    assert text.index(".param vdd=3.3") < text.index(".subckt celbal_bias A") < text.index(".subckt celbal_logic A")
    assert text.index(".param periods=3") < text.index(".include benches/model_bridge.sp") < text.index(".end")
    assert ".include celbal_bias.sp" not in text
    assert ".include ../build/celbal_sequencer_gates.sp" not in text
