"""Deliberate test bug: draws one lone cut of the named cut layer whose side along AXIS (x, y, or xy for
both) is STEPS steps of the 5 nm grid off the layer's exact-size rule (negative: short), the other side
exact. The layers below and above the cut enclose it, except with --bare, where a Cont cut lies off
Activ and GatPoly with no Metal1.
Usage: python3 cut_lone_off_size.py LAYER AXIS STEPS OUT.gds [--bare]
"""
import sys

import cut_draw


def main(cut: str, axis: str, steps: int, out: str, bare: bool) -> str:
    a = cut_draw.size_nm(cut)
    d = steps * cut_draw.STEP
    w = a + d if axis in ("x", "xy") else a
    h = a + d if axis in ("y", "xy") else a
    if axis not in ("x", "y", "xy") or d == 0:
        raise SystemExit(f"bad axis {axis!r} or steps {steps}")
    cut_draw.lone(cut, w, h, out, around=not bare)
    return f"{cut} cut {w} x {h} nm (exact {a} nm){' off Activ and GatPoly' if bare else ''}"


if __name__ == "__main__":
    args = [a for a in sys.argv[1:] if a != "--bare"]
    print(main(args[0], args[1], int(args[2]), args[3], "--bare" in sys.argv[1:]))
