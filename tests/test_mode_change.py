"""Pulse, settle and change-over figures of the mode_change bench on a stand-in with known timing."""

import math

import pytest

STAND_IN = "top_mode_change.spice"
FIN = 2e9
# The stand-in's transmission lines and switched sources need a step cap of a hundredth of an input
# period to hold the tolerances below. The transistor circuit gave the same figures within 2 ps
# at the bench's default of a twentieth.
AT_2GHZ = dict(vdd=1.8, fin=FIN, vin=0.2, step_fraction=0.01)

# Stand-in timing, as in top_mode_change.spice
DC = 100e-12
DFF = 150e-12
OUT_DELAY = math.log(2) * 100 * 60e-15

# Bench timing, as in mode_change.sp
TSETTLE = 20e-9
GAP = (8 * 5 + 0.5) / FIN
CHANGES = 16


def expected_settle(dc=DC, extra=0.0):
    """Most q3 periods from a div8 change to the rising edge that starts the new ratio.

    The select samples div8 at the first q3 rise after a change and switches at the next q3 fall.
    Into divide-by-8 the first new edge is q3's next rise, into divide-by-4 it is q2's next rise.
    """
    period = 8 / FIN
    q3_first_rise = 1e-9 + 2 / FIN + dc + 10e-12
    worst = 0
    for change in range(CHANGES):
        tchange = TSETTLE + 16 / FIN + change * GAP + 25e-12
        sample = q3_first_rise + math.ceil((tchange - q3_first_rise) / period) * period + extra
        if change % 2 == 0:
            edge = sample + period
        else:
            edge = sample + 6 / FIN - dc
        worst = max(worst, (edge + OUT_DELAY - tchange) / period)
    return worst


def test_select_in_the_window_reads_known_figures(bench):
    figures = bench("mode_change", STAND_IN, **AT_2GHZ)
    print(f"expected settle {expected_settle():.4f} periods")
    assert figures["min_pulse_ratio"] == [pytest.approx(1 - DC * FIN / 2, abs=0.005)]
    assert figures["settle_periods"] == [pytest.approx(expected_settle(), abs=0.005)]
    assert figures["changeover_ps"] == [pytest.approx((DC + DFF) * 1e12, abs=3)]


def test_slower_third_stage_shortens_the_first_pulse(bench):
    figures = bench("mode_change", STAND_IN, dc=300e-12, **AT_2GHZ)
    assert figures["min_pulse_ratio"] == [pytest.approx(1 - 300e-12 * FIN / 2, abs=0.005)]
    assert figures["changeover_ps"] == [pytest.approx(450, abs=3)]
    assert figures["settle_periods"] == [pytest.approx(expected_settle(dc=300e-12), abs=0.005)]


def test_late_settle_reads_one_more_period(bench):
    late = DFF + 8 / FIN
    figures = bench("mode_change", STAND_IN, dff=late, **AT_2GHZ)
    print(f"expected settle {expected_settle(extra=8 / FIN):.4f} periods")
    assert figures["settle_periods"] == [pytest.approx(expected_settle(extra=8 / FIN), abs=0.005)]
    assert figures["min_pulse_ratio"] == [pytest.approx(1 - DC * FIN / 2, abs=0.005)]


@pytest.mark.parametrize("up, down, ratio", [
    (1.2e-9, DFF, (DC + 1.2e-9 - 2 / FIN) * FIN / 2),
    (DFF, 1.2e-9, (4 / FIN - DC - 1.2e-9) * FIN / 2),
], ids=["runt-into-divide-by-8", "short-pulse-into-divide-by-4"])
def test_select_past_the_window_leaves_a_runt(bench, up, down, ratio):
    figures = bench("mode_change", STAND_IN, dff_up=up, dff_down=down, **AT_2GHZ)
    assert figures["min_pulse_ratio"] == [pytest.approx(ratio, abs=0.005)]
    assert figures["changeover_ps"] == [pytest.approx((DC + 1.2e-9) * 1e12, abs=3)]


