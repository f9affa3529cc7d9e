"""Duty cycle of the duty bench on stand-ins with known duty cycles."""

import pytest

AT_1G6 = dict(vdd=1.8, fin=1.6e9, vin=0.2)


@pytest.mark.parametrize("stand_in, duty, current_ma", [
    ("top_duty_40.spice", 40.0, 1.0),
    ("top_duty_60.spice", 60.0, 2.0),
])
def test_known_duty_cycle(bench, stand_in, duty, current_ma):
    figures = bench("duty", stand_in, **AT_1G6)
    assert figures["duty_pct"] == [pytest.approx(duty, abs=0.01)]
    assert figures["duty_drift_pct"] == [pytest.approx(0, abs=0.01)]
    assert figures["idd_ma"] == [pytest.approx(current_ma, rel=1e-3)]


def test_low_supply_keeps_the_half_supply_threshold(bench):
    figures = bench("duty", "top_duty_40.spice", vdd=1.62, fin=1.6e9, vin=0.2)
    assert figures["duty_pct"] == [pytest.approx(40.0, abs=0.01)]


def test_wrong_division_prints_no_duty(bench):
    figures = bench("duty", "top_divide_by_2.spice", **AT_1G6)
    assert "duty_pct" not in figures


def test_drifting_duty_prints_no_duty(bench):
    figures = bench("duty", "top_duty_drift.spice", **AT_1G6)
    assert "duty_pct" not in figures
    [drift] = figures["duty_drift_pct"]
    assert drift > 0.2


def test_stopped_output_prints_nothing(bench):
    figures = bench("duty", "top_stopped.spice", **AT_1G6)
    assert "duty_pct" not in figures
    assert "idd_ma" not in figures


def test_divide_by_8_duty_cycle(bench):
    figures = bench("duty", "top_divide_select.spice", ratio=8, **AT_1G6)
    assert figures["duty_pct"] == [pytest.approx(50.0, abs=0.01)]
    assert figures["idd_ma"] == [pytest.approx(1.2, rel=1e-3)]


def test_divide_by_4_output_at_ratio_8_prints_no_duty(bench):
    figures = bench("duty", "top_duty_40.spice", ratio=8, **AT_1G6)
    assert "duty_pct" not in figures
