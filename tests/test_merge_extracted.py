"""Merging of extracted netlists on small written cases."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "merge_extracted.py")
CASES = os.path.join(ROOT, "tests", "cases")


def run(name, tmp_path):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, name), str(target)],
                            capture_output=True, text=True)
    text = target.read_text() if target.exists() else ""
    return result, text


def devices(text):
    """Map each element's name to its nodes and parameters."""
    found = {}
    for line in text.splitlines():
        if not line or line[0] in "*.":
            continue
        tokens = line.split()
        head = [token for token in tokens if "=" not in token]
        params = dict(token.split("=", 1) for token in tokens if "=" in token)
        found[head[0]] = (head[1:], params)
    return found


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_parallel_units_become_one_instance(tmp_path):
    result, text = run("merge_parallel.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    found = devices(text)

    # X0, X2 and X3 (m=2) share nets, model, w and l; X3 writes w as 6e-6
    assert sorted(found) == ["C0", "C1", "X0", "X1", "X4", "X5"]
    nets, params = found["X0"]
    assert nets == ["A", "G", "VSS", "VSS", "sg13_hv_nmos"]
    assert params["m"] == "4"

    # averages per unit keep the m-scaled totals: 8p of source area, 48u of perimeter
    assert 4 * value(params["as"]) == pytest.approx(8e-12)
    assert 4 * value(params["ps"]) == pytest.approx(48e-6)
    assert params["ad"] == "2p"


def test_other_sizes_nets_and_elements_are_kept(tmp_path):
    result, text = run("merge_parallel.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    found = devices(text)
    assert found["X1"][1]["m"] == "1" and found["X1"][0][0] == "B"
    assert found["X4"][1]["w"] == "3u" and found["X4"][1]["m"] == "1"
    assert "C0 A VSS 1.5e-15" in text.splitlines()
    assert "C1 G B 2f" in text.splitlines()
    assert "X5 A B rppd w=0.5u l=2u" in text.splitlines()


def test_shorted_dummies_are_dropped(tmp_path):
    result, text = run("dummy_shorted.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    found = devices(text)
    assert sorted(found) == ["C0", "X1"]
    assert found["X1"][1]["as"] == "2.04p"
    assert "2 shorted dummy units dropped" in result.stdout


def test_dummy_with_a_terminal_on_another_net_is_kept(tmp_path):
    result, text = run("dummy_half_tied.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    found = devices(text)
    assert sorted(found) == ["X0", "X2"]
    assert found["X2"][0][:4] == ["a_1_2#", "VSS", "VSS", "VSS"]


def test_unparsed_line_fails(tmp_path):
    result, text = run("unparsed.spice", tmp_path)
    assert result.returncode != 0
    assert "line 4" in result.stderr
    assert text == ""


def test_empty_input_fails(tmp_path):
    result, text = run("empty.spice", tmp_path)
    assert result.returncode != 0
    assert "no element" in result.stderr
    assert text == ""


@pytest.mark.parametrize("reverse", [False, True])
def test_fingers_in_either_orientation_join_one_instance(tmp_path, reverse):
    # Write the fingers in both orders, so that either may come first
    lines = open(os.path.join(CASES, "merge_swapped.spice")).read().splitlines()
    if reverse:
        lines[2], lines[3] = lines[3], lines[2]
    case = tmp_path / "case.spice"
    case.write_text("\n".join(lines) + "\n")
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, SCRIPT, str(case), str(target)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    found = devices(text)

    # one instance with DA as drain; the junctions of DA and IBIAS keep their totals
    mos = [name for name in found if found[name][0][-1] == "sg13_hv_pmos"]
    assert len(mos) == 1
    nets, params = found[mos[0]]
    assert nets[:4] == ["DA", "INP", "IBIAS", "IBIAS"]
    assert params["m"] == "2"
    assert 2 * value(params["ad"]) == pytest.approx(3e-12)
    assert 2 * value(params["as"]) == pytest.approx(8e-12)
    assert 2 * value(params["pd"]) == pytest.approx(12e-6)
    assert 2 * value(params["ps"]) == pytest.approx(32e-6)

    # the MIM, the resistor and the floating body pass unchanged
    assert "X2 DA VSS cap_cmim l=24u w=24u" in text.splitlines()
    assert "X3 STROBE STB VSS rhigh l=60u w=0.5u" in text.splitlines()
    assert "Rfloat0 net_n30_0 0 1e15" in text.splitlines()
