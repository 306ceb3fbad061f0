"""Deliberate test bug: damages the antenna statements of a copy of a LEF, in place.

Usage: lef_antenna_damage.py LEF MODE [PIN [PIN2]]
  half PIN        every ANTENNAGATEAREA / ANTENNADIFFAREA figure of PIN halved
  unit PIN SIGN   every such figure of PIN moved by one unit of the fourth decimal, up (+) or down (-)
  strip           every ANTENNA statement of every pin removed
  drop PIN        the ANTENNA statements of PIN removed
  model PIN       the ANTENNAMODEL statement of PIN removed (its figures kept)
  swap PIN PIN2   the ANTENNA statements of the two pins exchanged
The statements are found by keyword inside each PIN block, wherever the pin's shapes are. Exits 1 when
nothing was changed.
"""
import re
import sys
from decimal import Decimal


def blocks(lines):
    """{pin: [line indexes of its ANTENNA statements]} of the PIN blocks of a LEF."""
    out, pin = {}, None
    for i, ln in enumerate(lines):
        s = ln.strip()
        m = re.match(r"PIN\s+(\S+)$", s)
        if m:
            pin = m.group(1)
            out[pin] = []
        elif pin and s == f"END {pin}":
            pin = None
        elif pin and s.startswith("ANTENNA"):
            out[pin].append(i)
    return out


def scaled(line, fn):
    m = re.match(r"(\s*ANTENNA(?:GATE|DIFF)AREA\s+)(\S+)(\s.*)$", line)
    if not m:
        return line
    return f"{m.group(1)}{fn(Decimal(m.group(2)))}{m.group(3)}"


def main(path, mode, *pins):
    lines = open(path).read().split("\n")
    where = blocks(lines)
    new = list(lines)
    if mode == "half":
        for i in where[pins[0]]:
            new[i] = scaled(lines[i], lambda v: v / 2)
    elif mode == "unit":
        step = Decimal("0.0001") * (1 if pins[1] == "+" else -1)
        for i in where[pins[0]]:
            new[i] = scaled(lines[i], lambda v: v + step)
    elif mode == "strip":
        gone = {i for idx in where.values() for i in idx}
        new = [ln for i, ln in enumerate(lines) if i not in gone]
    elif mode == "drop":
        new = [ln for i, ln in enumerate(lines) if i not in set(where[pins[0]])]
    elif mode == "model":
        new = [ln for i, ln in enumerate(lines)
               if not (i in set(where[pins[0]]) and ln.strip().startswith("ANTENNAMODEL"))]
    elif mode == "swap":
        a, b = where[pins[0]], where[pins[1]]
        if not a or not b:
            sys.exit(f"swap: {pins[0]} or {pins[1]} has no antenna statement")
        la, lb = [lines[i] for i in a], [lines[i] for i in b]
        new = []
        for i, ln in enumerate(lines):
            if i in a:
                if i == a[0]:
                    new += lb
            elif i in b:
                if i == b[0]:
                    new += la
            else:
                new.append(ln)
    else:
        sys.exit(f"unknown mode {mode}")
    if new == lines:
        sys.exit(f"{mode} {' '.join(pins)}: nothing changed")
    open(path, "w").write("\n".join(new))


if __name__ == "__main__":
    main(*sys.argv[1:])
