"""Sizing of ls_drv (SPEC 4.1, 7.2, 7.5): the widths of the hand-written schematic ls_drv.spice, found by a
search run on the driver bench of SPEC 2.5 (shwing/drvbench.py), which makes every figure used here.

Usage: PYTHONPATH=. python3 cells/ls_drv/size.py [--vdd 0.96] [--workers N] [--apply]
The runs go through drvbench.simulate_many, one ngspice thread a run, N at a time (default min(5, cores):
other work shares this machine); run folders under build/sizing/<run key>, reused batch to batch.

Objective: the least worst-edge delay (drvbench Figures.delay_worst) at typ, 5 pF: the cell is sized for
5 pF lines.

Constraints, each checked on every candidate (check_all):
- ls_drv switches and settles (Figures.ok, no miss) at every condition of the run: at 1.2 V typ and slow,
  1 pF and 5 pF (drvbench.CONDITIONS); at another supply (--vdd), typ at that supply, 1 pF and 5 pF;
- SPEC 7.5: power at typ 5 pF at most 0.6 x that of the two-inverter chain with the same total gate width
  (drvbench.chain(total, split, finger_max)) at the same condition; swing at 1 pF and 5 pF (typ) within 5 %
  of each other, |s1 - s5| <= 0.05 * min(s1, s5); swing at least 0.5 V at slow, at 1 pF and at 5 pF; a run
  at another supply has no slow condition, and holds its typ swing at both loads to that floor scaled by
  the supply (0.4 V at 0.96 V: swing_floor), so that its optimum cannot buy delay with a smaller swing;
- total gate width at most Table I's total as the hand-written file had it (222.14 um), so the re-sized
  cell is no larger than the paper's;
- every finger at least the kit's minimum width for sg13_lv (0.15 um: Act.a of the SG13G2 Layout Rules,
  Section 5.5, and wmin of the kit's sg13_lv model), on the 5 nm grid (W / ng a multiple of 0.005 um), and
  ng = ceil(W / finger_max) (cell.toml).
SPEC 7.5's worst-edge delay of at most 217 ps is the objective's target: reported, met or not, never a
constraint. SPEC 7.5's gate width per um2 of layout needs a layout and is not a constraint here.

Ranking: a candidate's violation is the sum over the constraints of its excess over the limit as a
fraction of the limit (a settle miss by how far the level moved past the bench's tolerance, as a fraction
of it; any other miss 1); candidates are ranked by (violation, worst delay at typ 5 pF), so the search
first reaches feasibility, then speed; a point ranks better when its violation is less by more than TIE, or
equal within TIE and its delay shorter by more than DELAY_TIE (0.1 ps). A candidate the bench cannot run
ranks last.

Search: deterministic, no randomness. Devices are tied into groups: the two series devices of each NAND/NOR
stack (MU0/MU1, MD0/MD1) and the two parallel devices of each (MU2/MU3, MD2/MD3); every other device is its
own group (22 groups). A round tries every group's width times (1 + s) and divided by (1 + s) from the
current point; a move that takes the total width over the limit scales every width down to the limit. The
best of those moves, or the one point combining every group's best improving move when that ranks better,
is taken when it ranks better than the current point; a round with no better point halves s. The search
stops when s is below S_FLOOR, after MAX_ROUNDS rounds or after MAX_EVALS candidates (counts, not seconds).
Widths are snapped down to the 5 nm grid per finger (never above the continuous width, so never over the
total limit) before each run; equal snapped sizes share one evaluation. Runs use step SEARCH_STEP; the
search's last point is measured again at the bench's default step (drvbench.STEP); when it misses a
constraint there (a figure within the step's error of its limit), the latest earlier point the search took
that meets every constraint at the default step is chosen instead (walk_back; the last point when none
does). The chosen point's figures at the default step are the ones recorded and checked.

The chain's split (second stage / first): the split of least worst-edge delay at typ 5 pF among SPLITS,
chosen at the start point's total width for the search, then chosen once at the final total width (at the
default step) and recorded; when the two differ, the search runs once more from its point with the final
split (at most MAX_PASSES passes). The chain's power is cached by (total width, split).

The 1.2 V run (the default) starts from Table I's widths snapped to the grid. A run at another supply
(--vdd V: typ models at V, 1 pF and 5 pF) starts from whichever of Table I and the recorded 1.2 V choice
ranks better there, records its own optimum under its own key of sizing.toml, and records the figures
of the 1.2 V choice at that supply beside it (SPEC 7.2: does the driver need re-sizing across supplies).

Outputs: cells/ls_drv/sizing.toml (per supply run: every device's width and ng by its paper name, the
chain's split, total width, figures, checks, search counts, command, date, cores) and cells/ls_drv/sizing.md
(the report, written from sizing.toml). --apply (1.2 V only) rewrites only the w= and ng= values of the
devices in cells/ls_drv/ls_drv.spice to the 1.2 V choice.
"""
from __future__ import annotations

import argparse
import dataclasses
import datetime
import math
import os
import re
import shlex
import sys
import time
import tomllib
from pathlib import Path

from shwing import BUILD_DIR, CELLS_DIR, pdk, spice
from shwing import drvbench as db
from shwing.gates import drvbench as gate

