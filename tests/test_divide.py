"""Cycle count and supply current of the divide bench on stand-ins with known answers."""

import pytest

AT_2GHZ = dict(vdd=1.8, fin=2e9, vin=0.2)


def test_ideal_divider_counts_every_cycle(bench):
    figures = bench("divide", "top_divide_by_4.spice", **AT_2GHZ)
    assert figures["cycles"] == [100]
    assert figures["idd_ma"] == [pytest.approx(1.0, rel=1e-3)]
    assert figures["alternation_ps"] == [pytest.approx(0, abs=0.02)]


def test_ideal_divider_at_the_low_end(bench):
    figures = bench("divide", "top_divide_by_4.spice", vdd=1.62, fin=0.5e9, vin=0.2)
    assert figures["cycles"] == [100]
    assert figures["idd_ma"] == [pytest.approx(0.9, rel=1e-3)]


def test_divide_by_two_counts_nothing(bench):
    figures = bench("divide", "top_divide_by_2.spice", **AT_2GHZ)
    assert figures["cycles"] == [0]
    assert figures["idd_ma"] == [pytest.approx(0.5, rel=1e-3)]


def test_missing_edge_stops_the_count(bench):
    figures = bench("divide", "top_missing_edge.spice", **AT_2GHZ)
    assert figures["cycles"] == [49]


def test_extra_edge_stops_the_count(bench):
    figures = bench("divide", "top_extra_edge.spice", **AT_2GHZ)
    assert figures["cycles"] == [29]


def test_drifting_edges_leave_the_window(bench):
    figures = bench("divide", "top_slow_drift.spice", **AT_2GHZ)
    assert figures["cycles"] == [12]


def test_stopped_output_prints_no_figure(bench):
    figures = bench("divide", "top_stopped.spice", **AT_2GHZ)
    assert "cycles" not in figures
    assert "idd_ma" not in figures


def test_divide_by_8_when_div8_is_high(bench):
    figures = bench("divide", "top_divide_select.spice", ratio=8, **AT_2GHZ)
    assert figures["cycles"] == [100]
    assert figures["idd_ma"] == [pytest.approx(1.2, rel=1e-3)]
    assert "alternation_ps" not in figures


def test_divide_by_8_at_the_low_end(bench):
    figures = bench("divide", "top_divide_select.spice", ratio=8, vdd=1.62, fin=0.5e9, vin=0.2)
    assert figures["cycles"] == [100]
    assert figures["idd_ma"] == [pytest.approx(0.9 + 0.2, rel=1e-3)]


def test_select_stand_in_divides_by_4_with_div8_low(bench):
    figures = bench("divide", "top_divide_select.spice", ratio=4, **AT_2GHZ)
    assert figures["cycles"] == [100]
    assert figures["idd_ma"] == [pytest.approx(1.0, rel=1e-3)]
    assert figures["alternation_ps"] == [pytest.approx(0, abs=0.02)]


def test_divider_that_ignores_div8_counts_nothing_at_ratio_8(bench):
    figures = bench("divide", "top_divide_by_4.spice", ratio=8, **AT_2GHZ)
    assert figures["cycles"] == [0]


def test_long_odd_periods_read_twice_the_shift(bench):
    figures = bench("divide", "divide_alternating.spice", shift=1e-12, **AT_2GHZ)
    assert figures["cycles"] == [100]
    assert figures["alternation_ps"] == [pytest.approx(2.0, abs=0.02)]


def test_long_even_periods_read_the_same_magnitude(bench):
    figures = bench("divide", "divide_alternating.spice", shift=-1.5e-12, **AT_2GHZ)
    assert figures["cycles"] == [100]
    assert figures["alternation_ps"] == [pytest.approx(3.0, abs=0.02)]


def test_alternation_at_the_low_end(bench):
    figures = bench("divide", "divide_alternating.spice", shift=0.2e-12,
                    vdd=1.62, fin=0.5e9, vin=0.2)
    assert figures["cycles"] == [100]
    assert figures["alternation_ps"] == [pytest.approx(0.4, abs=0.02)]


def test_alternation_with_div8_high_at_the_fine_step(bench):
    figures = bench("divide", "divide_alternating.spice", shift=-1e-12, n=8, ratio=8, fine=1,
                    **AT_2GHZ)
    assert figures["cycles"] == [100]
    assert figures["alternation_ps"] == [pytest.approx(2.0, abs=0.02)]


def test_alternation_over_an_odd_count(bench):
    figures = bench("divide", "divide_alternating.spice", shift=1e-12, cycles=99, **AT_2GHZ)
    assert figures["cycles"] == [99]
    assert figures["alternation_ps"] == [pytest.approx(2.0, abs=0.02)]


@pytest.mark.parametrize("stand_in", ["top_missing_edge.spice", "top_extra_edge.spice",
                                      "top_slow_drift.spice", "top_stopped.spice"])
def test_broken_output_prints_no_alternation(bench, stand_in):
    figures = bench("divide", stand_in, **AT_2GHZ)
    assert "alternation_ps" not in figures
