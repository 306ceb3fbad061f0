"""Routing tracks (SPEC 3.1a): the kit technology LEF's tracks, what the flow's platform makes instead, the
MAKE_TRACKS script of the routed block, and the Via1 cuts on cell pins that lie off a track.

The technology LEF is the kit's ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef). Each
routing layer's tracks are x (or y) = die origin + OFFSET + k * PITCH, as OpenROAD's make_tracks makes them
from the layer's pitch and offset; a LEF PITCH of one number is both directions' pitch.
"""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

from shwing import pdk

DIRECTIONS = ("HORIZONTAL", "VERTICAL")


@dataclasses.dataclass(frozen=True)
class LefLayer:
    name: str
    direction: str      # HORIZONTAL or VERTICAL
    pitch: float        # µm
    offset: float       # µm


def tech_lef() -> Path:
    return pdk.tech_lef()


def _field(block: str, name: str, layer: str) -> list[str]:
    found = re.findall(rf"^\s*{name}\s+([^;]*?)\s*;", block, flags=re.M)
    if len(found) != 1:
        raise ValueError(f"LEF LAYER {layer}: {len(found)} {name} statements, not 1")
    return found[0].split()


def _number(tok: list[str], name: str, layer: str) -> float:
    if len(tok) != 1:
        raise ValueError(f"LEF LAYER {layer}: {name} {' '.join(tok)!r} is not one number")
    try:
        v = float(tok[0])
    except ValueError:
        raise ValueError(f"LEF LAYER {layer}: {name} {tok[0]!r} is not a number") from None
    return v


def parse_lef_layers(text: str) -> dict[str, LefLayer]:
    """Every TYPE ROUTING layer of a technology LEF with its DIRECTION, PITCH and OFFSET (each present once,
    PITCH and OFFSET one number each, the pitch above 0); any other form raises ValueError."""
    layers: dict[str, LefLayer] = {}
    for m in re.finditer(r"^LAYER\s+(\S+)\s*\n(.*?)^END\s+(\S+)", text, flags=re.M | re.S):
        name, block, end = m.group(1), m.group(2), m.group(3)
        if end != name:
            raise ValueError(f"LEF LAYER {name} ends with END {end}")
        if _field(block, "TYPE", name) != ["ROUTING"]:
            continue
        direction = " ".join(_field(block, "DIRECTION", name))
        if direction not in DIRECTIONS:
            raise ValueError(f"LEF LAYER {name}: DIRECTION {direction!r}")
        pitch = _number(_field(block, "PITCH", name), "PITCH", name)
        offset = _number(_field(block, "OFFSET", name), "OFFSET", name)
        if not pitch > 0:
            raise ValueError(f"LEF LAYER {name}: PITCH {pitch}")
        layers[name] = LefLayer(name, direction, pitch, offset)
    if not layers:
        raise ValueError("no routing layer in the technology LEF")
    return layers


def lef_layers(path: Path | None = None) -> dict[str, LefLayer]:
    """The routing layers of the kit's technology LEF (or of the LEF at path)."""
    return parse_lef_layers(Path(path or tech_lef()).read_text())


def lef_layer(name: str, direction: str, path: Path | None = None) -> LefLayer:
    """One routing layer of the kit's technology LEF, which must run in `direction`."""
    layers = lef_layers(path)
    if name not in layers:
        raise ValueError(f"no routing layer {name} in the technology LEF")
    if layers[name].direction != direction:
        raise ValueError(f"LEF LAYER {name} is {layers[name].direction}, not {direction}")
    return layers[name]


# ------------------------------------------------------------------ make_tracks scripts

MAKE_TRACKS_LINE = re.compile(r"^make_tracks\s+(\S+)((?:\s+-[xy]_(?:offset|pitch)\s+\S+)+)\s*$")


