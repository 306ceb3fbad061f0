"""The maximum-RC extraction of the slow corner (SPEC 2's table, SPEC 2.10; shwing.rcmax, shwing.extract).

The expected factors are computed here from the process specification's numbers as rc_corners.toml
holds them (each layer's RSMETn max / target, and the largest max / target of the area capacitances
naming it), not from its [slow_scale] factors, and the typical values are read here from the kit's
extract file with this module's own reader. A test structure (one wire a layer, Metal1..Metal5, each
with a Magic metal resistor device between two pins, far apart) is extracted at both RCs with Magic's
device resistors and node capacitances: each layer's resistance and capacitance ratio must be its
factor within RATIO_TOL, which a swapped typ/max (ratio 1/f) or a factor applied twice (f^2) misses by
far. Damage comes from the deliberate-test-bug scripts tests/cases/rcmax_*.py (run on copies).
"""
from __future__ import annotations

import re
import shutil
import tomllib
from pathlib import Path

import pytest

from conftest import CASES, apply_patch, load_case, run_case
from shwing import ROOT, extract, layout, rcmax
from shwing.views import liberty as libview

TABLE = ROOT / "flow" / "block" / "rc_corners.toml"
PLANE = {f"Metal{n}": f"metal{n}" for n in range(1, 6)}       # the kit's layer names and Magic planes
CAP_KEYS = ("defaultareacap", "defaultperimeter", "defaultsidewall", "defaultoverlap", "defaultsideoverlap")
RATIO_TOL = 1e-3        # this test's own: ext2spice writes capacitances with 5 significant digits
SQUARES = 60            # each resistor: 30 um long, 0.5 um wide


def expected_factors(table: Path = TABLE) -> dict[str, dict[str, float]]:
    """{layer: {"r", "c"}} from the process specification's rows of the table (not its [slow_scale])."""
    t = tomllib.loads(table.read_text())
    out: dict[str, dict[str, float]] = {}
    for row in t["sheet_resistance"].values():
        out.setdefault(row["layer"], {})["r"] = row["max"] / row["target"]
    for row in t["area_capacitance"].values():
        for layer in row["layers"]:
            out[layer]["c"] = max(out[layer].get("c", 0.0), row["max"] / row["target"])
    return out


def typical_lines(text: str) -> dict[int, tuple[str, list[str], float]]:
    """{line number: (keyword, metal planes named, value)} of the kit extract file's typical variant:
    the `resist` lines of metal planes and every capacitance line."""
    out, block = {}, "*"
    for no, ln in enumerate(text.splitlines(), 1):
        tok = ln.split()
        if not tok or tok[0].startswith("#"):
            continue
        if tok[0] == "variants":
            block = tok[1]
            continue
        if "()" not in block.split(",") and block != "*":
            continue
        if tok[0] == "resist" and re.search(r"/metal\d$", tok[1]):
            out[no] = ("resist", [tok[1].split("/")[1]], float(tok[2]))
        elif tok[0] in CAP_KEYS:
            vi = 3 if tok[0] in CAP_KEYS[:3] else 5
            out[no] = (tok[0], [t for t in tok[1:vi] if re.fullmatch(r"metal\d", t)], float(tok[vi]))
    return out


def kit_extract_text() -> str:
    return (rcmax.magic_dir() / "ihp-sg13g2-extract.tech").read_text()


# ------------------------------------------------------------------------------------ the kit's offer

def test_kit_styles_and_its_high_corner():
    """The kit's extract section has one style, ngspice, with the variants SPEC 2's table is compared
    with; its (hrhc) metal sheet resistances are the process specification's maxima, the values the
    derivation writes (checked in test_derived_values)."""
    text = kit_extract_text()
    styles = re.findall(r"^\s*style\s+(\S+)\s+variants\s+(\S+)", text, re.M)
    assert styles == [("ngspice", "(),(lvs),(hrhc),(lrhc),(hrlc),(lrlc)")]
    hi = re.search(r"^variants \(hrhc\),\(hrlc\)\n(.*?)^variants", text, re.M | re.S).group(1)
    kit_max = {m.group(1): float(m.group(2)) for m in re.finditer(r"resist \(allm\d\)/(metal\d)\s+(\d+)", hi)}
    t = tomllib.loads(TABLE.read_text())
    for row in t["sheet_resistance"].values():
        assert kit_max[PLANE[row["layer"]]] == row["max"], row


