"""Deliberate test bug: overwrites the first 64 bytes of a copy of a GDS file with text, so that the copy
is no longer a GDS stream. (A copy cut to half its length is made by tests/cases/truncate_half.py.)
Usage: python3 cut_gds_garbled.py COPY.gds
"""
import sys
from pathlib import Path


def main(path: Path) -> str:
    data = path.read_bytes()
    text = b"this is not a GDS stream, it is a garbled copy\n".ljust(64, b"#")
    path.write_bytes(text + data[64:])
    return f"{path.name}: first 64 bytes overwritten with text"


if __name__ == "__main__":
    print(main(Path(sys.argv[1])))
