"""Settle time of the start-up bench on a stand-in whose swing settles at a known time."""

import math

import pytest

RAMP_90_PERCENT = 0.9e-6


@pytest.mark.parametrize("start, tau", [(1.2e-6, 50e-9), (1.6e-6, 100e-9)])
def test_settle_time_of_a_known_exponential(bench, start, tau):
    figures = bench("startup", "top_settling_swing.spice", vdd=1.8, fin=0.5e9, vin=0.2,
                    swing_start=start, swing_tau=tau)
    expected_ns = (start + tau * math.log(50) - RAMP_90_PERCENT) * 1e9
    assert figures["settle_ns"] == [pytest.approx(expected_ns, abs=1.0)]


def test_swing_settled_before_the_ramp_ends_reads_zero(bench):
    figures = bench("startup", "top_settling_swing.spice", vdd=1.62, fin=0.5e9, vin=0.2,
                    swing_start=0.3e-6, swing_tau=50e-9)
    assert figures["settle_ns"] == [0]


def test_stopped_output_prints_no_settle_time(bench):
    figures = bench("startup", "top_stopped.spice", vdd=1.8, fin=0.5e9, vin=0.2)
    assert "settle_ns" not in figures


def test_settle_time_with_div8_high(bench):
    figures = bench("startup", "top_settling_swing.spice", vdd=1.8, fin=0.5e9, vin=0.2, ratio=8,
                    swing_start=1.2e-6, swing_tau=50e-9)
    expected_ns = (1.2e-6 + 50e-9 * math.log(50) - RAMP_90_PERCENT) * 1e9
    assert figures["settle_ns"] == [pytest.approx(expected_ns, abs=1.0)]


def test_divide_by_4_output_with_div8_high_prints_no_settle_time(bench):
    figures = bench("startup", "top_settling_swing.spice", vdd=1.8, fin=0.5e9, vin=0.2, ratio=8,
                    swing_start=1.2e-6, swing_tau=50e-9, ignore_div8=1)
    assert "settle_ns" not in figures
