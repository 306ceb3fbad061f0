"""Deliberate test bug: appends to a copy of the unmet list (UNMET.md) a row that lists KEY as a miss
(`miss:KEY`), as a stale row would after its check came to pass; a gate that sorts its checks against the
copy must name KEY as a stale key.
Usage: python3 unmet_add_row.py COPY.md KEY   (COPY.md is rewritten in place: give it a copy only)
"""
import sys
from pathlib import Path


def apply(path: Path, key: str) -> str:
    text = path.read_text()
    if not text.endswith("\n"):
        text += "\n"
    path.write_text(text + f"| test | a passing check listed | x | `miss:{key}` |\n")
    return f"row listing {key!r} appended"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1]), sys.argv[2]))
