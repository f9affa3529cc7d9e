#!/usr/bin/env python3
"""Model bench"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
POINT = re.compile(r"^point (\w+)((?: \w+=\S+)+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FATAL = re.compile(r"timestep too small|simulation\(s\) aborted|no such command|unable to open|"
                   r"undefined parameter|singular matrix|cannot recover|fatal|^\s*error(?!: measure)", re.I)
CELLS = ["isspra_inbuf", "isspra_div2a", "isspra_div2b", "isspra_d2s", "isspra_rail", "isspra_bias"]
PARAMETERS = ["gain_dc", "gain_pole1", "gain_pole2", "swing_dc", "swing_pole", "clock_window",
              "clock_least", "clock_self", "clock_knee", "clock_knee_swing", "clock_floor", "clock_rise",
              "clock_limit", "delay_nom", "delay_slope", "vdd_nom"]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class BenchError(Exception):
    pass


def say(message):
    print(message, flush=True)


# Reading ngspice's output

def read_points(text):
    """Every "point KIND name=value ..." line of a log, as (kind, {name: float})."""
    points = []
    for line in text.splitlines():
        if not line.startswith("point"):
            continue
        match = POINT.match(line)
        if not match:
            raise BenchError(f"unreadable line: {line}")
        values = {}
        for pair in match.group(2).split():
            name, value = pair.split("=", 1)
            if not NUMBER.match(value):
                raise BenchError(f"unreadable value of {name}: {line}")
            values[name] = float(value)
        points.append((match.group(1), values))
    return points


def check_log(text, deck):
    for line in text.splitlines():
        if FATAL.search(line):
            raise BenchError(f"{deck}: {line.strip()}")
    if not any(line.strip() == "done" for line in text.splitlines()):
        raise BenchError(f"{deck}: the run did not finish")


def check_netlist(text):
    """Every block must come from the run's netlist, once."""
    defined = re.findall(r"^\.subckt (\S+)", text, flags=re.M | re.I)
    for cell in CELLS:
        if defined.count(cell) != 1:
            raise BenchError(f"the netlist defines {cell} {defined.count(cell)} times")


def select(points, kind):
    return [values for name, values in points if name == kind]


# Fits

def grid_min(cost, low, high, count=60, passes=3):
    """Minimum of a one-variable cost over a log grid, refined around the best point."""
    for _ in range(passes):
        grid = np.geomspace(low, high, count)
        costs = [cost(x) for x in grid]
        best = int(np.argmin(costs))
        low = grid[max(best - 1, 0)]
        high = grid[min(best + 1, count - 1)]
    return grid[best]


def pole_response(f, pole):
    return 1.0 / np.sqrt(1.0 + (np.asarray(f) / pole) ** 2)


def fit_gain(frequencies, gains):
    """Gain with two poles, fitted on a log scale: (gain_dc, pole1, pole2) with pole1 <= pole2."""
    f = np.asarray(frequencies, float)
    log_gain = np.log(np.asarray(gains, float))
    span = (0.1 * f.min(), 30.0 * f.max())

    def residual(pole1, pole2):
        shape = np.log(pole_response(f, pole1) * pole_response(f, pole2))
        offset = np.mean(log_gain - shape)
        return np.sum((log_gain - shape - offset) ** 2), math.exp(offset)

    # Coarse grid, then finer grids around the best pair
    low1, high1, low2, high2 = *span, *span
    for _ in range(6):
        pairs = [(p1, p2) for p1 in np.geomspace(low1, high1, 40) for p2 in np.geomspace(low2, high2, 40)
                 if p1 <= p2]
        pole1, pole2 = min(pairs, key=lambda pair: residual(*pair)[0])
        width1 = (high1 / low1) ** (2 / 39)
        width2 = (high2 / low2) ** (2 / 39)
        low1, high1 = pole1 / width1, pole1 * width1
        low2, high2 = pole2 / width2, pole2 * width2
    return residual(pole1, pole2)[1], pole1, pole2


def limit_swing(output, small_signal):
    """The limit s for which s tanh(small_signal / s) equals the measured output."""
    if output >= small_signal:
        return output
    low, high = output, 1.0e3 * output
    for _ in range(100):
        middle = 0.5 * (low + high)
        if middle * math.tanh(small_signal / middle) < output:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit_swing(frequencies, limits):
    """Limited swing with one pole: (swing_dc, swing_pole)."""
    f = np.asarray(frequencies, float)
    log_limit = np.log(np.asarray(limits, float))

    def residual(pole):
        shape = np.log(pole_response(f, pole))
        offset = np.mean(log_limit - shape)
        return np.sum((log_limit - shape - offset) ** 2), math.exp(offset)

    pole = grid_min(lambda p: residual(p)[0], 0.1 * f.min(), 100.0 * f.max())
    return residual(pole)[1], pole


