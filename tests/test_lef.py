"""LEF gate (SPEC 2.3, 7.6, 8.6, 8.8): passes on the committed LEF, refuses damaged copies (each of its
three terms on its own: committed == regenerated, every pin shape on its net's GDS metal, every signal
pin's antenna figures the layout's), fails on unreadable input. Damage patches (tests/cases/lef_*.patch)
and the scripts tests/cases/truncate_half.py and tests/cases/lef_antenna_damage.py are applied to copies
of the committed LEF; each must-fail test asserts that the report names the pin, layer or line damaged.

Antenna data: the writer's method (KLayout tracing) reproduces the kit's printed figures on every signal
pin of the kit's cells, and the gate's (Magic's extraction) on several of them; OpenROAD's check_antennas
sees each pin of the committed LEF (a violation on A's net that only A's gate area makes, none on Y's net
that only Y's diffusion area prevents)."""
from __future__ import annotations

import os
import re
import shutil
import tomllib
from decimal import Decimal
from pathlib import Path

import pytest

from shwing import CELLS_DIR, pdk
from shwing.gates import lef as lefgate
from shwing.views import lef as lefview

from conftest import CASES, apply_patch, run_case, without_tool


def test_committed_lef_passes(ls_inv_gds):
    v = lefgate.check("ls_inv", ls_inv_gds, lefview.committed_path("ls_inv"))
    assert v.passed, v.report()
    assert v.data["antenna_problems"] == [], v.report()


PORTS = tomllib.loads((CELLS_DIR / "ls_inv" / "cell.toml").read_text())["ports"]


def damaged_lef(tmp_path: Path, patch: str) -> Path:
    """A copy of the committed LEF in tmp_path with tests/cases/<patch> applied (apply_patch checks its
    deliberate-test-bug header)."""
    shutil.copy(lefview.committed_path("ls_inv"), tmp_path / "ls_inv.lef")
    apply_patch(CASES / patch, tmp_path)
    out = tmp_path / "ls_inv.lef"
    assert out.read_text() != lefview.committed_path("ls_inv").read_text()
    return out


def test_pin_moved_off_its_shape_fails(ls_inv_gds, tmp_path):
    v = lefgate.check("ls_inv", ls_inv_gds, damaged_lef(tmp_path, "lef_pin_off_shape.patch"))
    assert not v.passed and v.ran
    assert "pin A: Metal1 RECT 0.85 1.395 1.11 1.745 is off the GDS shape of A" in v.lines, v.report()


def test_layer_numbers_are_the_kits():
    """Each LEF metal's drawing, pin and text layers are the kit's layer map's, read by name."""
    for name in lefgate.LEF_LAYERS:
        assert lefgate.layer_numbers(name) == {p: pdk.layer(f"{name}.{p}") for p in ("drawing", "pin", "text")}
    assert lefgate.layer_numbers("Metal1")["drawing"] == pdk.layer("Metal1.drawing")


def test_truncated_lef_fails(ls_inv_gds, tmp_path):
    """A LEF cut in half (tests/cases/truncate_half.py; in the committed LEF the cut falls inside PIN Y)
    cannot be read: the gate could not run, and names the cut line it could not parse."""
    lef = tmp_path / "ls_inv.lef"
    shutil.copy(lefview.committed_path("ls_inv"), lef)
    cp = run_case(CASES / "truncate_half.py", lef)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    cut = lef.read_text().splitlines()[-1].strip()
    v = lefgate.check("ls_inv", ls_inv_gds, lef)
    print(v.report())
    assert not v.passed and not v.ran
    assert re.search(rf"unparsed (antenna )?line (in PORT )?of ls_inv/Y: {re.escape(cut)}$", v.report()), v.report()


def test_missing_gds_fails(tmp_path):
    v = lefgate.check("ls_inv", tmp_path / "none.gds", lefview.committed_path("ls_inv"))
    assert not v.passed and not v.ran
    assert v.lines[0] == f"gate could not run: FileNotFoundError: no GDS: {tmp_path / 'none.gds'}", v.report()


def test_missing_lef_fails(ls_inv_gds, tmp_path):
    v = lefgate.check("ls_inv", ls_inv_gds, tmp_path / "none.lef")
    assert not v.passed and not v.ran
    assert f"no committed LEF: {tmp_path / 'none.lef'}" in v.report(), v.report()


