"""Deliberate test bug: reverses one table of cell ls_inv in a copy of a Liberty file along one axis,
so that its least value stands where its greatest was: along the load axis (each row's order
reversed) or along the slew axis (the order of the rows reversed). The index is left as it was. With
a pin capacitance range (rise_capacitance_range, fall_capacitance_range) and the axis `ends`, its
least and greatest change places.
Usage: python3 bench_reverse.py COPY.lib TABLE load|slew   |   python3 bench_reverse.py COPY.lib RANGE ends
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from bench_scale import RANGES, range_span, table_values  # noqa: E402


def apply(path: Path, kind: str, axis: str) -> str:
    text = path.read_text()
    if kind in RANGES and axis == "ends":
        s, e = range_span(text, kind)
        least, greatest = [x.strip() for x in text[s:e].split(",")]
        path.write_text(text[:s] + f"{greatest}, {least}" + text[e:])
        return f"{kind}: least and greatest swapped"
    s, e = table_values(text, kind)
    block = text[s:e]
    rows = list(re.finditer(r'"([^"]*)"', block))
    vals = [[x.strip() for x in r.group(1).split(",")] for r in rows]
    if axis == "load":
        new = [list(reversed(v)) for v in vals]
    elif axis == "slew":
        new = list(reversed(vals))
    else:
        raise SystemExit(f"axis is load or slew, not {axis}")
    out, pos = [], 0
    for r, v in zip(rows, new):
        out.append(block[pos:r.start(1)] + ", ".join(v))
        pos = r.end(1)
    out.append(block[pos:])
    path.write_text(text[:s] + "".join(out) + text[e:])
    return f"{kind} reversed along the {axis} axis"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1]), sys.argv[2], sys.argv[3]))
