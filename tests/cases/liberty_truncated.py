"""Deliberate test bug: truncates a copy of a committed Liberty file in the middle of a table, as a
write cut short would leave it. Usage: python3 liberty_truncated.py COPY.lib
"""
import sys
from pathlib import Path


def apply(path: Path) -> str:
    text = path.read_text()
    cut = text.index("values (", text.index("cell_fall (")) + 40
    path.write_text(text[:cut])
    return f"kept {cut} of {len(text)} characters"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1])))
