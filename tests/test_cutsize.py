"""Cut-size gate (shwing.gates.cutsize): exact cuts pass; cuts one 5 nm grid step off their exact-size
rule, on each side and along each axis, fail naming the rule and the size; contact bars pass or fail as
the CntB rules say; a garbled layout, a missing klayout, a klayout time-out and a damaged report fail.

The damaging layouts and report damages are the deliberate-test-bug scripts tests/cases/cut_*.py (and
truncate_half.py); the clean layouts are drawn with tests/cases/cut_draw.py.
"""
from __future__ import annotations

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, run_case, without_tool
from shwing import pdk, tools
from shwing.gates import cutsize

spec = importlib.util.spec_from_file_location("cut_draw", CASES / "cut_draw.py")
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)

RULE = {name: f"{key.rpartition('_')[0]}.{key.rpartition('_')[2]}" for name, key, _ in cutsize.CUT_LAYERS}
ALL = [name for name, _, _ in cutsize.CUT_LAYERS]
FULL = ["Cont", "Via1", "Via3", "TopVia1", "Vmim", "TopVia2"]      # every side and axis; Via2, Via4 one case each


def um(n_nm: int) -> str:
    return f"{n_nm / 1000:.3f}"


def case(tmp_path: Path, script: str, *args) -> Path:
    """Run a deliberate-test-bug layout script writing tmp_path/case.gds; returns the GDS."""
    out = tmp_path / "case.gds"
    cp = run_case(CASES / script, *args, out)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    return out


def text(v) -> str:
    return v.report()


# ---------------------------------------------------------------- passing layouts

def test_ls_inv_passes(ls_inv_gds, tmp_path):
    v = cutsize.check(ls_inv_gds, "ls_inv", tmp_path / "run")
    assert v.passed, text(v)
    assert v.data["cuts"]["Cont"] > 0
    assert set(v.data["cuts"]) == set(ALL)
    assert v.data["items"] == {}


@pytest.mark.parametrize("cut", ALL)
def test_exact_cut_passes(cut, tmp_path):
    a = draw.size_nm(cut)
    v = cutsize.check(draw.lone(cut, a, a, tmp_path / "exact.gds"), draw.TOP, tmp_path / "run")
    assert v.passed, text(v)
    assert v.data["cuts"][cut] == 1
    assert sum(v.data["cuts"].values()) == 1


def test_exact_cont_off_activ_passes(tmp_path):
    a = draw.size_nm("Cont")
    v = cutsize.check(draw.lone("Cont", a, a, tmp_path / "bare.gds", around=False), draw.TOP, tmp_path / "run")
    assert v.passed, text(v)
    assert v.data["cuts"]["Cont"] == 1


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("length", ["exact", "long"])
def test_contact_bar_allowed_passes(axis, length, tmp_path):
    """A bar CntB.a wide and CntB.a1 long (the limit), or 2 µm long, along x or y."""
    w, l0 = draw.nm(pdk.rule("CntB_a")), draw.nm(pdk.rule("CntB_a1"))
    l1 = l0 if length == "exact" else 2000
    s = draw.Sheet()
    s.cut("Cont", 1000, 1000, *((l1, w) if axis == "x" else (w, l1)))
    v = cutsize.check(s.write(tmp_path / "bar.gds"), draw.TOP, tmp_path / "run")
    assert v.passed, text(v)
    assert v.data["cuts"]["Cont"] == 1


def test_many_exact_cuts_through_instances_pass(tmp_path):
    s = draw.array("Cont", 4, 3, draw.nm(pdk.rule("Cnt_a") + pdk.rule("Cnt_b1")))
    v = cutsize.check(s.write(tmp_path / "many.gds"), draw.TOP, tmp_path / "run")
    assert v.passed, text(v)
    assert v.data["cuts"]["Cont"] == 24


# ---------------------------------------------------------------- must-fail layouts

OFF = [(c, ax, st) for c in FULL for ax in ("x", "y") for st in (-1, 1)] + [
    ("Cont", "xy", 1), ("Cont", "xy", -1), ("Via1", "xy", 1), ("Via2", "x", -1), ("Via4", "y", 1)]


@pytest.mark.parametrize("cut,axis,steps", OFF, ids=[f"{c}-{a}-{'long' if s > 0 else 'short'}" for c, a, s in OFF])
def test_off_size_cut_fails(cut, axis, steps, tmp_path):
    gds = case(tmp_path, "cut_lone_off_size.py", cut, axis, steps)
    v = cutsize.check(gds, draw.TOP, tmp_path / "run")
    assert not v.passed, text(v)
    a = draw.size_nm(cut)
    w = a + steps * draw.STEP if "x" in axis else a
    h = a + steps * draw.STEP if "y" in axis else a
    assert v.data["cuts"][cut] == 1 and v.data["n_bad"] == 1
    assert v.data["items"].get(RULE[cut]) == 1, v.data["items"]
    bad = v.data["bad"][0]
    assert (bad["layer"], round(bad["w"] * 1000), round(bad["h"] * 1000)) == (cut, w, h)
    assert f"{cut} cut {um(w)} x {um(h)} µm" in text(v) and RULE[cut] in text(v)
    if cut != "Cont":
        assert v.data["items"] == {RULE[cut]: 1}
    elif w != h:     # a non-square Cont shorter than a bar: Cnt.a and CntB.a1 (and CntB.a if narrow)
        assert v.data["items"].get("CntB.a1") == 1
        assert "CntB.a1 (a contact bar is at least" in text(v), text(v)


