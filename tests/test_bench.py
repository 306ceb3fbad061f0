"""The independent bench (shwing/bench.py, SPEC 2.2) on ls_inv's extracted netlist: every Liberty entry
type against the committed views/lib files, and damaged copies of them that must fail.

The bench simulates once per corner for the whole session (conftest's `bench_measured`, shared by
the xdist workers and with tests/test_liberty.py), and every test compares a file with those measurements. A damaged
copy is made by a deliberate-test-bug script tests/cases/bench_*.py, run by conftest's run_case, which
checks its header (a script, not a diff, because the figures change at every regeneration). A damage is
caught when a check of the damaged entry that passes on the committed file fails on the copy, and that
check's report line names the entry and says MISS; each such test also asserts that no check of
another entry changes its verdict.
"""
from __future__ import annotations

import ast
import concurrent.futures
import shutil
from pathlib import Path

import pytest

from conftest import CASES, run_case, without_tool
from shwing import CELLS_DIR, bench, spice, unmet
from shwing.views import liberty as libview
CELL = "ls_inv"
CORNERS = ("typ", "slow")
LARGE = "strong driver, 150 fF"     # a point where 5 % of the delay is above 2 ps
SMALL = "strong driver, 1 fF"       # a point where the delay is below 40 ps at typ

# Committed-file checks that miss: the keys the unmet list (UNMET.md, row SPEC 2.2) names, read here so
# that the list is the one place they are written; (corner, entry type) -> the keys of that entry.
LISTED = sorted(unmet.listed(f"bench {CELL} "))


def _parse(k: str) -> tuple:
    """A bench key -> (corner, kind, point): 'bench ls_inv typ leakage_power(when "A&!Y") (state "A&!Y")'."""
    corner, rest = k[len(f"bench {CELL} "):].split(" ", 1)
    kind, point = rest.rsplit(" (", 1)
    return corner, kind, point[:-1]


_LISTED_BY_ENTRY: dict[tuple, list] = {}
for _k in LISTED:
    _c, _kind, _ = _parse(_k)
    _LISTED_BY_ENTRY.setdefault((_c, _kind.split("(")[0]), []).append(_k)
KNOWN_MISSES = {entry: "; ".join(keys) for entry, keys in _LISTED_BY_ENTRY.items()}
# checks of each entry type at a corner: four points (two drivers x two loads); pin capacitance at the two
# large-load points only (bench.CAP_LOADS: where the convention reads it, bench.py's docstring)
KIND_COUNT = {"cell_rise": 4, "cell_fall": 4, "rise_transition": 4, "fall_transition": 4, "rise_power": 4,
              "fall_power": 4, "rise_power+fall_power": 4, "rise_capacitance": 2, "fall_capacitance": 2,
              "capacitance": 2, "rise_capacitance_range": 2, "fall_capacitance_range": 2,
              "leakage_power": 2, "cell_leakage_power": 1, "timing_sense": 1}
POWER = ("rise_power", "fall_power", "rise_power+fall_power")   # a power table's damage may move all three




def family(check) -> str:
    """The entry type of a check (leakage_power(when "A") -> leakage_power)."""
    return check.kind.split("(")[0]


def key(check) -> tuple:
    return (check.kind, check.point)


@pytest.fixture(scope="module")
def measured(bench_measured) -> dict:
    return bench_measured


@pytest.fixture(scope="module")
def baseline(measured) -> dict:
    return {c: bench.compare(measured[c], libview.path_for(c)) for c in CORNERS}


def damaged(tmp_path: Path, corner: str, script: str, *args) -> Path:
    """A copy of the committed file of `corner` with a deliberate-test-bug script applied."""
    copy = tmp_path / f"{corner}_{script.removesuffix('.py')}.lib"
    shutil.copy(libview.path_for(corner), copy)
    cp = run_case(CASES / script, copy, *args)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    assert copy.read_text() != libview.path_for(corner).read_text()
    return copy


def verdict_changes(base: list, dam: list) -> tuple:
    """(checks passing on the committed file that fail on the copy, checks whose verdict changed)."""
    b = {key(c): c for c in base}
    d = {key(c): c for c in dam}
    assert b.keys() == d.keys(), "the damaged copy gives other checks"
    newly = [d[k] for k in d if b[k].passed and not d[k].passed]
    changed = [d[k] for k in d if b[k].passed != d[k].passed]
    return newly, changed