def parse_make_tracks(text: str) -> dict[str, dict[str, float]]:
    """An ORFS make_tracks.tcl as {layer: {x_offset, x_pitch, y_offset, y_pitch}} (µm); any other line, a
    layer twice or a missing option raises ValueError."""
    out: dict[str, dict[str, float]] = {}
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("#"):
            continue
        m = MAKE_TRACKS_LINE.match(s)
        if not m:
            raise ValueError(f"make_tracks script: line not understood: {s!r}")
        tok = m.group(2).split()
        opts = {tok[i][1:]: float(tok[i + 1]) for i in range(0, len(tok), 2)}
        if sorted(opts) != ["x_offset", "x_pitch", "y_offset", "y_pitch"] or len(tok) != 8:
            raise ValueError(f"make_tracks script: {s!r} does not give each offset and pitch once")
        if m.group(1) in out:
            raise ValueError(f"make_tracks script: layer {m.group(1)} twice")
        out[m.group(1)] = opts
    if not out:
        raise ValueError("make_tracks script: no make_tracks line")
    return out


def make_tracks_tcl(layers: dict[str, LefLayer], source: Path) -> str:
    """The routed block's MAKE_TRACKS script: every routing layer of the technology LEF at its pitch and
    offset, both directions (as OpenROAD's make_tracks makes them from the LEF)."""
    lines = [f"# Written by shwing.tracks from {source}: each routing layer's PITCH and OFFSET."]
    for ly in layers.values():
        lines.append(f"make_tracks {ly.name} -x_offset {ly.offset:g} -x_pitch {ly.pitch:g} "
                     f"-y_offset {ly.offset:g} -y_pitch {ly.pitch:g}")
    return "\n".join(lines) + "\n"


def make_tracks_differences(script: dict[str, dict[str, float]], layers: dict[str, LefLayer]) -> list[str]:
    """Differences of a parsed make_tracks script from the technology LEF's layers (each layer once, both
    directions at the layer's pitch and offset, within 1 nm)."""
    diff = []
    for name in sorted(set(script) | set(layers)):
        if name not in script:
            diff.append(f"{name}: no make_tracks line")
            continue
        if name not in layers:
            diff.append(f"{name}: tracks for a layer that is not a routing layer of the LEF")
            continue
        ly = layers[name]
        for ax in ("x", "y"):
            for key, want in ((f"{ax}_pitch", ly.pitch), (f"{ax}_offset", ly.offset)):
                if abs(script[name][key] - want) > 0.5e-3:
                    diff.append(f"{name}: -{key} {script[name][key]:g}, LEF {want:g}")
    return diff


# ------------------------------------------------------------------ the routed block: tracks and pin vias

@dataclasses.dataclass
class Routed:
    """What flow/block/pin_vias.py printed: database units, die, track patterns and Via1 cuts on pins."""
    dbu: int
    die: tuple[int, int, int, int]
    tracks: dict[tuple[str, str], list[tuple[int, int, int]]]     # (layer, X|Y) -> [(origin, count, step)]
    vias: list[dict]                                             # net, inst, master, pin, x, y
    via1_signal: int


def parse_pin_vias(text: str) -> Routed:
    """flow/block/pin_vias.py's output; a missing or unread line raises ValueError."""
    if not re.search(r"^SHWING end$", text, flags=re.M):
        raise ValueError("the pin-via script did not reach its end")
    bad = [ln for ln in text.splitlines() if ln.startswith("SHWING error")]
    if bad:
        raise ValueError(f"the pin-via script: {bad[0]}")
    dbu = re.findall(r"^SHWING dbu (\d+)$", text, flags=re.M)
    die = re.findall(r"^SHWING die (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", text, flags=re.M)
    total = re.findall(r"^SHWING via1_signal (\d+)$", text, flags=re.M)
    if len(dbu) != 1 or len(die) != 1 or len(total) != 1:
        raise ValueError("the pin-via script's dbu, die or via1_signal line not read once")
    tracks: dict = {}
    vias = []
    for ln in text.splitlines():
        if not ln.startswith("SHWING ") or ln.split()[1] in ("dbu", "die", "via1_signal", "end"):
            continue
        m = re.fullmatch(r"SHWING track (\S+) ([XY]) (-?\d+) (\d+) (\d+)", ln)
        if m:
            tracks.setdefault((m.group(1), m.group(2)), []).append(tuple(int(m.group(i)) for i in (3, 4, 5)))
            continue
        m = re.fullmatch(r"SHWING via1 (\S+) (\S+) (\S+) (\S+) (-?\d+) (-?\d+)", ln)
        if m:
            vias.append({"net": m.group(1), "inst": m.group(2), "master": m.group(3), "pin": m.group(4),
                         "x": int(m.group(5)), "y": int(m.group(6))})
            continue
        raise ValueError(f"the pin-via script: line not understood: {ln!r}")
    return Routed(int(dbu[0]), tuple(int(v) for v in die[0]), tracks, vias, int(total[0]))


