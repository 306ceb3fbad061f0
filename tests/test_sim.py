"""The sim gate (SPEC 8.4): ngspice at typ and slow against the Verilog model run in Icarus.

The netlists are ls_inv's Magic extractions with parasitics at each corner's RC, made this session
(fixture ls_inv_nets); the gate's own default is the build's (build/ls_inv/ls_inv.pex.spice and
ls_inv.maxrc.pex.spice). The damaged netlists come from the deliberate-test-bug patches
tests/cases/sim_*.patch, each applied to a copy of the schematic: the NMOS gate on VDD (three cases
wrong), a slow pull-up (one case wrong at every corner) and a resistive pull-down (one corner wrong).
An empty netlist is made by tests/cases/sim_empty_netlist.py (run on a copy by conftest's run_case),
and the verdict's terms are tried on measurements damaged by tests/cases/sim_measurements.py (imported
by path once its header is checked, and applied to a copy). Each must-fail test asserts that the report
names the failing corner and case (or the missing input).
"""
from __future__ import annotations

import argparse
import shutil
from pathlib import Path

import pytest

from conftest import CASES, apply_patch, load_case, run_case, without_tool
from shwing import BUILD_DIR, CELLS_DIR, spice
from shwing.gates import sim
from shwing.views import verilog as vview


def _patched_schematic(tmp_path: Path, patch: str) -> Path:
    """A copy of ls_inv's schematic with the deliberate-test-bug patch tests/cases/<patch> applied."""
    dst = tmp_path / "cells" / "ls_inv"
    dst.mkdir(parents=True)
    shutil.copy(CELLS_DIR / "ls_inv" / "ls_inv.spice", dst / "ls_inv.spice")
    apply_patch(CASES / patch, tmp_path)
    return dst / "ls_inv.spice"


@pytest.fixture(scope="module")
def good(tmp_path_factory, ls_inv_nets):
    """The gate on ls_inv's extracted netlists, each corner's at its RC, run once for the module."""
    return sim.check(ls_inv_nets, "ls_inv", None, tmp_path_factory.mktemp("sim"))


def test_sim_passes_on_the_netlist(good):
    v = good
    assert v.passed, v.report()
    for corner in spice.CORNERS:
        d = v.data["corners"][corner]
        assert [c["case"] for c in d["cases"]] == ["A=0", "A=1", "A 0->1", "A 1->0"]
        assert all(c["passed"] for c in d["cases"])
        edges = sorted(k.split("(")[-1] for k in d["delay_ps"])
        assert edges == ["fall)", "rise)"]
        assert all(5 < ps < 1000 for ps in d["delay_ps"].values())


def test_empty_netlist_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    shutil.copy(CELLS_DIR / "ls_inv" / "ls_inv.spice", empty)
    cp = run_case(CASES / "sim_empty_netlist.py", empty)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    v = sim.check(empty, "ls_inv", None, tmp_path / "run")
    assert not v.passed and not v.ran
    assert f"netlist {empty} has no .subckt ls_inv" in v.report(), v.report()


def test_broken_netlist_fails(tmp_path):
    """The NMOS gate on VDD: with A low both devices conduct, so every case whose output should be high
    reads between the rails, at both corners; A=1 still matches."""
    v = sim.check(_patched_schematic(tmp_path, "sim_nmos_gate_on_vdd.patch"), "ls_inv", None, tmp_path / "run")
    assert not v.passed and v.ran, v.report()
    assert _failed(v) == {"typ": ["A=0", "A 0->1", "A 1->0"], "slow": ["A=0", "A 0->1", "A 1->0"]}, v.report()
    for corner in ("typ", "slow"):
        assert any(ln.startswith(f"{corner} A=0: ngspice invalid->invalid (") and ln.endswith("Verilog 1->1  MISS")
                   for ln in v.lines), v.report()
        assert f"{corner}: 1/4 cases match the Verilog model" in v.report(), v.report()


def test_missing_ngspice_fails(tmp_path, monkeypatch, ls_inv_nets):
    without_tool(monkeypatch, tmp_path, "ngspice")
    v = sim.check(ls_inv_nets, "ls_inv", None, tmp_path / "run")
    assert not v.passed and not v.ran
    assert "ngspice" in v.lines[0] and "not found" in v.lines[0], v.report()


