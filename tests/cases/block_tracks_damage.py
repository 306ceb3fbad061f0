"""Deliberate test bug: damages a copy of the routed block's flow results (a WORK_HOME given as a tree of
links to a run's files), in place, and prints what it did. A damaged file is first made a real copy, so
the run's own file is never written. File names are read from shwing.gates.block (Flow, FLOORPLAN_LOG).
MODE via_off_track: in 6_final.def, the first Via1 written as its own wire ("NEW Metal1 ( X Y ) Via1...")
of the net b[0], which joins two ls_inv pins (inv0_0's Y and inv1_0's A) and no other, moves one grid step
(0.005 µm, 5 database units) in x; the Metal2 wire it met is left where it was.
MODE metal2_tracks_step: in 6_final.def, the vertical Metal2 tracks ("TRACKS X ... LAYER Metal2") start
one grid step (5 database units) further right.
MODE floorplan_platform_tracks: in the floorplan log, the line that sources the MAKE_TRACKS script names
the platform's make_tracks.tcl instead.
tests/test_block.py and tests/test_tracks.py run this on copies.

Usage: python3 block_tracks_damage.py WORK_HOME MODE   (WORK_HOME is changed in place: give it a copy only)
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from shwing.gates import block  # noqa: E402

STEP = 5        # database units: one 0.005 µm grid step at 1000 units per µm (checked in the DEF below)


def own_copy(path: Path) -> str:
    if not path.is_file():
        raise SystemExit(f"{path} is not there")
    text = path.read_text()
    path.unlink()           # a link in a tree of links: only the link goes
    return text


def main(work: Path, mode: str) -> str:
    flow = block.Flow(work)
    if mode in ("via_off_track", "metal2_tracks_step"):
        path = flow.results / "6_final.def"
        text = own_copy(path)
        if not re.search(r"^UNITS DISTANCE MICRONS 1000 ;$", text, flags=re.M):
            raise SystemExit("the DEF is not in 1000 units per µm")
        if mode == "via_off_track":
            net = re.search(r"^    - b\\\[0\\\] .*?;\s*$", text, flags=re.M | re.S)
            if not net:
                raise SystemExit("no net b[0] in the DEF")
            body = net.group(0)
            m = re.search(r"NEW Metal1 \( (\d+) (\d+) \) (Via1\w*)", body)
            if not m:
                raise SystemExit("no Via1 of its own in net b[0]")
            moved = body[:m.start()] + f"NEW Metal1 ( {int(m.group(1)) + STEP} {m.group(2)} ) {m.group(3)}" \
                + body[m.end():]
            text = text[:net.start()] + moved + text[net.end():]
            what = f"Via1 of b[0] at ({m.group(1)}, {m.group(2)}) moved {STEP} units in x"
        else:
            m = re.search(r"^TRACKS X (\d+) DO (\d+) STEP (\d+) LAYER Metal2 ;$", text, flags=re.M)
            if not m:
                raise SystemExit("no vertical Metal2 TRACKS line in the DEF")
            text = text[:m.start()] + f"TRACKS X {int(m.group(1)) + STEP} DO {m.group(2)} STEP {m.group(3)} " \
                "LAYER Metal2 ;" + text[m.end():]
            what = f"Metal2 X tracks from {m.group(1)} moved {STEP} units"
        path.write_text(text)
        return what
    if mode == "floorplan_platform_tracks":
        path = flow.logs / block.FLOORPLAN_LOG
        text = own_copy(path)
        platform = block.flow_home() / "platforms" / block.PLATFORM / "make_tracks.tcl"
        new, n = re.subn(r"^source \S*make_tracks\.tcl$", f"source {platform}", text, flags=re.M)
        if n != 1:
            raise SystemExit(f"{n} make_tracks source lines in {path.name}, not 1")
        path.write_text(new)
        return f"{path.name} now sources {platform}"
    raise SystemExit(f"unknown mode {mode}")


if __name__ == "__main__":
    print(main(Path(sys.argv[1]), sys.argv[2]))
