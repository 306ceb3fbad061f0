"""DRC gate (SPEC 8.2, 8.8): the kit's run_drc.py, Magic's DRC and the exact cut-size check, each read
from its own reports; the gate passes only when all three pass.

Each kit DRC run takes about 15-20 s (Magic about 1 s, the cut-size script about 3 s, beside it;
`shwing drc --array` on 2026-12-17 took 18.6 s, 1.2 s and 3.4 s), so the runs are module fixtures shared
by the tests: the gate on the cell built from source (conftest's ls_inv_gds, built once a session) and
on its abutment array, on copies built from patched generators (tests/cases/drc_*.patch) or made by a
case script from the built cell (tests/cases/drc_cnt_resize.py), and the probe run that regenerates the
category list. Every damaged layout, report, log or Magic output is a copy that a deliberate-test-bug
script (tests/cases/drc_*.py and truncate_half.py, run with conftest.run_case) damages. Each case
asserts which engine flags it and which does not, so a change in either engine shows, and that the
gate's report names the rule (or the file or line at fault).
"""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import apply_patch, run_case, without_tool
from shwing import CELLS_DIR, ROOT, pdk, template
from shwing.array import build_array, cell_frame
from shwing.cli import main as cli_main
from shwing.gates import drc, magicdrc
from shwing.layout import build_gds
from shwing.verdict import Verdict

CASES = ROOT / "tests" / "cases"
PRB = pdk.layer("prBoundary.boundary")
M1 = pdk.layer("Metal1.drawing")
M1_TEXT = pdk.layer("Metal1.text")
CONT = pdk.layer("Cont.drawing")


def read_gds(gds: Path) -> tuple[kdb.Layout, kdb.Cell]:
    """The layout read with klayout.db, and its first top cell."""
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly, ly.top_cells()[0]


def shapes(ly: kdb.Layout, cell: kdb.Cell, layer: tuple[int, int]) -> kdb.Region:
    """Every shape of layer under cell, through all its instances (not merged)."""
    return kdb.Region(cell.begin_shapes_rec(ly.find_layer(*layer)))


