"""Test case: drawing helper for the cut-size cases (not a test bug itself): small layouts of cuts, written with
klayout.db. Sizes are given in database units (1 nm); the rule values and layer numbers come from the
kit (shwing.pdk.rule, shwing.pdk.layer). STEP is one step of the 5 nm drawing grid ("SG13G2 Layout
Rules", section 3.1).
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as kdb  # noqa: E402

from shwing import pdk  # noqa: E402
from shwing.gates import cutsize  # noqa: E402

DBU = 0.001
STEP = 5                      # nm
TOP = "cuts"
# The metal below and above each via layer, for drawing a via in its place (the cut is what is checked).
METALS = {"Cont": ("Activ", "Metal1"), "Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
          "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"),
          "Vmim": ("MIM", "TopMetal1"), "TopVia2": ("TopMetal1", "TopMetal2")}


def nm(um: float) -> int:
    return int(round(um / DBU))


def size_nm(cut: str) -> int:
    """The exact size of a cut layer's cuts in nm, from the kit's rule table."""
    key = {name: k for name, k, _ in cutsize.CUT_LAYERS}[cut]
    return nm(pdk.rule(key))


class Sheet:
    """One top cell; add cuts (with the layers around them) and write a GDS."""

    def __init__(self, top: str = TOP):
        self.ly = kdb.Layout()
        self.ly.dbu = DBU
        self.top = self.ly.create_cell(top)

    def layer(self, name: str) -> int:
        lay, dt = pdk.layer(f"{name}.drawing")
        return self.ly.layer(lay, dt)

    def box(self, name: str, x0: int, y0: int, x1: int, y1: int, cell=None) -> None:
        (cell or self.top).shapes(self.layer(name)).insert(kdb.Box(x0, y0, x1, y1))

    def cut(self, name: str, x: int, y: int, w: int, h: int, around: bool = True, cell=None) -> None:
        """A w x h cut with its lower left corner at (x, y); with around, the layers below and above it
        enclose it by 100 nm (a Cont without around lies off Activ and GatPoly)."""
        self.box(name, x, y, x + w, y + h, cell)
        if around:
            for m in METALS[name]:
                self.box(m, x - 100, y - 100, x + w + 100, y + h + 100, cell)

    def polygon(self, name: str, points: list[tuple[int, int]]) -> None:
        self.top.shapes(self.layer(name)).insert(kdb.Polygon([kdb.Point(*p) for p in points]))

    def write(self, path: Path | str) -> Path:
        self.ly.write(str(path))
        return Path(path)


def lone(cut: str, w: int, h: int, path: Path | str, around: bool = True) -> Path:
    """One cut of w x h nm at (1000, 1000) nm, alone in its cell."""
    s = Sheet()
    s.cut(cut, 1000, 1000, w, h, around)
    return s.write(path)


def array(cut: str, nx: int, ny: int, pitch: int) -> Sheet:
    """nx x ny exact cuts of `cut` at the given pitch (nm), drawn in a subcell "cut_array" that the top
    cell places twice, side by side (so a check must read through instances). Cut (i, j) of the first
    placement has its lower left corner at (1000 + i * pitch, 1000 + j * pitch) nm."""
    s = Sheet()
    a = size_nm(cut)
    sub = s.ly.create_cell("cut_array")
    for i in range(nx):
        for j in range(ny):
            s.cut(cut, 1000 + i * pitch, 1000 + j * pitch, a, a, around=False, cell=sub)
    s.top.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(0, 0)))
    s.top.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(nx * pitch + 2000, 0)))
    return s
