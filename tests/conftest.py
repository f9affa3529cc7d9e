"""Runs a project bench by hand with the top level replaced by a stand-in."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def run_bench(tmp_path, bench, stand_ins, **params):
    """Run benches/BENCH.sp on stand-in cells and return its printed figures.

    stand_ins maps each cell to the file in tests/cases that replaces it, or to
    None where another stand-in file already holds it; a bare file name replaces
    the top level.
    """
    if isinstance(stand_ins, str):
        stand_ins = {"isspra_top": stand_ins}
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()

    # Put the stand-ins where the cells were, and the row's parameters after the deck
    for cell, stand_in in stand_ins.items():
        include = f".include ../cells/{cell}.spice"
        assert include in deck, f"{bench}.sp does not include {cell}"
        if stand_in is None:
            deck = deck.replace(include, "")
            continue
        shutil.copy(CASES / stand_in, tmp_path / stand_in)
        deck = deck.replace(include, f".include {stand_in}")
    lines = [f".param {name}={value}" for name, value in params.items()]
    deck = deck.replace("\n.end\n", "\n" + "\n".join(lines) + "\n.end\n")
    (tmp_path / "run.sp").write_text(deck)

    print(f"running {bench} on {stand_in} with {params}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    (tmp_path / "run.log").write_text(result.stdout + result.stderr)

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


@pytest.fixture
def bench(tmp_path):
    def run(name, stand_ins, **params):
        return run_bench(tmp_path, name, stand_ins, **params)
    return run
