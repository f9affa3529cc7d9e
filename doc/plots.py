"""Datasheet plots and figure table"""

import csv
import math
import re
import statistics
import subprocess
import sys
import tempfile
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
PARAMETERS = ("fin", "vin", "ftone", "sample", "ratio")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def read_figures(log):
    """Return every 'name = number' line of a run log, by name."""
    figures = defaultdict(list)
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)].append(float(match.group(2)))
    return figures


def parse_run_name(name):
    """Split a run folder's name (ss_hot_fin_2e9_sample_1) into its corner and parameters."""
    tokens = name.split("_")
    split = next((i for i, token in enumerate(tokens) if token in PARAMETERS), len(tokens))
    corner = "_".join(tokens[:split])
    rest = tokens[split:]
    if not corner or len(rest) % 2:
        raise ValueError(f"can't read the run folder name {name}")
    parameters = {key: float(value) for key, value in zip(rest[::2], rest[1::2])}
    if any(key not in PARAMETERS for key in parameters):
        raise ValueError(f"unknown parameter in the run folder name {name}")
    return corner, parameters


def bench_runs(folder, bench):
    """Yield (corner, parameters, figures) for every run of a bench under a run folder."""
    runs = sorted((Path(folder) / "spec" / bench).glob("*/run.log"))
    if not runs:
        raise FileNotFoundError(f"no {bench} runs under {folder}")
    for log in runs:
        corner, parameters = parse_run_name(log.parent.name)
        yield corner, parameters, read_figures(log)


def one(figures, name, where):
    """Return the single value of a figure, or fail."""
    values = figures.get(name, [])
    if len(values) != 1:
        raise ValueError(f"{where}: expected one {name}, found {len(values)}")
    return values[0]


def read_values(path):
    """Return the sign-off figures of a values.csv, by row."""
    rows = defaultdict(list)
    with open(path, newline="") as file:
        for record in csv.DictReader(file):
            where = record["where"].split()
            rows[record["row"]].append((where[0], float(record["value"]), record["unit"],
                                        record["netlist"]))
    if not rows:
        raise ValueError(f"{path} holds no figures")
    return rows


def summarise(values):
    """Return least, typical (mean at tt) and greatest of one row's values."""
    numbers = [value for _, value, _, _ in values]
    typical = [value for corner, value, _, _ in values if corner == "tt"]
    return min(numbers), statistics.fmean(typical) if typical else None, max(numbers)


