"""SPEC 2.9: the characterizer (shwing/char.py) on the kit's own cells, sg13g2_inv_1, sg13g2_inv_2 and
sg13g2_buf_8 from the kit's own netlist at typ and slow, against the kit's own Liberty tables
(shwing/gates/kitchar.py; report views/kitchar.md).

The cells are characterized once a session (conftest's run_once, shared by the xdist workers). Every entry
type x cell x corner is a test: it passes, or it is a listed miss (UNMET.md row SPEC 2.9, key
`miss:kitchar <cell> <corner> <entry>`) kept as xfail(strict=True). Must-fail cases: a kit table value
doubled in a copy of the kit's Liberty file (tests/cases/kitchar_double.py), the worst figure with min and
max swapped (both orders), a missing kit file (could not run), a stale unmet-list key.
"""
from __future__ import annotations

import argparse
import hashlib
import re
import shutil
from pathlib import Path

import pytest

from conftest import CASES, run_case, run_once
from shwing import char, spice, unmet
from shwing.gates import kitchar

CORNERS = tuple(spice.CORNERS)
PIN_ENTRIES = ("rise_capacitance", "fall_capacitance", "capacitance", "rise_capacitance_range",
               "fall_capacitance_range")


def entries(cell: str) -> list[str]:
    states = [f'leakage_power "{w}"' for w, _, _ in char.kit_cell(cell, "typ").states()]
    return list(kitchar.TIME_TABLES + kitchar.POWER_TABLES + PIN_ENTRIES) + states + ["cell_leakage_power"]


LISTED = unmet.listed(kitchar.PREFIX)


def _row_params() -> list:
    out = []
    for cell in kitchar.CELLS:
        for corner in CORNERS:
            for entry in entries(cell):
                key = f"{kitchar.PREFIX}{cell} {corner} {entry}"
                marks = ()
                if key in LISTED:
                    marks = pytest.mark.xfail(strict=True, reason=f"listed miss (UNMET.md, SPEC 2.9): {key}")
                out.append(pytest.param(cell, corner, entry, marks=marks, id=f"{cell}-{corner}-{entry}"))
    return out


@pytest.fixture(scope="session")
def kit_results(tmp_path_factory) -> dict:
    """{(cell, corner): shwing.char result} of the three kit cells from the kit's netlist, once a session."""
    tag = hashlib.sha256(Path(char.__file__).read_bytes() + Path(spice.__file__).read_bytes()
                         + char.kit_netlist().read_bytes()).hexdigest()[:16]
    return run_once(tmp_path_factory, f"kitchar_{tag}", lambda folder: kitchar.characterize(folder))


@pytest.fixture(scope="module")
def verdict(kit_results):
    return kitchar.judge(kit_results)


def test_gate_passes_with_the_listed_misses(verdict):
    v = verdict
    assert v.ran, v.report()
    assert v.passed, v.report()
    assert v.data["unlisted"] == [] and v.data["stale"] == []
    n = sum(len(entries(c)) for c in kitchar.CELLS) * len(CORNERS)
    assert len(v.data["rows"]) == n, v.report()
    assert sorted(v.data["listed_misses"]) == sorted(LISTED)


@pytest.mark.parametrize("cell,corner,entry", _row_params())
def test_entry_meets_the_kit(verdict, cell, corner, entry):
    row = verdict.data["rows"][f"{kitchar.PREFIX}{cell} {corner} {entry}"]
    assert row["figures"] > 0
    assert row["passed"], kitchar.Row(**{k: v for k, v in row.items() if k != "passed"}).line()


def test_committed_report_is_this_run(verdict):
    """views/kitchar.md holds, row for row, what this run gives: the same verdict and point, the worst
    ratio within 0.002."""
    text = kitchar.REPORT.read_text()
    got = {}
    for ln in text.splitlines():
        m = re.fullmatch(r"\| (.+?) \| (sg13g2_\w+) \| (\w+) \| ([0-9.]+) \| (.*?) \| ([0-9.]+) \| (\d+) of (\d+) \| "
                         r"(ok|MISS) \|", ln)
        if m:
            got[f"{kitchar.PREFIX}{m.group(2)} {m.group(3)} {m.group(1)}"] = m
    rows = verdict.data["rows"]
    assert set(got) == set(rows), sorted(set(got) ^ set(rows))
    for k, r in rows.items():
        m = got[k]
        assert m.group(9) == ("ok" if r["passed"] else "MISS"), k
        assert abs(float(m.group(4)) - r["worst_ratio"]) <= 0.002, (k, m.group(4), r["worst_ratio"])
        assert m.group(5) == (r["point"] or "-"), k


# --- the cells as the characterizer reads them from the kit's files ----------------------------------

