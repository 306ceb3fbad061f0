"""Deliberate test bug: adds a third leakage_power group (state "A&!A", value 1) to cell ls_inv in a
copy of a committed Liberty file; the file still parses, but it holds an entry the regeneration has not.
Usage: python3 liberty_extra_entry.py COPY.lib
"""
import sys
from pathlib import Path

EXTRA = '''    leakage_power () {
      value : 1;
      when : "A&!A";
      related_pg_pin : "VDD";
    }
'''


def apply(path: Path) -> str:
    text = path.read_text()
    cell = text.index("cell (ls_inv)")
    at = text.index("    pg_pin (", cell)
    path.write_text(text[:at] + EXTRA + text[at:])
    return "leakage_power group added"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1])))
