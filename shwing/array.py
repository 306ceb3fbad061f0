"""Abutment arrays of one cell for the DRC gate (SPEC 3.3, 8.2).

build_array places nx × ny copies of a cell edge to edge, as a placer may put them: columns run
R0, R0, MY, R0, R0, MY, ... (MY mirrors about the y axis), so a right edge meets a left edge
(R0 | R0, the placer's usual case), a right edge meets a right edge (R0 | MY) and a left edge a left
edge (MY | R0); rows alternate R0 and
MX (mirror about the x axis), so row 1 is flipped and its VDD rail lies on row 0's VDD rail, row 2's
VSS rail on row 1's VSS rail, and so on. The pitch is the cell's placement boundary (the kit's
prBoundary.boundary layer, read from its layer map by shwing.pdk.layer) when it has one, else its
bounding box.

With 4 × 3 (the default) every kind of abutment occurs: right-to-left, right-to-right and left-to-left
edges, a shared VDD rail and a shared VSS rail, and the corners where four copies meet.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from shwing import pdk


def cell_frame(layout: kdb.Layout, cell: kdb.Cell) -> tuple[kdb.Box, str]:
    """The box copies abut on (in database units) and where it came from."""
    lay, dt = pdk.layer("prBoundary.boundary")
    li = layout.find_layer(lay, dt)
    if li is not None:
        box = cell.bbox_per_layer(li)
        if not box.empty():
            return box, f"prBoundary {lay}/{dt}"
    box = cell.bbox()
    if box.empty():
        raise ValueError(f"cell {cell.name} is empty")
    return box, "bounding box"


def _read(gds: Path, top: str | None) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.read(str(gds))
    if top:
        cell = ly.cell(top)
        if cell is None:
            raise ValueError(f"{gds}: no cell named {top}")
    else:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{gds}: {len(tops)} top cells; name one")
        cell = tops[0]
    return ly, cell


def build_array(cell_gds: Path | str, top: str | None, out_gds: Path | str,
                nx: int = 4, ny: int = 3) -> dict:
    """Write out_gds holding a top cell `<top>_array` with nx × ny mirrored, abutted copies of `top`.

    Returns {'top': array top name, 'pitch': (w, h) in µm, 'frame': source of the pitch}.
    """
    if nx < 2 or ny < 2:
        raise ValueError("an abutment array is at least 2 × 2")
    ly, cell = _read(Path(cell_gds), top)
    frame, source = cell_frame(ly, cell)
    w, h = frame.width(), frame.height()
    x0, y0 = frame.left, frame.bottom
    name = f"{cell.name}_array"
    if ly.cell(name) is not None:
        raise ValueError(f"{cell_gds} already holds a cell named {name}")
    arr = ly.create_cell(name)
    for j in range(ny):
        for i in range(nx):
            # Frame [x0, x0+w] × [y0, y0+h]; MY maps x to -x, MX maps y to -y, and the shift puts the
            # mirrored frame back onto its slot [x0 + i w, x0 + (i+1) w] (likewise in y).
            mirror_x = i % 3 == 2
            mirror_y = j % 2 == 1
            if mirror_x and mirror_y:
                rot = kdb.Trans.R180
            elif mirror_x:
                rot = kdb.Trans.M90      # MY: mirror about the y axis
            elif mirror_y:
                rot = kdb.Trans.M0       # MX: mirror about the x axis
            else:
                rot = kdb.Trans.R0
            dx = i * w + (2 * x0 + w if mirror_x else 0)
            dy = j * h + (2 * y0 + h if mirror_y else 0)
            t = kdb.Trans(rot, dx, dy)
            placed = frame.transformed(t)
            want = kdb.Box(x0 + i * w, y0 + j * h, x0 + (i + 1) * w, y0 + (j + 1) * h)
            if placed != want:      # a wrong transformation would be a silent overlap or gap
                raise AssertionError(f"copy ({i},{j}) lands on {placed}, not {want}")
            arr.insert(kdb.CellInstArray(cell.cell_index(), t))
    out = kdb.Layout()
    out.dbu = ly.dbu
    # Copy only the array's tree (other top cells of the input stay out).
    new_top = out.create_cell(name)
    new_top.copy_tree(arr)
    Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
    out.write(str(out_gds))
    return {"top": name, "pitch": (round(w * ly.dbu, 6), round(h * ly.dbu, 6)), "frame": source,
            "nx": nx, "ny": ny}
