"""The driver bench (SPEC 2.5, 7.1) and its gate's SPEC 7.5 terms (shwing/drvbench.py,
shwing/gates/drvbench.py).

- The gate is run once a session on the committed state (fixture drvbench_run: ls_drv's schematic, the
  sizing run's record cells/ls_drv/sizing.toml); every figure of every run is measured again from the
  run's waveform by tests/wavemeasure.py, which imports nothing from shwing, and the two must agree
  (delays 0.5 ps, levels and swing 1 mV, power and load energy 1 %). The comparison is shown to refuse
  a doubled figure, rise and fall swapped, and the lesser edge taken for the worst.
- Behavioural drivers (tests/cases/drvbench_fake.spice: X an exact delayed copy of A) give known rise
  and fall delays, swing and power; the harness must read them within 0.2 ps. They also plant the
  faults the bench must name (a stuck output, one that never settles, an inverting one) and sit just
  past and just inside SPEC 7.5's worst-delay limit on each edge alone.
- judge()'s other terms are tried just past and just inside each limit with hand-made Figures, and the
  gate's sorting against an unmet list (tests/cases/drvbench_unmet.md) with hand-made Figures in place
  of the runs.
- Netlists the bench cannot run (damaged copies of ls_drv's schematic made by
  tests/cases/drvbench_netlist_damage.py, and a file that does not exist) give a verdict that could not
  run, and the command line exits 2.
- The committed report (cells/ls_drv/bench.md) must match the fresh run figure by figure; copies damaged
  by tests/cases/drvbench_report_damage.py must not.

ngspice runs of this file never overlap across xdist workers (sim_slot), and each uses at most two at
a time.
"""
from __future__ import annotations

import ast
import dataclasses
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import wavemeasure as wm
from conftest import CASES, bench_measurements, run_case, run_once, sim_slot
from shwing import CELLS_DIR, ROOT
from shwing import drvbench as db
from shwing.gates import drvbench as gate

FAKE = CASES / "drvbench_fake.spice"
UNMET_CASE = CASES / "drvbench_unmet.md"
SCHEMATIC = CELLS_DIR / "ls_drv" / "ls_drv.spice"
REPORT = CELLS_DIR / "ls_drv" / "bench.md"

DELAY_TOL = 0.5e-12      # s: bench against waveform, and report against fresh run
LEVEL_TOL = 1e-3         # V
REL_TOL = 0.01           # power, load energy (and, in the report, swing)
FAKE_TOL = 0.2e-12       # s: the harness against a fake's own delays


def case_text(path: Path) -> str:
    """A test case written here: its first line says so."""
    text = Path(path).read_text()
    assert "Test case:" in text.splitlines()[0], f"{Path(path).name} is not headed as a test case"
    return text


def record() -> dict:
    return gate.sizing()


# ---------------------------------------------------------------------------------------------------
# Runs shared by the xdist workers (conftest's run_once), one simulation slot (conftest's sim_slot)

def _once(tmp_path_factory, name: str, make):
    """make(folder) run once a session, holding the simulation slot."""
    def held(out):
        with sim_slot(tmp_path_factory):
            return make(out)
    return run_once(tmp_path_factory, f"drvbench_{name}", held)


@pytest.fixture(scope="module")
def figs(drvbench_run) -> dict:
    v = drvbench_run["verdict"]
    assert v.ran, v.report()
    return v.data["figures"]


FAKES = {   # cell: (rise, fall) delays of tests/cases/drvbench_fake.spice
    "fake_r150_f250": (150e-12, 250e-12), "fake_r250_f150": (250e-12, 150e-12),
    "fake_r217p5_f150": (217.5e-12, 150e-12), "fake_r216p5_f150": (216.5e-12, 150e-12),
    "fake_r150_f217p5": (150e-12, 217.5e-12), "fake_r150_f216p5": (150e-12, 216.5e-12),
}
FAKE_SWING, FAKE_RP = 0.6, 1e3   # V, Ohm: fake_core's vhi - vlo and rp


@pytest.fixture(scope="module")
def fakes(tmp_path_factory) -> dict:
    """{(cell, condition label): Figures or BenchError} of the fakes, each named as ls_drv, at typ 5 pF
    (fake_slow at typ 1 pF too), run once a session."""
    case_text(FAKE)
    cells = list(FAKES) + ["fake_stuck", "fake_slow", "fake_inverting"]
    keys = [(c, gate.TYP5) for c in cells] + [("fake_slow", gate.TYP1)]

    def make(out):
        jobs = [(db.Driver("ls_drv", c, FAKE), cond, out / f"{c}_{gate._slug(cond)}") for c, cond in keys]
        return {(c, cond.label): r for (c, cond), r in zip(keys, db.simulate_many(jobs, workers=2))}
    return _once(tmp_path_factory, "fakes", make)


