"""XOR gate (SPEC 8.7): no cell equals a kit cell on Activ, GatPoly and Metal1.

The cell's Activ, GatPoly and Metal1 drawing layers (read by name from the kit's layer map,
shwing.pdk.layer: "Activ.drawing" and so on), flattened and merged, are compared with those
of every cell in the kit's sg13g2_stdcell GDS, in all eight orientations of the cell (R0, R90, R180,
R270, MX, MY and the two diagonal mirrors). Both sides are first moved so that the lower-left corner of
the bounding box of the three layers together lies at the origin. The cell "equals" a kit cell when
the XOR of every one of the three layers is empty; the gate fails if any kit cell is equal.

Speed: per layer, the XOR area is at least the difference of the two merged areas, and an equal pair
also has the same bounding box size and the same polygon counts. So candidates are taken in order of
that lower bound and the XOR is computed only while the bound can still beat the nearest found; the
nearest kit cell (smallest total XOR area) comes out exact without XORing every pair.
"""
from __future__ import annotations

import argparse
import dataclasses
from pathlib import Path

import klayout.db as kdb

from shwing import pdk
from shwing.verdict import Verdict, timed

NAME = "xor"
HELP = "no cell equals a kit standard cell on Activ, GatPoly and Metal1 in any orientation"

LAYERS = ("Activ", "GatPoly", "Metal1")      # compared on each one's drawing layer (SPEC 8.7)


def layer_numbers() -> dict[str, tuple[int, int]]:
    """{'Activ': (GDS layer, datatype), ...} of the three layers' drawing purpose, from the kit's layer map."""
    return {n: pdk.layer(f"{n}.drawing") for n in LAYERS}


ORIENTATIONS = {          # KLayout's fixpoint transformations
    "R0": kdb.Trans.R0, "R90": kdb.Trans.R90, "R180": kdb.Trans.R180, "R270": kdb.Trans.R270,
    "MX": kdb.Trans.M0,     # mirror about the x axis
    "MY": kdb.Trans.M90,    # mirror about the y axis
    "M45": kdb.Trans.M45,   # mirror about the diagonal y = x
    "M135": kdb.Trans.M135, # mirror about the diagonal y = -x
}


class XorError(ValueError):
    pass


@dataclasses.dataclass
class Shape3:
    """The three layers of one cell (or one orientation of it), merged, lower-left at the origin."""
    name: str
    regions: dict[str, kdb.Region]
    dbu: float

    @property
    def bbox(self) -> kdb.Box:
        b = kdb.Box()
        for r in self.regions.values():
            b += r.bbox()
        return b

    def areas(self) -> dict[str, int]:
        return {k: r.area() for k, r in self.regions.items()}

    def counts(self) -> dict[str, int]:
        return {k: r.count() for k, r in self.regions.items()}

    def transformed(self, t: kdb.Trans, name: str) -> "Shape3":
        return Shape3(name, {k: r.transformed(t) for k, r in self.regions.items()}, self.dbu).normalised()

    def normalised(self) -> "Shape3":
        b = self.bbox
        if b.empty():
            return self
        shift = kdb.Trans(-b.left, -b.bottom)
        return Shape3(self.name, {k: r.transformed(shift) for k, r in self.regions.items()}, self.dbu)


def _read(path: Path) -> kdb.Layout:
    if not Path(path).is_file():
        raise XorError(f"layout not found: {path}")
    ly = kdb.Layout()
    try:
        ly.read(str(path))          # a damaged file raises here
    except RuntimeError as exc:
        raise XorError(f"{Path(path).name} is not a readable GDS: {str(exc).splitlines()[0]}") from exc
    return ly


def cell_shapes(ly: kdb.Layout, cell: kdb.Cell, to_dbu: float) -> Shape3:
    """The cell's three layers, flattened and merged, in database units of size to_dbu."""
    mag = ly.dbu / to_dbu
    scale = kdb.ICplxTrans(mag) if abs(mag - 1) > 1e-12 else None
    regions = {}
    for name, (layer, dt) in layer_numbers().items():
        li = ly.find_layer(layer, dt)
        r = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
        if scale is not None:
            r = r.transformed(scale)
        regions[name] = r.merged()
    return Shape3(cell.name, regions, to_dbu).normalised()


