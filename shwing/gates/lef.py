"""LEF gate (SPEC 2.3, 7.6, 8.6, 8.8): the committed LEF equals the one regenerated from the GDS, every
pin shape of the committed LEF lies on the GDS's metal of that pin's net, on the layer it names, and every
signal pin's antenna figures equal the layout's.

The antenna term is computed apart from the writer (which traces the GDS with KLayout): Magic extracts
the GDS with the kit's Magic technology (shwing.extract.extract_lvs), and for each signal pin the gate
area is the sum of W·L of the MOS devices whose gate is on the pin's net, the diffusion area the sum of
Magic's AD and AS of the terminals on that net (Magic shares a diffusion between the devices on it; the
sums reproduce the kit's own LEF on kit cells, tests/test_lef.py). Each figure must be written, on each
layer of the pin's ports, with ANTENNAMODEL OXIDE1 before a gate area, and a figure the layout does not
have must be absent. A device other than a MOS in Magic's netlist, a signal pin Magic does not bring out,
or one that reaches no gate and no diffusion, leaves the check unable to run (never a zero).

Limits: the text equality is SPEC 2.3's and is exact. The SIZE check (SIZE against the prBoundary) is
the gate's own, with 1e-6 µm for the float rounding of the LEF's three decimals (the SPEC gives no
tolerance here; any real difference is at least one 0.005 µm grid step). A pin shape must lie wholly on
its net's metal, with no tolerance. An antenna figure must equal the layout's to the LEF's printed
precision: within half a unit of its fourth decimal (AREA_TOL), the precision the kit's LEF prints.
Layer numbers are read by name from the kit's layer map (shwing.pdk.layer), never written here.
"""
from __future__ import annotations

import difflib
import re
import tempfile
from decimal import Decimal
from pathlib import Path

import klayout.db as kdb

from shwing import BUILD_DIR, CELLS_DIR, pdk
from shwing.verdict import Verdict, timed
from shwing.views import lef as lefview

NAME = "lef"
HELP = "committed LEF equals the regenerated one; LEF pins lie on their GDS shapes; antenna figures are the layout's"

# LEF layer names of the metals a pin may be on; each one's drawing, pin and text layers are read from
# the kit's layer map by name (e.g. "Metal1.drawing", 8/0 in the kit's map)
LEF_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
SIZE_TOL = 1e-6      # µm, the gate's own: float rounding of the LEF's three decimals (see the docstring)
# Antenna figures: the gate's own limit, half a unit of the fourth decimal in µm², the precision the kit's
# LEF prints (its figures reproduced at it in tests/test_lef.py); not taken from the writer, so a writer
# that printed fewer decimals would fail here
AREA_TOL = Decimal("0.00005")
ANTENNA_KINDS = ("ANTENNAGATEAREA", "ANTENNADIFFAREA")
MOS_PARAMS = {"w", "l", "ad", "as", "pd", "ps"}     # Magic's MOS parameters in the kit's technology
# The statements a PIN may hold outside its PORTs besides the ANTENNA ones (LEF 5.7; the kit's cells use
# NETEXPR on their supplies): any other line there is unread, and fails the parse.
PIN_STATEMENT = re.compile(r"(DIRECTION|USE|SHAPE|NETEXPR|PROPERTY)\s+[^;]*;$")
SI = {"": 0, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}


def layer_numbers(lef_layer: str) -> dict[str, tuple[int, int]]:
    """{'drawing', 'pin', 'text'} -> (GDS layer, datatype) of a LEF metal, from the kit's layer map."""
    return {p: pdk.layer(f"{lef_layer}.{p}") for p in ("drawing", "pin", "text")}