def test_select_clocked_on_the_wrong_edge_leaves_a_runt(bench):
    figures = bench("mode_change", STAND_IN, swap=1, **AT_2GHZ)
    assert figures["min_pulse_ratio"] == [pytest.approx(DFF * FIN / 2, abs=0.005)]


@pytest.mark.parametrize("first, second", [(0.3e-9, 0.4e-9), (0.4e-9, 0.3e-9)])
def test_shortest_pulse_found_in_either_order(bench, first, second):
    figures = bench("mode_change", STAND_IN, glitch1=first, glitch1_at=118.8e-9,
                    glitch2=second, glitch2_at=202.8e-9, **AT_2GHZ)
    assert figures["min_pulse_ratio"] == [pytest.approx(0.3e-9 * FIN / 2, abs=0.005)]


def test_select_that_never_changes_prints_no_settle_or_change_over(bench):
    figures = bench("mode_change", STAND_IN, stuck=1, **AT_2GHZ)
    assert "settle_periods" not in figures
    assert "changeover_ps" not in figures


def test_output_that_stops_prints_nothing(bench):
    figures = bench("mode_change", STAND_IN, stop_at=250e-9, **AT_2GHZ)
    assert "min_pulse_ratio" not in figures
    assert "settle_periods" not in figures
    assert "changeover_ps" not in figures


def test_circuit_without_output_prints_nothing(bench):
    figures = bench("mode_change", "top_stopped.spice", **AT_2GHZ)
    assert "min_pulse_ratio" not in figures
    assert "settle_periods" not in figures
    assert "changeover_ps" not in figures


def test_waveform_file_holds_time_div8_and_out(bench, tmp_path):
    bench("mode_change", STAND_IN, **AT_2GHZ)
    lines = (tmp_path / "mode_change.txt").read_text().splitlines()
    assert lines[0].split() == ["time", "div8", "out"]
    rows = [[float(value) for value in line.split()] for line in lines[1:]]
    assert 1000 < len(rows) < 5000
    for column in (1, 2):
        levels = [row[column] for row in rows]
        assert min(levels) == pytest.approx(0, abs=0.01)
        assert max(levels) == pytest.approx(1.8, abs=0.01)


# Metastability search on a first latch that grows its held offset with a known time constant
METASTABLE = "top_metastability.spice"
EDGE = 1.01e-9 + 4 * 8 / FIN


def expected_resolve(tau, steps=14, window=0.3e-9, balance=20e-12):
    """Longest time to half swing over the bisection, for an offset of 1 ps held as atanh(0.5)."""
    early, late = -window, window
    longest = 0
    for _ in range(steps):
        middle = (early + late) / 2
        offset = middle - balance
        if offset != 0:
            longest = max(longest, tau * math.log(math.atanh(0.5) * 1e-12 / abs(offset)))
        if offset < 0:
            early = middle
        else:
            late = middle
    return longest


@pytest.mark.parametrize("tau", [100e-12, 50e-12])
def test_resolution_time_of_a_known_latch(bench, tau):
    figures = bench("metastability", METASTABLE, tau=tau, steps=14, **AT_2GHZ)
    print(f"expected {expected_resolve(tau) * 1e12:.1f} ps")
    assert figures["resolve_ps"] == [pytest.approx(expected_resolve(tau) * 1e12, abs=2)]
    assert figures["bracket_fs"] == [pytest.approx(0.6e-9 / 2**14 * 1e15, rel=1e-3)]
    assert figures["min_pulse_ratio"] == [pytest.approx(1.0, abs=0.005)]


def test_short_pulse_during_the_search(bench):
    figures = bench("metastability", METASTABLE, runt=0.3e-9, runt_at=EDGE, **AT_2GHZ)
    assert figures["min_pulse_ratio"] == [pytest.approx(0.3e-9 * FIN / 2, abs=0.005)]


def test_search_without_a_toggling_q3_prints_nothing(bench):
    figures = bench("metastability", "top_stopped.spice", **AT_2GHZ)
    assert "resolve_ps" not in figures
    assert "min_pulse_ratio" not in figures