def test_pin_on_wrong_layer_fails(ls_inv_gds, tmp_path):
    """Pin Y's port on Metal2, where the GDS has no Y: the gate fails naming pin Y and Metal2."""
    v = lefgate.check("ls_inv", ls_inv_gds, damaged_lef(tmp_path, "lef_pin_wrong_layer.patch"))
    print(v.report())
    assert not v.passed
    assert "pin Y: no Metal2 of net Y in the GDS" in v.data["pin_problems"], v.report()
    assert "pin Y: no Metal2 of net Y in the GDS" in v.lines, v.report()


@pytest.mark.parametrize("patch, pin", [("lef_pin_off_shape.patch", "A"), ("lef_pin_wrong_layer.patch", "Y")])
def test_only_the_damaged_pin_is_reported(ls_inv_gds, tmp_path, patch, pin):
    """One pin of several damaged: the pin term names that pin and no other."""
    problems = lefgate.check_pins(damaged_lef(tmp_path, patch).read_text(), ls_inv_gds, "ls_inv", PORTS)
    assert problems, patch
    assert all(p.startswith(f"pin {pin}: ") for p in problems), problems
    others = [q for q in PORTS if q != pin]
    assert not any(f"pin {q}" in p for p in problems for q in others), problems
    assert lefgate.check_pins(lefview.committed_path("ls_inv").read_text(), ls_inv_gds, "ls_inv", PORTS) == []


def test_equality_term_alone_fails(ls_inv_gds, tmp_path):
    """Pin A's RECT shrunk 0.005 µm, still on A's metal: only the equality term fails, and fails the gate."""
    lef = damaged_lef(tmp_path, "lef_pin_rect_shrunk.patch")
    v = lefgate.check("ls_inv", ls_inv_gds, lef)
    print(v.report())
    assert not v.passed
    assert v.data["equal"] is False
    assert v.data["pin_problems"] == []
    # the diff names the rectangle: committed (-) against regenerated (+)
    assert "-        RECT 0.355 1.395 0.61 1.745 ;" in v.lines, v.report()
    assert "+        RECT 0.35 1.395 0.61 1.745 ;" in v.lines, v.report()


def test_pin_term_alone_fails(ls_inv_gds, tmp_path, monkeypatch):
    """The pin term decides on its own: check_pins names the damaged pin; and with the regenerated LEF
    made equal to the damaged copy (the writer replaced in this test by one that writes that copy), the
    equality term holds and the gate still fails on the pin term."""
    lef = damaged_lef(tmp_path, "lef_pin_off_shape.patch")
    damaged = lef.read_text()
    problems = lefgate.check_pins(damaged, ls_inv_gds, "ls_inv", PORTS)
    assert problems and all(p.startswith("pin A: ") and "off the GDS shape" in p for p in problems), problems

    def write_damaged(cell_dir, gds, path):
        path.write_text(damaged)
        return path
    monkeypatch.setattr(lefgate.lefview, "write", write_damaged)
    v = lefgate.check("ls_inv", ls_inv_gds, lef)
    print(v.report())
    assert v.data["equal"] is True
    assert v.data["pin_problems"] == problems
    assert not v.passed
    assert all(p in v.lines for p in problems), v.report()


# ---- antenna data ----------------------------------------------------------------------------------------

META = tomllib.loads((CELLS_DIR / "ls_inv" / "cell.toml").read_text())
SIGNALS = [p for p in PORTS if p not in (META["power"], META["ground"])]
DAMAGE = CASES / "lef_antenna_damage.py"


