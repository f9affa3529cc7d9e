#!/usr/bin/env python3
"""Model current bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from model import BenchError, ROOT, SPICEINIT, run_deck, run_model, say, select

RATIOS = {4: "", 8: "_div8"}
FREQUENCIES = (0.5e9, 2e9)
PARAMETERS = ["idd_static", "idd_per_hz", "idd_static_div8", "idd_per_hz_div8"]
MEASURE_FAILED = re.compile(r"error.*measure|measure.*(failed|out of interval)", re.I)


def top_cells(text):
    """Blocks that the top level includes, one file each."""
    cells = re.findall(r"^\.include\s+\"?(\w+)\.spice\"?\s*$", text, flags=re.M | re.I)
    if not cells:
        raise BenchError("the top level includes no block")
    return cells


def check_netlist(text, cells):
    """Every block of the top must come from the run's netlist, once."""
    defined = re.findall(r"^\.subckt (\S+)", text, flags=re.M | re.I)
    for cell in cells:
        if defined.count(cell) != 1:
            raise BenchError(f"the netlist defines {cell} {defined.count(cell)} times")


def check_measures(text):
    for line in text.splitlines():
        if MEASURE_FAILED.search(line):
            raise BenchError(f"model_current: {line.strip()}")


def current_runs(points, vdd):
    """Supply current (A) of each mode and input frequency, one run each, with div8 at its level."""
    runs = {}
    for point in select(points, "current"):
        key = (int(point["ratio"]), point["fin"])
        if key[0] not in RATIOS or key[1] not in FREQUENCIES:
            raise BenchError(f"a run at divide-by-{key[0]} and {key[1] * 1e-9:.4g} GHz was not asked for")
        if key in runs:
            raise BenchError(f"two runs at divide-by-{key[0]} and {key[1] * 1e-9:.4g} GHz")
        wanted = vdd if key[0] == 8 else 0.0
        if abs(point["div8"] - wanted) > 0.1 * vdd:
            raise BenchError(f"div8 sat at {point['div8']:.3g} V in the divide-by-{key[0]} run")
        if not (math.isfinite(point["idd"]) and point["idd"] > 0):
            raise BenchError(f"no supply current in the divide-by-{key[0]} run at {key[1] * 1e-9:.4g} GHz")
        runs[key] = point["idd"]
    for ratio in RATIOS:
        for frequency in FREQUENCIES:
            if (ratio, frequency) not in runs:
                raise BenchError(f"the divide-by-{ratio} run at {frequency * 1e-9:.4g} GHz is missing")
    return runs


def fit_modes(runs):
    """Static current and the term in f of each mode, a line through its two runs."""
    parameters = {}
    for ratio, suffix in RATIOS.items():
        low, high = (runs[ratio, frequency] for frequency in FREQUENCIES)
        per_hz = (high - low) / (FREQUENCIES[1] - FREQUENCIES[0])
        parameters[f"idd_static{suffix}"] = low - per_hz * FREQUENCIES[0]
        parameters[f"idd_per_hz{suffix}"] = per_hz
    return parameters


def write_parameters(path, parameters):
    lines = []
    for name in PARAMETERS:
        if name not in parameters or not math.isfinite(parameters[name]):
            raise BenchError(f"no usable value for {name}")
        lines.append(f"{name} {parameters[name]:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def model_currents(folder, parameters_path):
    """The model's supply current at 2.0 GHz and 200 mVpp in each mode, in mA."""
    currents = {}
    for ratio, flag in [(4, 0), (8, 1)]:
        figures = run_model(folder, parameters_path, "+vin=0.2", "+fin=2e9", f"+div8={flag}")
        if "idd_ma" not in figures:
            raise BenchError(f"the model printed no current at divide-by-{ratio}")
        currents[ratio] = figures["idd_ma"]
    return currents


def measure(folder, header, netlist, top, vdd):
    """Block runs and the fit; returns the parameter file."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    top_text = Path(top).read_text()
    check_netlist(Path(netlist).read_text(), top_cells(top_text))

    # Drop the top's includes, so that the cells come from the netlist alone
    lines = [line for line in top_text.splitlines() if not line.startswith(".include")]
    (folder / "top.spice").write_text("\n".join(lines) + "\n")

    # Measure the supply current in each mode
    points = run_deck("model_current", folder, header, netlist, {"vdd": vdd})
    check_measures((folder / "model_current.log").read_text())
    runs = current_runs(points, vdd)
    for (ratio, frequency), current in sorted(runs.items()):
        say(f"divide-by-{ratio} at {frequency * 1e-9:.4g} GHz: {current * 1e3:.4f} mA")

    # Fit a line to each mode
    parameters = fit_modes(runs)
    path = folder / "model_current_params.txt"
    write_parameters(path, parameters)
    for name in PARAMETERS:
        say(f"fitted {name} {parameters[name]:.6g}")
    return path


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    path = measure(folder, header, netlist, ROOT / "cells" / "isspra_top.spice", vdd)
    currents = model_currents(folder, path)
    print(f"idd_2ghz_div4_ma = {currents[4]:.6g}")
    print(f"idd_2ghz_div8_ma = {currents[8]:.6g}")
    print(f"idd_2ghz_ma = {max(currents.values()):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"model current bench failed: {error}", file=sys.stderr)
        sys.exit(1)