def kit_cells(dbu: float | None = None) -> tuple[list[Shape3], float]:
    """Every cell of the kit's sg13g2_stdcell GDS, as Shape3 in the kit's database unit."""
    gds = pdk.stdcell_gds()
    ly = _read(gds)
    dbu = dbu or ly.dbu
    cells = [cell_shapes(ly, c, dbu) for c in ly.each_cell()]
    if not cells:
        raise XorError(f"no cell in {gds}")
    return cells, dbu


def _xor_area(a: Shape3, b: Shape3) -> dict[str, int]:
    return {k: (a.regions[k] ^ b.regions[k]).area() for k in LAYERS}


def compare(cell: Shape3, kit: list[Shape3]) -> dict:
    """Equal kit cells and the nearest one. Areas in database units squared."""
    orients = {o: cell.transformed(t, o) for o, t in ORIENTATIONS.items()}
    cell_area = cell.areas()
    cands = []
    for k in kit:
        ka = k.areas()
        bound = sum(abs(cell_area[n] - ka[n]) for n in LAYERS)   # areas do not change with orientation
        cands.append((bound, k))
    cands.sort(key=lambda bk: (bk[0], bk[1].name))
    equal: list[tuple[str, str]] = []
    best = None          # (total, kit name, orientation, per layer)
    xors = 0
    for bound, k in cands:
        if best is not None and bound > best[0]:
            break            # no later candidate can be nearer; none can be equal (bound > 0)
        kb = k.bbox
        kc = k.counts()
        for o, oc in orients.items():
            if bound == 0 and oc.bbox.width() == kb.width() and oc.bbox.height() == kb.height() \
                    and oc.counts() == kc:
                per = _xor_area(oc, k)
                xors += 1
                if sum(per.values()) == 0:
                    equal.append((k.name, o))
            elif best is not None and bound >= best[0]:
                continue
            else:
                per = _xor_area(oc, k)
                xors += 1
            total = sum(per.values())
            if best is None or total < best[0]:
                best = (total, k.name, o, per)
    return {"equal": equal, "nearest": best, "xors": xors, "candidates": len(cands)}


def check(gds: Path | str, top: str | None = None) -> Verdict:
    gds = Path(gds)
    with timed(NAME, gds.name) as box:
        ly = _read(gds)
        if top:
            cell = ly.cell(top)
            if cell is None:
                raise XorError(f"{gds.name} holds no cell {top}")
        else:
            tops = ly.top_cells()
            if len(tops) != 1:
                raise XorError(f"{gds.name} has {len(tops)} top cells; name one with --top")
            cell = tops[0]
        kit, dbu = kit_cells()
        mine = cell_shapes(ly, cell, dbu)
        empty = [n for n, r in mine.regions.items() if r.is_empty()]
        if len(empty) == len(LAYERS):
            raise XorError(f"{cell.name} has no Activ, GatPoly or Metal1 shape to compare")
        res = compare(mine, kit)
        total, kname, orient, per = res["nearest"]
        um2 = dbu * dbu
        lines = []
        for kn, o in res["equal"]:
            lines.append(f"equal to kit cell {kn} when turned by {o} (Activ, GatPoly, Metal1 XOR empty)")
        lines.append(f"nearest kit cell {kname} (cell turned by {orient}): XOR area {total * um2:.4f} µm² "
                     f"(" + ", ".join(f"{n} {a * um2:.4f}" for n, a in per.items()) + ")")
        lines.append(f"{len(kit)} kit cells × 8 orientations; {res['xors']} XORs computed")
        if empty:
            lines.append(f"no shape on {', '.join(empty)}")
        box.verdict = Verdict(NAME, cell.name, not res["equal"], lines, data={
            "equal": res["equal"], "nearest": kname, "nearest_orientation": orient,
            "nearest_xor_um2": total * um2, "nearest_xor_per_layer_um2": {n: a * um2 for n, a in per.items()},
            "kit_cells": len(kit), "xors": res["xors"]})
    return box.verdict


def add_arguments(p: argparse.ArgumentParser) -> None:
    p.add_argument("gds", help="layout file (GDS)")
    p.add_argument("--top", help="cell to compare (default: the file's only top cell)")


def run(args) -> Verdict:
    return check(args.gds, args.top)
