"""Deliberate test bug: every timing() group of cell ls_inv removed from a copy of a Liberty file, so
OpenSTA has no arc from A to Y and no path runs through ls_inv in the routed block; the block gate's STA
must fail and say that no path runs through ls_inv at the corner whose Liberty file this copy stands for.
tests/test_block.py runs this on a copy of the slow Liberty file.

Usage: python3 block_lib_no_arcs.py FILE   (FILE is rewritten in place: give it a copy only)
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from bench_scale import close_brace  # noqa: E402


def drop_groups(text: str, cell: str, group: str) -> tuple[str, int]:
    """The text without every `group () { ... }` (braces matched) inside `cell`; and how many went."""
    start = text.index(f"cell ({cell})")
    n = 0
    while True:
        i = text.find(f"{group} () {{", start)
        nxt = text.find("\n  cell (", start + 1)
        if i < 0 or (0 <= nxt < i):
            return text, n
        j = close_brace(text, text.index("{", i))
        line0 = text.rindex("\n", 0, i)
        text = text[:line0] + text[j + 1:]
        n += 1


if __name__ == "__main__":
    path = Path(sys.argv[1])
    text, n = drop_groups(path.read_text(), "ls_inv", "timing")
    if n == 0:
        sys.exit("no timing group of ls_inv found")
    path.write_text(text)
    print(f"{n} timing groups of ls_inv removed")
