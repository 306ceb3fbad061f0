"""Pin tracks (SPEC 3.1a): the rule table's tracks are the kit technology LEF's, read (not retyped) and
refused when the LEF is damaged; a cell whose signal pin holds no Via1 on a track is refused, one grid step
each side; the routed block's MAKE_TRACKS script is the LEF's; the routed tracks and the Via1 counts are
judged on synthetic inputs here (tests/test_block.py plants faults in a routed block's results)."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from conftest import apply_patch, run_case
from shwing import CELLS_DIR, ROOT, layout, pdk, template, tracks
from shwing.gates import block

CASES = ROOT / "tests" / "cases"
KIT_LEF = pdk.stdcell() / "lef" / "sg13g2_tech.lef"


def _own_lef_layer(text: str, name: str) -> dict:
    """The test's own reading of one LAYER block of a LEF: DIRECTION, PITCH, OFFSET as written."""
    block_ = re.search(rf"^LAYER {name}\n(.*?)^END {name}$", text, flags=re.M | re.S).group(1)
    get = lambda key: re.search(rf"^\s*{key}\s+(\S+)\s*;", block_, flags=re.M).group(1)   # noqa: E731
    return {"direction": get("DIRECTION"), "pitch": float(get("PITCH")), "offset": float(get("OFFSET"))}


@pytest.fixture
def damaged_lef(tmp_path, monkeypatch):
    """A function: a copy of the kit's technology LEF damaged by tests/cases/tech_lef_damage.py MODE, made
    the LEF that shwing.tracks reads; the rule table's cache is emptied before and after."""
    def make(mode: str) -> Path:
        copy = tmp_path / "sg13g2_tech.lef"
        shutil.copy(KIT_LEF, copy)
        cp = run_case(CASES / "tech_lef_damage.py", copy, mode)
        assert cp.returncode == 0, cp.stdout + cp.stderr
        monkeypatch.setattr(tracks, "tech_lef", lambda: copy)
        template.table.cache_clear()
        return copy
    yield make
    template.table.cache_clear()


# ------------------------------------------------------------------ the rule table against the LEF

def test_table_tracks_are_the_kit_lefs():
    text = KIT_LEF.read_text()
    m2, m3 = _own_lef_layer(text, "Metal2"), _own_lef_layer(text, "Metal3")
    assert m2["direction"] == "VERTICAL" and m3["direction"] == "HORIZONTAL"
    T = template.value
    assert (T("m2_pitch"), T("m2_offset")) == (m2["pitch"], m2["offset"])
    assert (T("m3_pitch"), T("m3_offset")) == (m3["pitch"], m3["offset"])
    assert T("pin_track_offset") == round(m2["offset"] % m2["pitch"], 3)
    # the pin tracks of a 3-site slice: the LEF's tracks strictly inside it, none on its sides
    sites = 3
    want = [round(m2["offset"] + k * m2["pitch"], 3) for k in range(-2, 10)]
    want = [x for x in want if 0 < x < sites * T("site_w")]
    assert template.pin_tracks(sites) == want == [0.48, 0.96]
    assert template.pin_tracks(1) == []                        # a one-site slice has no inner track
    assert template.m3_track_y(1) == round(m3["offset"] + m3["pitch"], 3)


def test_table_follows_the_lefs_offset(damaged_lef):
    """A LEF whose Metal2 OFFSET is half a site: the table's pin tracks move onto the site centres."""
    damaged_lef("metal2_offset_half_site")
    assert template.value("m2_offset") == 0.24 and template.value("pin_track_offset") == 0.24
    assert template.pin_tracks(3) == [0.24, 0.72, 1.2]


@pytest.mark.parametrize("mode, match", [
    ("metal2_no_offset", r"LEF LAYER Metal2: 0 OFFSET statements"),
    ("metal2_pitch_garbled", r"LEF LAYER Metal2: PITCH '0\.48x' is not a number"),
    ("metal2_horizontal", r"LEF LAYER Metal2 is HORIZONTAL, not VERTICAL"),
    ("metal3_offset_step", r"flipped row's Metal3 tracks would miss"),
    ("cut_in_metal2", r"no routing layer Metal2"),
])
def test_damaged_lef_is_refused(damaged_lef, mode, match):
    damaged_lef(mode)
    with pytest.raises(ValueError, match=match):
        template.table()


