"""Deliberate test bug: a copy of flow/block/rc_corners.toml cut in the middle of its [slow_scale] table
(the Metal3 row left half written), so it no longer reads as TOML. The maximum-RC extraction must fail
(could not run), never fall back to the typical RC.

Usage: python3 rcmax_table_garble.py COPY   (COPY is rewritten in place)
"""
import sys
from pathlib import Path


def main(path: Path) -> str:
    text = path.read_text()
    at = text.index("Metal3 = {")
    path.write_text(text[:at + len("Metal3 = { r = 1.1")])
    return f"cut at character {at}"


if __name__ == "__main__":
    print(main(Path(sys.argv[1])))