HERE = CELLS_DIR / "ls_drv"
SPICE = HERE / "ls_drv.spice"
TOML = HERE / "sizing.toml"
REPORT = HERE / "sizing.md"

# Table I of "Adaptive Low/High Voltage Swing CMOS Driver for On-Chip Interconnects" (mj-driver, 1 V), um
TABLE_I = {
    "PXIM1": ("P", 4.0), "NXIM1": ("N", 2.0), "PXIM2": ("P", 2.0), "NXIM2": ("N", 1.0),
    "PXIF1": ("P", 2.0), "NXIF1": ("N", 1.0),
    "MU0": ("N", 5.0), "MU1": ("N", 5.0), "MU2": ("P", 4.0), "MU3": ("P", 4.0), "MU4": ("P", 8.0),
    "MU5": ("N", 0.28), "MU7": ("N", 7.0), "MU8": ("P", 5.0), "MU10": ("P", 75.0), "MU11": ("P", 34.0),
    "MD0": ("P", 5.0), "MD1": ("P", 5.0), "MD2": ("N", 4.0), "MD3": ("N", 4.0), "MD4": ("N", 8.0),
    "MD5": ("P", 0.28), "MD7": ("P", 4.0), "MD8": ("N", 0.28), "MD10": ("N", 28.0), "MD11": ("N", 4.3),
}
CAP_W = round(sum(w for _, w in TABLE_I.values()), 6)   # um: Table I's total gate width (222.14)
W_MIN = pdk.rule("Act_a")  # um per finger: Act.a (0.15 um, SG13G2 Layout Rules, 5.5), the sg13_lv model's wmin
GRID = pdk.rule("grid")    # um: the kit's grid (0.005 um), a finger's width lies on it
# SPEC 7.5's limits, as the drvbench gate judges them
POWER_RATIO = gate.POWER_RATIO_MAX       # power at most this times the chain's (typ 5 pF)
SWING_MATCH = gate.SWING_MATCH           # swings at 1 pF and 5 pF (typ) within 5 % of each other
SLOW_SWING = gate.SWING_MIN_SLOW         # V, least swing at slow
DELAY_TARGET = gate.DELAY_MAX            # s, worst-edge delay target at typ 5 pF (the objective's target)
SPLITS = (2, 3, 4, 5, 6, 8)
SEARCH_STEP = 5e-12        # s: ngspice step during the search (the chosen point is measured at db.STEP)
S_START = 0.25             # first multiplicative step: widths times / divided by 1.25
S_FLOOR = 0.02             # the search stops when the step is below this
MAX_ROUNDS = 80
MAX_EVALS = 5000           # candidates (each: one run per condition, plus the chain when not cached)
MAX_PASSES = 2
TIE = 1e-6                 # violations closer than this rank by delay
DELAY_TIE = 0.1e-12        # s: a shorter delay counts only when shorter by more than this


def _groups() -> dict[str, tuple[str, ...]]:
    tied = {"MU0/MU1": ("MU0", "MU1"), "MU2/MU3": ("MU2", "MU3"), "MD0/MD1": ("MD0", "MD1"), "MD2/MD3": ("MD2", "MD3")}
    inside = {d for ds in tied.values() for d in ds}
    out: dict[str, tuple[str, ...]] = {}
    for d in TABLE_I:
        if d in inside:
            g = next(k for k, ds in tied.items() if d in ds)
            out.setdefault(g, tied[g])
        else:
            out[d] = (d,)
    return out


GROUPS = _groups()


# ---- pure parts: grid, netlist, checks ----

def snap(w: float, fmax: float) -> tuple[float, int]:
    """(W, ng) for a wanted width w (um): ng = ceil(W / fmax), W / ng on the 5 nm grid, rounded down (but at
    least W_MIN per finger)."""
    w = max(w, W_MIN)
    for _ in range(8):
        ng = db.fingers(w, fmax)
        per = max(math.floor(round(w / ng / GRID, 6)) * GRID, W_MIN)
        w2 = round(ng * per, 6)
        if db.fingers(w2, fmax) == ng:
            return w2, ng
        w = w2
    raise ValueError(f"no grid width for {w} um")


def check_sizes(text: str, sizes: dict[str, tuple[float, int]]) -> list[str]:
    """Differences between a netlist's w=/ng= values and sizes (empty when they agree)."""
    have = db.read_sizes(text)
    bad = []
    for name in sorted(set(have) | set(sizes)):
        if name not in have or name not in sizes:
            bad.append(f"{name}: in {'the netlist' if name in have else 'the sizes'} only")
            continue
        (w1, n1), (w2, n2) = have[name], sizes[name]
        if abs(w1 - w2) > 5e-4 or n1 != n2:
            bad.append(f"{name}: netlist w={w1:g} ng={n1}, sizes w={w2:g} ng={n2}")
    return bad


@dataclasses.dataclass(frozen=True)
class Check:
    name: str
    value: float | None        # the figure checked (None: it could not be read)
    limit: str                 # the limit, as text
    violation: float           # 0 when met; else the excess over the limit as a fraction of the limit

    @property
    def met(self) -> bool:
        return self.violation == 0


