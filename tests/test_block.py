"""The routed test block gate (SPEC 2.7, 8.5): the whole gate once (flow, STA at typ and slow, LVS, DRC),
shared by this module through a session fixture; then damaged inputs, each of which must fail it, the
report naming the step and the fault.

The block runs once (SPEC 2.8): the fixture `block_run` takes build/block (what `make build` wrote) when
the stamp that run stored equals the stamp of this session's inputs and its stored verdict is complete
(block.stored_run); else it runs the gate itself (shared by the xdist workers through a locked folder).
It prints which it used. The damage cases check that run's flow results again (`flow_dir`, every check
runs), each with its damaged copy, into its own folder; a damaged flow result is a copy in a tree of
links to the run's other files, so the run's own files are never written. The STA verdict
(block.judge_timing, block.parse_sta) and the parasitics window (block.judge_cap_ratios) are also tried
on synthetic inputs, without the flow. Every damage is planted by a headed case file in tests/cases/
on a copy (stored-run folders and the stamp's config.mk included: block_run_damage.py,
block_config_comment.py).
"""
from __future__ import annotations

import dataclasses
import fcntl
import json
import os
import shutil
from pathlib import Path

import pytest

from conftest import apply_patch, run_case
from shwing import BUILD_DIR, CELLS_DIR, ROOT, layout, pdk, tracks
from shwing.gates import block
from shwing.verdict import Verdict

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
def session_stamp(cell_views) -> dict:
    """block.input_stamp of this session's inputs (a flow run here, ls_inv's views of cell_views)."""
    return block.input_stamp(cell_views)


