"""Tone, level and rejection of the rail bench on stand-in rails whose vddq is known."""

import math

import pytest

TONE_MVPP = 20.0


def stand_ins(rail):
    """The rail's stand-in file also holds the bias and the converter."""
    return {"isspra_rail": rail, "isspra_bias": None, "isspra_d2s": None}


@pytest.mark.parametrize("ftone", [1e6, 1e7, 5e7])
def test_known_fraction_of_the_tone(bench, ftone):
    figures = bench("rail", stand_ins("rail_known_tone.spice"), vdd=1.8, ftone=ftone,
                    rail_pass=0.1)
    assert figures["vddq_tone_mvpp"] == [pytest.approx(0.1 * TONE_MVPP, rel=0.01)]
    assert figures["rejection_db"] == [pytest.approx(20.0, abs=0.1)]
    assert figures["vddq_v"] == [pytest.approx(1.3, abs=1e-3)]
    assert figures["vdd_tone_mvpp"] == [pytest.approx(TONE_MVPP, rel=0.001)]


def test_half_the_fraction_reads_half_the_tone(bench):
    figures = bench("rail", stand_ins("rail_known_tone.spice"), vdd=1.62, ftone=1e6,
                    rail_pass=0.05, rail_level=1.25)
    assert figures["vddq_tone_mvpp"] == [pytest.approx(0.05 * TONE_MVPP, rel=0.01)]
    assert figures["rejection_db"] == [pytest.approx(20 * math.log10(20), abs=0.1)]
    assert figures["vddq_v"] == [pytest.approx(1.25, abs=1e-3)]


def test_tone_in_quadrature_counts_whole(bench):
    # A low-pass at the tone passes 1/sqrt(2) of it, lagging by 45 degrees
    figures = bench("rail", stand_ins("rail_known_tone.spice"), vdd=1.8, ftone=1e7,
                    rail_pass=0.1, rail_corner=1e7)
    assert figures["vddq_tone_mvpp"] == [pytest.approx(0.1 * TONE_MVPP / math.sqrt(2), rel=0.01)]


def test_ripple_at_the_converter_rate_is_not_the_tone(bench):
    figures = bench("rail", stand_ins("rail_known_tone.spice"), vdd=1.8, ftone=5e7,
                    rail_pass=0.1, rail_ripple=0.005, rail_fripple=125e6)
    assert figures["vddq_tone_mvpp"] == [pytest.approx(0.1 * TONE_MVPP, rel=0.01)]


def test_slow_drift_is_fitted_out(bench):
    # The gate filter's start decays over about 3 us, slow against the 1 us window
    figures = bench("rail", stand_ins("rail_known_tone.spice"), vdd=1.8, ftone=1e6,
                    rail_pass=0.1, rail_drift=0.003, rail_tau=3e-6)
    assert figures["vddq_tone_mvpp"] == [pytest.approx(0.1 * TONE_MVPP, rel=0.01)]
    drop_mv = 3 * (math.exp(-0.1 / 3) - math.exp(-1.1 / 3))
    assert figures["vddq_drift_mv"] == [pytest.approx(-drop_mv, abs=0.02)]


@pytest.mark.parametrize("rail", ["rail_missing.spice", "rail_shorted.spice", "rail_settling.spice"])
def test_rail_out_of_place_prints_no_figure(bench, rail):
    figures = bench("rail", stand_ins(rail), vdd=1.8, ftone=1e7)
    assert "vddq_tone_mvpp" not in figures
    assert "vddq_v" not in figures
    assert "rejection_db" not in figures
