"""Phase margin of the loop bench on a two-pole stand-in with a known answer."""

import math

import pytest

TWO_POLE = {
    "isspra_bias": "bias_two_pole.spice",
    "isspra_inbuf": None,
    "isspra_div2a": None,
    "isspra_div2b": None,
    "isspra_select": "loop_idle_select_mux.spice",
    "isspra_mux": None,
    "isspra_d2s": None,
    "isspra_rail": None,
}


def crossover(gain, pole1, pole2):
    """Unity-gain frequency and phase margin of gain/((1 + s/p1)(1 + s/p2))."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.hypot(1, middle / pole1) / math.hypot(1, middle / pole2)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    margin = 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2))
    return low, margin


@pytest.mark.parametrize("pole2", [5e6, 40e6])
def test_two_pole_loop(bench, pole2):
    figures = bench("loop", TWO_POLE, vdd=1.8, fin=2e9, vin=0.2, gain=1000, pole1=10e3, pole2=pole2)
    ugf, margin = crossover(1000, 10e3, pole2)
    print(f"expected {margin:.2f} deg at {ugf / 1e6:.3f} MHz")
    assert figures["phase_margin_deg"] == [pytest.approx(margin, abs=0.5)]
    assert figures["ugf_mhz"] == [pytest.approx(ugf / 1e6, rel=0.02)]
    assert figures["dc_gain_db"] == [pytest.approx(60, abs=0.1)]


def test_positive_feedback_prints_no_margin(bench):
    figures = bench("loop", TWO_POLE, vdd=1.8, fin=2e9, vin=0.2, gain=-1000, pole1=10e3, pole2=5e6)
    assert "phase_margin_deg" not in figures


def test_gain_below_unity_prints_no_margin(bench):
    figures = bench("loop", TWO_POLE, vdd=1.8, fin=2e9, vin=0.2, gain=0.5, pole1=10e3, pole2=5e6)
    assert "phase_margin_deg" not in figures
