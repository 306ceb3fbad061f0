"""Deliberate test bug: cuts a copy of a file to the first half of its bytes, as an interrupted write would
leave it. A GDS stream cut so ends in the middle of a record; a LEF (ASCII text) ends in the middle of a
line.
Usage: python3 truncate_half.py COPY
"""
import sys
from pathlib import Path


def main(path: Path) -> str:
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return f"{path.name} cut from {len(data)} to {len(data) // 2} bytes"


if __name__ == "__main__":
    print(main(Path(sys.argv[1])))