def test_missing_lef_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(tracks, "tech_lef", lambda: tmp_path / "gone.lef")
    template.table.cache_clear()
    try:
        with pytest.raises(FileNotFoundError):
            template.table()
    finally:
        template.table.cache_clear()


def test_table_states_the_platforms_tracks():
    """The committed table's platform section is read from make_tracks.tcl: its Metal2 and Metal3 rows."""
    plat = tracks.parse_make_tracks((block.flow_home() / "platforms" / block.PLATFORM / "make_tracks.tcl").read_text())
    doc = template.committed_markdown().read_text()
    for name in ("Metal2", "Metal3"):
        p = plat[name]
        row = [ln for ln in doc.splitlines() if ln.startswith(f"| {name} |")]
        assert len(row) == 1 and f"| {p['x_pitch']:g}, {p['x_offset']:g} |" in row[0], row
    assert plat["Metal2"]["x_pitch"] != template.value("m2_pitch")       # the platform differs (SPEC 3.1a)


# ------------------------------------------------------------------ pins on their tracks

def test_pin_on_track_limits():
    """A Metal1 rectangle exactly pin_via_w round a track and pin_via_h tall holds the Via1; one grid step
    less on either side, or in height, does not."""
    g = template.GRID
    half, h = template.value("pin_via_w") / 2, template.value("pin_via_h")
    for t in template.pin_tracks(3):
        x1, x2 = round(t - half, 3), round(t + half, 3)
        assert template.pin_on_track(x1, 1.0, x2, 1.0 + h, 3) == t
        assert template.pin_on_track(round(x1 + g, 3), 1.0, x2, 1.0 + h, 3) is None
        assert template.pin_on_track(x1, 1.0, round(x2 - g, 3), 1.0 + h, 3) is None
        assert template.pin_on_track(x1, 1.0, x2, round(1.0 + h - g, 3), 3) is None
    # a rectangle round a track on the slice's side holds no pin
    assert template.pin_on_track(round(-half, 3), 1.0, round(half, 3), 1.0 + h, 3) is None


def test_ls_inv_pins_are_on_tracks():
    meta, mod = layout.load_cell(CELLS_DIR / "ls_inv")
    d = mod.generate(meta["params"])
    assert layout.off_track_pins(d) == []
    sites = int(meta["params"]["sites"])
    on = {p.name: template.pin_on_track(p.x1, p.y1, p.x2, p.y2, sites) for p in d.pins if p.use == "signal"}
    assert on == {"A": 0.48, "Y": 0.96}, on


def test_every_library_cell_is_a_slice_on_its_tracks():
    """No cell of the library is exempt from the pin-track check (only LVS test structures in tests/cases
    say `slice = false`), and each one's signal pins hold a Via1 on a track."""
    cells = [p for p in CELLS_DIR.iterdir() if (p / "layout.py").is_file()]
    assert cells
    for cell in cells:
        meta, mod = layout.load_cell(cell)
        assert meta.get("slice", True) is True, cell.name
        assert layout.off_track_pins(mod.generate(meta["params"])) == [], cell.name


@pytest.mark.parametrize("patch", ["pin_y_off_track_left.patch", "pin_y_off_track_right.patch"])
def test_pin_one_grid_step_off_its_track_is_refused(tmp_path, patch):
    shutil.copytree(CELLS_DIR / "ls_inv", tmp_path / "cells" / "ls_inv")
    apply_patch(CASES / patch, tmp_path)
    meta, mod = layout.load_cell(tmp_path / "cells" / "ls_inv")
    assert layout.off_track_pins(mod.generate(meta["params"])) == ["Y"]
    with pytest.raises(ValueError, match=r"signal pins \['Y'\] hold no Via1 on a Metal2 track"):
        layout.build_gds(tmp_path / "cells" / "ls_inv", tmp_path / "build")


# ------------------------------------------------------------------ MAKE_TRACKS against the LEF

