"""Deliberate test bug: cuts a copy of the kit's Liberty file short inside the first table of a cell, as an
interrupted copy would leave it; the kit-cell reproduction (shwing.gates.kitchar) must then say it could not
run, for every cell at that corner.
Usage: python3 kitchar_truncated.py COPY.lib CELL   (COPY.lib is rewritten: give it a copy only)
"""
import sys
from pathlib import Path


def apply(path: Path, cell: str) -> str:
    text = path.read_text()
    cut = text.index("values (", text.index(f"cell ({cell})")) + 40
    path.write_text(text[:cut])
    return f"kept {cut} of {len(text)} characters"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1]), sys.argv[2]))