def fake(fakes, cell: str, cond=gate.TYP5) -> db.Figures:
    r = fakes[(cell, cond.label)]
    assert isinstance(r, db.Figures), f"{cell} {cond.label} could not run: {r}"
    return r


# ---------------------------------------------------------------------------------------------------
# The gate on the committed state, and the bench against the waveform

def test_drvbench_runs_every_driver_and_condition(drvbench_run, figs):
    v = drvbench_run["verdict"]
    low = [gate.LOW1, gate.LOW5]
    want = {(d, c) for d in ("ls_drv", "chain", "buf_8") for c in db.CONDITIONS}
    want |= {(d, c) for d in ("ls_drv", gate.LOW_SIZES) for c in low}
    assert set(figs) == want, v.report()
    for (d, c), f in figs.items():
        row = next((ln for ln in v.lines if re.match(rf"^\| {re.escape(d)} +\| {re.escape(c.label)} +\|", ln)), None)
        assert row is not None, f"no table row for {d} {c.label}"
        assert ("miss: " in row) == (not f.ok), row


def test_gate_without_the_sizing_record_cannot_run(tmp_path, monkeypatch):
    """The chain's split and the 0.96 V widths come from the sizing record: without it the gate could not
    run (never a guessed record)."""
    monkeypatch.setattr(gate, "SIZING", tmp_path / "absent.toml")
    v = gate.check(out=tmp_path / "run", workers=1)
    assert not v.ran and not v.passed, v.report()
    assert "absent.toml" in v.report(), v.report()


def test_wavemeasure_is_apart_from_the_bench():
    """tests/wavemeasure.py imports numpy and the standard library only."""
    tree = ast.parse((Path(__file__).parent / "wavemeasure.py").read_text())
    mods = {a.name.split(".")[0] for n in ast.walk(tree) if isinstance(n, ast.Import) for a in n.names}
    mods |= {n.module.split(".")[0] for n in ast.walk(tree) if isinstance(n, ast.ImportFrom)}
    assert mods == {"__future__", "dataclasses", "pathlib", "numpy"}, mods


def bench_figures(f: db.Figures) -> dict:
    return {"high": f.v_high, "low": f.v_low, "swing": f.swing, "rise": f.delay_rise, "fall": f.delay_fall,
            "worst": f.delay_worst, "power": f.power, "load energy": f.load_energy}


def wave_figures(m: wm.Measured) -> dict:
    return {"high": m.v_high, "low": m.v_low, "swing": m.swing, "rise": m.delay_rise, "fall": m.delay_fall,
            "worst": m.delay_worst, "power": m.power, "load energy": m.load_energy}


TOL = {"high": LEVEL_TOL, "low": LEVEL_TOL, "swing": LEVEL_TOL, "rise": DELAY_TOL, "fall": DELAY_TOL,
       "worst": DELAY_TOL, "power": None, "load energy": None}      # None: REL_TOL of the waveform's figure


def disagreements(bench: dict, wave: dict) -> list[str]:
    """Each figure the bench gives that the waveform's measurement does not give within TOL."""
    out = []
    for k, b in bench.items():
        if b is None:
            continue
        w = wave.get(k)
        if w is None:
            out.append(f"{k}: bench {b:.6g}, not found in the waveform")
            continue
        tol = TOL[k] if TOL[k] is not None else REL_TOL * abs(w)
        if not abs(b - w) <= tol:
            out.append(f"{k}: bench {b:.6g}, waveform {w:.6g} (at most {tol:.3g} apart)")
    return out


@pytest.fixture(scope="module")
def measured(figs) -> dict:
    """{(driver, Condition): wavemeasure.Measured} of every run of the gate."""
    return {k: wm.measure(f.folder, f.condition.load) for k, f in figs.items()}


def test_bench_agrees_with_the_waveform(figs, measured):
    """Every figure of every run (every driver and condition, the 0.96 V runs too; a run that missed
    has its levels and power) as the waveform gives it; the source's high level is the condition's
    supply."""
    bad, compared = [], 0
    for k, f in figs.items():
        m = measured[k]
        assert abs(m.vdd - f.condition.supply) < 1e-6, f"{k[0]} {f.condition.label}: source high {m.vdd} V"
        b = bench_figures(f)
        if f.ok:
            assert None not in b.values(), f"{k[0]} {f.condition.label}: {b}"
        compared += sum(x is not None for x in b.values())
        bad += [f"{k[0]} {f.condition.label}: {d}" for d in disagreements(b, wave_figures(m))]
    assert not bad, "\n".join(bad)
    assert any(f.ok for f in figs.values())
    assert sum(f.condition.vdd is not None for f in figs.values()) == 4
    assert compared >= 3 * len(figs)          # at least high, low and power of every run


