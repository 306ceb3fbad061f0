"""Deliberate test bug: garbles one source file of a cell in a copy of the project. `schematic`: the first
MOS line of cells/CELL/CELL.spice loses its bulk node (three nodes where a MOS needs four); `layout`: the
generator cells/CELL/layout.py gets a line that is not Python.
Usage: python3 views_garble_source.py COPY_ROOT CELL schematic|layout
"""
import sys
from pathlib import Path


def main(root: Path, cell: str, what: str) -> str:
    d = root / "cells" / cell
    if what == "schematic":
        f = d / f"{cell}.spice"
        lines = f.read_text().splitlines()
        for i, ln in enumerate(lines):
            tok = ln.split()
            if tok and tok[0][0] in "Xx" and any(t.startswith("sg13_") for t in tok):
                del tok[4]
                lines[i] = " ".join(tok)
                f.write_text("\n".join(lines) + "\n")
                return f"{f}: {ln!r} -> {lines[i]!r}"
        raise SystemExit(f"no MOS line in {f}")
    if what == "layout":
        f = d / "layout.py"
        f.write_text(f.read_text() + "\nthis is not python (\n")
        return f"{f}: a line that is not Python appended"
    raise SystemExit(f"unknown part {what}")


if __name__ == "__main__":
    print(main(Path(sys.argv[1]), sys.argv[2], sys.argv[3]))