# ------------------------------------------------------------------------------------ derived file

@pytest.fixture(scope="module")
def derived(tmp_path_factory) -> rcmax.Derived:
    return rcmax.derive(tmp_path_factory.mktemp("rcmax"))


def test_derived_values(derived):
    """Every line of the derived extract file is the kit's, except the style's name, each metal1..5
    resist line of the typical variant (times that layer's r, rounded to a whole mOhm/sq) and each of
    its capacitance lines naming metal1..5 and no TopMetal plane (times the largest c of the planes
    named); contacts, vias and every other line are the kit's."""
    kit = kit_extract_text().splitlines()
    got = derived.extract_file.read_text().splitlines()
    assert got[0].startswith("# Derived by shwing.rcmax")
    got = got[1:]
    assert len(got) == len(kit)
    f = expected_factors()
    by_plane = {PLANE[l]: v for l, v in f.items()}
    typ = typical_lines("\n".join(kit))
    changed = 0
    for no, (a, b) in enumerate(zip(kit, got), 1):
        if a.split()[:1] == ["style"]:
            assert b.split()[1] == rcmax.STYLE and a.split()[1] == "ngspice"
            continue
        entry = typ.get(no)
        scaled = (entry and entry[1] and set(entry[1]) <= set(by_plane))
        if not scaled:
            assert a == b, (no, a, b)
            continue
        key, planes, old = entry
        new = float(b.split()[2 if key == "resist" else (3 if key in CAP_KEYS[:3] else 5)])
        if key == "resist":
            assert new == round(old * by_plane[planes[0]]["r"]), (no, a, b)
        else:
            # the table's factors are max/target written with 6 decimals (within 1e-6, its own check)
            assert new == pytest.approx(old * max(by_plane[p]["c"] for p in planes), rel=2e-6), (no, a, b)
        changed += 1
    assert changed == len(derived.changes) > 0
    assert derived.kept_layers == ["TopMetal1", "TopMetal2"]


# ------------------------------------------------------------------------------------ test structure

@pytest.fixture(scope="module")
def structure(tmp_path_factory) -> Path:
    """One wire a layer (Metal1..Metal5): 10 um of metal, a 30 x 0.5 um Magic metal resistor, 10 um of
    metal, a pin at each end; 11 um apart (beyond the extract style's sidehalo of 8 um)."""
    out = tmp_path_factory.mktemp("rc_structure")
    d = layout.Drawing("rc_wires", 60, 60)
    for i in range(1, 6):
        x = 2 + (i - 1) * 11
        d.add(f"m{i}", x, 2, x + 0.5, 12)
        d.add(f"rm{i}", x, 12, x + 0.5, 42)
        d.add(f"m{i}", x, 42, x + 0.5, 52)
        d.pin(f"A{i}", f"m{i}", x, 2, x + 0.5, 2.5, "inout")
        d.pin(f"B{i}", f"m{i}", x, 51.5, x + 0.5, 52, "inout")
    gds = out / "rc_wires.gds"
    tcl = out / "draw.tcl"
    tcl.write_text(layout.render_tcl(d, gds))
    cp = extract.run_magic(tcl, out, "draw.log")
    assert cp.returncode == 0 and gds.is_file(), cp.stdout
    return gds


def extract_structure(gds: Path, work: Path, derived_tech: rcmax.Derived | None) -> dict[str, dict[str, float]]:
    """Magic's device resistance (ohm) and pin-node capacitance (fF) of each layer's wire of the test
    structure, with the kit's technology (None) or a derived one loaded."""
    work.mkdir(parents=True, exist_ok=True)
    net = work / "rc_wires.spice"
    prelude = None
    if derived_tech is not None:
        prelude = [f"tech load {derived_tech.tech} -noprompt", f"extract style {derived_tech.style}"]
    steps = ["extract all", "ext2spice cthresh 0", f"ext2spice -o {net}"]
    cp, log = extract._run(extract._script(gds, "rc_wires", work, steps, prelude), work, "rc_wires")
    bad = extract._problems(cp, [f"gds read {gds}", "load rc_wires"] + steps, prelude)
    assert not bad, bad
    out: dict[str, dict[str, float]] = {}
    for ln in net.read_text().splitlines():
        m = re.match(r"R\d+ B(\d) A(\d) (\S+)$", ln)
        if m and m.group(1) == m.group(2):
            out.setdefault(f"Metal{m.group(1)}", {})["r"] = float(m.group(3))
        m = re.match(r"C\d+ A(\d) \S+ (\S+)f$", ln)
        if m:
            out.setdefault(f"Metal{m.group(1)}", {})["c"] = float(m.group(2))
    assert sorted(out) == sorted(PLANE) and all(len(v) == 2 for v in out.values()), out
    return out


