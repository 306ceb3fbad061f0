"""Deliberate test bug: among two placements of a 4 x 3 array of exact Cont cuts, draws in the top cell a
Cont cut over cut (2, 1) of the first placement, one 5 nm step taller at its top edge, so that on the
mask that one cut is Cnt.a wide and one step taller; the other 23 cuts stay exact.
Usage: python3 cut_one_in_many.py OUT.gds
"""
import sys

import cut_draw
from shwing import pdk

NX, NY, BAD = 4, 3, (2, 1)


def pitch() -> int:
    return cut_draw.nm(pdk.rule("Cnt_a") + pdk.rule("Cnt_b1"))


def main(out: str) -> str:
    a, p = cut_draw.size_nm("Cont"), pitch()
    s = cut_draw.array("Cont", NX, NY, p)
    x, y = 1000 + BAD[0] * p, 1000 + BAD[1] * p
    s.cut("Cont", x, y, a, a + cut_draw.STEP, around=False)
    s.write(out)
    return f"Cont cut at ({x}, {y}) nm is {a} x {a + cut_draw.STEP} nm"


if __name__ == "__main__":
    print(main(sys.argv[1]))