@pytest.fixture(scope="module")
def pairs(figs, measured) -> list[tuple[dict, dict]]:
    """(bench figures, waveform figures) of every run with figures."""
    return [(bench_figures(f), wave_figures(measured[k])) for k, f in figs.items() if f.ok]


@pytest.fixture(scope="module")
def lopsided(pairs):
    """The run whose rise and fall delays differ most (they must differ by more than the tolerance)."""
    b, w = max(pairs, key=lambda p: abs(p[0]["rise"] - p[0]["fall"]))
    assert abs(b["rise"] - b["fall"]) > 2 * DELAY_TOL, f"no run with rise and fall apart: {b}"
    return b, w


@pytest.mark.parametrize("name", list(TOL))
def test_comparison_refuses_a_doubled_figure(pairs, name):
    """On the run where the figure is largest (so that twice it is past the tolerance)."""
    b, w = max(pairs, key=lambda p: abs(p[0][name]))
    assert disagreements(b, w) == []
    bad = disagreements({**b, name: 2 * b[name]}, w)
    assert bad and bad[0].startswith(f"{name}: "), bad


def test_comparison_refuses_rise_and_fall_swapped(lopsided):
    b, w = lopsided
    bad = disagreements({**b, "rise": b["fall"], "fall": b["rise"]}, w)
    assert [x.split(":")[0] for x in bad] == ["rise", "fall"], bad


def test_comparison_refuses_the_lesser_edge_as_worst(lopsided):
    b, w = lopsided
    bad = disagreements({**b, "worst": min(b["rise"], b["fall"])}, w)
    assert [x.split(":")[0] for x in bad] == ["worst"], bad


# ---------------------------------------------------------------------------------------------------
# Behavioural drivers: known delays, and the faults the bench must name

@pytest.mark.parametrize("cell", list(FAKES))
def test_harness_reads_a_fakes_delays(fakes, cell):
    """Rise and fall within 0.2 ps of the fake's own delays, swing and power as the fake is built
    (vhi - vlo; Vdd^2 / rp), read by the bench and by the waveform measurement alike."""
    f = fake(fakes, cell)
    rise, fall = FAKES[cell]
    assert f.ok, f.misses
    assert abs(f.delay_rise - rise) <= FAKE_TOL and abs(f.delay_fall - fall) <= FAKE_TOL, f
    assert abs(f.swing - FAKE_SWING) < 1e-6, f
    assert f.power == pytest.approx(1.2 ** 2 / FAKE_RP, rel=1e-3), f
    m = wm.measure(f.folder, f.condition.load)
    assert abs(m.delay_rise - rise) <= FAKE_TOL and abs(m.delay_fall - fall) <= FAKE_TOL, m
    assert abs(m.swing - FAKE_SWING) < 1e-6 and m.power == pytest.approx(1.2 ** 2 / FAKE_RP, rel=1e-3), m


def hand(driver: str, cond: db.Condition, swing=0.7, rise=150e-12, fall=150e-12, power=1e-3, misses=()):
    """Hand-made Figures (no run behind them)."""
    return db.Figures(driver, cond, Path("hand-made"), v_high=0.25 + swing, v_low=0.25, delay_rise=rise,
                      delay_fall=fall, power=power, misses=list(misses))


def passing_set() -> dict:
    """Figures of ls_drv and the chain that meet every SPEC 7.5 term of judge()."""
    out = {("ls_drv", c): hand("ls_drv", c) for c in (gate.TYP1, gate.TYP5, gate.SLOW1, gate.SLOW5)}
    out[("chain", gate.TYP5)] = hand("chain", gate.TYP5, swing=1.2, power=3e-3)
    return out


KEYS = {"delay": "ls_drv worst delay typ 5pF", "power": "ls_drv power ratio to chain typ 5pF",
        "match": "ls_drv swing 1pF vs 5pF typ", "slow1": "ls_drv swing slow 1pF", "slow5": "ls_drv swing slow 5pF"}


def failing(figs: dict) -> tuple[set, list]:
    checks = gate.judge(figs)
    assert [c.key for c in checks] == list(KEYS.values())
    return {k for k, key in KEYS.items() if not next(c for c in checks if c.key == key).passed}, checks


def test_passing_set_passes():
    assert failing(passing_set())[0] == set()


@pytest.mark.parametrize("cell,passes", [("fake_r217p5_f150", False), ("fake_r216p5_f150", True),
                                         ("fake_r150_f217p5", False), ("fake_r150_f216p5", True)])