def run_violation(f) -> float:
    """How far one run misses: 0 with no miss; a run that only fails to settle, how far its level moved past
    the bench's tolerance, as a fraction of it (Figures.settle - 1, at least 1e-6); any other miss 1.
    Only a ranking aid: a miss always counts against its candidate."""
    if not f.misses:
        return 0.0
    if f.settle is not None and all(m.startswith("never settles") for m in f.misses):
        return max(f.settle - 1.0, 1e-6)
    return 1.0


def _find(figs, corner: str, load: float):
    return next((f for f in figs if f.condition.corner == corner and abs(f.condition.load - load) < 1e-15), None)


def swing_floor(cond: db.Condition) -> float | None:
    """The least swing a condition is held to: SPEC 7.5's 0.5 V at slow; in a run at another supply (which
    has no slow condition), that floor scaled by the supply, at typ (0.4 V at 0.96 V), so that the optimum
    there cannot buy delay with a swing the 1.2 V design is not allowed; otherwise none."""
    if cond.vdd is None:
        return SLOW_SWING if cond.corner == "slow" else None
    return round(SLOW_SWING * cond.vdd / spice.CORNERS["typ"].vdd, 6)


def check_all(figs: list, chain_power: float | None, sizes: dict[str, tuple[float, int]],
              fmax: float, cap: float = CAP_W) -> list[Check]:
    """Every constraint of the module docstring on one candidate's Figures (one per condition run), the
    chain's power at typ 5 pF, and the sizes {name: (W, ng)}."""
    out = []
    for f in figs:
        out.append(Check(f"{f.condition.label}: switches and settles", float(len(f.misses)), "no miss",
                         run_violation(f)))
    figs_ok = [f for f in figs if f.ok]       # a run that missed gives no figure to the terms below
    t1, t5 = _find(figs_ok, "typ", 1e-12), _find(figs_ok, "typ", 5e-12)
    for name, r, limit in (("power / chain's power, typ 5 pF",
                            gate.power_ratio(t5.power, chain_power) if t5 else None, POWER_RATIO),
                           ("swing 1 pF vs 5 pF, typ: difference / the lesser",
                            gate.swing_apart(t1.swing, t5.swing) if t1 and t5 else None, SWING_MATCH)):
        out.append(Check(name, r, f"<= {limit:g}", 1.0 if r is None else max(0.0, r / limit - 1)))
    for f in figs:
        floor = swing_floor(f.condition)
        if floor is not None:
            s = f.swing if f.ok else None
            out.append(Check(f"swing, {f.condition.label} (V)", s, f">= {floor:g}",
                             1.0 if s is None else max(0.0, (floor - s) / floor)))
    total = round(sum(w for w, _ in sizes.values()), 6)
    out.append(Check("total gate width (um)", total, f"<= {cap:g}", max(0.0, total / cap - 1)))
    small = sum((W_MIN - w / ng) / W_MIN for w, ng in sizes.values() if w / ng < W_MIN - 1e-9)
    out.append(Check(f"fingers below {W_MIN:g} um", float(sum(1 for w, ng in sizes.values() if w / ng < W_MIN - 1e-9)),
                     "none", small))
    off = sum(1 for w, ng in sizes.values() if abs(w / ng / GRID - round(w / ng / GRID)) > 1e-6)
    out.append(Check(f"fingers off the {GRID * 1e3:g} nm grid", float(off), "none", float(off)))
    badng = sum(1 for w, ng in sizes.values() if ng != db.fingers(w, fmax))
    out.append(Check("devices with ng other than ceil(W / finger_max)", float(badng), "none", float(badng)))
    return out


def violation(checks: list[Check]) -> float:
    return sum(c.violation for c in checks)


# ---- the search ----

@dataclasses.dataclass
class Eval:
    sizes: dict[str, tuple[float, int]]
    total: float
    figs: list = dataclasses.field(default_factory=list)
    chain_power: float | None = None
    checks: list[Check] = dataclasses.field(default_factory=list)
    error: str | None = None

    @property
    def violation(self) -> float:
        return math.inf if self.error else violation(self.checks)

    @property
    def delay(self) -> float:
        t5 = _find(self.figs, "typ", 5e-12)
        d = t5.delay_worst if t5 is not None else None
        return math.inf if self.error or d is None else d

    @property
    def key(self) -> tuple[float, float]:
        return (round(self.violation, 9), self.delay)


def better(a: Eval, b: Eval) -> bool:
    """a ranks better than b: less violation, or the same and a shorter worst delay."""
    if a.key[0] < b.key[0] - TIE:
        return True
    return abs(a.key[0] - b.key[0]) <= TIE and a.key[1] < b.key[1] - DELAY_TIE


