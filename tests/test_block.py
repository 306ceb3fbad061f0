"""The routed test block gate (SPEC 2.7, 8.5): the whole gate once (flow, STA at typ and slow, LVS, DRC),
shared by this module through a session fixture; then garbled inputs, each of which must fail it.

The garbled cases that need a routed block check the shared run's flow results again (`flow_dir`), so
the flow runs once in this module; each case runs its checks into its own folder. The STA verdict
(block.judge_timing, block.parse_sta) and the parasitics window (block.judge_cap_ratios) are also tried
on synthetic inputs, without the flow.
"""
from __future__ import annotations

import dataclasses
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import apply_patch
from shwing import CELLS_DIR, ROOT, pdk
from shwing.gates import block

CASES = ROOT / "tests" / "cases"
# SPEC 2, table: corner -> (kit Liberty, Shwing Liberty); SPEC 2.7 asks for both corners.
PAIRS = {"typ": ("sg13g2_stdcell_typ_1p20V_25C.lib", "shwing_typ_1p20V_25C.lib"),
         "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "shwing_slow_1p08V_125C.lib")}
# "SG13G2 Process Specification", Section 2.17: every metal area capacitance max/target of Metal1..Metal5
# is at most 82/68 (CAMET1/2 .. CAMET4/5), and each layer has one at 82/68.
CAP_FACTOR = 82 / 68


@pytest.fixture(scope="session")
def cell_views(ls_inv_gds) -> block.Views:
    """ls_inv's views for the block: its GDS built from source this session, a LEF written from that
    GDS, the committed Liberty files and the schematic."""
    from shwing.views import lef
    d = block.Views.default()
    cell_lef = lef.write(CELLS_DIR / "ls_inv", ls_inv_gds, ls_inv_gds.parent / "ls_inv.lef")
    return block.Views(lef=cell_lef, gds=ls_inv_gds, typ_lib=d.typ_lib, slow_lib=d.slow_lib,
                       schematic=d.schematic)


@pytest.fixture(scope="session")
def block_run(tmp_path_factory, cell_views):
    out = tmp_path_factory.mktemp("block") / "run"
    v = block.check(out=out, views=dataclasses.replace(cell_views))
    print(v.report())
    return v, out


def test_block_gate_passes(block_run):
    v, out = block_run
    assert v.passed, v.report()
    d = v.data
    n = d["ls_inv"]["rtl"]
    assert n == 8
    assert d["ls_inv"] == {"rtl": n, "synth": n, "final_v": n, "odb": n, "lvs_extracted": n}
    assert d["cells"]["ls_inv"] == n and d["gds"]["ls_inv_placed_in_gds"] == n
    assert d["fillers_in_lvs_netlist"] > 0
    assert d["lvs"]["match"] and d["drc"]["passed"]
    for c in ("typ", "slow"):
        s = d["slack"][c]
        assert s["setup"] >= 0 and s["hold"] >= 0
        assert s["setup_through_ls_inv"] >= s["setup"] and s["hold_through_ls_inv"] >= s["hold"]
        for path in (d["timing"][c]["setup_path"], d["timing"][c]["hold_path"]):
            assert any(p.endswith("(ls_inv)") for p in path)
    for step in ("settings", "flow", "counts", "parasitics", "sta", "gds", "lvs", "drc",
                 *(f"flow.{t}" for t in block.MAKE_STEPS)):
        assert d["steps"][step] > 0 or step in ("counts", "gds")
    assert d["not_run"] == []
    # SPEC 2.8: CI ends within 60 minutes; this gate is one of many in it.
    assert sum(v for k, v in d["steps"].items() if not k.startswith("flow.")) < 480


def test_corners_pair_liberty_with_their_rc(block_run):
    """Each STA run read its own corner's kit and Shwing Liberty and its own corner's SPEF; the flow read
    the same pairs; the slow SPEF's net capacitances are the typ ones times the slow factor."""
    v, out = block_run
    assert "timing" in v.data and "spef_cap_ratio" in v.data, v.report()
    kit = pdk.stdcell() / "lib"
    for c, (kit_lib, our_lib) in PAIRS.items():
        t = v.data["timing"][c]
        assert [Path(p).name for p in t["liberty"]] == [kit_lib, our_lib]
        assert Path(t["liberty"][0]) == kit / kit_lib
        assert Path(t["liberty"][1]) == ROOT / "views" / "lib" / our_lib
        assert Path(t["spef"]).name == f"shwing_block_{c}.spef"
        assert [Path(p).name for p in v.data["flow_corner_liberty"][c]] == [kit_lib, our_lib]
    lo, hi = v.data["spef_cap_ratio"]
    assert CAP_FACTOR * 0.9999 <= lo <= hi <= CAP_FACTOR * 1.0001


def test_missing_liberty_fails(tmp_path, cell_views):
    views = dataclasses.replace(cell_views)
    views.slow_lib = tmp_path / "shwing_slow_1p08V_125C.lib"        # not there
    v = block.check(out=tmp_path / "run", views=views)
    assert not v.passed
    assert "slow_lib" in v.report()


def _copy_views(tmp_path: Path, cell_views: block.Views) -> block.Views:
    views = dataclasses.replace(cell_views)
    libs = tmp_path / "lib"
    libs.mkdir()
    for c in ("typ", "slow"):
        shutil.copy(views.lib(c), libs / views.lib(c).name)
    views.typ_lib = libs / views.typ_lib.name
    views.slow_lib = libs / views.slow_lib.name
    return views


def test_truncated_liberty_fails(block_run, tmp_path, cell_views):
    _, out = block_run
    views = _copy_views(tmp_path, cell_views)
    cp = subprocess.run([sys.executable, str(CASES / "block_lib_truncated.py"), str(views.slow_lib)],
                        capture_output=True, text=True)
    assert cp.returncode == 0, cp.stderr
    v = block.check(out=tmp_path / "run", views=views, flow_dir=out / "flow")
    assert not v.passed, v.report()
    # the first step that reads the slow Liberty files fails
    assert v.lines[0].split(":")[0] in ("parasitics", "sta"), v.report()


def test_wrong_schematic_fails_block_lvs(block_run, tmp_path, cell_views):
    _, out = block_run
    shutil.copytree(CELLS_DIR / "ls_inv", tmp_path / "cells" / "ls_inv")
    apply_patch(CASES / "block_schematic_wn.patch", tmp_path)
    views = dataclasses.replace(cell_views)
    views.schematic = tmp_path / "cells" / "ls_inv" / "ls_inv.spice"
    v = block.check(out=tmp_path / "run", views=views, flow_dir=out / "flow")
    assert not v.passed, v.report()
    assert v.lines[0].startswith("lvs:"), v.report()
    assert v.data["not_run"] == ["drc"]


# ------------------------------------------------------------------ the STA verdict, synthetic inputs
# The least slack SPEC 2.7's block may have is 0 ns, setup and hold, at each corner; no violation count
# may be non-zero. These tests need no flow run.

LIBS = {"typ": ["/k/typ.lib", "/s/typ.lib"], "slow": ["/k/slow.lib", "/s/slow.lib"]}
VIOLATIONS = ("setup_violations", "hold_violations", "max_slew_violations", "max_cap_violations")


def _timing(corner: str, **kw) -> block.CornerTiming:
    t = dict(corner=corner, liberty=LIBS[corner], spef=f"/x/shwing_block_{corner}.spef", setup_worst=0.8,
             hold_worst=0.2, setup_ls_inv=1.3, hold_ls_inv=0.4, setup_path=["inv0_1/A (ls_inv)"],
             hold_path=["inv0_3/A (ls_inv)"], violations={k: 0 for k in VIOLATIONS}, unannotated=0,
             ls_inv_cells=8, clock_period=2.0)
    t.update(kw)
    return block.CornerTiming(**t)


def _judge(t: block.CornerTiming) -> list[str]:
    return block.judge_timing(t, LIBS[t.corner], f"/x/shwing_block_{t.corner}.spef", 8)


def test_judge_timing_passes_good_corners():
    assert _judge(_timing("typ")) == [] and _judge(_timing("slow")) == []


def test_setup_slack_just_negative_at_slow_only_fails():
    assert _judge(_timing("typ")) == []
    probs = _judge(_timing("slow", setup_worst=-0.0001))
    assert probs == ["worst setup slack -0.0001 ns"], probs


def test_hold_slack_just_negative_at_typ_only_fails():
    probs = _judge(_timing("typ", hold_worst=-0.0001))
    assert probs == ["worst hold slack -0.0001 ns"], probs
    assert _judge(_timing("slow")) == []


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_zero_slack_is_inside_the_limit(corner):
    assert _judge(_timing(corner, setup_worst=0.0, hold_worst=0.0)) == []


def test_not_a_number_slack_fails():
    probs = _judge(_timing("slow", setup_worst=float("nan"), hold_worst=float("nan")))
    assert any("setup" in p for p in probs) and any("hold" in p for p in probs), probs


@pytest.mark.parametrize("key", VIOLATIONS)
def test_one_violation_count_fails(key):
    probs = _judge(_timing("slow", violations={k: (3 if k == key else 0) for k in VIOLATIONS}))
    assert probs == [f"violations {{'{key}': 3}}"], probs


@pytest.mark.parametrize("off, fails", [(2e-6, True), (-2e-6, True), (0.5e-6, False), (-0.5e-6, False)])
def test_sta_clock_period_tolerance(off, fails):
    """The gate's tolerance on the period OpenSTA reports is 1e-6 ns (not SPEC 2.7's)."""
    probs = _judge(_timing("typ", clock_period=2.0 + off))
    assert probs == ([f"clock period {2.0 + off}"] if fails else []), probs


@pytest.mark.parametrize("field, value, name", [
    ("liberty", LIBS["typ"], "read ['/k/typ.lib'"),
    ("spef", "/x/shwing_block_typ.spef", "read SPEF /x/shwing_block_typ.spef"),
    ("unannotated", 1, "1 drivers without parasitics"),
    ("ls_inv_cells", 7, "7 ls_inv cells"),
])
def test_slow_corner_reading_the_wrong_inputs_fails(field, value, name):
    probs = _judge(_timing("slow", **{field: value}))
    assert len(probs) == 1 and probs[0].startswith(name), probs


def _path_report(kind: str, slack: float) -> str:
    """One report_checks path in OpenSTA's form (sta_corner.tcl: -fields {slew cap input_pins})."""
    return f"""Startpoint: launch_1 (rising edge-triggered flip-flop clocked by core_clock)
Endpoint: capture_1 (rising edge-triggered flip-flop clocked by core_clock)
Path Group: core_clock
Path Type: {'max' if kind == 'setup' else 'min'}

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       0.0000    0.0000   clock core_clock (rise edge)
             0.0539    0.0000    0.2865 ^ launch_1/CLK (sg13g2_dfrbpq_1)
   0.0063    0.0557    0.2998    0.5863 ^ launch_1/Q (sg13g2_dfrbpq_1)
             0.0557    0.0003    0.5866 ^ inv0_1/A (ls_inv)
   0.0061    0.0591    0.0826    0.6692 v inv0_1/Y (ls_inv)
             0.0498    0.0002    0.7371 ^ capture_1/D (sg13g2_dfrbpq_1)
                                 0.7371   data arrival time
-------------------------------------------------------------------------------
                                 2.0720   data required time
                                -0.7371   data arrival time
-------------------------------------------------------------------------------
                                {slack:8.4f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})


"""


def _sta_output(corner: str, setup: float, hold: float, setup_ls: float, hold_ls: float,
                viol=(0, 0, 0, 0)) -> str:
    """OpenSTA's output in the form sta_corner.tcl prints it."""
    libs = "".join(f"SHWING liberty {p}\n" for p in LIBS[corner])
    counts = "".join(f"SHWING {k} {n}\n" for k, n in zip(VIOLATIONS, viol))
    return (f"OpenSTA 3.1.0\nSHWING corner {corner}\n{libs}SHWING spef /x/shwing_block_{corner}.spef\n"
            "SHWING section annotation\nFound 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
            "SHWING ls_inv_cells 8\nSHWING clock_period 2.000000\n"
            f"SHWING section setup_through_ls_inv\n{_path_report('setup', setup_ls)}"
            f"SHWING section hold_through_ls_inv\n{_path_report('hold', hold_ls)}"
            f"SHWING section worst\nworst slack max {setup:.4f}\nworst slack min {hold:.4f}\n"
            f"{counts}SHWING max_slew_limit 0.5\nSHWING max_slew_slack 0.15\nSHWING end\n")


@pytest.mark.parametrize("setup, hold, setup_ls, hold_ls", [
    (0.8409, 0.2322, 1.3349, 0.4072),
    (0.2322, 0.8409, 0.4072, 1.3349),
])
def test_parse_sta_keeps_setup_and_hold_apart(setup, hold, setup_ls, hold_ls):
    t = block.parse_sta(_sta_output("slow", setup, hold, setup_ls, hold_ls), "slow")
    assert (t.setup_worst, t.hold_worst, t.setup_ls_inv, t.hold_ls_inv) == (setup, hold, setup_ls, hold_ls)
    assert t.liberty == LIBS["slow"] and t.violations == {k: 0 for k in VIOLATIONS}
    assert _judge(t) == []


@pytest.mark.parametrize("setup, hold, bad", [(-0.0001, 0.2322, "setup"), (0.2322, -0.0001, "hold")])
def test_parse_sta_negative_slack_is_judged(setup, hold, bad):
    t = block.parse_sta(_sta_output("typ", setup, hold, 0.5, 0.5, viol=(int(bad == "setup"),
                                                                        int(bad == "hold"), 0, 0)), "typ")
    probs = _judge(t)
    assert probs == [f"worst {bad} slack -0.0001 ns", f"violations {{'{bad}_violations': 1}}"], probs


def test_parse_sta_refuses_another_corner():
    with pytest.raises(block.BlockError, match="not of corner typ"):
        block.parse_sta(_sta_output("slow", 0.8, 0.2, 1.3, 0.4), "typ")


# ------------------------------------------------------------------ parasitics window, synthetic

@pytest.mark.parametrize("scale", [
    {"Metal1": {"r": 1.2, "c": 1.1}, "Metal2": {"r": 1.2, "c": 1.3}, "wire": {"r": 1.2, "c": 1.2}},
    {"Metal2": {"r": 1.2, "c": 1.3}, "wire": {"r": 1.2, "c": 1.2}, "Metal1": {"r": 1.2, "c": 1.1}},
])
def test_cap_window_is_least_and_greatest_factor(scale):
    assert block.cap_window(scale) == (1.1, 1.3)


SCALE = {"Metal1": {"r": 1.2, "c": 1.1}, "Metal2": {"r": 1.2, "c": 1.3}}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("ratio, inside", [
    (1.1 * (1 - 0.0009), True), (1.3 * (1 + 0.0009), True), (1.2, True),
    (1.1 * (1 - 0.0011), False), (1.3 * (1 + 0.0011), False),
])
def test_cap_ratio_each_side_of_the_window(ratio, inside, order):
    """The window is the table's least and greatest capacitance factor, 1e-3 (the gate's tolerance)
    wider each side; the reported span is the least and greatest ratio, whatever the nets' order."""
    nets = [("n_lo", 1.1), ("n_hi", 1.3), ("n_x", ratio)][::order]
    typ = {n: 0.004 for n, _ in nets}
    slow = {n: 0.004 * r for n, r in nets}
    probs, span = block.judge_cap_ratios(typ, slow, SCALE)
    assert span == pytest.approx([min(1.1, ratio), max(1.3, ratio)], rel=1e-12)
    if inside:
        assert probs == [], probs
    else:
        assert len(probs) == 1 and "'n_x'" in probs[0] and "n_lo" not in probs[0] and "n_hi" not in probs[0]


def test_cap_ratio_net_sets_and_zero_caps():
    probs, _ = block.judge_cap_ratios({"a": 1.0, "b": 1.0}, {"a": 1.2}, SCALE)
    assert probs == ["the two corners' SPEF files list different nets"]
    probs, _ = block.judge_cap_ratios({"a": 1.0, "z": 0.0}, {"a": 1.2, "z": 0.001}, SCALE)
    assert len(probs) == 1 and "'z'" in probs[0], probs
    assert block.judge_cap_ratios({"a": 1.0, "z": 0.0}, {"a": 1.2, "z": 0.0}, SCALE)[0] == []