def test_worst_delay_limit_on_each_edge(fakes, cell, passes):
    """A fake's run placed as ls_drv's at typ 5 pF (with matching hand-made figures elsewhere): 0.5 ps
    past 217 ps on one edge alone fails the worst-delay term, 0.5 ps inside passes it; nothing else moves."""
    f = fake(fakes, cell)
    s = passing_set()
    s[("ls_drv", gate.TYP5)] = f
    s[("ls_drv", gate.TYP1)] = hand("ls_drv", gate.TYP1, swing=f.swing)
    bad, checks = failing(s)
    assert bad == (set() if passes else {"delay"}), [c.text for c in checks]
    rise, fall = FAKES[cell]
    assert f"worst-edge delay {max(rise, fall) * 1e12:.1f} ps (rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps)" \
        in checks[0].text, checks[0].text


@pytest.mark.parametrize("cell", ["fake_r150_f250", "fake_r250_f150"])
def test_worst_edge_is_the_greater(fakes, cell):
    """Unequal edges in both orders: worst is 250 ps both times, and rise and fall each on its own edge,
    in the Figures, in judge()'s text and in the bench table."""
    f = fake(fakes, cell)
    rise, fall = FAKES[cell]
    assert abs(f.delay_worst - 250e-12) <= FAKE_TOL, f
    assert abs(f.delay_rise - rise) <= FAKE_TOL and abs(f.delay_fall - fall) <= FAKE_TOL, f
    s = passing_set()
    s[("ls_drv", gate.TYP5)] = f
    text = gate.judge(s)[0].text
    assert f"worst-edge delay 250.0 ps (rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps)" in text, text
    row = gate.table([f])[2]
    assert f"| {rise * 1e12:.1f} ps | {fall * 1e12:.1f} ps | 250.0 ps |" in row, row


def _one_miss_row(f: db.Figures) -> str:
    """The bench table's row of a run that missed: the miss, and no figure."""
    row = gate.table([f])[2]
    assert [c.strip() for c in row.strip().strip("|").split("|")][3:] == [""] * 5, row
    return row


def test_stuck_output_does_not_switch(fakes):
    f = fake(fakes, "fake_stuck")
    assert len(f.misses) == 1 and f.misses[0].startswith("does not switch: swing 0.0 mV"), f.misses
    assert "| miss: does not switch: swing 0.0 mV" in _one_miss_row(f)


def test_output_that_never_settles(fakes):
    """150 Ohm before X: settled into 1 pF (RC 150 ps), not into 5 pF (750 ps), at both levels."""
    assert fake(fakes, "fake_slow", gate.TYP1).ok, fake(fakes, "fake_slow", gate.TYP1).misses
    f = fake(fakes, "fake_slow")
    assert [m.split(" level")[0] for m in f.misses] == ["never settles: high", "never settles: low"], f.misses
    assert "in the 100 ps before it is read" in f.misses[0], f.misses
    assert "| miss: never settles: high level moves" in _one_miss_row(f)


def test_inverting_driver_does_not_follow_A(fakes):
    f = fake(fakes, "fake_inverting")
    assert len(f.misses) == 1 and f.misses[0].startswith("does not follow A: X is 600.0 mV lower"), f.misses
    assert "| miss: does not follow A" in _one_miss_row(f)


# ---------------------------------------------------------------------------------------------------
# judge()'s other SPEC 7.5 terms, each just past and just inside its limit (hand-made Figures)

HAIR = 1e-6


def _with(**changes) -> dict:
    """passing_set with {driver_condition: Figures} replaced (keys as ls_drv_TYP5, chain_TYP5)."""
    s = passing_set()
    for name, f in changes.items():
        d, c = name.rsplit("_", 1)
        s[(d, getattr(gate, c))] = f
    return s


@pytest.mark.parametrize("ratio,passes", [(0.6 * (1 + HAIR), False), (0.6 * (1 - HAIR), True)])
def test_power_ratio_limit(ratio, passes):
    bad, checks = failing(_with(ls_drv_TYP5=hand("ls_drv", gate.TYP5, power=ratio * 3e-3)))
    assert bad == (set() if passes else {"power"}), [c.text for c in checks]


@pytest.mark.parametrize("larger", ["TYP1", "TYP5"])
@pytest.mark.parametrize("apart,passes", [(0.05 * (1 + HAIR), False), (0.05 * (1 - HAIR), True)])
def test_swing_match_limit_both_orders(larger, apart, passes):
    """Swing at 1 pF and 5 pF apart by just over / just under 5 % of the smaller, either load larger."""
    big = 0.7 * (1 + apart)
    bad, checks = failing(_with(**{f"ls_drv_{larger}": hand("ls_drv", getattr(gate, larger), swing=big)}))
    assert bad == (set() if passes else {"match"}), [c.text for c in checks]