class Bench:
    """The runs of one sizing: conditions, chain split, step, run folders (slot k of a batch), caches."""

    def __init__(self, conditions, vdd, workers: int, run_dir: Path, fmax: float, base_text: str):
        self.conditions, self.vdd, self.workers, self.fmax = conditions, vdd, workers, fmax
        self.run_dir, self.base_text = run_dir, base_text
        self.typ5 = db.Condition("typ", 5e-12, vdd)
        self.cache: dict[tuple, Eval] = {}
        self.chain_cache: dict[tuple, db.Figures] = {}
        self.split = None
        self.evals = 0          # candidates simulated
        self.runs = 0           # bench runs

    def sizes(self, x: dict[str, float]) -> dict[str, tuple[float, int]]:
        return {d: snap(x[g], self.fmax) for g, ds in GROUPS.items() for d in ds}

    def evaluate(self, points: list[dict], step: float = SEARCH_STEP, split=None) -> list[Eval]:
        """Evaluations of the points (continuous group widths), from the cache or from one batch of runs."""
        split = split if split is not None else self.split
        evs, todo, jobs, chain_jobs = [], {}, [], {}
        for x in points:
            s = self.sizes(x)
            k = (tuple(sorted(s.items())), split, step)
            if k not in self.cache and k not in todo:
                todo[k] = Eval(s, round(sum(w for w, _ in s.values()), 6))
            evs.append(k)
        slot = 0
        for k, e in todo.items():
            net = self.run_dir / "net" / f"cand{slot}.spice"
            net.parent.mkdir(parents=True, exist_ok=True)
            net.write_text(db.with_sizes(self.base_text, e.sizes))
            for c in self.conditions:
                jobs.append((("cand", k), db.ls_drv(net), c, self.run_dir / f"slot{len(jobs)}"))
            ck = (e.total, split, step)
            if ck not in self.chain_cache and ck not in chain_jobs:
                chain_jobs[ck] = len(jobs)
                chain = db.chain(e.total, split, self.fmax)
                jobs.append((("chain", ck), chain, self.typ5, self.run_dir / f"slot{len(jobs)}"))
            slot += 1
        if jobs:
            res = db.simulate_many([j[1:] for j in jobs], workers=self.workers, step=step)
            self.runs += len(jobs)
            for (tag, key), r in zip([j[0] for j in jobs], res):
                if tag == "chain":
                    self.chain_cache[key] = r
                elif isinstance(r, Exception):
                    todo[key].error = todo[key].error or f"{r}"
                else:
                    todo[key].figs.append(r)
        for k, e in todo.items():
            ch = self.chain_cache.get((e.total, split, step))
            if isinstance(ch, Exception):
                e.error = e.error or f"chain: {ch}"
            elif ch is not None:
                e.chain_power = ch.power
            if not e.error:
                e.checks = check_all(e.figs, e.chain_power, e.sizes, self.fmax)
            self.cache[k] = e
            self.evals += 1
        return [self.cache[k] for k in evs]

    def choose_split(self, total: float, step: float) -> tuple[int, dict]:
        """The split of least worst-edge delay at typ 5 pF for a chain of this total width."""
        jobs = [(db.chain(total, s, self.fmax), self.typ5, self.run_dir / f"split{s}") for s in SPLITS]
        res = db.simulate_many(jobs, workers=self.workers, step=step)
        self.runs += len(jobs)
        table = {}
        for s, r in zip(SPLITS, res):
            if isinstance(r, Exception):
                raise SystemExit(f"the chain (split {s}) could not run: {r}")
            self.chain_cache[(total, s, step)] = r
            table[s] = r
        ok = {s: r.delay_worst for s, r in table.items() if r.ok and r.delay_worst is not None}
        if not ok:
            raise SystemExit("no chain split switched and settled")
        return min(ok, key=lambda s: (ok[s], s)), table


def move(x: dict[str, float], changes: dict[str, float], cap: float = CAP_W) -> dict[str, float]:
    """x with each group's width times its factor; when the total goes over cap, every width is scaled
    down to it."""
    y = dict(x)
    for g, f in changes.items():
        y[g] = max(y[g] * f, W_MIN)
    total = sum(y[g] * len(ds) for g, ds in GROUPS.items())
    if total > cap:
        y = {g: max(w * cap / total, W_MIN) for g, w in y.items()}
    return y


def describe(e: Eval) -> str:
    if e.error:
        return f"could not run ({e.error[:80]})"
    return f"violation {e.violation:.4f}, worst delay {e.delay * 1e12:.2f} ps, total {e.total:.3f} um"


