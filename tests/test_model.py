"""Model bench on made-up block runs and parameter sets"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

FREQUENCIES = [1e9, 2e9, 3e9, 4.5e9, 6e9, 8e9]


def gain(f):
    return 8.0 / math.sqrt((1 + (f / 2e9) ** 2) * (1 + (f / 6e9) ** 2))


def speed_min(f):
    return 0.03 + 0.3e9 / (6e9 - f)


def clock_min(f):
    if f <= 3.2e9:
        return math.hypot(0.05, 0.28 * (1 - f / 3.2e9))
    if f < 4e9:
        return math.sqrt(0.05 ** 2 + (0.18 ** 2 - 0.05 ** 2) * ((f - 3.2e9) / 0.8e9) ** 2)
    return speed_min(f)


def square(time, edges):
    """A wave of +-1 that changes sign at each of the given times, starting low."""
    return np.where(np.searchsorted(edges, time) % 2 == 1, 1.0, -1.0)


def chain_table(delays_before, delays_after, step=12e-9):
    """Clock at 2 GHz, then div2a, div2b and d2s edges with known delays on each side of a step."""
    time = np.arange(0.0, 22e-9, 0.5e-12)
    clock_edges = np.arange(0.3e-9, 22e-9, 0.25e-9)
    delays = [delays_before if t < step else delays_after for t in clock_edges]
    divided_edges = clock_edges + [d[0] for d in delays]
    quarter_edges = divided_edges[::2] + [d[1] for d in delays[::2]]
    out_edges = quarter_edges + [d[2] for d in delays[::2]]
    clock = -np.cos(2 * np.pi * 2e9 * (time - 0.3e-9 + 0.125e-9))
    return np.column_stack([time, clock, square(time, divided_edges), square(time, quarter_edges),
                            square(time, out_edges)])


# Fits

@pytest.mark.parametrize("order", [1, -1])
def test_gain_fit_finds_the_known_poles(order):
    frequencies = FREQUENCIES[::order]
    gain_dc, pole1, pole2 = model.fit_gain(frequencies, [gain(f) for f in frequencies])
    print(f"gain {gain_dc:.4g}, poles {pole1:.4g} and {pole2:.4g} Hz")
    assert gain_dc == pytest.approx(8.0, rel=0.02)
    assert pole1 == pytest.approx(2e9, rel=0.03)
    assert pole2 == pytest.approx(6e9, rel=0.03)


def test_limit_undoes_the_soft_limit():
    assert model.limit_swing(0.9 * math.tanh(2.0 / 0.9), 2.0) == pytest.approx(0.9, rel=1e-6)
    assert model.limit_swing(0.5, 0.4) == 0.5


@pytest.mark.parametrize("order", [1, -1])
def test_clock_fit_finds_the_known_curve(order):
    frequencies = [2e9, 4.5e9, 5e9, 5.5e9][::order]
    floor, rise, limit = model.fit_clock(frequencies, [speed_min(f) for f in frequencies])
    print(f"floor {floor:.4g} V, rise {rise:.4g} V Hz, limit {limit:.4g} Hz")
    assert floor == pytest.approx(0.03, rel=0.02)
    assert rise == pytest.approx(0.3e9, rel=0.02)
    assert limit == pytest.approx(6e9, rel=0.005)


def test_clock_fit_needs_three_points():
    with pytest.raises(model.BenchError):
        model.fit_clock([2e9, 5e9], [0.1, 0.3])


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("least", [0.0, 0.04])
def test_lock_fit_finds_the_known_window_and_floor(order, least):
    frequencies = [0.5e9, 1e9, 2e9][::order]
    swings = [math.hypot(least, 0.28 * (1 - f / 3.2e9)) for f in frequencies]
    window, floor = model.fit_lock(frequencies, swings, 3.2e9)
    print(f"window {window:.4g} V, floor {floor:.4g} V")
    assert window == pytest.approx(0.28, rel=1e-6)
    assert floor == pytest.approx(least, abs=1e-6)


def test_lock_fit_drops_a_negative_floor():
    # The squares give a floor of -0.0042 V^2, so the window is fitted alone, weighted for relative error
    window, floor = model.fit_lock([1e9, 1.5e9], [0.15, 0.05], 2e9)
    ratio = [0.25 / 0.15 ** 2, 0.0625 / 0.05 ** 2]
    assert floor == 0.0
    assert window == pytest.approx(math.sqrt(sum(ratio) / sum(r * r for r in ratio)), rel=1e-9)


@pytest.mark.parametrize("frequencies", [[1e9], [1e9, 1e9], [1e9, 4e9], [1e9, 3.2e9]])
def test_lock_fit_needs_two_frequencies_below_the_self_oscillation(frequencies):
    with pytest.raises(model.BenchError):
        model.fit_lock(frequencies, [0.1] * len(frequencies), 3.2e9)


@pytest.mark.parametrize("order", [1, -1])
def test_least_swing_is_the_pass_at_the_least_source(order):
    runs = [(1e9, 0.4, 8, 0.38), (1e9, 0.15, 0, 0.145), (1e9, 0.2, 8, 0.1925),
            (2e9, 0.08, 8, 0.105), (2e9, 0.07, 3, 0.09)][::order]
    points = [{"fin": f, "emf": emf, "correct": correct, "cycles": 8, "swing": swing}
              for f, emf, correct, swing in runs]
    assert model.least_swings(points) == {1e9: 0.1925, 2e9: 0.105}


@pytest.mark.parametrize("correct", [0, 8])
def test_least_swing_needs_a_bracket(correct):
    points = [{"fin": 1e9, "emf": emf, "correct": correct, "cycles": 8, "swing": emf} for emf in [0.1, 0.2]]
    with pytest.raises(model.BenchError, match="1 GHz"):
        model.least_swings(points)


def test_parameters_from_made_up_block_runs():
    points = model.read_points((CASES / "model_blocks.log").read_text())
    table = chain_table((20e-12, 30e-12, 100e-12), (18e-12, 27e-12, 90e-12))
    parameters = model.fit_parameters(points, points, table, 1.8)
    print(parameters)
    expected = dict(gain_dc=8.0, gain_pole1=2e9, gain_pole2=6e9, swing_dc=1.0, swing_pole=5e9,
                    clock_window=0.28, clock_least=0.05, clock_self=3.2e9, clock_knee=4e9,
                    clock_knee_swing=0.18, clock_floor=0.03, clock_rise=0.3e9, clock_limit=6e9,
                    delay_nom=250e-12, delay_slope=-17e-12 / 0.05, vdd_nom=1.8)
    assert set(parameters) == set(model.PARAMETERS)
    for name, value in expected.items():
        assert parameters[name] == pytest.approx(value, rel=0.03), name


def test_bisection_that_never_failed_is_refused():
    text = (CASES / "model_blocks.log").read_text()
    kept = [line for line in text.splitlines() if not (" emf=0.4 " in line and "correct=0" in line)]
    points = model.read_points("\n".join(kept))
    with pytest.raises(model.BenchError, match="bracket"):
        model.fit_parameters(points, points, chain_table((2e-11, 3e-11, 1e-10), (2e-11, 3e-11, 1e-10)), 1.8)


@pytest.mark.parametrize("dropped, message", [
    (("point self ",), "self-oscillation"),
    (("point clock fin=4e+09 ",), "above"),
    (("point clock fin=2e9 ",), "2.0 GHz"),
    (("point clock fin=1e+09 ",), "two frequencies"),
])
def test_missing_clock_run_is_refused(dropped, message):
    text = (CASES / "model_blocks.log").read_text()
    points = model.read_points("\n".join(line for line in text.splitlines() if not line.startswith(dropped)))
    table = chain_table((2e-11, 3e-11, 1e-10), (2e-11, 3e-11, 1e-10))
    with pytest.raises(model.BenchError, match=message):
        model.fit_parameters(points, points, table, 1.8)


def test_garbled_self_oscillation_fails():
    with pytest.raises(model.BenchError):
        model.read_points("point self fself=3.2GHz\n")


# Delays

def test_stage_delay_takes_the_latest_cause():
    assert model.stage_delay(np.array([1.0, 1.5]), np.array([1.6])) == pytest.approx(0.1)
    assert model.stage_delay(np.array([1.5, 1.0]), np.array([1.6])) == pytest.approx(0.1)
    with pytest.raises(model.BenchError):
        model.stage_delay(np.array([2.0]), np.array([1.0]))


def test_crossings_by_direction():
    time = np.linspace(0, 1, 1001)
    wave = np.sin(2 * np.pi * 2 * time)
    assert model.crossings(time, wave, 1) == pytest.approx([0.5], abs=1e-3)
    assert model.crossings(time, wave, -1) == pytest.approx([0.25, 0.75], abs=1e-3)
    assert len(model.crossings(time, wave)) == 3


@pytest.mark.parametrize("delays", [(20e-12, 30e-12, 100e-12), (100e-12, 30e-12, 20e-12)])
def test_chain_delay_adds_the_three_stages(delays):
    table = chain_table(delays, delays)
    assert model.chain_delay(table, 4e-9, 12e-9) == pytest.approx(150e-12, abs=1e-12)


@pytest.mark.parametrize("delay", [40e-12, 310e-12])
def test_phase_delay_of_a_late_sine(delay):
    time = np.linspace(0, 4e-9, 40001)
    wave = 0.4 * np.sin(2 * np.pi * 2e9 * (time - delay))
    step = time[1] - time[0]
    sin_part = np.sum(wave * np.sin(2 * np.pi * 2e9 * time)) * step
    cos_part = np.sum(wave * np.cos(2 * np.pi * 2e9 * time)) * step
    assert model.phase_delay(sin_part, cos_part, 2e9) == pytest.approx(delay, abs=0.5e-12)


# Reading the runs

def test_garbled_point_line_fails():
    with pytest.raises(model.BenchError):
        model.read_points((CASES / "model_garbled.log").read_text())


@pytest.mark.parametrize("text", ["point whole fin=2e9\nTimestep too small\ndone\n",
                                  "Error: no such vector clock\ndone\n",
                                  "point whole fin=2e9 correct=16 cycles=16\n"])
def test_failed_or_unfinished_run_fails(text):
    with pytest.raises(model.BenchError):
        model.check_log(text, "deck")


def test_netlist_must_hold_every_block_once():
    blocks = "".join(f".subckt {cell} vdd vss\n.ends\n" for cell in model.CELLS)
    model.check_netlist(blocks)
    with pytest.raises(model.BenchError):
        model.check_netlist(blocks.replace("isspra_bias", "isspra_other"))
    with pytest.raises(model.BenchError):
        model.check_netlist(blocks + ".subckt isspra_div2a vdd vss\n.ends\n")


def test_failed_edge_measure_is_expected():
    model.check_log("Error: measure  tedge  when(WHEN) : out of interval\ndone\n", "deck")


@pytest.mark.parametrize("runs, fmax", [
    ([(5e9, 16), (6.5e9, 3), (5.75e9, 16), (6.1e9, 0)], 5.75e9),
    ([(6.1e9, 0), (5.75e9, 16), (6.5e9, 3), (5e9, 16)], 5.75e9),
])
def test_circuit_fmax_is_the_highest_pass(runs, fmax):
    points = [("whole", {"fin": f, "correct": c, "cycles": 16}) for f, c in runs]
    assert model.circuit_fmax(points) == fmax


def test_circuit_fmax_needs_a_bracket():
    with pytest.raises(model.BenchError):
        model.circuit_fmax([("whole", {"fin": 5e9, "correct": 16, "cycles": 16})])


def divider_with_limit(limit, calls):
    """A whole-circuit run that bisects like the deck against a known highest frequency."""
    def run(defaults):
        calls.append(defaults)
        low, high = defaults.get("flow", 2e9), defaults.get("fhigh", 8e9)
        points = []
        while high - low > 5e7:
            trial = (low + high) / 2
            passed = trial <= limit
            points.append(("whole", {"fin": trial, "correct": 16 if passed else 0, "cycles": 16}))
            low, high = (trial, high) if passed else (low, trial)
        return points
    return run


def test_whole_fmax_uses_the_narrow_bracket_around_the_model():
    calls = []
    fmax = model.whole_fmax(divider_with_limit(5.02e9, calls), 5.0e9, 1.8)
    assert len(calls) == 1 and calls[0]["flow"] == pytest.approx(4.6e9)
    assert 4.97e9 < fmax <= 5.02e9


@pytest.mark.parametrize("limit", [3.9e9, 6.1e9])
def test_whole_fmax_falls_back_to_the_wide_bracket(limit):
    calls = []
    fmax = model.whole_fmax(divider_with_limit(limit, calls), 5.0e9, 1.8)
    assert len(calls) == 2 and "flow" not in calls[1]
    assert limit - 5e7 < fmax <= limit


def test_whole_fmax_fails_when_no_bracket_holds_it():
    with pytest.raises(model.BenchError):
        model.whole_fmax(divider_with_limit(9e9, []), 5.0e9, 1.8)


def test_missing_or_failed_parameter_is_not_written(tmp_path):
    with pytest.raises(model.BenchError):
        model.write_parameters(tmp_path / "set.txt", {"gain_dc": 8.0})
    parameters = dict.fromkeys(model.PARAMETERS, 1.0)
    model.write_parameters(tmp_path / "set.txt", parameters)
    parameters["clock_limit"] = float("nan")
    with pytest.raises(model.BenchError):
        model.write_parameters(tmp_path / "set.txt", parameters)


# The model in Icarus

@pytest.fixture
def known_set(tmp_path):
    path = tmp_path / "model_params.txt"
    shutil.copy(CASES / "model_params.txt", path)
    return path


def analytic_vin_min(f):
    """The curve of tests/cases/model_params.txt: gain 8 (2 and 6 GHz), limit 1 V (5 GHz), div2a as in
    tests/cases/model_blocks.log."""
    limit = 1.0 / math.sqrt(1 + (f / 5e9) ** 2)
    ratio = clock_min(f) / limit
    return limit / gain(f) * math.atanh(ratio)


@pytest.mark.parametrize("flag, current", [(0, 2.75 + 0.3), (1, 2.8 + 0.45)])
def test_model_divides_above_the_curve_in_each_mode(tmp_path, known_set, flag, current):
    figures = model.run_model(tmp_path, known_set, "+vin=0.2", "+fin=3e9", f"+div8={flag}")
    assert figures["cycles"] == 32
    assert figures["idd_ma"] == pytest.approx(current, rel=1e-6)


def test_later_set_overrides_an_earlier_one(tmp_path, known_set):
    current = tmp_path / "current.txt"
    current.write_text("idd_static 1e-3\nidd_per_hz 0\n")
    figures = model.run_model(tmp_path, f"{known_set} {current}", "+vin=0.2", "+fin=3e9")
    assert figures["cycles"] == 32
    assert figures["idd_ma"] == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(model.BenchError):
        model.run_model(tmp_path, f"{known_set} {tmp_path / 'no_such_file.txt'}", "+vin=0.2", "+fin=3e9")


@pytest.mark.parametrize("vin, fin", [(0.01, 1e9), (1.0, 6.5e9)])
def test_model_stops_under_the_curve(tmp_path, known_set, vin, fin):
    assert model.run_model(tmp_path, known_set, f"+vin={vin}", f"+fin={fin}")["cycles"] == 0


def test_model_bisections_find_the_known_curve(tmp_path, known_set):
    figures = model.run_model(tmp_path, known_set)
    low, high = 2e9, 5.999e9
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if analytic_vin_min(middle) <= 0.2 else (low, middle)
    print(figures, low)
    assert figures["fmax_model_ghz"] == pytest.approx(low * 1e-9, rel=1e-3)
    assert figures["vin_min_2ghz_mvpp"] == pytest.approx(analytic_vin_min(2e9) * 1e3, rel=1e-3)


@pytest.mark.parametrize("fin", [0.5e9, 1.5e9, 3.2e9, 3.6e9])
def test_model_follows_the_lock_around_the_self_oscillation(tmp_path, known_set, fin):
    vin = analytic_vin_min(fin)
    print(f"vin_min {vin * 1e3:.4g} mVpp at {fin * 1e-9:.3g} GHz")
    assert model.run_model(tmp_path, known_set, f"+vin={1.02 * vin}", f"+fin={fin}")["cycles"] == 32
    assert model.run_model(tmp_path, known_set, f"+vin={0.98 * vin}", f"+fin={fin}")["cycles"] == 0


@pytest.mark.parametrize("case", ["model_params_unknown.txt", "model_params_garbled.txt", "no_such_file.txt"])
def test_bad_parameter_file_fails(tmp_path, case):
    path = CASES / case
    with pytest.raises(model.BenchError):
        model.run_model(tmp_path, path)


# Changes of mode

def mode_changes(model_source, tmp_path):
    """Run the mode change bench; per change of div8, the out pulses from the last edge before it to
    the next change, and the input periods from the change to the edge after which every pulse takes
    the new ratio's half period."""
    binary = tmp_path / "mode_change.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(model_source),
                    str(CASES / "model_mode_change_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    period = 500.0
    edges = [float(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("edge ")]
    changes = [(float(line.split()[1]), line.split()[2] == "1") for line in result.stdout.splitlines()
               if line.startswith("change ")]
    assert len(changes) == 16 and len(edges) > 200
    found = []
    for index, (time, high) in enumerate(changes):
        end = changes[index + 1][0] if index + 1 < len(changes) else edges[-1] + 1.0
        before = max(e for e in edges if e < time)
        span = [e for e in edges if before <= e < end]
        pulses = np.diff(span)
        half = (4.0 if high else 2.0) * period
        steady = len(pulses)
        while steady > 0 and abs(pulses[steady - 1] - half) < 1.0:
            steady -= 1
        settle = (span[steady] - time) / period
        found.append((high, pulses, settle))
    return found


def test_mode_changes_at_an_edge_where_out_keeps_its_level(tmp_path):
    for high, pulses, settle in mode_changes(ROOT / "model" / "isspra_model.sv", tmp_path):
        wrong = [p for p in pulses if min(abs(p - 1000.0), abs(p - 2000.0)) > 1.0]
        print(f"to divide-by-{8 if high else 4}: settled after {settle:.3g} input periods, pulses {set(pulses)}")
        assert not wrong
        assert 0 < settle <= 24


def test_select_clocked_on_the_rising_edge_is_caught(tmp_path):
    source = (ROOT / "model" / "isspra_model.sv").read_text()
    old = "if (q3) held = div8;\n        else    sel = held;"
    assert old in source
    swapped = tmp_path / "isspra_model.sv"
    swapped.write_text(source.replace(old, "if (!q3) held = div8;\n        else     sel = held;"))
    pulses = np.concatenate([p for _, p, _ in mode_changes(swapped, tmp_path)])
    assert any(min(abs(p - 1000.0), abs(p - 2000.0)) > 1.0 for p in pulses)


def test_model_bench_compiles_with_the_default_set(tmp_path):
    result = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "m.vvp"),
                             str(ROOT / "model" / "isspra_model.sv"),
                             str(ROOT / "model" / "isspra_model_bench.sv")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
