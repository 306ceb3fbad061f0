"""XOR gate (SPEC 8.7): no cell equals a kit cell on Activ, GatPoly and Metal1, in any orientation."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import pytest

from shwing import CELLS_DIR, pdk
from shwing.cli import main as cli_main
from shwing.gates import xor
from shwing.layout import build_gds

KIT_GDS = pdk.stdcell() / "gds" / "sg13g2_stdcell.gds"


@pytest.fixture(scope="module")
def cell_gds(tmp_path_factory) -> Path:
    """ls_inv rebuilt from source."""
    return build_gds(CELLS_DIR / "ls_inv", tmp_path_factory.mktemp("ls_inv"))


def _kit_copy(tmp_path: Path, kit_cell: str, orient: str) -> Path:
    """The kit cell's geometry, flattened into a cell named `notkit`, placed in orientation `orient`
    and moved off the origin; written into tmp_path (never into the repository)."""
    src = kdb.Layout()
    src.read(str(KIT_GDS))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    cell = ly.create_cell("notkit")
    t = kdb.Trans(xor.ORIENTATIONS[orient], 12345, -6780)
    kit = src.cell(kit_cell)
    for li in src.layer_indexes():
        region = kdb.Region(kit.begin_shapes_rec(li))
        if not region.is_empty():
            cell.shapes(ly.layer(src.get_info(li))).insert(region.transformed(t))
    out = tmp_path / "notkit.gds"
    ly.write(str(out))
    return out


def test_ls_inv_passes(cell_gds):
    v = xor.check(cell_gds)
    print(v.report())
    assert v.passed, v.report()
    assert v.data["equal"] == []
    assert v.data["nearest"].startswith("sg13g2_") and v.data["nearest_xor_um2"] > 0
    assert v.data["kit_cells"] > 50
    assert cli_main(["xor", str(cell_gds)]) == 0


@pytest.mark.parametrize("kit_cell,orient,seen_as", [
    ("sg13g2_a21oi_1", "R180", "R180"),
    ("sg13g2_nand2b_1", "MY", "MY"),
    ("sg13g2_mux2_1", "M45", "M45"),      # a diagonal mirror is its own inverse
    ("sg13g2_or2_1", "R90", "R270"),      # the cell turned back by R270 equals the kit's
])
def test_kit_copy_fails(tmp_path, kit_cell, orient, seen_as):
    gds = _kit_copy(tmp_path, kit_cell, orient)
    v = xor.check(gds)
    print(v.report())
    assert not v.passed
    assert (kit_cell, seen_as) in v.data["equal"]
    assert v.data["nearest"] == kit_cell and v.data["nearest_xor_um2"] == 0
    assert cli_main(["xor", str(gds)]) == 1


def test_garbled_gds_fails(cell_gds, tmp_path):
    data = cell_gds.read_bytes()
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(data[:40] + bytes((b * 7 + 13) % 256 for b in data[40:400]) + data[400:])
    v = xor.check(bad)
    print(v.report())
    assert not v.passed
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[: len(data) // 2])
    assert not xor.check(cut).passed


def test_cell_without_the_three_layers_fails(tmp_path):
    ly = kdb.Layout()
    ly.dbu = 0.001
    ly.create_cell("bare").shapes(ly.layer(10, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    gds = tmp_path / "bare.gds"
    ly.write(str(gds))
    v = xor.check(gds)
    assert not v.passed, v.report()


def test_missing_kit_fails(cell_gds, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    v = xor.check(cell_gds)
    assert not v.passed, v.report()