def search(bench: Bench, x0: dict[str, float], log) -> tuple[dict, Eval, dict]:
    x, cur = x0, bench.evaluate([x0])[0]
    if cur.error:
        raise SystemExit(f"the start point could not run: {cur.error}")
    s, rounds, accepted, history, stop, path = S_START, 0, 0, [], "", [x0]
    log(f"  start: {describe(cur)}")
    while True:
        if s < S_FLOOR:
            stop = f"step {s:.4f} below the floor {S_FLOOR}"
            break
        if rounds >= MAX_ROUNDS:
            stop = f"{MAX_ROUNDS} rounds"
            break
        if bench.evals >= MAX_EVALS:
            stop = f"{MAX_EVALS} candidates"
            break
        rounds += 1
        moves = [(g, f) for g in GROUPS for f in (1 + s, 1 / (1 + s))]
        pts = [move(x, {g: f}) for g, f in moves]
        evs = bench.evaluate(pts)
        best_i = None
        per_group: dict[str, tuple[float, Eval]] = {}
        for i, ((g, f), e) in enumerate(zip(moves, evs)):
            if better(e, cur):
                if best_i is None or better(e, evs[best_i]):
                    best_i = i
                if g not in per_group or better(e, per_group[g][1]):
                    per_group[g] = (f, e)
        if best_i is None:
            history.append(f"round {rounds}: step {s:.4f}, no better point; step halved")
            log(f"  round {rounds}: step {s:.4f}: no better point of {len(moves)}; step halved")
            s /= 2
            continue
        nx, ne, what = pts[best_i], evs[best_i], f"{moves[best_i][0]} x{moves[best_i][1]:.4f}"
        if len(per_group) > 1:
            cx = move(x, {g: f for g, (f, _) in per_group.items()})
            ce = bench.evaluate([cx])[0]
            if better(ce, ne):
                nx, ne, what = cx, ce, "combined " + ", ".join(f"{g} x{f:.4f}" for g, (f, _) in per_group.items())
        x, cur = nx, ne
        path.append(x)
        accepted += 1
        history.append(f"round {rounds}: step {s:.4f}, took {what}: {describe(cur)}")
        log(f"  round {rounds}: step {s:.4f}: took {what}: {describe(cur)} "
            f"[{bench.evals} candidates, {bench.runs} runs]")
    return x, cur, {"rounds": rounds, "accepted": accepted, "stop": stop, "history": history, "path": path}


# ---- records ----

def fig_record(f) -> dict:
    """A run's figures; a run that missed is recorded by its misses only (a miss is never a number)."""
    if f.misses:
        return {"misses": list(f.misses)}
    r = {"swing_v": f.swing, "v_high_v": f.v_high, "v_low_v": f.v_low,
         "delay_rise_ps": None if f.delay_rise is None else f.delay_rise * 1e12,
         "delay_fall_ps": None if f.delay_fall is None else f.delay_fall * 1e12,
         "delay_worst_ps": None if f.delay_worst is None else f.delay_worst * 1e12,
         "power_mw": None if f.power is None else f.power * 1e3, "misses": list(f.misses)}
    return {k: (round(v, 6) if isinstance(v, float) else v) for k, v in r.items() if v is not None}


def eval_record(e: Eval) -> dict:
    out = {"total_w_um": e.total, "figures": {f.condition.label: fig_record(f) for f in e.figs},
           "chain_power_mw": None if e.chain_power is None else round(e.chain_power * 1e3, 6),
           "checks": [{k: v for k, v in (("name", c.name), ("value", None if c.value is None else round(c.value, 6)),
                                         ("limit", c.limit), ("violation", round(c.violation, 6)), ("met", c.met))
                       if v is not None} for c in e.checks],
           "violation": round(e.violation, 6) if not e.error else -1.0}
    if e.error:
        out["error"] = e.error
    t5 = _find(e.figs, "typ", 5e-12)
    if t5 is not None and t5.ok:
        out["delay_target"] = {"value_ps": round(t5.delay_worst * 1e12, 3), "limit_ps": DELAY_TARGET * 1e12,
                               "met": t5.delay_worst <= DELAY_TARGET}
    return {k: v for k, v in out.items() if v is not None}


def _toml_value(v) -> str:
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, float)):
        return repr(v)
    if isinstance(v, str):
        return '"' + v.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(v, list):
        if v and (all(isinstance(i, dict) for i in v) or len(v) > 4):
            return "[\n" + ",\n".join("  " + _toml_value(i) for i in v) + ",\n]"
        return "[" + ", ".join(_toml_value(i) for i in v) + "]"
    if isinstance(v, dict):
        return "{ " + ", ".join(f"{_key(k)} = {_toml_value(i)}" for k, i in v.items()) + " }"
    raise TypeError(type(v))


def _key(k: str) -> str:
    return k if re.fullmatch(r"[A-Za-z0-9_-]+", k) else _toml_value(k)


def toml_text(d: dict, path: tuple = (), inline=("sizes", "table_i")) -> str:
    """TOML of nested dicts: scalars and lists first, then subtables; dicts named in `inline` hold inline
    tables."""
    head, subs = [], []
    for k, v in d.items():
        if isinstance(v, dict) and (not path or path[-1] not in inline):
            subs.append((k, v))
        else:
            head.append(f"{_key(k)} = {_toml_value(v)}")
    out = ""
    if path and (head or not subs):
        out += "\n[" + ".".join(_key(p) for p in path) + "]\n"
    out += "".join(h + "\n" for h in head)
    for k, v in subs:
        out += toml_text(v, path + (k,), inline)
    return out


# ---- the report ----

def _f(v, nd=1):
    return "-" if v is None else f"{v:.{nd}f}"