def test_kit_cells_are_read_from_the_kits_files():
    buf = char.kit_cell("sg13g2_buf_8", "typ")
    assert (buf.input, buf.output, buf.sense, buf.footprint) == ("A", "X", "positive_unate", "buf")
    inv = char.kit_cell("sg13g2_inv_1", "typ")
    assert (inv.input, inv.output, inv.sense, inv.footprint) == ("A", "Y", "negative_unate", "inv")
    ports = spice.subckt_ports(char.kit_netlist().read_text(), "sg13g2_buf_8")
    assert ports[0] == "X" and set(ports) == {"A", "X", "VDD", "VSS"}      # wired by name, not by order
    assert buf.states() == [("A&X", 1, 1), ("!A&!X", 0, 0)]
    assert inv.states() == [("A&!Y", 1, 0), ("!A&Y", 0, 1)]


@pytest.mark.parametrize("cell,drive", [("sg13g2_inv_1", 1), ("sg13g2_inv_2", 2), ("sg13g2_buf_8", 8)])
def test_index_2_rule_is_the_kits(cell, drive):
    """The rule written for Shwing's cells (the template's index_2, all but its first point times the
    drive) gives each kit cell's own index_2."""
    for corner in CORNERS:
        conv = char.kit_conventions(corner)
        assert char.drive_loads(conv, drive) == pytest.approx(char.kit_cell(cell, corner).loads, rel=1e-9)


def test_shwing_cell_reads_cell_toml():
    spec = char.shwing_cell("ls_inv")
    assert (spec.input, spec.output, spec.sense) == ("A", "Y", "negative_unate")
    assert spec.footprint.startswith("shwing_")
    assert spec.loads == pytest.approx(char.kit_conventions("typ")["loads"])


@pytest.mark.parametrize("fn,sense", [("!A", "negative_unate"), ("!(A)", "negative_unate"), ("A", "positive_unate"),
                                      ("(A)", "positive_unate")])
def test_sense_from_the_function(fn, sense):
    assert char.sense_of(fn, "A") == sense


@pytest.mark.parametrize("fn", ["A&!A", "1", "!A|A"])
def test_sense_refuses_a_constant(fn):
    with pytest.raises(char.CharError):
        char.sense_of(fn, "A")


# --- must-fail cases ----------------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["second_worse", "first_worse"])
def test_worst_is_the_greatest_difference(order):
    """Two figures off by unequal amounts: the worst is the greater |ours - kit| / allowed, in either
    order (min would name the other)."""
    ours = [1.02, 1.04] if order == "second_worse" else [1.04, 1.02]
    s, idx, o, k, n = kitchar.worst(ours, [1.0, 1.0], False, 1e-9)
    assert o == 1.04 and idx == ((1,) if order == "second_worse" else (0,))
    assert s == pytest.approx(0.04 / 0.05) and n == 0
    s, idx, o, k, n = kitchar.worst([[1.0, 0.9], [1.0, 1.0]] if order == "second_worse" else [[0.9, 1.0], [1.0, 1.0]],
                                    [[1.0, 1.0], [1.0, 1.0]], False, 1e-9)
    assert o == 0.9 and n == 1 and s == pytest.approx(2.0)


@pytest.mark.parametrize("kit,ours,passes", [(1.0, 1.051, False), (1.0, 0.949, False), (1.0, 1.049, True),
                                             (1.0, 0.951, True)])
def test_relative_limit_each_side(kit, ours, passes):
    assert (kitchar.worst(ours, kit, False, 1e-9)[0] <= 1.0) is passes


@pytest.mark.parametrize("delta,passes", [(2.1e-3, False), (-2.1e-3, False), (1.9e-3, True), (-1.9e-3, True)])
def test_2ps_limit_each_side(delta, passes):
    """A 20 ps time (5 % is 1 ps, so 2 ps governs): 2.1 ps off fails, 1.9 ps passes (times in ns)."""
    assert (kitchar.worst(0.020 + delta, 0.020, True, 1e-9)[0] <= 1.0) is passes


def test_doubled_kit_value_fails(kit_results, verdict, tmp_path):
    """One value of the kit's inv_1 cell_rise table doubled in a copy of the kit's typ file: that row
    misses, at that point, as a miss not on the unmet list; no other row changes its verdict."""
    copy = tmp_path / spice.kit_liberty("typ").name
    shutil.copy(spice.kit_liberty("typ"), copy)
    cp = run_case(CASES / "kitchar_double.py", copy, "sg13g2_inv_1", "cell_rise", 2, 3)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    v = kitchar.judge(kit_results, {"typ": copy})
    key = f"{kitchar.PREFIX}sg13g2_inv_1 typ cell_rise"
    row = v.data["rows"][key]
    assert not row["passed"] and row["point"].startswith("[2,3] ") and row["misses"] == 1, row
    assert not v.passed and v.data["unlisted"] == [key], v.report()
    assert f"MISS (not on the unmet list): {key}" in v.report()
    changed = [k for k, r in v.data["rows"].items() if r["passed"] != verdict.data["rows"][k]["passed"]]
    assert changed == [key], changed


