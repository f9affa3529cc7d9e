"""TIE fit and ratio of the supply_jitter bench on stand-ins with known TIEs."""

import subprocess

import pytest

AT_10MHZ = dict(vdd=1.8, fin=0.5e9, vin=0.2, ftone=1e7)
STAND_IN = "supply_tie_rail.spice"
WITHOUT_RAIL = "top_supply_tie.spice"
REPORTED = ("tone_ps", "ref_tone_ps", "ratio", "cml_tone_ps", "tie_pp_ps", "drift_ps")


def figures_of(bench, **params):
    figures = bench("supply_jitter", STAND_IN, **{**AT_10MHZ, **params})
    print({name: value for name, value in figures.items() if name in REPORTED})
    return figures


@pytest.mark.parametrize("tie_top, tie_ref", [("2p", "6p"), ("6p", "2p")])
def test_known_tone_amplitudes_and_ratio(bench, tie_top, tie_ref):
    figures = figures_of(bench, tie_top=tie_top, tie_ref=tie_ref, tie_divider="0.5p")
    top = float(tie_top[:-1])
    ref = float(tie_ref[:-1])
    assert figures["tone_ps"] == [pytest.approx(top, rel=0.02)]
    assert figures["ref_tone_ps"] == [pytest.approx(ref, rel=0.02)]
    assert figures["ratio"] == [pytest.approx(top/ref, rel=0.03)]
    assert figures["cml_tone_ps"] == [pytest.approx(0.5, abs=0.03)]


def test_peak_to_peak_is_twice_the_amplitude(bench):
    figures = figures_of(bench, tie_top="3p", tie_ref="5p")
    assert figures["tie_pp_ps"] == [pytest.approx(6, rel=0.05)]
    assert figures["ref_tie_pp_ps"] == [pytest.approx(10, rel=0.05)]
    assert figures["drift_ps"] == [pytest.approx(0, abs=0.1)]


def test_low_tone_spans_its_whole_period(bench):
    figures = bench("supply_jitter", STAND_IN, vdd=1.8, fin=0.5e9, vin=0.2, ftone=1e6,
                    tie_top="4p", tie_ref="8p")
    assert figures["tone_ps"] == [pytest.approx(4, rel=0.02)]
    assert figures["ratio"] == [pytest.approx(0.5, rel=0.03)]


def test_vbn_ripple(bench):
    figures = figures_of(bench, vbn_tone="5m")
    assert figures["vbn_tone_mvpp"] == [pytest.approx(10, rel=0.02)]
    assert figures["vbn_pp_mv"] == [pytest.approx(10, rel=0.02)]


@pytest.mark.parametrize("stop", ["stop_top", "stop_ref"])
def test_stopped_output_prints_no_figure(bench, stop):
    figures = figures_of(bench, **{stop: "400n"})
    for name in ("ratio", "tone_ps", "ref_tone_ps", "tie_pp_ps", "vbn_pp_mv"):
        assert name not in figures


def test_drifting_output_prints_no_figure(bench):
    # 1e-5 of a period is 4 ps of drift over the 400 ns window
    figures = figures_of(bench, rate_top="1e-5")
    assert "ratio" not in figures
    assert "tone_ps" not in figures


def test_extra_edge_prints_no_figure(bench):
    # out is high from 304 to 308 ns, so the dip adds a rising edge 1.1 ns after a true one
    figures = figures_of(bench, glitch="305n")
    assert "ratio" not in figures
    assert "tone_ps" not in figures


def refused(tmp_path):
    """Rerun the deck that the bench fixture left behind and return its exit code and log."""
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    print(f"exit code {result.returncode}")
    return result.returncode, result.stdout + result.stderr


def test_third_tone_with_harmonic_and_drift(bench):
    # 50 MHz is 20 tone periods in 400 ns, 2.5 tone periods an output edge
    figures = figures_of(bench, ftone=5e7, tie_top="2p", tie_ref="6p", harmonic_top="0.5p",
                         harmonic_ref="1p", rate_top="1e-6")
    assert figures["tone_ps"] == [pytest.approx(2, rel=0.02)]
    assert figures["ref_tone_ps"] == [pytest.approx(6, rel=0.02)]
    assert figures["ratio"] == [pytest.approx(1/3, rel=0.03)]
    # 1e-6 of time over the 49 output periods between the first and last edge
    assert figures["drift_ps"] == [pytest.approx(0.392, abs=0.04)]
    assert "harmonic_ps" not in figures


