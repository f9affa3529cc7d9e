"""Settle times of the start-up bench on a stand-in whose swing and vddq settle at known times."""

import math

import pytest

RAMP_90_PERCENT = 0.9e-6


def settle_ns(start, tau):
    """Last exit from a 2% band of a step that settles exponentially, after the supply's 90%."""
    return (start + tau * math.log(50) - RAMP_90_PERCENT) * 1e9


@pytest.mark.parametrize("start, tau", [(1.2e-6, 50e-9), (1.6e-6, 100e-9)])
def test_settle_time_of_a_known_exponential(bench, start, tau):
    figures = bench("startup", "top_settling_swing.spice", vdd=1.8, fin=0.5e9, vin=0.2,
                    swing_start=start, swing_tau=tau)
    assert figures["settle_ns"] == [pytest.approx(settle_ns(start, tau), abs=1.0)]
    assert figures["settle_swing_ns"] == figures["settle_ns"]
    assert figures["settle_rail_ns"] == [pytest.approx(settle_ns(1.0e-6, 50e-9), abs=1.0)]


def test_swing_settled_before_the_ramp_ends_reads_zero(bench):
    figures = bench("startup", "top_settling_swing.spice", vdd=1.62, fin=0.5e9, vin=0.2,
                    swing_start=0.3e-6, swing_tau=50e-9, rail_start=0.3e-6, rail_tau=50e-9)
    assert figures["settle_ns"] == [0]
    assert figures["settle_swing_ns"] == [0]
    assert figures["settle_rail_ns"] == [0]


def test_later_rail_sets_the_settle_time(bench):
    figures = bench("startup", "top_settling_swing.spice", vdd=1.8, fin=0.5e9, vin=0.2,
                    swing_start=1.2e-6, swing_tau=50e-9, rail_start=1.5e-6, rail_tau=100e-9)
    assert figures["settle_ns"] == [pytest.approx(settle_ns(1.5e-6, 100e-9), abs=1.0)]
    assert figures["settle_swing_ns"] == [pytest.approx(settle_ns(1.2e-6, 50e-9), abs=1.0)]
    assert figures["settle_rail_ns"] == figures["settle_ns"]


def test_rail_settling_past_the_limit_still_gives_a_figure(bench):
    # vddq leaves its band for the last time at 3.59 us, after the first pause at 3 us
    figures = bench("startup", "top_settling_swing.spice", vdd=1.8, fin=0.5e9, vin=0.2,
                    swing_start=1.2e-6, swing_tau=50e-9, rail_start=3.2e-6, rail_tau=100e-9)
    assert figures["settle_ns"] == [pytest.approx(settle_ns(3.2e-6, 100e-9), abs=1.0)]
    assert figures["settle_ns"][0] > 2000
    assert figures["settle_swing_ns"] == [pytest.approx(settle_ns(1.2e-6, 50e-9), abs=1.0)]


def test_rail_creeping_to_the_end_of_the_run_reads_a_lower_bound(bench):
    # A 5 us time constant takes vddq into its band near 20 us, past the 9 us the bench runs to
    figures = bench("startup", "top_settling_swing.spice", vdd=1.8, fin=0.5e9, vin=0.2,
                    swing_start=1.2e-6, swing_tau=50e-9, rail_start=1.0e-6, rail_tau=5e-6)
    assert figures["settle_rail_ns"] == [pytest.approx(9e-6 * 1e9 - 900, abs=5.0)]
    assert figures["settle_ns"] == figures["settle_rail_ns"]


def test_stopped_output_prints_no_settle_time(bench):
    figures = bench("startup", "top_stopped.spice", vdd=1.8, fin=0.5e9, vin=0.2)
    assert "settle_ns" not in figures
    assert "settle_rail_ns" not in figures


def test_settle_time_with_div8_high(bench):
    figures = bench("startup", "top_settling_swing.spice", vdd=1.8, fin=0.5e9, vin=0.2, ratio=8,
                    swing_start=1.2e-6, swing_tau=50e-9)
    assert figures["settle_ns"] == [pytest.approx(settle_ns(1.2e-6, 50e-9), abs=1.0)]


def test_divide_by_4_output_with_div8_high_prints_no_settle_time(bench):
    figures = bench("startup", "top_settling_swing.spice", vdd=1.8, fin=0.5e9, vin=0.2, ratio=8,
                    swing_start=1.2e-6, swing_tau=50e-9, ignore_div8=1)
    assert "settle_ns" not in figures


# Power cycle: vdd ramps up in 1 us, stays on for 2 us, falls in 10 ns and is off for toff, and
# its return ramp starts at 3.01 us + toff; every figure is timed from that ramp's 90% point
def return_start(toff):
    return 3.01e-6 + toff


@pytest.mark.parametrize("toff", [2e-6, 4e-6])
def test_power_cycle_times_the_settle_from_the_return_ramp(bench, toff):
    start = return_start(toff)
    figures = bench("startup", "top_settling_swing.spice", vdd=1.8, fin=0.5e9, vin=0.2, toff=toff,
                    swing_start=start + 0.3e-6, swing_tau=50e-9,
                    rail_start=start + 1.5e-6, rail_tau=100e-9)
    assert figures["t90"] == [pytest.approx(start + RAMP_90_PERCENT, abs=1e-9)]
    assert figures["settle_ns"] == [pytest.approx(settle_ns(1.5e-6, 100e-9), abs=1.0)]
    assert figures["settle_swing_ns"] == [0]
    assert figures["settle_rail_ns"] == figures["settle_ns"]


def test_power_cycle_with_a_rail_late_past_the_limit(bench):
    # vddq steps 2.4 us after the return's 90% point and settles about 2.6 us after it, past the
    # 2000 ns row
    toff = 2e-6
    start = return_start(toff)
    figures = bench("startup", "top_settling_swing.spice", vdd=1.62, fin=0.5e9, vin=0.2, toff=toff,
                    swing_start=start + 1.2e-6, swing_tau=50e-9,
                    rail_start=start + 3.3e-6, rail_tau=50e-9)
    assert figures["settle_ns"] == [pytest.approx(settle_ns(3.3e-6, 50e-9), abs=1.0)]
    assert figures["settle_ns"][0] > 2000
    assert figures["settle_swing_ns"] == [pytest.approx(settle_ns(1.2e-6, 50e-9), abs=1.0)]


def test_negative_off_time_prints_no_settle_time(bench):
    figures = bench("startup", "top_settling_swing.spice", vdd=1.8, fin=0.5e9, vin=0.2, toff=-1e-6)
    assert "settle_ns" not in figures
    assert "settle_swing_ns" not in figures
