"""ls_drv's sizing (cells/ls_drv/size.py, its record sizing.toml): the schematic holds the recorded 1.2 V
choice, the choice as the driver bench gate simulates it (the session's one run) gives the recorded figures
at every condition, a
record with one width changed no longer agrees with the schematic, and the constraint evaluator, the grid
snapping and the netlist rewriting of size.py, on hand-made figures and sizes, each just inside and just
past its limit."""
from __future__ import annotations

import importlib.util
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import CASES, bench_measurements, load_case
from shwing import CELLS_DIR
from shwing import drvbench as db
from shwing.gates import drvbench as gate


def _load_size():
    spec = importlib.util.spec_from_file_location("ls_drv_size", CELLS_DIR / "ls_drv" / "size.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = mod
    spec.loader.exec_module(mod)
    return mod


size = _load_size()
FMAX = db.finger_max()
KEY = gate.run_key(gate.TYP5.supply)       # the 1.2 V run's table in sizing.toml
TYP1, TYP5 = db.Condition("typ", 1e-12), db.Condition("typ", 5e-12)
SLOW1, SLOW5 = db.Condition("slow", 1e-12), db.Condition("slow", 5e-12)


def record() -> dict:
    return tomllib.loads(size.TOML.read_text())


def sizes_of(rec: dict, key: str | None = None) -> dict:
    return {d: (v["w"], v["ng"]) for d, v in rec[key or KEY]["sizes"].items()}


# (a) the schematic holds the recorded 1.2 V choice

def test_schematic_has_the_recorded_choice():
    sizes = sizes_of(record())
    assert set(sizes) == set(size.TABLE_I)
    assert size.check_sizes(size.SPICE.read_text(), sizes) == []
    total = db.gate_width(size.SPICE, "ls_drv")
    assert abs(total - record()[KEY]["chosen"]["total_w_um"]) < 1e-6
    assert total <= size.CAP_W


# (c) a record with one width changed fails (a)

def test_record_with_one_width_changed_fails(tmp_path):
    case = load_case(CASES / "sizing_width_changed.py")
    copy = tmp_path / "sizing.toml"
    shutil.copy(size.TOML, copy)
    line = case.damage(copy, "MD10", 0.005)
    bad = size.check_sizes(size.SPICE.read_text(), sizes_of(tomllib.loads(copy.read_text())))
    assert len(bad) == 1 and bad[0].startswith("MD10:"), (line, bad)


# (b) the chosen point, as the driver bench gate simulates it (the session's shared run, conftest's
# drvbench_run), gives the recorded figures at every condition, and the chain's recorded power

@pytest.mark.parametrize("label", [c.label for c in db.CONDITIONS])
def test_chosen_point_reproduces_the_record(drvbench_run, label):
    rec = record()[KEY]
    figs = {(f.driver, f.condition.label): f for f in drvbench_run["verdict"].data["figures"].values()}
    want = rec["chosen"]["figures"][label]
    g = size.fig_record(figs[("ls_drv", label)])
    assert g.get("misses", []) == want.get("misses", [])
    for k in ("swing_v", "v_high_v", "v_low_v", "power_mw"):
        assert abs(g[k] - want[k]) <= 0.01 * abs(want[k]), (k, g[k], want[k])
    for k in ("delay_rise_ps", "delay_fall_ps", "delay_worst_ps"):
        assert abs(g[k] - want[k]) <= 0.5, (k, g[k], want[k])
    chain = figs[("chain", "typ 5pF")]
    assert abs(chain.power * 1e3 - rec["chosen"]["chain_power_mw"]) <= 0.01 * rec["chosen"]["chain_power_mw"]


# the constraint evaluator on hand-made figures

def fig(cond, swing=0.55, power=1e-3, misses=()):
    return db.Figures("ls_drv", cond, Path("."), v_high=0.3 + swing, v_low=0.3, delay_rise=200e-12,
                      delay_fall=210e-12, power=power, misses=list(misses))


def start_sizes() -> dict:
    """Table I snapped to the grid: 221.965 um."""
    return {d: size.snap(w, FMAX) for d, (_, w) in size.TABLE_I.items()}


def failed(checks) -> list[str]:
    return [c.name for c in checks if not c.met]


def evaluate(typ1=0.55, typ5=0.55, slow1=0.55, slow5=0.55, ratio=0.5, sizes=None, misses5=()):
    figs = [fig(TYP1, typ1), fig(TYP5, typ5, ratio * 1e-3, misses5), fig(SLOW1, slow1), fig(SLOW5, slow5)]
    return size.check_all(figs, 1e-3, sizes or start_sizes(), FMAX)


def test_all_met_on_a_good_candidate():
    checks = evaluate()
    assert failed(checks) == [] and size.violation(checks) == 0


@pytest.mark.parametrize("ratio,ok", [(0.599, True), (0.601, False)])
def test_power_ratio_limit(ratio, ok):
    assert failed(evaluate(ratio=ratio)) == ([] if ok else ["power / chain's power, typ 5 pF"])


@pytest.mark.parametrize("typ1,typ5,ok", [(0.5, 0.5 * 1.049, True), (0.5 * 1.049, 0.5, True),
                                          (0.5, 0.5 * 1.051, False), (0.5 * 1.051, 0.5, False)])
def test_swing_match_limit_both_signs(typ1, typ5, ok):
    want = [] if ok else ["swing 1 pF vs 5 pF, typ: difference / the lesser"]
    assert failed(evaluate(typ1=typ1, typ5=typ5)) == want


@pytest.mark.parametrize("where", ["slow1", "slow5"])
@pytest.mark.parametrize("swing,ok", [(0.501, True), (0.499, False)])
def test_slow_swing_limit(where, swing, ok):
    label = {"slow1": "slow 1pF", "slow5": "slow 5pF"}[where]
    assert failed(evaluate(**{where: swing})) == ([] if ok else [f"swing, {label} (V)"])


@pytest.mark.parametrize("swing,ok", [(0.399, False), (0.401, True)])
def test_swing_floor_at_another_supply(swing, ok):
    """At 0.96 V there is no slow condition: the typ swing at each load is held to 0.5 V x 0.96 / 1.2."""
    assert size.swing_floor(db.Condition("typ", 5e-12, 0.96)) == pytest.approx(0.4)
    assert size.swing_floor(db.Condition("typ", 5e-12)) is None and size.swing_floor(SLOW5) == 0.5
    figs = [fig(db.Condition("typ", 1e-12, 0.96), swing), fig(db.Condition("typ", 5e-12, 0.96), swing, 0.5e-3)]
    checks = size.check_all(figs, 1e-3, start_sizes(), FMAX)
    assert not any(c.name.startswith("swing, slow") for c in checks)
    assert failed(checks) == ([] if ok else ["swing, typ 0.96V 1pF (V)", "swing, typ 0.96V 5pF (V)"])


def test_total_width_limit():
    s = start_sizes()
    assert abs(sum(w for w, _ in s.values()) - 221.965) < 1e-6
    s["MU5"] = (round(s["MU5"][0] + 0.175, 6), 1)          # 222.14 um: at the limit
    assert failed(evaluate(sizes=s)) == []
    s["MU5"] = (round(s["MU5"][0] + 0.005, 6), 1)          # 222.145 um: just over
    assert failed(evaluate(sizes=s)) == ["total gate width (um)"]


def test_finger_limits():
    s = start_sizes()
    s["MU5"] = (0.145, 1)
    assert failed(evaluate(sizes=s)) == ["fingers below 0.15 um"]
    s = start_sizes()
    s["MU5"] = (0.283, 1)
    assert failed(evaluate(sizes=s)) == ["fingers off the 5 nm grid"]
    s = start_sizes()
    s["MU7"] = (s["MU7"][0], s["MU7"][1] + 1)
    assert "devices with ng other than ceil(W / finger_max)" in failed(evaluate(sizes=s))


def _judged(vl_early: float):
    """Figures made by the bench's own judge from hand-made measurements: a 0.6 V swing whose low level
    moves (0.3 - vl_early) V in the last 100 ps before it is read."""
    return db.judge_run("ls_drv", TYP5, Path("."), bench_measurements(vl_early=vl_early))


def test_settle_miss_counts_by_how_far_it_moved():
    ok = _judged(0.311)                      # 11 mV of 12 mV allowed
    assert ok.ok
    f = _judged(0.330)                       # 30 mV of 12 mV allowed: 1.5 past the tolerance
    assert not f.ok
    checks = size.check_all([fig(TYP1), f, fig(SLOW1), fig(SLOW5)], f.power / 0.5, start_sizes(), FMAX)
    c = next(c for c in checks if c.name == "typ 5pF: switches and settles")
    assert not c.met and abs(c.violation - 1.5) < 0.05, c
    other = fig(TYP5, misses=["rise edge: X does not cross the middle of its swing before the next input edge"])
    assert size.run_violation(other) == 1.0
    assert "power / chain's power, typ 5 pF" in failed(checks), "a run that missed gave its power to a term"


# grid snapping and netlist rewriting

@pytest.mark.parametrize("want", [0.1, 0.15, 0.28, 1.999, 2.0, 2.001, 4.3, 33.3333, 75.0])
def test_snap(want):
    w, ng = size.snap(want, FMAX)
    assert ng == db.fingers(w, FMAX)
    assert abs(w / ng / size.GRID - round(w / ng / size.GRID)) < 1e-6
    assert w / ng >= size.W_MIN - 1e-9
    if want >= size.W_MIN:
        assert want - (ng + 2) * size.GRID < w <= want + 1e-9    # rounded down, by about a grid step a finger


def test_rewrite_changes_only_w_and_ng():
    text = size.SPICE.read_text()
    new_sizes = {d: size.snap(w * 1.1, FMAX) for d, (_, w) in size.TABLE_I.items()}
    out = db.with_sizes(text, new_sizes)
    assert db.read_sizes(out) == new_sizes
    a, b = text.splitlines(), out.splitlines()
    assert len(a) == len(b)
    strip = lambda ln: size.re.sub(r"\b(w=[0-9.]+u|ng=\d+)\b", "", ln)   # noqa: E731
    assert [strip(x) for x in a] == [strip(x) for x in b]
    with pytest.raises(ValueError):
        db.with_sizes(text, {d: s for d, s in new_sizes.items() if d != "MU10"})