def test_make_tracks_script_is_the_lefs():
    text = KIT_LEF.read_text()
    script = tracks.make_tracks_tcl(tracks.lef_layers(), KIT_LEF)
    lines = [ln for ln in script.splitlines() if ln.startswith("make_tracks ")]
    routing = re.findall(r"^LAYER (\S+)\n\s*TYPE\s+ROUTING", text, flags=re.M)
    assert [ln.split()[1] for ln in lines] == routing and "Metal2" in routing
    for ln in lines:
        tok = ln.split()
        own = _own_lef_layer(text, tok[1])
        opts = dict(zip(tok[2::2], map(float, tok[3::2])))
        assert opts == {"-x_offset": own["offset"], "-x_pitch": own["pitch"],
                        "-y_offset": own["offset"], "-y_pitch": own["pitch"]}, ln
    assert tracks.make_tracks_differences(tracks.parse_make_tracks(script), tracks.lef_layers()) == []


def test_make_tracks_one_offset_off_is_named():
    script = tracks.make_tracks_tcl(tracks.lef_layers(), KIT_LEF)
    bad = script.replace("make_tracks Metal2 -x_offset 0 ", "make_tracks Metal2 -x_offset 0.005 ")
    assert bad != script
    diff = tracks.make_tracks_differences(tracks.parse_make_tracks(bad), tracks.lef_layers())
    assert diff == ["Metal2: -x_offset 0.005, LEF 0"], diff


def test_platform_make_tracks_differs_from_the_lef():
    plat = tracks.parse_make_tracks((block.flow_home() / "platforms" / block.PLATFORM / "make_tracks.tcl").read_text())
    diff = tracks.make_tracks_differences(plat, tracks.lef_layers())
    assert "Metal2: -x_pitch 0.42, LEF 0.48" in diff and "Metal3: -y_pitch 0.48, LEF 0.42" in diff, diff


@pytest.mark.parametrize("text", ["", "make_tracks Metal2 -x_offset 0 -x_pitch 0.48\n",
                                  "make_tracks Metal2 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.48\n" * 2,
                                  "set x 1\n"])
def test_make_tracks_garbled_is_refused(text):
    with pytest.raises(ValueError):
        tracks.parse_make_tracks(text)


# ------------------------------------------------------------------ routed tracks and Via1 counts, synthetic

DIE = (0, 0, 150000, 150000)


def _routed(vias=(), shift: dict | None = None) -> tracks.Routed:
    """A routed block whose tracks are OpenROAD's make_tracks of the kit's LEF (first track one pitch in
    when the offset is 0), with `shift` {(layer, axis): units} moving one pattern."""
    pats = {}
    for ly in tracks.lef_layers().values():
        step, off = round(ly.pitch * 1000), round(ly.offset * 1000)
        origin = off if off > 0 else step
        count = (DIE[2] - step - origin) // step + 1
        for ax in "XY":
            pats[(ly.name, ax)] = [(origin + (shift or {}).get((ly.name, ax), 0), count, step)]
    return tracks.Routed(1000, DIE, pats, [dict(v) for v in vias], len(vias))


def test_lef_tracks_routed_pass():
    assert tracks.track_differences(_routed(), tracks.lef_layers()) == []


def test_one_pattern_one_step_off_is_named():
    diff = tracks.track_differences(_routed(shift={("Metal2", "X"): 5}), tracks.lef_layers())
    assert len(diff) == 1 and diff[0].startswith("Metal2 X: tracks at 485 + k*480"), diff


def test_platform_tracks_are_named():
    r = _routed()
    r.tracks[("Metal2", "X")] = [(420, 356, 420)]
    diff = tracks.track_differences(r, tracks.lef_layers())
    assert diff == ["Metal2 X: step 420, LEF pitch 480 (database units)"], diff


def test_missing_tracks_are_named():
    r = _routed()
    del r.tracks[("Metal3", "Y")]
    o, n, s = r.tracks[("Metal4", "X")][0]
    r.tracks[("Metal4", "X")] = [(o, n - 1, s)]                 # the last track inside the die left out
    diff = tracks.track_differences(r, tracks.lef_layers())
    assert len(diff) == 2 and diff[0].startswith("Metal3 Y: 0 track patterns") and \
        diff[1].startswith("Metal4 X: tracks 480..") and "leave out LEF tracks" in diff[1], diff


def _via(master: str, x: int, inst: str = "u1", pin: str = "A") -> dict:
    return {"net": "n", "inst": inst, "master": master, "pin": pin, "x": x, "y": 73920}