def read_table(path):
    """Return the rows of a sign-off table.md as dictionaries."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header[:2] != ["Row", "Limit"] or len(lines) < 3:
        raise ValueError(f"{path} is not a sign-off table")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{path}: can't read the line {line}")
        rows.append(dict(zip(header, cells)))
    return rows


SOURCES = {"model": "model", "selftest": "logic, on the model", "flow": "routed counter",
           "stage": "div2a extracted, alone"}

# Step of the bisection behind a row's figure, in its unit: the sensitivity bench bisects to 2 mVpp, and
# the model bench's bisection of the whole circuit stops at 50 MHz, about 1% of its highest frequency.
RESOLUTION = {"sensitivity": 2.0, "model_agreement": 1.0}


# Conditions of a row that its locked words leave out, printed after them in the datasheet's table
CONDITIONS = {"startup": "from a 1 us supply ramp, every node discharged; the figure is the later of the swing and vddq"}


def row_text(name, about):
    """A row's words for the datasheet's table, with the conditions that they leave out."""
    condition = CONDITIONS.get(name)
    return f"{about} ({condition})" if condition else about


def figure_text(value, resolution=None):
    """A figure to three significant digits at most, and no finer than its resolution."""
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"not a figure: {value}")
    if value.is_integer():
        return str(int(value))
    decimals = 2 - math.floor(math.log10(abs(value)))
    if resolution:
        decimals = min(decimals, -math.floor(math.log10(resolution)))
    rounded = round(value, decimals)
    return f"{rounded:.{max(decimals, 0)}f}"


def cell_text(text, resolution=None):
    """A table cell as figure_text, or unchanged where it holds no number."""
    try:
        return figure_text(text, resolution)
    except ValueError:
        return text


def row_names(config):
    """Map each row's words (about) to its name, through the configuration's includes."""
    data = tomllib.loads(Path(config).read_text())
    names = {}
    for include in [data.get("include", [])] if isinstance(data.get("include"), str) \
            else data.get("include", []):
        names.update(row_names(ROOT / include))
    for spec in data.get("spec", []):
        names[spec.get("about", spec["name"])] = spec["name"]
    return names


def figure_table(runs, run):
    """Return the datasheet's table of figures as reStructuredText lines.

    runs pairs each configuration file with its sign-off run folder.
    """
    lines = [".. Generated by doc/plots.py (make datasheet or make datasheet-table).", "",
             f"These figures come from {run}.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Min", "     - Typ", "     - Max", "     - Unit",
             "     - Limit", "     - Source", "     - Status"]
    for config, folder in runs:
        names = row_names(config)
        values = read_values(Path(folder) / "spec" / "values.csv")
        for row in read_table(Path(folder) / "spec" / "table.md"):
            name = names.get(row["Row"])
            if name is None:
                raise ValueError(f"{config} has no row about '{row['Row']}'")
            resolution = RESOLUTION.get(name)
            typical = ""
            if name in values:
                _, typ, _ = summarise(values[name])
                typical = "" if typ is None else figure_text(typ, resolution)
            source = SOURCES.get(name.split("_")[0],
                                 "transistors, div2a extracted, other blocks schematic")
            lines += [f"   * - {row_text(name, row['Row'])}", f"     - {cell_text(row['Least'], resolution)}",
                      f"     - {typical}", f"     - {cell_text(row['Greatest'], resolution)}",
                      f"     - {row['Unit']}", f"     - {row['Limit']}", f"     - {source}",
                      f"     - {row['Status']}"]
    return lines


def model_parameters(sweeps, corner, bench="model"):
    """Return the parameter file that the model bench (or model_current) fitted at a corner."""
    name = "model_params.txt" if bench == "model" else f"{bench}_params.txt"
    path = Path(sweeps) / bench / "spec" / bench / corner / name
    if not path.is_file():
        raise FileNotFoundError(f"no {bench} parameters at {corner}: {path}")
    return path


def model_curve(parameters, frequencies, div8=0):
    """Run the model in Icarus on one or more parameter files, later over earlier, and return its
    sensitivity (mVpp) and current (mA) at each f."""
    if isinstance(parameters, (str, Path)):
        parameters = [parameters]
    names = " ".join(str(Path(path).resolve()) for path in parameters)
    work = Path(tempfile.mkdtemp(prefix="isspra_curve_"))
    bench = work / "curve_tb.sv"
    bench.write_text(
        "module curve_tb;\n"
        "  real vin = 0.0, fin = 1.0e9, vdd = 1.8, idd, delay;\n"
        f"  logic div8 = 1'b{div8}, out;\n"
        f'  isspra_model #(.PARAMS("{names}")) dut(.vin, .fin, .vdd, .div8, .out, .idd, .delay);\n'
        "  initial begin\n"
        "    #1;\n"
        + "".join(f"    fin = {f:.6e}; #1; $display(\"curve %e %e %e\", fin, "
                  f"dut.vin_min(fin), idd);\n" for f in frequencies)
        + "    $finish;\n  end\nendmodule\n")
    binary = work / "curve_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model/isspra_model.sv"),
                    str(bench)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    curve = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("curve ")]
    if len(curve) != len(frequencies):
        raise ValueError(f"the model printed {len(curve)} of {len(frequencies)} points")
    return [(float(f), 1e3 * float(v), 1e3 * float(i)) for f, v, i in curve]


def mode_change_file(sweeps):
    """Return the waveform file that the mode_change bench wrote at tt."""
    paths = sorted((Path(sweeps) / "mode_change" / "spec" / "mode_change").glob("tt*/mode_change.txt"))
    if len(paths) != 1:
        raise FileNotFoundError(f"expected one mode_change.txt of a tt run under {sweeps}, found {len(paths)}")
    return paths[0]


def read_mode_change(path):
    """Return time, div8 and out from the mode_change bench's wrdata file, one scale with named columns."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["time", "div8", "out"]:
        raise ValueError(f"{path}: expected the columns time, div8 and out")
    rows = []
    for fields in lines[1:]:
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: can't read the line {' '.join(fields)}")
        if len(numbers) != 3:
            raise ValueError(f"{path}: expected three columns, found {len(numbers)}")
        rows.append(numbers)
    if len(rows) < 2:
        raise ValueError(f"{path} holds no waveform")
    time, div8, out = (list(column) for column in zip(*rows))
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise ValueError(f"{path}: time does not rise")
    return time, div8, out


