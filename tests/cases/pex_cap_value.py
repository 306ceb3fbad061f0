"""Deliberate test bug: raises the value of the first capacitor (a line `C<n> node node value`) of a copy of an
extracted netlist by 1 %, so that the netlist digest the Liberty header records (shwing.char.netlist_digest)
must change.
Usage: python3 pex_cap_value.py COPY.spice   (COPY.spice is rewritten: give it a copy only)
"""
import re
import sys
from pathlib import Path

UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12}


def apply(path: Path) -> str:
    lines = path.read_text().splitlines()
    for i, ln in enumerate(lines):
        m = re.fullmatch(r"(C\S*\s+\S+\s+\S+\s+)([0-9.eE+-]+)([fap]?)(\s*)", ln)
        if m:
            new = f"{float(m.group(2)) * 1.01:.6g}"
            lines[i] = m.group(1) + new + m.group(3) + m.group(4)
            path.write_text("\n".join(lines) + "\n")
            return f"line {i + 1}: {m.group(2)}{m.group(3)} -> {new}{m.group(3)}"
    raise SystemExit("no capacitor line found")


if __name__ == "__main__":
    print(apply(Path(sys.argv[1])))
