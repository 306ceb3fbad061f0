"""Deliberate test bug: deletes the key `miss:KEY` from a copy of the unmet list (UNMET.md), the rest of
its row left as it was, as if a listed miss had been taken off the list; a gate that sorts its checks
against the copy must name KEY as a miss not on the list.
Usage: python3 unmet_drop_key.py COPY.md KEY   (COPY.md is rewritten in place: give it a copy only)
"""
import sys
from pathlib import Path


def apply(path: Path, key: str) -> str:
    text = path.read_text()
    token = f"`miss:{key}`"
    n = text.count(token)
    if n != 1:
        raise SystemExit(f"{token} occurs {n} times in {path.name}, want 1")
    path.write_text(text.replace(token, ""))
    return f"{token} deleted"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1]), sys.argv[2]))
