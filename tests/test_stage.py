"""Cycle count of the stage bench on stand-ins of div2a with known answers."""

AT_2GHZ = dict(vdd=1.8, fin=2e9, vin=0.2)
NEIGHBOURS = {"isspra_inbuf": "stage_neighbours.spice", "isspra_div2b": None, "isspra_bias": None}


def stand_ins(div2a):
    return dict(NEIGHBOURS, isspra_div2a=div2a)


def test_ideal_divider_counts_every_cycle(bench):
    figures = bench("stage", stand_ins("stage_divide_by_2.spice"), **AT_2GHZ)
    assert figures["cycles"] == [100]


def test_ideal_divider_at_the_low_end(bench):
    figures = bench("stage", stand_ins("stage_divide_by_2.spice"), vdd=1.62, fin=0.5e9, vin=1.0)
    assert figures["cycles"] == [100]


def test_following_the_clock_counts_nothing(bench):
    figures = bench("stage", stand_ins("stage_divide_by_1.spice"), **AT_2GHZ)
    assert figures["cycles"] == [0]


def test_missing_edge_stops_the_count(bench):
    figures = bench("stage", stand_ins("stage_missing_edge.spice"), **AT_2GHZ)
    assert figures["cycles"] == [49]


def test_extra_edge_stops_the_count(bench):
    figures = bench("stage", stand_ins("stage_extra_edge.spice"), **AT_2GHZ)
    assert figures["cycles"] == [29]


def test_stopped_output_prints_no_figure(bench):
    figures = bench("stage", stand_ins("stage_stopped.spice"), **AT_2GHZ)
    assert "cycles" not in figures
