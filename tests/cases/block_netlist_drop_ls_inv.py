"""Deliberate test bug: the last ls_inv instance statement removed from a copy of the routed block's
final netlist (ORFS's 6_final.v), as if routing had lost one of the eight ls_inv the block's Verilog
instantiates; the block gate's instance count must fail and name ls_inv and the counts.
tests/test_block.py runs this on a copy.

Usage: python3 block_netlist_drop_ls_inv.py FILE   (FILE is rewritten in place: give it a copy only)
"""
import re
import sys
from pathlib import Path

if __name__ == "__main__":
    path = Path(sys.argv[1])
    text = path.read_text()
    found = list(re.finditer(r"^[ \t]*ls_inv[ \t]+(\S+)[ \t]*\(.*?\);[ \t]*\n", text, flags=re.M | re.S))
    if not found:
        sys.exit("no ls_inv instance found")
    m = found[-1]
    path.write_text(text[:m.start()] + text[m.end():])
    print(f"removed ls_inv instance {m.group(1)} ({len(found)} -> {len(found) - 1})")