def antenna_copy(tmp_path: Path, *args: str) -> Path:
    """A copy of the committed LEF with tests/cases/lef_antenna_damage.py applied (mode and pins in args)."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    lef = tmp_path / "ls_inv.lef"
    shutil.copy(lefview.committed_path("ls_inv"), lef)
    cp = run_case(DAMAGE, lef, *args)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    return lef


def named(problems: list[str]) -> set[str]:
    """The pins the antenna problems name."""
    return {re.match(r"pin (\S+): ", p).group(1) for p in problems}


def test_committed_lef_has_each_pins_antenna_figures():
    """Every signal pin of the committed LEF carries antenna data, and no supply pin does."""
    ant = lefgate.parse_lef(lefview.committed_path("ls_inv").read_text())["ls_inv"]["antenna"]
    for pin in SIGNALS:
        assert any(k in lefgate.ANTENNA_KINDS for k, _, _ in ant[pin]), (pin, ant)
    assert ant[META["power"]] == [] and ant[META["ground"]] == []


@pytest.mark.parametrize("args, pins", [
    (("half", "A"), {"A"}),            # one pin's area halved, the other pin's right
    (("half", "Y"), {"Y"}),
    (("unit", "A", "+"), {"A"}),       # one unit of the fourth decimal past, each side, each kind
    (("unit", "A", "-"), {"A"}),
    (("unit", "Y", "+"), {"Y"}),
    (("unit", "Y", "-"), {"Y"}),
    (("strip",), {"A", "Y"}),          # the antenna lines removed
    (("drop", "Y"), {"Y"}),
    (("swap", "A", "Y"), {"A", "Y"}),  # the two pins' figures exchanged
    (("model", "A"), {"A"}),           # the gate area kept without its ANTENNAMODEL
])
def test_antenna_damage_fails(ls_inv_gds, tmp_path, args, pins):
    """Each damaged copy fails the gate; the antenna term names exactly the damaged pins, and the pin-shape
    term has nothing to say."""
    v = lefgate.check("ls_inv", ls_inv_gds, antenna_copy(tmp_path, *args))
    print(v.report())
    assert not v.passed and v.ran
    assert named(v.data["antenna_problems"]) == pins, v.report()
    assert v.data["pin_problems"] == []
    assert all(p in v.lines for p in v.data["antenna_problems"])


def test_antenna_term_alone_fails(ls_inv_gds, tmp_path, monkeypatch):
    """With the regenerated LEF made equal to a copy whose A figure is halved (the writer replaced in this
    test by one that writes that copy), the equality and pin terms hold and the antenna term fails the gate."""
    damaged = antenna_copy(tmp_path, "half", "A").read_text()

    def write_damaged(cell_dir, gds, path):
        path.write_text(damaged)
        return path
    monkeypatch.setattr(lefgate.lefview, "write", write_damaged)
    v = lefgate.check("ls_inv", ls_inv_gds, tmp_path / "ls_inv.lef")
    print(v.report())
    assert v.data["equal"] is True and v.data["pin_problems"] == []
    assert not v.passed
    assert named(v.data["antenna_problems"]) == {"A"}
    assert any("ANTENNAGATEAREA" in p and "differs from the layout's" in p for p in v.data["antenna_problems"])


@pytest.mark.parametrize("layout, ok", [
    ("0.23404", True), ("0.23396", True),    # just inside half a unit of the fourth decimal, each side
    ("0.23406", False), ("0.23394", False),  # just past it, each side
])
def test_antenna_figure_limit(layout, ok):
    """A printed figure equals the layout's to the LEF's printed precision, no closer and no further."""
    assert lefgate.within("0.234", Decimal(layout)) is ok


def test_pin_without_gate_or_diffusion_could_not_run(ls_inv_gds, tmp_path):
    """With the poly contact gone (tests/cases/gds_drop_polycont.py) pin A reaches neither gate nor
    diffusion: the writer refuses the cell, the gate's own Magic term refuses it, and the gate could not
    run (never a zero figure)."""
    gds = tmp_path / "ls_inv.gds"
    cp = run_case(CASES / "gds_drop_polycont.py", ls_inv_gds, gds, "ls_inv")
    assert cp.returncode == 0, cp.stdout + cp.stderr
    with pytest.raises(ValueError, match="pin A reaches no gate and no diffusion"):
        lefview.write(CELLS_DIR / "ls_inv", gds, tmp_path / "out.lef")
    with pytest.raises(ValueError, match="pin A reaches no gate and no diffusion in Magic's netlist"):
        lefgate.check_antenna(lefview.committed_path("ls_inv").read_text(), gds, "ls_inv", META, tmp_path / "m")
    v = lefgate.check("ls_inv", gds, lefview.committed_path("ls_inv"))
    print(v.report())
    assert not v.passed and not v.ran
    assert "pin A reaches no gate and no diffusion" in v.report()


def test_antenna_without_magic_could_not_run(ls_inv_gds, tmp_path, monkeypatch):
    """Without Magic the antenna term cannot be computed: the gate could not run."""
    without_tool(monkeypatch, tmp_path, "magic")
    v = lefgate.check("ls_inv", ls_inv_gds, lefview.committed_path("ls_inv"))
    print(v.report())
    assert not v.passed and not v.ran
    assert "tool not found on PATH: magic" in v.report()


# ---- the kit's own cells ----------------------------------------------------------------------------------

KIT_LEF = pdk.stdcell() / "lef" / "sg13g2_stdcell.lef"


def kit_macros() -> dict:
    return lefgate.parse_lef(KIT_LEF.read_text())


def kit_supplies(cell: str) -> tuple[str, str]:
    """(power pin, ground pin) of a kit cell, by its LEF's USE POWER and USE GROUND."""
    body = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}$", KIT_LEF.read_text(), re.M | re.S).group(1)
    use = dict(re.findall(r"^  PIN (\S+)\n(?:.*\n)*?    USE (\S+) ;", body, re.M))
    return (next(p for p, u in use.items() if u == "POWER"), next(p for p, u in use.items() if u == "GROUND"))


