"""Deliberate test bug: a copy of a Liberty file cut off at half its length, inside its cell group, as
a file whose writing stopped part-way would be. The block gate must fail when this copy stands in for
the slow Liberty file. tests/test_block.py runs this on a copy.

Usage: python3 block_lib_truncated.py FILE   (FILE is rewritten in place: give it a copy only)
"""
import sys
from pathlib import Path

path = Path(sys.argv[1])
text = path.read_text()
start = text.index("cell (")            # the cut must fall after the first cell group opens
cut = max(len(text) // 2, start + 10)
path.write_text(text[:cut])