@pytest.fixture(scope="session")
def block_run(tmp_path_factory, cell_views, session_stamp) -> tuple[Verdict, Path]:
    """(verdict, run folder) of the block run this session uses: build/block when its stored stamp equals
    this session's input stamp and its verdict is complete, else a run made here (once for all xdist
    workers)."""
    base = tmp_path_factory.getbasetemp()
    shared = base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base
    stamp = session_stamp
    with open(shared / "block_run.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        why = []
        # Each worker runs into a folder of its own, so that no run in use by another is emptied; a run
        # another worker stored for the same stamp is taken.
        tag = f"block_run_{stamp['digest'][:16]}"
        for folder in (BUILD_DIR / "block", *sorted(shared.glob(f"{tag}_*"))):
            v, reason = block.stored_run(folder, stamp)
            if v is not None:
                print(f"block_run: reused {folder} ({reason})")
                print(v.report())
                return v, folder
            why.append(f"{folder}: {reason}")
        out = shared / f"{tag}_{os.environ.get('PYTEST_XDIST_WORKER', 'main')}"
        v = block.check(out=out, views=cell_views)
        print(f"block_run: ran the gate (flow included) into {out}; not reused: {'; '.join(why)}")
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
    assert d["status"] == {s: "pass" for s in block.ORDER}
    # SPEC 3.1a: every Via1 on an ls_inv pin (A and Y of each) on the technology LEF's Metal2 tracks
    pv = d["pin_vias"]
    assert pv["shwing"]["via1_on_pins"] >= 2 * n and pv["shwing"]["off_lef"] == 0, pv
    assert pv["kit"]["via1_on_pins"] > 0 and pv["flow_metal2_tracks"][0][2] == 480, pv
    assert d["flow_results"] == block.FLOW_RUN_HERE
    for step in block.ORDER:
        assert d["status"][step] == "pass", (step, d["why"].get(step))
    assert {f"flow.{t}" for t in block.MAKE_STEPS} <= set(d["steps"]), d["steps"]   # every make target ran
    assert d["not_run"] == []


def test_corners_pair_liberty_with_their_rc(block_run):
    """Each STA run read its own corner's kit and Shwing Liberty and its own corner's SPEF; the flow read
    the same pairs and sourced one RC file in every step that read the corners; the slow SPEF's net
    capacitances are the typ ones times the slow factor."""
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
    rc = set(v.data["flow_rc_sourced"].values())
    assert rc == {str(Path(out).resolve() / "rc_corners.tcl")}, v.data["flow_rc_sourced"]
    assert block.PLACE_LOG in v.data["flow_rc_sourced"]
    lo, hi = v.data["spef_cap_ratio"]
    assert CAP_FACTOR * 0.9999 <= lo <= hi <= CAP_FACTOR * 1.0001


def test_missing_liberty_fails(tmp_path, cell_views):
    views = dataclasses.replace(cell_views)
    views.slow_lib = tmp_path / "shwing_slow_1p08V_125C.lib"        # not there
    v = block.check(out=tmp_path / "run", views=views)
    print(v.report())
    assert not v.passed and not v.ran
    assert v.lines[0].startswith("settings: not run: input views missing: slow_lib"), v.report()
    assert v.data["not_run"] == list(block.ORDER)


# ------------------------------------------------------------------ damaged inputs on the run's results

def _copy_views(tmp_path: Path, cell_views: block.Views) -> block.Views:
    views = dataclasses.replace(cell_views)
    libs = tmp_path / "lib"
    libs.mkdir()
    for c in ("typ", "slow"):
        shutil.copy(views.lib(c), libs / views.lib(c).name)
    views.typ_lib = libs / views.typ_lib.name
    views.slow_lib = libs / views.slow_lib.name
    return views


def _flow_copy(run: Path, tmp_path: Path, *damaged: str) -> block.Flow:
    """A WORK_HOME under tmp_path made of links to the run's flow files, except the named results
    files (e.g. "6_final.v"), which are real copies (to be damaged)."""
    src = Path(run) / "flow"
    dst = tmp_path / "flow_copy" / "flow"
    shutil.copytree(src, dst, copy_function=os.symlink)
    flow = block.Flow(dst)
    for name in damaged:
        p = flow.results / name
        p.unlink()
        shutil.copy(block.Flow(src).results / name, p)
    return flow


def _step_lines(v: Verdict) -> dict[str, str]:
    return {ln.split(":")[0]: ln for ln in v.lines if ln.split(":")[0] in block.ORDER}


def _recheck(tmp_path: Path, views: block.Views, flow_dir: Path) -> tuple[Verdict, dict[str, str]]:
    """The gate run into tmp_path/run on the flow results in flow_dir (every check runs), its report
    printed; the verdict and its step lines (_step_lines)."""
    v = block.check(out=tmp_path / "run", views=views, flow_dir=flow_dir)
    print(v.report())
    return v, _step_lines(v)


def _plant(case: str, *args) -> None:
    """Run the headed case script tests/cases/<case> on the copy named in args; it must succeed."""
    cp = run_case(CASES / case, *args)
    assert cp.returncode == 0, cp.stdout + cp.stderr


def _status(v: Verdict, **miss: str) -> None:
    """Every step passed except the named ones, which have the given status."""
    want = {s: "pass" for s in block.ORDER}
    want.update({k: s.replace("_", " ") for k, s in miss.items()})
    assert v.data["status"] == want, v.report()


def test_truncated_liberty_fails(block_run, tmp_path, cell_views):
    _, out = block_run
    views = _copy_views(tmp_path, cell_views)
    _plant("block_lib_truncated.py", views.slow_lib)
    v, lines = _recheck(tmp_path, views, out / "flow")
    assert not v.passed, v.report()
    # the flow read the whole file: the truncated copy differs from it
    assert "corner slow Shwing Liberty" in lines["flow"] and "differs in content" in lines["flow"], v.report()
    # every step that reads the slow Liberty files misses; the rest still run and pass
    _status(v, flow="miss", parasitics="miss", sta="not_run")
    assert "shwing_slow_1p08V_125C.lib" in lines["parasitics"], v.report()


def test_wrong_schematic_fails_block_lvs(block_run, tmp_path, cell_views):
    _, out = block_run
    shutil.copytree(CELLS_DIR / "ls_inv", tmp_path / "cells" / "ls_inv")
    apply_patch(CASES / "block_schematic_wn.patch", tmp_path)
    views = dataclasses.replace(cell_views)
    views.schematic = tmp_path / "cells" / "ls_inv" / "ls_inv.spice"
    v, _ = _recheck(tmp_path, views, out / "flow")
    assert not v.passed, v.report()
    assert v.lines[0].startswith("lvs: miss: LVS (deep)"), v.report()
    _status(v, lvs="miss")            # the DRC after it still runs


def test_negative_slack_at_slow_fails_sta(block_run, tmp_path, cell_views):
    """ls_inv's delays ×20 in a copy of the slow Liberty file: slow's setup slack is negative, typ passes."""
    _, out = block_run
    views = _copy_views(tmp_path, cell_views)
    _plant("block_lib_delay_x20.py", views.slow_lib)
    v, lines = _recheck(tmp_path, views, out / "flow")
    _status(v, flow="miss", sta="miss")
    assert "corner slow Shwing Liberty" in lines["flow"], v.report()
    assert "STA slow: worst setup slack -" in lines["sta"], v.report()
    assert "setup_violations" in lines["sta"] and "STA typ" not in lines["sta"], v.report()
    t = v.data["timing"]
    assert t["typ"]["problems"] == [] and t["slow"]["setup_worst"] < 0 <= t["typ"]["setup_worst"]
    assert t["slow"]["setup_ls_inv"] < 0


def test_no_path_through_ls_inv_fails_sta(block_run, tmp_path, cell_views):
    """ls_inv's timing arcs removed from a copy of the slow Liberty file: no path through ls_inv at slow."""
    _, out = block_run
    views = _copy_views(tmp_path, cell_views)
    _plant("block_lib_no_arcs.py", views.slow_lib)
    v, lines = _recheck(tmp_path, views, out / "flow")
    assert v.data["status"]["sta"] == "miss", v.report()
    assert "STA slow: " in lines["sta"] and "STA typ" not in lines["sta"], v.report()
    assert "no setup path through ls_inv" in lines["sta"] and "no hold path through ls_inv" in lines["sta"]
    assert v.data["timing"]["slow"]["setup_ls_inv"] is None and v.data["timing"]["typ"]["problems"] == []


def test_lost_instance_fails_counts(block_run, tmp_path, cell_views):
    """One ls_inv instance removed from a copy of the final netlist."""
    _, out = block_run
    flow = _flow_copy(out, tmp_path, "6_final.v")
    _plant("block_netlist_drop_ls_inv.py", flow.results / "6_final.v")
    v, lines = _recheck(tmp_path, cell_views, flow.work)
    assert v.data["status"]["counts"] == "miss", v.report()
    assert "ls_inv instances: Verilog 8, synthesized netlist 8, final netlist 7" in lines["counts"], v.report()
    assert "7 ls_inv cells in the netlist" in lines["sta"], v.report()
    assert v.data["status"]["lvs"] == "pass" and v.data["status"]["drc"] == "pass", v.report()


def test_moved_shape_fails_cell_gds_equality(block_run, tmp_path, cell_views):
    """An ls_inv GDS built from a copy of its generator with input A's Metal1 pad moved."""
    _, out = block_run
    shutil.copytree(CELLS_DIR / "ls_inv", tmp_path / "cells" / "ls_inv")
    apply_patch(CASES / "block_ls_inv_m1_moved.patch", tmp_path)
    views = dataclasses.replace(cell_views)
    views.gds = layout.build_gds(tmp_path / "cells" / "ls_inv", tmp_path / "build")
    v, lines = _recheck(tmp_path, views, out / "flow")
    _status(v, flow="miss", gds="miss")
    assert "cell ls_inv in the merged GDS differs from" in lines["gds"], v.report()
    assert "Metal1.drawing (8/0)" in lines["gds"], v.report()
    assert "ls_inv GDS (shapes)" in lines["flow"] and "differs in content" in lines["flow"], v.report()


def test_metal1_spacing_fails_merged_gds_drc(block_run, tmp_path, cell_views):
    """Two Metal1 rectangles 0.01 µm closer than M1.b added to a copy of the merged GDS."""
    _, out = block_run
    flow = _flow_copy(out, tmp_path, "6_final.gds")
    _plant("block_gds_m1_spacing.py", flow.results / "6_final.gds")
    v, lines = _recheck(tmp_path, cell_views, flow.work)
    assert v.data["status"]["drc"] == "miss", v.report()
    assert "M1.b" in lines["drc"], v.report()
    assert v.data["drc"]["data"]["items"].get("M1.b", 0) >= 1, v.data["drc"]["data"]["items"]


def test_via_one_grid_step_off_its_track_fails_tracks(block_run, tmp_path, cell_views):
    """One Via1 on an ls_inv pin moved one grid step off its Metal2 track in a copy of the final DEF
    (tests/cases/block_tracks_damage.py via_off_track): the tracks step counts it for Shwing's cells
    and misses; the kit cells' count and every other step are as in the run."""
    v0, out = block_run
    flow = _flow_copy(out, tmp_path)
    _plant("block_tracks_damage.py", flow.work, "via_off_track")
    v, lines = _recheck(tmp_path, cell_views, flow.work)
    _status(v, tracks="miss")
    pv, pv0 = v.data["pin_vias"], v0.data["pin_vias"]
    assert pv["shwing"]["off_lef"] == 1 and pv["shwing"]["via1_on_pins"] == pv0["shwing"]["via1_on_pins"], pv
    assert pv["kit"] == pv0["kit"], pv
    assert f"1 of {pv0['shwing']['via1_on_pins']} Via1 on Shwing cells' pins off" in lines["tracks"], v.report()
    (listed,) = pv["shwing"]["off_lef_vias"]
    assert "(ls_inv) x " in listed and round(float(listed.split(" x ")[1]) * 1000) % 480 == 5, listed


def test_pin_between_tracks_is_routed_off_track_and_counted(tmp_path, cell_views):
    """ls_inv's A pin moved between two LEF Metal2 tracks in a copy of its LEF
    (tests/cases/block_lef_a_between_tracks.patch) and the flow run on it (synth to finish, the gate's
    settings and MAKE_TRACKS): every Via1 on an A pin lies off the LEF's tracks, Y's stay on, and the
    tracks step's judge names the A pins. Only the flow and pin_vias.py run (no STA, DRC or LVS)."""
    views = dataclasses.replace(cell_views)
    shutil.copy(cell_views.lef, tmp_path / "ls_inv.lef")
    apply_patch(CASES / "block_lef_a_between_tracks.patch", tmp_path)
    views.lef = tmp_path / "ls_inv.lef"
    rc = tmp_path / "rc_corners.tcl"
    setrc = (block.flow_home() / "platforms" / block.PLATFORM / "setRC.tcl").read_text()
    rc.write_text(block.rc_corners_tcl(setrc, block.load_rc_table())[0])
    block.tracks_tcl_path(rc).write_text(tracks.make_tracks_tcl(tracks.lef_layers(), tracks.tech_lef()))
    flow = block.Flow(tmp_path / "flow")
    flow.work.mkdir()
    block.run_flow(flow, views, rc, {})
    assert block.tracks_source_differences(flow, block.tracks_tcl_path(rc), same_paths=True) == []
    s = block.flow_settings(tmp_path / "settings", views, rc)
    lefs = [Path(s["TECH_LEF"][0]), Path(s["SC_LEF"][0]), views.lef]
    routed = block.pin_vias(flow.results / "6_final.def", lefs, tmp_path / "tracks")
    assert tracks.track_differences(routed, tracks.lef_layers()) == []
    c = tracks.via_counts(routed, tracks.lef_layers()["Metal2"], tracks.lef_macros(lefs[1]),
                          tracks.lef_macros(lefs[2]))
    print(block.via_count_line(c), c["shwing"]["off_lef_vias"])
    on_a = [v for v in routed.vias if v["master"] == "ls_inv" and v["pin"] == "A"]
    on_y = [v for v in routed.vias if v["master"] == "ls_inv" and v["pin"] == "Y"]
    assert len({v["inst"] for v in on_a}) == 8 and len({v["inst"] for v in on_y}) == 8, routed.vias
    assert c["shwing"]["off_lef"] == len(on_a) and all("/A (ls_inv)" in x for x in c["shwing"]["off_lef_vias"])
    (problem,) = block.judge_pin_vias(c)
    assert problem.startswith(f"{len(on_a)} of {len(on_a) + len(on_y)} Via1 on Shwing cells' pins off"), problem


def test_tracks_one_step_off_fail_tracks(block_run, tmp_path, cell_views):
    """The vertical Metal2 tracks moved one grid step in a copy of the final DEF: the tracks step names
    Metal2 X and nothing else."""
    _, out = block_run
    flow = _flow_copy(out, tmp_path)
    _plant("block_tracks_damage.py", flow.work, "metal2_tracks_step")
    v, lines = _recheck(tmp_path, cell_views, flow.work)
    _status(v, tracks="miss")
    assert "Metal2 X: tracks at 485 + k*480" in lines["tracks"] and "Metal2 Y" not in lines["tracks"], v.report()
    assert v.data["pin_vias"]["shwing"]["off_lef"] == 0


def test_floorplan_sourcing_the_platforms_tracks_is_named(block_run, tmp_path):
    """A copy of the floorplan log that sources the platform's make_tracks.tcl: one difference, naming it."""
    _, out = block_run
    flow = _flow_copy(out, tmp_path)
    tcl = Path(out) / "make_tracks.tcl"
    assert block.tracks_source_differences(flow, tcl, same_paths=False) == []
    _plant("block_tracks_damage.py", flow.work, "floorplan_platform_tracks")
    probs = block.tracks_source_differences(flow, tcl, same_paths=False)
    assert len(probs) == 1 and probs[0].startswith("the floorplan sourced the platform's"), probs
    assert block.tracks_source_differences(block.Flow(Path(out) / "flow"), tmp_path / "none.tcl", False) == \
        [f"cannot compare the flow's {tcl}: this run wrote no none.tcl"]


def test_no_flow_results_cannot_run(block_run, tmp_path, cell_views):
    """A flow_dir that holds no results: the gate could not run, and names the steps it could not run."""
    v, _ = _recheck(tmp_path, cell_views, tmp_path / "empty_work")
    assert not v.passed and not v.ran, v.report()
    assert v.lines[0].startswith(f"flow: miss: could not run: no flow results in {tmp_path / 'empty_work'}"), \
        v.report()
    assert set(v.data["not_run"]) == {"tracks", "counts", "parasitics", "sta", "gds", "lvs", "drc"}, v.report()


# ------------------------------------------------------------------ what the flow read, by content

def test_flow_inputs_equal_to_the_runs(block_run, cell_views):
    _, out = block_run
    flow = block.Flow(Path(out) / "flow")
    probs, facts = block.flow_input_differences(flow, cell_views, Path(out) / "rc_corners.tcl", same_paths=False)
    assert probs == [], probs
    assert len(facts["flow_gds"]) == 2 and facts["flow_lef"] and facts["flow_corner_liberty"]


def test_flow_read_another_rc_file(block_run, tmp_path, cell_views):
    """This run's rc_corners.tcl with one value changed (tests/cases/block_rc_tcl_value.py): the file the
    flow sourced differs from it by content."""
    _, out = block_run
    rc = tmp_path / "rc_corners.tcl"
    shutil.copy(Path(out) / "rc_corners.tcl", rc)
    _plant("block_rc_tcl_value.py", rc)
    probs, _ = block.flow_input_differences(block.Flow(Path(out) / "flow"), cell_views, rc, same_paths=False)
    assert len(probs) == 1 and probs[0].startswith("corner RC file: ") and "differs in content" in probs[0], probs


def test_flow_read_another_liberty_file(block_run, tmp_path, cell_views):
    """A copy of the typ Liberty file with one delay halved (tests/cases/liberty_half_delay.py)."""
    _, out = block_run
    views = _copy_views(tmp_path, cell_views)
    _plant("liberty_half_delay.py", views.typ_lib)
    flow = block.Flow(Path(out) / "flow")
    probs, _ = block.flow_input_differences(flow, views, Path(out) / "rc_corners.tcl", same_paths=False)
    assert len(probs) == 1 and probs[0].startswith("corner typ Shwing Liberty: "), probs
    assert "differs in content" in probs[0], probs


@pytest.mark.parametrize("same_paths", [False, True])
def test_flow_liberty_same_content_elsewhere(block_run, tmp_path, cell_views, same_paths):
    """Copies of the Liberty files, equal in content: they pass a check of earlier results; a flow this
    run made must have read the given paths themselves."""
    _, out = block_run
    views = _copy_views(tmp_path, cell_views)
    flow = block.Flow(Path(out) / "flow")
    probs, _ = block.flow_input_differences(flow, views, Path(out) / "rc_corners.tcl", same_paths=same_paths)
    libs = [p for p in probs if "Shwing Liberty" in p]
    if same_paths:
        assert [p.split(":")[0] for p in libs] == ["corner typ Shwing Liberty", "corner slow Shwing Liberty"]
        assert all(": the flow read " in p for p in libs), libs
    else:
        assert probs == [], probs


def test_flow_placement_log_missing(block_run, tmp_path, cell_views):
    """The placement log removed from a copy of the flow's logs (tests/cases/block_run_damage.py
    place_log_gone): the corner reads cannot be checked."""
    _, out = block_run
    flow = _flow_copy(out, tmp_path)
    _plant("block_run_damage.py", flow.work.parent, "place_log_gone")
    assert not (flow.logs / block.PLACE_LOG).exists()
    assert (block.Flow(Path(out) / "flow").logs / block.PLACE_LOG).is_file()       # the run's own log stays
    probs, _ = block.flow_input_differences(flow, cell_views, Path(out) / "rc_corners.tcl", same_paths=False)
    assert any(p.startswith("flow log not found: ") and p.endswith(block.PLACE_LOG) for p in probs), probs
    assert any(block.PLACE_LOG in p and "reads no corner Liberty" in p for p in probs), probs


# ------------------------------------------------------------------ the stamp and the reuse of a run

def test_gds_digest_ignores_dates_not_shapes(tmp_path, ls_inv_gds):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(ls_inv_gds))
    again = tmp_path / "rewritten.gds"
    ly.write(str(again))                       # KLayout's own library name and dates
    assert again.read_bytes() != ls_inv_gds.read_bytes()
    assert block.gds_digest(again) == block.gds_digest(ls_inv_gds)
    shutil.copytree(CELLS_DIR / "ls_inv", tmp_path / "cells" / "ls_inv")
    apply_patch(CASES / "block_ls_inv_m1_moved.patch", tmp_path)
    moved = layout.build_gds(tmp_path / "cells" / "ls_inv", tmp_path / "build")
    assert block.gds_digest(moved) != block.gds_digest(ls_inv_gds)


