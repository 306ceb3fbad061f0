"""Deliberate test bug: halves one delay of a copy of a committed Liberty file (SPEC 8.8, "a Liberty
delay halved"): entry [1][1] of cell ls_inv's cell_rise table, the point the Verilog view reads.

A script rather than a diff because the figure itself changes whenever the Liberty files are
regenerated; the script finds the table by name. Usage: python3 liberty_half_delay.py COPY.lib
"""
import re
import sys
from pathlib import Path


def apply(path: Path) -> str:
    text = path.read_text()
    cell = text.index("cell (ls_inv)")
    start = text.index("cell_rise (", cell)
    vals = text.index("values (", start)
    rows = list(re.finditer(r'"([^"]*)"', text[vals:]))
    row = rows[1]
    nums = [x.strip() for x in row.group(1).split(",")]
    old = nums[1]
    nums[1] = f"{float(old) / 2:.6g}"
    a, b = vals + row.start(1), vals + row.end(1)
    path.write_text(text[:a] + ", ".join(nums) + text[b:])
    return f"cell_rise[1][1]: {old} -> {nums[1]}"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1])))