@pytest.mark.parametrize("cond", ["SLOW1", "SLOW5"])
@pytest.mark.parametrize("swing,passes", [(0.499, False), (0.501, True)])
def test_slow_swing_limit_at_each_load_alone(cond, swing, passes):
    bad, checks = failing(_with(**{f"ls_drv_{cond}": hand("ls_drv", getattr(gate, cond), swing=swing)}))
    assert bad == (set() if passes else {"slow1" if cond == "SLOW1" else "slow5"}), [c.text for c in checks]


@pytest.mark.parametrize("name,terms", [("ls_drv_TYP5", {"delay", "power", "match"}), ("chain_TYP5", {"power"}),
                                        ("ls_drv_TYP1", {"match"}), ("ls_drv_SLOW1", {"slow1"}),
                                        ("ls_drv_SLOW5", {"slow5"})])
@pytest.mark.parametrize("how", ["missed", "absent"])
def test_missing_figure_fails_its_terms(name, terms, how):
    """A driver that missed there (Figures with a miss, its numbers kept), or no run at all: each term
    that needs the figure fails, and says '-' for it."""
    s = passing_set()
    d, c = name.rsplit("_", 1)
    key = (d, getattr(gate, c))
    if how == "absent":
        del s[key]
    else:
        s[key] = dataclasses.replace(s[key], misses=["never settles: hand-made"])
    bad, checks = failing(s)
    assert bad == terms, [c.text for c in checks]
    for c in checks:
        if not c.passed:
            assert re.search(r"(delay|power|swing|ratio|by) - ", c.text), c.text


# ---------------------------------------------------------------------------------------------------
# The gate's sorting against an unmet list (hand-made Figures in place of the runs: no simulation)

def _gate_on(monkeypatch, tmp_path, **changes):
    """gate.check with every run replaced by hand-made passing Figures, some changed:
    changes {"buf_8 typ 1pF": "miss" | Figures-field dict}."""
    case_text(UNMET_CASE)

    def runs(jobs, workers=None, step=db.STEP):
        out = []
        for d, c, _ in jobs:
            f = hand(d.name, c, swing=0.7 if d.name.startswith("ls_drv") else c.supply,
                     power=1e-3 if d.name.startswith("ls_drv") else 3e-3)
            ch = changes.get(f"{d.name} {c.label}")
            if ch == "miss":
                f.misses.append("does not switch: hand-made")
            elif ch:
                f = dataclasses.replace(f, **ch)
            out.append(f)
        return out
    monkeypatch.setattr(db, "simulate_many", runs)
    return gate.check(out=tmp_path / "run", workers=1, unmet_path=UNMET_CASE, record=record())


def test_listed_misses_pass_the_gate(monkeypatch, tmp_path):
    """ls_drv missing at slow 1 pF fails its run's key and the swing floor there; both are listed."""
    v = _gate_on(monkeypatch, tmp_path, **{"ls_drv slow 1pF": "miss"})
    assert v.ran and v.passed, v.report()
    assert sorted(v.data["listed_misses"]) == ["drvbench ls_drv slow 1pF", "drvbench ls_drv swing slow 1pF"]
    assert "listed miss (UNMET.md): drvbench ls_drv slow 1pF" in v.lines, v.report()
    assert "listed miss (UNMET.md): drvbench ls_drv swing slow 1pF" in v.lines, v.report()
    assert not any(ln.startswith(("MISS (not", "stale")) for ln in v.lines), v.report()


def test_unlisted_miss_fails_the_gate(monkeypatch, tmp_path):
    v = _gate_on(monkeypatch, tmp_path, **{"ls_drv slow 1pF": "miss", "ls_drv typ 5pF": {"delay_fall": 250e-12}})
    assert v.ran and not v.passed, v.report()
    assert [ln for ln in v.lines if ln.startswith("MISS (not")] == \
        ["MISS (not on the unmet list): drvbench ls_drv worst delay typ 5pF"], v.report()
    assert "listed miss (UNMET.md): drvbench ls_drv slow 1pF" in v.lines, v.report()


def test_reference_drivers_misses_are_reported_not_judged(monkeypatch, tmp_path):
    """A miss of buf_8 (a reference of SPEC 7.1) is in the table as a miss, without figures, and makes no
    key of its own; a miss of the chain at typ 5 pF fails the power term, which needs its figure."""
    v = _gate_on(monkeypatch, tmp_path, **{"ls_drv slow 1pF": "miss", "buf_8 typ 1pF": "miss"})
    assert v.ran and v.passed, v.report()
    row = next(ln for ln in v.lines if ln.startswith("| buf_8") and "typ 1pF" in ln)
    assert "miss: does not switch: hand-made" in row and " ps " not in row and " mW " not in row, row
    v = _gate_on(monkeypatch, tmp_path, **{"ls_drv slow 1pF": "miss", "chain typ 5pF": "miss"})
    assert [ln for ln in v.lines if ln.startswith("MISS (not")] == \
        ["MISS (not on the unmet list): drvbench ls_drv power ratio to chain typ 5pF"], v.report()


