"""Deliberate test bug: damages a copy of ls_drv's schematic so that the driver bench cannot run on it:
- truncate: the copy is cut in the middle of its first device line, so `.subckt ls_drv` has no `.ends`
  and its last line is half a device (a garbled netlist);
- nokit: the first device's model becomes the made-up `nokit_nmos`, a model no library defines;
- rename: `.subckt ls_drv` and its `.ends` become `ls_drv_renamed`, so the file holds no `.subckt ls_drv`.
Usage: python3 drvbench_netlist_damage.py MODE COPY.spice   (COPY is rewritten in place: give it a copy only)
"""
import re
import sys
from pathlib import Path

mode, path = sys.argv[1], Path(sys.argv[2])
text = path.read_text()
dev = re.search(r"^X\S+ .*\bsg13_lv_[np]mos\b.*$", text, re.M)
if dev is None:
    sys.exit("no device line in the copy")
if mode == "truncate":
    cut = dev.start() + len(dev.group(0)) // 2
    text = text[:cut]
elif mode == "nokit":
    text = text[:dev.start()] + re.sub(r"\bsg13_lv_[np]mos\b", "nokit_nmos", dev.group(0)) + text[dev.end():]
elif mode == "rename":
    text, n = re.subn(r"^(\.(?:subckt|ends)\s+)ls_drv\b", r"\1ls_drv_renamed", text, flags=re.M)
    if n != 2:
        sys.exit(f"{n} .subckt/.ends lines of ls_drv, expected 2")
else:
    sys.exit(f"unknown mode {mode}")
path.write_text(text)
