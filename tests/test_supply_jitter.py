"""TIE fit and ratios of the supply_jitter bench on stand-ins with known TIEs at three tones."""

import subprocess

import pytest

AT_ROW = dict(vdd=1.8, fin=0.5e9, vin=0.2)
STAND_IN = "supply_jitter_tones.spice"
WITHOUT_RAIL = "supply_jitter_no_rail.spice"
TONES = ("1mhz", "10mhz", "50mhz")


def figures_of(bench, **params):
    figures = bench("supply_jitter", STAND_IN, **{**AT_ROW, **params})
    print({name: value for name, value in figures.items() if "ratio" in name or "tone" in name})
    return figures


def refused(tmp_path):
    """Rerun the deck that the bench fixture left behind and return its exit code and log."""
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    print(f"exit code {result.returncode}")
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("top, ref, worst", [
    (("2p", "3p", "1p"), ("6p", "5p", "4p"), "10mhz"),
    (("3p", "2p", "1p"), ("5p", "6p", "4p"), "1mhz"),
    (("1p", "2p", "3p"), ("4p", "6p", "5p"), "50mhz"),
])
def test_each_tone_and_the_worst_ratio(bench, top, ref, worst):
    figures = figures_of(bench, tie_top1=top[0], tie_top2=top[1], tie_top3=top[2],
                         tie_ref1=ref[0], tie_ref2=ref[1], tie_ref3=ref[2])
    ratios = {}
    for tone, top_ps, ref_ps in zip(TONES, top, ref):
        top_ps = float(top_ps[:-1])
        ref_ps = float(ref_ps[:-1])
        ratios[tone] = top_ps/ref_ps
        assert figures[f"tone_{tone}_ps"] == [pytest.approx(top_ps, rel=0.02)]
        assert figures[f"ref_tone_{tone}_ps"] == [pytest.approx(ref_ps, rel=0.02)]
        assert figures[f"ratio_{tone}"] == [pytest.approx(ratios[tone], rel=0.03)]
    assert figures["ratio"] == [pytest.approx(ratios[worst], rel=0.03)]
    assert figures["worst_tone_mhz"] == [float(worst[:-3])]


def test_cml_path_and_rails_at_each_tone(bench):
    figures = figures_of(bench, tie_divider1="0.3p", tie_divider2="0.6p", tie_divider3="1.2p",
                         vbn_tone1="1m", vbn_tone2="2m", vbn_tone3="4m",
                         vddq_tone1="3m", vddq_tone2="1.5m", vddq_tone3="0.5m")
    for tone, cml, vbn, vddq in zip(TONES, (0.3, 0.6, 1.2), (2, 4, 8), (6, 3, 1)):
        assert figures[f"cml_tone_{tone}_ps"] == [pytest.approx(cml, abs=0.03)]
        assert figures[f"vbn_tone_{tone}_mvpp"] == [pytest.approx(vbn, rel=0.02)]
        assert figures[f"vddq_tone_{tone}_mvpp"] == [pytest.approx(vddq, rel=0.02)]


def test_peak_to_peak_of_one_tone_is_twice_its_amplitude(bench):
    figures = figures_of(bench, tie_top1="3p", tie_top2=0, tie_top3=0,
                         tie_ref1=0, tie_ref2="5p", tie_ref3=0, vbn_tone2=0, vbn_tone3=0)
    assert figures["tie_pp_ps"] == [pytest.approx(6, rel=0.05)]
    assert figures["ref_tie_pp_ps"] == [pytest.approx(10, rel=0.05)]
    assert figures["vbn_pp_mv"] == [pytest.approx(10, rel=0.02)]
    assert figures["drift_ps"] == [pytest.approx(0, abs=0.1)]


@pytest.mark.parametrize("rate", [5e-7, -5e-7])
def test_harmonic_and_drift_recovered(bench, rate):
    figures = figures_of(bench, tie_top1="3p", tie_ref1="6p", harmonic_top="0.4p",
                         harmonic_ref="1.5p", rate_top=-rate, rate_ref=rate)
    assert figures["tone_1mhz_ps"] == [pytest.approx(3, rel=0.02)]
    assert figures["ref_tone_1mhz_ps"] == [pytest.approx(6, rel=0.02)]
    assert figures["harmonic_1mhz_ps"] == [pytest.approx(0.4, abs=0.03)]
    assert figures["ref_harmonic_1mhz_ps"] == [pytest.approx(1.5, abs=0.03)]
    assert figures["harmonic_10mhz_ps"] == [pytest.approx(0, abs=0.03)]
    # The rate over the 124 output periods between the first and last edge
    assert figures["drift_ps"] == [pytest.approx(-rate*992e-9*1e12, abs=0.05)]
    assert figures["ref_drift_ps"] == [pytest.approx(rate*992e-9*1e12, abs=0.05)]
    assert figures["ratio_1mhz"] == [pytest.approx(0.5, rel=0.03)]


@pytest.mark.parametrize("third", ["1p", "-1p"])
def test_harmonics_are_not_drift(bench, third):
    # Fitted without them, 1.5 ps of second and 1 ps of third harmonic read as picoseconds of drift
    figures = figures_of(bench, tie_ref1="6p", harmonic_ref="1.5p", third_ref=third)
    assert figures["ref_drift_ps"] == [pytest.approx(0, abs=0.05)]
    assert figures["ref_tone_1mhz_ps"] == [pytest.approx(6, rel=0.02)]
    assert figures["ratio_1mhz"] == [pytest.approx(1/3, rel=0.03)]


