"""XOR gate (SPEC 8.7): no cell equals a kit cell on Activ, GatPoly and Metal1, in any orientation.

The damaged layouts are made by deliberate-test-bug scripts of tests/cases/, each run on a copy of
ls_inv's GDS built this session (conftest's ls_inv_gds): xor_kit_copy.py (the cell's geometry replaced
by a kit cell's, in one orientation, optionally with one square added on one layer), xor_garbled.py
(bytes scrambled) and truncate_half.py (the file cut to half its length), which make it unreadable, and
xor_strip_layers.py (the three compared layers removed).
"""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from conftest import CASES, run_case
from shwing import pdk
from shwing.cli import main as cli_main
from shwing.gates import xor

KIT_GDS = pdk.stdcell_gds()
LAYERS = ", ".join(xor.LAYERS)          # "Activ, GatPoly, Metal1", as the report names them


def damaged(tmp_path: Path, src: Path, script: str, *args) -> Path:
    """A copy of ls_inv's GDS (src) in tmp_path with the deliberate-test-bug script tests/cases/<script>
    run on it."""
    copy = tmp_path / "ls_inv.gds"
    shutil.copy(src, copy)
    cp = run_case(CASES / script, copy, *args)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    assert copy.read_bytes() != src.read_bytes()
    return copy


def _ld(layer: str) -> str:
    """'8/0' for 'Metal1': the drawing layer's numbers as the kit's layer map gives them."""
    return "/".join(map(str, xor.layer_numbers()[layer]))


def test_layers_are_the_kits_drawing_layers():
    assert xor.layer_numbers() == {n: pdk.layer(f"{n}.drawing") for n in ("Activ", "GatPoly", "Metal1")}


def test_ls_inv_passes(ls_inv_gds):
    v = xor.check(ls_inv_gds)
    print(v.report())
    assert v.passed, v.report()
    assert v.data["equal"] == []
    assert v.data["nearest"].startswith("sg13g2_") and v.data["nearest_xor_um2"] > 0
    assert v.data["kit_cells"] > 50
    assert cli_main(["xor", str(ls_inv_gds)]) == 0


@pytest.mark.parametrize("kit_cell,orient,seen_as", [
    ("sg13g2_a21oi_1", "R180", "R180"),
    ("sg13g2_nand2b_1", "MY", "MY"),
    ("sg13g2_mux2_1", "M45", "M45"),      # a diagonal mirror is its own inverse
    ("sg13g2_or2_1", "R90", "R270"),      # the cell turned back by R270 equals the kit's
])
def test_kit_copy_fails(tmp_path, ls_inv_gds, kit_cell, orient, seen_as):
    """ls_inv's geometry replaced by a kit cell's, turned and moved: the gate fails, and its report names
    the cell, the kit cell it equals, the orientation and the three layers."""
    gds = damaged(tmp_path, ls_inv_gds, "xor_kit_copy.py", "ls_inv", KIT_GDS, kit_cell, orient)
    v = xor.check(gds)
    print(v.report())
    assert not v.passed and v.ran
    assert v.subject == "ls_inv" and v.report().startswith("xor ls_inv: FAIL")
    assert f"equal to kit cell {kit_cell} when turned by {seen_as} ({LAYERS} XOR empty)" in v.lines, v.report()
    assert (kit_cell, seen_as) in v.data["equal"]
    assert v.data["nearest"] == kit_cell and v.data["nearest_xor_um2"] == 0
    assert cli_main(["xor", str(gds)]) == 1


@pytest.mark.parametrize("script", ["xor_garbled.py", "truncate_half.py"], ids=["scramble", "cut"])
def test_garbled_gds_fails(ls_inv_gds, tmp_path, script):
    gds = damaged(tmp_path, ls_inv_gds, script)
    v = xor.check(gds)
    print(v.report())
    assert not v.passed and not v.ran
    assert "ls_inv.gds is not a readable GDS" in v.report(), v.report()


def test_cell_without_the_three_layers_fails(ls_inv_gds, tmp_path):
    gds = damaged(tmp_path, ls_inv_gds, "xor_strip_layers.py", *(_ld(n) for n in xor.LAYERS))
    v = xor.check(gds)
    assert not v.passed, v.report()
    assert "ls_inv has no Activ, GatPoly or Metal1 shape to compare" in v.report(), v.report()


def test_missing_gds_fails(tmp_path):
    v = xor.check(tmp_path / "absent.gds")
    assert not v.passed and not v.ran
    assert f"layout not found: {tmp_path / 'absent.gds'}" in v.report(), v.report()


def test_missing_kit_fails(ls_inv_gds, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    v = xor.check(ls_inv_gds)
    assert not v.passed and not v.ran, v.report()
    assert f"process kit not found: {tmp_path / 'nokit'}" in v.report(), v.report()


# ---------------------------------------------------------------------------------------------------
# One layer of three (issue 3 item 3) and the nearest kit cell, a least value the gate reports (item 4).

SQUARE_UM2 = 0.2 * 0.2      # the square xor_kit_copy.py adds


@pytest.mark.parametrize("layer", xor.LAYERS)
def test_one_layer_of_three_differs(tmp_path, ls_inv_gds, layer):
    """A kit cell with one extra square on one layer is not equal (the gate passes it) and the nearest
    kit cell is that kit cell, at exactly the square's area on that layer and nothing on the others; the
    report names the kit cell and the layer with that area."""
    gds = damaged(tmp_path, ls_inv_gds, "xor_kit_copy.py", "ls_inv", KIT_GDS, "sg13g2_nand2_1", "R0", _ld(layer))
    v = xor.check(gds)
    assert v.passed, v.report()
    assert v.data["nearest"] == "sg13g2_nand2_1" and v.data["nearest_orientation"] == "R0", v.report()
    per = v.data["nearest_xor_per_layer_um2"]
    assert per[layer] == pytest.approx(SQUARE_UM2, rel=1e-9)
    assert all(a == 0 for n, a in per.items() if n != layer), per
    near = next(ln for ln in v.lines if ln.startswith("nearest kit cell sg13g2_nand2_1 (cell turned by R0)"))
    assert f"{layer} {SQUARE_UM2:.4f}" in near, near


@pytest.mark.parametrize("kit_cell", ["sg13g2_inv_1", "sg13g2_buf_1"])
def test_nearest_is_the_least_xor(tmp_path, ls_inv_gds, kit_cell):
    """Two different near-copies, each of another kit cell: the reported nearest cell is the one the copy
    was made from, with the least XOR area, in either case (the greatest would name a far cell)."""
    gds = damaged(tmp_path, ls_inv_gds, "xor_kit_copy.py", "ls_inv", KIT_GDS, kit_cell, "R0", _ld("Metal1"))
    v = xor.check(gds)
    assert v.passed, v.report()
    assert v.data["nearest"] == kit_cell, v.report()
    assert v.data["nearest_xor_um2"] == pytest.approx(SQUARE_UM2, rel=1e-9)
