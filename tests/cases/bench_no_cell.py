"""Deliberate test bug: renames the subcircuit CELL of a copy of a netlist to NEW (its .subckt card and
a matching .ends card), as a netlist of another cell would read; the bench, asked for CELL, must say
that the netlist has no .subckt CELL.
Usage: python3 bench_no_cell.py COPY.spice CELL NEW   (COPY.spice is rewritten in place: give it a copy only)
"""
import re
import sys
from pathlib import Path


def apply(path: Path, cell: str, new: str) -> str:
    text = path.read_text()
    text, n = re.subn(r"^(\s*\.subckt\s+)" + re.escape(cell) + r"(?=\s)", r"\g<1>" + new, text,
                      flags=re.I | re.M)
    if n != 1:
        raise SystemExit(f"{n} .subckt {cell} cards in {path.name}, want 1")
    text = re.sub(r"^(\s*\.ends\s+)" + re.escape(cell) + r"\s*$", r"\g<1>" + new, text, flags=re.I | re.M)
    path.write_text(text)
    return f".subckt {cell} renamed {new}"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1]), sys.argv[2], sys.argv[3]))
