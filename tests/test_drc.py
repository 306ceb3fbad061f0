"""DRC gate (SPEC 8.2, 8.8): the kit's run_drc.py, read from its reports.

Each kit DRC run takes about 15 s, so the runs are module fixtures shared by the tests: the cell built
from source, its abutment array, a copy built from a patched generator, and the probe run that
regenerates the category list. Damaged reports are copies of the clean run's files.
"""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from shwing import CELLS_DIR, ROOT, pdk
from shwing.array import build_array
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


@pytest.fixture(scope="module")
def m1b_cut_gds(tmp_path_factory) -> Path:
    """ls_inv built from a copy of its generator with tests/cases/drc_m1b_cut.patch applied."""
    root = tmp_path_factory.mktemp("m1b_cut")
    shutil.copytree(CELLS_DIR / "ls_inv", root / "cells" / "ls_inv")
    patch = (CASES / "drc_m1b_cut.patch").read_text()
    cp = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch", "-d", str(root)],
                        input=patch, text=True, capture_output=True)
    assert cp.returncode == 0, f"patch did not apply:\n{cp.stdout}{cp.stderr}"
    return build_gds(root / "cells" / "ls_inv", root / "out")


@pytest.fixture(scope="module")
def m1b_cut(m1b_cut_gds, tmp_path_factory):
    return drc.check(m1b_cut_gds, "ls_inv", run_dir=tmp_path_factory.mktemp("drc_m1b"))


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


def test_m1b_cut_fails(m1b_cut_gds, m1b_cut):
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