def assert_caught(base: list, dam: list, families: set) -> None:
    newly, changed = verdict_changes(base, dam)
    caught = [c for c in newly if family(c) in families]
    assert caught, "not caught; the damaged entries' checks:\n" + "\n".join(
        c.line() for c in dam if family(c) in families)
    for c in caught:
        assert c.line().startswith(f"{c.corner} {c.kind} (") and c.line().endswith("MISS"), c.line()
    others = [c for c in changed if family(c) not in families]
    assert not others, "other checks changed verdict:\n" + "\n".join(c.line() for c in others)


def find(checks: list, kind: str, point_prefix: str):
    hit = [c for c in checks if c.kind == kind and c.point.startswith(point_prefix)]
    assert len(hit) == 1, [c.line() for c in hit]
    return hit[0]


# --- the bench's own corner table and independence ------------------------------------------------

def test_corner_table_is_spec_2s():
    spec = {"typ": ("mos_tt", 1.20, 25.0), "slow": ("mos_ss", 1.08, 125.0)}     # SPEC 2's table
    assert set(bench.CORNERS) == set(spec)
    for name, (mos, vdd, temp) in spec.items():
        c = bench.CORNERS[name]
        assert (c.mos, c.vdd, c.temp) == (mos, vdd, temp)
        s = spice.CORNERS[name]
        assert (c.mos, c.vdd, c.temp) == (s.mos, s.vdd, s.temp)
        assert bench.default_liberty(name) == libview.path_for(name)


def test_bench_imports_nothing_from_the_characterizer():
    tree = ast.parse(Path(bench.__file__).read_text())
    mods = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            mods += [a.name for a in node.names]
        elif isinstance(node, ast.ImportFrom):
            assert node.level == 0, "relative import in bench.py"
            mods.append(node.module)
            mods += [f"{node.module}.{a.name}" for a in node.names]
    for m in mods:
        for banned in ("shwing.char", "shwing.spice", "shwing.views", "shwing.pdk", "shwing.tools"):
            assert not (m == banned or m.startswith(banned + ".")), m
        assert not m.startswith("shwing"), f"bench.py imports {m}"
    assert "numpy" in mods


def test_time_tolerance_is_the_greater():
    # unequal inputs: below 40 ps the 2 ps bound is the greater, above it 5 %
    assert bench.time_tolerance(30e-12) == pytest.approx(2e-12)
    assert bench.time_tolerance(400e-12) == pytest.approx(20e-12)


def test_reader_reads_the_kits_liberty():
    lib = bench.read_liberty(spice.kit_liberty("typ"))
    h = bench.read_header(lib)
    assert (h.nom_voltage, h.nom_temperature, h.time, h.cap) == (1.2, 25.0, 1e-9, 1e-12)
    inv = lib.one("cell", "sg13g2_inv_1").one("pin", "Y").one("timing")
    assert bench.read_table(inv.one("cell_rise"), lib).values.shape == (7, 7)


def test_when_conditions():
    assert bench.when_holds("!A", {"A": 0})
    assert bench.when_holds("A&!Y", {"A": 1, "Y": 0}) and not bench.when_holds("!A&Y", {"A": 1, "Y": 0})
    with pytest.raises(bench.LibertyReadError, match="not a pin"):
        bench.when_holds("B", {"A": 1})


# --- the committed files pass, entry type by entry type --------------------------------------------

def _cases(names, misses: dict, why: str) -> list:
    """pytest params (corner, name) for every corner and name; those in misses (the unmet list's rows)
    are xfail(strict=True) with the row named in the reason."""
    out = []
    for corner in CORNERS:
        for name in names:
            marks = ()
            if (corner, name) in misses:
                marks = pytest.mark.xfail(strict=True, reason=why + misses[(corner, name)])
            out.append(pytest.param(corner, name, marks=marks, id=f"{corner}-{name}"))
    return out


