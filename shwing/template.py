"""The slice template (SPEC 3): one rule table with every number and the rule it answers to.

Layout rule values come from the kit's own DRC rule table (shwing.pdk.rule, keys as M1_b for M1.b);
the row and site come from the kit's standard-cell LEF (SITE CoreSite) and the routing pitches from the
kit's technology LEF, so that a slice sits in the kit's rows. Nothing here retypes a kit number: each
entry is computed from rule values, and the entry names the rules it answers to.

All lengths in µm, on the kit's 0.005 µm grid. y = 0 is the VSS rail's centre line, y = row height the
VDD rail's, as in the kit's cells; NWell is the upper part of the row.
"""
from __future__ import annotations

import dataclasses
import functools
import math
import re
from pathlib import Path

from shwing import pdk, tracks

GRID = 0.005


def snap_up(v: float) -> float:
    return round(math.ceil(round(v / GRID, 6)) * GRID, 3)


def snap_down(v: float) -> float:
    return round(math.floor(round(v / GRID, 6)) * GRID, 3)


@dataclasses.dataclass(frozen=True)
class Entry:
    name: str
    value: float
    rules: tuple[str, ...]     # kit rule names (M1.b) or kit file entries the value answers to
    why: str


def _lef_site() -> tuple[float, float]:
    text = (pdk.stdcell() / "lef" / "sg13g2_stdcell.lef").read_text()
    m = re.search(r"SITE\s+CoreSite.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not m:
        raise ValueError("SITE CoreSite not found in the kit's standard-cell LEF")
    return float(m.group(1)), float(m.group(2))


@functools.lru_cache(maxsize=None)
def _kit_row() -> dict[str, float]:
    """Numbers of the kit's rows, read from the kit's own GDS (numbers, not a cell), so that a slice
    meets kit cells and fillers flush: the lower NWell edge of sg13g2_inv_1, the width of its Metal1
    VSS rail (its Metal1.pin shape), and its two pSD bands (the PMOS half's and the p-tap's), which run
    past the cell's sides. The layers are found by name in the kit's layer map (shwing.pdk.layer)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(pdk.stdcell_gds()))
    cell = ly.cell("sg13g2_inv_1")
    dbu = ly.dbu

    def index(name: str) -> int:      # layer numbers from the kit's layer map, by name
        li = ly.find_layer(*pdk.layer(name))
        if li is None:
            raise ValueError(f"no {name} layer in the kit's standard-cell GDS")
        return li
    nw = cell.bbox_per_layer(index("NWell.drawing"))
    bound = cell.bbox_per_layer(index("prBoundary.boundary"))
    if nw.empty() or bound.empty():
        raise ValueError("no NWell or prBoundary in the kit's sg13g2_inv_1")
    rail = None
    for sh in cell.shapes(index("Metal1.pin")).each():
        b = sh.bbox()
        if b.left <= 0 and b.right >= bound.right and b.bottom < 0 < b.top:
            rail = b
    psd = sorted((sh.bbox() for sh in cell.shapes(index("pSD.drawing")).each()), key=lambda b: b.bottom)
    if rail is None or len(psd) != 2 or not all(b.left < 0 and b.right > bound.right for b in psd):
        raise ValueError("the kit's sg13g2_inv_1 has no VSS rail pin or not two full-width pSD bands")
    return {"nwell_y": round(nw.bottom * dbu, 3), "rail_w": round(rail.height() * dbu, 3),
            "psd_tap_y": round(psd[0].top * dbu, 3), "psd_y0": round(psd[1].bottom * dbu, 3),
            "psd_y1": round(psd[1].top * dbu, 3), "psd_side": round(-psd[1].left * dbu, 3)}


@functools.lru_cache(maxsize=None)
def table() -> dict[str, Entry]:
    r = pdk.rule
    site_w, row_h = _lef_site()
    rows: list[Entry] = []

    def add(name, value, rules, why):
        rows.append(Entry(name, round(value, 3), tuple(rules), why))
        return round(value, 3)

    add("site_w", site_w, ["LEF SITE CoreSite"], "slice width is a whole number of kit sites (SPEC 3.2)")
    add("row_h", row_h, ["LEF SITE CoreSite"], "slice height is a whole number of kit rows (SPEC 3.2)")
    # Tracks (SPEC 3.1a): the kit technology LEF's Metal2 (vertical) and Metal3 (horizontal) tracks, at
    # die origin + OFFSET + k * PITCH. OpenROAD's floorplan puts the rows whole sites and whole rows from
    # the die's origin (seen in the routed block, flow/block/README.md), so inside a slice the tracks lie
    # at OFFSET mod PITCH + k * PITCH, in every orientation the rows allow when the checks below hold.
    lm2 = tracks.lef_layer("Metal2", "VERTICAL")
    lm3 = tracks.lef_layer("Metal3", "HORIZONTAL")
    m2 = add("m2_pitch", lm2.pitch, ["LEF LAYER Metal2 PITCH", "LEF LAYER Metal2 DIRECTION VERTICAL"],
             "slice pitch counted in vertical Metal2 tracks")
    m2_off = add("m2_offset", lm2.offset, ["LEF LAYER Metal2 OFFSET"],
                 "Metal2 tracks at x = die origin + m2_offset + k * m2_pitch")
    if abs(m2 - site_w) > 1e-9:
        raise ValueError("Metal2 pitch and site width differ: the slice pitch rule needs revising")
    m3 = add("m3_pitch", lm3.pitch, ["LEF LAYER Metal3 PITCH", "LEF LAYER Metal3 DIRECTION HORIZONTAL"],
             "horizontal Metal3 tracks")
    m3_off = add("m3_offset", lm3.offset, ["LEF LAYER Metal3 OFFSET"],
                 "Metal3 tracks at y = die origin + m3_offset + k * m3_pitch")
    # Rails: wide Metal1 straps centred on the row edges, shared by abutting rows and by kit cells.
    rail_w = add("rail_w", _kit_row()["rail_w"], ["M1.e", "M1.a", "kit GDS sg13g2_inv_1 VSS rail"],
                 "the kit's rail width, so rails meet kit neighbours flush; wider than M1.e's width, so "
                 "every parallel Metal1 line keeps M1.e from it")
    if rail_w <= r("M1_e_w"):
        raise ValueError("rail narrower than M1.e's width: the rail spacing rule needs revising")
    # Taps: one Activ strip on each rail, its contacts on the site centres.
    tap_h = add("tap_h", snap_up(r("Cnt_a") + 2 * r("Cnt_c")), ["Cnt.a", "Cnt.c", "Act.a"],
                "tap Activ height: one contact and its Activ enclosure on each side")
    add("tap_cnt_pitch", site_w, ["Cnt.b", "LEF SITE CoreSite"],
        "one tap contact per site, centred on it (site pitch > Cnt.a + Cnt.b)")
    add("tap_cnt_offset", site_w / 2, ["LEF SITE CoreSite"], "tap contacts on the site centres: "
        "x = tap_cnt_offset + k * tap_cnt_pitch, clear of the slice's sides")
    kit = _kit_row()
    psd_tap = add("psd_tap_y", kit["psd_tap_y"], ["pSD.c1", "kit GDS sg13g2_inv_1 pSD"],
                  "top of the p-tap's pSD band (the kit's), pSD.c1 over the tap Activ")
    if psd_tap < tap_h / 2 + r("pSD_c1"):
        raise ValueError("the p-tap's pSD band misses pSD.c1")
    psd_y0 = add("psd_y0", kit["psd_y0"], ["pSD.b", "kit GDS sg13g2_inv_1 pSD"],
                 "bottom of the PMOS half's pSD band, where the kit's cells have it, so bands of abutting "
                 "cells meet flush (pSD.b)")
    psd_y1 = add("psd_y1", kit["psd_y1"], ["pSD.d1", "kit GDS sg13g2_inv_1 pSD"],
                 "top of the PMOS half's pSD band: pSD.d1 below the n-tap")
    if psd_y1 > row_h - tap_h / 2 - r("pSD_d1") + 1e-9:
        raise ValueError("the pSD band misses pSD.d1 to the n-tap")
    add("psd_side", kit["psd_side"], ["pSD.b", "kit GDS sg13g2_inv_1 pSD"],
        "both pSD bands run this far past the slice's sides, so abutting slices' bands overlap")
    add("nmos_y0", snap_up(psd_tap + r("pSD_j")), ["pSD.j", "Act.b"],
                  "NMOS Activ bottom: pSD.j from the p-tap's pSD band")
    nw_y = add("nwell_y", _kit_row()["nwell_y"], ["NW.b", "NW.c", "NW.d", "kit GDS sg13g2_inv_1 NWell"],
               "NWell bottom edge where the kit's cells have theirs, so abutting NWells merge without a "
               "notch (NW.b); the device rows below answer to NW.c and NW.d from it")
    add("pmos_y0", snap_up(max(nw_y + r("NW_c"), psd_y0 + r("pSD_i"))), ["NW.c", "pSD.i"],
                  "PMOS Activ bottom: NW.c inside NWell and pSD.i inside the pSD band")
    add("pmos_y1", snap_down(psd_y1 - r("pSD_i")), ["pSD.i"], "PMOS Activ top: pSD.i inside the pSD band")
    add("nmos_y1_max", snap_down(min(nw_y - r("NW_d"), psd_y0 - r("pSD_j"))), ["NW.d", "pSD.j"],
        "NMOS Activ top: NW.d below NWell and pSD.j from the PMOS half's pSD band")
    add("nwell_top", snap_up(row_h + tap_h / 2 + r("NW_e")), ["NW.e"], "NWell top: NW.e over the n-tap")
    add("nwell_side", r("NW_e"), ["NW.e"], "NWell overhang past the slice's side: NW.e over the n-tap, "
        "and abutting slices' NWells merge")
    add("edge_act", snap_up(r("Act_b") / 2), ["Act.b"], "Activ keeps half of Act.b from the slice edge")
    add("edge_poly", snap_up(r("Gat_b") / 2), ["Gat.b"], "GatPoly keeps half of Gat.b from the slice edge")
    add("edge_m1", snap_up(r("M1_b") / 2), ["M1.b"], "Metal1 (but the rails) keeps half of M1.b from the edge")
    # Pin tracks: a signal pin's Metal1 holds a Via1 centred on one of the LEF's Metal2 tracks inside the
    # slice. The tracks on the slice's two sides (x = 0 and the width, when OFFSET mod PITCH is 0) are
    # shared with the neighbours and carry no pin (Metal1 keeps edge_m1 from the sides).
    pin_off = add("pin_track_offset", m2_off % m2, ["LEF LAYER Metal2 OFFSET", "LEF LAYER Metal2 PITCH"],
                  "Metal2 pin tracks inside a slice: x = pin_track_offset + k * m2_pitch, those strictly "
                  "inside the slice's sides")
    if abs((2 * pin_off) % m2) > 1e-9 and abs((2 * pin_off) % m2 - m2) > 1e-9:
        raise ValueError("a mirrored slice's Metal2 tracks would miss the LEF's: the pin track rule needs revising")
    add("pin_via_w", snap_up(r("V1_a") + 2 * r("V1_c")), ["V1.a", "V1.c"],
        "a pin's Metal1 spans at least one Via1 and V1.c across its track")
    add("pin_via_h", snap_up(r("V1_a") + 2 * r("V1_c1")), ["V1.a", "V1.c1"],
        "a pin's Metal1 spans at least one Via1 and V1.c1 along its track")
    # Metal3: reserved horizontal tracks for bias and low-swing nets, each with a free track on either
    # side so no other net runs beside it.
    n3 = int(round(row_h / m3))
    if abs(n3 * m3 - row_h) > 1e-9:
        raise ValueError("the row height is not a whole number of Metal3 pitches: the Metal3 rule needs revising")
    m3_in = m3_off % m3
    if abs((2 * m3_in) % m3) > 1e-9 and abs((2 * m3_in) % m3 - m3) > 1e-9:
        raise ValueError("a flipped row's Metal3 tracks would miss the LEF's: the Metal3 rule needs revising")
    add("m3_tracks", n3, ["LEF LAYER Metal3 PITCH", "LEF LAYER Metal3 OFFSET"],
        "Metal3 tracks in one row: y = m3_offset mod m3_pitch + k * m3_pitch")
    add("m3_bias_track", 2, ["Mn.b"], "Metal3 track of bias nets; tracks 1 and 3 stay free")
    add("m3_lowswing_track", 6, ["Mn.b"], "Metal3 track of low-swing nets; tracks 5 and 7 stay free")
    return {e.name: e for e in rows}


def value(name: str) -> float:
    return table()[name].value


def m3_track_y(k: int) -> float:
    return round(value("m3_offset") % value("m3_pitch") + k * value("m3_pitch"), 3)


def pin_tracks(sites: int) -> list[float]:
    """The LEF's Metal2 tracks strictly inside a slice of `sites` sites (SPEC 3.1a), left to right."""
    w = round(sites * value("site_w"), 3)
    xs = [round(value("pin_track_offset") + k * value("m2_pitch"), 3) for k in range(sites + 1)]
    return [x for x in xs if 0 < x < w - 1e-9]


def pin_on_track(x1: float, y1: float, x2: float, y2: float, sites: int) -> float | None:
    """The first pin track inside the slice on which a Metal1 pin rectangle holds a Via1 (pin_via_w
    across the track, pin_via_h along it), or None."""
    half = value("pin_via_w") / 2
    if y2 - y1 < value("pin_via_h") - 1e-9:
        return None
    for t in pin_tracks(sites):
        if x1 <= t - half + 1e-9 and t + half <= x2 + 1e-9:
            return t
    return None


def render_markdown() -> str:
    lines = ["| name | value (µm) | answers to | why |", "|---|---|---|---|"]
    for e in table().values():
        lines.append(f"| {e.name} | {e.value:g} | {', '.join(e.rules)} | {e.why} |")
    return "\n".join(lines) + "\n"


def platform_tracks_markdown() -> str:
    """What OpenROAD-flow-scripts' ihp-sg13g2 platform makes instead of the LEF's tracks, read from its
    make_tracks.tcl ($FLOW_HOME), and what the routed block does."""
    from shwing.tools import ORFS_PLATFORM as PLATFORM, flow_home
    path = flow_home() / "platforms" / PLATFORM / "make_tracks.tcl"
    plat = tracks.parse_make_tracks(path.read_text())
    lef = tracks.lef_layers()
    lines = [f"## Tracks of the flow's platform (SPEC 3.1a)\n",
             f"OpenROAD-flow-scripts' platform `{PLATFORM}` makes its tracks with `platforms/{PLATFORM}/"
             "make_tracks.tcl` (read when this table is written) instead of the technology LEF's; its "
             "floorplan step sources that file unless MAKE_TRACKS names another. The routed block "
             "(flow/block, `shwing block`) sets MAKE_TRACKS to a script written from the LEF, so it routes "
             "on the LEF's tracks; the block gate reads the tracks back from the final design. x tracks are "
             "the vertical ones (at x = offset + k * pitch from the die's origin).\n",
             "| layer | LEF direction | LEF pitch, offset | platform x pitch, offset | platform y pitch, offset |",
             "|---|---|---|---|---|"]
    for name in sorted(set(lef) | set(plat), key=lambda n: list(lef).index(n) if n in lef else len(lef)):
        ly, p = lef.get(name), plat.get(name)
        cells = [name, ly.direction if ly else "-", f"{ly.pitch:g}, {ly.offset:g}" if ly else "-"]
        cells += [f"{p[f'{a}_pitch']:g}, {p[f'{a}_offset']:g}" if p else "-" for a in ("x", "y")]
        lines.append("| " + " | ".join(cells) + " |")
    m2, pm2 = lef["Metal2"], plat.get("Metal2")
    if pm2:
        a, b = round(m2.pitch * 1000), round(pm2["x_pitch"] * 1000)
        common = a * b // math.gcd(a, b) / 1000
        lines.append(f"\nOn the platform's tracks, a pin on a LEF Metal2 track meets a platform Metal2 track only "
                     f"where both grids meet, every {common:g} µm (when their offsets agree), so most Via1 cuts "
                     "on such pins lie off one of the two grids; the routed block's report gives the counts.")
    return "\n".join(lines) + "\n"


def markdown_document() -> str:
    return ("# Slice template rule table (SPEC 3.1)\n\nWritten by shwing/template.py (`shwing build "
            "--update-views`); every value is computed from the kit's DRC rule table, LEF or GDS when the "
            "table is made. \"answers to\" names the kit's rules (as in the SG13G2 Layout Rules) or the kit "
            "file a number is read from. Lengths in µm; y = 0 is the VSS rail's centre line.\n\n"
            + render_markdown() + "\n" + platform_tracks_markdown())


def committed_markdown() -> Path:
    from shwing import VIEWS_DIR
    return VIEWS_DIR / "slice_template.md"


def write_markdown(path: Path | None = None) -> Path:
    path = path or committed_markdown()
    path.write_text(markdown_document())
    return path
