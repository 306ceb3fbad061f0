"""Deliberate test bug: resizes the NMOS source contact cut of a built ls_inv GDS (a copy) off Cnt.a.
MODE short_x: its left edge one 5 nm grid step to the right (Cnt.a - 0.005 µm wide, Cnt.a tall);
MODE short_y: its top edge one step down (Cnt.a wide, Cnt.a - 0.005 µm tall);
MODE long: its left and bottom edges one step out (Cnt.a + 0.005 µm square), and the NMOS Activ's left
edge one step further left so that the Activ still encloses the cut by Cnt.c.
The source strap on Metal1 still encloses the cut by at least M1.c1 on every side in each mode. The cut
is written into the GDS directly: the cell's generator paints contacts in Magic, whose GDS writer puts
cuts of exactly Cnt.a into a contact area (in a run outside the tests, not recorded, a drawn area
0.155 µm wide came out with no cut at all).
Usage: python3 drc_cnt_resize.py IN.gds OUT.gds MODE
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as kdb  # noqa: E402

from shwing import pdk  # noqa: E402

STEP = 5          # nm, one step of the drawing grid


def main(src: str, out: str, mode: str) -> str:
    if mode not in ("short_x", "short_y", "long"):
        raise SystemExit(f"unknown mode {mode!r}")
    ly = kdb.Layout()
    ly.read(src)
    top = ly.cell("ls_inv")
    frame = top.bbox_per_layer(ly.find_layer(*pdk.layer("prBoundary.boundary")))
    act_li = ly.find_layer(*pdk.layer("Activ.drawing"))
    cnt_li = ly.find_layer(*pdk.layer("Cont.drawing"))
    # Device Activ: the Activ shapes inside the frame (the tap strips cross its bottom and top edges);
    # the NMOS one is the lower.
    devices = [s for s in top.shapes(act_li).each()
               if s.is_box() and s.box.bottom > frame.bottom and s.box.top < frame.top]
    nmos = min(devices, key=lambda s: s.box.bottom)
    cuts = [s for s in top.shapes(cnt_li).each() if s.is_box() and nmos.box.contains(s.box.center())]
    cut = min(cuts, key=lambda s: s.box.left)            # the source column is on the left
    b = kdb.Box(cut.box)
    size = int(round(pdk.rule("Cnt_a") / ly.dbu))
    if (b.width(), b.height()) != (size, size):
        raise SystemExit(f"the source cut {b} is not Cnt.a square to start with")
    if mode == "short_x":
        nb = kdb.Box(b.left + STEP, b.bottom, b.right, b.top)
    elif mode == "short_y":
        nb = kdb.Box(b.left, b.bottom, b.right, b.top - STEP)
    else:
        nb = kdb.Box(b.left - STEP, b.bottom - STEP, b.right, b.top)
        a = nmos.box
        top.shapes(act_li).replace(nmos, kdb.Box(a.left - STEP, a.bottom, a.right, a.top))
    top.shapes(cnt_li).replace(cut, nb)
    ly.write(out)
    return f"NMOS source cut {b} -> {nb} ({nb.width() * ly.dbu:.3f} x {nb.height() * ly.dbu:.3f} µm)"


if __name__ == "__main__":
    print(main(*sys.argv[1:4]))