@pytest.mark.parametrize("corner,kind", _cases(KIND_COUNT, KNOWN_MISSES, "listed miss (UNMET.md, SPEC 2.2): "))
def test_committed_file_passes(baseline, corner, kind):
    checks = [c for c in baseline[corner] if family(c) == kind]
    assert len(checks) == KIND_COUNT[kind], [c.line() for c in checks]
    bad = [c.line() for c in checks if not c.passed]
    assert not bad, "\n".join(bad)


def test_small_load_is_in_the_2ps_regime(baseline):
    for kind in ("cell_rise", "cell_fall"):
        c = find(baseline["typ"], kind, SMALL)
        assert c.table < 40e-12 and c.tolerance == pytest.approx(2e-12), c.line()
        big = find(baseline["typ"], kind, LARGE)
        assert big.tolerance == pytest.approx(0.05 * big.table) and big.tolerance > 2e-12, big.line()


def test_points_cover_two_slews_and_two_loads(baseline):
    for corner in CORNERS:
        cr = [c for c in baseline[corner] if c.kind == "cell_rise"]
        assert len({round(c.load * 1e18) for c in cr}) == 2
        slews = sorted(c.slew for c in cr)
        assert slews[-1] > 2 * slews[0]


def test_pin_capacitance_compared_at_the_large_load_and_reported_at_the_small(measured, baseline):
    """Pin capacitance is judged at the bench's large load only (bench.CAP_LOADS); the small-load figures
    are written out as not compared, each line with how far the output moves within the input's window
    (printed here)."""
    assert bench.CAP_LOADS == (max(bench.LOADS),)
    for corner in CORNERS:
        caps = [c for c in baseline[corner] if "capacitance" in c.kind]
        assert caps and all(c.load == max(bench.LOADS) for c in caps), [c.line() for c in caps]
        lines = bench.reported(measured[corner], libview.path_for(corner))
        print("\n".join(lines))
        small = [ln for ln in lines if "driver, 1 fF, " in ln]      # the point, not a figure such as 3.221 fF
        assert len(small) == 4 and all(ln.endswith("(not compared)") for ln in small), lines
        assert sum(ln.endswith("(compared)") for ln in lines) == 4, lines


@pytest.mark.parametrize("sim,passes", [(0.95 * 1.0 * 0.999, False), (0.95 * 1.0 * 1.001, True),
                                        (1.05 * 2.0 * 1.001, False), (1.05 * 2.0 * 0.999, True)],
                         ids=["below-least", "inside-least", "above-greatest", "inside-greatest"])
def test_range_limits(sim, passes):
    """A range check passes within [least, greatest] widened by REL_TOL_CAP of each end, on each side."""
    assert bench.REL_TOL_CAP == 0.05
    c = bench.RangeCheck("rise_capacitance_range", "typ", "p", sim * 1e-15, 1e-15, 2e-15, bench.REL_TOL_CAP)
    assert c.passed is passes and (c.ratio <= 1) is passes, c.line()
    assert c.line().endswith("ok" if passes else "MISS")


def test_range_least_above_greatest_fails():
    """Least and greatest in the wrong order fail whatever the figure, and say so."""
    ok = bench.RangeCheck("fall_capacitance_range", "typ", "p", 1.5e-15, 1e-15, 2e-15, bench.REL_TOL_CAP)
    bad = bench.RangeCheck("fall_capacitance_range", "typ", "p", 1.5e-15, 2e-15, 1e-15, bench.REL_TOL_CAP)
    assert ok.passed and not bad.passed
    assert "(least > greatest)" in bad.line() and bad.line().endswith("MISS")


# --- damaged copies: each entry type ----------------------------------------------------------------

FACTOR_TWO = [("cell_rise", "cell_rise"), ("cell_fall", "cell_fall"), ("rise_transition", "rise_transition"),
              ("fall_transition", "fall_transition"), ("rise_power", "rise_power"), ("fall_power", "fall_power"),
              ("rise_capacitance", "rise_capacitance"), ("fall_capacitance", "fall_capacitance"),
              ("capacitance", "capacitance"), ("rise_capacitance_range", "rise_capacitance_range"),
              ("fall_capacitance_range", "fall_capacitance_range"),
              ("leakage_power[!A&Y]", 'leakage_power(when "!A&Y")'),
              ("leakage_power[A&!Y]", 'leakage_power(when "A&!Y")'), ("cell_leakage_power", "cell_leakage_power")]


