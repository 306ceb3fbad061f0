"""Deliberate test bug: draws one contact bar (a non-square Cont cut on Activ) that the CntB rules refuse,
its long side along AXIS (x or y). KIND short: CntB.a wide, one 5 nm step shorter than CntB.a1;
narrow: one step narrower than CntB.a, CntB.a1 long; wide: one step wider than CntB.a, CntB.a1 long;
ell: an L of two arms, each CntB.a wide and CntB.a1 long (not a rectangle; AXIS is ignored).
Usage: python3 cut_bar_refused.py KIND AXIS OUT.gds
"""
import sys

import cut_draw
from shwing import pdk


def main(kind: str, axis: str, out: str) -> str:
    width, length, step = cut_draw.nm(pdk.rule("CntB_a")), cut_draw.nm(pdk.rule("CntB_a1")), cut_draw.STEP
    s = cut_draw.Sheet()
    x, y = 1000, 1000
    if kind == "ell":
        s.polygon("Cont", [(x, y), (x + length, y), (x + length, y + width), (x + width, y + width),
                           (x + width, y + length), (x, y + length)])
        s.box("Activ", x - 100, y - 100, x + length + 100, y + length + 100)
        s.write(out)
        return f"L-shaped Cont, arms {width} wide and {length} long"
    across, along = {"short": (width, length - step), "narrow": (width - step, length),
                     "wide": (width + step, length)}[kind]
    w, h = (along, across) if axis == "x" else (across, along)
    s.cut("Cont", x, y, w, h)
    s.write(out)
    return f"contact bar {w} x {h} nm ({kind}, along {axis})"


if __name__ == "__main__":
    print(main(*sys.argv[1:4]))
