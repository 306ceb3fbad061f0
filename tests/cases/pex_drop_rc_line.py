"""Deliberate test bug: removes the first line of a copy of a netlist written by shwing.extract.extract_pex (the
line naming the interconnect RC it was extracted at), so that the copy holds parasitics of no stated RC and
must be refused for every corner (shwing.extract.corner_problems).
Usage: python3 pex_drop_rc_line.py COPY.spice   (COPY.spice is rewritten: give it a copy only)
"""
import sys
from pathlib import Path


def apply(path: Path) -> str:
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("* shwing.extract"):
        raise SystemExit(f"{path}: first line is not shwing.extract's RC line")
    path.write_text("\n".join(lines[1:]) + "\n")
    return f"removed: {lines[0]}"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1])))
