"""Deliberate test bug: in a copy of the maximum-RC extract file that shwing.rcmax derived, one layer's
value is multiplied by FACTOR once more: KIND r its `resist` line of the typical variant, KIND c every
capacitance line of the `variants ()` block that names PLANE and no other metal plane. The rest of the
file is kept. tests/test_extract.py extracts a test structure with the damaged copy and its RC check
must name that layer alone.

Usage: python3 rcmax_layer_factor.py COPY PLANE KIND FACTOR   (COPY is rewritten in place)
"""
import re
import sys
from pathlib import Path

CAP = ("defaultareacap", "defaultperimeter", "defaultsidewall", "defaultoverlap", "defaultsideoverlap")


def main(path: Path, plane: str, kind: str, factor: str) -> str:
    f = float(factor)
    lines = path.read_text().splitlines()
    block, n = None, 0
    for i, ln in enumerate(lines):
        tok = ln.split()
        if tok[:1] == ["variants"]:
            block = tok[1]
            continue
        if kind == "r" and block == "(),(lvs)" and tok[:1] == ["resist"] and tok[1].endswith("/" + plane):
            lines[i] = ln.replace(tok[2], str(round(float(tok[2]) * f)))
            n += 1
        if kind == "c" and block == "()" and tok[:1] and tok[0] in CAP:
            metals = {t for t in tok if re.fullmatch(r"metal\d", t)}
            if metals == {plane}:
                vi = 3 if tok[0] in CAP[:3] else 5
                tok[vi] = f"{float(tok[vi]) * f:.9g}"
                lines[i] = " " + " ".join(tok)
                n += 1
    if n == 0:
        raise SystemExit(f"no {kind} line of {plane} found")
    path.write_text("\n".join(lines) + "\n")
    return f"{n} {kind} line(s) of {plane} multiplied by {f}"


if __name__ == "__main__":
    print(main(Path(sys.argv[1]), *sys.argv[2:5]))
