"""Deliberate test bug: removes every shape on the given layers (GDS layer/datatype, e.g. as the kit's
layer map gives Activ, GatPoly and Metal1 drawing) from every cell of a copy of a GDS file, so that the
XOR gate has nothing of those layers to compare.
Usage: python3 xor_strip_layers.py COPY.gds LAYER/DATATYPE [LAYER/DATATYPE ...]
"""
import sys

import klayout.db as kdb


def apply(copy: str, layers: list[str]) -> str:
    ly = kdb.Layout()
    ly.read(copy)
    n = 0
    for spec in layers:
        lay, dt = (int(x) for x in spec.split("/"))
        li = ly.find_layer(lay, dt)
        if li is None:
            continue
        for cell in ly.each_cell():
            n += cell.shapes(li).size()
            cell.shapes(li).clear()
    ly.write(copy)
    return f"{n} shapes removed from {', '.join(layers)}"


if __name__ == "__main__":
    print(apply(sys.argv[1], sys.argv[2:]))
