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


def test_a_row_with_left_out_conditions_carries_them():
    text = plots.row_text("startup", "Start-up from a supply ramp")
    assert text.startswith("Start-up from a supply ramp (from a 1 us supply ramp, every node discharged")
    assert plots.row_text("swing", "Latch swing") == "Latch swing"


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


# Figures to the digits their runs support

@pytest.mark.parametrize("value, resolution, text", [
    (3.5547, None, "3.55"), (52.214, None, "52.2"), (2.8997, None, "2.90"), (0.083755, None, "0.0838"),
    (-133.26, None, "-133"), (1234.5, None, "1230"), (100.0, None, "100"), (0.0, None, "0"),
    (3.5547, 2.0, "4"), (11.328, 2.0, "11"), (0.65308, 1.0, "1"), (0.413, 0.001, "0.413"),
])
def test_figures_are_rounded_to_what_their_runs_support(value, resolution, text):
    assert plots.figure_text(value, resolution) == text


def test_a_cell_without_a_number_is_kept():
    assert plots.cell_text("") == ""
    assert plots.cell_text("n/a") == "n/a"
    assert plots.cell_text("470.88") == "471"
    with pytest.raises(ValueError):
        plots.figure_text(float("nan"))


# Mode change waveform

CASES = Path(__file__).resolve().parent / "cases"


def test_mode_changes_are_found_each_way():
    time, div8, out = plots.read_mode_change(CASES / "mode_change_wrdata.txt")
    windows = plots.mode_changes(time, div8, out, before=4e-9, after=16e-9)
    assert [title for title, *_ in windows] == ["divide-by-4 to divide-by-8", "divide-by-8 to divide-by-4"]
    for (title, window, levels, output), (low, high) in zip(windows, [(0.0, 1.8), (1.8, 0.0)]):
        print(f"{title}: {window[0]:.3g} to {window[-1]:.3g} ns, {len(window)} points")
        assert -4.001 <= window[0] < -3.0 and 15.0 < window[-1] <= 16.001
        assert levels[0] == low and levels[-1] == high
        assert [v for t, v in zip(window, levels) if abs(t) < 1e-9] == [0.9]
        assert max(output) == 1.8 and min(output) == 0.0


def test_mode_change_file_is_found_in_its_run_folder(tmp_path):
    folder = tmp_path / "mode_change" / "spec" / "mode_change" / "tt"
    folder.mkdir(parents=True)
    with pytest.raises(FileNotFoundError):
        plots.mode_change_file(tmp_path)
    (folder / "mode_change.txt").write_text("time div8 out\n0 0 0\n")
    assert plots.mode_change_file(tmp_path) == folder / "mode_change.txt"


@pytest.mark.parametrize("damage", ["two columns", "columns swapped", "text inside", "empty", "time falls"])
def test_a_garbled_mode_change_file_fails(tmp_path, damage):
    lines = (CASES / "mode_change_wrdata.txt").read_text().splitlines()
    if damage == "two columns":
        lines[5] = " ".join(lines[5].split()[:2])
    elif damage == "columns swapped":
        lines[0] = " time out div8"
    elif damage == "text inside":
        lines[5] = "Error: no such vector v(div8)"
    elif damage == "empty":
        lines = lines[:1]
    else:
        lines[5], lines[6] = lines[6], lines[5]
    path = tmp_path / "mode_change.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        plots.read_mode_change(path)


def test_a_mode_that_never_changes_back_fails():
    time, div8, out = plots.read_mode_change(CASES / "mode_change_wrdata.txt")
    held = [max(level, 0.0) if t < 20e-9 else 1.8 for t, level in zip(time, div8)]
    with pytest.raises(ValueError, match="divide-by-8 to divide-by-4"):
        plots.mode_changes(time, held, out, before=4e-9, after=16e-9)


@pytest.mark.parametrize("div8, current", [(0, 2.75 + 0.2), (1, 1.0 + 0.6)])
def test_model_curve_reads_both_sets_in_each_mode(tmp_path, div8, current):
    extra = tmp_path / "model_current_params.txt"
    extra.write_text("idd_static_div8 1e-3\nidd_per_hz_div8 3e-13\n")
    [(frequency, vin_min, idd)] = plots.model_curve([CASES / "model_params.txt", extra], [2e9], div8)
    assert frequency == 2e9
    assert 1 < vin_min < 200
    assert idd == pytest.approx(current, rel=1e-6)