def _fake_run(folder: Path, stamp: dict, status: dict | None = None, extra: dict | None = None) -> Path:
    """A run folder holding a stored verdict for `stamp` and empty flow results files (enough for
    stored_run, which reads only the stamp, the verdict and whether the results are there)."""
    res = block.Flow(folder / "flow").results
    res.mkdir(parents=True)
    for n in ("1_2_yosys.v", "6_final.v", "6_final.odb", "6_final.gds"):
        (res / n).write_text("")
    data = {"status": status if status is not None else {s: "pass" for s in block.ORDER}, **(extra or {})}
    block._store(folder, Verdict("block", "shwing_block", True, ["a line"], 1.0, data), stamp)
    return folder


def test_stored_run_is_reused_on_the_same_stamp(tmp_path, session_stamp):
    v, why = block.stored_run(_fake_run(tmp_path / "run", session_stamp), session_stamp)
    assert v is not None and v.passed and v.lines == ["a line"], why


@pytest.mark.parametrize("key", ["view gds", "view slow_lib", "flow/block/config.mk", "shwing/gates/block.py",
                                 "tool openroad", "flow results", "flow/block/pin_vias.py", "shwing/tracks.py",
                                 "kit libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"])
def test_stored_run_not_reused_when_one_input_differs(tmp_path, session_stamp, key):
    other = json.loads(json.dumps(session_stamp))
    assert key in other["inputs"]
    other["inputs"][key] = "something else"
    other["digest"] = block._digest(other["inputs"])
    v, why = block.stored_run(_fake_run(tmp_path / "run", other), session_stamp)
    assert v is None and why == f"inputs differ (1): {key}", why


