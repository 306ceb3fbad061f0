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

from shwing import pdk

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


def _lef_pitch(layer: str) -> float:
    text = (pdk.stdcell() / "lef" / "sg13g2_tech.lef").read_text()
    m = re.search(rf"LAYER\s+{layer}\b.*?PITCH\s+([\d.]+)", text, re.S)
    if not m:
        raise ValueError(f"PITCH of {layer} not found in the kit's technology LEF")
    return float(m.group(1))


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
    m2 = add("m2_pitch", _lef_pitch("Metal2"), ["LEF LAYER Metal2 PITCH"],
             "slice pitch counted in vertical Metal2 tracks")
    if abs(m2 - site_w) > 1e-9:
        raise ValueError("Metal2 pitch and site width differ: the slice pitch rule needs revising")
    m3 = add("m3_pitch", _lef_pitch("Metal3"), ["LEF LAYER Metal3 PITCH"], "horizontal Metal3 tracks")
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
    # Pin tracks: the vertical Metal2 tracks run on the site centres; a pin shape covers one of them
    # wide enough for a Via1 with its Metal1 enclosure.
    add("pin_track_offset", site_w / 2, ["LEF SITE CoreSite", "LEF LAYER Metal2 PITCH"],
        "Metal2 pin tracks on the site centres: x = offset + k * m2_pitch")
    add("pin_via_w", snap_up(r("V1_a") + 2 * r("V1_c")), ["V1.a", "V1.c"],
        "a pin's Metal1 spans at least one Via1 and V1.c across its track")
    # Metal3: reserved horizontal tracks for bias and low-swing nets, each with a free track on either
    # side so no other net runs beside it.
    n3 = int(round(row_h / m3))
    add("m3_tracks", n3, ["LEF LAYER Metal3 PITCH"], "Metal3 tracks in one row: y = k * m3_pitch (LEF OFFSET 0)")
    add("m3_bias_track", 2, ["Mn.b"], "Metal3 track of bias nets; tracks 1 and 3 stay free")
    add("m3_lowswing_track", 6, ["Mn.b"], "Metal3 track of low-swing nets; tracks 5 and 7 stay free")
    return {e.name: e for e in rows}


def value(name: str) -> float:
    return table()[name].value


def m3_track_y(k: int) -> float:
    return round(k * value("m3_pitch"), 3)


def pin_tracks(sites: int) -> list[float]:
    return [round(value("pin_track_offset") + k * value("m2_pitch"), 3) for k in range(sites)]


def render_markdown() -> str:
    lines = ["| name | value (µm) | answers to | why |", "|---|---|---|---|"]
    for e in table().values():
        lines.append(f"| {e.name} | {e.value:g} | {', '.join(e.rules)} | {e.why} |")
    return "\n".join(lines) + "\n"


def markdown_document() -> str:
    return ("# Slice template rule table (SPEC 3.1)\n\nWritten by shwing/template.py (`shwing build "
            "--update-views`); every value is computed from the kit's DRC rule table, LEF or GDS when the "
            "table is made. \"answers to\" names the kit's rules (as in the SG13G2 Layout Rules) or the kit "
            "file a number is read from. Lengths in µm; y = 0 is the VSS rail's centre line.\n\n"
            + render_markdown())


def committed_markdown() -> Path:
    from shwing import VIEWS_DIR
    return VIEWS_DIR / "slice_template.md"


def write_markdown(path: Path | None = None) -> Path:
    path = path or committed_markdown()
    path.write_text(markdown_document())
    return path
