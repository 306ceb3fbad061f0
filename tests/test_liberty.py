"""The Liberty gate (SPEC 2.1, 2.2) and the corner table (SPEC 2).

One regeneration per module (fixture `regen`) is compared with the committed files and with damaged
copies of them; the damage is done by the deliberate-test-bug scripts tests/cases/liberty_*.py, each
run on a copy by conftest's run_case, which checks the script's header (a script rather than a diff,
because the figures change with every regeneration). Each must-fail test asserts that the report names
the damaged entry or table, and the corner. The
gate's bench term runs the independent bench (shwing/bench.py; its own entry-by-entry cases are in
tests/test_bench.py).

The netlists are the ones the committed views/lib files are generated from: ls_inv's Magic extractions
with parasitics, each corner's at its RC (typ typical, slow maximum; SPEC 2.10), made this session from
the cell's source (fixture ls_inv_nets).
"""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, run_case
from shwing import BUILD_DIR, spice, unmet
from shwing.gates import liberty as gate
from shwing.views import libparse
from shwing.views import liberty as libview


@pytest.fixture(scope="module")
def regen(tmp_path_factory, ls_inv_nets) -> dict[str, str]:
    return libview.regenerate(ls_inv_nets, ("ls_inv",), tmp_path_factory.mktemp("char"))


def damaged_copy(tmp_path: Path, script: str, corner: str = "typ") -> Path:
    """A copy of views/lib with the deliberate-test-bug script applied to one corner's file."""
    lib_dir = tmp_path / "lib"
    shutil.copytree(libview.LIB_DIR, lib_dir)
    cp = run_case(CASES / script, libview.path_for(corner, lib_dir))
    assert cp.returncode == 0, cp.stdout + cp.stderr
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


@pytest.fixture(scope="module")
def gate_on_committed(regen, tmp_path_factory, ls_inv_nets, bench_measured):
    """The gate on the committed files with the independent bench, on the session's bench runs (the
    gate's own simulation path runs in test_bench_term_alone_fails_on_a_halved_table)."""
    return gate.compare(regen, libview.LIB_DIR, ls_inv_nets, tmp_path_factory.mktemp("gate"),
                        measured=bench_measured)


def test_committed_liberty_passes(gate_on_committed):
    """The committed files pass: every figure within SPEC 2.1 of the regeneration, and every bench check
    within its tolerance or named on the unmet list, and no listed key left over."""
    v = gate_on_committed
    assert v.passed, v.report()
    for corner in spice.CORNERS:
        assert v.data["corners"][corner]["figures"] > 200
        assert "worst" in v.data["corners"][corner]
    assert v.data["bench_unlisted"] == [] and v.data["bench_stale"] == []
    assert sorted(v.data["listed_misses"]) == sorted(unmet.listed("bench ls_inv "))
    for corner in spice.CORNERS:
        for arc in ("cell_rise", "cell_fall"):
            assert any(k.startswith(f"bench ls_inv {corner} {arc} (") for k in v.data["bench"])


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


@pytest.mark.xfail(strict=True, reason="listed miss, UNMET.md row SPEC 2.2: at the strong driver into 1 fF the "
                   "bench's delays are above the tables by more than 2 ps at both corners, and at slow's weak driver "
                   "into 1 fF its cell_fall is below the table by more than 5 % (figures in the row)")
def test_independent_bench_within_5_percent(gate_on_committed):
    """SPEC 2.2 in full: every delay check of the bench, at every point and corner, within 5 % or 2 ps."""
    bad = [d["line"] for k, d in gate_on_committed.data["bench"].items()
           if (" cell_rise (" in k or " cell_fall (" in k) and not d["passed"]]
    assert not bad, "\n".join(bad)


def test_halved_delay_fails(regen, tmp_path):
    lib_dir = damaged_copy(tmp_path, "liberty_half_delay.py")
    v = gate.compare(regen, lib_dir, None, tmp_path)
    assert not v.passed
    worst = v.data["corners"]["typ"]["worst"]
    assert "cell_rise" in worst and "[1,1]" in worst, worst
    assert v.data["corners"]["typ"]["failures"] == 1 and v.data["corners"]["slow"]["failures"] == 0
    assert any(ln.strip().startswith("library(") and "/cell(ls_inv)/pin(Y)/timing(A)/cell_rise(" in ln
               and "/values[1,1]: committed " in ln for ln in v.lines), v.report()
    assert f"typ: {libview.path_for('typ').name}: 1 finding(s)" in v.report(), v.report()


