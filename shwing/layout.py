"""Drawing a slice: shape primitives in µm, the Magic Tcl that paints them, and the Magic run.

A cell's generator (cells/<name>/layout.py) is a pure function of its parameters that returns a
Drawing; shwing.layout renders it through templates/draw.tcl.j2 and runs it with Magic
(shwing.extract.run_magic: `magic -dnull -noconsole` with the kit's magicrc), which writes the GDS.
Magic's layer names are the kit's Magic technology's (ndiff, pdiff, poly, ndiffc, pdiffc, polycont,
psd, psc, nsd, nsc, nwell, m1, via1, m2).
"""
from __future__ import annotations

import dataclasses
import importlib.util
import tomllib
from pathlib import Path

import jinja2

from shwing import extract, pdk, template, tools

DRAW_TIMEOUT = 300      # seconds for Magic to draw one cell

T = template.value


@dataclasses.dataclass(frozen=True)
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        for v in (self.x1, self.y1, self.x2, self.y2):
            if abs(round(v / template.GRID) * template.GRID - v) > 1e-6:
                raise ValueError(f"{self.layer} edge {v} is off the 0.005 µm grid")
        if not (self.x2 > self.x1 and self.y2 > self.y1):
            raise ValueError(f"empty {self.layer} rectangle {self}")


# The Magic contact types a generator paints, with the kit rule of the cut Magic writes into each.
CUT_RULE = {**{t: "Cnt_a" for t in ("ndiffc", "pdiffc", "polycont", "psc", "nsc", "ndc", "pdc", "pc",
                                    "psubstratepcontact", "nsubstratencontact")},
            "via1": "V1_a", **{f"via{n}": "Vn_a" for n in (2, 3, 4)}}


@dataclasses.dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    direction: str     # input, output, inout
    use: str           # signal, power, ground


@dataclasses.dataclass
class Drawing:
    cell: str
    width: float
    height: float
    shapes: list[Rect] = dataclasses.field(default_factory=list)
    pins: list[Pin] = dataclasses.field(default_factory=list)
    hints: list[Rect] = dataclasses.field(default_factory=list)   # mask layers drawn as Magic mask hints

    def hint(self, mask, x1, y1, x2, y2):
        """A mask layer rectangle that Magic does not paint but writes as drawn (its MASKHINTS_<mask>
        property, e.g. PSD for pSD 14/0). Magic 8.3.629 writes only the first rectangle of such a
        property (seen in a run with two; that run's command and date were not recorded), so one rectangle a
        mask is allowed."""
        if any(h.layer == mask for h in self.hints):
            raise ValueError(f"a second {mask} mask hint would be dropped by Magic")
        self.hints.append(Rect(mask, round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3)))

    def add(self, layer, x1, y1, x2, y2):
        rect = Rect(layer, round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3))
        rule = CUT_RULE.get(layer)
        if rule and min(rect.x2 - rect.x1, rect.y2 - rect.y1) < pdk.rule(rule) - 1e-9:
            # Magic's GDS writer puts no cut at all in a contact area smaller than one cut (seen with a
            # 0.155 µm ndiffc drawn by a patched copy of ls_inv's generator and built with
            # shwing.layout.build_gds, 2026-12-17): the contact would vanish unseen.
            raise ValueError(f"{layer} rectangle {rect.x2 - rect.x1:.3f} x {rect.y2 - rect.y1:.3f} µm is "
                             f"smaller than one cut ({rule.replace('_', '.')}): Magic would write no cut")
        self.shapes.append(rect)

    def pin(self, name, layer, x1, y1, x2, y2, direction, use="signal"):
        self.pins.append(Pin(name, layer, round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3),
                             direction, use))


def r(v: float) -> float:
    return round(v, 3)


def contacts(x1: float, x2: float, y1: float, y2: float, size: float, space: float) -> list[tuple]:
    """Square cuts of `size` spaced at least `space`, centred in the box (x1..x2, y1..y2)."""
    def run(a, b):
        n = max(0, int(round((b - a + space) / (size + space), 6)))
        if n == 0:
            return []
        used = n * size + (n - 1) * space
        start = template.snap_down(a + (b - a - used) / 2)
        return [r(start + i * (size + space)) for i in range(n)]
    return [(x, y, r(x + size), r(y + size)) for x in run(x1, x2) for y in run(y1, y2)]


RAILS = {"VSS": (False, "psd", "psc", "ground"), "VDD": (True, "nsd", "nsc", "power")}


