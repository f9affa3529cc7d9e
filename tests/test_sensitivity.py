"""Bisection of the sensitivity bench on a stand-in with a known threshold."""

import re

import pytest

AT_2GHZ = dict(vdd=1.8, fin=2e9)
STEP = re.compile(r"^step: vin ([-+0-9.eE]+) V, (\d+) of (\d+) cycles", re.M)


def steps(tmp_path):
    """Source amplitudes of the bisection's steps, in mVpp, in the order run."""
    log = (tmp_path / "run.log").read_text()
    return [float(match.group(1)) * 1e3 for match in STEP.finditer(log)]


@pytest.mark.parametrize("threshold_mv", [3.0, 11.3, 52.5, 63.0])
def test_narrow_bracket_lands_within_resolution_in_five_steps(bench, tmp_path, threshold_mv):
    figures = bench("sensitivity", "top_threshold.spice", threshold=threshold_mv / 1e3, **AT_2GHZ)
    [vin_min] = figures["vin_min_mvpp"]
    assert threshold_mv <= vin_min <= threshold_mv + 2
    assert len(steps(tmp_path)) == 5
    assert max(steps(tmp_path)) < 66

    # The stand-in's clock pins carry five times the source amplitude
    assert figures["clk_mvpp"] == [pytest.approx(5 * vin_min, rel=0.02)]


def test_narrow_top_is_tried_when_no_step_passes(bench, tmp_path):
    figures = bench("sensitivity", "top_threshold.spice", threshold=0.0655, **AT_2GHZ)
    assert figures["vin_min_mvpp"] == [pytest.approx(66)]
    assert steps(tmp_path)[-1] == pytest.approx(66)
    assert len(steps(tmp_path)) == 6


@pytest.mark.parametrize("threshold_mv", [67.0, 120.0, 398.5])
def test_divider_needing_more_than_the_narrow_top_falls_back_to_the_wide_bracket(
        bench, tmp_path, threshold_mv):
    figures = bench("sensitivity", "top_threshold.spice", threshold=threshold_mv / 1e3, **AT_2GHZ)
    [vin_min] = figures["vin_min_mvpp"]
    assert threshold_mv <= vin_min <= threshold_mv + 2
    assert figures["clk_mvpp"] == [pytest.approx(5 * vin_min, rel=0.02)]

    # Five narrow steps, the narrow top, the ceiling, then eight halvings of the wide bracket
    amplitudes = steps(tmp_path)
    assert amplitudes[5:7] == [pytest.approx(66), pytest.approx(400)]
    assert len(amplitudes) == 15


def test_divider_failing_at_the_ceiling_prints_no_figure(bench, tmp_path):
    figures = bench("sensitivity", "top_threshold.spice", threshold=0.5, **AT_2GHZ)
    assert "vin_min_mvpp" not in figures
    assert "clk_mvpp" not in figures
    assert steps(tmp_path)[-1] == pytest.approx(400)


def test_divider_passing_everywhere_reaches_the_floor(bench):
    figures = bench("sensitivity", "top_threshold.spice", threshold=0.0, **AT_2GHZ)
    [vin_min] = figures["vin_min_mvpp"]
    assert 2 <= vin_min <= 4


def test_stopped_divider_prints_no_figure(bench):
    figures = bench("sensitivity", "top_stopped.spice", **AT_2GHZ)
    assert "vin_min_mvpp" not in figures
    assert "clk_mvpp" not in figures