def test_missing_kit_liberty_could_not_run(kit_results, tmp_path):
    v = kitchar.judge(kit_results, {"typ": tmp_path / "absent.lib"})
    assert not v.passed and not v.ran
    assert f"could not run: FileNotFoundError: kit Liberty file not found: {tmp_path / 'absent.lib'}" in v.report()


def test_no_kit_could_not_run(tmp_path, monkeypatch):
    """The gate with $PDK_ROOT holding no kit: could not run, never a pass (the made-up folder `nokit`)."""
    empty = tmp_path / "nokit"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    v = kitchar.run(argparse.Namespace(workdir=tmp_path / "run", write=False))
    assert not v.passed and not v.ran, v.report()
    assert "process kit not found" in v.report(), v.report()


def test_missing_kit_netlist_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(char, "kit_netlist", lambda: tmp_path / "absent.spice")
    with pytest.raises(char.CharError, match="kit netlist not found"):
        char.kit_cell("sg13g2_inv_1", "typ")
    v = kitchar.run(argparse.Namespace(workdir=tmp_path / "run", write=False))
    assert not v.passed and not v.ran and "kit netlist not found" in v.report(), v.report()


def test_stale_unmet_key_fails(kit_results, verdict, tmp_path):
    """A listed key whose row passes fails the gate as stale (planted in a copy of UNMET.md)."""
    good = next(k for k, r in verdict.data["rows"].items() if r["passed"])
    copy = tmp_path / "UNMET.md"
    shutil.copy(unmet.PATH, copy)
    cp = run_case(CASES / "unmet_add_row.py", copy, good)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    v = kitchar.judge(kit_results, unmet_path=copy)
    assert not v.passed and v.data["stale"] == [good], v.report()


def test_footprint_of_shwing_cells_is_no_kits():
    """ls_inv's cell_footprint is one that no kit cell carries at any corner (in_place_swap with
    match_footprint then never swaps it with a kit cell), and the committed files write it."""
    from shwing.views import libparse
    from shwing.views import liberty as libview
    own = char.shwing_cell("ls_inv").footprint
    for corner in CORNERS:
        kit = {c.attr("cell_footprint") for c in libparse.parse_file(spice.kit_liberty(corner)).all("cell")}
        assert own not in kit and "inv" in kit
        lib = libparse.parse_file(libview.path_for(corner))
        assert lib.find("cell", "ls_inv").attr("cell_footprint") == own
        assert lib.attr("in_place_swap_mode") == "match_footprint"


def test_a_waveform_that_ends_early_is_refused(tmp_path):
    """ngspice can abort a transient ("Timestep too small") without an Error line; a waveform-model file
    that ends before the run's end is refused, never read as a shape."""
    import numpy as np
    conv = char.kit_conventions("typ")
    t = np.linspace(0, 3e-9, 3001)
    np.savetxt(tmp_path / "shape.dat", np.c_[t, np.where(t < 1e-9, 1.2, 0.0)])
    with pytest.raises(spice.SpiceError, match="the waveform ends at"):
        char._read_shapes(tmp_path, conv, 2e-9, 6e-9)


def test_truncated_kit_liberty_could_not_run(kit_results, tmp_path):
    """A copy of the kit's slow file cut short inside inv_2's first table: every cell at slow could not be
    compared, the verdict says so, and the typ rows are still made."""
    copy = tmp_path / spice.kit_liberty("slow").name
    shutil.copy(spice.kit_liberty("slow"), copy)
    cp = run_case(CASES / "kitchar_truncated.py", copy, "sg13g2_inv_2")
    assert cp.returncode == 0, cp.stdout + cp.stderr
    v = kitchar.judge(kit_results, {"slow": copy})
    assert not v.passed and not v.ran, v.report()
    for cell in kitchar.CELLS:
        assert any(ln.startswith(f"{cell} slow: could not run: LibertyError: ") for ln in v.lines), v.report()
    assert all(" typ " in k for k in v.data["rows"]) and len(v.data["rows"]) == len(verdict_rows_typ(kit_results))


def verdict_rows_typ(kit_results) -> list:
    return [k for (cell, corner) in kit_results if corner == "typ" for k in entries(cell)]


def test_an_aborted_transient_is_an_error():
    """ngspice's words when it gives up a transient carry no "Error" (seen on this machine: a deck of
    linear ramps, 2026-12-17); the project's runner counts them as errors."""
    out = ('doAnalyses: TRAN:  Timestep too small; time = 3.33425e-09, timestep = 1.25e-24: trouble with node '
           '"vs6#branch"\n\ntran simulation(s) aborted\n')
    assert len(spice.ngspice_errors(out)) == 2
    assert spice.ngspice_errors("Measurements for Transient Analysis\n\nd1_0 = 1.2e-11\n") == []
