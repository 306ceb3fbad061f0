"""Deliberate test bug: garbles a copy of a committed Liberty file: one number of the fall_transition
table's first row is deleted (a short row) and a closing brace after the table is dropped.
Usage: python3 liberty_garbled.py COPY.lib
"""
import re
import sys
from pathlib import Path


def apply(path: Path) -> str:
    text = path.read_text()
    vals = text.index("values (", text.index("fall_transition ("))
    row = re.search(r'"([^"]*)"', text[vals:])
    nums = [x.strip() for x in row.group(1).split(",")]
    short = ", ".join(nums[:-1])
    a, b = vals + row.start(1), vals + row.end(1)
    text = text[:a] + short + text[b:]
    end = text.index(");", a)
    close = text.index("}", end)
    text = text[:close] + text[close + 1:]
    path.write_text(text)
    return "fall_transition row 0 short by one number; one '}' dropped"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1])))
