"""Figures of the flow script on made-up reports with known answers."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURES = ROOT / "flow" / "flow_figures.py"
DESIGN = Path("sky130hd/isspra_selftest/base")

PLACES = {
    "corners": Path("reports") / DESIGN / "6_corners.rpt",
    "sdc": Path("results") / DESIGN / "6_final.sdc",
    "route_drc": Path("reports") / DESIGN / "5_route_drc.rpt",
    "route_log": Path("logs") / DESIGN / "5_2_route.log",
    "layout_drc": Path("reports") / DESIGN / "6_drc.lyrdb",
}
CLEAN = {
    "corners": "flow_corners.rpt",
    "sdc": "flow_final.sdc",
    "route_drc": "flow_route_drc_clean.rpt",
    "route_log": "flow_route_clean.log",
    "layout_drc": "flow_drc_clean.lyrdb",
}
NAMES = ["period_ns", "derate_pct", "setup_slack_ns", "hold_slack_ns", "violations"]


def run_figures(tmp_path, edits=None, **cases):
    """Lay out a flow folder from case files, run the parser, return status and figures.

    A case given as None is left out; edits maps a place to (old, new) text.
    """
    chosen = dict(CLEAN, **cases)
    for place, case in chosen.items():
        if case is None:
            continue
        target = tmp_path / PLACES[place]
        target.parent.mkdir(parents=True, exist_ok=True)
        text = (CASES / case).read_text()
        if edits and place in edits:
            old, new = edits[place]
            assert old in text, f"{case} has no '{old}'"
            text = text.replace(old, new)
        target.write_text(text)

    print(f"figures of {chosen} with edits {edits}")
    result = subprocess.run([sys.executable, str(FIGURES), str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        assert name not in figures
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_clean_run(tmp_path):
    status, figures, _ = run_figures(tmp_path)
    assert status == 0
    assert figures == {"period_ns": 4.0, "derate_pct": 5.0, "setup_slack_ns": 0.85,
                       "hold_slack_ns": 0.08, "violations": 0}


# Pick the worst corner in both orders
@pytest.mark.parametrize("corners, setup, hold", [
    ("flow_corners.rpt", 0.85, 0.08),
    ("flow_corners_swapped.rpt", 1.42, 0.07),
    ("flow_corners_violated.rpt", -1.16, -0.03),
])
def test_worst_slack(tmp_path, corners, setup, hold):
    status, figures, _ = run_figures(tmp_path, corners=corners)
    assert status == 0
    assert figures["setup_slack_ns"] == setup
    assert figures["hold_slack_ns"] == hold


@pytest.mark.parametrize("sdc, derate", [
    ("flow_final.sdc", 5.0),
    ("flow_final_split.sdc", 6.0),
    ("flow_final_sign.sdc", -5.0),
])
def test_derate(tmp_path, sdc, derate):
    status, figures, _ = run_figures(tmp_path, sdc=sdc)
    assert status == 0
    assert figures["derate_pct"] == derate


def test_derate_must_cover_nets(tmp_path):
    status, figures, errors = run_figures(tmp_path, sdc="flow_final_cells_only.sdc")
    assert status != 0
    assert "derate_pct" not in figures
    assert "-early -net_delay, -late -net_delay" in errors


def test_violations_summed(tmp_path):
    status, figures, _ = run_figures(tmp_path, route_drc="flow_route_drc_faults.rpt",
                                  route_log="flow_route_faults.log",
                                  layout_drc="flow_drc_faults.lyrdb")
    assert status == 0
    assert figures["violations"] == 2 + 3 + 3


# Withhold the figures of a missing report
@pytest.mark.parametrize("place, missing", [
    ("corners", ["period_ns", "setup_slack_ns", "hold_slack_ns"]),
    ("sdc", ["derate_pct"]),
    ("route_drc", ["violations"]),
    ("route_log", ["violations"]),
    ("layout_drc", ["violations"]),
])
def test_missing_report(tmp_path, place, missing):
    status, figures, _ = run_figures(tmp_path, **{place: None})
    assert status != 0
    assert sorted(figures) == sorted(set(NAMES) - set(missing))


# Withhold the figure of a missing section
@pytest.mark.parametrize("place, old, new, missing", [
    ("corners", "corner fast hold", "corner fast hold check", "hold_slack_ns"),
    ("corners", "corner slow setup", "corner slow", "setup_slack_ns"),
    ("corners", "report_clock_properties", "clock properties", "period_ns"),
    ("corners", "clk_div                   4.00", "clk_fast                  4.00", "period_ns"),
    ("sdc", "set_timing_derate -late 1.0500", "", "derate_pct"),
    ("route_log", "[INFO DRT-0199]   Number of violations = 0.", "", "violations"),
    ("layout_drc", " <items>\n </items>\n", "", "violations"),
])
def test_missing_section(tmp_path, place, old, new, missing):
    status, figures, errors = run_figures(tmp_path, edits={place: (old, new)})
    assert status != 0
    assert sorted(figures) == sorted(set(NAMES) - {missing})
    assert f"{missing} not found" in errors


def test_earlier_antenna_count_does_not_stand_in(tmp_path):
    status, figures, errors = run_figures(
        tmp_path, edits={"route_log": ("[INFO ANT-0001] Found 0 pin violations.\n", "")})
    assert status != 0
    assert "violations" not in figures
    assert "followed by a pin count" in errors


# Withhold the figure of a garbled line
@pytest.mark.parametrize("place, old, new, missing, message", [
    ("corners", "0.08   slack (MET)", "0.O8   slack (MET)", "hold_slack_ns", "cannot read"),
    ("corners", "0.85   slack (MET)", "-0.85   slack (MET)", "setup_slack_ns", "disagree"),
    ("corners", "Corner: fast", "Corner: slow", "setup_slack_ns", "another corner"),
    ("corners", "4.00        0.00      2.00", "4.O0        0.00      2.00", "period_ns", "cannot read"),
    ("sdc", "-late 1.0500", "-late 1.05OO", "derate_pct", "cannot read"),
    ("sdc", "-late 1.0500", "-late -max 1.0500", "derate_pct", "cannot read"),
    ("route_drc", "violation type: Short\n", "ERROR: detailed router stopped\n", "violations", "cannot read"),
    ("route_log", "Found 1 net violations.", "Found no net violations.", "violations", "cannot read"),
    ("layout_drc", "</report-database>", "</report-data", "violations", "not XML"),
])
def test_garbled_line(tmp_path, place, old, new, missing, message):
    faults = {"route_drc": "flow_route_drc_faults.rpt", "route_log": "flow_route_faults.log"}
    status, figures, errors = run_figures(tmp_path, edits={place: (old, new)}, **faults)
    assert status != 0
    assert missing not in figures
    assert message in errors


def test_router_report_and_log_disagree(tmp_path):
    status, figures, errors = run_figures(tmp_path, route_log="flow_route_faults.log")
    assert status != 0
    assert "violations" not in figures
    assert "disagree" in errors
