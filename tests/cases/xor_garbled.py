"""Deliberate test bug: damages a copy of a GDS file so that it cannot be read. MODE scramble replaces
bytes 40 to 399 by (7 b + 13) mod 256; MODE cut keeps the first half of the file.
Usage: python3 xor_garbled.py COPY.gds MODE
"""
import sys
from pathlib import Path


def apply(path: Path, mode: str) -> str:
    data = path.read_bytes()
    if mode == "scramble":
        path.write_bytes(data[:40] + bytes((b * 7 + 13) % 256 for b in data[40:400]) + data[400:])
    elif mode == "cut":
        path.write_bytes(data[: len(data) // 2])
    else:
        raise SystemExit(f"mode is scramble or cut, not {mode}")
    return f"{path.name}: {mode}"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1]), sys.argv[2]))
