"""Deliberate test bug: empties a copy of a netlist (the file is left with no byte), as a failed or
interrupted write would leave it; a gate given the copy must say that it holds no .subckt of the cell.
Usage: python3 sim_empty_netlist.py COPY.spice   (COPY.spice is rewritten in place: give it a copy only)
"""
import sys
from pathlib import Path


def apply(path: Path) -> str:
    n = len(path.read_bytes())
    path.write_bytes(b"")
    return f"{path.name}: {n} bytes -> 0"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1])))