def parse_lef(text: str) -> dict:
    """Macros of a LEF file: {name: {'size': (w, h), 'pins': {pin: [(layer, (x1, y1, x2, y2))]},
    'antenna': {pin: [(keyword, value, layer)]}}}, with ('ANTENNAMODEL', model, None) for a model line.
    Any statement inside a PORT that is not LAYER or RECT, any ANTENNA statement of another form, and any
    other statement of a PIN but PIN_STATEMENT's, fails the parse (no silent skip)."""
    macros: dict = {}
    lines = [ln.split("#", 1)[0].strip() for ln in text.splitlines()]
    i, n = 0, len(lines)
    while i < n:
        m = re.match(r"MACRO\s+(\S+)$", lines[i])
        if not m:
            i += 1
            continue
        name = m.group(1)
        mac = {"size": None, "pins": {}, "antenna": {}}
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
                antenna = mac["antenna"].setdefault(pin, [])
                layer = None
                in_port = False
                i += 1
                while i < n and lines[i] != f"END {pin}":
                    ln = lines[i]
                    if ln == "PORT":
                        in_port = True
                    elif ln == "END":
                        in_port = False
                    elif ln.startswith("ANTENNA") and not in_port:
                        am = re.match(r"(ANTENNA[A-Z]+)\s+(\S+)\s+LAYER\s+(\S+)\s*;$", ln)
                        mm = re.match(r"ANTENNAMODEL\s+(\S+)\s*;$", ln)
                        if mm:
                            antenna.append(("ANTENNAMODEL", mm.group(1), None))
                        elif am and re.fullmatch(r"\d+(\.\d+)?", am.group(2)):
                            antenna.append((am.group(1), am.group(2), am.group(3)))
                        else:
                            raise ValueError(f"unparsed antenna line of {name}/{pin}: {ln}")
                    elif in_port:
                        lm = re.match(r"LAYER\s+(\S+)\s*;$", ln)
                        rm = re.match(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s*;$", ln)
                        if lm:
                            layer = lm.group(1)
                        elif rm and layer:
                            shapes.append((layer, tuple(float(v) for v in rm.groups())))
                        elif ln:
                            raise ValueError(f"unparsed line in PORT of {name}/{pin}: {ln}")
                    elif ln and not PIN_STATEMENT.match(ln):
                        raise ValueError(f"unparsed line of {name}/{pin}: {ln}")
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


def _si(value: str, exponent: int) -> Decimal:
    """A SPICE number with its scale suffix ('0.74u', '0.2516p') in units of 10**exponent."""
    m = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-z]?)", value)
    if not m or m.group(2) not in SI:
        raise ValueError(f"unreadable number in Magic's netlist: {value}")
    return Decimal(m.group(1)).scaleb(SI[m.group(2)] - exponent)


def magic_antenna(gds: Path, cell: str, workdir: Path) -> dict[str, tuple[Decimal, Decimal]]:
    """{port: (gate area, diffusion area) in µm²} from Magic's extraction of the GDS (see the module's
    docstring). Any device line that is not a MOS with Magic's W, L, AD, AS, PD and PS is refused."""
    from shwing import extract, spice
    ex = extract.extract_lvs(gds, cell, workdir)
    body = spice.subckt_body(Path(ex.netlist).read_text(), cell)
    if body is None:
        raise ValueError(f"no .subckt {cell} in Magic's netlist")
    out = {p: [Decimal(0), Decimal(0)] for p in ex.ports}
    for ln in body:
        tok = ln.split()
        params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
        nodes = [t for t in tok[1:] if "=" not in t]
        if not tok[0].upper().startswith("X") or set(params) != MOS_PARAMS or len(nodes) != 5:
            raise ValueError(f"device in Magic's netlist that the antenna check does not read: {ln}")
        drain, gate, source = nodes[0], nodes[1], nodes[2]
        if gate in out:
            out[gate][0] += _si(params["w"], -6) * _si(params["l"], -6)
        if drain in out:
            out[drain][1] += _si(params["ad"], -12)
        if source in out:
            out[source][1] += _si(params["as"], -12)
    return {p: (g, d) for p, (g, d) in out.items()}


