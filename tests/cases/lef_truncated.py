"""Deliberate test bug: cuts a copy of a LEF file to the first half of its characters, as an interrupted
write would leave it (in views/lef/ls_inv.lef as committed the cut falls in PIN Y's LAYER line).
Usage: python3 lef_truncated.py COPY.lef
"""
import sys
from pathlib import Path


def apply(path: Path) -> str:
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    return f"kept {len(text) // 2} of {len(text)} characters"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1])))