def test_bench_term_alone_fails_on_a_halved_table(tmp_path, ls_inv_nets):
    """The bench term alone: a copy with ls_inv's cell_rise table halved, compared with a 'regeneration'
    that is the copy itself, so the figure-by-figure term passes and only the bench can fail it. The
    misses are cell_rise checks that are not on the unmet list; no cell_fall check is among them."""
    lib_dir = damaged_copy(tmp_path, "liberty_half_cell_rise.py")
    regen_same = {c: libview.path_for(c, lib_dir).read_text() for c in spice.CORNERS}
    v = gate.compare(regen_same, lib_dir, ls_inv_nets, tmp_path / "gate")
    assert all(v.data["corners"][c]["failures"] == 0 for c in spice.CORNERS), v.report()
    assert not v.passed
    bad = v.data["bench_unlisted"]
    assert bad and all(" typ cell_rise (" in k for k in bad), bad
    assert "MISS (not on the unmet list): bench ls_inv typ cell_rise" in v.report()


def test_stale_unmet_key_fails(gate_on_committed, tmp_path, monkeypatch):
    """A key on the unmet list whose bench check passes fails the gate (the row would be stale), and so
    does a listed miss taken off the list (it becomes an unlisted miss). Each is planted in a copy of
    UNMET.md by tests/cases/unmet_add_row.py and unmet_drop_key.py, and the sort's report lines name it."""
    good = next(k for k, d in gate_on_committed.data["bench"].items() if d["passed"])
    made = {k: d["passed"] for k, d in gate_on_committed.data["bench"].items()}
    copy = tmp_path / "UNMET.md"
    shutil.copy(unmet.PATH, copy)
    cp = run_case(CASES / "unmet_add_row.py", copy, good)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    srt = unmet.sort(made, "bench ls_inv ", copy)
    assert not srt.passed and srt.stale == [good]
    assert f"stale unmet-list key (its check passed or was not made): {good}" in srt.lines(), srt.lines()
    listed = sorted(unmet.listed("bench ls_inv "))
    assert listed, "the unmet list names no bench miss"
    shutil.copy(unmet.PATH, copy)
    cp = run_case(CASES / "unmet_drop_key.py", copy, listed[0])
    assert cp.returncode == 0, cp.stdout + cp.stderr
    srt = unmet.sort(made, "bench ls_inv ", copy)
    assert not srt.passed and srt.unlisted == [listed[0]]
    assert f"MISS (not on the unmet list): {listed[0]}" in srt.lines(), srt.lines()


@pytest.mark.parametrize("script,named", [
    ("liberty_truncated.py", "committed file: unreadable: line "),
    ("liberty_garbled.py", "committed file: unreadable: line "),      # the dropped brace: the file ends early
    ("liberty_missing_entry.py", "/cell(ls_inv)/pin(Y)/internal_power(A)/fall_power("),
    ("liberty_extra_entry.py", "/cell(ls_inv)/leakage_power(A&!A): not in the regeneration"),
], ids=["truncated", "garbled", "missing_entry", "extra_entry"])
def test_damaged_liberty_fails(regen, tmp_path, script, named):
    """Each damage of the typ file fails the gate; the report names the typ file and the damaged entry
    (or the file as unreadable), and the slow file is not named."""
    lib_dir = damaged_copy(tmp_path, script)
    v = gate.compare(regen, lib_dir, None, tmp_path)
    assert not v.passed, v.report()
    assert f"typ: {libview.path_for('typ').name}: 1 finding(s)" in v.report(), v.report()
    assert named in v.report(), v.report()
    assert v.data["corners"]["slow"]["failures"] == 0, v.report()
    if script == "liberty_missing_entry.py":
        assert "missing from the committed file" in v.report(), v.report()
    if script == "liberty_garbled.py":
        assert "end of file inside library(" in v.report(), v.report()


def test_missing_liberty_file_fails(regen, tmp_path):
    lib_dir = tmp_path / "lib"
    lib_dir.mkdir()
    shutil.copy(libview.path_for("slow"), lib_dir)
    v = gate.compare(regen, lib_dir, None, tmp_path)
    assert not v.passed
    assert f"typ: could not run: committed file missing: {libview.path_for('typ', lib_dir)}" in v.lines, v.report()
    assert not v.ran


