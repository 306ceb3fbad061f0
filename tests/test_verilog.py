"""The Verilog view (SPEC 2.4) and its use by the sim gate (SPEC 8.4).

The damaged model comes from tests/cases/verilog_invert_function.patch, applied to a copy. The netlist
is ls_inv's Magic extraction with parasitics, made this session (fixture ls_inv_pex).
"""
from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import apply_patch, without_tool
from shwing import ROOT
from shwing.gates import sim
from shwing.gates import verilog as gate
from shwing.views import libparse
from shwing.views import liberty as libview
from shwing.views import verilog as vview

CASES = Path(__file__).parent / "cases"


def model_copy(tmp_path: Path, patch: str | None = None) -> Path:
    dst = tmp_path / "views" / "verilog" / "shwing.v"
    dst.parent.mkdir(parents=True)
    shutil.copy(vview.VERILOG_PATH, dst)
    if patch:
        apply_patch(CASES / patch, tmp_path)
    return dst




def test_committed_verilog_passes(tmp_path):
    v = gate.check("ls_inv", None, None, tmp_path)
    assert v.passed, v.report()


def test_specify_delays_are_the_liberty_figures():
    lib = libparse.parse_file(libview.path_for("typ"))
    tabs = libparse.timing_tables(lib, "ls_inv", "Y", "A")
    spec = vview.read_specify(vview.VERILOG_PATH.read_text())["ls_inv"][("A", "Y")]
    slew, load = vview.nominal()
    i = tabs["cell_rise"].index_1.index(slew)
    j = tabs["cell_rise"].index_2.index(load)
    assert abs(spec[0] - tabs["cell_rise"].values[i, j]) <= 0.0005
    assert abs(spec[1] - tabs["cell_fall"].values[i, j]) <= 0.0005


def test_function_parser():
    for expr, table in [("!A", {(0,): 1, (1,): 0}), ("A'", {(0,): 1, (1,): 0}),
                        ("!(A&B)", {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
                        ("A^B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
                        ("A+B*!B", {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 1})]:
        tree = vview.parse_function(expr)
        for vec, out in table.items():
            assert vview.evaluate(tree, dict(zip("AB", vec))) == out, expr


def test_inverted_model_fails_the_sim_gate(tmp_path, ls_inv_pex):
    model = model_copy(tmp_path, "verilog_invert_function.patch")
    v = sim.check(ls_inv_pex, "ls_inv", model, tmp_path / "run")
    assert not v.passed, v.report()
    assert "MISS" in v.report()


def test_inverted_model_fails_the_verilog_gate(tmp_path):
    model = model_copy(tmp_path, "verilog_invert_function.patch")
    v = gate.check("ls_inv", model, None, tmp_path / "run")
    assert not v.passed
    assert "function differs" in v.report()


def test_delay_off_the_liberty_fails_the_verilog_gate(tmp_path):
    # the committed model against a Liberty copy whose nominal cell_rise entry is halved
    lib_dir = tmp_path / "lib"
    shutil.copytree(libview.LIB_DIR, lib_dir)
    cp = subprocess.run([sys.executable, str(CASES / "liberty_half_delay.py"),
                         str(libview.path_for("typ", lib_dir))], capture_output=True, text=True)
    assert cp.returncode == 0, cp.stderr
    v = gate.check("ls_inv", None, lib_dir, tmp_path / "run")
    assert not v.passed
    assert "MISS" in v.report()


def test_missing_model_fails(tmp_path, ls_inv_pex):
    v = sim.check(ls_inv_pex, "ls_inv", tmp_path / "absent.v", tmp_path / "run")
    assert not v.passed
    v = gate.check("ls_inv", tmp_path / "absent.v", None, tmp_path / "run")
    assert not v.passed


def test_missing_iverilog_fails(tmp_path, monkeypatch, ls_inv_pex):
    without_tool(monkeypatch, tmp_path, "iverilog", "vvp")
    v = sim.check(ls_inv_pex, "ls_inv", None, tmp_path / "run")
    assert not v.passed
    assert "iverilog" in v.report()
    v = gate.check("ls_inv", None, None, tmp_path / "run2")
    assert not v.passed
    assert "iverilog" in v.report()


def test_model_file_is_in_the_views_folder():
    assert vview.VERILOG_PATH == ROOT / "views" / "verilog" / "shwing.v"


# ---------------------------------------------------------------------------------------------------
# The specify delays' limit on each side, one delay of two off, and each term of the verdict alone
# (issue 3 items 2 and 3). The delays are set in a copy by tests/cases/verilog_set_delay.py.

def _nominal_liberty() -> tuple[float, float]:
    lib = libparse.parse_file(libview.path_for("typ"))
    tabs = libparse.timing_tables(lib, "ls_inv", "Y", "A")
    return (libparse.interpolate(tabs["cell_rise"], *vview.nominal()),
            libparse.interpolate(tabs["cell_fall"], *vview.nominal()))


def _with_delays(tmp_path: Path, rise: float, fall: float) -> Path:
    script = CASES / "verilog_set_delay.py"
    assert "Deliberate test bug" in script.read_text().splitlines()[0]
    model = model_copy(tmp_path)
    cp = subprocess.run([sys.executable, str(script), str(model), f"{rise:.5f}", f"{fall:.5f}"],
                        capture_output=True, text=True)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    return model


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("delta,passes", [(0.00051, False), (-0.00051, False), (0.00049, True), (-0.00049, True)])
def test_specify_delay_limit_each_side(tmp_path, edge, delta, passes):
    """One specify delay 0.51 ps above or below the Liberty figure fails the delay term; 0.49 ps passes
    it; the other delay stays right and is not named."""
    tr, tf = _nominal_liberty()
    rise, fall = (tr + delta, tf) if edge == "rise" else (tr, tf + delta)
    v = gate.check("ls_inv", _with_delays(tmp_path, rise, fall), None, tmp_path / "run")
    d = v.data["cells"]["ls_inv"]["A->Y"]
    assert d["off"] == ([] if passes else [edge]), v.report()
    assert not v.passed            # the text differs from the regenerated one in every case
    if not passes:
        assert f"MISS {edge}" in v.report()


def test_equality_term_alone(tmp_path):
    """A copy that differs from the regeneration only in a comment: delays and function pass, the
    equality term fails and says so."""
    model = model_copy(tmp_path)
    model.write_text(model.read_text().replace("// Shwing cell library", "// Shwing cell library (edited)", 1))
    v = gate.check("ls_inv", model, None, tmp_path / "run")
    assert not v.passed
    assert "committed file differs from the regenerated one" in v.report()
    assert v.data["cells"]["ls_inv"]["A->Y"]["off"] == []
    assert "function equals" in v.report()