def fig_rows(figs: dict) -> list[str]:
    rows = ["| condition | swing (V) | low (V) | high (V) | rise (ps) | fall (ps) | worst (ps) | power (mW) | misses |",
            "|---|---|---|---|---|---|---|---|---|"]
    for label, f in figs.items():
        if f.get("misses"):       # a miss is written as a miss, without figures (SPEC 2.5)
            rows.append(f"| {label} | miss | | | | | | | {'; '.join(f['misses'])} |")
            continue
        rows.append(f"| {label} | {_f(f.get('swing_v'), 3)} | {_f(f.get('v_low_v'), 3)} | {_f(f.get('v_high_v'), 3)} | "
                    f"{_f(f.get('delay_rise_ps'))} | {_f(f.get('delay_fall_ps'))} | {_f(f.get('delay_worst_ps'))} | "
                    f"{_f(f.get('power_mw'), 3)} | {'; '.join(f.get('misses', [])) or 'none'} |")
    return rows


def check_rows(rec: dict) -> list[str]:
    rows = ["| constraint | value | limit | met |", "|---|---|---|---|"]
    for c in rec["checks"]:
        v = c.get("value")
        rows.append(f"| {c['name']} | {'could not be read' if v is None else f'{v:.6g}'} | {c['limit']} | "
                    f"{'yes' if c['met'] else 'no (violation %.4g)' % c['violation']} |")
    dt = rec.get("delay_target")
    if dt:
        rows.append(f"| target (not a constraint): worst-edge delay, typ 5 pF (ps) | {dt['value_ps']:.1f} | "
                    f"<= {dt['limit_ps']:g} | {'yes' if dt['met'] else 'no'} |")
    return rows


def report(data: dict) -> str:
    runs = sorted(data, key=lambda k: -data[k]["vdd"])      # the 1.2 V run first
    L = ["# ls_drv sizing", "",
         "Written by cells/ls_drv/size.py from cells/ls_drv/sizing.toml; every figure is from the driver bench of "
         "SPEC 2.5 (shwing/drvbench.py) in the run named beside it. The widths start from Table I of \"Adaptive "
         "Low/High Voltage Swing CMOS Driver for On-Chip Interconnects\" and are re-sized for sg13_lv at L 0.13 um "
         "(SPEC 4.1).", "",
         "## Objective, constraints and search", "",
         "The script's docstring gives every rule; in short:", "",
         f"- Objective: the least worst-edge delay at typ, 5 pF (sized for 5 pF lines). SPEC 7.5's "
         f"{DELAY_TARGET * 1e12:g} ps is its target, reported met or not.",
         f"- Constraints, on every candidate: ls_drv switches and settles at every condition of the run; power at "
         f"typ 5 pF at most {POWER_RATIO:g} x that of the two-inverter chain of the same total gate width; swings at "
         f"typ 1 pF and 5 pF within {SWING_MATCH:.0%} of each other; swing at least {SLOW_SWING:g} V at slow, 1 pF "
         f"and 5 pF (in a run at another supply: the typ swing at both loads, to that floor scaled by the supply); "
         f"total gate width at most Table I's ({CAP_W:g} um); every finger at least {W_MIN:g} um, on the "
         f"{GRID * 1e3:g} nm grid, ng = ceil(W / finger_max). SPEC 7.5's gate width per um2 needs a layout and is "
         "not a constraint.",
         f"- Search: deterministic coordinate search over {len(GROUPS)} device groups (the NAND/NOR stacks' pairs "
         f"tied), widths times and divided by (1 + s) from s = {S_START:g}, s halved when no move helps, stopping "
         f"below {S_FLOOR:g} or after {MAX_ROUNDS} rounds or {MAX_EVALS} candidates; candidates ranked by "
         f"(constraint violation, delay); runs at a {SEARCH_STEP * 1e12:g} ps step, the chosen point measured again "
         f"at the bench's {db.STEP * 1e12:g} ps.", ""]
    L += ["## Sizes (um; ng fingers)", ""]
    hdr = "| device | type | Table I |" + "".join(f" {data[k]['vdd']:g} V choice | ng |" for k in runs)
    L += [hdr, "|---|---|---|" + "---|---|" * len(runs)]
    for d, (t, w) in TABLE_I.items():
        L.append(f"| {d} | {t} | {w:g} |" + "".join(
            f" {db.fmt_w(data[k]['sizes'][d]['w'])} | {data[k]['sizes'][d]['ng']} |" for k in runs))
    L.append(f"| total | | {CAP_W:g} |" + "".join(f" {data[k]['chosen']['total_w_um']:.3f} | |" for k in runs))
    for k in runs:
        r = data[k]
        ch = r["chosen"]
        L += ["", f"## Run at {r['vdd']:g} V", "",
              f"Command `{r['command']}`, {r['date']}, {r['workers']} ngspice runs at a time on a machine of "
              f"{r['cores']} cores, {r['wall_s']:.0f} s. Conditions: {', '.join(r['conditions'])}. "
              f"Start point: {r['start_from']}.",
              "",
              f"Search: {r['passes']} pass(es), {r['rounds']} rounds, {r['evaluations']} candidates simulated "
              f"({r['runs']} bench runs in all, chain runs included), {r['accepted']} moves taken; stopped on: "
              f"{r['stop']}. Chain split used in the search: {r['split_search']}; chosen at the final total width "
              f"({ch['total_w_um']:.3f} um): {r['split']} (worst-edge delay at typ 5 pF by split, ps: "
              + ", ".join(f"{s} -> {v:.1f}" for s, v in r["split_delays_ps"].items()) + ").",
              "",
              f"Start point (Table I or the named choice, snapped to the grid; step {r['search_step_ps']:g} ps, "
              f"chain split {r['split_search']}): {r['start']['total_w_um']:.3f} um, "
              f"violation {r['start']['violation']:.4g}.",
              ""]
        L += fig_rows(r["start"]["figures"])
        L += ["", f"Chosen point, measured again at the bench's default step ({r['measure_step_ps']:g} ps); the chain "
              f"(split {r['split']}, {ch['total_w_um']:.3f} um) draws {ch['chain_power_mw']:.3f} mW at typ 5 pF "
              f"and its worst-edge delay there is {r['chain_delay_worst_ps']:.1f} ps:", ""]
        L += fig_rows(ch["figures"])
        if r.get("walk_back"):
            L += ["", "The search's last point missed a constraint at the default step, so the chosen point is an "
                  "earlier one (walk_back): " + "; ".join(r["walk_back"]) + "."]
        L += [""] + check_rows(ch)
        unmet = [c["name"] for c in ch["checks"] if not c["met"]]
        dt = ch.get("delay_target", {})
        L += ["", "Met: " + ("every constraint" if not unmet else "all but: " + "; ".join(unmet)) +
              (f". Delay target of {DELAY_TARGET * 1e12:g} ps: " + ("met" if dt.get("met") else "not met") if dt else "") + "."]
        if "sizes_1p20" in r:
            o = r["sizes_1p20"]
            t5 = next(k for k in ch["figures"] if k.endswith(" 5pF"))
            L += ["", f"SPEC 7.2, no re-sizing across supplies: the 1.2 V choice at {r['vdd']:g} V (same bench, "
                  f"default step, chain split {r['split']} at its own total width {o['total_w_um']:.3f} um, violation "
                  f"{o['violation']:.4g}):", ""]
            L += fig_rows(o["figures"])
            floor = SLOW_SWING * r['vdd'] / spice.CORNERS['typ'].vdd
            if "ratio_1p20_delay" in r:
                L += ["", f"The 1.2 V sizes against the {r['vdd']:g} V optimum at typ 5 pF: worst-edge delay x"
                      f"{r['ratio_1p20_delay']:.3f}, power x{r['ratio_1p20_power']:.3f}. Compared and printed, not "
                      f"passed or failed (SPEC 7.2). The delay is read at the middle of each point's own swing; at "
                      f"this supply the optimum's swing is held to at least {floor:g} V (swing_floor)."]
            else:
                missed = ", ".join(k for k, f in o["figures"].items() if f.get("misses"))
                L += ["", f"The 1.2 V sizes miss at {missed} (the rows above): a driver that does not switch or "
                      "settle is a miss, never a number (SPEC 2.5), so no ratio to the optimum is given; the "
                      "drvbench gate prints each condition's comparison. Compared and printed, not passed or "
                      "failed (SPEC 7.2)."]
    L += ["", "SPEC 7.5's gate width per um2 of layout needs a layout and is not checked here.", ""]
    return "\n".join(L)


