# OpenROAD (openroad -python), run by shwing/gates/block.py: the routed block's tracks and the Via1 cuts that
# land on a cell's signal pin, printed for shwing.tracks to judge (this script judges nothing).
# Inputs (environment): SHWING_LEFS (the LEF files the flow read, technology LEF first), SHWING_DEF (the
# flow's final DEF). Layer names are the kit's: a Via1 is a via from Metal1 to Metal2.
# Prints: "SHWING dbu N", "SHWING die X0 Y0 X1 Y1", one "SHWING track LAYER X|Y ORIGIN COUNT STEP" per
# track pattern, one "SHWING via1 NET INST MASTER PIN CX CY" per Via1 whose cut centre lies in (or on the
# edge of) a Metal1 shape of a signal pin of the same net, "SHWING via1_signal N" (every Via1 in the signal
# nets' wires), "SHWING end". Coordinates in database units.
import os

import odb

db = odb.dbDatabase.create()
for path in os.environ["SHWING_LEFS"].split():
    odb.read_lef(db, path)
if odb.read_def(db.getTech(), os.environ["SHWING_DEF"]) is None:
    raise SystemExit("SHWING error: the DEF was not read")
block = db.getChip().getBlock()
die = block.getDieArea()
print(f"SHWING dbu {block.getDbUnitsPerMicron()}")
print(f"SHWING die {die.xMin()} {die.yMin()} {die.xMax()} {die.yMax()}")
for grid in block.getTrackGrids():
    name = grid.getTechLayer().getName()
    for i in range(grid.getNumGridPatternsX()):
        origin, count, step = grid.getGridPatternX(i)
        print(f"SHWING track {name} X {origin} {count} {step}")
    for i in range(grid.getNumGridPatternsY()):
        origin, count, step = grid.getGridPatternY(i)
        print(f"SHWING track {name} Y {origin} {count} {step}")


def is_via1(via) -> bool:
    return via.getBottomLayer().getName() == "Metal1" and via.getTopLayer().getName() == "Metal2"


def cut_centre(via, x, y):
    cuts = [b for b in via.getBoxes() if b.getTechLayer().getType() == "CUT"]
    if not cuts:
        raise SystemExit(f"SHWING error: via {via.getName()} has no cut box")
    x0, y0 = min(b.xMin() for b in cuts), min(b.yMin() for b in cuts)
    x1, y1 = max(b.xMax() for b in cuts), max(b.yMax() for b in cuts)
    return x + (x0 + x1) // 2, y + (y0 + y1) // 2


total = 0
for net in block.getNets():
    if net.isSpecial() or net.getSigType() in ("POWER", "GROUND"):
        continue
    wire = net.getWire()
    if wire is None:
        continue
    pins = []
    for it in net.getITerms():
        for layer, r in it.getGeometries():
            if layer.getName() == "Metal1":
                pins.append((it, r))
    dec = odb.dbWireDecoder()
    dec.begin(wire)
    op = dec.next()
    x = y = None
    while op != odb.dbWireDecoder.END_DECODE:
        if op in (odb.dbWireDecoder.POINT, odb.dbWireDecoder.POINT_EXT):
            p = dec.getPoint() if op == odb.dbWireDecoder.POINT else dec.getPoint_ext()
            x, y = p[0], p[1]
        elif op in (odb.dbWireDecoder.TECH_VIA, odb.dbWireDecoder.VIA):
            via = dec.getTechVia() if op == odb.dbWireDecoder.TECH_VIA else dec.getVia()
            if is_via1(via):
                total += 1
                cx, cy = cut_centre(via, x, y)
                for it, r in pins:
                    if r.xMin() <= cx <= r.xMax() and r.yMin() <= cy <= r.yMax():
                        inst = it.getInst()
                        print(f"SHWING via1 {net.getName()} {inst.getName()} {inst.getMaster().getName()} "
                              f"{it.getMTerm().getName()} {cx} {cy}")
                        break
        op = dec.next()
print(f"SHWING via1_signal {total}")
print("SHWING end")