def crossing_times(time, wave, level, direction):
    """Times at which a wave crosses a level, rising (1) or falling (-1), interpolated."""
    times = []
    for k in range(1, len(time)):
        before, after = wave[k - 1] - level, wave[k] - level
        if (direction > 0 and before < 0 <= after) or (direction < 0 and before >= 0 > after):
            times.append(time[k - 1] + before / (before - after) * (time[k] - time[k - 1]))
    return times


def mode_changes(time, div8, out, before, after):
    """The first change of div8 each way, as (title, time, div8, out) from before ahead of the change to
    after it, with time in ns from div8's crossing of half its swing."""
    level = 0.5 * (min(div8) + max(div8))
    windows = []
    for direction, title in [(1, "divide-by-4 to divide-by-8"), (-1, "divide-by-8 to divide-by-4")]:
        changes = crossing_times(time, div8, level, direction)
        if not changes:
            raise ValueError(f"div8 never changes for {title}")
        start, stop = changes[0] - before, changes[0] + after
        inside = [k for k, t in enumerate(time) if start <= t <= stop]
        windows.append((title, [(time[k] - changes[0]) * 1e9 for k in inside],
                        [div8[k] for k in inside], [out[k] for k in inside]))
    return windows


def write_table(datasheet, lines):
    """Put the table of figures between its markers in the datasheet."""
    text = Path(datasheet).read_text()
    begin, end = ".. begin figures\n", ".. end figures\n"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ValueError(f"{datasheet} must hold one pair of figure markers")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    Path(datasheet).write_text(head + begin + "\n" + "\n".join(lines) + "\n\n" + end + tail)


def table(signoff, out, run):
    """Write the datasheet's table of figures from the sign-off run in the folder signoff."""
    runs = [(ROOT / "signoff/isspra.toml", Path(signoff) / "isspra"),
            (ROOT / "signoff/isspra_div2a.toml", Path(signoff) / "isspra_div2a")]
    print("writing the table of figures")
    write_table(Path(out) / "datasheet.rst", figure_table(runs, run))


