"""The LEF writer: one MACRO a cell, read from the cell's GDS.

Each pin's ports are the merged Metal1 shapes connected to the pin's label (the rails with their
straps for VDD and VSS, as in the kit's own LEF); any other Metal1 is OBS. SIZE is the prBoundary.
Layer numbers are read by name from the kit's layer map (shwing.pdk.layer: "Metal1.drawing",
"Metal1.pin", "Metal1.text", "prBoundary.boundary"), never written here.
"""
from __future__ import annotations

import tomllib
from pathlib import Path

import klayout.db as kdb

from shwing import CELLS_DIR, pdk

# kit layer-map names of the layers read
METAL1 = "Metal1.drawing"
METAL1_PIN = "Metal1.pin"
METAL1_TEXT = "Metal1.text"
BOUNDARY = "prBoundary.boundary"


def _fmt(v: float) -> str:
    s = f"{v:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _region(ly: kdb.Layout, cell: kdb.Cell, name: str) -> kdb.Region:
    li = ly.find_layer(*pdk.layer(name))
    if li is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(li))


def pin_geometry(gds: Path, top: str | None = None) -> dict:
    """{'size': (w, h), 'pins': {name: [polygons in µm]}, 'obs': [polygons]} read from the GDS."""
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top) if top else ly.top_cell()
    if cell is None:
        raise ValueError(f"top cell {top} not in {gds}")
    bound = _region(ly, cell, BOUNDARY)
    if bound.is_empty():
        raise ValueError(f"{gds.name}: no shape on {BOUNDARY}")
    bb = bound.bbox()
    if bb.left != 0 or bb.bottom != 0:
        raise ValueError(f"{gds.name}: prBoundary does not start at the origin")
    m1 = (_region(ly, cell, METAL1) + _region(ly, cell, METAL1_PIN)).merged()
    labels = {}
    li = ly.find_layer(*pdk.layer(METAL1_TEXT))
    if li is not None:
        for sh in cell.shapes(li).each():
            if sh.is_text():
                labels.setdefault(sh.text_string, []).append(sh.text_pos)
    pins: dict[str, list] = {}
    used = set()
    for name, points in labels.items():
        for pt in points:
            for k, poly in enumerate(m1.each()):
                if poly.inside(pt):
                    pins.setdefault(name, [])
                    if k not in used:
                        pins[name].append(poly)
                        used.add(k)
    obs = [p for k, p in enumerate(m1.each()) if k not in used]
    dbu = ly.dbu
    return {"size": (bb.width() * dbu, bb.height() * dbu), "dbu": dbu, "pins": pins, "obs": obs}


def _shape_lines(poly: kdb.Polygon, dbu: float, indent: str) -> list[str]:
    """RECTs for a Manhattan polygon (cut into horizontal slabs), a POLYGON otherwise."""
    parts = [poly] if poly.is_box() else [kdb.Polygon(p) for p in
                                          poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids)]
    if all(p.is_box() for p in parts):
        return [f"{indent}RECT {_fmt(b.left * dbu)} {_fmt(b.bottom * dbu)} {_fmt(b.right * dbu)} "
                f"{_fmt(b.top * dbu)} ;" for b in sorted((p.bbox() for p in parts),
                                                          key=lambda b: (b.bottom, b.left))]
    pts = " ".join(f"{_fmt(p.x * dbu)} {_fmt(p.y * dbu)}" for p in poly.each_point_hull())
    return [f"{indent}POLYGON {pts} ;"]


def macro(cell_dir: Path, gds: Path) -> str:
    meta = tomllib.loads((cell_dir / "cell.toml").read_text())
    name = meta["name"]
    g = pin_geometry(gds, name)
    missing = [p for p in meta["ports"] if p not in g["pins"]]
    if missing:
        raise ValueError(f"{name}: no labelled Metal1 for pins {missing}")
    w, h = g["size"]
    out = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
           f"  SIZE {_fmt(w)} BY {_fmt(h)} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    for pin in meta["ports"]:
        if pin == meta["power"]:
            direction, use = "INOUT", "POWER"
        elif pin == meta["ground"]:
            direction, use = "INOUT", "GROUND"
        elif pin in meta["inputs"]:
            direction, use = "INPUT", "SIGNAL"
        else:
            direction, use = "OUTPUT", "SIGNAL"
        out += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            out.append("    SHAPE ABUTMENT ;")
        out += ["    PORT", "      LAYER Metal1 ;"]
        for poly in sorted(g["pins"][pin], key=lambda p: (p.bbox().bottom, p.bbox().left)):
            out += _shape_lines(poly, g["dbu"], "        ")
        out += ["    END", f"  END {pin}"]
    if g["obs"]:
        out += ["  OBS", "    LAYER Metal1 ;"]
        for poly in sorted(g["obs"], key=lambda p: (p.bbox().bottom, p.bbox().left)):
            out += _shape_lines(poly, g["dbu"], "      ")
        out.append("  END")
    out.append(f"END {name}")
    return "\n".join(out) + "\n"


def write(cell_dir: Path, gds: Path, path: Path) -> Path:
    text = ("VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            "# Written by shwing.views.lef from the cell's GDS; do not edit by hand.\n\n"
            + macro(cell_dir, gds) + "\nEND LIBRARY\n")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def committed_path(cell: str) -> Path:
    from shwing import VIEWS_DIR
    return VIEWS_DIR / "lef" / f"{cell}.lef"


def cell_dir(cell: str) -> Path:
    return CELLS_DIR / cell