def label_nets(ly: kdb.Layout, top: kdb.Cell, names=("A", "Y")) -> dict[str, kdb.Region]:
    """{label: the merged Metal1 under it} for the Metal1 labels of names in the top cell."""
    m1 = shapes(ly, top, M1).merged()
    nets = {}
    for sh in top.shapes(ly.find_layer(*M1_TEXT)).each():
        if sh.is_text() and sh.text.string in names:
            p = sh.text.trans.disp
            nets[sh.text.string] = m1.interacting(kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
    return nets


def flagged(v) -> dict[str, set[str]]:
    """The rule names each engine flagged in a gate verdict; every engine must have run."""
    e = v.data["engines"]
    assert all(e[k]["ran"] for k in ("klayout", "magic", "cutsize")), v.report()
    return {"klayout": set(e["klayout"]["items"]), "magic": set(e["magic"]["by_rule"]),
            "cutsize": set(e["cutsize"]["items"])}


@pytest.fixture(scope="module")
def clean(ls_inv_gds, tmp_path_factory):
    return drc.check(ls_inv_gds, "ls_inv", run_dir=tmp_path_factory.mktemp("drc_cell"))


@pytest.fixture(scope="module")
def array(ls_inv_gds, tmp_path_factory):
    return drc.check(ls_inv_gds, "ls_inv", run_dir=tmp_path_factory.mktemp("drc_array"), array=True)


def patched_gds(tmp_path_factory, name: str) -> Path:
    """ls_inv built from a copy of its generator with tests/cases/<name>.patch applied (conftest's
    apply_patch checks its deliberate-test-bug header); the project's own cells/ls_inv is not touched."""
    root = tmp_path_factory.mktemp(name)
    shutil.copytree(CELLS_DIR / "ls_inv", root / "cells" / "ls_inv")
    apply_patch(CASES / f"{name}.patch", root)
    assert (root / "cells" / "ls_inv" / "layout.py").read_text() != (CELLS_DIR / "ls_inv" / "layout.py").read_text()
    return build_gds(root / "cells" / "ls_inv", root / "out")


def patched_run(tmp_path_factory, name: str) -> tuple[Path, object]:
    """(GDS, the gate's verdict on it alone) of ls_inv built from tests/cases/<name>.patch."""
    gds = patched_gds(tmp_path_factory, name)
    return gds, drc.check(gds, "ls_inv", run_dir=tmp_path_factory.mktemp(f"{name}_cell"))


@pytest.fixture(scope="module")
def m1b_cut(tmp_path_factory):
    return patched_run(tmp_path_factory, "drc_m1b_cut")


@pytest.fixture
def clean_copy(clean, tmp_path) -> drc.DeckRun:
    """A copy of the clean cell's kit-deck run folder, for damaging."""
    src = Path(clean.data["run_dir"])
    dst = tmp_path / "run"
    shutil.copytree(src, dst)
    return drc.DeckRun(dst, "ls_inv", "ls_inv", clean.data["returncode"], 0.0)


def damage(script: str, *args) -> None:
    """Run tests/cases/<script> (a deliberate-test-bug script) on a copy named in args."""
    cp = run_case(CASES / script, *args)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    print(cp.stdout.strip())


# ------------------------------------------------------------------ passes

def _assert_clean(v) -> None:
    """Every engine ran and passed, and the two DRC engines differ on no rule."""
    print(v.report())
    assert v.passed, v.report()
    assert flagged(v) == {"klayout": set(), "magic": set(), "cutsize": set()}
    assert v.data["only"] == {"klayout": {}, "magic": {}}
    assert not any("engines differ" in ln for ln in v.lines)
    assert v.data["engines"]["magic"]["n_items"] == 0 and not v.data["engines"]["magic"]["findings"]
    assert v.data["engines"]["cutsize"]["cuts"]["Cont"] > 0
    assert set(v.data["seconds"]) == {"array", "klayout", "magic", "cutsize"}


def test_cell_passes(clean):
    _assert_clean(clean)
    assert clean.data["n_items"] == 0
    assert clean.data["n_categories"] == len(drc.read_categories())


def test_array_passes(array):
    _assert_clean(array)
    # 12 copies of 15 cuts, less the tap cuts of the two shared rails (4 copies × 3 taps each), which
    # lie on each other and are merged before they are measured.
    assert array.data["engines"]["cutsize"]["cuts"]["Cont"] == 12 * 15 - 2 * 4 * 3


def test_category_list_is_the_decks(tmp_path):
    """The committed list equals a fresh run's categories (a kit change shows here)."""
    names = drc.generate_categories(tmp_path)
    assert names == drc.read_categories()


# ------------------------------------------------------------------ the array builder

def test_array_builder_tiles_mirrored(ls_inv_gds, tmp_path):
    out = tmp_path / "arr.gds"
    info = build_array(ls_inv_gds, "ls_inv", out, 4, 3)
    ly, _ = read_gds(out)
    top = ly.cell(info["top"])
    cell = ly.cell("ls_inv")
    frame = cell.bbox_per_layer(ly.find_layer(*PRB))
    assert info["frame"] == f"prBoundary {PRB[0]}/{PRB[1]}"
    w, h = frame.width(), frame.height()
    assert (w * ly.dbu, h * ly.dbu) == pytest.approx(info["pitch"])
    assert round(h * ly.dbu, 3) == 3.78 and round(w * ly.dbu / 0.48, 6) == int(round(w * ly.dbu / 0.48))
    seen = {}
    for inst in top.each_inst():
        b = frame.transformed(inst.trans)
        i, j = (b.left - frame.left) // w, (b.bottom - frame.bottom) // h
        assert b == kdb.Box(frame.left + i * w, frame.bottom + j * h,
                            frame.left + (i + 1) * w, frame.bottom + (j + 1) * h)
        seen[(i, j)] = (inst.trans.is_mirror(), inst.trans.angle)   # angle in quarter turns
    assert len(seen) == 12
    # Columns R0, R0, MY, R0 along a row (right-left, right-right and left-left edges), R0 / MX up a
    # column; a mirrored column in a mirrored row is MX·MY = R180.
    for (i, j), orient in seen.items():
        want = {(0, 0): (False, 0), (1, 0): (True, 2), (0, 1): (True, 0), (1, 1): (False, 2)}[(int(i % 3 == 2), j % 2)]
        assert orient == want, (i, j, orient)
    # Rows share rails: row 1 is flipped, so every copy's VDD label lies on y = h or 3h and every VSS
    # label on y = 0 or 2h (unflipped rows would put VDD at h, 2h, 3h).
    rails = {"VDD": set(), "VSS": set()}
    it = top.begin_shapes_rec(ly.find_layer(*M1_TEXT))
    while not it.at_end():
        sh = it.shape()
        if sh.is_text() and sh.text.string in rails:
            rails[sh.text.string].add(sh.text.transformed(it.trans()).trans.disp.y - frame.bottom)
        it.next()
    assert rails == {"VDD": {h, 3 * h}, "VSS": {0, 2 * h}}, rails


# ------------------------------------------------------------------ damaged inputs must fail

def _a_y_gap(gds: Path) -> float:
    """The space between the Metal1 of net A and that of net Y, in µm."""
    ly, top = read_gds(gds)
    nets = label_nets(ly, top)
    pairs = nets["A"].separation_check(nets["Y"], 1000)
    return min(ep.distance() for ep in pairs.each()) * ly.dbu


def test_m1b_cut_fails(m1b_cut):
    m1b_cut_gds, m1b_cut = m1b_cut
    print(m1b_cut.report())
    assert round(_a_y_gap(m1b_cut_gds), 4) == round(pdk.rule("M1_b") - 0.005, 4)
    assert not m1b_cut.passed
    assert m1b_cut.data["items"].get("M1.b", 0) >= 1, m1b_cut.report()
    assert flagged(m1b_cut) == {"klayout": {"M1.b"}, "magic": {"M1.b"}, "cutsize": set()}, m1b_cut.report()
    assert any("M1.b×" in ln for ln in m1b_cut.lines) and any("(M1.b) ×" in ln for ln in m1b_cut.lines)


def test_truncated_gds_fails(ls_inv_gds, tmp_path):
    """A copy of the built GDS cut to half its length (tests/cases/truncate_half.py): the gate could not
    run and says why."""
    bad = tmp_path / "ls_inv.gds"
    shutil.copyfile(ls_inv_gds, bad)
    damage("truncate_half.py", bad)
    assert 0 < bad.stat().st_size < ls_inv_gds.stat().st_size
    v = drc.check(bad, "ls_inv", run_dir=tmp_path / "run")
    print(v.report())
    assert not v.passed
    assert not v.ran and "Unexpected end-of-file" in v.lines[0]
    # The gate could not read the layout: the CLI exits 2 (could not run), not 1.
    assert cli_main(["drc", str(bad), "--top", "ls_inv", "--run-dir", str(tmp_path / "run2")]) == 2


def test_klayout_missing_fails(ls_inv_gds, tmp_path, monkeypatch):
    """klayout off PATH (magic stays): the kit's deck and the cut-size script could not run, the gate
    fails and says so; Magic still ran."""
    without_tool(monkeypatch, tmp_path, "klayout")
    assert shutil.which("klayout") is None and shutil.which("magic")
    v = drc.check(ls_inv_gds, "ls_inv", run_dir=tmp_path / "run")
    print(v.report())
    assert not v.passed and not v.ran
    e = v.data["engines"]
    assert not e["klayout"]["ran"] and not e["cutsize"]["ran"] and e["magic"]["passed"]
    assert any("tool not found on PATH: klayout" in ln for ln in v.lines), v.report()
    assert any(p.startswith("klayout: ") and "klayout" in p[9:] for p in v.data["problems"]), v.data["problems"]


def test_magic_missing_fails(ls_inv_gds, tmp_path, monkeypatch):
    """magic off PATH: Magic's engine could not run, so the gate fails (never a skip) and names magic;
    the kit's deck and the cut-size script still ran and passed."""
    without_tool(monkeypatch, tmp_path, "magic")
    assert shutil.which("magic") is None and shutil.which("klayout")
    v = drc.check(ls_inv_gds, "ls_inv", run_dir=tmp_path / "run")
    print(v.report())
    assert not v.passed and not v.ran
    e = v.data["engines"]
    assert not e["magic"]["ran"] and e["klayout"]["passed"] and e["cutsize"]["passed"]
    assert any("tool not found on PATH: magic" in ln for ln in v.lines), v.report()
    assert any("engines not compared" in ln and "Magic" in ln for ln in v.lines), v.report()


def test_cutsize_missing_fails(clean, monkeypatch):
    """shwing.gates.cutsize unimportable: the third engine could not run and the gate fails, never skips."""
    import shwing.gates
    monkeypatch.delattr(shwing.gates, "cutsize", raising=False)
    monkeypatch.setitem(sys.modules, "shwing.gates.cutsize", None)      # the import raises ImportError
    cut = drc._cutsize(Path("x.gds"), "ls_inv", Path("unused"), "ls_inv")
    assert not cut.ran and "cut-size check could not run" in cut.lines[0]
    e = clean.data["engines"]
    kit = Verdict("drc", "ls_inv", e["klayout"]["passed"], e["klayout"]["lines"], data=e["klayout"])
    mag = Verdict("drc-magic", "ls_inv", e["magic"]["passed"], e["magic"]["lines"], data=e["magic"])
    v = drc.combine({"klayout": kit, "magic": mag, "cutsize": cut}, "ls_inv", [], Path("."),
                    {"klayout": 0.0, "magic": 0.0, "cutsize": 0.0}, 0.0)
    print(v.report())
    assert kit.passed and mag.passed
    assert not v.passed and not v.ran
    assert any("cut-size check could not run" in ln for ln in v.lines)


def test_clean_copy_reads_as_its_run(clean_copy):
    """The undamaged copy of the clean run folder passes (so the damage below is what fails it)."""
    v = drc.evaluate(clean_copy)
    assert v.passed and v.ran, v.report()


# cut_lyrdb: the merged report cut at half its length. garble_lyrdb: an unclosed item holding a control
# character at the start of the items section (the XML parser names the bad token).
LYRDB_DAMAGE = [("cut_lyrdb", r"report ls_inv_ls_inv_full\.lyrdb does not parse: "),
                ("garble_lyrdb", r"report ls_inv_ls_inv_full\.lyrdb does not parse: not well-formed \(invalid token\)")]


@pytest.mark.parametrize("mode, parse_error", LYRDB_DAMAGE, ids=[m for m, _ in LYRDB_DAMAGE])
def test_damaged_lyrdb_fails(clean_copy, mode, parse_error):
    """The merged report damaged by tests/cases/drc_deck_report_damage.py MODE: it does not parse, and
    the verdict could not run and names the report."""
    damage("drc_deck_report_damage.py", clean_copy.run_dir, mode)
    with pytest.raises(drc.ReportError, match=parse_error):
        drc.parse_lyrdb(clean_copy.lyrdb)
    v = drc.evaluate(clean_copy)
    print(v.report())
    assert not v.passed and not v.ran, v.report()
    assert "report ls_inv_ls_inv_full.lyrdb does not parse" in v.lines[0], v.report()


def test_lyrdb_missing_one_category_fails(clean_copy):
    damage("drc_deck_report_damage.py", clean_copy.run_dir, "drop_category", "M1.b")
    names, counts = drc.parse_lyrdb(clean_copy.lyrdb)       # still a well-formed report
    assert "M1.b" not in names and not counts
    v = drc.evaluate(clean_copy)
    print(v.report())
    assert not v.passed
    assert v.data["missing"] == ["M1.b"]
    assert any("rule categories missing from the report: M1.b" in ln for ln in v.lines), v.report()


@pytest.mark.parametrize("deck", ["main", "sg13g2_maximal"])
def test_unfinished_deck_log_fails(deck, clean, clean_copy, monkeypatch, capsys):
    """A deck's log without its "completed" line (tests/cases/drc_deck_report_damage.py unfinished): the
    kit deck's verdict and the gate's are marked as not run, the report says "FAIL (could not run)" and
    names the deck, and the CLI exits 2 with "could not run"."""
    damage("drc_deck_report_damage.py", clean_copy.run_dir, "unfinished", deck)
    v = drc.evaluate(clean_copy, subject="ls_inv")
    print(v.report())
    want = f"{deck} deck log has no 'completed' line: the deck did not finish"
    assert not v.passed and not v.ran
    assert want in v.lines and v.data["problems"] == [want], v.report()
    assert v.report().startswith("drc ls_inv: FAIL (could not run)")
    # The gate's verdict with the clean run's Magic and cut-size verdicts beside this one.
    e = clean.data["engines"]
    mag = Verdict("drc-magic", "ls_inv", e["magic"]["passed"], e["magic"]["lines"], data=e["magic"])
    cut = Verdict("cutsize", "ls_inv", e["cutsize"]["passed"], e["cutsize"]["lines"], data=e["cutsize"])
    gate = drc.combine({"klayout": v, "magic": mag, "cutsize": cut}, "ls_inv", [], clean_copy.run_dir,
                       {"klayout": 0.0, "magic": 0.0, "cutsize": 0.0}, 0.0)
    print(gate.report())
    assert mag.passed and cut.passed
    assert not gate.passed and not gate.ran
    assert "the kit's deck (KLayout run_drc.py): FAIL (could not run)" in gate.lines, gate.report()
    assert any(want in ln for ln in gate.lines) and want in gate.data["problems"], gate.report()
    assert gate.report().startswith("drc ls_inv: FAIL (could not run)")
    # The CLI on that verdict (drc.check stood in for by it): exit 2, "could not run".
    monkeypatch.setattr(drc, "check", lambda *a, **k: gate)
    capsys.readouterr()                                     # drop what the test printed above
    assert cli_main(["drc", "unused.gds", "--top", "ls_inv"]) == 2
    out = capsys.readouterr().out
    assert "drc ls_inv: FAIL (could not run)" in out and want in out, out


# ------------------------------------------------------------------ damaged generators at the rules' edges

@pytest.fixture(scope="module")
def cnt_b_cut(tmp_path_factory):
    return patched_run(tmp_path_factory, "drc_cnt_b_cut")


@pytest.fixture(scope="module")
def m1b_at_rule(tmp_path_factory):
    return patched_run(tmp_path_factory, "drc_m1b_at_rule")


NX, NY = 4, 3       # the array of the edge cases: every kind of column boundary occurs once


def _edge_case(tmp_path_factory, name: str) -> tuple[Path, object, object]:
    """(GDS, verdict on the cell alone, verdict on its 4 × 3 abutment array) of a patched generator."""
    gds, alone = patched_run(tmp_path_factory, name)
    arr = drc.check(gds, "ls_inv", run_dir=tmp_path_factory.mktemp(f"{name}_array"), array=True,
                    nx=NX, ny=NY)
    return gds, alone, arr


@pytest.fixture(scope="module")
def left_edge(tmp_path_factory):
    return _edge_case(tmp_path_factory, "drc_left_edge_m1")


@pytest.fixture(scope="module")
def right_edge(tmp_path_factory):
    return _edge_case(tmp_path_factory, "drc_right_edge_m1")


def _min_space(gds: Path, layer: tuple[int, int]) -> float:
    """The smallest space (or notch) between shapes of one layer of the GDS's top cell, in µm."""
    ly, top = read_gds(gds)
    reg = shapes(ly, top, layer).merged()
    return min(ep.distance() for ep in reg.space_check(1000).each()) * ly.dbu


def _m1_edge_distances(gds: Path) -> tuple[float, float]:
    """(left, right): how close Metal1 other than the rails comes to the cell's left and right edge."""
    ly, top = read_gds(gds)
    frame = top.bbox_per_layer(ly.find_layer(*PRB))
    m1 = shapes(ly, top, M1)
    inner = [b for b in (p.bbox() for p in m1.each()) if b.width() < frame.width()]   # not the rails
    return (min(b.left - frame.left for b in inner) * ly.dbu, min(frame.right - b.right for b in inner) * ly.dbu)


def _report_boxes(run_dir: Path) -> list[tuple[str, kdb.DBox]]:
    """(category, box in the array's top cell, µm) of every item of the run's merged report. The deck
    runs in deep mode and puts some items into variants of the child cell; those are placed through
    every reference the report gives them, so each item is seen where it lies in the array."""
    import klayout.rdb as rdb
    reports = list(Path(run_dir).glob("*_full.lyrdb"))
    assert len(reports) == 1, reports
    db = rdb.ReportDatabase("")
    db.load(str(reports[0]))

    def to_top(cell) -> list:
        refs = list(cell.each_reference())
        if not refs:
            assert cell.name() == "ls_inv_array", f"item cell {cell.qname()} is not placed in the array"
            return [kdb.DCplxTrans()]
        return [t * ref.trans for ref in refs for t in to_top(db.cell_by_id(ref.parent_cell_id))]

    out = []
    for item in db.each_item():
        cat = db.category_by_id(item.category_id()).name()
        for value in item.each_value():
            assert value.is_edge_pair(), f"{cat}: item value {value} is not an edge pair"
            for t in to_top(db.cell_by_id(item.cell_id())):
                out.append((cat, (t * value.edge_pair()).bbox()))
    return out


def _column_edges(nx: int, w: float) -> dict[float, str]:
    """x of each inner column boundary of build_array's array -> which cell edges meet there. Column i
    is MY when i % 3 == 2 (as shwing/array.py places it); MY turns a cell's right edge to the left."""
    def side(i: int, facing: str) -> str:
        mirrored = i % 3 == 2
        return {"right": "left", "left": "right"}[facing] if mirrored else facing
    return {round(k * w, 3): f"{side(k - 1, 'right')}|{side(k, 'left')}" for k in range(1, nx)}


def _assert_only_on(v, gds: Path, kind: str) -> None:
    """Every item of the array run v (an NX × NY array of gds's cell) lies across a column boundary
    where `kind` edges meet, and every row of the array has one there; none lies elsewhere."""
    ly, top = read_gds(gds)
    frame, source = cell_frame(ly, top)
    assert source == f"prBoundary {PRB[0]}/{PRB[1]}"
    assert (frame.left, frame.bottom) == (0, 0), frame      # copies tile from the origin
    w, h = frame.width() * ly.dbu, frame.height() * ly.dbu
    ny = NY
    edges = _column_edges(NX, w)
    assert sorted(edges.values()) == ["left|left", "right|left", "right|right"], edges
    boxes = _report_boxes(Path(v.data["run_dir"]))
    assert boxes, v.report()
    rule = pdk.rule("M1_b")
    rows = set()
    for cat, b in boxes:
        across = [x for x in edges if b.left < x < b.right]
        assert len(across) == 1, f"{cat} item at {b} lies across {len(across)} column boundaries"
        assert edges[across[0]] == kind, f"{cat} item at {b} is on a {edges[across[0]]} boundary"
        assert b.width() < rule + 1e-6, f"{cat} item at {b} is wider than the rule"
        assert 0 <= b.bottom and b.top <= ny * h + 1e-6, b
        rows.add(int(b.center().y // h))
    assert rows == set(range(ny)), f"items in rows {sorted(rows)} only"
    _assert_magic_near(v, [x for x, k in edges.items() if k == kind])


def _assert_magic_near(v, xs: list[float], ys: list[float] | None = None, y_half: float = 0.0) -> None:
    """Every error box Magic listed lies within M1_b of one of the x lines (and, if given, within M1_b of
    a band y ± y_half), and each x line has a box near it."""
    margin = pdk.rule("M1_b") + 1e-6
    boxes = [b for bs in v.data["engines"]["magic"]["boxes"].values() for b in bs]
    assert boxes, v.report()
    near = set()
    for x0, y0, x1, y1 in boxes:
        hits = [x for x in xs if x - margin <= x0 and x1 <= x + margin]
        assert hits, f"Magic box ({x0} {y0}; {x1} {y1}) is not at x = {xs}"
        near.update(hits)
        if ys is not None:
            assert any(y - y_half - margin <= y0 and y1 <= y + y_half + margin for y in ys), \
                f"Magic box ({x0} {y0}; {x1} {y1}) is not at y = {ys}"
    assert near == set(xs), f"no Magic box at x = {sorted(set(xs) - near)}"


def test_cnt_b_cut_fails(cnt_b_cut):
    """PMOS drain contacts Cnt_b - 0.005 µm apart: the gate fails and names Cnt.b, and nothing else."""
    cnt_b_cut_gds, cnt_b_cut = cnt_b_cut
    print(cnt_b_cut.report())
    assert round(_min_space(cnt_b_cut_gds, CONT), 4) == round(pdk.rule("Cnt_b") - 0.005, 4)
    assert not cnt_b_cut.passed
    assert set(cnt_b_cut.data["items"]) == {"Cnt.b"}, cnt_b_cut.report()
    assert any("Cnt.b×" in ln for ln in cnt_b_cut.lines), cnt_b_cut.report()
    assert flagged(cnt_b_cut) == {"klayout": {"Cnt.b"}, "magic": {"Cnt.b"}, "cutsize": set()}, cnt_b_cut.report()


def test_m1b_at_rule_passes(m1b_at_rule):
    """The drc_m1b_cut construction with the gap exactly M1_b: the gate passes (not over-eager)."""
    m1b_at_rule_gds, m1b_at_rule = m1b_at_rule
    print(m1b_at_rule.report())
    assert round(_a_y_gap(m1b_at_rule_gds), 4) == round(pdk.rule("M1_b"), 4)
    _assert_clean(m1b_at_rule)


def test_left_edge_fails_only_where_left_edges_meet(left_edge, ls_inv_gds):
    """Source straps one grid step inside edge_m1 at the left edge: the cell alone passes, the array
    fails with M1.b only across the left|left boundary (MY | R0), in every row, nowhere else.

    Orientations covered: this case and the right-edge one below each fail at one kind of edge (left|left,
    right|right) while the array's other edges pass. A right|left-only case (R0 | R0) cannot be built from
    a spacing rule between shapes of one layer: if a right-edge shape lies a from the boundary and a
    left-edge shape b, they meet at a + b across right|left, but each also meets its own mirror image
    (same height, so always facing) at 2a across right|right and 2b across left|left, and
    min(2a, 2b) <= a + b; so a + b below the rule puts one of those below it too."""
    gds, alone, arr = left_edge
    print(alone.report())
    print(arr.report())
    left, right = _m1_edge_distances(gds)
    _, clean_right = _m1_edge_distances(ls_inv_gds)
    assert round(left, 4) == round(template.value("edge_m1") - 0.005, 4) and round(right, 4) == round(clean_right, 4)
    assert round(2 * left, 4) == round(pdk.rule("M1_b") - 0.01, 4)
    _assert_clean(alone)
    assert not arr.passed
    assert set(arr.data["items"]) == {"M1.b"}, arr.report()
    assert flagged(arr) == {"klayout": {"M1.b"}, "magic": {"M1.b"}, "cutsize": set()}, arr.report()
    _assert_only_on(arr, gds, "left|left")


def test_right_edge_fails_only_where_right_edges_meet(right_edge, ls_inv_gds):
    """A Metal1 stub from the Y strap to one grid step inside edge_m1 at the right edge: the cell alone
    passes, the array fails with M1.b only across the right|right boundary (R0 | MY), in every row,
    nowhere else.
    (Why no right|left-only case: see the left-edge test.)"""
    gds, alone, arr = right_edge
    print(alone.report())
    print(arr.report())
    left, right = _m1_edge_distances(gds)
    clean_left, _ = _m1_edge_distances(ls_inv_gds)
    assert round(right, 4) == round(template.value("edge_m1") - 0.005, 4) and round(left, 4) == round(clean_left, 4)
    _assert_clean(alone)
    assert not arr.passed
    assert set(arr.data["items"]) == {"M1.b"}, arr.report()
    assert flagged(arr) == {"klayout": {"M1.b"}, "magic": {"M1.b"}, "cutsize": set()}, arr.report()
    _assert_only_on(arr, gds, "right|right")


# ------------------------------------------------------------------ cases where the engines differ

@pytest.fixture(scope="module")
def m1e_cut(tmp_path_factory):
    return patched_run(tmp_path_factory, "drc_m1e_wide_pair_cut")


@pytest.fixture(scope="module")
def m1e_at_rule(tmp_path_factory):
    return patched_run(tmp_path_factory, "drc_m1e_wide_pair_at_rule")


def _wide_pair(gds: Path) -> tuple[list[float], float, float]:
    """([widths], space, parallel run) in µm of the two Metal1 lines the M1.e cases add beyond the
    original 3-site frame."""
    ly, top = read_gds(gds)
    m1 = shapes(ly, top, M1).merged()
    x_from = int(round(3 * template.value("site_w") / ly.dbu))
    lines = sorted((p.bbox() for p in m1.each() if p.bbox().left >= x_from), key=lambda b: b.left)
    assert len(lines) == 2 and all(p.is_box() for p in m1.each() if p.bbox().left >= x_from), lines
    a, b = lines
    run = min(a.top, b.top) - max(a.bottom, b.bottom)
    return [a.width() * ly.dbu, b.width() * ly.dbu], (b.left - a.right) * ly.dbu, run * ly.dbu


def test_m1e_wide_pair_cut_fails_on_magic_only(m1e_cut):
    """Two lines wider than M1_e_w, parallel run beyond M1_e_cr, M1_e - 0.005 µm apart: the kit's deck
    passes them, Magic flags M1.e; the gate fails, names M1.e and lists the engines' difference."""
    gds, v = m1e_cut
    print(v.report())
    widths, space, run = _wide_pair(gds)
    assert all(w > pdk.rule("M1_e_w") for w in widths) and run > pdk.rule("M1_e_cr")
    assert round(space, 4) == round(pdk.rule("M1_e") - 0.005, 4) and space >= pdk.rule("M1_b")
    assert not v.passed and v.ran
    assert flagged(v) == {"klayout": set(), "magic": {"M1.e"}, "cutsize": set()}, v.report()
    assert v.data["only"] == {"klayout": {}, "magic": {"M1.e": 2}}
    assert any(ln.startswith("engines differ on M1.e: Magic flags it") for ln in v.lines), v.report()
    assert any("(M1.e) ×2" in ln for ln in v.lines), v.report()


def test_m1e_wide_pair_at_rule_passes(m1e_at_rule):
    """The same pair exactly M1_e apart: every engine passes (the gate is not stricter than M1.e)."""
    gds, v = m1e_at_rule
    widths, space, run = _wide_pair(gds)
    assert all(w > pdk.rule("M1_e_w") for w in widths) and run > pdk.rule("M1_e_cr")
    assert round(space, 4) == round(pdk.rule("M1_e"), 4)
    _assert_clean(v)


@pytest.fixture(scope="module")
def m1e_pad(tmp_path_factory):
    return patched_run(tmp_path_factory, "drc_m1e_pad_cut")


def test_m1e_wide_pad_with_contact_fails_on_kit_only(m1e_pad):
    """A's pad drawn wider than M1_e_w, holding its poly contact, M1_e - 0.005 µm from the (narrow) Y
    strap over a run beyond M1_e_cr: the kit's deck flags M1.e, Magic does not; the gate fails, names
    M1.e and lists the engines' difference."""
    gds, v = m1e_pad
    print(v.report())
    ly, top = read_gds(gds)
    pads = label_nets(ly, top)
    a, y = pads["A"].bbox(), pads["Y"].bbox()
    assert pads["A"].count() == 1 and a.width() * ly.dbu > pdk.rule("M1_e_w")
    assert y.width() * ly.dbu <= pdk.rule("M1_e_w")
    assert round((a.left - y.right) * ly.dbu, 4) == round(pdk.rule("M1_e") - 0.005, 4)
    assert (min(a.top, y.top) - max(a.bottom, y.bottom)) * ly.dbu > pdk.rule("M1_e_cr")
    cuts = shapes(ly, top, CONT)
    assert cuts.inside(pads["A"]).count() == 1                           # A's poly contact
    assert not v.passed and v.ran
    assert flagged(v) == {"klayout": {"M1.e"}, "magic": set(), "cutsize": set()}, v.report()
    assert v.data["only"] == {"klayout": {"M1.e": 1}, "magic": {}}
    assert any(ln.startswith("engines differ on M1.e: the kit's deck flags it") for ln in v.lines), v.report()
    assert any("M1.e×1" in ln for ln in v.lines), v.report()


def resized_run(src: Path, tmp_path_factory, mode: str) -> tuple[Path, object]:
    """(GDS, gate verdict) of a copy of the built cell whose NMOS source cut tests/cases/drc_cnt_resize.py
    resized (MODE short_x, short_y or long)."""
    root = tmp_path_factory.mktemp(f"cnt_{mode}")
    out = root / "ls_inv.gds"
    cp = run_case(CASES / "drc_cnt_resize.py", src, out, mode)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    return out, drc.check(out, "ls_inv", run_dir=root / "drc")


@pytest.fixture(scope="module")
def cnt_short_x(ls_inv_gds, tmp_path_factory):
    return resized_run(ls_inv_gds, tmp_path_factory, "short_x")


@pytest.fixture(scope="module")
def cnt_short_y(ls_inv_gds, tmp_path_factory):
    return resized_run(ls_inv_gds, tmp_path_factory, "short_y")


@pytest.fixture(scope="module")
def cnt_long(ls_inv_gds, tmp_path_factory):
    return resized_run(ls_inv_gds, tmp_path_factory, "long")


def _off_cuts(gds: Path) -> list[tuple[float, float]]:
    """(width, height) in µm of every Cont cut that is not Cnt_a square."""
    ly, top = read_gds(gds)
    a = int(round(pdk.rule("Cnt_a") / ly.dbu))
    cuts = [p.bbox() for p in shapes(ly, top, CONT).merged().each()]
    return [(b.width() * ly.dbu, b.height() * ly.dbu) for b in cuts if (b.width(), b.height()) != (a, a)]


@pytest.mark.parametrize("mode, size", [("short_x", (-0.005, 0.0)), ("short_y", (0.0, -0.005))])
def test_short_contact_fails_on_magic_not_kit(mode, size, request):
    """A contact one grid step short of Cnt.a in x, or in y: the kit's deck passes it (it takes it for a
    contact bar), Magic flags Cnt.a (and CntB.a), the cut-size check flags Cnt.a; the gate fails, names
    Cnt.a and lists the engines' difference."""
    gds, v = request.getfixturevalue(f"cnt_{mode}")
    print(v.report())
    a = pdk.rule("Cnt_a")
    assert [tuple(round(s, 4) for s in c) for c in _off_cuts(gds)] == [(round(a + size[0], 4), round(a + size[1], 4))]
    assert not v.passed and v.ran
    assert flagged(v) == {"klayout": set(), "magic": {"Cnt.a", "CntB.a"},
                          "cutsize": {"Cnt.a", "CntB.a", "CntB.a1"}}, v.report()
    assert set(v.data["only"]["magic"]) == {"Cnt.a", "CntB.a"} and v.data["only"]["klayout"] == {}
    assert any(ln.startswith("engines differ on Cnt.a: Magic flags it") for ln in v.lines), v.report()
    assert any("(Cnt.a) ×1" in ln for ln in v.lines), v.report()


def test_long_contact_fails_on_kit_not_magic(cnt_long):
    """A contact Cnt.a + 0.005 µm square: the kit's deck flags Cnt.a, Magic passes it (the engines
    disagree the other way), the cut-size check flags Cnt.a; the gate fails and names Cnt.a."""
    gds, v = cnt_long
    print(v.report())
    a = pdk.rule("Cnt_a")
    assert [tuple(round(s, 4) for s in c) for c in _off_cuts(gds)] == [(round(a + 0.005, 4),) * 2]
    assert not v.passed and v.ran
    assert flagged(v) == {"klayout": {"Cnt.a", "CntB.a", "CntB.a1"}, "magic": set(),
                          "cutsize": {"Cnt.a"}}, v.report()
    assert v.data["only"]["magic"] == {} and set(v.data["only"]["klayout"]) == {"Cnt.a", "CntB.a", "CntB.a1"}
    assert any(ln.startswith("engines differ on Cnt.a: the kit's deck flags it") for ln in v.lines), v.report()
    assert any("Cnt.a×1" in ln for ln in v.lines), v.report()


# ------------------------------------------------------------------ abutment: a rail short of the edge

@pytest.fixture(scope="module")
def rail_short(tmp_path_factory):
    return _edge_case(tmp_path_factory, "drc_rail_short")


def test_rail_short_of_edge_fails_in_array(rail_short, ls_inv_gds):
    """The VDD rail ends 0.01 µm short of the right edge: the cell alone passes every engine; in the
    array both DRC engines flag M1.b, only at the VDD rails where a right edge meets a left or a right
    edge, and the report names M1.b."""
    gds, alone, arr = rail_short
    print(alone.report())
    print(arr.report())
    ly, top = read_gds(gds)
    frame = top.bbox_per_layer(ly.find_layer(*PRB))
    rails = [p.bbox() for p in shapes(ly, top, M1).merged().each() if p.bbox().width() > frame.width() / 2]
    vdd = max(rails, key=lambda b: b.top)
    assert (frame.right - vdd.right) * ly.dbu == pytest.approx(0.01) and vdd.left == frame.left
    _assert_clean(alone)
    assert not arr.passed and arr.ran
    assert flagged(arr) == {"klayout": {"M1.b"}, "magic": {"M1.b"}, "cutsize": set()}, arr.report()
    assert any("M1.b×" in ln for ln in arr.lines) and any("(M1.b) ×" in ln for ln in arr.lines), arr.report()
    # Where: the VDD rails lie on y = h and 3h (rows 0/1 share one; row 2's is the top edge).
    w, h = frame.width() * ly.dbu, frame.height() * ly.dbu
    edges = _column_edges(NX, w)
    gaps = [x for x, k in edges.items() if k in ("right|left", "right|right")]
    assert len(gaps) == 2
    half = pdk.rule("M1_b")
    boxes = _report_boxes(Path(arr.data["run_dir"]))
    seen = set()
    for cat, b in boxes:
        at = [x for x in gaps if b.left - 1e-6 <= x <= b.right + 1e-6 or abs(b.center().x - x) < half]
        assert len(at) == 1, f"{cat} item at {b} is not at a right|left or right|right boundary"
        assert any(abs(b.center().y - y) < template.value("rail_w") / 2 + half for y in (h, 3 * h)), b
        seen.add(at[0])
    assert seen == set(gaps), f"kit items only at x = {sorted(seen)}"
    _assert_magic_near(arr, gaps, [h, 3 * h], template.value("rail_w") / 2)


# ------------------------------------------------------------------ Magic's output read strictly

@pytest.fixture
def magic_copy(clean, m1e_cut, tmp_path):
    """copy('clean' | 'm1e') -> a MagicRun on a copy of that run's Magic folder, for damaging."""
    def copy(which: str) -> magicdrc.MagicRun:
        v = clean if which == "clean" else m1e_cut[1]
        src = Path(v.data["engines"]["magic"]["run_dir"])
        dst = tmp_path / which
        shutil.copytree(src, dst)
        return magicdrc.MagicRun(dst, Path("ls_inv.gds"), "ls_inv", 0, 0.0)
    return copy


def test_magic_copy_reads_as_its_run(magic_copy):
    """The undamaged copies read as their runs did (so the damage below is what fails them)."""
    assert magicdrc.evaluate(magic_copy("clean")).passed
    v = magicdrc.evaluate(magic_copy("m1e"))
    assert v.ran and not v.passed and v.data["by_rule"] == {"M1.e": 2}


def test_magic_output_type_list_read_after_its_heading(magic_copy):
    """The clean output holds the list of types not handled by extraction right after its heading, and
    it reads clean (the pair of the stray case below)."""
    run = magic_copy("clean")
    lines = run.log.read_text().splitlines()
    i = lines.index(magicdrc.TYPES_HEAD)
    assert magicdrc.TYPES_LINE.fullmatch(lines[i + 1]), lines[i + 1]
    assert magicdrc.evaluate(run).passed


# (the run copied, the damage of tests/cases/drc_magic_output_damage.py, what the verdict's first line says)
MAGIC_DAMAGE = [
    ("clean", "cut", "no done marker"),
    ("clean", "unknown_line", "unread Magic output: 'Some line Magic never printed here'"),
    # a line in the form of the type list put before the done marker, away from its heading: unread
    ("clean", "stray_types", "unread Magic output: 'metal1 via1 metal2'"),
    ("m1e", "drop_box", "error boxes of 'Metal1 > 0.3um with runlength > 1.0um spacing to unrelated m1 < 0.22 "
                        "(M1.e)' missing"),
    # the M1.e entry taken out of the list (the rule count and the cell's count left): not read as clean
    ("m1e", "drop_rule", "Magic listed 0 rules, its total says 1"),
]


@pytest.mark.parametrize("which, mode, said", MAGIC_DAMAGE, ids=[m for _, m, _ in MAGIC_DAMAGE])
def test_magic_output_damaged_fails(magic_copy, which, mode, said):
    """A copy of a Magic run's output damaged by MODE: the verdict could not run and its first line says
    what is wrong."""
    run = magic_copy(which)
    damage("drc_magic_output_damage.py", run.log, mode)
    v = magicdrc.evaluate(run)
    print(v.report())
    assert not v.passed and not v.ran
    assert said in v.lines[0], v.lines


def test_magic_unknown_layer_fails(ls_inv_gds, tmp_path):
    """A shape on a layer that neither the kit's layer map nor Magic's GDS reader knows: Magic's engine
    fails and names the layer (it did not check that shape). The shape is added to a copy of the built
    GDS by tests/cases/drc_unknown_layer.py."""
    assert (255, 0) not in pdk.layers().values()
    bad = tmp_path / "ls_inv.gds"
    shutil.copyfile(ls_inv_gds, bad)
    damage("drc_unknown_layer.py", bad)
    v = magicdrc.check(bad, "ls_inv", tmp_path / "magic")
    print(v.report())
    assert v.ran and not v.passed
    assert v.data["findings"] == ["Magic's GDS reader does not know layer 255/0 (boundary in cell ls_inv): "
                                  "Magic did not check that shape"]
