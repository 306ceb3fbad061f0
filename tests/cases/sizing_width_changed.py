"""Deliberate test bug: changes the width of one device in the 1.2 V choice of a copy of
cells/ls_drv/sizing.toml (its line `NAME = { w = W, ng = N }` in table [v1p20.sizes]) by DELTA um, leaving its
ng and every other line as they are, so that the copy no longer agrees with cells/ls_drv/ls_drv.spice.
A device that is not in that table is an error, never a silent no-op.
"""
import re
from pathlib import Path


def damage(copy: Path, device: str = "MD10", delta: float = 0.005) -> str:
    """Rewrite the copy; returns the device's new line."""
    text = Path(copy).read_text()
    start = text.index("[v1p20.sizes]\n")
    end = text.find("\n[", start + 1)
    end = len(text) if end < 0 else end
    pat = re.compile(rf"^{re.escape(device)} = \{{ w = ([0-9.]+), ng = (\d+) \}}$", re.M)
    m = pat.search(text, start, end)
    if m is None:
        raise ValueError(f"no line for {device} in [v1p20.sizes]")
    w = f"{float(m.group(1)) + delta:.3f}".rstrip("0").rstrip(".")
    line = f"{device} = {{ w = {w}, ng = {m.group(2)} }}"
    Path(copy).write_text(text[:m.start()] + line + text[m.end():])
    return line