def _factor_two_cases() -> list:
    out = []
    for corner in CORNERS:
        for entry, kind in FACTOR_TWO:
            out.append(pytest.param(corner, entry, kind, id=f"{entry}-{corner}"))
    return out


@pytest.mark.parametrize("corner,entry,kind", _factor_two_cases())
def test_factor_two_fails(measured, baseline, tmp_path, corner, entry, kind):
    copy = damaged(tmp_path, corner, "bench_scale.py", entry, 2)
    dam = bench.compare(measured[corner], copy)
    newly, changed = verdict_changes(baseline[corner], dam)
    assert any(c.kind == kind for c in newly), "\n".join(c.line() for c in dam if c.kind == kind)
    allowed = set(POWER) if kind in POWER else {kind}
    assert all(c.kind in allowed for c in changed), "\n".join(c.line() for c in changed)
    for c in newly:
        assert c.line().startswith(f"{corner} {c.kind} (") and c.line().endswith("MISS"), c.line()


# The swap of rise_power and fall_power is not in this list: the two tables are equal (each is half a
# cycle's internal energy, the kit's split, SPEC 2.9), so swapping them leaves the file as it was and there
# is nothing to catch; a power table's damage is caught by factor two, min for max and one point above.
SWAPS = {
    "cell": ("cell_rise", "cell_fall"),
    "transition": ("rise_transition", "fall_transition"),
    "capacitance": ("rise_capacitance", "fall_capacitance"),
    "leakage": ("leakage_when",),
}
SWAP_MISSES = {
    ("slow", "capacitance"): "at slow rise_capacitance and fall_capacitance differ by 2.4 %, so their swap "
                             "moves each bench check by less than its 5 % tolerance (the Liberty gate's "
                             "figure-by-figure term, 1 %, refuses it)",
}


@pytest.mark.parametrize("corner,name", _cases(SWAPS, SWAP_MISSES,
                                                 "listed miss (UNMET.md, SPEC 8.8), not catchable: "))
def test_rise_fall_swap_fails(measured, baseline, tmp_path, corner, name):
    copy = damaged(tmp_path, corner, "bench_swap.py", *SWAPS[name])
    dam = bench.compare(measured[corner], copy)
    fams = {"leakage_power"} if name == "leakage" else set(SWAPS[name])
    assert_caught(baseline[corner], dam, fams)


@pytest.mark.parametrize("corner", CORNERS)
def test_flipped_timing_sense_fails(measured, baseline, tmp_path, corner):
    copy = damaged(tmp_path, corner, "bench_sense.py")
    dam = bench.compare(measured[corner], copy)
    assert_caught(baseline[corner], dam, {"timing_sense"})
    sense = find(dam, "timing_sense", "A -> Y")
    assert sense.table == "positive_unate" and sense.simulated == "negative_unate"


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def _reverse_cases() -> list:
    out = []
    for corner in CORNERS:
        for table in TABLES:
            for axis in ("load", "slew"):
                out.append(pytest.param(corner, table, axis, id=f"{axis}-{table}-{corner}"))
    return out


@pytest.mark.parametrize("corner,table,axis", _reverse_cases())
def test_min_for_max_fails(measured, baseline, tmp_path, corner, table, axis):
    copy = damaged(tmp_path, corner, "bench_reverse.py", table, axis)
    dam = bench.compare(measured[corner], copy)
    fams = {table}
    if table.endswith("_power"):        # the power tolerance is 10 % of rise_power + fall_power
        fams = set(POWER)
    assert_caught(baseline[corner], dam, fams)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", ["rise_capacitance_range", "fall_capacitance_range"])
def test_range_min_for_max_fails(measured, baseline, tmp_path, corner, kind):
    """A pin capacitance range with its least and greatest swapped fails at every point it is checked."""
    copy = damaged(tmp_path, corner, "bench_reverse.py", kind, "ends")
    dam = bench.compare(measured[corner], copy)
    assert_caught(baseline[corner], dam, {kind})
    hit = [c for c in dam if c.kind == kind]
    assert len(hit) == KIND_COUNT[kind] and all("(least > greatest)" in c.line() for c in hit), hit


