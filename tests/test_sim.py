"""The sim gate (SPEC 8.4): ngspice at typ and slow against the Verilog model run in Icarus.

The netlist is ls_inv's Magic extraction with parasitics, made this session (fixture ls_inv_pex); the
gate's own default is build/ls_inv/ls_inv.pex.spice. The damaged netlist comes from
tests/cases/sim_nmos_gate_on_vdd.patch, applied to a copy of the schematic.
"""
from __future__ import annotations

import argparse
import shutil
from pathlib import Path

from conftest import apply_patch, without_tool
from shwing import BUILD_DIR, CELLS_DIR, spice
from shwing.gates import sim

CASES = Path(__file__).parent / "cases"




def test_sim_passes_on_the_netlist(tmp_path, ls_inv_pex):
    v = sim.check(ls_inv_pex, "ls_inv", None, tmp_path)
    assert v.passed, v.report()
    for corner in spice.CORNERS:
        d = v.data["corners"][corner]
        assert [c["case"] for c in d["cases"]] == ["A=0", "A=1", "A 0->1", "A 1->0"]
        assert all(c["passed"] for c in d["cases"])
        edges = sorted(k.split("(")[-1] for k in d["delay_ps"])
        assert edges == ["fall)", "rise)"]
        assert all(5 < ps < 1000 for ps in d["delay_ps"].values())


def test_empty_netlist_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    v = sim.check(empty, "ls_inv", None, tmp_path / "run")
    assert not v.passed
    assert "no .subckt ls_inv" in v.report()


def test_broken_netlist_fails(tmp_path):
    dst = tmp_path / "cells" / "ls_inv"
    dst.mkdir(parents=True)
    shutil.copy(CELLS_DIR / "ls_inv" / "ls_inv.spice", dst / "ls_inv.spice")
    apply_patch(CASES / "sim_nmos_gate_on_vdd.patch", tmp_path)
    v = sim.check(dst / "ls_inv.spice", "ls_inv", None, tmp_path / "run")
    assert not v.passed, v.report()
    assert "MISS" in v.report()


def test_missing_ngspice_fails(tmp_path, monkeypatch, ls_inv_pex):
    without_tool(monkeypatch, tmp_path, "ngspice")
    v = sim.check(ls_inv_pex, "ls_inv", None, tmp_path / "run")
    assert not v.passed
    assert "ngspice" in v.report()


def test_missing_netlist_fails(tmp_path):
    v = sim.check(tmp_path / "absent.pex.spice", "ls_inv", None, tmp_path / "run")
    assert not v.passed
    assert "netlist not found" in v.report()


def test_default_netlist_is_the_extracted_one():
    ap = argparse.ArgumentParser()
    sim.add_arguments(ap)
    assert ap.parse_args([]).netlist is None
    assert sim.default_netlist("ls_inv") == BUILD_DIR / "ls_inv" / "ls_inv.pex.spice"
