"""Deliberate test bug: cuts a copy of a Liberty file short in the middle of cell ls_inv's
rise_power table, as an interrupted write would leave it.
Usage: python3 bench_truncated.py COPY.lib
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from bench_scale import table_values  # noqa: E402


def apply(path: Path) -> str:
    text = path.read_text()
    s, _ = table_values(text, "rise_power")
    path.write_text(text[:s + 30])
    return f"kept {s + 30} of {len(text)} characters"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1])))