def test_gate_default_is_the_extracted_netlist():
    """Each corner's default is the build's extraction at the corner's RC (SPEC 2.10)."""
    ap = argparse.ArgumentParser()
    gate.add_arguments(ap)
    assert ap.parse_args([]).netlist is None
    assert gate.default_netlist("ls_inv") == {"typ": BUILD_DIR / "ls_inv" / "ls_inv.pex.spice",
                                              "slow": BUILD_DIR / "ls_inv" / "ls_inv.maxrc.pex.spice"}


def test_each_corner_from_its_own_extraction(regen, ls_inv_nets):
    """SPEC 2.10: the regeneration's header names, per corner, the netlist it was characterized on and
    that netlist's RC: typical at typ, maximum at slow; and the two netlists differ."""
    assert ls_inv_nets["typ"] != ls_inv_nets["slow"]
    for corner, rc in (("typ", "typical"), ("slow", "maximum")):
        head = regen[corner].split("*/")[0]
        assert f"ls_inv: {ls_inv_nets[corner].name} (netlist digest " in head, head
        assert libview.RC_TEXT[rc] in head, head
        other = libview.RC_TEXT["maximum" if rc == "typical" else "typical"]
        assert other not in head, head


def test_typical_rc_at_slow_is_refused(tmp_path, ls_inv_pex, ls_inv_nets, bench_measured):
    """The typical-RC extraction given for the slow corner is refused by the regeneration and by the
    gate's bench term at that corner (could not run), and so is the maximum-RC one given for typ."""
    with pytest.raises(ValueError, match=r"slow: netlist .* is extracted at typical RC, the corner's is maximum"):
        libview.regenerate({"typ": ls_inv_pex, "slow": ls_inv_pex}, ("ls_inv",), tmp_path / "char")
    with pytest.raises(ValueError, match=r"typ: netlist .* is extracted at maximum RC, the corner's is typical"):
        libview.regenerate(ls_inv_nets["slow"], ("ls_inv",), tmp_path / "char2")
    regen_same = {c: libview.path_for(c).read_text() for c in spice.CORNERS}
    v = gate.compare(regen_same, libview.LIB_DIR, {"typ": ls_inv_pex, "slow": ls_inv_pex}, tmp_path / "gate",
                     measured=bench_measured)
    assert not v.passed and not v.ran, v.report()
    assert "bench slow: could not run: ValueError: slow: netlist" in v.report(), v.report()
    assert "bench typ: could not run" not in v.report(), v.report()
    v = gate.check({"typ": ls_inv_pex, "slow": ls_inv_pex}, "ls_inv", None, tmp_path / "check")
    assert not v.passed and not v.ran
    assert "is extracted at typical RC, the corner's is maximum (SPEC 2.10)" in v.report(), v.report()


def test_gate_missing_netlist_fails(tmp_path):
    v = gate.check(tmp_path / "absent.pex.spice", "ls_inv", None, tmp_path)
    assert not v.passed
    assert f"netlist not found: {tmp_path / 'absent.pex.spice'}" in v.report(), v.report()


# ---------------------------------------------------------------------------------------------------
# Limits on each side (issue 3 item 2), one item failing while the rest pass (item 3), and the worst
# figure in both orders (item 4). The "committed" files here are the session's regeneration itself,
# written to a folder, with figures set by tests/cases/liberty_set_figure.py: the distance from the
# regenerated figure is then exactly the one planted.

SET_FIGURE = CASES / "liberty_set_figure.py"


def _regen_figure(text: str, where: str) -> float:
    lib = libparse.parse(text)
    cell = lib.find("cell", "ls_inv")
    m = re.fullmatch(r"(\w+)\[(\d+)\]\[(\d+)\]", where)
    if m:
        name, i, j = m.group(1), int(m.group(2)), int(m.group(3))
        grp = next(g for g in _walk(cell) if g.kind == name)
        return libparse.table(grp, libparse.templates(lib)).values[i, j]
    m = re.fullmatch(r"leakage\[(.+)\]", where)
    if m:
        grp = next(g for g in cell.all("leakage_power") if g.attr("when") == m.group(1))
        return float(grp.attr("value"))
    for g in [cell] + list(_walk(cell)):
        if g.attr(where) is not None:
            return float(g.attr(where))
    raise KeyError(where)


