"""LEF gate (SPEC 2.3, 8.6, 8.8): the committed LEF equals the one regenerated from the GDS, and every
pin shape of the committed LEF lies on the GDS's metal of that pin's net, on the layer it names.

Limits: the text equality is SPEC 2.3's and is exact. The SIZE check (SIZE against the prBoundary) is
the gate's own, with 1e-6 µm for the float rounding of the LEF's three decimals (the SPEC gives no
tolerance here; any real difference is at least one 0.005 µm grid step). A pin shape must lie wholly on
its net's metal, with no tolerance. Layer numbers are read by name from the kit's layer map
(shwing.pdk.layer), never written here.
"""
from __future__ import annotations

import difflib
import re
import tempfile
from pathlib import Path

import klayout.db as kdb

from shwing import BUILD_DIR, CELLS_DIR, pdk
from shwing.verdict import Verdict, timed
from shwing.views import lef as lefview

NAME = "lef"
HELP = "committed LEF equals the regenerated one; LEF pins lie on their GDS shapes"

# LEF layer names of the metals a pin may be on; each one's drawing, pin and text layers are read from
# the kit's layer map by name (e.g. "Metal1.drawing", 8/0 in the kit's map)
LEF_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
SIZE_TOL = 1e-6      # µm, the gate's own: float rounding of the LEF's three decimals (see the docstring)


def layer_numbers(lef_layer: str) -> dict[str, tuple[int, int]]:
    """{'drawing', 'pin', 'text'} -> (GDS layer, datatype) of a LEF metal, from the kit's layer map."""
    return {p: pdk.layer(f"{lef_layer}.{p}") for p in ("drawing", "pin", "text")}


def parse_lef(text: str) -> dict:
    """Macros of a LEF file: {name: {'size': (w, h), 'pins': {pin: [(layer, (x1, y1, x2, y2))]}}}.
    Any statement inside a PORT that is not LAYER or RECT fails the parse (no silent skip)."""
    macros: dict = {}
    lines = [ln.split("#", 1)[0].strip() for ln in text.splitlines()]
    i, n = 0, len(lines)
    while i < n:
        m = re.match(r"MACRO\s+(\S+)$", lines[i])
        if not m:
            i += 1
            continue
        name = m.group(1)
        mac = {"size": None, "pins": {}}
        i += 1
        while i < n and lines[i] != f"END {name}":
            ln = lines[i]
            if ln.startswith("SIZE"):
                sm = re.match(r"SIZE\s+([-\d.]+)\s+BY\s+([-\d.]+)\s*;$", ln)
                if not sm:
                    raise ValueError(f"unparsed SIZE line: {ln}")
                mac["size"] = (float(sm.group(1)), float(sm.group(2)))
            pm = re.match(r"PIN\s+(\S+)$", ln)
            if pm:
                pin = pm.group(1)
                shapes = mac["pins"].setdefault(pin, [])
                layer = None
                in_port = False
                i += 1
                while i < n and lines[i] != f"END {pin}":
                    ln = lines[i]
                    if ln == "PORT":
                        in_port = True
                    elif ln == "END":
                        in_port = False
                    elif in_port:
                        lm = re.match(r"LAYER\s+(\S+)\s*;$", ln)
                        rm = re.match(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s*;$", ln)
                        if lm:
                            layer = lm.group(1)
                        elif rm and layer:
                            shapes.append((layer, tuple(float(v) for v in rm.groups())))
                        elif ln:
                            raise ValueError(f"unparsed line in PORT of {name}/{pin}: {ln}")
                    i += 1
                if i >= n:
                    raise ValueError(f"PIN {pin} of {name} has no END")
            i += 1
        if i >= n:
            raise ValueError(f"MACRO {name} has no END")
        macros[name] = mac
        i += 1
    return macros


def _net_regions(gds: Path, top: str) -> tuple[dict, float, tuple]:
    """Per GDS drawing layer: per label name, the merged region of metal touching that label."""
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"top cell {top} not in {gds.name}")
    out: dict = {}
    for lname in LEF_LAYERS:
        lds = layer_numbers(lname)
        li = ly.find_layer(*lds["drawing"])
        lp = ly.find_layer(*lds["pin"])
        reg = kdb.Region()
        if li is not None:
            reg += kdb.Region(cell.begin_shapes_rec(li))
        if lp is not None:
            reg += kdb.Region(cell.begin_shapes_rec(lp))
        reg.merge()
        texts = ly.find_layer(*lds["text"])
        nets: dict[str, kdb.Region] = {}
        if texts is not None:
            for sh in cell.shapes(texts).each():
                if sh.is_text():
                    hit = reg.interacting(kdb.Region(kdb.Box(sh.text_pos, sh.text_pos).enlarged(1, 1)))
                    nets.setdefault(sh.text_string, kdb.Region())
                    nets[sh.text_string] += hit
        out[lname] = {k: v.merged() for k, v in nets.items()}
    bound = ly.find_layer(*pdk.layer("prBoundary.boundary"))
    bb = kdb.Region(cell.begin_shapes_rec(bound)).bbox() if bound is not None else kdb.Box()
    return out, ly.dbu, (bb.width() * ly.dbu, bb.height() * ly.dbu)