def track_differences(routed: Routed, layers: dict[str, LefLayer]) -> list[str]:
    """Differences of the routed block's tracks from the technology LEF's: for each routing layer and each
    direction, one pattern whose step is the pitch, whose tracks lie at die origin + OFFSET + k * PITCH,
    and which holds every such track lying at least one pitch inside the die's edges; no tracks on other
    layers. Database units."""
    diff = []
    x0, y0, x1, y1 = routed.die
    for name, ly in layers.items():
        step = round(ly.pitch * routed.dbu)
        off = round(ly.offset * routed.dbu)
        for ax, lo, hi in (("X", x0, x1), ("Y", y0, y1)):
            pats = routed.tracks.get((name, ax), [])
            if len(pats) != 1:
                diff.append(f"{name} {ax}: {len(pats)} track patterns, not 1")
                continue
            origin, count, st = pats[0]
            last = origin + (count - 1) * st
            if st != step:
                diff.append(f"{name} {ax}: step {st}, LEF pitch {step} (database units)")
            elif (origin - lo - off) % step:
                diff.append(f"{name} {ax}: tracks at {origin} + k*{st}, not at die origin + OFFSET {off} + k*{step}")
            else:
                # every LEF track at least one pitch inside the die's edges is there (OpenROAD leaves out
                # a track too close to the edge for a wire)
                first_req = lo + off + -(-(step - off) // step) * step
                last_req = lo + off + ((hi - step - lo - off) // step) * step
                if count < 1 or origin > first_req or last < last_req:
                    diff.append(f"{name} {ax}: tracks {origin}..{last} leave out LEF tracks between "
                                f"{first_req} and {last_req}, one pitch inside the die {lo}..{hi}")
    extra = sorted({n for n, _ in routed.tracks} - set(layers))
    if extra:
        diff.append(f"tracks on layers that are not routing layers of the LEF: {extra}")
    return diff


def on_lef_track(x: int, routed: Routed, layer: LefLayer) -> bool:
    return (x - routed.die[0] - round(layer.offset * routed.dbu)) % round(layer.pitch * routed.dbu) == 0


def on_flow_track(x: int, patterns: list[tuple[int, int, int]]) -> bool:
    return any((x - o) % s == 0 and 0 <= (x - o) // s < n for o, n, s in patterns)


def via_counts(routed: Routed, metal2: LefLayer, kit_masters: set[str], shwing_masters: set[str]) -> dict:
    """Per owner ("shwing", "kit"): Via1 cuts on the cells' signal pins, and those whose centre is off
    the technology LEF's Metal2 tracks (off_lef) and off the Metal2 tracks the flow made (off_flow), with
    the off-LEF-track ones listed. A via on a cell of neither library raises ValueError."""
    flow_m2 = routed.tracks.get((metal2.name, "X"), [])
    out = {k: {"via1_on_pins": 0, "off_lef": 0, "off_flow": 0, "off_lef_vias": []} for k in ("shwing", "kit")}
    for v in routed.vias:
        owner = "shwing" if v["master"] in shwing_masters else "kit" if v["master"] in kit_masters else None
        if owner is None:
            raise ValueError(f"Via1 on {v['inst']} of {v['master']}, a cell of neither library")
        c = out[owner]
        c["via1_on_pins"] += 1
        if not on_lef_track(v["x"], routed, metal2):
            c["off_lef"] += 1
            c["off_lef_vias"].append(f"{v['inst']}/{v['pin']} ({v['master']}) x {v['x'] / routed.dbu:g}")
        if not on_flow_track(v["x"], flow_m2):
            c["off_flow"] += 1
    return out


def lef_macros(path: Path) -> set[str]:
    return set(re.findall(r"^MACRO\s+(\S+)", Path(path).read_text(), flags=re.M))