def within(lef_value: str, layout_value: Decimal) -> bool:
    """A LEF figure equals the layout's to the LEF's printed precision (AREA_TOL)."""
    return abs(Decimal(lef_value) - layout_value) <= AREA_TOL


def check_antenna(lef_text: str, gds: Path, cell: str, meta: dict, workdir: Path) -> list[str]:
    """Problems of the antenna figures of each signal pin against Magic's extraction (see the module's
    docstring). Raises (the gate could not run) when a pin's figures cannot be computed."""
    macros = parse_lef(lef_text)
    if cell not in macros:
        return [f"MACRO {cell} not in the LEF"]
    mac = macros[cell]
    layout = magic_antenna(gds, cell, workdir)
    problems = []
    for pin in meta["ports"]:
        stmts = mac["antenna"].get(pin, [])
        if pin in (meta["power"], meta["ground"]):
            problems += [f"pin {pin}: antenna statement on a supply pin: {k} {v}" for k, v, _ in stmts]
            continue
        if pin not in layout:
            raise ValueError(f"pin {pin} is not a port of Magic's netlist: its antenna figures cannot be computed")
        gate, diff = layout[pin]
        if gate == 0 and diff == 0:
            raise ValueError(f"pin {pin} reaches no gate and no diffusion in Magic's netlist: "
                             "its antenna figures cannot be computed")
        port_layers = sorted({lay for lay, _ in mac["pins"].get(pin, [])})
        for k, v, lay in stmts:
            if k not in ANTENNA_KINDS + ("ANTENNAMODEL",):
                problems.append(f"pin {pin}: {k} is not checked by this gate")
        for kind, want in (("ANTENNAGATEAREA", gate), ("ANTENNADIFFAREA", diff)):
            got = [(v, lay) for k, v, lay in stmts if k == kind]
            if want == 0:
                problems += [f"pin {pin}: {kind} {v} on {lay}, but the layout has none on its net" for v, lay in got]
                continue
            for lay in port_layers:
                on = [v for v, gl in got if gl == lay]
                if not on:
                    problems.append(f"pin {pin}: no {kind} on {lay}; the layout's is {want:.5f} µm²")
                elif len(on) > 1:
                    problems.append(f"pin {pin}: {len(on)} {kind} statements on {lay}")
                elif not within(on[0], want):
                    problems.append(f"pin {pin}: {kind} {on[0]} on {lay} differs from the layout's {want:.5f} µm²")
            problems += [f"pin {pin}: {kind} {v} on {lay}, not a layer of its ports" for v, lay in got
                         if lay not in port_layers]
        if gate != 0:
            models = [(i, v) for i, (k, v, _) in enumerate(stmts) if k == "ANTENNAMODEL"]
            first_gate = next((i for i, (k, _, _) in enumerate(stmts) if k == "ANTENNAGATEAREA"), None)
            if first_gate is not None and (not models or models[0][1] != lefview.ANTENNA_MODEL
                                           or models[0][0] > first_gate):
                problems.append(f"pin {pin}: no ANTENNAMODEL {lefview.ANTENNA_MODEL} before its ANTENNAGATEAREA")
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
        with tempfile.TemporaryDirectory() as td:
            antenna = check_antenna(committed, gds, cell, meta, Path(td))
        lines += antenna
        ok = same and not problems and not antenna
        box.verdict = Verdict(NAME, cell, ok, lines or ["LEF equal, on its shapes, antenna figures the layout's"],
                              data={"equal": same, "pin_problems": problems, "antenna_problems": antenna})
    return box.verdict


def add_arguments(p) -> None:
    p.add_argument("--cell", default="ls_inv")
    p.add_argument("--gds", type=Path, help="default build/<cell>/<cell>.gds")
    p.add_argument("--lef", type=Path, help="default the committed views/lef/<cell>.lef")


def run(args) -> Verdict:
    gds = args.gds or BUILD_DIR / args.cell / f"{args.cell}.gds"
    lef = args.lef or lefview.committed_path(args.cell)
    return check(args.cell, gds, lef)
