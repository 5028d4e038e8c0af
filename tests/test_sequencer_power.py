"""Sequencer power figure from OpenSTA's report."""

import json

import pytest

from celbal import sequencer_power

LOG = "Annotated 784 pin activities.\nvcd           784\nunannotated     0\n"


def report(total):
    return json.dumps({"Sequential": {"total": 1e-7}, "Total": {"total": total}})


def test_known_total_in_microwatt():
    assert sequencer_power.total_power_uw(LOG, report(2.089412e-07)) == pytest.approx(0.2089412)


def test_unannotated_pins_fail():
    log = LOG.replace("unannotated     0", "unannotated   748")
    with pytest.raises(sequencer_power.PowerError, match="748 pins"):
        sequencer_power.total_power_uw(log, report(3.2e-7))


def test_no_vcd_activity_fails():
    log = LOG.replace("vcd           784", "vcd             0")
    with pytest.raises(sequencer_power.PowerError):
        sequencer_power.total_power_uw(log, report(3.2e-7))


def test_missing_annotation_fails():
    with pytest.raises(sequencer_power.PowerError, match="annotation"):
        sequencer_power.total_power_uw("Annotated 784 pin activities.\n", report(3.2e-7))


def test_garbled_or_zero_report_fails():
    for text in ("{\"Total\": ", json.dumps({"Total": {}}), report(0.0), report("n/a")):
        with pytest.raises(sequencer_power.PowerError):
            sequencer_power.total_power_uw(LOG, text)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert sequencer_power.main([str(tmp_path / "power.log"), str(tmp_path / "power.json")]) == 1