def kit_figures(stmts: list) -> dict:
    """{kind: printed figure} of a kit pin's Metal1 gate and diffusion areas."""
    return {k: v for k, v, lay in stmts if k in lefgate.ANTENNA_KINDS and lay == lefview.LEF_LAYER}


def test_writer_reproduces_the_kits_antenna_figures():
    """The writer's tracing of the kit's GDS prints, for every signal pin of every kit cell, the kit LEF's
    own Metal1 gate and diffusion areas; where the kit's pin has no other antenna statement, the writer's
    lines are the kit's, in the kit's order."""
    macros = kit_macros()
    pins = same_lines = 0
    for cell, mac in macros.items():
        areas = lefview.antenna_areas(pdk.stdcell_gds(), cell)
        for pin, stmts in mac["antenna"].items():
            if pin in kit_supplies(cell):
                continue
            ours = lefview.antenna_lines(pin, areas[pin])
            ours_parsed = [(m.group(1), m.group(2)) for m in
                           (re.match(r"\s*(ANTENNA\w+) (\S+)", ln) for ln in ours)]
            assert {k: v for k, v in ours_parsed if k != "ANTENNAMODEL"} == kit_figures(stmts), (cell, pin, ours)
            pins += 1
            if all(k in lefgate.ANTENNA_KINDS + ("ANTENNAMODEL",) for k, _, _ in stmts):
                assert ours_parsed == [(k, v) for k, v, _ in stmts], (cell, pin, ours, stmts)
                same_lines += 1
    print(f"{pins} signal pins of {len(macros)} kit cells reproduced, {same_lines} line for line")
    assert len(macros) > 50 and pins > 200 and same_lines > 200


@pytest.mark.parametrize("cell, whole", [
    ("sg13g2_inv_1", True), ("sg13g2_inv_4", True), ("sg13g2_nand2_1", True), ("sg13g2_buf_8", True),
    ("sg13g2_mux2_1", True), ("sg13g2_sighold", True),     # sighold's SH: a gate and a diffusion area
    ("sg13g2_dfrbp_1", False),     # RESET_B also carries ANTENNAPARTIALMETALAREA and ANTENNAMAXAREACAR
])
def test_gate_reproduces_the_kits_antenna_figures(cell, whole, tmp_path):
    """The gate's method (Magic's extraction of the kit's GDS) meets the kit LEF's Metal1 figures of every
    signal pin to the printed precision; on cells whose pins carry no other antenna statement (whole), the
    whole antenna term passes the kit's own LEF."""
    mac = kit_macros()[cell]
    power, ground = kit_supplies(cell)
    layout = lefgate.magic_antenna(pdk.stdcell_gds(), cell, tmp_path / "fig")
    signals = [p for p in mac["pins"] if p not in (power, ground)]
    assert signals
    for pin in signals:
        kit = kit_figures(mac["antenna"][pin])
        assert kit, (cell, pin)
        for kind, want in zip(lefgate.ANTENNA_KINDS, layout[pin]):
            if kind in kit:
                assert lefgate.within(kit[kind], want), (cell, pin, kind, kit[kind], want)
            else:
                assert want == 0, (cell, pin, kind, want)
    others = {k for st in mac["antenna"].values() for k, _, _ in st} - set(lefgate.ANTENNA_KINDS) - {"ANTENNAMODEL"}
    assert (not others) is whole, others
    if whole:
        meta = {"ports": list(mac["pins"]), "power": power, "ground": ground}
        assert lefgate.check_antenna(KIT_LEF.read_text(), pdk.stdcell_gds(), cell, meta, tmp_path / "all") == []


# ---- OpenROAD sees each pin -------------------------------------------------------------------------------

# A wire this long on Metal1 over one ls_inv input passes the technology LEF's Metal1 ANTENNACUMAREARATIO
# with that gate alone, and stays under the limit that a driver's diffusion raises (its PWL); the runs below
# show both.
WIRE = 500.0       # µm