def fit_clock(frequencies, swings):
    """div2a's least swing, floor + rise/(limit - f), weighted for relative error."""
    f = np.asarray(frequencies, float)
    swing = np.asarray(swings, float)
    if len(f) < 3:
        raise BenchError("the clock fit needs three points")

    def solve(limit):
        design = np.column_stack([np.ones_like(f), 1.0 / (limit - f)]) / swing[:, None]
        solution, *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
        return np.sum((design @ solution - 1.0) ** 2), solution

    limit = grid_min(lambda x: solve(x)[0], 1.001 * f.max(), 4.0 * f.max(), count=200)
    floor, rise = solve(limit)[1]
    return floor, rise, limit


def fit_lock(frequencies, swings, natural):
    """div2a's least swing below its self-oscillation, sqrt(least^2 + (window (1 - f/natural))^2),
    weighted for relative error: (window, least)."""
    detuning = 1.0 - np.asarray(frequencies, float) / natural
    swing = np.asarray(swings, float)
    if len(set(detuning)) < 2:
        raise BenchError("the lock fit needs two frequencies")
    if np.any(detuning <= 0):
        raise BenchError("the lock fit takes frequencies below the self-oscillation only")

    # Fit in the squares, where the form is linear. A negative floor is dropped and the window fitted alone.
    design = np.column_stack([np.ones_like(swing), detuning ** 2]) / swing[:, None] ** 2
    (least_squared, window_squared), *_ = np.linalg.lstsq(design, np.ones_like(swing), rcond=None)
    if least_squared < 0:
        ratio = detuning ** 2 / swing ** 2
        least_squared, window_squared = 0.0, float(np.sum(ratio) / np.sum(ratio ** 2))
    if window_squared <= 0:
        raise BenchError("the lock fit gave no window")
    return math.sqrt(window_squared), math.sqrt(least_squared)


def least_swings(points):
    """Least passing clock swing of each frequency's bisection, which must have bracketed it."""
    least = {}
    for frequency in sorted({p["fin"] for p in points}):
        runs = [p for p in points if p["fin"] == frequency]
        passed = [p for p in runs if p["correct"] == p["cycles"]]
        if not passed:
            raise BenchError(f"div2a never divided at {frequency * 1e-9:.4g} GHz")
        if len(passed) == len(runs):
            raise BenchError(f"div2a divided at every clock swing at {frequency * 1e-9:.4g} GHz")
        least[frequency] = min(passed, key=lambda p: p["emf"])["swing"]
    return least


# Delays