@pytest.mark.parametrize("order", [1, -1])
def test_one_via_one_step_off_is_counted_for_its_owner(order):
    """One Via1 on ls_inv one grid step (5 units) off its track among on-track ones: counted for Shwing's
    cells and judged; the same on a kit cell is counted for the kit's and not judged."""
    lef = tracks.lef_layers()
    vias = [_via("ls_inv", 48000, "i0"), _via("ls_inv", 48485, "i1"), _via("sg13g2_inv_1", 96000, "k0")][::order]
    c = tracks.via_counts(_routed(vias), lef["Metal2"], {"sg13g2_inv_1"}, {"ls_inv"})
    assert (c["shwing"]["via1_on_pins"], c["shwing"]["off_lef"], c["shwing"]["off_flow"]) == (2, 1, 1)
    assert (c["kit"]["via1_on_pins"], c["kit"]["off_lef"]) == (1, 0)
    assert c["shwing"]["off_lef_vias"] == ["i1/A (ls_inv) x 48.485"]
    assert block.judge_pin_vias(c) == ["1 of 2 Via1 on Shwing cells' pins off the technology LEF's Metal2 "
                                       "tracks: i1/A (ls_inv) x 48.485"]
    vias = [_via("ls_inv", 48000, "i0"), _via("sg13g2_inv_1", 95995, "k0")][::order]
    c = tracks.via_counts(_routed(vias), lef["Metal2"], {"sg13g2_inv_1"}, {"ls_inv"})
    assert (c["shwing"]["off_lef"], c["kit"]["off_lef"]) == (0, 1)
    assert block.judge_pin_vias(c) == []


def test_off_flow_count_uses_the_flows_tracks():
    """A via on a LEF track where the flow made the platform's 0.42 µm tracks is off the flow's grid."""
    lef = tracks.lef_layers()
    r = _routed([_via("ls_inv", 48000), _via("ls_inv", 50820)])
    r.tracks[("Metal2", "X")] = [(420, 356, 420)]
    c = tracks.via_counts(r, lef["Metal2"], set(), {"ls_inv"})
    assert (c["shwing"]["off_lef"], c["shwing"]["off_flow"]) == (1, 1)     # 50.82 on the flow's only, 48.0 on the LEF's only


def test_via_on_an_unknown_cell_and_no_via_fail():
    lef = tracks.lef_layers()
    with pytest.raises(ValueError, match="a cell of neither library"):
        tracks.via_counts(_routed([_via("mystery", 48000)]), lef["Metal2"], {"sg13g2_inv_1"}, {"ls_inv"})
    c = tracks.via_counts(_routed([]), lef["Metal2"], set(), {"ls_inv"})
    assert block.judge_pin_vias(c) == ["no Via1 on a Shwing cell's pin: the count cannot show where the pins are"]


GOOD_OUTPUT = """OpenROAD
SHWING dbu 1000
SHWING die 0 0 150000 150000
SHWING track Metal2 X 480 312 480
SHWING via1 b\\[0\\] inv0_0 ls_inv Y 44640 76440
SHWING via1_signal 3
SHWING end
"""


def test_pin_via_output_read():
    r = tracks.parse_pin_vias(GOOD_OUTPUT)
    assert r.dbu == 1000 and r.tracks == {("Metal2", "X"): [(480, 312, 480)]} and r.via1_signal == 3
    assert r.vias == [{"net": "b\\[0\\]", "inst": "inv0_0", "master": "ls_inv", "pin": "Y", "x": 44640, "y": 76440}]


@pytest.mark.parametrize("damage", ["no_end", "garbled", "no_dbu", "error"])
def test_pin_via_output_damaged_fails(damage):
    text = {"no_end": GOOD_OUTPUT.replace("SHWING end\n", ""),
            "garbled": GOOD_OUTPUT.replace("SHWING via1 b", "SHWING via1 x b"),
            "no_dbu": GOOD_OUTPUT.replace("SHWING dbu 1000\n", ""),
            "error": GOOD_OUTPUT.replace("SHWING end", "SHWING error: the DEF was not read\nSHWING end")}[damage]
    with pytest.raises(ValueError):
        tracks.parse_pin_vias(text)
