"""Deliberate test bug: overwrites the first 64 bytes of a copy of a GDS file with text, so that the copy
is no longer a GDS stream (with --truncate: cuts the copy to half its length instead).
Usage: python3 cut_gds_garbled.py COPY.gds [--truncate]
"""
import sys
from pathlib import Path


def main(path: Path, truncate: bool) -> str:
    data = path.read_bytes()
    if truncate:
        path.write_bytes(data[: len(data) // 2])
        return f"{path.name} cut from {len(data)} to {len(data) // 2} bytes"
    text = b"this is not a GDS stream, it is a garbled copy\n".ljust(64, b"#")
    path.write_bytes(text + data[64:])
    return f"{path.name}: first 64 bytes overwritten with text"


if __name__ == "__main__":
    print(main(Path(sys.argv[1]), "--truncate" in sys.argv[2:]))
