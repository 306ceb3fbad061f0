"""Deliberate test bug: changes one statement of a copy of the kit's technology LEF (sg13g2_tech.lef), in
place, and prints what it did.
MODE metal2_no_offset: Metal2's OFFSET statement deleted. metal2_pitch_garbled: Metal2's PITCH reads
"0.48x". metal2_horizontal: Metal2's DIRECTION reads HORIZONTAL. metal2_offset_half_site: Metal2's OFFSET
reads 0.24 (the tracks on the site centres). metal3_offset_step: Metal3's OFFSET reads 0.005 (one grid
step). cut_in_metal2: the file ends in the middle of Metal2's LAYER block, after its DIRECTION.
tests/test_tracks.py runs this on copies.

Usage: python3 tech_lef_damage.py LEF MODE   (LEF is rewritten in place: give it a copy only)
"""
import re
import sys
from pathlib import Path


def one(text: str, layer: str, field: str, new: str | None) -> str:
    """text with the FIELD statement of LAYER's block replaced by `new` (None: deleted)."""
    block = re.search(rf"^LAYER {layer}\n.*?^END {layer}\n", text, flags=re.M | re.S)
    if not block:
        raise SystemExit(f"no LAYER {layer} block")
    body, n = re.subn(rf"^\s*{field}\s+[^;]*;\n", "" if new is None else f"  {field}\t{new} ;\n",
                      block.group(0), flags=re.M)
    if n != 1:
        raise SystemExit(f"{n} {field} statements in LAYER {layer}")
    return text[:block.start()] + body + text[block.end():]


def main(path: Path, mode: str) -> str:
    text = path.read_text()
    edits = {"metal2_no_offset": ("Metal2", "OFFSET", None), "metal2_pitch_garbled": ("Metal2", "PITCH", "0.48x"),
             "metal2_horizontal": ("Metal2", "DIRECTION", "HORIZONTAL"),
             "metal2_offset_half_site": ("Metal2", "OFFSET", "0.24"),
             "metal3_offset_step": ("Metal3", "OFFSET", "0.005")}
    if mode in edits:
        layer, field, new = edits[mode]
        path.write_text(one(text, layer, field, new))
        return f"{layer} {field} {'deleted' if new is None else 'now ' + new}"
    if mode == "cut_in_metal2":
        m = re.search(r"^LAYER Metal2\n.*?DIRECTION[^;]*;\n", text, flags=re.M | re.S)
        if not m:
            raise SystemExit("no Metal2 DIRECTION")
        path.write_text(text[:m.end()])
        return f"cut after {m.end()} characters"
    raise SystemExit(f"unknown mode {mode}")


if __name__ == "__main__":
    print(main(Path(sys.argv[1]), sys.argv[2]))