# --- limits on each side ------------------------------------------------------------------------------

def assert_limit_verdict(c, kind: str, point: str, passes: bool) -> None:
    """The check at a planted limit case passes or misses as planted, and its line names the entry and
    point with that verdict; a case that passes would fail under the lesser of 5 % and 2 ps."""
    assert c.passed is passes, c.line()
    assert c.line().startswith(f"typ {kind} ({point}") and c.line().endswith("ok" if passes else "MISS"), c.line()
    if passes:
        assert abs(c.simulated - c.table) > min(0.05 * c.table, 2e-12)


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("side", [+1, -1], ids=["table-above", "table-below"])
@pytest.mark.parametrize("x,passes", [(0.051, False), (0.049, True)], ids=["5.1pct", "4.9pct"])
def test_limit_5_percent(measured, baseline, tmp_path, kind, side, x, passes):
    ref = find(baseline["typ"], kind, LARGE)
    target = ref.simulated / (1 - side * x)            # |target - simulated| = x * target
    copy = damaged(tmp_path, "typ", "bench_scale.py", kind, repr(target / ref.table))
    c = find(bench.compare(measured["typ"], copy), kind, LARGE)
    assert c.table == pytest.approx(target, rel=1e-9)
    assert c.tolerance == pytest.approx(0.05 * c.table) and c.tolerance > 2e-12, c.line()
    assert_limit_verdict(c, kind, LARGE, passes)


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("side", [+1, -1], ids=["table-above", "table-below"])
@pytest.mark.parametrize("d,passes", [(2.1e-12, False), (1.9e-12, True)], ids=["2.1ps", "1.9ps"])
def test_limit_2_ps(measured, baseline, tmp_path, kind, side, d, passes):
    ref = find(baseline["typ"], kind, SMALL)
    target = ref.simulated + side * d
    assert 0.05 * max(target, ref.simulated) < 2e-12, ref.line()     # 2 ps governs here
    copy = damaged(tmp_path, "typ", "bench_scale.py", kind, repr(target / ref.table))
    c = find(bench.compare(measured["typ"], copy), kind, SMALL)
    assert c.table == pytest.approx(target, rel=1e-9)
    assert c.tolerance == pytest.approx(2e-12), c.line()
    assert_limit_verdict(c, kind, SMALL, passes)


# --- one item failing while the rest pass ----------------------------------------------------------

@pytest.mark.parametrize("bad_corner", CORNERS)
def test_off_at_one_corner_only(measured, baseline, tmp_path, bad_corner):
    copy = damaged(tmp_path, bad_corner, "bench_scale.py", "cell_fall", 0.8)
    for corner in CORNERS:
        lib = copy if corner == bad_corner else libview.path_for(corner)
        checks = bench.compare(measured[corner], lib)
        if corner == bad_corner:
            assert_caught(baseline[corner], checks, {"cell_fall"})
        else:
            assert not verdict_changes(baseline[corner], checks)[1]


@pytest.mark.parametrize("corner", CORNERS)
def test_power_off_at_one_point_only(measured, baseline, tmp_path, corner):
    """rise_power x 1.5 at its one table value [0, 0] (least slew, least load), which only the strong
    driver's 1 fF point reads (its slew lies between index_1[0] and [1], its load is index_2[0]): that
    point's rise_power and cycle checks fail, the other three points' pass as before."""
    point = "strong driver, 1 fF"
    copy = damaged(tmp_path, corner, "bench_scale.py", "rise_power[0,0]", 1.5)
    dam = bench.compare(measured[corner], copy)
    assert_caught(baseline[corner], dam, set(POWER))
    newly, changed = verdict_changes(baseline[corner], dam)
    assert {(c.kind, c.point.split(", input")[0]) for c in changed} <= {("rise_power", point),
                                                                         ("rise_power+fall_power", point)}
    assert any(c.kind == "rise_power" for c in newly), [c.line() for c in newly]
    others = [c for c in dam if c.kind == "rise_power" and not c.point.startswith(point)]
    assert len(others) == 3 and all(c.passed for c in others), [c.line() for c in others]