def ratio_problems(typ: dict, mx: dict, factors: dict) -> list[str]:
    """Each layer and kind whose max/typ ratio is not its factor within RATIO_TOL."""
    bad = []
    for layer in sorted(factors):
        for k in ("r", "c"):
            ratio = mx[layer][k] / typ[layer][k]
            if abs(ratio / factors[layer][k] - 1) > RATIO_TOL:
                bad.append(f"{layer}.{k}: ratio {ratio:.5f}, factor {factors[layer][k]:.5f}")
    return bad


@pytest.fixture(scope="module")
def structure_typ(structure, tmp_path_factory):
    return extract_structure(structure, tmp_path_factory.mktemp("st_typ"), None)


def test_structure_ratios_are_the_factors(structure, structure_typ, derived, tmp_path):
    """Each layer's resistor and capacitance at maximum RC over typical is that layer's factor; the
    typical resistance is the kit file's sheet resistance times the squares (read here)."""
    mx = extract_structure(structure, tmp_path / "max", derived)
    assert ratio_problems(structure_typ, mx, expected_factors()) == []
    typ_rs = {p[0]: v for k, p, v in typical_lines(kit_extract_text()).values() if k == "resist"}
    for layer, plane in PLANE.items():
        assert structure_typ[layer]["r"] == pytest.approx(typ_rs[plane] * 1e-3 * SQUARES, rel=1e-6)
    # the checker itself: typ and max swapped, or the factors applied twice, fail every layer
    swapped = ratio_problems(mx, structure_typ, expected_factors())
    assert len(swapped) == 2 * len(PLANE), swapped
    twice = {l: {k: v[k] ** 2 for k in v} for l, v in expected_factors().items()}
    assert len(ratio_problems(structure_typ, mx, twice)) == 2 * len(PLANE)


@pytest.mark.parametrize("plane,kind,factor", [("metal2", "r", "1.170455"), ("metal4", "c", "1.205882"),
                                               ("metal1", "r", "0.814815")])
def test_one_layer_wrong_alone_fails(structure, structure_typ, derived, tmp_path, plane, kind, factor):
    """A derived file with one layer's factor applied twice (or undone: 110/135) fails the RC check on that
    layer and kind alone."""
    d = rcmax.derive(tmp_path / "tech")          # a fresh derivation; its extract file is damaged below
    cp = run_case(CASES / "rcmax_layer_factor.py", d.extract_file, plane, kind, factor)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    mx = extract_structure(structure, tmp_path / "max", d)
    bad = ratio_problems(structure_typ, mx, expected_factors())
    layer = plane.replace("metal", "Metal")
    assert [b.split(":")[0] for b in bad] == [f"{layer}.{kind}"], bad


# ------------------------------------------------------------------------------------ ls_inv netlists

def _elements(text: str) -> dict[str, float]:
    """{"<node> <node> R|C": value} (nodes sorted; Magic's element numbering and node order may differ
    between runs)."""
    out = {}
    for ln in text.splitlines():
        m = re.match(r"([RC])\S* (\S+) (\S+) (\S+?)f?$", ln)
        if m:
            out[" ".join(sorted(m.group(2, 3))) + " " + m.group(1)] = float(m.group(4))
    return out


def _net_caps(elements: dict[str, float]) -> dict[str, float]:
    """Each net's (node name before the first '.') total capacitance to every other net."""
    out: dict[str, float] = {}
    for k, v in elements.items():
        *nodes, kind = k.split()
        if kind == "C":
            for n in nodes:
                out[n.split(".")[0]] = out.get(n.split(".")[0], 0.0) + v
    return out


