"""Deliberate test bug: in a copy of ls_drv's schematic, MU11's gate is moved from ou1 (= !inn, driven by
XIM1) to of1 (= !out, the output of XIF1): the alternative notes.md (point 1) did not take. MU11 then
turns on only once X has passed XIF1's threshold, so it is off while X crosses the middle of its rising
swing (Section III has it on: "transistor MU11 ... will remain on"), and it is on during the
high-to-low transition, joining MU8's pull-up of gu to X. The node-state check of
cells/ls_drv/states.py must fail on the copy, naming the node or device. Only the gate of the XMU11 line
is changed, whatever its widths. tests/test_states.py runs it.
Usage: python3 ls_drv_states_mu11_gate.py COPY.spice   (COPY.spice is rewritten in place: give it a copy only)
"""
import re
import sys
from pathlib import Path


def apply(path: Path) -> str:
    lines = path.read_text().splitlines(keepends=True)
    hits = [i for i, ln in enumerate(lines) if ln.split()[:1] == ["XMU11"]]
    if len(hits) != 1:
        raise SystemExit(f"{len(hits)} XMU11 lines in {path.name}, want 1")
    i = hits[0]
    new, n = re.subn(r"^(XMU11\s+\S+\s+)ou1(\s)", r"\1of1\2", lines[i])
    if n != 1:
        raise SystemExit(f"XMU11's gate is not ou1: {lines[i].strip()}")
    old, lines[i] = lines[i], new
    path.write_text("".join(lines))
    return f"{old.strip()} -> {lines[i].strip()}"


if __name__ == "__main__":
    print(apply(Path(sys.argv[1])))