def test_stored_run_not_reused_when_incomplete(tmp_path, session_stamp):
    status = {s: "pass" for s in block.ORDER[:-1]}            # no status for drc
    v, why = block.stored_run(_fake_run(tmp_path / "run", session_stamp, status), session_stamp)
    assert v is None and "incomplete" in why, why
    run = _fake_run(tmp_path / "run2", session_stamp)
    _plant("block_run_damage.py", run, "odb_gone")
    v, why = block.stored_run(run, session_stamp)
    assert v is None and why == "flow results gone: ['6_final.odb']", why
    _plant("block_run_damage.py", run, "verdict_cut")         # cut short
    v, why = block.stored_run(run, session_stamp)
    assert v is None and why.startswith("stored run unreadable"), why


def test_stored_run_not_reused_when_the_stamp_was_edited(tmp_path, session_stamp):
    run = _fake_run(tmp_path / "run", session_stamp)
    _plant("block_run_damage.py", run, "stamp_edited")   # the digest no longer matches
    v, why = block.stored_run(run, session_stamp)
    assert v is None and why == "stamp.json does not hold its own digest", why


PRIOR_DRC = {"passed": True, "ran": True, "lines": ["engines: no item"], "data": {}}


def test_prior_drc_taken_only_for_the_same_bytes_and_drc_inputs(tmp_path, session_stamp):
    """The stored DRC verdict of the run that made the flow results is taken only when the merged GDS is
    the same by sha256 and the code, kit files, tools and paths of the two stamps are equal; any view
    (not a DRC input) may differ."""
    sha = "ab" * 32
    run = _fake_run(tmp_path / "run", session_stamp, extra={"merged_gds_sha256": sha, "drc": PRIOR_DRC})
    now = json.loads(json.dumps(session_stamp))
    now["inputs"]["view slow_lib"] = "a damaged copy"          # not a DRC input
    prior, why = block.prior_drc(run / "flow", sha, now)
    assert prior == PRIOR_DRC and "identical merged GDS" in why, why
    prior, why = block.prior_drc(run / "flow", "cd" * 32, now)
    assert prior is None and why == "the stored run checked another merged GDS", why
    for key in ("kit libs.tech/klayout/tech/drc/run_drc.py", "shwing/gates/drc.py", "tool magic"):
        other = json.loads(json.dumps(session_stamp))
        assert key in other["inputs"], key
        other["inputs"][key] = "changed"
        prior, why = block.prior_drc(run / "flow", sha, other)
        assert prior is None and why == f"DRC inputs differ: {key}", why
    prior, why = block.prior_drc(None, sha, now)
    assert prior is None and why == "the flow ran here"


