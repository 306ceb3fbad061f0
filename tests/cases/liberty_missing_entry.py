"""Deliberate test bug: removes the fall_power table of cell ls_inv from a copy of a committed
Liberty file; the file still parses, but an entry of the regeneration is missing from it.
Usage: python3 liberty_missing_entry.py COPY.lib
"""
import sys
from pathlib import Path


def apply(path: Path) -> str:
    text = path.read_text()
    cell = text.index("cell (ls_inv)")
    start = text.index("fall_power (", cell)
    line_start = text.rindex("\n", 0, start) + 1
    end = text.index("}", text.index(");", start)) + 1
    line_end = text.index("\n", end) + 1
    path.write_text(text[:line_start] + text[line_end:])
    return "fall_power table removed"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1])))
