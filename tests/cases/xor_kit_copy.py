"""Deliberate test bug: replaces the geometry of one cell in a copy of a GDS file by a kit standard
cell's (every layer of the kit cell, flattened), turned by one orientation and moved off the origin by
(12.345, -6.78) µm; the cell keeps its name. The XOR gate must refuse the copy and name the kit cell.

With LAYER given (GDS layer/datatype, e.g. as the kit's layer map gives Metal1.drawing), one 0.2 µm
square is added on that layer, inside the bounding box of that layer's shapes (so the lower-left corner
of the shapes compared stays where it was) and 10 nm clear of them: the copy then differs from the kit cell on that layer alone, by the square's area.

Usage: python3 xor_kit_copy.py COPY.gds CELL KIT.gds KIT_CELL ORIENT [LAYER/DATATYPE]
ORIENT is R0, R90, R180, R270, MX (mirror about the x axis), MY (about the y axis), M45 (about y = x)
or M135 (about y = -x). A cell that is not found is an error (exit 1).
"""
import sys

import klayout.db as kdb

ORIENT = {"R0": kdb.Trans.R0, "R90": kdb.Trans.R90, "R180": kdb.Trans.R180, "R270": kdb.Trans.R270,
          "MX": kdb.Trans.M0, "MY": kdb.Trans.M90, "M45": kdb.Trans.M45, "M135": kdb.Trans.M135}
SQUARE_UM, CLEAR_UM, STEP_UM = 0.2, 0.01, 0.05


def apply(copy: str, name: str, kit_gds: str, kit_name: str, orient: str, layer: str | None) -> str:
    ly = kdb.Layout()
    ly.read(copy)
    cell = ly.cell(name)
    src = kdb.Layout()
    src.read(kit_gds)
    kit = src.cell(kit_name)
    if cell is None or kit is None:
        raise SystemExit(f"cell {name} or kit cell {kit_name} not found")
    for inst in list(cell.each_inst()):
        inst.delete()
    cell.clear_shapes()
    t = kdb.ICplxTrans(src.dbu / ly.dbu) * kdb.ICplxTrans(kdb.Trans(ORIENT[orient], 12345, -6780))
    for li in src.layer_indexes():
        region = kdb.Region(kit.begin_shapes_rec(li))
        if not region.is_empty():
            cell.shapes(ly.layer(src.get_info(li))).insert(region.transformed(t))
    done = f"{name} replaced by {kit_name} turned by {orient}"
    if layer:
        lay, dt = (int(x) for x in layer.split("/"))
        li = ly.layer(lay, dt)
        here = kdb.Region(cell.begin_shapes_rec(li))
        box = here.bbox()
        side, clear, step = (round(v / ly.dbu) for v in (SQUARE_UM, CLEAR_UM, STEP_UM))
        for x in range(box.left, box.right - side, step):
            for y in range(box.bottom, box.top - side, step):
                sq = kdb.Box(x, y, x + side, y + side)
                if here.interacting(kdb.Region(sq.enlarged(clear, clear))).is_empty():
                    cell.shapes(li).insert(sq)
                    done += f"; {SQUARE_UM} µm square added on {layer} at ({x * ly.dbu:.3f}, {y * ly.dbu:.3f})"
                    break
            else:
                continue
            break
        else:
            raise SystemExit(f"no free spot for a square on {layer}")
    ly.write(copy)
    return done


if __name__ == "__main__":
    print(apply(*sys.argv[1:6], sys.argv[6] if len(sys.argv) > 6 else None))