def test_prior_drc_refused_when_the_stored_drc_is_incomplete_or_elsewhere(tmp_path, session_stamp):
    sha = "ab" * 32
    for n, drc in enumerate(({"passed": True, "ran": True, "lines": []},
                             {"passed": False, "ran": False, "lines": ["could not run"]},
                             {"passed": True, "lines": ["x"]})):
        run = _fake_run(tmp_path / f"run{n}", session_stamp, extra={"merged_gds_sha256": sha, "drc": drc})
        prior, why = block.prior_drc(run / "flow", sha, session_stamp)
        assert prior is None and why == "the stored run's DRC verdict is incomplete", (drc, why)
    other = json.loads(json.dumps(session_stamp))
    other["inputs"]["flow results"] = "/elsewhere/flow (its run's stamp: none)"
    other["digest"] = block._digest(other["inputs"])
    run = _fake_run(tmp_path / "rerun", other, extra={"merged_gds_sha256": sha, "drc": PRIOR_DRC})
    prior, why = block.prior_drc(run / "flow", sha, session_stamp)
    assert prior is None and why == "the stored run did not make its own flow results", why
    prior, why = block.prior_drc(tmp_path / "nothing" / "flow", sha, session_stamp)
    assert prior is None and why.startswith("no stored run beside"), why


