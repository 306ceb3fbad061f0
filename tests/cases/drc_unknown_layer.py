"""Deliberate test bug: adds a 0.2 µm square box at (0.5, 1.0) µm on layer 255/0, a layer the kit's layer
map does not name, to the top cell of a copy of a built GDS file.
Usage: python3 drc_unknown_layer.py COPY.gds
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as kdb  # noqa: E402

from shwing import pdk  # noqa: E402

LAYER = (255, 0)


def main(path: Path) -> str:
    if LAYER in pdk.layers().values():
        raise SystemExit(f"layer {LAYER} is in the kit's layer map: pick another")
    ly = kdb.Layout()
    ly.read(str(path))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{path.name} has {len(tops)} top cells, not 1")
    tops[0].shapes(ly.layer(*LAYER)).insert(kdb.DBox(0.5, 1.0, 0.7, 1.2))
    ly.write(str(path))
    return f"{path.name}: box on {LAYER[0]}/{LAYER[1]} added to {tops[0].name}"


if __name__ == "__main__":
    print(main(Path(sys.argv[1])))
