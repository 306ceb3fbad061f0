"""Deliberate test bug: flips the timing_sense of cell ls_inv's arc from negative_unate to
positive_unate in a copy of a Liberty file.
Usage: python3 bench_sense.py COPY.lib
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from bench_scale import cell_span  # noqa: E402


def apply(path: Path) -> str:
    text = path.read_text()
    s, e = cell_span(text)
    body = text[s:e]
    if body.count("timing_sense : negative_unate;") != 1:
        raise SystemExit("cell ls_inv has not exactly one negative_unate timing_sense")
    path.write_text(text[:s] + body.replace("timing_sense : negative_unate;", "timing_sense : positive_unate;")
                    + text[e:])
    return "timing_sense set to positive_unate"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1])))
