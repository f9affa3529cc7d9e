"""Phase-noise estimate of the noise bench on RC stand-ins with known noise and slopes."""

import math

import pytest

BOLTZMANN = 1.380649e-23
KELVIN = 27 + 273.15
NOISE_TOP_HZ = 100e9
RAIL_RESISTANCE = 10e3
RAIL_CAPACITANCE = 300e-15

# Each stage: differential amplitude (V), frequency as a fraction of fin, R, C, sides
STAGES = [
    (0.4, 1.0, 1e3, 100e-15, 2),
    (0.4, 0.5, 2e3, 50e-15, 2),
    (0.4, 0.25, 1e3, 200e-15, 2),
    (0.4, 0.25, 1e3, 100e-15, 1),
]


def expected_phase_noise(fin):
    """Fold each stage's kT/C jitter into half the output rate and add its 1 MHz density."""
    jitter2 = 0.0
    spot2 = 0.0
    for amplitude, fraction, resistance, capacitance, sides in STAGES:
        omega = 2 * math.pi * fraction * fin
        tau = resistance * capacitance
        slope = omega * amplitude / math.sqrt(1 + (omega * tau) ** 2)
        captured = 2 / math.pi * math.atan(2 * math.pi * NOISE_TOP_HZ * tau)
        total2 = sides * BOLTZMANN * KELVIN / capacitance * captured
        jitter2 += total2 / slope**2
        spot2 += sides * 4 * BOLTZMANN * KELVIN * resistance / slope**2
    # Rail of the stand-in converter: kT/C of its capacitor and its resistor's density, added to out's stage
    omega = 2 * math.pi * 0.25 * fin
    slope = omega * 0.4 / math.sqrt(1 + (omega * 1e3 * 100e-15) ** 2)
    jitter2 += BOLTZMANN * KELVIN / RAIL_CAPACITANCE / slope**2
    spot2 += 4 * BOLTZMANN * KELVIN * RAIL_RESISTANCE / slope**2
    fout = fin / 4
    white = 4 * math.pi**2 * fout * jitter2
    flicker = 0.5 * (2 * math.pi * fout) ** 2 * spot2
    return 10 * math.log10(white + flicker), math.sqrt(jitter2) * 1e15


@pytest.mark.parametrize("fin", [2e9, 1e9])
def test_estimate_matches_kt_over_c(bench, fin):
    figures = bench("noise", "top_noise_rc.spice", vdd=1.8, fin=fin, vin=0.2)
    phase_noise, jitter = expected_phase_noise(fin)
    print(f"expected {phase_noise:.2f} dBc/Hz and {jitter:.1f} fs")
    assert figures["pn_1mhz_dbc"] == [pytest.approx(phase_noise, abs=0.3)]
    assert figures["jitter_fs"] == [pytest.approx(jitter, rel=0.03)]


def test_rail_share_of_the_converter(bench):
    figures = bench("noise", "top_noise_rc.spice", vdd=1.8, fin=2e9, vin=0.2)

    # Rail kT/C over the converter's own plus the rail's, with the rail's capacitor three times larger
    share = 100 * (1 / RAIL_CAPACITANCE) / (1 / 100e-15 + 1 / RAIL_CAPACITANCE)
    print(f"expected rail share {share:.1f}%")
    assert figures["rail_share_pct"] == [pytest.approx(share, abs=1)]


def test_stopped_stage_prints_no_figure(bench):
    figures = bench("noise", "top_stopped.spice", vdd=1.8, fin=2e9, vin=0.2)
    assert "pn_1mhz_dbc" not in figures
