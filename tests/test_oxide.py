"""Gate-oxide measurement on written netlists and waveforms."""

import os

import pytest

from celbal import oxide

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def worst(deck, waves="oxide_waves.txt"):
    devices, _ = oxide.flatten(*oxide.parse(oxide.read_lines(case(deck))))
    return oxide.stress(devices, oxide.read_raw(case(waves)))[0]


def test_known_waveform_gives_the_known_answer():
    volts, path, model, pair, time = worst("oxide_run.sp")
    assert volts == pytest.approx(3.9)
    assert (path, model, pair) == ("x1.xmp", "sg13_hv_pmos", "gate to source")
    assert time == pytest.approx(3e-9)


def test_every_mos_is_found_through_the_include():
    devices, unopened = oxide.flatten(*oxide.parse(oxide.read_lines(case("oxide_run.sp"))))
    assert sorted(path for path, _, _ in devices) == ["x1.xmn", "x1.xmp"]
    assert unopened == {"rppd": 1, "cap_cmim": 1}


def test_drain_and_source_exchanged_give_the_drain():
    volts, path, _, pair, _ = worst("oxide_drain_source.sp")
    assert (path, pair) == ("x1.xmp", "gate to drain")
    assert volts == pytest.approx(3.9)


def test_gate_and_bulk_exchanged_follow_the_gate():
    volts, path, _, pair, _ = worst("oxide_gate_bulk.sp")
    assert (path, pair) == ("x1.xmp", "gate to source")
    assert volts == pytest.approx(6.2)


def test_missing_node_fails(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    assert oxide.main(["oxide_waves.txt", "--netlist", "oxide_missing_node.sp"]) == 1
    assert "x1.bias" in capsys.readouterr().err


def test_unparsed_line_fails(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    assert oxide.main(["oxide_waves.txt", "--netlist", "oxide_unparsed.sp"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_empty_waveform_fails(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    assert oxide.main(["oxide_empty_waves.txt", "--netlist", "oxide_run.sp"]) == 1
    assert "empty waveform" in capsys.readouterr().err


def test_main_prints_the_figure_and_the_worst_device(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    assert oxide.main(["oxide_waves.txt", "--netlist", "oxide_run.sp"]) == 0
    out = capsys.readouterr().out
    assert "oxide_v = 3.9000" in out
    assert "worst: x1.xmp (sg13_hv_pmos), gate to source, 3.900 V at 0.003 us" in out