@pytest.mark.parametrize("axis", ["x", "y"])
def test_short_cont_off_activ_fails(axis, tmp_path):
    gds = case(tmp_path, "cut_lone_off_size.py", "Cont", axis, -1, "--bare")
    v = cutsize.check(gds, draw.TOP, tmp_path / "run")
    assert not v.passed, text(v)
    a = draw.size_nm("Cont")
    w, h = (a - draw.STEP, a) if axis == "x" else (a, a - draw.STEP)
    assert v.data["items"].get("Cnt.a") == 1
    assert f"Cont cut {um(w)} x {um(h)} µm" in text(v)
    assert f"Cnt.a (a Cont cut is {um(a)} x {um(a)})" in text(v), text(v)


BARS = [("short", "x", "CntB.a1"), ("short", "y", "CntB.a1"), ("narrow", "x", "CntB.a"),
        ("narrow", "y", "CntB.a"), ("wide", "x", "CntB.a"), ("wide", "y", "CntB.a"), ("ell", "x", "CntB.a")]


@pytest.mark.parametrize("kind,axis,rule", BARS, ids=[f"{k}-{a}" for k, a, _ in BARS])
def test_contact_bar_refused_fails(kind, axis, rule, tmp_path):
    gds = case(tmp_path, "cut_bar_refused.py", kind, axis)
    v = cutsize.check(gds, draw.TOP, tmp_path / "run")
    assert not v.passed, text(v)
    assert v.data["n_bad"] == 1 and v.data["items"].get(rule) == 1, v.data["items"]
    assert rule in text(v)
    if kind in ("narrow", "wide"):       # long enough for a bar: only its width is wrong
        assert v.data["items"] == {"CntB.a": 1}
    if kind == "ell":
        assert "not a rectangle" in text(v)


