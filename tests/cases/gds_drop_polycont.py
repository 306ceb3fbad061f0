"""Deliberate test bug: removes every contact cut on GatPoly (the poly contacts) from a copy of a cell's
GDS, so that no pin's Metal1 reaches a gate any more.
Usage: python3 gds_drop_polycont.py IN.gds OUT.gds CELL
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as kdb  # noqa: E402

from shwing import pdk  # noqa: E402


def main(src: str, out: str, cell: str) -> str:
    ly = kdb.Layout()
    ly.read(src)
    top = ly.cell(cell)
    poly = kdb.Region(top.begin_shapes_rec(ly.find_layer(*pdk.layer("GatPoly.drawing"))))
    cnt_li = ly.find_layer(*pdk.layer("Cont.drawing"))
    gone = [s for s in top.shapes(cnt_li).each() if not (kdb.Region(s.polygon) & poly).is_empty()]
    if not gone:
        raise SystemExit("no contact on GatPoly in the cell")
    for s in gone:
        top.shapes(cnt_li).erase(s)
    ly.write(out)
    return f"{len(gone)} poly contact(s) removed"


if __name__ == "__main__":
    print(main(*sys.argv[1:]))