def _walk(g):
    for s in g.groups:
        yield s
        yield from _walk(s)


def planted(tmp_path: Path, regen: dict[str, str], corner: str, settings: dict[str, float]) -> Path:
    """A folder of Liberty files equal to the regeneration, with `settings` {WHERE: value} written into
    the given corner's file by the deliberate-test-bug script."""
    lib_dir = tmp_path / "lib"
    lib_dir.mkdir(exist_ok=True)
    libview.write_all(regen, lib_dir)
    args = [f"{w}={v:.9g}" for w, v in settings.items()]
    cp = run_case(SET_FIGURE, libview.path_for(corner, lib_dir), *args)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    return lib_dir


# (where, kind of limit): a time figure large enough that 1 % exceeds 0.5 ps, one small enough that
# 0.5 ps governs, and figures with the relative limit only (energy, capacitance, leakage).
REL_TIME = "cell_rise[4][4]"
ABS_TIME = "cell_rise[0][0]"
REL_OTHER = ["rise_power[2][2]", "fall_power[4][0]", "rise_capacitance", "leakage[A&!Y]"]


def test_planted_figures_sit_where_their_limits_do(regen):
    """The chosen figures are in the regime each case claims: 1 % of REL_TIME is above 0.5 ps, 1 % of
    ABS_TIME below it (so the absolute bound decides there)."""
    big = _regen_figure(regen["typ"], REL_TIME)
    small = _regen_figure(regen["typ"], ABS_TIME)
    assert gate.REL_TOL == 0.01 and gate.TIME_ABS_TOL == 0.0005       # SPEC 2.1, ns
    assert 0.01 * big > 0.0005 * 1.5
    assert 0.01 * small < 0.0005 / 1.5


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("where", [REL_TIME] + REL_OTHER)
@pytest.mark.parametrize("factor,passes", [(1.011, False), (0.989, False), (1.009, True), (0.991, True)])
def test_relative_limit_each_side(regen, tmp_path, corner, where, factor, passes):
    """1.1 % above or below the regenerated figure fails, 0.9 % passes (SPEC 2.1); the file of the other
    corner is right, and the verdict names the figure and the corner."""
    x = _regen_figure(regen[corner], where)
    lib_dir = planted(tmp_path, regen, corner, {where: x * factor})
    v = gate.compare(regen, lib_dir, None, tmp_path)
    other = "slow" if corner == "typ" else "typ"
    assert v.data["corners"][other]["failures"] == 0, v.report()
    if passes:
        assert v.passed, v.report()
    else:
        assert not v.passed
        assert v.data["corners"][corner]["failures"] == 1, v.report()
        name = re.sub(r"\[.*", "", where)
        assert name in v.data["corners"][corner]["worst"], v.report()
        assert f"{corner}: {libview.path_for(corner).name}: 1 finding(s)" in v.report(), v.report()
        assert f"worst figure: {v.data['corners'][corner]['worst']}" in v.report(), v.report()


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("delta,passes", [(0.00051, False), (-0.00051, False), (0.00049, True), (-0.00049, True)])
def test_absolute_time_limit_each_side(regen, tmp_path, corner, delta, passes):
    """A small delay 0.51 ps above or below its regenerated value fails, 0.49 ps passes (SPEC 2.1: 1 %
    or 0.5 ps, whichever is larger; 1 % of this figure is under 0.5 ps)."""
    x = _regen_figure(regen[corner], ABS_TIME)
    assert 0.01 * x < 0.0005
    lib_dir = planted(tmp_path, regen, corner, {ABS_TIME: x + delta})
    v = gate.compare(regen, lib_dir, None, tmp_path)
    assert v.passed == passes, v.report()
    if not passes:
        assert "cell_rise" in v.data["corners"][corner]["worst"] and "[0,0]" in v.data["corners"][corner]["worst"]
        assert f"{corner}: {libview.path_for(corner).name}: 1 finding(s)" in v.report(), v.report()
        assert any(ln.strip().startswith("library(") and "/cell(ls_inv)/pin(Y)/timing(A)/cell_rise(" in ln
                   and "/values[0,0]: committed " in ln for ln in v.lines), v.report()


