"""Latch swings and tail headroom of the swing bench on a running stand-in with known levels."""

import pytest

RUNNING = "top_swing.spice"
SATURATION_MV = 200
# div2a, div2b and div2c master and slave, the select's first latch, master and slave, the mux
SWINGS = [400, 400, 350, 450, 380, 420, 360, 370, 390, 410]
TAILS = [330, 360, 500, 470, 530, 560, 600, 620, 570, 510]


def test_every_latch_prints_its_swing_in_order(bench):
    figures = bench("swing", RUNNING, vdd=1.8)
    assert figures["swing_mv"] == pytest.approx(SWINGS, abs=0.5)
    assert figures["replica_mv"] == pytest.approx([400], abs=0.5)
    assert figures["vdsat_mv"] == pytest.approx([SATURATION_MV], abs=0.5)


def test_lower_tail_of_each_latch_in_both_orders(bench):
    figures = bench("swing", RUNNING, vdd=1.8)
    assert figures["tail_mv"] == pytest.approx(TAILS, abs=0.5)
    assert figures["headroom_mv"] == pytest.approx([tail - SATURATION_MV for tail in TAILS], abs=0.5)


def test_swings_follow_a_low_supply(bench):
    figures = bench("swing", RUNNING, vdd=1.62)
    assert figures["swing_mv"] == pytest.approx(SWINGS, abs=0.5)


def test_second_stage_read_at_its_own_clock_edges(bench):
    figures = bench("swing", RUNNING, vdd=1.8, b_edge=0.35)
    assert figures["swing_mv"] == pytest.approx(SWINGS, abs=0.5)


def test_unequal_drops_are_summed(bench):
    figures = bench("swing", RUNNING, vdd=1.8, bs_on=0.44, bs_off=0.01)
    assert figures["swing_mv"] == pytest.approx(SWINGS, abs=0.5)


@pytest.mark.parametrize("case", [
    {"bs_on": 0.41, "bs_off": 0.04},
    {"bs_on": 0.225, "bs_off": 0.225},
    {"bm_period": 1000},
    {"as_period": 1},
    {"replica_end": 0.44},
    {"x_on": 0.40, "x_off": 0.03},
    {"l_period": 4},
    {"b_edge": 0.35, "x_on": 0.2, "x_off": 0.2},
], ids=["slave-split", "symmetric", "stopped", "racing", "loop-drifting", "mux-split", "select-flipping",
        "mux-balanced"])
def test_faulty_run_prints_no_swing(bench, case):
    figures = bench("swing", RUNNING, vdd=1.8, **case)
    assert "swing_mv" not in figures
    assert "headroom_mv" not in figures


def test_circuit_without_latches_prints_no_swing(bench):
    figures = bench("swing", "top_stopped.spice", vdd=1.8)
    assert "swing_mv" not in figures
    assert "target_mv" in figures