# ---- main ----

def conditions_for(vdd: float):
    if abs(vdd - spice.CORNERS["typ"].vdd) < 1e-9:
        return list(db.CONDITIONS), None
    return [db.Condition("typ", cl, vdd) for cl in db.LOADS], vdd


def walk_back(bench: Bench, path: list[dict], log) -> tuple[dict, tuple[Eval, int, dict], list[str]]:
    """The search's last point measured at the default step; when it misses a constraint there, the latest
    earlier point of the path (the points the search took, its start first) that meets every constraint at
    the default step (the last point when none does). Returns the point, its final_measure and notes."""
    last = final_measure(bench, path[-1])
    if last[0].violation == 0:
        return path[-1], last, []
    notes = [f"the search's last point at the default step: {describe(last[0])}"]
    log(f"  {notes[0]}")
    for i, px in enumerate(reversed(path[:-1]), 1):
        m = final_measure(bench, px)
        notes.append(f"{i} point(s) back: {describe(m[0])}")
        log(f"  {notes[-1]}")
        if m[0].violation == 0:
            return px, m, notes
    return path[-1], last, notes


def final_measure(bench: Bench, x: dict) -> tuple[Eval, int, dict]:
    total = round(sum(w for w, _ in bench.sizes(x).values()), 6)
    split, table = bench.choose_split(total, db.STEP)
    e = bench.evaluate([x], step=db.STEP, split=split)[0]
    return e, split, table


