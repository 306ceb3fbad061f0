"""LEF gate (SPEC 2.3, 8.6, 8.8): passes on the committed LEF, refuses a damaged copy, fails on
unreadable input."""
from __future__ import annotations

import shutil

from shwing.gates import lef as lefgate
from shwing.views import lef as lefview

from conftest import CASES, apply_patch


def test_committed_lef_passes(ls_inv_gds):
    v = lefgate.check("ls_inv", ls_inv_gds, lefview.committed_path("ls_inv"))
    assert v.passed, v.report()


def test_pin_moved_off_its_shape_fails(ls_inv_gds, tmp_path):
    shutil.copy(lefview.committed_path("ls_inv"), tmp_path / "ls_inv.lef")
    apply_patch(CASES / "lef_pin_off_shape.patch", tmp_path)
    v = lefgate.check("ls_inv", ls_inv_gds, tmp_path / "ls_inv.lef")
    assert not v.passed
    assert any("pin A" in ln and "off the GDS shape" in ln for ln in v.lines), v.report()


def test_truncated_lef_fails(ls_inv_gds, tmp_path):
    text = lefview.committed_path("ls_inv").read_text()
    (tmp_path / "ls_inv.lef").write_text(text[: len(text) // 2])
    v = lefgate.check("ls_inv", ls_inv_gds, tmp_path / "ls_inv.lef")
    assert not v.passed


def test_missing_gds_fails(tmp_path):
    v = lefgate.check("ls_inv", tmp_path / "none.gds", lefview.committed_path("ls_inv"))
    assert not v.passed and "could not run" in v.lines[0]