@pytest.mark.parametrize("bad,good", [("cell_rise", "cell_fall"), ("cell_fall", "cell_rise")])
def test_one_arc_of_two(measured, baseline, tmp_path, bad, good):
    copy = damaged(tmp_path, "typ", "bench_scale.py", bad, 1.5)
    dam = bench.compare(measured["typ"], copy)
    assert_caught(baseline["typ"], dam, {bad})
    base = {key(c): c.passed for c in baseline["typ"]}
    good_checks = [c for c in dam if c.kind == good]
    assert good_checks and all(c.passed == base[key(c)] for c in good_checks)
    assert any(c.passed for c in good_checks)


# --- what cannot be read or run fails -----------------------------------------------------------------

@pytest.mark.parametrize("mode,words", [("short-row", "values are"), ("brace", "file ends early"),
                                        ("word", "'x' is not a number")])
def test_garbled_liberty_raises(measured, tmp_path, mode, words):
    copy = damaged(tmp_path, "typ", "bench_garbled.py", mode)
    with pytest.raises(bench.LibertyReadError, match=words) as exc:
        bench.compare(measured["typ"], copy)
    if mode != "brace":
        assert "cell_fall" in str(exc.value)


def test_truncated_liberty_raises(measured, tmp_path):
    copy = damaged(tmp_path, "typ", "bench_truncated.py")
    with pytest.raises(bench.LibertyReadError, match=r"line \d+: string not closed"):
        bench.compare(measured["typ"], copy)


def test_liberty_of_the_other_corner_raises(measured):
    with pytest.raises(bench.BenchError, match="not at the typ corner"):
        bench.compare(measured["typ"], libview.path_for("slow"))


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(bench.BenchError, match="netlist not found"):
        bench.simulate(tmp_path / "absent.spice", CELL, "typ", tmp_path)
    with pytest.raises(bench.BenchError, match="netlist not found"):
        bench.linear_ramp_delays(tmp_path / "absent.spice", CELL, "typ", 50e-12, 1e-15, tmp_path)


def test_netlist_without_the_cell_raises(tmp_path):
    """A copy of ls_inv's schematic whose subcircuit tests/cases/bench_no_cell.py renames `other`."""
    other = tmp_path / "other.spice"
    shutil.copy(CELLS_DIR / CELL / f"{CELL}.spice", other)
    cp = run_case(CASES / "bench_no_cell.py", other, CELL, "other")
    assert cp.returncode == 0, cp.stdout + cp.stderr
    with pytest.raises(bench.BenchError, match=f"no .subckt {CELL}"):
        bench.simulate(other, CELL, "typ", tmp_path)


def test_ngspice_off_path_raises(monkeypatch, tmp_path, ls_inv_pex):
    without_tool(monkeypatch, tmp_path, "ngspice")
    with pytest.raises(bench.BenchError, match="ngspice not found on PATH"):
        bench.simulate(ls_inv_pex, CELL, "typ", tmp_path / "run")
    with pytest.raises(bench.BenchError, match="ngspice not found on PATH"):
        bench.linear_ramp_delays(ls_inv_pex, CELL, "typ", 50e-12, 1e-15, tmp_path / "run")


# --- linear-ramp delays (for the sim gate) ------------------------------------------------------------

def test_linear_ramp_delays(tmp_path, ls_inv_pex, measured):
    # `measured` first, so that these decks never run beside the bench's own (two ngspice runs at most)
    cases = {"fast": (20e-12, 1e-15), "slow edge": (200e-12, 1e-15), "loaded": (20e-12, 150e-15)}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as ex:
        futs = {n: ex.submit(bench.linear_ramp_delays, ls_inv_pex, CELL, "typ", tr, cl, tmp_path / n)
                for n, (tr, cl) in cases.items()}
        got = {n: f.result() for n, f in futs.items()}
    figures = ", ".join(f"{n}: rise {d['rise'] * 1e12:.2f} ps, fall {d['fall'] * 1e12:.2f} ps"
                        for n, d in got.items())
    for d in got.values():
        assert set(d) == {"rise", "fall"} and all(v > 0 for v in d.values()), figures
    for e in ("rise", "fall"):
        assert got["slow edge"][e] > got["fast"][e], figures
        assert got["loaded"][e] > 5 * got["fast"][e], figures
