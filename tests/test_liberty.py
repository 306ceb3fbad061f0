"""The Liberty gate (SPEC 2.1), the independent bench (SPEC 2.2) and the corner table (SPEC 2).

One regeneration per module (fixture `regen`) is compared with the committed files and with damaged
copies of them; the damage is done by the deliberate-test-bug scripts tests/cases/liberty_*.py, each
run on a copy (a script rather than a diff, because the figures change with every regeneration).

The netlist is the one the committed views/lib files are generated from: ls_inv's Magic extraction
with parasitics, made this session from the cell's source (fixture ls_inv_pex).
"""
from __future__ import annotations

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from shwing import BUILD_DIR, bench, spice
from shwing.gates import liberty as gate
from shwing.views import libparse
from shwing.views import liberty as libview

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def regen(tmp_path_factory, ls_inv_pex) -> dict[str, str]:
    return libview.regenerate(ls_inv_pex, ("ls_inv",), tmp_path_factory.mktemp("char"))


def damaged_copy(tmp_path: Path, script: str, corner: str = "typ") -> Path:
    """A copy of views/lib with the deliberate-test-bug script applied to one corner's file."""
    case = CASES / script
    assert "Deliberate test bug" in case.read_text().splitlines()[0]
    lib_dir = tmp_path / "lib"
    shutil.copytree(libview.LIB_DIR, lib_dir)
    cp = subprocess.run([sys.executable, str(case), str(libview.path_for(corner, lib_dir))],
                        text=True, capture_output=True)
    assert cp.returncode == 0, cp.stderr
    return lib_dir


def test_corners_are_the_kits():
    sections = spice.mos_sections()
    for name, c in spice.CORNERS.items():
        kit = libparse.parse_file(spice.kit_liberty(name))
        assert kit.num("nom_voltage") == pytest.approx(c.vdd)
        assert kit.num("nom_temperature") == pytest.approx(c.temp)
        assert c.mos in sections
        assert kit.name == "sg13g2_stdcell_" + c.tag          # e.g. sg13g2_stdcell_typ_1p20V_25C
        assert libview.path_for(name).name == f"shwing_{c.tag}.lib"


def test_parser_reads_the_kits_liberty():
    lib = libparse.parse_file(spice.kit_liberty("typ"))
    tabs = libparse.timing_tables(lib, "sg13g2_inv_1", "Y", "A")
    assert set(tabs) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert tabs["cell_rise"].values.shape == (7, 7)


def test_committed_liberty_passes(regen, tmp_path, ls_inv_pex):
    v = gate.compare(regen, libview.LIB_DIR, ls_inv_pex, tmp_path)
    assert v.passed, v.report()
    for corner in spice.CORNERS:
        assert v.data["corners"][corner]["figures"] > 200
        assert "worst" in v.data["corners"][corner]
        for arc in ("cell_rise", "cell_fall"):
            assert v.data["bench"][f"{corner}/{arc}"]["passed"]


def test_opensta_reads_the_committed_files(tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_liberty {libview.path_for(c)}\n" for c in spice.CORNERS)
                      + "".join(f"report_lib_cell {spice.CORNERS[c].lib_name}/ls_inv\n" for c in spice.CORNERS)
                      + "exit\n")
    cp = subprocess.run([sta, "-no_splash", "-exit", str(script)], text=True, capture_output=True, timeout=120)
    out = cp.stdout + cp.stderr
    assert cp.returncode == 0, out
    assert "Warning" not in out and "Error" not in out, out
    assert out.count("A -> Y") == len(spice.CORNERS), out


def test_independent_bench_within_5_percent(tmp_path, ls_inv_pex):
    for corner in spice.CORNERS:
        arcs = bench.run(ls_inv_pex, libview.path_for(corner), corner, tmp_path / corner)
        assert {a.arc for a in arcs} == {"cell_rise", "cell_fall"}
        for a in arcs:
            assert a.tolerance == pytest.approx(max(0.05 * a.table, 2e-12))
            assert a.passed, a.line()


def test_halved_delay_fails(regen, tmp_path):
    lib_dir = damaged_copy(tmp_path, "liberty_half_delay.py")
    v = gate.compare(regen, lib_dir, None, tmp_path)
    assert not v.passed
    worst = v.data["corners"]["typ"]["worst"]
    assert "cell_rise" in worst and "[1,1]" in worst, worst
    assert v.data["corners"]["slow"]["failures"] == 0


def test_bench_fails_on_a_halved_table(tmp_path, ls_inv_pex):
    lib_dir = damaged_copy(tmp_path, "liberty_half_cell_rise.py")
    arcs = {a.arc: a for a in bench.run(ls_inv_pex, libview.path_for("typ", lib_dir), "typ", tmp_path / "b")}
    assert not arcs["cell_rise"].passed, arcs["cell_rise"].line()
    assert arcs["cell_fall"].passed, arcs["cell_fall"].line()


@pytest.mark.parametrize("script", ["liberty_truncated.py", "liberty_garbled.py",
                                    "liberty_missing_entry.py", "liberty_extra_entry.py"])
def test_damaged_liberty_fails(regen, tmp_path, script):
    lib_dir = damaged_copy(tmp_path, script)
    v = gate.compare(regen, lib_dir, None, tmp_path)
    assert not v.passed, v.report()


def test_truncated_liberty_is_reported_unreadable(regen, tmp_path):
    lib_dir = damaged_copy(tmp_path, "liberty_truncated.py")
    v = gate.compare(regen, lib_dir, None, tmp_path)
    assert "unreadable" in v.report()


def test_missing_liberty_file_fails(regen, tmp_path):
    lib_dir = tmp_path / "lib"
    lib_dir.mkdir()
    shutil.copy(libview.path_for("slow"), lib_dir)
    v = gate.compare(regen, lib_dir, None, tmp_path)
    assert not v.passed
    assert "committed file missing" in v.report()


def test_gate_default_is_the_extracted_netlist():
    ap = argparse.ArgumentParser()
    gate.add_arguments(ap)
    assert ap.parse_args([]).netlist is None
    assert gate.default_netlist("ls_inv") == BUILD_DIR / "ls_inv" / "ls_inv.pex.spice"


def test_gate_missing_netlist_fails(tmp_path):
    v = gate.check(tmp_path / "absent.pex.spice", "ls_inv", None, tmp_path)
    assert not v.passed
    assert "netlist not found" in v.report()
