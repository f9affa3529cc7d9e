"""Model current bench on a stand-in load and made-up block runs"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import model_current  # noqa: E402


def log(currents, vdd=1.8):
    """Made-up deck output: currents maps (ratio, fin) to amperes."""
    lines = [f"point current ratio={ratio} fin={fin:g} idd={idd:g} div8={vdd if ratio == 8 else 0.0:g}"
             for (ratio, fin), idd in currents.items()]
    return "\n".join(lines) + "\ndone\n"


KNOWN = {(4, 0.5e9): 2.05e-3, (4, 2e9): 2.35e-3, (8, 0.5e9): 2.10e-3, (8, 2e9): 2.70e-3}


@pytest.fixture
def stand_in(tmp_path):
    for name in ["model_current_top.spice", "model_current_load.spice", "model_current_header.spice"]:
        shutil.copy(CASES / name, tmp_path / name)
    folder = tmp_path / "run"
    folder.mkdir()
    return tmp_path, folder


# Reading and fitting the runs

@pytest.mark.parametrize("order", [1, -1])
def test_fit_finds_the_known_lines(order):
    text = log(KNOWN)
    points = model.read_points("\n".join(text.splitlines()[::order]))
    parameters = model_current.fit_modes(model_current.current_runs(points, 1.8))
    print(parameters)
    assert parameters["idd_static"] == pytest.approx(1.95e-3, rel=1e-9)
    assert parameters["idd_per_hz"] == pytest.approx(0.2e-12, rel=1e-9)
    assert parameters["idd_static_div8"] == pytest.approx(1.90e-3, rel=1e-9)
    assert parameters["idd_per_hz_div8"] == pytest.approx(0.4e-12, rel=1e-9)


@pytest.mark.parametrize("dropped", list(KNOWN))
def test_missing_run_fails(dropped):
    points = model.read_points(log({key: value for key, value in KNOWN.items() if key != dropped}))
    with pytest.raises(model.BenchError, match="missing"):
        model_current.current_runs(points, 1.8)


def test_repeated_or_unasked_run_fails():
    points = model.read_points(log(KNOWN) + log({(4, 2e9): 2.4e-3}))
    with pytest.raises(model.BenchError, match="two runs"):
        model_current.current_runs(points, 1.8)
    points = model.read_points(log({**KNOWN, (4, 1e9): 2.2e-3}))
    with pytest.raises(model.BenchError, match="not asked"):
        model_current.current_runs(points, 1.8)


@pytest.mark.parametrize("idd", [0.0, -2.3e-3])
def test_failed_or_negative_current_fails(idd):
    points = model.read_points(log({**KNOWN, (8, 2e9): idd}))
    with pytest.raises(model.BenchError, match="no supply current"):
        model_current.current_runs(points, 1.8)


def test_div8_at_the_wrong_level_fails():
    text = log(KNOWN).replace("ratio=8 fin=2e+09 idd=0.0027 div8=1.8", "ratio=8 fin=2e+09 idd=0.0027 div8=0")
    assert text != log(KNOWN)
    with pytest.raises(model.BenchError, match="div8"):
        model_current.current_runs(model.read_points(text), 1.8)


def test_garbled_run_fails():
    with pytest.raises(model.BenchError):
        model.read_points(log(KNOWN).replace("idd=0.00235", "idd=2.35mA"))
    with pytest.raises(model.BenchError):
        model.read_points(log(KNOWN).replace("point current ratio=4 fin=2e+09", "point current ratio=4 fin="))


def test_failed_measure_fails():
    with pytest.raises(model.BenchError):
        model_current.check_measures("Error: measure  current  AVG : out of interval\n")
    model_current.check_measures("point current ratio=4 fin=2e9 idd=0.0029 div8=0\n")


# Blocks of the top level

def test_top_cells_follow_the_includes():
    cells = model_current.top_cells((ROOT / "cells" / "isspra_top.spice").read_text())
    assert "isspra_div2a" in cells and "isspra_bias" in cells
    with pytest.raises(model.BenchError):
        model_current.top_cells(".subckt isspra_top vdd vss\n.ends\n")


def test_netlist_must_hold_every_block_once():
    blocks = ".subckt isspra_inbuf vdd\n.ends\n.subckt isspra_div2a vdd\n.ends\n"
    model_current.check_netlist(blocks, ["isspra_inbuf", "isspra_div2a"])
    with pytest.raises(model.BenchError):
        model_current.check_netlist(blocks, ["isspra_inbuf", "isspra_div2a", "isspra_div2c"])
    with pytest.raises(model.BenchError):
        model_current.check_netlist(blocks + blocks, ["isspra_inbuf"])


# The deck on a stand-in load, and the model in Icarus

def test_deck_and_model_give_the_stand_in_current(stand_in):
    cases, folder = stand_in
    path = model_current.measure(folder, cases / "model_current_header.spice",
                                 cases / "model_current_load.spice", cases / "model_current_top.spice", 1.8)
    parameters = dict(line.split() for line in path.read_text().splitlines())
    print(parameters)
    assert float(parameters["idd_static"]) == pytest.approx(1.05e-3, rel=0.01)
    assert float(parameters["idd_per_hz"]) == pytest.approx(0.16e-12, rel=0.02)
    assert float(parameters["idd_static_div8"]) == pytest.approx(1.55e-3, rel=0.01)
    assert float(parameters["idd_per_hz_div8"]) == pytest.approx(0.24e-12, rel=0.02)
    currents = model_current.model_currents(folder, path)
    assert currents[4] == pytest.approx(1.37, rel=0.01)
    assert currents[8] == pytest.approx(2.03, rel=0.01)


def test_deck_without_a_block_in_the_netlist_fails(stand_in):
    cases, folder = stand_in
    empty = cases / "empty.spice"
    empty.write_text("* no blocks\n")
    with pytest.raises(model.BenchError, match="model_current_load"):
        model_current.measure(folder, cases / "model_current_header.spice", empty,
                              cases / "model_current_top.spice", 1.8)


@pytest.mark.parametrize("larger", [4, 8])
def test_figure_is_the_larger_mode(tmp_path, larger, capsys, monkeypatch):
    currents = dict(KNOWN)
    if larger == 4:
        currents[4, 2e9] = 3.1e-3
    parameters = model_current.fit_modes(model_current.current_runs(model.read_points(log(currents)), 1.8))
    path = tmp_path / "set.txt"
    model_current.write_parameters(path, parameters)
    monkeypatch.setattr(model_current, "measure", lambda *arguments: path)
    for name, value in [("DIR", tmp_path), ("HEADER", "h"), ("NETLIST", "n"), ("VDD", "1.8")]:
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    model_current.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    print(printed)
    assert float(printed["idd_2ghz_div4_ma"]) == pytest.approx(currents[4, 2e9] * 1e3, rel=1e-5)
    assert float(printed["idd_2ghz_div8_ma"]) == pytest.approx(2.70, rel=1e-5)
    assert float(printed["idd_2ghz_ma"]) == pytest.approx(max(currents[4, 2e9], 2.7e-3) * 1e3, rel=1e-5)


def test_unusable_fit_is_not_written(tmp_path):
    with pytest.raises(model.BenchError):
        model_current.write_parameters(tmp_path / "set.txt", {"idd_static": 1e-3})
    parameters = dict.fromkeys(model_current.PARAMETERS, 1e-3)
    parameters["idd_per_hz_div8"] = float("nan")
    with pytest.raises(model.BenchError):
        model_current.write_parameters(tmp_path / "set.txt", parameters)