def probe_def(lef_text: str, cell: str = "ls_inv") -> str:
    """A DEF with two instances: block pin a -> long Metal1 wire -> u1/A; u1/Y -> long Metal1 wire ->
    u2/A. The wires end on the centres of the pins' first rectangles read from the LEF under test."""
    mac = lefgate.parse_lef(lef_text)[cell]

    def centre(pin):
        x1, y1, x2, y2 = mac["pins"][pin][0][1]
        return (x1 + x2) / 2, (y1 + y2) / 2
    (ax, ay), (yx, yy) = centre("A"), centre("Y")

    def u(v):
        return int(round(v * 1000))
    x1, x2 = WIRE, 2 * WIRE
    return "\n".join([
        "VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN antenna_probe ;",
        "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {u(x2 + 20)} {u(mac['size'][1])} ) ;",
        "COMPONENTS 2 ;", f" - u1 {cell} + PLACED ( {u(x1)} 0 ) N ;", f" - u2 {cell} + PLACED ( {u(x2)} 0 ) N ;",
        "END COMPONENTS", "PINS 1 ;",
        f" - a + NET a + DIRECTION INPUT + USE SIGNAL + LAYER Metal1 ( -80 -80 ) ( 80 80 ) + PLACED ( 0 {u(ay)} ) N ;",
        "END PINS", "NETS 2 ;",
        f" - a ( PIN a ) ( u1 A ) + ROUTED Metal1 ( 0 {u(ay)} ) ( {u(x1 + ax)} * ) ;",
        f" - y ( u1 Y ) ( u2 A ) + ROUTED Metal1 ( {u(x1 + yx)} {u(yy)} ) ( * {u(ay)} ) ( {u(x2 + ax)} * ) ;",
        "END NETS", "END DESIGN", ""])


def check_antennas(lef: Path, folder: Path) -> dict[str, float]:
    """OpenROAD's check_antennas on the probe design with the LEF: {violated net: its Metal1 cumulative
    area ratio}. The run must end, and its count of violated nets must equal the nets it lists."""
    from shwing import tools
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probe.def").write_text(probe_def(lef.read_text()))
    cp = tools.run(["openroad", "-exit", "-no_init", str(CASES / "antenna_openroad.tcl")], folder, timeout=120,
                   env_extra={"TECH_LEF": str(pdk.stdcell() / "lef" / "sg13g2_tech.lef"), "KIT_LEF": str(KIT_LEF),
                              "CELL_LEF": str(lef.resolve()), "DEF": str(folder / "probe.def")}, log="openroad.log")
    out = cp.stdout
    assert cp.returncode == 0 and "SHWING-DONE" in out, out
    count = re.search(r"\[INFO ANT-0002\] Found (\d+) net violations", out)
    assert count, out
    nets = {}
    for block in re.split(r"^Net: ", out, flags=re.M)[1:]:
        name = block.split()[0]
        ratio = re.search(r"Layer: Metal1\n(?:.*\n)*?\s*Cumulative area ratio:\s*([\d.]+)\n\s*Required ratio:.*"
                          r"\(Cumulative area\) \(VIOLATED\)", block)
        assert ratio, block
        nets[name] = float(ratio.group(1))
    assert len(nets) == int(count.group(1)), out
    return nets


def test_openroad_sees_each_pin(tmp_path):
    """With the committed LEF, OpenROAD finds a violation on A's net (its gate area is read) and none on Y's
    (its diffusion area is read); without the antenna lines it finds none; without Y's it finds Y's net too;
    with A's figure halved, A's net's ratio doubles."""
    committed = lefview.committed_path("ls_inv")
    full = check_antennas(committed, tmp_path / "full")
    stripped = check_antennas(antenna_copy(tmp_path / "s", "strip"), tmp_path / "strip")
    no_y = check_antennas(antenna_copy(tmp_path / "y", "drop", "Y"), tmp_path / "no_y")
    half_a = check_antennas(antenna_copy(tmp_path / "h", "half", "A"), tmp_path / "half_a")
    print({"full": full, "stripped": stripped, "no Y figure": no_y, "A halved": half_a})
    assert set(full) == {"a"}
    assert stripped == {}
    assert set(no_y) == {"a", "y"}
    assert set(half_a) == {"a"} and abs(half_a["a"] / full["a"] - 2) < 0.01
