"""Deliberate test bug: swaps two entries of cell ls_inv in a copy of a Liberty file: two tables'
values (e.g. cell_rise and cell_fall), two pin capacitances (rise_capacitance and fall_capacitance),
or, with the one argument leakage_when, the `when` states of its two leakage_power groups.
Usage: python3 bench_swap.py COPY.lib A B   |   python3 bench_swap.py COPY.lib leakage_when
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from bench_scale import SCALARS, TABLES, cell_span, table_values  # noqa: E402


def apply(path: Path, a: str, b: str | None) -> str:
    text = path.read_text()
    if a == "leakage_when":
        s, e = cell_span(text)
        whens = list(re.finditer(r'when : "([^"]*)";', text[s:e]))
        if len(whens) != 2:
            raise SystemExit(f"{len(whens)} when states in cell ls_inv, want 2")
        w0, w1 = whens
        body = text[s:e]
        body = (body[:w0.start(1)] + w1.group(1) + body[w0.end(1):w1.start(1)] + w0.group(1)
                + body[w1.end(1):])
        path.write_text(text[:s] + body + text[e:])
        return f'when "{w0.group(1)}" and "{w1.group(1)}" swapped'
    if a in TABLES and b in TABLES:
        spans = sorted([table_values(text, a), table_values(text, b)])
    elif a in SCALARS and b in SCALARS:
        s, e = cell_span(text)
        spans = []
        for k in (a, b):
            m = re.compile(r"^\s*" + k + r"\s*:\s*([^;]+);", re.M).search(text, s, e)
            if m is None:
                raise SystemExit(f"no {k} in cell ls_inv")
            spans.append((m.start(1), m.end(1)))
        spans.sort()
    else:
        raise SystemExit(f"cannot swap {a} with {b}")
    (s0, e0), (s1, e1) = spans
    text = text[:s0] + text[s1:e1] + text[e0:s1] + text[s0:e0] + text[e1:]
    path.write_text(text)
    return f"{a} and {b} swapped"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1]), sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else None))
