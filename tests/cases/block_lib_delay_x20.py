"""Deliberate test bug: every value of cell ls_inv's cell_rise and cell_fall tables in a copy of a Liberty
file multiplied by 20 (its transition tables left as they are), so that ls_inv's delay in the routed
block is far larger than the 2.0 ns clock allows on a path through two ls_inv: the block gate's STA must
fail with a negative setup slack at the corner whose Liberty file this copy stands for.
tests/test_block.py runs this on a copy of the slow Liberty file.

Usage: python3 block_lib_delay_x20.py FILE   (FILE is rewritten in place: give it a copy only)
"""
import re
import sys
from pathlib import Path

FACTOR = 20.0


def scale_tables(text: str, cell: str, tables: tuple[str, ...], factor: float) -> tuple[str, int]:
    """The text with every number in the values(...) of the named tables of `cell` scaled; and how many
    tables were scaled."""
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    body = text[start:end]
    n = 0

    def values(m: re.Match) -> str:
        return re.sub(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?", lambda x: f"{float(x.group(0)) * factor:.6g}",
                      m.group(0))

    def table(m: re.Match) -> str:
        nonlocal n
        n += 1
        return re.sub(r"values \((.*?)\);", values, m.group(0), flags=re.S)

    pat = r"(?:" + "|".join(tables) + r") \([^)]*\) \{.*?\n\s*\}"
    body = re.sub(pat, table, body, flags=re.S)
    return text[:start] + body + text[end:], n


if __name__ == "__main__":
    path = Path(sys.argv[1])
    text, n = scale_tables(path.read_text(), "ls_inv", ("cell_rise", "cell_fall"), FACTOR)
    if n == 0:
        sys.exit("no cell_rise/cell_fall table of ls_inv found")
    path.write_text(text)
    print(f"{n} delay tables of ls_inv scaled by {FACTOR}")
