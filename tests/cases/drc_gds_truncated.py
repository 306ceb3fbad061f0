"""Deliberate test bug: cuts a copy of a built GDS file to half its length, so that the stream ends in
the middle of a record.
Usage: python3 drc_gds_truncated.py COPY.gds
"""
import sys
from pathlib import Path


def main(path: Path) -> str:
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return f"{path.name} cut from {len(data)} to {len(data) // 2} bytes"


if __name__ == "__main__":
    print(main(Path(sys.argv[1])))
