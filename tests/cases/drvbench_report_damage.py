"""Deliberate test bug: damages a copy of the driver bench's report (cells/ls_drv/bench.md, as
shwing.gates.drvbench.write_report writes it) in one of these ways, on the first row of the bench table
that holds figures (for swap, on the row whose rise and fall delays differ most):
- power: its power is raised by 2 %;
- delay: its rise delay is raised by 1 ps;
- swap: its rise and fall delays change places;
- drop: the row is deleted;
- garble: its swing becomes "0.6x3 V", no number.
Usage: python3 drvbench_report_damage.py MODE COPY.md   (COPY is rewritten in place: give it a copy only)
"""
import re
import sys
from pathlib import Path

mode, path = sys.argv[1], Path(sys.argv[2])
lines = path.read_text().splitlines()
head = next(i for i, ln in enumerate(lines) if re.match(r"^\|\s*driver\s*\|\s*condition\s*\|", ln))


def cells_of(ln):      # driver, condition, swing, rise, fall, worst, power, load energy
    return [c.strip() for c in ln.strip().strip("|").split("|")]


def ps(cell):
    return float(cell.split()[0])


rows = []
for i in range(head + 2, len(lines)):
    if not lines[i].startswith("|"):
        break
    if not cells_of(lines[i])[2].startswith("miss:"):
        rows.append(i)
if mode == "swap":
    row = max(rows, key=lambda i: abs(ps(cells_of(lines[i])[3]) - ps(cells_of(lines[i])[4])))
else:
    row = rows[0]
cells = cells_of(lines[row])
if mode == "power":
    cells[6] = f"{float(cells[6].split()[0]) * 1.02:.3f} mW"
elif mode == "delay":
    cells[3] = f"{float(cells[3].split()[0]) + 1.0:.1f} ps"
elif mode == "swap":
    cells[3], cells[4] = cells[4], cells[3]
elif mode == "garble":
    cells[2] = "0.6x3 V"
elif mode != "drop":
    sys.exit(f"unknown mode {mode}")
if mode == "drop":
    del lines[row]
else:
    lines[row] = "| " + " | ".join(cells) + " |"
path.write_text("\n".join(lines) + "\n")