def test_listed_key_that_passed_is_stale(monkeypatch, tmp_path):
    v = _gate_on(monkeypatch, tmp_path)
    assert v.ran and not v.passed, v.report()
    assert [ln for ln in v.lines if ln.startswith(("stale", "MISS (not"))] == \
        ["stale unmet-list key (its check passed or was not made): drvbench ls_drv slow 1pF",
         "stale unmet-list key (its check passed or was not made): drvbench ls_drv swing slow 1pF"], v.report()


# ---------------------------------------------------------------------------------------------------
# Netlists the bench cannot run: a verdict that could not run, and exit code 2 from the command line

@pytest.mark.parametrize("mode,fault", [
    ("truncate", "BenchError: .subckt ls_drv has no .ends"),
    ("nokit", "ls_drv typ 5pF: could not run: ngspice in "),
    ("rename", "BenchError: no .subckt ls_drv in the netlist"),
    ("absent", "FileNotFoundError: "),
])
def test_netlist_that_cannot_run(tmp_path, tmp_path_factory, mode, fault):
    copy = tmp_path / "ls_drv.spice"
    if mode != "absent":
        shutil.copy(SCHEMATIC, copy)
        cp = run_case(CASES / "drvbench_netlist_damage.py", mode, copy)
        assert cp.returncode == 0, cp.stdout + cp.stderr
    with sim_slot(tmp_path_factory):
        v = gate.check(copy, out=tmp_path / "run", workers=2, record=record())
        cli = subprocess.run([sys.executable, "-m", "shwing", "drvbench", str(copy), "--out", str(tmp_path / "cli"),
                              "--workers", "2"], cwd=ROOT, text=True, capture_output=True,
                             env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert not v.ran and not v.passed, v.report()
    assert cli.returncode == 2, cli.stdout + cli.stderr
    assert cli.stdout.startswith("drvbench ls_drv: FAIL (could not run)"), cli.stdout + cli.stderr
    for report in (v.report(), cli.stdout):
        assert fault in report, report
        if mode == "nokit":
            assert "Error: unknown subckt: " in report and "nokit_nmos" in report, report
        if mode == "absent":
            assert str(copy) in report, report


# ---------------------------------------------------------------------------------------------------
# The committed report against the fresh run

_NUM = {"swing": "V", "rise": "ps", "fall": "ps", "worst": "ps", "power": "mW", "load energy": "pJ"}
_SCALE = {"V": 1.0, "ps": 1e-12, "mW": 1e-3, "pJ": 1e-12}


def report_problems(text: str, figs: dict, checks: list) -> list[str]:
    """Where a report (as write_report writes it) differs from fresh figures: a row missing, extra or
    twice; a miss on one side only; a figure that does not read as a number with its unit, or is off by
    more than 1 % (0.5 ps for delays); a SPEC 7.5 term met on one side and missed on the other."""
    lines = text.splitlines()
    head = ["driver", "condition", "swing", "rise", "fall", "worst", "power", "load energy"]
    at = [i for i, ln in enumerate(lines) if [c.strip() for c in ln.strip().strip("|").split("|")] == head]
    if len(at) != 1:
        return [f"{len(at)} bench tables in the report"]
    fresh = {(f.driver, f.condition.label): f for f in figs.values()}
    seen, out = set(), []
    for ln in lines[at[0] + 2:]:
        if not ln.startswith("|"):
            break
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells) != len(head):
            out.append(f"row of {len(cells)} cells: {ln}")
            continue
        key = (cells[0], cells[1])
        row = dict(zip(head, cells))
        if key in seen or key not in fresh:
            out.append(f"{' '.join(key)}: {'twice' if key in seen else 'no such run'} in the report")
            continue
        seen.add(key)
        f = fresh[key]
        if row["swing"].startswith("miss: ") or not f.ok:
            if row["swing"].startswith("miss: ") != (not f.ok):
                fresh_says = "missed" if not f.ok else "has figures"
                out.append(f"{' '.join(key)}: report {row['swing'][:40]!r}, fresh run {fresh_says}")
            continue
        got = bench_figures(f)
        for name, unit in _NUM.items():
            m = re.fullmatch(rf"(-?\d+(?:\.\d+)?) {unit}", row[name])
            if not m:
                out.append(f"{' '.join(key)}: {name} {row[name]!r} does not read as a figure in {unit}")
                continue
            x, y = float(m.group(1)) * _SCALE[unit], got[name]
            tol = DELAY_TOL if unit == "ps" else REL_TOL * abs(y)
            if not abs(x - y) <= tol:
                out.append(f"{' '.join(key)}: {name} {row[name]} in the report, {y / _SCALE[unit]:.4g} {unit} fresh")
    out += [f"{' '.join(k)}: not in the report" for k in fresh if k not in seen]
    words = re.findall(r"^SPEC 7\.5 (met|MISS): ", text, re.M)
    if words != ["met" if c.passed else "MISS" for c in checks]:
        out.append(f"SPEC 7.5 terms {words} in the report, {[c.passed for c in checks]} fresh")
    return out