def main(argv=None) -> int:
    cores = db.workers_default()
    ap = argparse.ArgumentParser(description="Size ls_drv on the driver bench (see the module docstring).")
    ap.add_argument("--vdd", type=float, default=1.2,
                    help="supply (V); 1.2 runs typ and slow (their own supplies), another runs typ at that supply")
    ap.add_argument("--workers", type=int, default=min(5, cores),
                    help=f"ngspice runs at a time, one thread each (default min(5, cores) = {min(5, cores)}; "
                         "other work shares this machine)")
    ap.add_argument("--apply", action="store_true", help="write the 1.2 V choice's w= and ng= into ls_drv.spice")
    ap.add_argument("--run-dir", type=Path, default=None, help="run folders (default build/sizing/<key>)")
    args = ap.parse_args(argv)
    t0 = time.time()
    key = gate.run_key(args.vdd)
    conds, vdd = conditions_for(args.vdd)
    if args.apply and vdd is not None:
        ap.error("--apply writes the 1.2 V choice only")
    fmax = db.finger_max()
    base = SPICE.read_text()
    run_dir = args.run_dir or BUILD_DIR / "sizing" / key
    bench = Bench(conds, vdd, args.workers, run_dir, fmax, base)
    data = tomllib.loads(TOML.read_text()) if TOML.is_file() else {}
    log = lambda s: print(s, flush=True)   # noqa: E731
    table_x = {g: TABLE_I[ds[0]][1] for g, ds in GROUPS.items()}
    x0, start_from = table_x, "Table I"
    total0 = round(sum(w for w, _ in bench.sizes(table_x).values()), 6)
    log(f"{key}: {len(conds)} conditions, {args.workers} workers")
    bench.split, _ = bench.choose_split(total0, SEARCH_STEP)
    split_search = bench.split
    log(f"  chain split for the search (at {total0:.3f} um): {bench.split}")
    k12 = gate.run_key(spice.CORNERS["typ"].vdd)           # the 1.2 V run's table
    if vdd is not None and k12 in data:
        x12 = {g: data[k12]["sizes"][ds[0]]["w"] for g, ds in GROUPS.items()}
        e_t, e_12 = bench.evaluate([table_x, x12])
        if better(e_12, e_t):
            x0, start_from = x12, "the recorded 1.2 V choice (it ranks better than Table I at this supply)"
        else:
            start_from = "Table I (it ranks better than the recorded 1.2 V choice at this supply)"
    start = bench.evaluate([x0])[0]
    passes, totals = 0, {"rounds": 0, "accepted": 0, "history": []}
    x = x0
    while True:
        passes += 1
        x, best, st = search(bench, x, log)
        for k in ("rounds", "accepted"):
            totals[k] += st[k]
        totals["history"] += [f"pass {passes}, {h}" for h in st["history"]]
        totals["stop"] = st["stop"]
        x, (chosen, split, table), back = walk_back(bench, st["path"], log)
        log(f"  pass {passes}: chosen at step {db.STEP * 1e12:g} ps, split {split}: {describe(chosen)}")
        if split == bench.split or passes >= MAX_PASSES:
            break
        bench.split = split
    rec = {
        "vdd": args.vdd, "conditions": [c.label for c in conds],
        "command": "PYTHONPATH=. python3 cells/ls_drv/size.py"
                   + "".join(" " + shlex.quote(a) for a in (argv or sys.argv[1:])),
        "date": datetime.date.today().isoformat(), "workers": args.workers, "cores": db.workers_default(),
        "wall_s": round(time.time() - t0, 1), "search_step_ps": SEARCH_STEP * 1e12, "measure_step_ps": db.STEP * 1e12,
        "start_from": start_from, "passes": passes, "rounds": totals["rounds"], "evaluations": bench.evals,
        "runs": bench.runs, "accepted": totals["accepted"], "stop": totals["stop"],
        "split_search": split_search, "split": split,
        "split_delays_ps": {str(s): round(f.delay_worst * 1e12, 3) for s, f in table.items()
                            if f.delay_worst is not None},
        "chain_delay_worst_ps": round(table[split].delay_worst * 1e12, 3),
        "sizes": {d: {"w": chosen.sizes[d][0], "ng": chosen.sizes[d][1]} for d in TABLE_I},
        "chosen": eval_record(chosen), "start": eval_record(start), "history": totals["history"],
        "walk_back": back,
    }
    if vdd is not None and k12 in data:
        s12 = {d: (v["w"], v["ng"]) for d, v in data[k12]["sizes"].items()}
        x12 = {g: s12[ds[0]][0] for g, ds in GROUPS.items()}
        e12 = bench.evaluate([x12], step=db.STEP, split=split)[0]
        rec["sizes_1p20"] = eval_record(e12)
        if not any(f.misses for f in e12.figs):     # a run that missed has no figure to compare (SPEC 2.5)
            rec["ratio_1p20_delay"] = round(e12.delay / chosen.delay, 4)
            p = lambda e: _find(e.figs, "typ", 5e-12).power   # noqa: E731
            rec["ratio_1p20_power"] = round(p(e12) / p(chosen), 4)
        rec["wall_s"] = round(time.time() - t0, 1)
    data[key] = rec
    head = ("# ls_drv sizing, written by cells/ls_drv/size.py (one table per supply run); not edited by hand.\n"
            "# Widths in um (all fingers), ng fingers; figures from shwing/drvbench.py at the step named.\n")
    TOML.write_text(head + toml_text(data))
    REPORT.write_text(report(data))
    if args.apply:
        SPICE.write_text(db.with_sizes(SPICE.read_text(), chosen.sizes))
        log(f"  wrote the chosen w= and ng= into {SPICE}")
    unmet = [c.name for c in chosen.checks if not c.met]
    log(f"{key}: {describe(chosen)}; unmet: {'; '.join(unmet) or 'none'}; {rec['wall_s']:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
