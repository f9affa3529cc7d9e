"""Reading of run folders, logs and sign-off tables for the datasheet."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import plots  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Latch swing | at least 300, at most 500 | 470.88 | mV | ss_hot | 335.93 | 470.88 | met |
"""


def test_run_names_split_into_corner_and_parameters():
    assert plots.parse_run_name("ss_hot_fin_2000000000.0_sample_3") == \
        ("ss_hot", {"fin": 2e9, "sample": 3.0})
    assert plots.parse_run_name("tt") == ("tt", {})


@pytest.mark.parametrize("name", ["fin_2e9", "tt_fin", "tt_fin_2e9_vin", "tt_fin_fast"])
def test_garbled_run_names_fail(name):
    with pytest.raises(ValueError):
        plots.parse_run_name(name)


def test_figures_are_read_by_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("step: vin 0.1 V\nvin_min_mvpp = 9.77\nclk_mvpp = 412.5\nx = y\n")
    figures = plots.read_figures(log)
    assert plots.one(figures, "vin_min_mvpp", "tt") == 9.77
    assert plots.one(figures, "clk_mvpp", "tt") == 412.5


def test_a_missing_or_repeated_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("tone_ps = 1.5\ntone_ps = 1.7\n")
    figures = plots.read_figures(log)
    with pytest.raises(ValueError):
        plots.one(figures, "tone_ps", "tt")
    with pytest.raises(ValueError):
        plots.one(figures, "ref_tone_ps", "tt")


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.read_figures(tmp_path / "run.log")
    with pytest.raises(FileNotFoundError):
        list(plots.bench_runs(tmp_path, "duty"))


@pytest.mark.parametrize("order", [1, -1])
def test_least_typical_and_greatest_in_either_order(order):
    values = [("ss_hot", 470.9, "mV", "schematic"), ("tt", 396.0, "mV", "schematic"),
              ("ff_cold", 335.9, "mV", "schematic"), ("tt", 398.0, "mV", "schematic")][::order]
    assert plots.summarise(values) == (335.9, 397.0, 470.9)


def test_sign_off_table_rows(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    [row] = plots.read_table(path)
    assert row["Row"] == "Latch swing"
    assert row["Least"] == "335.93"
    assert row["Greatest"] == "470.88"


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("| mV | ss_hot |", "| mV |"))
    with pytest.raises(ValueError):
        plots.read_table(path)
    path.write_text("no table here\n")
    with pytest.raises((ValueError, IndexError)):
        plots.read_table(path)


def test_the_table_goes_between_its_markers(tmp_path):
    datasheet = tmp_path / "datasheet.rst"
    datasheet.write_text("Head\n\n.. begin figures\nold\n.. end figures\n\nTail\n")
    plots.write_table(datasheet, ["new table"])
    assert datasheet.read_text() == \
        "Head\n\n.. begin figures\n\nnew table\n\n.. end figures\n\nTail\n"


def test_a_datasheet_without_markers_fails(tmp_path):
    datasheet = tmp_path / "datasheet.rst"
    datasheet.write_text("Head\n\nTail\n")
    with pytest.raises(ValueError):
        plots.write_table(datasheet, ["new table"])
