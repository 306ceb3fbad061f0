"""The command line (shwing/cli.py): exit 0 on a pass, 1 on a miss, 2 when the gate could not run.

Run on the fast gates (lef, verilog, xor), in-process through cli.main and as a subprocess
`python -m shwing ...`. The damaged inputs are the deliberate-test-bug cases of tests/cases/ (a LEF pin
moved off its shape, a Verilog model without its inversion, ls_inv's geometry replaced by a kit cell's),
each applied to a copy; the tool is taken off PATH with conftest's without_tool. Each failing run's
printed report (or error line) is asserted to name the fault.
"""
from __future__ import annotations

import shutil
import subprocess
import sys

import pytest

from conftest import CASES, apply_patch, run_case, without_tool
from shwing import ROOT, pdk, tools
from shwing.cli import main
from shwing.gates import xor
from shwing.views import lef as lefview
from shwing.views import verilog as vview


def shwing(*args: str) -> subprocess.CompletedProcess:
    """`python -m shwing ARGS` in the project folder, as a user runs it."""
    return subprocess.run([sys.executable, "-m", "shwing", *map(str, args)], cwd=ROOT, text=True,
                          capture_output=True, timeout=600)


# --- a clean input passes: exit 0 --------------------------------------------------------------------

def test_clean_inputs_exit_0(ls_inv_gds, tmp_path, capsys):
    assert main(["xor", str(ls_inv_gds)]) == 0
    assert main(["lef", "--gds", str(ls_inv_gds)]) == 0
    assert main(["verilog", "--workdir", str(tmp_path / "v")]) == 0
    out = capsys.readouterr().out
    for head in ("xor ls_inv: PASS", "lef ls_inv: PASS", "verilog ls_inv: PASS"):
        assert head in out, out


def test_clean_input_exits_0_as_a_subprocess(ls_inv_gds):
    cp = shwing("xor", ls_inv_gds)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    assert cp.stdout.startswith("xor ls_inv: PASS"), cp.stdout


# --- a damaged input that runs: exit 1 ----------------------------------------------------------------

def test_damaged_lef_exits_1(ls_inv_gds, tmp_path, capsys):
    shutil.copy(lefview.committed_path("ls_inv"), tmp_path / "ls_inv.lef")
    apply_patch(CASES / "lef_pin_off_shape.patch", tmp_path)
    assert main(["lef", "--gds", str(ls_inv_gds), "--lef", str(tmp_path / "ls_inv.lef")]) == 1
    out = capsys.readouterr().out
    assert out.startswith("lef ls_inv: FAIL (") and "could not run" not in out, out
    assert "pin A: Metal1 RECT 0.85 1.395 1.11 1.745 is off the GDS shape of A" in out, out


def test_damaged_verilog_exits_1(tmp_path, capsys):
    model = tmp_path / "views" / "verilog" / "shwing.v"
    model.parent.mkdir(parents=True)
    shutil.copy(vview.VERILOG_PATH, model)
    apply_patch(CASES / "verilog_invert_function.patch", tmp_path)
    assert main(["verilog", "--verilog", str(model), "--workdir", str(tmp_path / "v")]) == 1
    out = capsys.readouterr().out
    assert out.startswith("verilog ls_inv: FAIL (") and "could not run" not in out, out
    assert "ls_inv: function differs from cell.toml's '!A':" in out, out


def test_kit_copy_exits_1_as_a_subprocess(ls_inv_gds, tmp_path):
    copy = tmp_path / "ls_inv.gds"
    shutil.copy(ls_inv_gds, copy)
    kit_gds = pdk.stdcell_gds()
    cp = run_case(CASES / "xor_kit_copy.py", copy, "ls_inv", kit_gds, "sg13g2_nand2_1", "R90")
    assert cp.returncode == 0, cp.stdout + cp.stderr
    cp = shwing("xor", copy)
    assert cp.returncode == 1, cp.stdout + cp.stderr
    assert cp.stdout.startswith("xor ls_inv: FAIL ("), cp.stdout
    assert f"equal to kit cell sg13g2_nand2_1 when turned by R270 ({', '.join(xor.LAYERS)} XOR empty)" \
        in cp.stdout, cp.stdout


# --- a gate that cannot run: exit 2 -------------------------------------------------------------------

def test_missing_gds_exits_2(tmp_path, capsys):
    absent = tmp_path / "absent.gds"
    assert main(["xor", str(absent)]) == 2
    out = capsys.readouterr().out
    assert out.startswith("xor absent.gds: FAIL (could not run)"), out
    assert f"layout not found: {absent}" in out, out
    assert main(["lef", "--gds", str(absent)]) == 2
    out = capsys.readouterr().out
    assert out.startswith("lef ls_inv: FAIL (could not run)") and f"no GDS: {absent}" in out, out


def test_missing_model_exits_2(tmp_path, capsys):
    absent = tmp_path / "absent.v"
    assert main(["verilog", "--verilog", str(absent), "--workdir", str(tmp_path / "v")]) == 2
    out = capsys.readouterr().out
    assert out.startswith("verilog ls_inv: FAIL (could not run)") and f"Verilog model missing: {absent}" in out, out


def test_missing_file_exits_2_as_a_subprocess(tmp_path):
    absent = tmp_path / "absent.gds"
    cp = shwing("lef", "--gds", absent)
    assert cp.returncode == 2, cp.stdout + cp.stderr
    assert cp.stdout.startswith("lef ls_inv: FAIL (could not run)") and f"no GDS: {absent}" in cp.stdout, cp.stdout


def test_tool_off_path_exits_2(tmp_path, monkeypatch, capsys):
    """iverilog and vvp taken off PATH: the verilog gate cannot simulate the model, in-process and as a
    subprocess (which inherits the PATH)."""
    without_tool(monkeypatch, tmp_path, "iverilog", "vvp")
    assert main(["verilog", "--workdir", str(tmp_path / "v")]) == 2
    out = capsys.readouterr().out
    assert out.startswith("verilog ls_inv: FAIL (could not run)"), out
    assert "tool not found on PATH: iverilog" in out, out
    cp = shwing("verilog", "--workdir", tmp_path / "v2")
    assert cp.returncode == 2, cp.stdout + cp.stderr
    assert "tool not found on PATH: iverilog" in cp.stdout, cp.stdout


@pytest.mark.parametrize("exc", [tools.ToolError("tool not found on PATH: magic"),
                                 FileNotFoundError("no such report: drc/ls_inv.lyrdb")])
def test_exception_out_of_run_exits_2(monkeypatch, capsys, exc):
    """An exception that escapes a gate's run() (here a stand-in run() put in place of the xor gate's for
    this test) is neither a pass nor a miss: exit 2, one line on standard error naming it, no traceback."""
    def run(args):
        raise exc
    monkeypatch.setattr(xor, "run", run)
    assert main(["xor", "any.gds"]) == 2
    cap = capsys.readouterr()
    assert cap.out == ""
    assert cap.err.splitlines() == [f"shwing xor: could not run: {type(exc).__name__}: {exc}"], cap.err
