"""Finger merge on hand-written netlists"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "merge_fingers.py"
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402


def case_lines(name):
    return (CASES / name).read_text().splitlines()


def instances(lines):
    """Each X card by name, as nets, model and parameters."""
    found = {}
    for line in lines:
        if line[:1].upper() == "X":
            name, nets, model, params = merge_fingers.split_card(line, "output")
            found[name] = (nets, model, {key: float(value) for key, value in params.items()
                                         if key not in ("w", "l")})
    return found


def junction_totals(lines):
    """Junction area and perimeter of every net, each copy counted."""
    totals = {}
    for nets, model, params in instances(lines).values():
        if "fet" not in model:
            continue
        copies = params.get("m", 1)
        for net, area, perimeter in ((nets[0], "ad", "pd"), (nets[2], "as", "ps")):
            net_area, net_perimeter = totals.get(net, (0.0, 0.0))
            totals[net] = (net_area + copies * params.get(area, 0.0),
                           net_perimeter + copies * params.get(perimeter, 0.0))
    return totals


def joined(lines):
    """The case with continuation lines joined, as the filter reads it."""
    return [text for _, text in merge_fingers.read_cards(lines, "case")]


# Merges

def test_swapped_fingers_become_one_instance():
    print("merging three fingers, two of them with drain and source swapped")
    lines, before, after = merge_fingers.merge(case_lines("merge_fingers.spice"))
    merged = instances(lines)
    assert (before, after) == (8, 5)
    assert "XB" not in merged and "XC" not in merged
    nets, _, params = merged["XA"]
    assert nets == ["a", "clk", "t", "vss"]
    assert params["m"] == 3 and params["mult"] == 3
    assert params["ad"] == pytest.approx(5.75 / 3, rel=1e-5)
    assert params["as"] == pytest.approx(2.75 / 3, rel=1e-5)
    assert params["pd"] == pytest.approx(15 / 3, rel=1e-5)
    assert params["ps"] == pytest.approx(14 / 3, rel=1e-5)


@pytest.mark.parametrize("order, first, drain", [(1, "XA", "a"), (-1, "XC", "t")])
def test_junction_totals_are_kept_on_every_net(order, first, drain):
    print(f"junction totals with {first} as the first finger")
    lines = joined(case_lines("merge_fingers.spice"))
    lines = lines[:2] + lines[2:-4][::order] + lines[-4:]
    merged, _, _ = merge_fingers.merge(lines)
    before = junction_totals(lines)
    after = junction_totals(merged)
    assert before.keys() == after.keys()
    for net, (area, perimeter) in before.items():
        assert after[net][0] == pytest.approx(area, rel=1e-5), net
        assert after[net][1] == pytest.approx(perimeter, rel=1e-5), net
    nets, _, params = instances(merged)[first]
    assert nets[0] == drain and params["m"] == 3


def test_shorted_dummies_merge_and_keep_their_junctions():
    print("merging two shorted dummies")
    lines, _, _ = merge_fingers.merge(case_lines("merge_fingers.spice"))
    nets, _, params = instances(lines)["XD1"]
    assert nets == ["vss"] * 4
    assert "XD2" not in instances(lines)
    assert params["m"] == 2 and params["mult"] == 2
    assert params["ad"] == pytest.approx(0.87, rel=1e-5)
    assert params["as"] == pytest.approx(10.44, rel=1e-5)
    assert params["ps"] == pytest.approx(77.22, rel=1e-5)


def test_capacitors_and_resistors_are_kept_as_written():
    print("checking capacitors and resistors")
    case = joined(case_lines("merge_fingers.spice"))
    lines, _, _ = merge_fingers.merge(case_lines("merge_fingers.spice"))
    kept = [line for line in case if line[:1] == "C" or "res_high_po" in line]
    assert len(kept) == 5
    for line in kept:
        assert lines.count(line) == 1, line


def test_unlike_devices_stay_apart():
    print("checking that other widths, gates and models are not merged")
    case = {line.split()[0]: line for line in joined(case_lines("merge_fingers.spice"))
            if line[:1] == "X"}
    lines, _, _ = merge_fingers.merge(case_lines("merge_fingers.spice"))
    for name in ("XW", "XG", "XM"):
        assert case[name] in lines, name


def test_a_single_finger_is_left_as_written():
    line = "X1 d g s vss sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=1 l=0.15"
    lines, before, after = merge_fingers.merge([".subckt c d g s vss", line, ".ends c"])
    assert line in lines and (before, after) == (1, 1)


# Refusals

@pytest.mark.parametrize("case, words", [("merge_garbled.spice", "four nets"),
                                         ("merge_bad_value.spice", "value two")])
def test_an_unreadable_line_fails(case, words):
    print(f"merging {case}")
    with pytest.raises(merge_fingers.NetlistError, match=words):
        merge_fingers.merge(case_lines(case), case)


@pytest.mark.parametrize("line", ["M1 d g s b nmos w=1 l=1", "Cw0 a b", ".include x.spice",
                                  "X1 a b vss sky130_fd_pr__nfet_01v8 w=1 l=1",
                                  "X1 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2"])
def test_unexpected_cards_fail(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([".subckt c a b c vss", line, ".ends c"])


def test_a_netlist_without_mosfets_fails():
    with pytest.raises(merge_fingers.NetlistError, match="no MOSFET"):
        merge_fingers.merge([".subckt c a b", "Cw0 a b 1e-15", ".ends c"])


def test_the_script_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, SCRIPT, CASES / "merge_fingers.spice", target],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "8 MOSFETs as 5 instances" in result.stdout
    text = target.read_text().splitlines()
    assert text[0].startswith("* merge case") and "merge_fingers.py" in text[1]


@pytest.mark.parametrize("case, words", [("merge_missing.spice", "is missing"),
                                         ("merge_garbled.spice", "four nets")])
def test_the_script_fails_on_a_missing_or_garbled_netlist(tmp_path, case, words):
    print(f"running the script on {case} over an older output")
    target = tmp_path / "merged.spice"
    target.write_text("* an older merge\n")
    result = subprocess.run([sys.executable, SCRIPT, CASES / case, target],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert words in result.stderr
    assert not target.exists()