def test_stamp_follows_a_flow_block_file(tmp_path, monkeypatch, cell_views, session_stamp):
    copy = tmp_path / "block"
    shutil.copytree(block.FLOW_DIR, copy)
    _plant("block_config_comment.py", copy / "config.mk")
    monkeypatch.setattr(block, "FLOW_DIR", copy)
    s = block.input_stamp(cell_views)
    diff = sorted(k for k in s["inputs"] if s["inputs"][k] != session_stamp["inputs"].get(k))
    assert diff == ["flow/block/config.mk"] and s["digest"] != session_stamp["digest"]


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


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_no_path_through_ls_inv_is_judged(kind):
    probs = _judge(_timing("slow", **{f"{kind}_ls_inv": None, f"{kind}_path": []}))
    assert probs == [f"no {kind} path through ls_inv"], probs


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


def _path_report(kind: str, slack: float | None) -> str:
    """One report_checks path in OpenSTA's form (sta_corner.tcl: -fields {slew cap input_pins}); None:
    OpenSTA's answer when no path runs through the pins asked for."""
    if slack is None:
        return "No paths found.\n"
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


def _sta_output(corner: str, setup: float, hold: float, setup_ls: float | None, hold_ls: float | None,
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


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_parse_sta_no_path_is_judged(kind):
    ls = {"setup_ls": 1.3, "hold_ls": 0.4, f"{kind}_ls": None}
    t = block.parse_sta(_sta_output("slow", 0.8, 0.2, ls["setup_ls"], ls["hold_ls"]), "slow")
    assert getattr(t, f"{kind}_ls_inv") is None and getattr(t, f"{kind}_path") == []
    assert _judge(t) == [f"no {kind} path through ls_inv"]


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
