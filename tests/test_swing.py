"""Latch swings of the swing bench on stand-in stages with known levels."""

import pytest

DECIDED = {
    "isspra_bias": "bias_resistor.spice",
    "isspra_div2a": "div2a_decided.spice",
    "isspra_div2b": "div2b_decided.spice",
}


def test_every_latch_prints_its_swing_in_order(bench):
    figures = bench("swing", DECIDED, vdd=1.8)
    assert figures["swing_mv"] == pytest.approx([400, 400, 350, 450], abs=0.5)
    assert figures["target_mv"] == pytest.approx([400], abs=0.5)


def test_swings_follow_a_low_supply(bench):
    figures = bench("swing", DECIDED, vdd=1.62)
    assert figures["swing_mv"] == pytest.approx([400, 400, 350, 450], abs=0.5)


@pytest.mark.parametrize("slave", ["div2b_slave_split.spice", "div2b_symmetric.spice"])
def test_undecided_latch_prints_no_swing(bench, slave):
    figures = bench("swing", {**DECIDED, "isspra_div2b": slave}, vdd=1.8)
    assert figures["swing_mv"] == pytest.approx([400, 400, 350], abs=0.5)