def main(sweeps, signoff, out, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    sweeps, out = Path(sweeps), Path(out)

    # Table of figures
    table(signoff, out, run)
    signoff = Path(signoff) / "isspra"
    style = {"tt": ("C0", "o"), "ss_hot": ("C3", "s"), "ss_cold": ("C2", "^"), "ff_cold": ("C1", "v")}

    # Sensitivity curve, transistors and model
    print("plotting the sensitivity curve")
    figure, axes = plot.subplots(figsize=(6, 4))
    frequencies = [0.3e9 + 0.05e9 * k for k in range(115)]
    for corner in ("tt", "ss_hot"):
        colour, marker = style[corner]
        points = []
        for run_corner, parameters, figures in bench_runs(sweeps / "sensitivity", "sensitivity"):
            if run_corner == corner and "vin_min_mvpp" in figures:
                points.append((parameters["fin"], one(figures, "vin_min_mvpp", corner)))
        points.sort()
        axes.plot([f / 1e9 for f, _ in points], [v for _, v in points], marker, color=colour,
                  label=f"{corner}, transistors")
        curve = model_curve(model_parameters(sweeps, corner), frequencies)
        axes.plot([f / 1e9 for f, _, _ in curve], [v for _, v, _ in curve], "-", color=colour,
                  label=f"{corner}, model")
    axes.axhline(200, color="grey", linestyle=":", label="specification at 2.0 GHz")
    axes.set_yscale("log")
    axes.set_ylim(1, 1000)
    axes.set_xlabel("Input frequency (GHz)")
    axes.set_ylabel("Minimum input (mVpp differential)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "isspra_sensitivity.png", dpi=100)

    # Supply current against frequency
    print("plotting the supply current")
    figure, axes = plot.subplots(figsize=(6, 4))
    points = sorted((parameters.get("ratio", 4), parameters["fin"], one(figures, "idd_ma", corner))
                    for corner, parameters, figures in bench_runs(sweeps / "current", "divide"))
    for ratio, marker, label in [(4, "o", "tt, transistors, divide-by-4"), (8, "s", "tt, transistors, divide-by-8")]:
        mode = [(f, i) for r, f, i in points if r == ratio]
        if not mode:
            raise ValueError(f"no divide-by-{ratio} current run under {sweeps / 'current'}")
        axes.plot([f / 1e9 for f, _ in mode], [i for _, i in mode], marker, color="C0", fillstyle="none" if ratio == 8 else "full",
                  label=label)
    sets = [model_parameters(sweeps, "tt"), model_parameters(sweeps, "tt", "model_current")]
    for div8, line, label in [(0, "-", "tt, model, divide-by-4"), (1, "--", "tt, model, divide-by-8")]:
        curve = model_curve(sets, [f for f in frequencies if f <= 3.0e9], div8)
        axes.plot([f / 1e9 for f, _, _ in curve], [i for _, _, i in curve], line, color="C0", label=label)
    axes.axhline(4.2, color="grey", linestyle=":", label="specification at 2.0 GHz")
    axes.set_xlabel("Input frequency (GHz)")
    axes.set_ylabel("Supply current (mA)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "isspra_supply_current.png", dpi=100)

    # One change of mode each way
    print("plotting the mode change")
    windows = mode_changes(*read_mode_change(mode_change_file(sweeps)), before=4e-9, after=16e-9)
    figure, axes = plot.subplots(2, 2, figsize=(8, 4), sharex="col", sharey="row")
    for column, (title, time, div8, output) in enumerate(windows):
        axes[0][column].plot(time, div8, color="C1")
        axes[1][column].plot(time, output, color="C0")
        axes[0][column].set_title(title, fontsize=9)
        axes[1][column].set_xlabel("Time from the change of div8 (ns)")
        for row in (0, 1):
            axes[row][column].grid(True, alpha=0.3)
    axes[0][0].set_ylabel("div8 (V)")
    axes[1][0].set_ylabel("out (V)")
    figure.tight_layout()
    figure.savefig(out / "isspra_mode_change.png", dpi=100)

    # Duty cycle by corner, every mismatch sample
    print("plotting the duty cycle")
    values = read_values(signoff / "spec" / "values.csv")
    figure, axes = plot.subplots(figsize=(6, 3.5))
    for index, corner in enumerate(CORNERS):
        duty = [value for where, value, _, _ in values["duty"] if where == corner]
        if not duty:
            raise ValueError(f"no duty figures at {corner}")
        colour, marker = style[corner]
        axes.plot([index] * len(duty), duty, marker, color=colour, alpha=0.7)
    axes.axhline(45, color="grey", linestyle=":")
    axes.axhline(55, color="grey", linestyle=":")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylim(44, 56)
    axes.set_ylabel("Duty cycle at 1.6 GHz in (%)")
    axes.grid(True, axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "isspra_duty.png", dpi=100)

    # Supply-induced jitter against the CMOS reference
    print("plotting the supply-induced jitter")
    cases = []
    for corner, parameters, figures in bench_runs(signoff, "supply_jitter"):
        tone, reference = (f"tone_{parameters['ftone'] / 1e6:g}mhz_ps", f"ref_tone_{parameters['ftone'] / 1e6:g}mhz_ps")

        # Draw a run that the bench refused as an empty, labelled slot
        if not figures.get(tone) and not figures.get(reference) and not figures.get("ratio"):
            print(f"supply_jitter at {corner}, {parameters['ftone'] / 1e6:g} MHz gave no figure")
            cases.append((CORNERS.index(corner), parameters["ftone"], corner, 0.0, 0.0, "\nno figure"))
            continue
        cases.append((CORNERS.index(corner), parameters["ftone"], corner,
                      one(figures, tone, corner), one(figures, reference, corner), ""))
    cases.sort()
    figure, axes = plot.subplots(figsize=(8, 3.5))
    positions = range(len(cases))
    axes.bar([p - 0.2 for p in positions], [c[3] for c in cases], 0.4, label="Isspra")
    axes.bar([p + 0.2 for p in positions], [c[4] for c in cases], 0.4,
             label="divide-by-4 of sky130_fd_sc_hd dfxbp_1")
    axes.set_xticks(list(positions), [f"{c[2]}\n{c[1] / 1e6:g} MHz{c[5]}" for c in cases], fontsize=7)
    axes.set_ylabel("TIE at the tone, amplitude (ps)")
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "isspra_supply_jitter.png", dpi=100)


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "--table":
        table(*sys.argv[2:])
    elif len(sys.argv) == 5 and not sys.argv[1].startswith("-"):
        main(*sys.argv[1:])
    else:
        sys.exit("usage: plots.py SWEEP_FOLDER SIGNOFF_FOLDER OUT_FOLDER RUN\n"
                 "       plots.py --table SIGNOFF_FOLDER OUT_FOLDER RUN")