def test_one_figure_of_many_fails_alone(regen, tmp_path):
    """One delay of the 49 of one table, at one corner, past its limit: exactly one finding, and it is
    that figure; every other figure of both corners passes."""
    x = _regen_figure(regen["slow"], "cell_fall[2][3]")
    lib_dir = planted(tmp_path, regen, "slow", {"cell_fall[2][3]": x * 1.011})
    v = gate.compare(regen, lib_dir, None, tmp_path)
    assert not v.passed
    assert v.data["corners"]["typ"]["failures"] == 0
    assert v.data["corners"]["slow"]["failures"] == 1
    assert "cell_fall" in v.data["corners"]["slow"]["worst"] and "[2,3]" in v.data["corners"]["slow"]["worst"]
    name = libview.path_for("slow").name
    assert f"slow: {name}: 1 finding(s)" in v.report(), v.report()
    assert any(ln.startswith(f"typ: {libview.path_for('typ').name}: ") and ln.endswith("figures within 1 % / 0.5 ps")
               for ln in v.lines), v.report()
    assert any(ln.strip().startswith("library(") and "/cell(ls_inv)/pin(Y)/timing(A)/cell_fall(" in ln
               and "/values[2,3]: committed " in ln for ln in v.lines), v.report()


@pytest.mark.parametrize("order", ["rise_worse", "fall_worse"])
def test_worst_figure_is_the_greatest_difference(regen, tmp_path, order):
    """Two figures off by unequal amounts, both within the limit: the reported worst is the larger
    difference, in either order (the report would name the other if it took the least)."""
    r = _regen_figure(regen["typ"], "cell_rise[4][4]")
    f = _regen_figure(regen["typ"], "cell_fall[4][4]")
    small, large = 1.004, 1.008
    fr, ff = (large, small) if order == "rise_worse" else (small, large)
    lib_dir = planted(tmp_path, regen, "typ", {"cell_rise[4][4]": r * fr, "cell_fall[4][4]": f * ff})
    v = gate.compare(regen, lib_dir, None, tmp_path)
    assert v.passed, v.report()
    worst = v.data["corners"]["typ"]["worst"]
    want = "cell_rise" if order == "rise_worse" else "cell_fall"
    assert want in worst and "[4,4]" in worst, worst
    assert "0.80 x the allowed" in worst, worst


@pytest.mark.parametrize("reverse", [False, True])
def test_max_transition_and_capacitance_are_the_greatest_index(regen, reverse):
    """The writer's max_transition and max_capacitance are the greatest table index whatever the order
    of the index values it is given (min would give the least)."""
    lib = libparse.parse(regen["typ"])
    tabs = libparse.timing_tables(lib, "ls_inv", "Y", "A")
    i1, i2 = list(tabs["cell_rise"].index_1), list(tabs["cell_rise"].index_2)
    assert min(i1) < max(i1) and min(i2) < max(i2)
    import json
    data = json.loads(json.dumps(_cell_data(regen["typ"])))
    if reverse:
        data["index_1"] = data["index_1"][::-1]
        data["index_2"] = data["index_2"][::-1]
    text = libview.render("typ", {"ls_inv": data})
    cell = libparse.parse(text).find("cell", "ls_inv")
    assert float(cell.find("pin", "A").attr("max_transition")) == pytest.approx(max(i1))
    assert float(cell.find("pin", "Y").attr("max_capacitance")) == pytest.approx(max(i2))


def _cell_data(text: str) -> dict:
    """The writer's input for ls_inv, read back from a regenerated text (enough for render)."""
    lib = libparse.parse(text)
    cell = lib.find("cell", "ls_inv")
    tm = libparse.templates(lib)
    tabs = libparse.timing_tables(lib, "ls_inv", "Y", "A")
    ip = next(g for g in _walk(cell) if g.kind == "internal_power")
    tables = {k: t.values.tolist() for k, t in tabs.items()}
    for k in ("rise_power", "fall_power"):
        tables[k] = libparse.table(ip.find(k), tm).values.tolist()
    pa = cell.find("pin", "A")
    tg = next(g for g in _walk(cell) if g.kind == "timing")
    return {"cell": "ls_inv", "corner": "typ", "input": "A", "output": "Y", "function": "!A",
            "power": "VDD", "ground": "VSS", "sense": tg.attr("timing_sense"),
            "footprint": cell.attr("cell_footprint"),
            "index_1": list(tabs["cell_rise"].index_1), "index_2": list(tabs["cell_rise"].index_2),
            "tables": tables,
            "pin_cap": {**{k: float(pa.attr(k)) for k in ("rise_capacitance", "fall_capacitance", "capacitance")},
                        **{k: tuple(libparse.floats(pa.attr(k))) for k in ("rise_capacitance_range",
                                                                          "fall_capacitance_range")}},
            "leakage": {g.attr("when"): float(g.attr("value")) for g in cell.all("leakage_power")},
            "cell_leakage_power": float(cell.attr("cell_leakage_power")),
            "netlist": "n/a", "netlist_digest": "0" * 64, "rc": "typical"}


