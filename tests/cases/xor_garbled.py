"""Deliberate test bug: damages a copy of a GDS file so that it cannot be read: replaces bytes 40 to 399
by (7 b + 13) mod 256. (A copy cut to half its length is made by tests/cases/truncate_half.py.)
Usage: python3 xor_garbled.py COPY.gds
"""
import sys
from pathlib import Path


def apply(path: Path) -> str:
    data = path.read_bytes()
    path.write_bytes(data[:40] + bytes((b * 7 + 13) % 256 for b in data[40:400]) + data[400:])
    return f"{path.name}: bytes 40 to 399 scrambled"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1])))
