"""Bisection of the sensitivity bench on a stand-in with a known threshold."""

import pytest

AT_2GHZ = dict(vdd=1.8, fin=2e9)


@pytest.mark.parametrize("threshold_mv", [52.5, 120.0])
def test_bisection_lands_within_resolution_above_threshold(bench, threshold_mv):
    figures = bench("sensitivity", "top_threshold.spice", threshold=threshold_mv / 1e3, **AT_2GHZ)
    [vin_min] = figures["vin_min_mvpp"]
    assert threshold_mv <= vin_min <= threshold_mv + 2

    # The stand-in's clock pins carry five times the source amplitude
    assert figures["clk_mvpp"] == [pytest.approx(5 * vin_min, rel=0.02)]


def test_divider_failing_at_the_ceiling_prints_no_figure(bench):
    figures = bench("sensitivity", "top_threshold.spice", threshold=0.5, **AT_2GHZ)
    assert "vin_min_mvpp" not in figures
    assert "clk_mvpp" not in figures


def test_divider_passing_everywhere_reaches_the_floor(bench):
    figures = bench("sensitivity", "top_threshold.spice", threshold=0.0, **AT_2GHZ)
    [vin_min] = figures["vin_min_mvpp"]
    assert 2 <= vin_min <= 4


def test_stopped_divider_prints_no_figure(bench):
    figures = bench("sensitivity", "top_stopped.spice", **AT_2GHZ)
    assert "vin_min_mvpp" not in figures
