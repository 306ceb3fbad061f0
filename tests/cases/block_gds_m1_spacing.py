"""Deliberate test bug: two Metal1 rectangles added to the top cell of a copy of the routed block's merged
GDS (ORFS's 6_final.gds), side by side at a spacing 0.01 µm below rule M1.b (the value read from the
kit's rule table by shwing.pdk.rule; "SG13G2 Layout Rules", Metal1), in a 3 µm square of the die with
no Metal1, Cont or Via1 shape (layers read from the kit's layer map): the
block gate's DRC of the merged GDS must fail and name M1.b. Each rectangle is M1.a + 0.04 µm wide
(below the 0.3 µm width of the wide-line rule M1.e) and 1 µm long. tests/test_block.py runs this on a
copy.

Usage: python3 block_gds_m1_spacing.py FILE   (FILE is rewritten in place: give it a copy only)
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as kdb  # noqa: E402

from shwing import pdk  # noqa: E402

if __name__ == "__main__":
    path = Path(sys.argv[1])
    ly = kdb.Layout()
    ly.read(str(path))
    top = ly.top_cells()
    if len(top) != 1:
        sys.exit(f"{len(top)} top cells")
    top = top[0]
    m1 = ly.layer(*pdk.layer("Metal1.drawing"))
    um = lambda v: int(round(v / ly.dbu))        # noqa: E731
    w, space, length = pdk.rule("M1_a") + 0.04, pdk.rule("M1_b") - 0.01, 1.0
    near = [ly.layer(*pdk.layer(n)) for n in ("Metal1.drawing", "Metal1.pin", "Cont.drawing", "Via1.drawing")]
    frame = um(3.0)                               # the empty square the pair goes in
    pair = kdb.Box(0, 0, um(2 * w + space), um(length))
    bbox = top.bbox()
    spot = None
    for y in range(bbox.bottom + frame, bbox.top - 2 * frame, frame):
        for x in range(bbox.left + frame, bbox.right - 2 * frame, frame):
            win = kdb.Box(x, y, x + frame, y + frame)
            if all(top.begin_shapes_rec_touching(li, win).at_end() for li in near):
                spot = win
                break
        if spot:
            break
    if spot is None:
        sys.exit("no 3 µm square without Metal1, Cont and Via1 found")
    x0, y0 = spot.center().x - pair.width() // 2, spot.center().y - pair.height() // 2
    top.shapes(m1).insert(kdb.Box(x0, y0, x0 + um(w), y0 + um(length)))
    top.shapes(m1).insert(kdb.Box(x0 + um(w + space), y0, x0 + um(2 * w + space), y0 + um(length)))
    ly.write(str(path))
    print(f"Metal1 pair at ({x0 * ly.dbu:.3f}, {y0 * ly.dbu:.3f}) µm, {w:.3f} µm wide, {space:.3f} µm apart")
