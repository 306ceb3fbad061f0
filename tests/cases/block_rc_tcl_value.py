"""Deliberate test bug: in a copy of the gate's rc_corners.tcl, the capacitance of the first slow-corner
set_layer_rc line is multiplied by 1.01, as if the flow had been given an RC file other than the one
the gate writes from setRC.tcl and rc_corners.toml; the block gate's comparison of the RC file the flow
sourced with the one it writes must fail. tests/test_block.py runs this on a copy.

Usage: python3 block_rc_tcl_value.py FILE   (FILE is rewritten in place: give it a copy only)
"""
import re
import sys
from pathlib import Path

if __name__ == "__main__":
    path = Path(sys.argv[1])
    lines = path.read_text().splitlines(keepends=True)
    for i, ln in enumerate(lines):
        m = re.match(r"^(set_layer_rc .*-capacitance )(\S+)( .*-corner slow\s*)$", ln)
        if m:
            lines[i] = f"{m.group(1)}{float(m.group(2)) * 1.01:.6E}{m.group(3)}"
            path.write_text("".join(lines))
            print(f"line {i + 1}: capacitance {m.group(2)} -> {float(m.group(2)) * 1.01:.6E}")
            break
    else:
        sys.exit("no slow-corner set_layer_rc line with -capacitance found")