def test_ls_inv_netlists(ls_inv_nets):
    """ls_inv at both RCs: each netlist's first line names its RC; the same elements (by kind and
    nodes); every resistor at maximum RC at least the typical one and at most the greatest r (its metal
    part is scaled, its contacts are not), some larger by more than 1 %; every net's total capacitance
    larger by more than 5 % and by less than the greatest c squared (a factor applied twice). Exact
    factors are checked on the test structure above: Magic splits fringe capacitance between coupling
    and substrate in a way not linear in the coefficients, so a net of ls_inv grows by 12 to 23 %
    against c = 1.2059 (Y 1.230, VDD 1.175, VSS 1.168, A 1.123 in a one-off run of both extractions on
    2026-12-17, not kept)."""
    typ, mx = ls_inv_nets["typ"], ls_inv_nets["slow"]
    assert extract.netlist_rc(typ) == "typical" and extract.netlist_rc(mx) == "maximum"
    assert mx.name == "ls_inv.maxrc.pex.spice"
    assert "Metal1 R x1.227273 C x1.205882" in mx.read_text().splitlines()[0]
    a, b = _elements(typ.read_text()), _elements(mx.read_text())
    assert sorted(a) == sorted(b) and a
    f = expected_factors()
    r_top = max(v["r"] for v in f.values())
    c_top = max(v["c"] for v in f.values())
    grew = 0
    for k in a:
        if k.endswith(" R"):
            assert a[k] <= b[k] <= a[k] * r_top * (1 + RATIO_TOL), (k, a[k], b[k])
            grew += b[k] > 1.01 * a[k]
    assert grew >= 3, grew
    ca, cb = _net_caps(a), _net_caps(b)
    assert sorted(ca) == ["A", "VDD", "VSS", "Y"], ca
    for n in ca:
        assert 1.05 * ca[n] < cb[n] < c_top ** 2 * ca[n], (n, ca[n], cb[n])


# ------------------------------------------------------------------------------------ fail closed

def _table_copy(tmp_path: Path) -> Path:
    (tmp_path / "flow" / "block").mkdir(parents=True)
    dst = tmp_path / "flow" / "block" / "rc_corners.toml"
    shutil.copy(TABLE, dst)
    return dst


def _refused(ls_inv_gds, out: Path, table: Path | None, match: str) -> None:
    with pytest.raises(extract.ExtractError, match=match):
        extract.extract_pex(ls_inv_gds, "ls_inv", out, "maximum", rc_table=table)
    assert not extract.pex_path(out, "ls_inv", "maximum").exists()
    assert not extract.pex_path(out, "ls_inv", "typical").exists()


def test_missing_table_fails(ls_inv_gds, tmp_path):
    _refused(ls_inv_gds, tmp_path / "out", tmp_path / "absent.toml",
             r"maximum-RC technology of ls_inv: maximum-RC factor table .*absent.toml")


def test_garbled_table_fails(ls_inv_gds, tmp_path):
    table = _table_copy(tmp_path)
    cp = run_case(CASES / "rcmax_table_garble.py", table)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    _refused(ls_inv_gds, tmp_path / "out", table, r"maximum-RC factor table .*TOMLDecodeError")


def test_one_table_factor_off_fails(ls_inv_gds, tmp_path):
    """The block's own case: Metal3's capacitance factor 2.6e-6 off max/target; the derivation reads
    the table through the block's check and refuses it, naming Metal3.c."""
    table = _table_copy(tmp_path)
    apply_patch(CASES / "block_rc_slow_factor.patch", tmp_path)
    _refused(ls_inv_gds, tmp_path / "out", table, r"Metal3\.c: table 1\.205885")


def test_kit_extract_missing_or_not_understood_fails(ls_inv_gds, tmp_path, monkeypatch):
    kit = tmp_path / "magic"
    shutil.copytree(rcmax.magic_dir(), kit)
    monkeypatch.setattr(rcmax, "magic_dir", lambda: kit)
    cp = run_case(CASES / "rcmax_kit_extract_keyword.py", kit / "ihp-sg13g2-extract.tech")
    assert cp.returncode == 0, cp.stdout + cp.stderr
    _refused(ls_inv_gds, tmp_path / "out1", None, r"keyword 'areacap' not understood")
    (kit / "ihp-sg13g2-extract.tech").unlink()
    _refused(ls_inv_gds, tmp_path / "out2", None, r"kit Magic technology file not found: .*ihp-sg13g2-extract.tech")


