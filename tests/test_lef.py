"""LEF gate (SPEC 2.3, 8.6, 8.8): passes on the committed LEF, refuses damaged copies (each of its two
terms on its own: committed == regenerated, and every pin shape on its net's GDS metal), fails on
unreadable input. Damage patches (tests/cases/lef_*.patch) and the script tests/cases/truncate_half.py
are applied to copies of the committed LEF; each must-fail test asserts that the report names the pin,
layer or line damaged."""
from __future__ import annotations

import shutil
import tomllib
from pathlib import Path

import pytest

from shwing import CELLS_DIR, pdk
from shwing.gates import lef as lefgate
from shwing.views import lef as lefview

from conftest import CASES, apply_patch, run_case


def test_committed_lef_passes(ls_inv_gds):
    v = lefgate.check("ls_inv", ls_inv_gds, lefview.committed_path("ls_inv"))
    assert v.passed, v.report()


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
    """A LEF cut in half (tests/cases/truncate_half.py; in the committed LEF the cut falls in PIN Y's
    LAYER line) cannot be read: the gate could not run, and names the line it could not parse."""
    lef = tmp_path / "ls_inv.lef"
    shutil.copy(lefview.committed_path("ls_inv"), lef)
    cp = run_case(CASES / "truncate_half.py", lef)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    v = lefgate.check("ls_inv", ls_inv_gds, lef)
    print(v.report())
    assert not v.passed and not v.ran
    assert "unparsed line in PORT of ls_inv/Y: LAYER Met" in v.report(), v.report()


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
