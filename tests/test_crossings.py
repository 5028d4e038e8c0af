"""Table of the crossing runs from written run folders."""

import os
import shutil

import pytest

from celbal import crossings

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASE = os.path.join(HERE, "cases", "crossings")


def table_rows(text):
    """Body rows of the first list-table, as lists of cells."""
    rows = []
    for line in text.split("Level shifters")[0].splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:])
    return rows[1:]


def copy_case(tmp_path):
    work = tmp_path / "work"
    shutil.copytree(CASE, work)
    return work


def test_each_figure_lands_in_its_crossing():
    text, _ = crossings.render(crossings.collect(CASE, ROOT), "abc1234")
    rows = {row[0]: row for row in table_rows(text)}
    assert rows["fullscale"][2:] == ["248.21 uA", "230.5 uA"]
    assert rows["sink_stability"][2:] == ["72.982 deg", "40.1 deg (missed on the schematic)"]
    assert "at commit abc1234" in text


def test_misses_and_failed_levels_are_listed():
    _, found = crossings.render(crossings.collect(CASE, ROOT), "abc1234")
    assert len(found) == 2
    assert "row sink_stability" in found[0] and "ff, 3.6 V, 0 C" in found[0]
    assert "safe_ok = 0" in found[1]


def test_shifter_figures_take_the_echoed_values():
    runs = crossings.collect(CASE, ROOT)
    assert runs[0]["shifter"]["monitor_release_v"] == pytest.approx(0.786287)
    assert runs[0]["shifter"]["powerup_out_max_v"] == pytest.approx(0.0348606)
    assert runs[1]["shifter"]["monitor_release_v"] == pytest.approx(0.71)


def test_whole_channel_run_is_listed_with_its_crossing():
    text, _ = crossings.render(crossings.collect(CASE, ROOT), "abc1234")
    assert "31.2 mV at slow_cold excess=1 rs=5000 temp=70.0" in text


def test_missing_table_is_a_failure(tmp_path):
    work = copy_case(tmp_path)
    os.remove(work / "hot" / "spec" / "table.md")
    text, found = crossings.render(crossings.collect(work, ROOT), "abc1234")
    assert any("no table" in entry and "ss, 3.0 V, 70 C" in entry for entry in found)
    assert "no figure" in text


def test_garbled_table_line_fails(tmp_path):
    work = copy_case(tmp_path)
    with open(work / "cold" / "spec" / "table.md", "a") as handle:
        handle.write("| Full-scale sink current | 248 |\n")
    with pytest.raises(crossings.CrossingsError, match="garbled"):
        crossings.collect(work, ROOT)


def test_unknown_row_fails(tmp_path):
    work = copy_case(tmp_path)
    path = work / "loop" / "spec" / "table.md"
    path.write_text(path.read_text().replace("Largest electrode residual", "Largest residual"))
    with pytest.raises(crossings.CrossingsError, match="unknown row"):
        crossings.collect(work, ROOT)


def test_short_manifest_line_fails(tmp_path):
    work = copy_case(tmp_path)
    with open(work / "manifest.tsv", "a") as handle:
        handle.write("powerup\tss, 3.6 V, 0 C\tpowerup\n")
    with pytest.raises(crossings.CrossingsError, match="3 fields"):
        crossings.collect(work, ROOT)


def test_missing_manifest_fails_the_command(tmp_path):
    output = tmp_path / "crossings.rst"
    status = crossings.main([str(tmp_path), "--commit", "abc1234", "--output", str(output),
                             "--root", ROOT])
    assert status == 2
    assert not output.exists()


def test_unmeasured_cpu_time_is_not_a_zero(tmp_path):
    work = copy_case(tmp_path)
    path = work / "manifest.tsv"
    path.write_text(path.read_text().replace("\t0\t700\n", "\t0\tunknown\n"))
    text, _ = crossings.render(crossings.collect(work, ROOT), "abc1234")
    assert "not measured" in text
    assert "22 s in all for the 2 runs that were measured" in text
