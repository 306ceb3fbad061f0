"""The Verilog view (SPEC 2.4) and its use by the sim gate (SPEC 8.4).

The damaged models come from tests/cases/verilog_invert_function.patch and verilog_comment_edit.patch,
applied to a copy; delays are set in a copy by tests/cases/verilog_set_delay.py and a Liberty delay
halved by tests/cases/liberty_half_delay.py, each run by conftest's run_case (which checks its header).
Each must-fail test asserts that the report names the damaged case, delay, line or file. The netlists are
ls_inv's Magic extractions with parasitics at each corner's RC, made this session (fixture ls_inv_nets).
"""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from conftest import CASES, apply_patch, run_case, without_tool
from shwing import ROOT
from shwing.gates import sim
from shwing.gates import verilog as gate
from shwing.views import libparse
from shwing.views import liberty as libview
from shwing.views import verilog as vview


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


CASES_AND_INVERTED = [("A=0", "1->1", "0->0"), ("A=1", "0->0", "1->1"), ("A 0->1", "1->0", "0->1"),
                      ("A 1->0", "0->1", "1->0")]      # (case, ngspice levels, the inverted model's)


def test_inverted_model_fails_the_sim_gate(tmp_path, ls_inv_nets):
    """The model without its inversion: every case at every corner is a miss, and each is named with the
    netlist's levels against the model's."""
    model = model_copy(tmp_path, "verilog_invert_function.patch")
    v = sim.check(ls_inv_nets, "ls_inv", model, tmp_path / "run")
    assert not v.passed and v.ran, v.report()
    for corner in ("typ", "slow"):
        for case, spice_lv, model_lv in CASES_AND_INVERTED:
            assert any(ln.startswith(f"{corner} {case}: ngspice {spice_lv} (") and
                       ln.endswith(f"Verilog {model_lv}  MISS") for ln in v.lines), (corner, case, v.report())
        assert f"{corner}: 0/4 cases match the Verilog model" in v.report(), v.report()


def test_inverted_model_fails_the_verilog_gate(tmp_path):
    """The verilog gate names the function that differs and every vector at which it differs."""
    model = model_copy(tmp_path, "verilog_invert_function.patch")
    v = gate.check("ls_inv", model, None, tmp_path / "run")
    assert not v.passed and v.ran
    assert "ls_inv: function differs from cell.toml's '!A':" in v.lines, v.report()
    for line in ("  A=0: model 0->0, cell.toml 1->1", "  A=1: model 1->1, cell.toml 0->0",
                 "  A=0 toggling A: model 0->1, cell.toml 1->0", "  A=1 toggling A: model 1->0, cell.toml 0->1"):
        assert line in v.lines, v.report()
    assert "+  assign Y = ~A;" in v.report() and "-  assign Y = A;" in v.report(), v.report()


def test_delay_off_the_liberty_fails_the_verilog_gate(tmp_path):
    """The committed model against a Liberty copy whose nominal cell_rise entry is halved: the delay term
    names the rise delay of A => Y, and the fall delay is not named."""
    lib_dir = tmp_path / "lib"
    shutil.copytree(libview.LIB_DIR, lib_dir)
    cp = run_case(CASES / "liberty_half_delay.py", libview.path_for("typ", lib_dir))
    assert cp.returncode == 0, cp.stdout + cp.stderr
    v = gate.check("ls_inv", None, lib_dir, tmp_path / "run")
    assert not v.passed
    assert v.data["cells"]["ls_inv"]["A->Y"]["off"] == ["rise"], v.report()
    line = next(ln for ln in v.lines if ln.startswith("ls_inv A=>Y: Verilog ("))
    assert line.endswith("MISS rise"), v.report()


def test_missing_model_fails(tmp_path, ls_inv_nets):
    absent = tmp_path / "absent.v"
    v = sim.check(ls_inv_nets, "ls_inv", absent, tmp_path / "run")
    assert not v.passed and not v.ran
    assert f"Verilog model not found: {absent}" in v.lines, v.report()
    v = gate.check("ls_inv", absent, None, tmp_path / "run")
    assert not v.passed and not v.ran
    assert f"Verilog model missing: {absent}" in v.lines, v.report()


def test_missing_liberty_fails_the_verilog_gate(tmp_path):
    lib_dir = tmp_path / "lib"
    lib_dir.mkdir()
    v = gate.check("ls_inv", None, lib_dir, tmp_path / "run")
    assert not v.passed and not v.ran
    assert f"Liberty file missing: {libview.path_for('typ', lib_dir)}" in v.lines, v.report()


def test_missing_iverilog_fails(tmp_path, monkeypatch, ls_inv_nets):
    without_tool(monkeypatch, tmp_path, "iverilog", "vvp")
    v = sim.check(ls_inv_nets, "ls_inv", None, tmp_path / "run")
    assert not v.passed and not v.ran
    assert "tool not found on PATH: iverilog" in v.report(), v.report()
    v = gate.check("ls_inv", None, None, tmp_path / "run2")
    assert not v.passed and not v.ran
    assert "tool not found on PATH: iverilog" in v.report(), v.report()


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
    model = model_copy(tmp_path)
    cp = run_case(CASES / "verilog_set_delay.py", model, f"{rise:.5f}", f"{fall:.5f}")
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
    assert "committed file differs from the regenerated one:" in v.lines, v.report()
    line = next(ln for ln in v.lines if ln.startswith("ls_inv A=>Y: Verilog ("))
    assert line.endswith("ok" if passes else f"MISS {edge}"), v.report()


def test_equality_term_alone(tmp_path):
    """A copy that differs from the regeneration only in a comment (tests/cases/verilog_comment_edit.patch):
    delays and function pass, the equality term fails and says so."""
    model = model_copy(tmp_path, "verilog_comment_edit.patch")
    v = gate.check("ls_inv", model, None, tmp_path / "run")
    assert not v.passed
    assert "committed file differs from the regenerated one" in v.report()
    assert "-// Shwing cell library (edited): Verilog models" in v.report(), v.report()
    assert "+// Shwing cell library: Verilog models" in v.report(), v.report()
    assert v.data["cells"]["ls_inv"]["A->Y"]["off"] == []
    assert "function equals" in v.report()
