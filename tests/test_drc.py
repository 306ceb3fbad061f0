"""DRC gate (SPEC 8.2, 8.8): the kit's run_drc.py, read from its reports.

Each kit DRC run takes about 15 s, so the runs are module fixtures shared by the tests: the cell built
from source, its abutment array, copies built from patched generators (tests/cases/drc_*.patch), and
the probe run that regenerates the category list. Damaged reports are copies of the clean run's files.
"""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from shwing import CELLS_DIR, ROOT, pdk, template
from shwing.array import build_array, cell_frame
from shwing.cli import main as cli_main
from shwing.gates import drc
from shwing.layout import build_gds

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def cell_gds(tmp_path_factory) -> Path:
    """ls_inv rebuilt from source (SPEC 8.1)."""
    return build_gds(CELLS_DIR / "ls_inv", tmp_path_factory.mktemp("ls_inv"))


@pytest.fixture(scope="module")
def clean(cell_gds, tmp_path_factory):
    return drc.check(cell_gds, "ls_inv", run_dir=tmp_path_factory.mktemp("drc_cell"))


@pytest.fixture(scope="module")
def array(cell_gds, tmp_path_factory):
    return drc.check(cell_gds, "ls_inv", run_dir=tmp_path_factory.mktemp("drc_array"), array=True)


def patched_gds(tmp_path_factory, name: str) -> Path:
    """ls_inv built from a copy of its generator with tests/cases/<name>.patch applied (patch -p1 in
    the copy's root); the project's own cells/ls_inv is not touched."""
    root = tmp_path_factory.mktemp(name)
    shutil.copytree(CELLS_DIR / "ls_inv", root / "cells" / "ls_inv")
    patch = (CASES / f"{name}.patch").read_text()
    assert patch.startswith("Deliberate test bug:"), f"{name}.patch is not headed as a deliberate test bug"
    cp = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch", "-d", str(root)],
                        input=patch, text=True, capture_output=True)
    assert cp.returncode == 0, f"patch did not apply:\n{cp.stdout}{cp.stderr}"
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
    """A copy of the clean cell's run folder, for damaging."""
    src = Path(clean.data["run_dir"])
    dst = tmp_path / "run"
    shutil.copytree(src, dst)
    return drc.DeckRun(dst, "ls_inv", "ls_inv", clean.data["returncode"], 0.0)


# ------------------------------------------------------------------ passes

def test_cell_passes(clean):
    print(clean.report())
    assert clean.passed, clean.report()
    assert clean.data["n_items"] == 0
    assert clean.data["n_categories"] == len(drc.read_categories())


def test_array_passes(array):
    print(array.report())
    assert array.passed, array.report()


def test_category_list_is_the_decks(tmp_path):
    """The committed list equals a fresh run's categories (a kit change shows here)."""
    names = drc.generate_categories(tmp_path)
    assert names == drc.read_categories()


# ------------------------------------------------------------------ the array builder

def test_array_builder_tiles_mirrored(cell_gds, tmp_path):
    out = tmp_path / "arr.gds"
    info = build_array(cell_gds, "ls_inv", out, 4, 3)
    ly = kdb.Layout()
    ly.read(str(out))
    top = ly.cell(info["top"])
    cell = ly.cell("ls_inv")
    frame = cell.bbox_per_layer(ly.find_layer(189, 4))
    assert info["frame"] == "prBoundary 189/4"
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
    it = top.begin_shapes_rec(ly.find_layer(8, 25))
    while not it.at_end():
        sh = it.shape()
        if sh.is_text() and sh.text.string in rails:
            rails[sh.text.string].add(sh.text.transformed(it.trans()).trans.disp.y - frame.bottom)
        it.next()
    assert rails == {"VDD": {h, 3 * h}, "VSS": {0, 2 * h}}, rails


# ------------------------------------------------------------------ damaged inputs must fail

