"""Deliberate test bug: swaps the first two ports of every .SUBCKT line of a copy of a CDL file (for ls_inv,
A and Y), leaving the *.PININFO line and the devices as they were.
Usage: python3 views_cdl_swap_ports.py COPY
"""
import sys
from pathlib import Path


def main(path: Path) -> str:
    out, n = [], 0
    for ln in path.read_text().splitlines():
        tok = ln.split()
        if tok[:1] == [".SUBCKT"] and len(tok) >= 4:
            tok[2], tok[3] = tok[3], tok[2]
            ln, n = " ".join(tok), n + 1
        out.append(ln)
    path.write_text("\n".join(out) + "\n")
    return f"{n} .SUBCKT lines with their first two ports swapped"


if __name__ == "__main__":
    print(main(Path(sys.argv[1])))