@pytest.mark.parametrize("rate", [5e-7, -5e-7])
def test_low_tone_harmonic_and_drift_recovered(bench, rate):
    figures = bench("supply_jitter", STAND_IN, vdd=1.8, fin=0.5e9, vin=0.2, ftone=1e6,
                    tie_top="3p", tie_ref="6p", harmonic_top="0.4p", harmonic_ref="1.5p",
                    rate_top=-rate, rate_ref=rate)
    print({name: value for name, value in figures.items() if "harmonic" in name or "drift" in name})
    assert figures["tone_ps"] == [pytest.approx(3, rel=0.02)]
    assert figures["ref_tone_ps"] == [pytest.approx(6, rel=0.02)]
    assert figures["harmonic_ps"] == [pytest.approx(0.4, abs=0.03)]
    assert figures["ref_harmonic_ps"] == [pytest.approx(1.5, abs=0.03)]
    # The rate over the 124 output periods between the first and last edge
    assert figures["drift_ps"] == [pytest.approx(-rate*992e-9*1e12, abs=0.05)]
    assert figures["ref_drift_ps"] == [pytest.approx(rate*992e-9*1e12, abs=0.05)]
    assert figures["ratio"] == [pytest.approx(0.5, rel=0.03)]


def test_low_tone_harmonic_is_not_drift(bench):
    # Fitted without the harmonic, 1.5 ps of it over one tone period reads as drift
    figures = bench("supply_jitter", STAND_IN, vdd=1.8, fin=0.5e9, vin=0.2, ftone=1e6,
                    tie_top="2p", tie_ref="6p", harmonic_ref="1.5p")
    assert figures["ref_drift_ps"] == [pytest.approx(0, abs=0.05)]
    assert figures["ratio"] == [pytest.approx(1/3, rel=0.03)]


@pytest.mark.parametrize("third", ["1p", "-1p"])
def test_low_tone_third_harmonic_is_not_drift(bench, third):
    # Fitted without the third harmonic, 1 ps of it over one tone period reads as about 2 ps of drift
    figures = bench("supply_jitter", STAND_IN, vdd=1.8, fin=0.5e9, vin=0.2, ftone=1e6,
                    tie_top="2p", tie_ref="6p", harmonic_ref="0.5p", third_ref=third)
    assert figures["ref_drift_ps"] == [pytest.approx(0, abs=0.05)]
    assert figures["ref_tone_ps"] == [pytest.approx(6, rel=0.02)]
    assert figures["ratio"] == [pytest.approx(1/3, rel=0.03)]


def test_quiet_rail_ripple(bench):
    figures = figures_of(bench, vddq_tone="3m", vbn_tone="5m")
    assert figures["vddq_tone_mvpp"] == [pytest.approx(6, rel=0.02)]
    assert figures["vddq_pp_mv"] == [pytest.approx(6, rel=0.02)]
    assert figures["vbn_tone_mvpp"] == [pytest.approx(10, rel=0.02)]


def test_missing_quiet_rail_fails(bench, tmp_path):
    figures = bench("supply_jitter", WITHOUT_RAIL, **AT_10MHZ)
    assert figures == {}
    code, log = refused(tmp_path)
    assert code != 0
    assert "no node xdut.vddq" in log


@pytest.mark.parametrize("ftone, reason", [(3e6, "not a whole number"), (62.5e6, "Nyquist"),
                                           (7e7, "Nyquist"), (31.25e6, "singular")])
def test_tone_the_edges_cannot_sample_fails(bench, tmp_path, ftone, reason):
    figures = figures_of(bench, ftone=ftone)
    assert figures == {}
    code, log = refused(tmp_path)
    assert code != 0
    assert reason in log
