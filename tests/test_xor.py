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


# ---------------------------------------------------------------------------------------------------
# One layer of three (issue 3 item 3) and the nearest kit cell, a least value the gate reports (item 4).

def _kit_copy_plus_square(tmp_path: Path, kit_cell: str, layer: str, side_nm: int = 200) -> tuple[Path, float]:
    """A kit cell's geometry (as _kit_copy, R0) plus one square on one of the three layers, placed inside
    the bounding box of the three layers (so the alignment at the lower-left corner is kept), clear of
    that layer's shapes by 10 nm (so the XOR on that layer is the square itself); returns the file and the square's area in µm²."""
    gds = _kit_copy(tmp_path, kit_cell, "R0")
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell("notkit")
    box = kdb.Box()
    for ld in xor.LAYERS.values():
        box += cell.bbox_per_layer(ly.layer(*ld))
    li = ly.layer(*xor.LAYERS[layer])
    here = kdb.Region(cell.begin_shapes_rec(li))
    step = 50
    for x in range(box.left, box.right - side_nm, step):
        for y in range(box.bottom, box.top - side_nm, step):
            sq = kdb.Box(x, y, x + side_nm, y + side_nm)
            if here.interacting(kdb.Region(sq.enlarged(10, 10))).is_empty():
                cell.shapes(li).insert(sq)
                out = tmp_path / f"{kit_cell}_{layer}.gds"
                ly.write(str(out))
                return out, side_nm * side_nm * ly.dbu * ly.dbu
    raise AssertionError(f"no free spot for a {layer} square in {kit_cell}")


@pytest.mark.parametrize("layer", list(xor.LAYERS))
def test_one_layer_of_three_differs(tmp_path, layer):
    """A kit cell with one extra square on one layer is not equal (the gate passes it) and the nearest
    kit cell is that kit cell, at exactly the square's area on that layer and nothing on the others."""
    gds, area = _kit_copy_plus_square(tmp_path, "sg13g2_nand2_1", layer)
    v = xor.check(gds)
    assert v.passed, v.report()
    assert v.data["nearest"] == "sg13g2_nand2_1" and v.data["nearest_orientation"] == "R0", v.report()
    per = v.data["nearest_xor_per_layer_um2"]
    assert per[layer] == pytest.approx(area, rel=1e-9)
    assert all(a == 0 for n, a in per.items() if n != layer), per


@pytest.mark.parametrize("kit_cell", ["sg13g2_inv_1", "sg13g2_buf_1"])
def test_nearest_is_the_least_xor(tmp_path, kit_cell):
    """Two different near-copies, each of another kit cell: the reported nearest cell is the one the copy
    was made from, with the least XOR area, in either case (the greatest would name a far cell)."""
    gds, area = _kit_copy_plus_square(tmp_path, kit_cell, "Metal1")
    v = xor.check(gds)
    assert v.passed, v.report()
    assert v.data["nearest"] == kit_cell, v.report()
    assert v.data["nearest_xor_um2"] == pytest.approx(area, rel=1e-9)