def crossings(time, wave, direction=0):
    """Times at which a wave crosses zero, rising (1), falling (-1) or both (0)."""
    time = np.asarray(time, float)
    wave = np.asarray(wave, float)
    before, after = wave[:-1], wave[1:]
    rising = (before < 0) & (after >= 0)
    falling = (before >= 0) & (after < 0)
    chosen = rising if direction > 0 else falling if direction < 0 else rising | falling
    index = np.nonzero(chosen)[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def stage_delay(causes, effects):
    """Mean time from each effect back to the latest cause before it."""
    delays = []
    for effect in effects:
        earlier = causes[causes < effect]
        if len(earlier):
            delays.append(effect - earlier.max())
    if not delays:
        raise BenchError("no edge to time")
    return float(np.mean(delays))


def chain_delay(table, start, stop):
    """div2a, div2b and d2s delays in a window, from the clock at div2a to out rising."""
    time = table[:, 0]
    inside = (time >= start) & (time <= stop)
    clock, divided, quarter, output = (table[inside, column] for column in range(1, 5))
    time = time[inside]
    return (stage_delay(crossings(time, clock), crossings(time, divided))
            + stage_delay(crossings(time, divided), crossings(time, quarter))
            + stage_delay(crossings(time, quarter), crossings(time, output, 1)))


def phase_delay(sin_part, cos_part, frequency):
    """Delay of a fundamental a sin(w t - phase) behind sin(w t)."""
    phase = math.atan2(-cos_part, sin_part) % (2.0 * math.pi)
    return phase / (2.0 * math.pi * frequency)


# Parameters from the block runs

def fit_parameters(buffer_points, stage_points, chain_table, vdd):
    parameters = {"vdd_nom": vdd}

    # Buffer gain and limit
    small = sorted((p["fin"], p["swing"] / p["vin"]) for p in select(buffer_points, "buffer")
                   if p["vin"] < 0.1)
    large = sorted((p["fin"], p["swing"], p["vin"]) for p in select(buffer_points, "buffer")
                   if p["vin"] >= 0.1)
    if len(small) < 3 or len(large) < 2:
        raise BenchError("the buffer run gave too few points")
    gain_dc, pole1, pole2 = fit_gain(*zip(*small))
    parameters.update(gain_dc=gain_dc, gain_pole1=pole1, gain_pole2=pole2)
    limits = [limit_swing(swing, vin * gain_dc * pole_response(f, pole1) * pole_response(f, pole2))
              for f, swing, vin in large]
    parameters["swing_dc"], parameters["swing_pole"] = fit_swing([f for f, *_ in large], limits)

    # Least clock swing at each bisected frequency, and div2a's own frequency
    least = least_swings(select(stage_points, "clock"))
    free = select(stage_points, "self")
    if len(free) != 1:
        raise BenchError("the self-oscillation run is missing")
    natural = free[0]["fself"]
    if 2e9 not in least:
        raise BenchError("the 2.0 GHz bisection is missing")

    # Below the self-oscillation div2a must stay locked to the clock, from a floor at the self-oscillation
    below = [f for f in least if f < natural]
    window, lowest = fit_lock(below, [least[f] for f in below], natural)
    parameters.update(clock_window=window, clock_least=lowest, clock_self=natural)

    # Above it the lock holds up to the knee, a quarter above the self-oscillation
    knee = [f for f in least if abs(f / (1.25 * natural) - 1.0) < 1e-3]
    if len(knee) != 1:
        raise BenchError("no bisection above div2a's self-oscillation")
    if least[knee[0]] <= lowest:
        raise BenchError("div2a needs less clock at the knee than at its self-oscillation")
    parameters.update(clock_knee=knee[0], clock_knee_swing=least[knee[0]])

    # Past the knee the speed limit: the knee and each level's fastest pass
    frequencies, swings = [knee[0]], [least[knee[0]]]
    for level in sorted({p["emf"] for p in select(stage_points, "speed")}):
        runs = [p for p in select(stage_points, "speed") if p["emf"] == level]
        passed = [p for p in runs if p["correct"] == p["cycles"]]
        if not passed or len(passed) == len(runs):
            raise BenchError(f"the speed bisection at {level} V did not bracket div2a's limit")
        fastest = max(passed, key=lambda p: p["fin"])
        frequencies.append(fastest["fin"])
        swings.append(fastest["swing"])
    floor, rise, limit = fit_clock(frequencies, swings)
    parameters.update(clock_floor=floor, clock_rise=rise, clock_limit=limit)

    # Delay runs
    step = select(buffer_points, "buffer_step")
    chain = select(stage_points, "chain_step")
    if len(step) != 1 or len(chain) != 1:
        raise BenchError("a delay run is missing")

    # Delay before and after the supply step
    buffer_before = phase_delay(step[0]["sin_before"], step[0]["cos_before"], step[0]["fin"])
    buffer_after = phase_delay(step[0]["sin_after"], step[0]["cos_after"], step[0]["fin"])
    at = chain[0]["tstep"]
    before = buffer_before + chain_delay(chain_table, at - 8e-9, at)
    after = buffer_after + chain_delay(chain_table, at + 2e-9, at + 10e-9)
    parameters["delay_nom"] = before
    parameters["delay_slope"] = (after - before) / chain[0]["dvdd"]
    return parameters


def write_parameters(path, parameters):
    missing = set(PARAMETERS) - set(parameters)
    if missing:
        raise BenchError(f"no value for {', '.join(sorted(missing))}")
    unusable = [name for name in PARAMETERS if not math.isfinite(parameters[name])]
    if unusable:
        raise BenchError(f"the fit gave no usable {', '.join(unusable)}")
    lines = [f"{name} {parameters[name]:.6g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


# Runs

def run_deck(name, folder, header, netlist, defaults=None):
    """Run benches/NAME.sp on the run's netlist, with some parameter defaults replaced."""
    deck = (ROOT / "benches" / f"{name}.sp").read_text()
    for key, value in (defaults or {}).items():
        deck, count = re.subn(rf"(^\.param .*\b{key}=)\S+", rf"\g<1>{value:.6g}", deck, flags=re.M)
        if count != 1:
            raise BenchError(f"{name}.sp has no default for {key}")
    for file, path in [("header.spice", header), ("cells.spice", netlist), ("top.spice", folder / "top.spice")]:
        deck = deck.replace(f".include {file}\n", f'.include "{path}"\n')
    (folder / f"{name}.sp").write_text(deck)
    say(f"running {name}")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=3600)
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = ended.ru_utime + ended.ru_stime - started.ru_utime - started.ru_stime
    say(f"{name} took {cpu:.0f} CPU seconds")
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    check_log(text, name)
    return read_points(text)


def run_model(folder, parameters_path, *arguments):
    """Compile the model with its bench and run it; returns its printed figures."""
    build = folder / "model.vvp"
    sources = [ROOT / "model" / "isspra_model.sv", ROOT / "model" / "isspra_model_bench.sv"]
    compile_run = subprocess.run(["iverilog", "-g2012", f'-DMODEL_PARAMS="{parameters_path}"',
                                  "-o", str(build), *map(str, sources)],
                                 capture_output=True, text=True, timeout=120)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog: {compile_run.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(build), *arguments], capture_output=True, text=True,
                            timeout=600)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model run failed: {(result.stdout + result.stderr).strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match and NUMBER.match(match.group(2)):
            figures[match.group(1)] = float(match.group(2))
    return figures


def circuit_fmax(points):
    """Highest passing frequency of the whole circuit's bisection, which must have bracketed it."""
    runs = select(points, "whole")
    passed = [p["fin"] for p in runs if p["correct"] == p["cycles"]]
    failed = [p["fin"] for p in runs if p["correct"] != p["cycles"]]
    if not passed or not failed:
        raise BenchError("the whole circuit's bisection did not bracket its highest frequency")
    return max(passed)


def whole_fmax(run_whole, model_fmax, vdd):
    """The whole circuit's fmax, bisected from 8% under to 6% over the model's figure and, failing that, from 2 to 8 GHz."""
    # Try the narrow bracket first, which saves three of seven runs
    # It is lopsided so that its first trial is not the model's own figure.
    try:
        return circuit_fmax(run_whole({"vdd": vdd, "flow": 0.92 * model_fmax, "fhigh": 1.06 * model_fmax}))
    except BenchError as error:
        say(f"{error} near the model's figure, bisecting again from 2 to 8 GHz")
    return circuit_fmax(run_whole({"vdd": vdd}))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (folder / ".spiceinit").write_text(SPICEINIT)

    check_netlist(netlist.read_text())

    # Top level without its includes, so that the cells come from the netlist alone
    top = (ROOT / "cells" / "isspra_top.spice").read_text().splitlines()
    (folder / "top.spice").write_text("\n".join(l for l in top if not l.startswith(".include")) + "\n")

    # Block runs and the fit
    # Put the corner's supply over each deck's default, which would come after the header
    buffer_points = run_deck("model_buffer", folder, header, netlist, {"vdd": vdd})
    common = [p["cm"] for p in select(buffer_points, "buffer") if p["vin"] < 0.1 and p["fin"] == 2e9]
    if len(common) != 1:
        raise BenchError("the buffer run gave no common mode at 2.0 GHz")
    stage_points = run_deck("model_stage", folder, header, netlist, {"cm": common[0], "vdd": vdd})
    chain_table = np.loadtxt(folder / "chain_step.txt", skiprows=1)
    parameters = fit_parameters(buffer_points, stage_points, chain_table, vdd)
    write_parameters(folder / "model_params.txt", parameters)
    for name in PARAMETERS:
        say(f"fitted {name} {parameters[name]:.6g}")

    # The model in Icarus
    figures = run_model(folder, folder / "model_params.txt")
    for name in ["fmax_model_ghz", "vin_min_2ghz_mvpp"]:
        if name not in figures:
            raise BenchError(f"the model printed no {name}")

    # The whole circuit
    fmax = whole_fmax(lambda defaults: run_deck("model_whole", folder, header, netlist, defaults),
                      figures["fmax_model_ghz"] * 1e9, vdd)
    error = abs(figures["fmax_model_ghz"] - fmax * 1e-9) / (fmax * 1e-9) * 100.0

    print(f"fmax_circuit_ghz = {fmax * 1e-9:.6g}")
    print(f"fmax_model_ghz = {figures['fmax_model_ghz']:.6g}")
    print(f"fmax_error_pct = {error:.6g}")
    print(f"vin_min_2ghz_mvpp = {figures['vin_min_2ghz_mvpp']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