def rail_and_tap(d: Drawing, sites: int, name: str) -> None:
    """One of the slice's rails (VSS at y = 0, VDD at the top) on Metal1, with its tap strip of Activ and
    one contact per site, and its pin."""
    top, diff, cut, use = RAILS[name]
    w, yc = d.width, (d.height if top else 0.0)
    half = T("rail_w") / 2
    tap = T("tap_h") / 2
    cnt = pdk.rule("Cnt_a")
    d.add("m1", 0, yc - half, w, yc + half)
    d.add(diff, 0, yc - tap, w, yc + tap)
    for k in range(sites):
        xc = T("tap_cnt_offset") + k * T("tap_cnt_pitch")
        d.add(cut, r(xc - cnt / 2), r(yc - cnt / 2), r(xc + cnt / 2), r(yc + cnt / 2))
    d.pin(name, "m1", 0, yc - half, w, yc + half, "inout", use)


def rails_and_taps(d: Drawing, sites: int) -> None:
    """VSS and VDD rails on Metal1, each with a tap strip of Activ and one contact per site."""
    w = d.width
    for name in ("VSS", "VDD"):
        rail_and_tap(d, sites, name)
    d.add("nwell", -T("nwell_side"), T("nwell_y"), w + T("nwell_side"), T("nwell_top"))
    # The PMOS half's pSD band across the slice and past its sides, as the kit's rows have it (pSD.b
    # at abutment). The p-tap's band is Magic's own: pSD.c1 round the tap Activ, past the sides too.
    side = T("psd_side")
    d.hint("PSD", -side, T("psd_y0"), w + side, T("psd_y1"))


def load_cell(cell_dir: Path):
    """The cell's description (cell.toml) and its generator module."""
    meta = tomllib.loads((cell_dir / "cell.toml").read_text())
    spec = importlib.util.spec_from_file_location(f"shwing_cell_{meta['name']}", cell_dir / "layout.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return meta, mod


def render_tcl(d: Drawing, gds: Path) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                             undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    return env.get_template("draw.tcl.j2").render(cell=extract.tcl_quote(d.cell), shapes=d.shapes, pins=d.pins,
                                                  hints=d.hints, width=d.width, height=d.height,
                                                  gds=extract.tcl_quote(str(gds)))


def off_track_pins(d: Drawing) -> list[str]:
    """Signal pins of a drawing none of whose Metal1 rectangles holds a Via1 centred on one of the LEF's
    Metal2 tracks inside the cell (SPEC 3.1a), sorted."""
    sites = round(d.width / T("site_w"))
    on = {p.name for p in d.pins if p.use == "signal" and p.layer == "m1"
          and template.pin_on_track(p.x1, p.y1, p.x2, p.y2, sites) is not None}
    return sorted({p.name for p in d.pins if p.use == "signal"} - on)


def build_gds(cell_dir: Path, out_dir: Path) -> Path:
    """Draw the cell in cell_dir into out_dir/<cell>.gds through Magic; returns the GDS path. A slice (every
    cell but one whose cell.toml says `slice = false`, as the LVS test structures in tests/cases do) whose
    signal pin holds no Via1 on a pin track is refused (SPEC 3.1a)."""
    meta, mod = load_cell(cell_dir)
    d = mod.generate(meta["params"])
    names = [p.name for p in d.pins]
    if sorted(names) != sorted(meta["ports"]):
        raise ValueError(f"{d.cell}: drawn pins {names} differ from cell.toml ports {meta['ports']}")
    off = off_track_pins(d) if meta.get("slice", True) else []
    if off:
        raise ValueError(f"{d.cell}: signal pins {off} hold no Via1 on a Metal2 track of the kit's technology "
                         "LEF inside the cell (SPEC 3.1a; shwing.template.pin_on_track)")
    d.pins.sort(key=lambda p: meta["ports"].index(p.name))    # Magic's port index = schematic order
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{d.cell}.gds"
    if gds.exists():
        gds.unlink()
    tcl = out_dir / f"{d.cell}_draw.tcl"
    tcl.write_text(render_tcl(d, gds.resolve()))
    cp = extract.run_magic(tcl, out_dir, f"{d.cell}_draw.log", DRAW_TIMEOUT)
    if cp.returncode != 0 or not gds.exists():
        raise tools.ToolError(f"magic did not write {gds.name} (exit {cp.returncode}); "
                              f"see {out_dir / (d.cell + '_draw.log')}")
    return gds
