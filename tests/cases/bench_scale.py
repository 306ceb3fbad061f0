"""Deliberate test bug: multiplies one entry of cell ls_inv in a copy of a Liberty file by a factor: a
whole table (cell_rise, rise_power, ...), one value of a table (TABLE[ROW,COLUMN], counted from 0), a pin
capacitance (capacitance, rise_capacitance, fall_capacitance), both ends of a pin capacitance range
(rise_capacitance_range, fall_capacitance_range), cell_leakage_power, or the value of one leakage_power
group (leakage_power[WHEN]).
Usage: python3 bench_scale.py COPY.lib ENTRY FACTOR
"""
import re
import sys
from pathlib import Path

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
SCALARS = ("capacitance", "rise_capacitance", "fall_capacitance", "cell_leakage_power")
RANGES = ("rise_capacitance_range", "fall_capacitance_range")


def close_brace(text: str, i: int) -> int:
    """Index of the `}` that closes the `{` at text[i] (a brace left open is an error)."""
    if text[i] != "{":
        raise SystemExit(f"no opening brace at {i}")
    depth = 0
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return i
        i += 1


def cell_span(text: str) -> tuple:
    """(start of `cell (ls_inv)`, index of the brace that closes its group)."""
    start = text.index("cell (ls_inv)")
    return start, close_brace(text, text.index("{", start))


def table_values(text: str, kind: str) -> tuple:
    """(start, end) of the quoted rows of table `kind` in cell ls_inv."""
    a, b = cell_span(text)
    m = re.compile(r"^\s*" + kind + r"\s*\(", re.M).search(text, a, b)
    if m is None:
        raise SystemExit(f"no table {kind} in cell ls_inv")
    v = text.index("values (", m.end())
    return v + len("values ("), text.index(");", v)


def scale_numbers(block: str, factor: float) -> str:
    def row(m):
        return '"' + ", ".join(f"{float(x) * factor:.12g}" for x in m.group(1).split(",")) + '"'
    return re.sub(r'"([^"]*)"', row, block)


def range_span(text: str, kind: str) -> tuple:
    """(start, end) of the two numbers of range attribute `kind` in cell ls_inv."""
    a, b = cell_span(text)
    m = re.compile(r"^\s*" + kind + r"\s*\(([^)]*)\)\s*;", re.M).search(text, a, b)
    if m is None:
        raise SystemExit(f"no {kind} in cell ls_inv")
    return m.start(1), m.end(1)


def apply(path: Path, entry: str, factor: float) -> str:
    text = path.read_text()
    one = re.fullmatch(r"(\w+)\[(\d+),(\d+)\]", entry)
    if entry in TABLES:
        s, e = table_values(text, entry)
        text = text[:s] + scale_numbers(text[s:e], factor) + text[e:]
    elif one and one.group(1) in TABLES:
        s, e = table_values(text, one.group(1))
        rows = list(re.finditer(r'"([^"]*)"', text[s:e]))
        r, c = int(one.group(2)), int(one.group(3))
        vals = [x.strip() for x in rows[r].group(1).split(",")]
        vals[c] = f"{float(vals[c]) * factor:.12g}"
        a, b = s + rows[r].start(1), s + rows[r].end(1)
        text = text[:a] + ", ".join(vals) + text[b:]
    elif entry in RANGES:
        s, e = range_span(text, entry)
        text = text[:s] + ", ".join(f"{float(x) * factor:.12g}" for x in text[s:e].split(",")) + text[e:]
    elif entry in SCALARS:
        a, b = cell_span(text)
        m = re.compile(r"^(\s*" + entry + r"\s*:\s*)([^;]+);", re.M).search(text, a, b)
        if m is None:
            raise SystemExit(f"no {entry} in cell ls_inv")
        text = text[:m.start(2)] + f"{float(m.group(2)) * factor:.12g}" + text[m.end(2):]
    elif entry.startswith("leakage_power[") and entry.endswith("]"):
        when = entry[len("leakage_power["):-1]
        a, b = cell_span(text)
        for g in re.finditer(r"leakage_power \(\) \{(.*?)\}", text[a:b], flags=re.S):
            if f'when : "{when}";' in g.group(1):
                m = re.search(r"value : ([^;]+);", g.group(1))
                s = a + g.start(1) + m.start(1)
                text = text[:s] + f"{float(m.group(1)) * factor:.12g}" + text[s + len(m.group(1)):]
                break
        else:
            raise SystemExit(f'no leakage_power with when "{when}"')
    else:
        raise SystemExit(f"entry not known: {entry}")
    path.write_text(text)
    return f"{entry} x {factor:.12g}"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1]), sys.argv[2], float(sys.argv[3])))