def test_committed_report_matches_a_fresh_run(drvbench_run, figs):
    text = REPORT.read_text()
    problems = report_problems(text, figs, drvbench_run["verdict"].data["checks"])
    assert not problems, "\n".join(problems)


@pytest.fixture(scope="module")
def fresh_report(drvbench_run, figs, tmp_path_factory) -> Path:
    """The report write_report makes from this session's run (it must pass report_problems)."""
    path = tmp_path_factory.mktemp("report") / "bench.md"
    gate.write_report(drvbench_run["verdict"], path, "tests/test_drvbench.py fresh_report")
    assert report_problems(path.read_text(), figs, drvbench_run["verdict"].data["checks"]) == []
    return path


@pytest.mark.parametrize("mode", ["power", "delay", "swap", "drop", "garble"])
def test_damaged_report_is_refused(fresh_report, drvbench_run, figs, tmp_path, mode):
    copy = tmp_path / "bench.md"
    shutil.copy(fresh_report, copy)
    cp = run_case(CASES / "drvbench_report_damage.py", mode, copy)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    assert copy.read_text() != fresh_report.read_text()
    problems = report_problems(copy.read_text(), figs, drvbench_run["verdict"].data["checks"])
    expect = {"power": ": power ", "delay": ": rise ", "swap": ": rise ", "drop": ": not in the report",
              "garble": ": swing '0.6x3 V' does not read"}[mode]
    assert any(expect in p for p in problems), problems


def test_report_names_a_netlist_outside_the_project(tmp_path):
    """write_report on a run of a netlist outside the project (`drvbench /elsewhere/x.spice --report ...`)
    names it by its full path, and a netlist inside the project by its path in the project."""
    from shwing.verdict import Verdict
    for net, shown in ((tmp_path / "x.spice", str(tmp_path / "x.spice")), (SCHEMATIC, "cells/ls_drv/ls_drv.spice")):
        v = Verdict("drvbench", "ls_drv", False, ["SPEC 7.5 MISS: hand-made"], data={"netlist": str(net)})
        gate.write_report(v, tmp_path / "bench.md", "hand-made")
        assert f"netlist `{shown}`, verdict FAIL" in (tmp_path / "bench.md").read_text()


# ---------------------------------------------------------------------------------------------------
# The bench's own limits in judge_run, each just inside and just past, on hand-made measurements

def _run(**change) -> db.Figures:
    return db.judge_run("ls_drv", gate.TYP5, Path("hand-made"), bench_measurements(**change))


def test_hand_made_run_passes():
    f = _run()
    assert f.ok and f.delay_rise == pytest.approx(200e-12) and f.delay_fall == pytest.approx(200e-12), f


