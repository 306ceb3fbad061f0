"""Deliberate test bug: in a copy of the block's rc_corners.toml, one slow-corner factor (the r or c of
one row of [slow_scale]) is set to VALUE, written as given; the other factors and rows are kept. The RC
table check must refuse a factor more than its tolerance off the process specification's max/target,
naming LAYER.KIND. tests/test_sdc.py runs this on copies, with values on each side of the tolerance.

Usage: python3 block_rc_factor.py COPY LAYER KIND VALUE   (KIND r or c; COPY is rewritten in place)
"""
import re
import sys
from pathlib import Path


def main(path: Path, layer: str, kind: str, value: str) -> str:
    if kind not in ("r", "c"):
        raise SystemExit(f"KIND {kind!r} is not r or c")
    float(value)
    text = path.read_text()
    section = re.search(r"^\[slow_scale\]\n(.*?)(?=^\[|\Z)", text, re.M | re.S)
    if not section:
        raise SystemExit(f"{path} has no [slow_scale] table")
    row = re.compile(rf"^{re.escape(layer)} = \{{ r = (\S+), c = (\S+) \}}$", re.M)
    found = list(row.finditer(section.group(1)))
    if len(found) != 1:
        raise SystemExit(f"[slow_scale] has {len(found)} rows of {layer}, not one")
    m = found[0]
    r, c = (value, m.group(2)) if kind == "r" else (m.group(1), value)
    start = section.start(1) + m.start()
    new = f"{layer} = {{ r = {r}, c = {c} }}"
    path.write_text(text[:start] + new + text[start + len(m.group(0)):])
    return f"[slow_scale] {m.group(0)} -> {new}"


if __name__ == "__main__":
    print(main(Path(sys.argv[1]), *sys.argv[2:5]))
