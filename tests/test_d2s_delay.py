"""Converter delay of the d2s_delay bench on stand-ins with known delays."""

import pytest

AT_0G5 = dict(vdd=1.8, fin=0.5e9, vin=0.2)


@pytest.mark.parametrize("stand_in, rise, fall", [
    ("top_converter_delay.spice", 200, 250),
    ("top_converter_delay_swapped.spice", 250, 200),
], ids=["fall-slower", "rise-slower"])
def test_known_delays_and_the_slower_edge(bench, stand_in, rise, fall):
    figures = bench("d2s_delay", stand_in, **AT_0G5)
    assert figures["d2s_rise_ps"] == [pytest.approx(rise, abs=1)]
    assert figures["d2s_fall_ps"] == [pytest.approx(fall, abs=1)]
    assert figures["d2s_delay_ps"] == [pytest.approx(250, abs=1)]
    assert figures["amp_delay_ps"] == [pytest.approx(70, abs=1)]


def test_low_supply_keeps_the_half_supply_threshold(bench):
    figures = bench("d2s_delay", "top_converter_delay.spice", vdd=1.62, fin=0.5e9, vin=0.2)
    assert figures["d2s_delay_ps"] == [pytest.approx(250, abs=1)]


@pytest.mark.parametrize("stand_in", ["top_converter_stopped.spice", "top_converter_late.spice"],
                         ids=["stopped", "half-a-period-late"])
def test_unpaired_edges_print_no_delay(bench, stand_in):
    figures = bench("d2s_delay", stand_in, **AT_0G5)
    assert "d2s_delay_ps" not in figures


def test_late_amplifier_prints_no_amplifier_delay(bench):
    figures = bench("d2s_delay", "top_converter_amplifier_late.spice", **AT_0G5)
    assert figures["d2s_delay_ps"] == [pytest.approx(250, abs=1)]
    assert "amp_delay_ps" not in figures