def _a_y_gap(gds: Path) -> float:
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cells()[0]
    m1 = kdb.Region(top.begin_shapes_rec(ly.find_layer(8, 0))).merged()
    nets = {}
    for sh in top.shapes(ly.find_layer(8, 25)).each():
        if sh.is_text() and sh.text.string in ("A", "Y"):
            p = sh.text.trans.disp
            nets[sh.text.string] = m1.interacting(kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
    pairs = nets["A"].separation_check(nets["Y"], 1000)
    return min(ep.distance() for ep in pairs.each()) * ly.dbu


def test_m1b_cut_fails(m1b_cut):
    m1b_cut_gds, m1b_cut = m1b_cut
    print(m1b_cut.report())
    assert round(_a_y_gap(m1b_cut_gds), 4) == round(pdk.rule("M1_b") - 0.005, 4)
    assert not m1b_cut.passed
    assert m1b_cut.data["items"].get("M1.b", 0) >= 1, m1b_cut.report()


def test_truncated_gds_fails(cell_gds, tmp_path):
    bad = tmp_path / "ls_inv.gds"
    data = cell_gds.read_bytes()
    bad.write_bytes(data[: len(data) // 2])
    v = drc.check(bad, "ls_inv", run_dir=tmp_path / "run")
    print(v.report())
    assert not v.passed
    assert cli_main(["drc", str(bad), "--top", "ls_inv", "--run-dir", str(tmp_path / "run2")]) == 1


def test_klayout_missing_fails(cell_gds, tmp_path, monkeypatch):
    keep = [d for d in os.environ["PATH"].split(":") if d and not (Path(d) / "klayout").exists()]
    monkeypatch.setenv("PATH", ":".join(keep))
    assert shutil.which("klayout") is None
    v = drc.check(cell_gds, "ls_inv", run_dir=tmp_path / "run")
    print(v.report())
    assert not v.passed
    assert "klayout" in " ".join(v.lines)


def test_cut_lyrdb_fails(clean_copy):
    text = clean_copy.lyrdb.read_text()
    clean_copy.lyrdb.write_text(text[: len(text) // 2])
    with pytest.raises(drc.ReportError):
        drc.parse_lyrdb(clean_copy.lyrdb)
    v = drc.evaluate(clean_copy)
    assert not v.passed, v.report()


def test_garbled_lyrdb_fails(clean_copy):
    text = clean_copy.lyrdb.read_text()
    i = text.index("<items>")
    clean_copy.lyrdb.write_text(text[:i] + "<items><item>\x01garbled</item" + text[i + 7:])
    with pytest.raises(drc.ReportError):
        drc.parse_lyrdb(clean_copy.lyrdb)
    assert not drc.evaluate(clean_copy).passed


def test_lyrdb_missing_one_category_fails(clean_copy):
    text = clean_copy.lyrdb.read_text()
    start = text.index("<name>M1.b</name>")
    a = text.rindex("<category>", 0, start)
    b = text.index("</category>", start) + len("</category>")
    clean_copy.lyrdb.write_text(text[:a] + text[b:])
    names, counts = drc.parse_lyrdb(clean_copy.lyrdb)       # still a well-formed report
    assert "M1.b" not in names and not counts
    v = drc.evaluate(clean_copy)
    print(v.report())
    assert not v.passed
    assert v.data["missing"] == ["M1.b"]


def test_unfinished_deck_log_fails(clean_copy):
    log = clean_copy.run_dir / "ls_inv_ls_inv_sg13g2_maximal.log"
    lines = log.read_text().splitlines()
    log.write_text("\n".join(ln for ln in lines if "completed in" not in ln) + "\n")
    v = drc.evaluate(clean_copy)
    assert not v.passed
    assert any("did not finish" in ln for ln in v.lines)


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
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cells()[0]
    reg = kdb.Region(top.begin_shapes_rec(ly.find_layer(*layer))).merged()
    return min(ep.distance() for ep in reg.space_check(1000).each()) * ly.dbu


def _m1_edge_distances(gds: Path) -> tuple[float, float]:
    """(left, right): how close Metal1 other than the rails comes to the cell's left and right edge."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cells()[0]
    frame = top.bbox_per_layer(ly.find_layer(189, 4))
    m1 = kdb.Region(top.begin_shapes_rec(ly.find_layer(8, 0)))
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
    ly = kdb.Layout()
    ly.read(str(gds))
    frame, source = cell_frame(ly, ly.top_cells()[0])
    assert source == "prBoundary 189/4"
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


def test_cnt_b_cut_fails(cnt_b_cut):
    """PMOS drain contacts Cnt_b - 0.005 µm apart: the gate fails and names Cnt.b, and nothing else."""
    cnt_b_cut_gds, cnt_b_cut = cnt_b_cut
    print(cnt_b_cut.report())
    assert round(_min_space(cnt_b_cut_gds, (6, 0)), 4) == round(pdk.rule("Cnt_b") - 0.005, 4)
    assert not cnt_b_cut.passed
    assert set(cnt_b_cut.data["items"]) == {"Cnt.b"}, cnt_b_cut.report()
    assert any("Cnt.b×" in ln for ln in cnt_b_cut.lines), cnt_b_cut.report()


def test_m1b_at_rule_passes(m1b_at_rule):
    """The drc_m1b_cut construction with the gap exactly M1_b: the gate passes (not over-eager)."""
    m1b_at_rule_gds, m1b_at_rule = m1b_at_rule
    print(m1b_at_rule.report())
    assert round(_a_y_gap(m1b_at_rule_gds), 4) == round(pdk.rule("M1_b"), 4)
    assert m1b_at_rule.passed, m1b_at_rule.report()
    assert m1b_at_rule.data["n_items"] == 0


def test_left_edge_fails_only_where_left_edges_meet(left_edge, cell_gds):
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
    _, clean_right = _m1_edge_distances(cell_gds)
    assert round(left, 4) == round(template.value("edge_m1") - 0.005, 4) and round(right, 4) == round(clean_right, 4)
    assert round(2 * left, 4) == round(pdk.rule("M1_b") - 0.01, 4)
    assert alone.passed, alone.report()
    assert not arr.passed
    assert set(arr.data["items"]) == {"M1.b"}, arr.report()
    _assert_only_on(arr, gds, "left|left")


def test_right_edge_fails_only_where_right_edges_meet(right_edge, cell_gds):
    """A's pad stretched one grid step inside edge_m1 at the right edge: the cell alone passes, the
    array fails with M1.b only across the right|right boundary (R0 | MY), in every row, nowhere else.
    (Why no right|left-only case: see the left-edge test.)"""
    gds, alone, arr = right_edge
    print(alone.report())
    print(arr.report())
    left, right = _m1_edge_distances(gds)
    clean_left, _ = _m1_edge_distances(cell_gds)
    assert round(right, 4) == round(template.value("edge_m1") - 0.005, 4) and round(left, 4) == round(clean_left, 4)
    assert alone.passed, alone.report()
    assert not arr.passed
    assert set(arr.data["items"]) == {"M1.b"}, arr.report()
    _assert_only_on(arr, gds, "right|right")
