"""Deliberate test bug: in a copy of flow/block/rc_corners.toml every process-specification maximum
(`max = ...` of the sheet_resistance and area_capacitance rows) is set to its target and every
[slow_scale] factor to 1.0, so the table still passes its own check but the maximum RC it gives is the
typical one. tests/test_extract.py extracts with it: the maximum-RC netlist must then equal the typical
one line for line (below the header), which shows that loading the derived technology changes nothing
but the scaled values.

Usage: python3 rcmax_table_unity.py COPY   (COPY is rewritten in place)
"""
import re
import sys
from pathlib import Path


def main(path: Path) -> str:
    text = path.read_text()
    text, n = re.subn(r"^target = (\S+)\nmax = \S+$", r"target = \1\nmax = \1", text, flags=re.M)
    text, k = re.subn(r"r = [0-9.]+, c = [0-9.]+", "r = 1.0, c = 1.0", text)
    if n == 0 or k == 0:
        raise SystemExit(f"{path}: {n} max rows, {k} factor rows changed")
    path.write_text(text)
    return f"{n} max rows set to their target, {k} factor rows to 1.0"


if __name__ == "__main__":
    print(main(Path(sys.argv[1])))
