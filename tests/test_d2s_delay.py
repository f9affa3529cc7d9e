"""Converter delay of the d2s_delay bench on stand-ins with known delays."""

import pytest

AT_0G5 = dict(vdd=1.8, fin=0.5e9, vin=0.2)


def test_known_delays(bench):
    figures = bench("d2s_delay", "top_converter_delay.spice", **AT_0G5)
    assert figures["d2s_rise_ps"] == [pytest.approx(200, abs=1)]
    assert figures["d2s_fall_ps"] == [pytest.approx(250, abs=1)]
    assert figures["d2s_delay_ps"] == [pytest.approx(250, abs=1)]
    assert figures["amp_delay_ps"] == [pytest.approx(70, abs=1)]


def test_worst_edge_in_the_other_order(bench):
    figures = bench("d2s_delay", "top_converter_delay_swapped.spice", **AT_0G5)
    assert figures["d2s_rise_ps"] == [pytest.approx(250, abs=1)]
    assert figures["d2s_fall_ps"] == [pytest.approx(200, abs=1)]
    assert figures["d2s_delay_ps"] == [pytest.approx(250, abs=1)]


def test_low_supply_keeps_the_half_supply_threshold(bench):
    figures = bench("d2s_delay", "top_converter_delay.spice", vdd=1.62, fin=0.5e9, vin=0.2)
    assert figures["d2s_delay_ps"] == [pytest.approx(250, abs=1)]


def test_stopped_output_prints_no_delay(bench):
    figures = bench("d2s_delay", "top_converter_stopped.spice", **AT_0G5)
    assert "d2s_delay_ps" not in figures


def test_output_half_a_period_late_prints_no_delay(bench):
    figures = bench("d2s_delay", "top_converter_late.spice", **AT_0G5)
    assert "d2s_delay_ps" not in figures
