"""Deliberate test bug: doubles one value of one table of a cell in a copy of the kit's Liberty file, so that
the kit-cell reproduction (shwing.gates.kitchar) must report that entry type of that cell as a miss at
that point.
Usage: python3 kitchar_double.py COPY.lib CELL TABLE ROW COL   (COPY.lib is rewritten: give it a copy only)
"""
import re
import sys
from pathlib import Path

from bench_scale import close_brace      # the brace matcher of the case beside this one (run as a script)


def apply(path: Path, cell: str, table: str, row: int, col: int) -> str:
    text = path.read_text()
    start = text.index(f"cell ({cell})")
    end = close_brace(text, text.index("{", start))
    m = re.compile(r"^\s*" + table + r"\s*\(", re.M).search(text, start, end)
    if m is None:
        raise SystemExit(f"no table {table} in cell {cell}")
    v = text.index("values (", m.end()) + len("values (")
    e = text.index(");", v)
    rows = list(re.finditer(r'"([^"]*)"', text[v:e]))
    nums = [x.strip() for x in rows[row].group(1).split(",")]
    old = nums[col]
    nums[col] = f"{float(old) * 2:.9g}"
    a, b = v + rows[row].start(1), v + rows[row].end(1)
    path.write_text(text[:a] + ", ".join(nums) + text[b:])
    return f"{cell} {table}[{row}][{col}]: {old} -> {nums[col]}"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1]), sys.argv[2], sys.argv[3], int(sys.argv[4]), int(sys.argv[5])))