@pytest.mark.parametrize("level", ["vh_prev", "vl_prev", "vh_early", "vl_early"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_settle_limit_on_each_reading(level, sign):
    """Each of the four settling comparisons alone, 0.1 % inside and 0.1 % past SETTLE_TOL of the swing,
    the level moved up and down."""
    tol = db.SETTLE_TOL * 0.6
    base = bench_measurements()[level]
    inside = _run(**{level: base + sign * tol * 0.999})
    past = _run(**{level: base + sign * tol * 1.001})
    assert inside.ok, inside.misses
    what = "high" if level.startswith("vh") else "low"
    assert [m.split(" level")[0] for m in past.misses] == [f"never settles: {what}"], past.misses
    assert past.settle == pytest.approx(1.001, rel=1e-6) and inside.settle == pytest.approx(0.999, rel=1e-6)


@pytest.mark.parametrize("factor,ok", [(1.001, True), (0.999, False)])
def test_min_swing_limit(factor, ok):
    """A swing just above MIN_SWING of Vdd switches; just below does not (and then has no figures)."""
    vdd = gate.TYP5.supply
    f = _run(vh=0.3 + db.MIN_SWING * vdd * factor, vh_prev=0.3 + db.MIN_SWING * vdd * factor,
             vh_early=0.3 + db.MIN_SWING * vdd * factor)
    assert f.ok == ok, f.misses
    if not ok:
        assert f.misses[0].startswith("does not switch:") and f.delay_rise is None and f.delay_fall is None


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("shift,ok", [(-1e-12, True), (+1e-12, False)])
def test_crossing_window_end(edge, shift, ok):
    """X crossing its mid level 1 ps before the next input edge gives a delay; 1 ps after it, a miss."""
    end = db._t_fall(db.LAST) if edge == "fall" else db._t_rise(db.LAST + 1)
    f = _run(**{f"tx_{edge}": end + shift})
    assert f.ok == ok, f.misses
    if not ok:
        assert f.misses == [f"{edge} edge: X does not cross the middle of its swing before the next input edge"]
        assert getattr(f, f"delay_{edge}") is None and f.delay_worst is None


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_input_that_does_not_cross_and_output_before_input(edge):
    f = _run(**{f"ta_{edge}": None})
    assert f.misses == [f"{edge} edge: the driver's input A does not cross Vdd/2"], f.misses
    ta = bench_measurements()[f"ta_{edge}"]
    f = _run(**{f"tx_{edge}": ta - 1e-12})
    assert f.misses == [f"{edge} edge: X crosses the middle of its swing 1.0 ps before A crosses Vdd/2"], f.misses


# ---------------------------------------------------------------------------------------------------
# SPEC 7.2's rows (claims), and the widths the bench reads from a netlist

def test_claims_rows_for_runs_that_ran_missed_or_are_absent():
    figs = passing_set()
    for c in (gate.LOW1, gate.LOW5):
        figs[("ls_drv", c)] = hand("ls_drv", c, rise=300e-12, fall=330e-12, power=2e-3)
        figs[(gate.LOW_SIZES, c)] = hand(gate.LOW_SIZES, c, rise=300e-12, fall=300e-12, power=1e-3)
    rows = [r for r in gate.claims(figs) if "no re-sizing" in r]
    assert len(rows) == 2 and all("not run" not in r and "miss" not in r for r in rows), rows
    assert "delay x1.100, power x2.000" in rows[0], rows[0]
    figs[("ls_drv", gate.LOW5)].misses.append("never settles: hand-made")
    del figs[(gate.LOW_SIZES, gate.LOW1)]
    rows = [r for r in gate.claims(figs) if "no re-sizing" in r]
    assert "typ 0.96V 5pF: miss (never settles)" in rows[0] and "no figure" in rows[0], rows[0]
    assert "typ 0.96V 1pF: not run" in rows[1] and "no figure" in rows[1], rows[1]


def test_committed_report_claims_match_a_fresh_run(drvbench_run):
    """The SPEC 7.2 rows of cells/ls_drv/bench.md say what the fresh run's say, numbers aside (those are
    compared figure by figure above)."""
    words = lambda ln: re.sub(r"-?\d+\.\d+", "N", " ".join(ln.split()))   # noqa: E731
    fresh = [words(ln) for ln in drvbench_run["verdict"].lines if ln.startswith("| ") and "claim" not in ln
             and ("independent of load" in ln or "re-sizing" in ln)]
    committed = [words(ln) for ln in REPORT.read_text().splitlines() if ln.startswith("| ")
                 and ("independent of load" in ln or "re-sizing" in ln)]
    assert fresh and committed == fresh, (committed, fresh)


def test_gate_width_reads_every_device_form():
    text = "\n".join([".subckt t A X VDD VSS", "XA X A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2",
                      "XB X A VDD VDD sg13_lv_pmos l=0.13u ng=2", "+ w=3.5u m=1",
                      "XC X A VSS VSS sg13_lv_nmos w=500n l=130n", "XD X A VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07",
                      ".ends t"])
    assert db.gate_width(text, "t") == pytest.approx(2 * 2 + 3.5 + 0.5 + 1.0)
    with pytest.raises(db.BenchError, match="without a readable w="):
        db.gate_width(text.replace("w=500n", "w={W}"), "t")
    with pytest.raises(db.BenchError, match="scale"):
        db.gate_width(".option scale=1e-6\n" + text, "t")


def test_chain_has_ls_drvs_gate_width(figs):
    """The chain of the session's run has the same total gate width as ls_drv's schematic (to the 5 nm grid
    of its four devices)."""
    total = db.gate_width(SCHEMATIC, "ls_drv")
    chain = db.chain(total, float(record()[gate.run_key(gate.TYP5.supply)]["split"]), db.finger_max())
    assert db.gate_width(chain.text, chain.cell) == pytest.approx(total, abs=4 * 0.005)


def test_gate_passes_on_the_committed_state(drvbench_run):
    """The gate on the committed schematic, sizing record and unmet list: every check met or listed."""
    v = drvbench_run["verdict"]
    assert v.ran and v.passed, v.report()
