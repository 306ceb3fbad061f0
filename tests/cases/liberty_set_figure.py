"""Deliberate test bug: sets one or more figures of cell ls_inv in a copy of a Liberty file to values
given on the command line, so that a test can put a figure just past (or just inside) a limit of the
Liberty gate.

A script rather than a diff because the figures change whenever the Liberty files are regenerated;
the test reads the regenerated figure and passes the value to write.

Usage: python3 liberty_set_figure.py COPY.lib WHERE=VALUE [WHERE=VALUE ...]
WHERE is TABLE[ROW][COL] for a table of the cell (cell_rise, cell_fall, rise_transition,
fall_transition, rise_power, fall_power; the first table of that name in the cell), or ATTR for the
first `ATTR : number ;` of the cell (rise_capacitance, fall_capacitance, capacitance,
cell_leakage_power), or leakage[WHEN] for the value of the leakage_power group with that `when`.
VALUE is written as given. A WHERE that is not found is an error (exit 1), never a silent no-op.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from bench_scale import cell_span, table_values  # noqa: E402


def set_figure(text: str, where: str, value: str) -> str:
    c0, c1 = cell_span(text)
    m = re.fullmatch(r"(\w+)\[(\d+)\]\[(\d+)\]", where)
    if m:
        name, row, col = m.group(1), int(m.group(2)), int(m.group(3))
        vals, end = table_values(text, name)
        rows = list(re.finditer(r'"([^"]*)"', text[vals:end]))
        r = rows[row]
        nums = [x.strip() for x in r.group(1).split(",")]
        nums[col] = value
        a, b = vals + r.start(1), vals + r.end(1)
        return text[:a] + ", ".join(nums) + text[b:]
    m = re.fullmatch(r"leakage\[(.+)\]", where)
    if m:
        when = f'when : "{m.group(1)}";'
        w = text.index(when, c0)
        g = text.rindex("leakage_power () {", c0, w)
        v = re.compile(r"value : ([^;]+);").search(text, g, w)
        if v is None:
            raise SystemExit(f"no leakage value for {m.group(1)}")
        return text[:v.start(1)] + value + text[v.end(1):]
    v = re.compile(rf"\b{re.escape(where)} : ([-+0-9.eE]+);").search(text, c0, c1)
    if v is None:
        raise SystemExit(f"no attribute {where} in cell ls_inv")
    return text[:v.start(1)] + value + text[v.end(1):]


def apply(path: Path, settings: list[str]) -> str:
    text = path.read_text()
    done = []
    for s in settings:
        where, value = s.split("=", 1)
        text = set_figure(text, where, value)
        done.append(f"{where} -> {value}")
    path.write_text(text)
    return "; ".join(done)


if __name__ == "__main__":
    print(apply(Path(sys.argv[1]), sys.argv[2:]))
