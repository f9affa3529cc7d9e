"""Self-test benches run by their command on copies of the counter, model and benches."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
RTL = Path("rtl/isspra_selftest.sv")


@pytest.fixture
def project(tmp_path):
    copy = tmp_path / "project"
    for folder in ("rtl", "model", "benches/selftest"):
        shutil.copytree(ROOT / folder, copy / folder)
    return copy


def run(project):
    print(f"running the self-test command in {project}")
    result = subprocess.run(["bash", "benches/selftest/run.sh"], cwd=project,
                            env=dict(os.environ, SIGNOFF_DIR=str(project / "run")),
                            capture_output=True, text=True, timeout=300)
    (project / "run.log").write_text(result.stdout + result.stderr)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    print(f"exit {result.returncode}, figures {figures}")
    return result, figures


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{path.name} no longer holds the line this test edits"
    path.write_text(text.replace(old, new))


def test_bench_passes(project):
    result, figures = run(project)
    assert result.returncode == 0
    assert figures == {"failures": 0, "reset_unknowns": 0}


def test_window_short_fault_fails(project):
    patch = ROOT / "tests" / "faults" / "counter_window_short.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project, check=True)
    result, figures = run(project)
    assert result.returncode == 0
    assert figures["failures"] > 0
    assert figures["reset_unknowns"] == 0


def test_wrapping_counter_fails(project):
    edit(project / RTL,
         "if (&count) overflow <= 1'b1;\n        else        count <= count + 1'b1;",
         "count <= count + 1'b1;")
    result, figures = run(project)
    assert result.returncode == 0
    assert figures["failures"] == 1
    assert "free-running divider: WRONG" in result.stdout


def test_model_that_ignores_div8_fails(project):
    edit(project / "model" / "isspra_model.sv", "if (q3) held = div8;", "if (q3) held = 1'b0;")
    result, figures = run(project)
    assert result.returncode == 0
    assert figures["failures"] == 3
    for case in ["pass at 0.5 GHz, divide by 8", "pass at 1.0 GHz, divide by 8", "mode change mid-window"]:
        assert f"{case}: WRONG" in result.stdout


def test_synchronous_reset_leaves_unknowns(project):
    edit(project / RTL, "always_ff @(posedge clk_div or negedge div_rst_n)", "always_ff @(posedge clk_div)")
    result, figures = run(project)
    assert result.returncode == 0
    assert figures["reset_unknowns"] > 0


@pytest.mark.parametrize("damage", ["garbled", "missing"])
def test_broken_rtl_fails(project, damage):
    path = project / RTL
    if damage == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text()[:2000] + "\n  always_ff @(posedge\n")
    result, figures = run(project)
    assert result.returncode != 0
    assert figures == {}


@pytest.mark.parametrize("bench", ["selftest_tb", "reset_tb"])
def test_stalled_bench_hits_time_limit(project, bench):
    edit(project / "benches" / "selftest" / f"{bench}.sv", "always #(REF_HALF) clk_ref = ~clk_ref;", "")
    result, figures = run(project)
    assert result.returncode != 0
    assert figures == {}
    assert "time limit" in result.stdout