def test_derivation_skipped_fails(ls_inv_gds, tmp_path, monkeypatch):
    """The kit's technology loaded in place of the derived one: it has no style shwing_maxrc (Magic
    prints a refusal and keeps ngspice()), so the style check fails and so does the extraction."""
    case = load_case(CASES / "rcmax_kit_style_kept.py")
    monkeypatch.setattr(rcmax, "derive", case.derive)
    _refused(ls_inv_gds, tmp_path / "out", None, r"extract style in use ngspice\(\), not shwing_maxrc\(\)")


def test_topmetal_is_refused(tmp_path):
    """A layout that draws TopMetal1 (no factor in the table) is refused at maximum RC, not extracted
    with TopMetal1 typical."""
    d = layout.Drawing("tm", 20, 20)
    d.add("m6", 2, 2, 12, 4)
    d.pin("T", "m6", 2, 2, 3, 4, "inout")
    gds = tmp_path / "tm.gds"
    (tmp_path / "draw.tcl").write_text(layout.render_tcl(d, gds))
    assert extract.run_magic(tmp_path / "draw.tcl", tmp_path, "draw.log").returncode == 0
    with pytest.raises(extract.ExtractError, match="tm draws TopMetal1, which the maximum-RC technology keeps"):
        extract.extract_pex(gds, "tm", tmp_path / "out", "maximum")


def test_unity_table_gives_the_typical_netlist(ls_inv_gds, ls_inv_pex, tmp_path):
    """With every max at its target (factors 1) the maximum-RC extraction equals the typical one below
    the header: loading the derived technology changes nothing else."""
    table = _table_copy(tmp_path)
    cp = run_case(CASES / "rcmax_table_unity.py", table)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    mx = extract.extract_pex(ls_inv_gds, "ls_inv", tmp_path / "out", "maximum", rc_table=table)
    a = ls_inv_pex.read_text()
    b = Path(mx.netlist).read_text()
    assert a.startswith("* shwing.extract: interconnect RC typical")
    assert b.startswith("* shwing.extract: interconnect RC maximum") and "Metal1 R x1.000000 C x1.000000" in b
    assert _elements(a) == _elements(b) and _elements(a)
    devices = [[ln for ln in x.splitlines() if ln.startswith(("X", ".subckt", ".ends"))] for x in (a, b)]
    assert devices[0] == devices[1] and len(devices[0]) == 4


def test_rc_word_and_corner_pairs():
    assert {c: extract.corner_rc(c) for c in ("typ", "slow")} == {"typ": "typical", "slow": "maximum"}
    with pytest.raises(extract.ExtractError, match="interconnect RC 'max' is not one of"):
        extract.extract_pex("x.gds", "x", "out", "max")


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_parasitics_without_rc_line_refused(ls_inv_nets, tmp_path, corner):
    """A corner's extraction with its RC line removed (tests/cases/pex_drop_rc_line.py) holds resistors and
    capacitors of no stated RC: refused for characterization at that corner, the other corner's netlist
    passing; the schematic (no R or C) passes; the sim gate's check (liberty=False) takes it."""
    copy = tmp_path / "ls_inv.pex.spice"
    shutil.copy(ls_inv_nets[corner], copy)
    cp = run_case(CASES / "pex_drop_rc_line.py", copy)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    nets = dict(ls_inv_nets, **{corner: copy})
    bad = extract.corner_problems(nets, liberty=True)
    assert len(bad) == 1 and bad[0].startswith(f"{corner}: netlist {copy} holds resistors or capacitors"), bad
    with pytest.raises(ValueError, match="holds resistors or capacitors"):
        libview.characterize_cells({"ls_inv": nets}, tmp_path / "char")
    assert extract.corner_problems(nets) == []
    schematic = {c: ROOT / "cells" / "ls_inv" / "ls_inv.spice" for c in ("typ", "slow")}
    assert extract.corner_problems(schematic, liberty=True) == []
