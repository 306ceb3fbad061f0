"""The LEF writer: one MACRO a cell, read from the cell's GDS.

Each pin's ports are the merged Metal1 shapes connected to the pin's label (the rails with their
straps for VDD and VSS, as in the kit's own LEF); any other Metal1 is OBS. SIZE is the prBoundary.
Layer numbers are read by name from the kit's layer map (shwing.pdk.layer: "Metal1.drawing",
"Metal1.pin", "Metal1.text", "prBoundary.boundary", ...), never written here.

Antenna data of each signal pin, in the form of the kit's sg13g2_stdcell.lef (ANTENNADIFFAREA, then
ANTENNAMODEL OXIDE1 and ANTENNAGATEAREA, each on LAYER Metal1, in µm² to four decimals), traced from the
GDS with KLayout's LayoutToNetlist (antenna_areas): the gate area is the area of Activ under GatPoly whose
GatPoly is on the pin's net, the diffusion area the area of Activ outside GatPoly on the pin's net
(Cont joins Activ and GatPoly to Metal1, Via1-4 the metals above). Traced from the kit's GDS, this
prints the kit LEF's own Metal1 figures on all 283 signal pins of its 84 cells, and the kit's lines
themselves on the 274 pins with no other antenna statement (tests/test_lef.py
test_writer_reproduces_the_kits_antenna_figures, run 17 Dec 2026). A signal pin that reaches neither a
gate nor diffusion has no figure to write, and the writer refuses the cell (never a zero).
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
ACTIV = "Activ.drawing"
GATPOLY = "GatPoly.drawing"
CONT = "Cont.drawing"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")   # traced with Via1..Via4 between them
LEF_LAYER = "Metal1"          # the LEF layer of the ports, and of their antenna figures
ANTENNA_MODEL = "OXIDE1"      # the kit's cells' model (sg13g2_stdcell.lef)
AREA_DECIMALS = 4             # the kit's LEF prints antenna areas in µm² to four decimals


def _fmt(v: float) -> str:
    s = f"{v:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _region(ly: kdb.Layout, cell: kdb.Cell, name: str) -> kdb.Region:
    li = ly.find_layer(*pdk.layer(name))
    if li is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(li))


def area_text(v: float) -> str:
    """An antenna area in µm² as the kit prints it: four decimals, trailing zeros dropped."""
    s = f"{v:.{AREA_DECIMALS}f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def antenna_areas(gds: Path, top: str | None = None) -> dict[str, tuple[float, float]]:
    """{label: (gate area, diffusion area) in µm²} of every net with a label on a metal's text layer,
    traced through the GDS (see the module's docstring). A net with two labels appears under each."""
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top) if top else ly.top_cell()
    if cell is None:
        raise ValueError(f"top cell {top} not in {gds}")
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))

    def poly_layer(name: str) -> kdb.Region:
        return l2n.make_polygon_layer(ly.layer(*pdk.layer(name)), name)

    activ, gatpoly, cont = poly_layer(ACTIV), poly_layer(GATPOLY), poly_layer(CONT)
    gate = activ & gatpoly
    diff = activ - gatpoly
    l2n.register(gate, "gate")
    l2n.register(diff, "diff")
    for r in (diff, gatpoly, cont):
        l2n.connect(r)
    l2n.connect(cont, diff)
    l2n.connect(cont, gatpoly)
    below, labels = cont, []
    for k, metal in enumerate(METALS):
        m = poly_layer(f"{metal}.drawing") + poly_layer(f"{metal}.pin")
        l2n.register(m, metal)
        l2n.connect(m)
        l2n.connect(below, m)
        text_li = ly.find_layer(*pdk.layer(f"{metal}.text"))
        if text_li is not None:
            for sh in cell.shapes(text_li).each():
                if sh.is_text():
                    labels.append((sh.text_string, m, sh.text_pos))
        if k + 1 < len(METALS):
            via = poly_layer(f"Via{k + 1}.drawing")
            l2n.connect(via)
            l2n.connect(m, via)
            below = via
    l2n.extract_netlist()
    dbu2 = ly.dbu * ly.dbu
    out: dict[str, tuple[float, float]] = {}
    for name, metal, pos in labels:
        net = l2n.probe_net(metal, pos)
        if net is None:
            raise ValueError(f"{gds.name}: label {name} is on no metal")
        g = (gate & l2n.shapes_of_net(net, gatpoly, True)).area() * dbu2
        d = l2n.shapes_of_net(net, diff, True).area() * dbu2
        if name in out and out[name] != (g, d):
            raise ValueError(f"{gds.name}: label {name} on two nets")
        out[name] = (g, d)
    return out


def antenna_lines(pin: str, areas: tuple[float, float], indent: str = "    ") -> list[str]:
    """The antenna statements of one signal pin, as the kit's LEF writes them; refused (ValueError) when
    the pin reaches neither a gate nor diffusion."""
    gate, diff = area_text(areas[0]), area_text(areas[1])
    if gate == "0" and diff == "0":
        raise ValueError(f"pin {pin} reaches no gate and no diffusion: its antenna figures cannot be computed")
    out = []
    if diff != "0":
        out.append(f"{indent}ANTENNADIFFAREA {diff} LAYER {LEF_LAYER} ;")
    if gate != "0":
        out += [f"{indent}ANTENNAMODEL {ANTENNA_MODEL} ;", f"{indent}  ANTENNAGATEAREA {gate} LAYER {LEF_LAYER} ;"]
    return out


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
    antenna = antenna_areas(gds, name)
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
        elif pin not in antenna:
            raise ValueError(f"{name}: pin {pin} not traced: its antenna figures cannot be computed")
        else:
            out += antenna_lines(pin, antenna[pin])
        out += ["    PORT", f"      LAYER {LEF_LAYER} ;"]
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
