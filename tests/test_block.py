"""The routed test block gate (SPEC 2.7, 8.5): the whole gate once (flow, STA at typ and slow, LVS, DRC),
shared by this module through a session fixture; then garbled inputs, each of which must fail it.

The garbled cases that need a routed block check the shared run's flow results again (`flow_dir`), so
the flow runs once in this module; each case runs its checks into its own folder.
"""
from __future__ import annotations

import dataclasses
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import apply_patch
from shwing import CELLS_DIR, ROOT, pdk
from shwing.gates import block

CASES = ROOT / "tests" / "cases"
# SPEC 2, table: corner -> (kit Liberty, Shwing Liberty); SPEC 2.7 asks for both corners.
PAIRS = {"typ": ("sg13g2_stdcell_typ_1p20V_25C.lib", "shwing_typ_1p20V_25C.lib"),
         "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "shwing_slow_1p08V_125C.lib")}
# "SG13G2 Process Specification", Section 2.17: every metal area capacitance max/target of Metal1..Metal5
# is at most 82/68 (CAMET1/2 .. CAMET4/5), and each layer has one at 82/68.
CAP_FACTOR = 82 / 68


@pytest.fixture(scope="session")
def cell_views(ls_inv_gds) -> block.Views:
    """ls_inv's views for the block: its GDS built from source this session, a LEF written from that
    GDS, the committed Liberty files and the schematic."""
    from shwing.views import lef
    d = block.Views.default()
    cell_lef = lef.write(CELLS_DIR / "ls_inv", ls_inv_gds, ls_inv_gds.parent / "ls_inv.lef")
    return block.Views(lef=cell_lef, gds=ls_inv_gds, typ_lib=d.typ_lib, slow_lib=d.slow_lib,
                       schematic=d.schematic)


@pytest.fixture(scope="session")
def block_run(tmp_path_factory, cell_views):
    out = tmp_path_factory.mktemp("block") / "run"
    v = block.check(out=out, views=dataclasses.replace(cell_views))
    print(v.report())
    return v, out


def test_block_gate_passes(block_run):
    v, out = block_run
    assert v.passed, v.report()
    d = v.data
    n = d["ls_inv"]["rtl"]
    assert n == 8
    assert d["ls_inv"] == {"rtl": n, "synth": n, "final_v": n, "odb": n, "lvs_extracted": n}
    assert d["cells"]["ls_inv"] == n and d["gds"]["ls_inv_placed_in_gds"] == n
    assert d["fillers_in_lvs_netlist"] > 0
    assert d["lvs"]["match"] and d["drc"]["passed"]
    for c in ("typ", "slow"):
        s = d["slack"][c]
        assert s["setup"] >= 0 and s["hold"] >= 0
        assert s["setup_through_ls_inv"] >= s["setup"] and s["hold_through_ls_inv"] >= s["hold"]
        for path in (d["timing"][c]["setup_path"], d["timing"][c]["hold_path"]):
            assert any(p.endswith("(ls_inv)") for p in path)
    for step in ("settings", "flow", "counts", "parasitics", "sta", "gds", "lvs", "drc",
                 *(f"flow.{t}" for t in block.MAKE_STEPS)):
        assert d["steps"][step] > 0 or step in ("counts", "gds")
    assert d["not_run"] == []
    # SPEC 2.8: CI ends within 60 minutes; this gate is one of many in it.
    assert sum(v for k, v in d["steps"].items() if not k.startswith("flow.")) < 480


def test_corners_pair_liberty_with_their_rc(block_run):
    """Each STA run read its own corner's kit and Shwing Liberty and its own corner's SPEF; the flow read
    the same pairs; the slow SPEF's net capacitances are the typ ones times the slow factor."""
    v, out = block_run
    assert "timing" in v.data and "spef_cap_ratio" in v.data, v.report()
    kit = pdk.stdcell() / "lib"
    for c, (kit_lib, our_lib) in PAIRS.items():
        t = v.data["timing"][c]
        assert [Path(p).name for p in t["liberty"]] == [kit_lib, our_lib]
        assert Path(t["liberty"][0]) == kit / kit_lib
        assert Path(t["liberty"][1]) == ROOT / "views" / "lib" / our_lib
        assert Path(t["spef"]).name == f"shwing_block_{c}.spef"
        assert [Path(p).name for p in v.data["flow_corner_liberty"][c]] == [kit_lib, our_lib]
    lo, hi = v.data["spef_cap_ratio"]
    assert CAP_FACTOR * 0.9999 <= lo <= hi <= CAP_FACTOR * 1.0001


def test_missing_liberty_fails(tmp_path, cell_views):
    views = dataclasses.replace(cell_views)
    views.slow_lib = tmp_path / "shwing_slow_1p08V_125C.lib"        # not there
    v = block.check(out=tmp_path / "run", views=views)
    assert not v.passed
    assert "slow_lib" in v.report()


def _copy_views(tmp_path: Path, cell_views: block.Views) -> block.Views:
    views = dataclasses.replace(cell_views)
    libs = tmp_path / "lib"
    libs.mkdir()
    for c in ("typ", "slow"):
        shutil.copy(views.lib(c), libs / views.lib(c).name)
    views.typ_lib = libs / views.typ_lib.name
    views.slow_lib = libs / views.slow_lib.name
    return views


def test_truncated_liberty_fails(block_run, tmp_path, cell_views):
    _, out = block_run
    views = _copy_views(tmp_path, cell_views)
    cp = subprocess.run([sys.executable, str(CASES / "block_lib_truncated.py"), str(views.slow_lib)],
                        capture_output=True, text=True)
    assert cp.returncode == 0, cp.stderr
    v = block.check(out=tmp_path / "run", views=views, flow_dir=out / "flow")
    assert not v.passed, v.report()
    # the first step that reads the slow Liberty files fails
    assert v.lines[0].split(":")[0] in ("parasitics", "sta"), v.report()


def test_wrong_schematic_fails_block_lvs(block_run, tmp_path, cell_views):
    _, out = block_run
    shutil.copytree(CELLS_DIR / "ls_inv", tmp_path / "cells" / "ls_inv")
    apply_patch(CASES / "block_schematic_wn.patch", tmp_path)
    views = dataclasses.replace(cell_views)
    views.schematic = tmp_path / "cells" / "ls_inv" / "ls_inv.spice"
    v = block.check(out=tmp_path / "run", views=views, flow_dir=out / "flow")
    assert not v.passed, v.report()
    assert v.lines[0].startswith("lvs:"), v.report()
    assert v.data["not_run"] == ["drc"]