def test_missing_netlist_fails(tmp_path):
    v = sim.check(tmp_path / "absent.pex.spice", "ls_inv", None, tmp_path / "run")
    assert not v.passed and not v.ran
    assert f"netlist not found: {tmp_path / 'absent.pex.spice'}" in v.lines, v.report()


def test_default_netlist_is_the_extracted_one():
    """Each corner's default is the build's extraction at the corner's RC (SPEC 2.10)."""
    ap = argparse.ArgumentParser()
    sim.add_arguments(ap)
    assert ap.parse_args([]).netlist is None
    assert sim.default_netlist("ls_inv") == {"typ": BUILD_DIR / "ls_inv" / "ls_inv.pex.spice",
                                             "slow": BUILD_DIR / "ls_inv" / "ls_inv.maxrc.pex.spice"}


def test_typical_rc_at_slow_is_refused(tmp_path, ls_inv_pex, ls_inv_nets):
    """The typical-RC extraction given for the slow corner (or the maximum-RC one for typ) is refused:
    could not run, naming the corner (SPEC 2.10)."""
    for nets, corner, rc in (({"typ": ls_inv_pex, "slow": ls_inv_pex}, "slow", "typical"),
                             ({"typ": ls_inv_nets["slow"], "slow": ls_inv_nets["slow"]}, "typ", "maximum")):
        v = sim.check(nets, "ls_inv", None, tmp_path / f"run_{corner}")
        assert not v.passed and not v.ran, v.report()
        assert f"{corner}: netlist {nets[corner]} is extracted at {rc} RC" in v.report(), v.report()


# ---------------------------------------------------------------------------------------------------
# One item failing while the rest pass (issue 3 item 3): one input vector at every corner, and one
# corner at every vector whose output is high; the level limit on each side; each term of the verdict.

def _failed(v) -> dict[str, list[str]]:
    return {c: [x["case"] for x in d["cases"] if not x["passed"]] for c, d in v.data["corners"].items()}


def test_one_vector_fails_alone(tmp_path):
    """A slow pull-up: only the rising-output case misses, at both corners; the other three pass."""
    v = sim.check(_patched_schematic(tmp_path, "sim_pmos_series_2meg.patch"), "ls_inv", None, tmp_path / "run")
    assert not v.passed
    assert _failed(v) == {"typ": ["A 1->0"], "slow": ["A 1->0"]}, v.report()
    for corner in ("typ", "slow"):
        assert any(ln.startswith(f"{corner} A 1->0: ngspice 0->0 (") and ln.endswith("Verilog 0->1  MISS")
                   for ln in v.lines), v.report()


def test_one_corner_fails_alone(tmp_path):
    """A resistive pull-down on the output: the high level stays inside the 10 % band at typ and falls
    outside it at slow, so the slow corner fails every case read high and typ passes every case."""
    v = sim.check(_patched_schematic(tmp_path, "sim_output_leak_20k.patch"), "ls_inv", None, tmp_path / "run")
    assert not v.passed
    failed = _failed(v)
    assert failed["typ"] == [], v.report()
    assert failed["slow"] == ["A=0", "A 0->1", "A 1->0"], v.report()
    for case in ("A=0", "A 0->1", "A 1->0"):
        assert any(ln.startswith(f"slow {case}: ngspice ") and ln.endswith("MISS") for ln in v.lines), v.report()
    assert "slow: 1/4 cases match the Verilog model" in v.report(), v.report()
    assert "typ: 4/4 cases match the Verilog model" in v.report(), v.report()
    highs = {c: [x["spice"] for x in v.data["corners"][c]["cases"] if x["case"] == "A=0"][0][0]
             for c in ("typ", "slow")}
    vdd = {c: spice.CORNERS[c].vdd for c in highs}
    # the planted divider sits on each side of the limit: inside at typ, past it at slow
    assert vdd["typ"] - highs["typ"] < sim.LEVEL * vdd["typ"]
    assert vdd["slow"] - highs["slow"] > sim.LEVEL * vdd["slow"]
    assert "slow A=0: ngspice invalid" in v.report()
    assert not any(ln.startswith("typ ") and "MISS" in ln for ln in v.lines), v.report()


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_level_limit_each_side(corner):
    """A reading within 10 % of a rail is that rail's level; just past 10 % it is no level at all."""
    vdd = spice.CORNERS[corner].vdd
    e = 1e-4 * vdd
    assert sim._level(0.1 * vdd - e, vdd) == "0" and sim._level(0.1 * vdd + e, vdd) == "invalid"
    assert sim._level(0.9 * vdd + e, vdd) == "1" and sim._level(0.9 * vdd - e, vdd) == "invalid"
    assert sim._level(-0.1 * vdd + e, vdd) == "0" and sim._level(-0.1 * vdd - e, vdd) == "invalid"
    assert sim._level(1.1 * vdd - e, vdd) == "1" and sim._level(1.1 * vdd + e, vdd) == "invalid"