def check_pins(lef_text: str, gds: Path, cell: str, ports: list[str]) -> list[str]:
    """Problems found: pins missing or extra, a pin shape off its net's metal or on a layer without it,
    SIZE unlike the prBoundary."""
    problems = []
    macros = parse_lef(lef_text)
    if cell not in macros:
        return [f"MACRO {cell} not in the LEF"]
    mac = macros[cell]
    nets, dbu, size = _net_regions(gds, cell)
    if mac["size"] is None or any(abs(a - b) > SIZE_TOL for a, b in zip(mac["size"], size)):
        problems.append(f"SIZE {mac['size']} differs from the prBoundary {size}")
    if sorted(mac["pins"]) != sorted(ports):
        problems.append(f"pins {sorted(mac['pins'])} differ from the cell's ports {sorted(ports)}")
    for pin, shapes in mac["pins"].items():
        if not shapes:
            problems.append(f"pin {pin} has no shape")
        for layer, (x1, y1, x2, y2) in shapes:
            if layer not in LEF_LAYERS:
                problems.append(f"pin {pin} on unknown layer {layer}")
                continue
            net = nets[layer].get(pin)
            box = kdb.Region(kdb.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
            if net is None or net.is_empty():
                problems.append(f"pin {pin}: no {layer} of net {pin} in the GDS")
            elif not (box - net).is_empty():
                problems.append(f"pin {pin}: {layer} RECT {x1} {y1} {x2} {y2} is off the GDS shape of {pin}")
    return problems


def check(cell: str, gds: Path, lef: Path) -> Verdict:
    import tomllib
    with timed(NAME, cell) as box:
        lines: list[str] = []
        cell_dir = CELLS_DIR / cell
        meta = tomllib.loads((cell_dir / "cell.toml").read_text())
        if not gds.is_file():
            raise FileNotFoundError(f"no GDS: {gds}")
        if not lef.is_file():
            raise FileNotFoundError(f"no committed LEF: {lef}")
        committed = lef.read_text()
        with tempfile.TemporaryDirectory() as td:
            fresh = lefview.write(cell_dir, gds, Path(td) / f"{cell}.lef").read_text()
        same = fresh == committed
        if not same:
            diff = list(difflib.unified_diff(committed.splitlines(), fresh.splitlines(),
                                             "committed", "regenerated", lineterm="", n=0))
            lines.append("committed LEF differs from the regenerated one:")
            lines += diff[2:8]
        problems = check_pins(committed, gds, cell, meta["ports"])
        lines += problems
        box.verdict = Verdict(NAME, cell, same and not problems, lines or ["LEF equal and on its shapes"],
                              data={"equal": same, "pin_problems": problems})
    return box.verdict


def add_arguments(p) -> None:
    p.add_argument("--cell", default="ls_inv")
    p.add_argument("--gds", type=Path, help="default build/<cell>/<cell>.gds")
    p.add_argument("--lef", type=Path, help="default the committed views/lef/<cell>.lef")


def run(args) -> Verdict:
    gds = args.gds or BUILD_DIR / args.cell / f"{args.cell}.gds"
    lef = args.lef or lefview.committed_path(args.cell)
    return check(args.cell, gds, lef)