def test_alias_and_sum_stay_apart_from_the_tones(bench):
    # The 50 MHz tone's second harmonic aliases to 25 MHz, and 60 MHz is the sum of two tones
    figures = figures_of(bench, alias_ref="1.5p", sum_ref="1p")
    for tone in TONES:
        assert figures[f"ref_tone_{tone}_ps"] == [pytest.approx(6, rel=0.02)]
    assert "harmonic_50mhz_ps" not in figures
    assert figures["ref_drift_ps"] == [pytest.approx(0, abs=0.05)]


def test_divide_by_8_samples_the_fastest_tone_at_its_alias(bench):
    # 62.5 MHz edges alias 50 MHz to 12.5 MHz, and the window grows to 2 us for whole output periods
    figures = figures_of(bench, ratio=8, tie_top1="1p", tie_top2="2p", tie_top3="3p",
                         tie_ref1="4p", tie_ref2="5p", tie_ref3="5p", rate_ref=4e-7)
    for tone, top_ps, ref_ps in zip(TONES, (1, 2, 3), (4, 5, 5)):
        assert figures[f"tone_{tone}_ps"] == [pytest.approx(top_ps, rel=0.02)]
        assert figures[f"ref_tone_{tone}_ps"] == [pytest.approx(ref_ps, rel=0.02)]
    assert figures["ratio"] == [pytest.approx(0.6, rel=0.03)]
    assert figures["worst_tone_mhz"] == [50]
    # The rate over the 124 output periods of 16 ns between the first and last edge
    assert figures["ref_drift_ps"] == [pytest.approx(0.794, abs=0.05)]
    assert figures["harmonic_10mhz_ps"] == [pytest.approx(0, abs=0.03)]
    assert "harmonic_50mhz_ps" not in figures


@pytest.mark.parametrize("ftone, ratio", [(1e7, 4), (1e7, 8), (5e7, 4)])
def test_one_tone_alone(bench, ftone, ratio):
    # 1e-6 of time over the 400 ns window, less one output period
    figures = figures_of(bench, ftone=ftone, ratio=ratio, ftone1=0.5*ftone, ftone2=ftone,
                         ftone3=2*ftone, tie_top1=0, tie_top2="3p", tie_top3=0, tie_ref1=0,
                         tie_ref2="5p", tie_ref3=0, rate_top="1e-6", vbn_tone2="2m")
    mhz = f"{ftone / 1e6:g}mhz"
    assert figures[f"tone_{mhz}_ps"] == [pytest.approx(3, rel=0.02)]
    assert figures[f"ref_tone_{mhz}_ps"] == [pytest.approx(5, rel=0.02)]
    assert figures[f"ratio_{mhz}"] == [pytest.approx(0.6, rel=0.03)]
    assert figures["ratio"] == [pytest.approx(0.6, rel=0.03)]
    assert figures[f"vbn_tone_{mhz}_mvpp"] == [pytest.approx(4, rel=0.02)]
    assert figures["drift_ps"] == [pytest.approx(0.4 - ratio*2e-3, abs=0.04)]
    assert (f"harmonic_{mhz}_ps" in figures) == (ftone*ratio < 1.25e8)
    assert len([name for name in figures if name.startswith("ratio_")]) == 1


@pytest.mark.parametrize("stop", ["stop_top", "stop_ref"])
def test_stopped_output_prints_no_figure(bench, stop):
    figures = figures_of(bench, **{stop: "400n"})
    for name in ("ratio", "ratio_1mhz", "tone_1mhz_ps", "ref_tone_50mhz_ps", "tie_pp_ps",
                 "vbn_pp_mv"):
        assert name not in figures


def test_drifting_output_prints_no_figure(bench):
    # 2e-6 of a period is 2 ps of drift over the 1 us window
    figures = figures_of(bench, rate_top="2e-6")
    assert "ratio" not in figures
    assert "tone_1mhz_ps" not in figures


def test_extra_edge_prints_no_figure(bench):
    # out is high from 304 to 308 ns, so the dip adds a rising edge 1.1 ns after a true one
    figures = figures_of(bench, glitch="305n")
    assert "ratio" not in figures
    assert "tone_10mhz_ps" not in figures


def test_missing_quiet_rail_fails(bench, tmp_path):
    figures = bench("supply_jitter", WITHOUT_RAIL, **AT_ROW)
    assert figures == {}
    code, log = refused(tmp_path)
    assert code != 0
    assert "no node xdut.vddq" in log


@pytest.mark.parametrize("params, reason", [
    (dict(ftone2=10.5e6), "not a whole number of MHz"),
    (dict(ftone1=5e6, ftone2=12e6), "not a whole number of periods"),
    (dict(ftone2=2e6), "fall together"),
    (dict(ftone3=115e6), "fall together"),
    (dict(ftone3=29e6), "fall together"),
    (dict(ftone3=125e6), "constant"),
    # 0.48 GHz in puts the edges' Nyquist rate at 60 MHz
    (dict(fin=0.48e9, ftone3=60e6), "Nyquist"),
])
def test_tones_the_fit_cannot_tell_apart_fail(bench, tmp_path, params, reason):
    figures = figures_of(bench, **params)
    assert figures == {}
    code, log = refused(tmp_path)
    assert code != 0
    assert reason in log


def test_unknown_ratio_fails(bench, tmp_path):
    figures = figures_of(bench, ratio=6)
    assert figures == {}
    code, log = refused(tmp_path)
    assert code != 0
    assert "neither 4 nor 8" in log