def test_slew_derate_convention():
    """Liberty: the time between the slew thresholds is the table value times slew_derate_from_library
    (a table slew of 0.1 ns with derate 0.5 is a 50 ps threshold time); checked at a derate of 0.5 and
    at 1, the top of its range (0, 1] (a derate of 1 leaves the slew as it is, 0.5 halves it)."""
    from shwing import char
    conv = dict(char.kit_conventions("typ"))
    for derate in (0.5, 1.0):
        conv["slew_derate_from_library"] = derate
        assert char.slew_seconds(0.1, conv) == pytest.approx(0.1e-9 * derate)


def test_bench_runs_of_another_netlist_are_refused(regen, tmp_path, bench_measured):
    """Bench runs handed to the gate must be of the netlist it is given: runs of the extracted netlist
    against the schematic (not derived from the layout) fail the gate at each corner."""
    from shwing import CELLS_DIR
    v = gate.compare(regen, libview.LIB_DIR, CELLS_DIR / "ls_inv" / "ls_inv.spice", tmp_path,
                     measured=bench_measured)
    assert not v.passed
    for corner in spice.CORNERS:
        assert f"bench {corner}: could not run: ValueError: the bench runs given are of ls_inv in" in v.report()


# ---------------------------------------------------------------------------------------------------
# The header's netlist digest (issue 8 item 5): what the numbers depend on, the same for two extractions
# of one layout. Magic's ext2spice writes the coupling capacitors in an order, and under names, that
# differ from run to run (two extractions of ls_inv, 2026-12-17: C0..C2 the same three capacitors in
# another order); _as_another_extraction makes that difference and nothing else.

def _as_another_extraction(text: str) -> str:
    """The netlist with its capacitor lines in reverse order and renumbered C0, C1, ... in that order."""
    lines = text.splitlines()
    at = [i for i, ln in enumerate(lines) if re.match(r"C\d+ ", ln)]
    body = [lines[i].split(" ", 1)[1] for i in at][::-1]
    for n, (i, b) in enumerate(zip(at, body)):
        lines[i] = f"C{n} {b}"
    return "\n".join(lines) + "\n"


def test_header_is_the_same_for_two_extractions(ls_inv_pex, regen, tmp_path):
    from shwing import char
    a, b = tmp_path / "a.pex.spice", tmp_path / "b.pex.spice"
    a.write_text(ls_inv_pex.read_text())
    b.write_text(_as_another_extraction(ls_inv_pex.read_text()))
    assert len(re.findall(r"^C\d+ ", a.read_text(), flags=re.M)) >= 2
    assert spice.sha256(a) != spice.sha256(b)                   # the file's hash differs ...
    assert char.netlist_digest(a) == char.netlist_digest(b)     # ... the digest does not
    data = _cell_data(regen["typ"])
    texts = [libview.render("typ", {"ls_inv": dict(data, netlist="build/ls_inv/ls_inv.pex.spice",
                                                   netlist_digest=char.netlist_digest(n))}) for n in (a, b)]
    assert texts[0] == texts[1]
    assert f"(netlist digest {char.netlist_digest(a)[:16]})" in texts[0]


def test_header_digest_changes_with_a_value(ls_inv_pex, tmp_path):
    """One capacitor 1 % larger (tests/cases/pex_cap_value.py on a copy): the digest changes."""
    from shwing import char
    copy = tmp_path / "c.pex.spice"
    copy.write_text(ls_inv_pex.read_text())
    cp = run_case(CASES / "pex_cap_value.py", copy)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    assert char.netlist_digest(copy) != char.netlist_digest(ls_inv_pex)


def test_committed_header_names_the_digest():
    for corner in spice.CORNERS:
        text = libview.path_for(corner).read_text()
        cell_line = next(ln for ln in text.splitlines() if ln.startswith("   ls_inv: "))
        assert "(netlist digest " in cell_line and "sha256" not in cell_line, cell_line