def test_one_bad_cut_among_many_fails(tmp_path):
    gds = case(tmp_path, "cut_one_in_many.py")
    v = cutsize.check(gds, draw.TOP, tmp_path / "run")
    assert not v.passed, text(v)
    assert v.data["cuts"]["Cont"] == 24 and v.data["n_bad"] == 1
    a, p, st = draw.size_nm("Cont"), draw.nm(pdk.rule("Cnt_a") + pdk.rule("Cnt_b1")), draw.STEP
    bad = v.data["bad"][0]
    assert round(bad["x"] * 1000) == 1000 + 2 * p + a // 2
    assert round(bad["y"] * 2000) == 2 * (1000 + p) + a + st
    assert "Cnt.a" in v.data["items"]
    assert f"Cont cut {um(a)} x {um(a + st)} µm" in text(v)
    assert f"Cont {pdk.layer('Cont.drawing')}: 24 cuts checked" in text(v)
    # the report names the bad cut's place (the drawn one, not read back from data), its rule and the count
    x_um, y_um = (1000 + 2 * p + a // 2) / 1000, (2 * (1000 + p) + a + st) / 2000
    assert (f"Cont cut {um(a)} x {um(a + st)} µm at ({x_um:.3f}, {y_um:.3f}): Cnt.a (a Cont cut is "
            f"{um(a)} x {um(a)})") in text(v), text(v)
    assert any(ln.startswith(f"Cont {pdk.layer('Cont.drawing')}: 24 cuts checked (") and ln.endswith(", 1 bad")
               for ln in v.lines), text(v)
    assert "bad cuts by rule: Cnt.a×1" in text(v), text(v)


# ---------------------------------------------------------------- a check that cannot run

@pytest.mark.parametrize("truncate", [False, True], ids=["overwritten", "truncated"])
def test_garbled_layout_fails(truncate, tmp_path):
    """A copy overwritten with text at its start (cut_gds_garbled.py) or cut to half its length
    (truncate_half.py)."""
    a = draw.size_nm("Cont")
    gds = draw.lone("Cont", a, a, tmp_path / "copy.gds")
    cp = run_case(CASES / ("truncate_half.py" if truncate else "cut_gds_garbled.py"), gds)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    v = cutsize.check(gds, draw.TOP, tmp_path / "run")
    assert not v.passed and not v.ran, text(v)
    assert "klayout exited 1" in text(v)
    # KLayout's stream reader names what is wrong with the copy
    reader = "Unexpected end-of-file" if truncate else "Stream has unknown format"
    assert reader in text(v) and "in Layout.read" in text(v), text(v)
    assert not (tmp_path / "run" / cutsize.REPORT_FILE).exists()


def test_missing_top_cell_fails(tmp_path):
    a = draw.size_nm("Cont")
    gds = draw.lone("Cont", a, a, tmp_path / "one.gds")
    v = cutsize.check(gds, "no_such_cell", tmp_path / "run")
    assert not v.passed and not v.ran, text(v)
    assert "no_such_cell" in text(v) and "klayout exited" in text(v)


def test_klayout_off_path_fails(tmp_path, monkeypatch):
    a = draw.size_nm("Cont")
    gds = draw.lone("Cont", a, a, tmp_path / "one.gds")
    without_tool(monkeypatch, tmp_path, "klayout")
    v = cutsize.check(gds, draw.TOP, tmp_path / "run")
    assert not v.passed, text(v)
    assert "klayout" in text(v) and "not found" in text(v)


def test_klayout_time_out_fails(tmp_path, monkeypatch):
    """A klayout run that times out, without waiting on the clock: subprocess.run, as shwing.tools.run
    calls it, raises for the klayout command the TimeoutExpired it raises when a run passes its time-out
    (every other command runs as it would). The verdict could not run, names the time-out, and the gate
    reads no report."""
    a = draw.size_nm("Cont")
    gds = draw.lone("Cont", a, a, tmp_path / "one.gds")
    real, seen = subprocess.run, []

    def timing_out(cmd, *args, **kw):
        if cmd and cmd[0] == "klayout":
            seen.append(kw.get("timeout"))
            raise subprocess.TimeoutExpired(cmd, kw.get("timeout"))
        return real(cmd, *args, **kw)

    monkeypatch.setattr(tools.subprocess, "run", timing_out)
    v = cutsize.check(gds, draw.TOP, tmp_path / "run")
    assert seen == [cutsize.TIMEOUT]            # the gate's own time-out was passed to the run
    assert not v.passed and not v.ran, text(v)
    assert f"klayout timed out after {cutsize.TIMEOUT} s" in text(v), text(v)
    assert not (tmp_path / "run" / cutsize.REPORT_FILE).exists()


def test_layout_without_cuts_fails(tmp_path):
    s = draw.Sheet()
    s.box("Metal1", 0, 0, 1000, 1000)
    v = cutsize.check(s.write(tmp_path / "nocut.gds"), draw.TOP, tmp_path / "run")
    assert not v.passed, text(v)
    assert "no cut" in text(v)


@pytest.fixture(scope="module")
def bad_run(tmp_path_factory):
    """One run on the one-bad-among-many layout: (gds, run folder), its report read by the damage tests."""
    tmp = tmp_path_factory.mktemp("cut_report")
    gds = tmp / "case.gds"
    cp = run_case(CASES / "cut_one_in_many.py", gds)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    v = cutsize.check(gds, draw.TOP, tmp / "run")
    assert v.data.get("n_bad") == 1, text(v)
    return gds.resolve(), tmp / "run"


def _damaged(bad_run, tmp_path, *args) -> object:
    gds, run = bad_run
    report = tmp_path / cutsize.REPORT_FILE
    shutil.copy(run / cutsize.REPORT_FILE, report)
    cp = run_case(CASES / "cut_report_damage.py", args[0], report, *args[1:])
    assert cp.returncode == 0, cp.stdout + cp.stderr
    return cutsize.evaluate(report, cutsize.rule_table(), str(gds), draw.TOP, "damaged report")


def test_undamaged_report_reads(bad_run):
    gds, run = bad_run
    v = cutsize.evaluate(run / cutsize.REPORT_FILE, cutsize.rule_table(), str(gds), draw.TOP, "report")
    assert not v.passed and v.data["items"].get("Cnt.a") == 1, text(v)


def test_report_without_end_marker_fails(bad_run, tmp_path):
    v = _damaged(bad_run, tmp_path, "no_end")
    assert not v.passed and "end marker" in text(v), text(v)
    assert "items" not in v.data


def test_truncated_report_fails(bad_run, tmp_path):
    v = _damaged(bad_run, tmp_path, "truncated")
    assert not v.passed and "is not JSON" in text(v), text(v)


def test_report_missing_a_layer_fails(bad_run, tmp_path):
    v = _damaged(bad_run, tmp_path, "drop_layer", "Via3")
    assert not v.passed and "missing: Via3" in text(v), text(v)


def test_report_dropping_its_bad_cuts_fails(bad_run, tmp_path):
    v = _damaged(bad_run, tmp_path, "drop_bad")
    assert not v.passed and "Cont counts 1 bad cuts but lists 0" in text(v), text(v)


def test_missing_report_fails(bad_run, tmp_path):
    gds, _ = bad_run
    v = cutsize.evaluate(tmp_path / "absent.json", cutsize.rule_table(), str(gds), draw.TOP, "no report")
    assert not v.passed and "not written" in text(v), text(v)


def test_rule_table_read_from_the_kit():
    t = cutsize.rule_table()
    assert [(e["name"], tuple(e["gds"]), e["size"]) for e in t["layers"]] == [
        (name, pdk.layer(f"{name}.drawing"), pdk.rule(key)) for name, key, _ in cutsize.CUT_LAYERS]
    assert (t["bar"]["width"], t["bar"]["length"]) == (pdk.rule("CntB_a"), pdk.rule("CntB_a1"))
