"""Deliberate test bug: garbles a copy of a Liberty file in one of three ways (MODE): short-row (the
last number of the first row of cell ls_inv's cell_fall table deleted), brace (the closing brace of
that table dropped), word (a number of that table replaced by the word x).
Usage: python3 bench_garbled.py COPY.lib MODE
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from bench_scale import table_values  # noqa: E402


def apply(path: Path, mode: str) -> str:
    text = path.read_text()
    s, e = table_values(text, "cell_fall")
    row = re.search(r'"([^"]*)"', text[s:e])
    a, b = s + row.start(1), s + row.end(1)
    nums = [x.strip() for x in row.group(1).split(",")]
    if mode == "short-row":
        text = text[:a] + ", ".join(nums[:-1]) + text[b:]
    elif mode == "word":
        text = text[:a] + ", ".join(["x"] + nums[1:]) + text[b:]
    elif mode == "brace":
        close = text.index("}", e)
        text = text[:close] + text[close + 1:]
    else:
        raise SystemExit(f"mode is short-row, brace or word, not {mode}")
    path.write_text(text)
    return f"cell_fall garbled: {mode}"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1]), sys.argv[2]))