def _good_measurements() -> tuple[list, list, dict]:
    """ls_inv's four cases, the model's answers and ideal readings at each corner (for the verdict's
    terms without a simulator run)."""
    cases = vview.cases("ls_inv")
    model = [("1", "1"), ("0", "0"), ("1", "0"), ("0", "1")]
    meas = {}
    for c in spice.CORNERS:
        vdd = spice.CORNERS[c].vdd
        m = {}
        for k, (mb, ma) in enumerate(model):
            m[f"before{k}"], m[f"after{k}"] = float(mb) * vdd, float(ma) * vdd
            if mb != ma:
                m[f"delay{k}"] = 50e-12
        meas[c] = m
    return cases, model, meas


def test_verdict_terms_each_alone():
    """Term 1 (levels) alone, term 2 (a delay measured for each switching case) alone, at one corner
    only, and a corner left out: each fails; the ideal readings pass. The damaged readings come from
    tests/cases/sim_measurements.py, applied to a copy of the ideal ones."""
    damage = load_case(CASES / "sim_measurements.py")     # its header checked by load_case
    cases, model, meas = _good_measurements()
    assert [(list(v), t) for v, t in cases] == [([0], None), ([1], None), ([0], 0), ([1], 0)]
    ok, lines, _ = sim.evaluate("ls_inv", cases, model, meas)
    assert ok, lines
    bad = damage.set_reading(meas, "slow", "after0", 0.5 * spice.CORNERS["slow"].vdd)
    assert meas["slow"]["after0"] == spice.CORNERS["slow"].vdd        # the ideal readings are untouched
    ok, lines, data = sim.evaluate("ls_inv", cases, model, bad)
    assert not ok and data["corners"]["typ"]["matched"] == 4 and data["corners"]["slow"]["matched"] == 3
    assert any(ln.startswith("slow A=0:") and "MISS" in ln for ln in lines), lines
    bad = damage.drop_reading(meas, "typ", "delay3")
    assert "delay3" in meas["typ"]
    ok, lines, data = sim.evaluate("ls_inv", cases, model, bad)
    assert not ok and data["corners"]["typ"]["matched"] == 4 and data["corners"]["typ"]["unmeasured"] == 1
    assert any(ln.startswith("typ A 1->0: output delay not measured") for ln in lines), lines
    ok, lines, _ = sim.evaluate("ls_inv", cases, model, damage.drop_corner(meas, "slow"))
    assert not ok and "corners not simulated: slow" in lines


def test_reported_delays_against_the_independent_bench(tmp_path, ls_inv_nets, good):
    """The delays the sim gate reports, against the independent bench's own linear-ramp run of the same
    experiment (shwing.bench.linear_ramp_delays: its own deck, runner and crossing code): input ramp of
    the nominal transition, nominal load, half-supply crossings. Within 2 %, this test's own limit (the
    SPEC gives none for it; the two runs set up the same experiment and differ only in their numerics),
    which catches a factor of 2 and a rise reported as a fall (ls_inv's rise and fall delays differ by
    more than 5 % here, asserted)."""
    from shwing import bench
    v = good
    assert v.passed, v.report()
    slew_ns, load_pf = vview.nominal()
    for corner in spice.CORNERS:
        ref = bench.linear_ramp_delays(ls_inv_nets[corner], "ls_inv", corner, slew_ns * 1e-9, load_pf * 1e-12,
                                       tmp_path / f"bench_{corner}")
        got = {k.split("(")[-1].rstrip(")"): ps * 1e-12 for k, ps in v.data["corners"][corner]["delay_ps"].items()}
        assert set(got) == {"rise", "fall"}
        assert abs(ref["rise"] - ref["fall"]) > 0.05 * max(ref.values()), ref
        for edge in ("rise", "fall"):
            assert abs(got[edge] - ref[edge]) <= 0.02 * ref[edge], (corner, edge, got, ref)
