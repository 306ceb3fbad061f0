"""Deliberate test bug: halves every entry of cell ls_inv's cell_rise table in a copy of a committed
Liberty file, so that the independent bench (which interpolates inside the table) must disagree.
Usage: python3 liberty_half_cell_rise.py COPY.lib
"""
import re
import sys
from pathlib import Path


def apply(path: Path) -> str:
    text = path.read_text()
    cell = text.index("cell (ls_inv)")
    start = text.index("cell_rise (", cell)
    vals = text.index("values (", start)
    end = text.index(");", vals)

    def half(m):
        return '"' + ", ".join(f"{float(x) / 2:.6g}" for x in m.group(1).split(",")) + '"'
    block = re.sub(r'"([^"]*)"', half, text[vals:end])
    path.write_text(text[:vals] + block + text[end:])
    return "cell_rise halved"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1])))
