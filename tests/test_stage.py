"""Cycle count of the stage bench on stand-ins of div2a with known answers."""

import pytest

AT_2GHZ = dict(vdd=1.8, fin=2e9, vin=0.2)
NEIGHBOURS = {"isspra_inbuf": "stage_neighbours.spice", "isspra_div2b": None, "isspra_bias": None}


def stand_ins(div2a):
    return dict(NEIGHBOURS, isspra_div2a=div2a)


@pytest.mark.parametrize("stand_in, params, count", [
    ("stage_divide_by_2.spice", AT_2GHZ, 100),
    ("stage_divide_by_2.spice", dict(vdd=1.62, fin=0.5e9, vin=1.0), 100),
    ("stage_divide_by_1.spice", AT_2GHZ, 0),
    ("stage_missing_edge.spice", AT_2GHZ, 49),
    ("stage_extra_edge.spice", AT_2GHZ, 29),
])
def test_known_cycle_counts(bench, stand_in, params, count):
    figures = bench("stage", stand_ins(stand_in), **params)
    assert figures["cycles"] == [count]


def test_stopped_output_prints_no_figure(bench):
    figures = bench("stage", stand_ins("stage_stopped.spice"), **AT_2GHZ)
    assert "cycles" not in figures
