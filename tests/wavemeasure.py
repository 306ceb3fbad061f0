"""A measurement of one driver-bench run made apart from the bench (shwing/drvbench.py): it imports nothing
from shwing and reads only the waveform ngspice wrote (wave.txt, written by wrdata: pairs of columns
time, value for v(src), v(a), v(x), i(vdrv)). What it measures is taken from SPEC 2.5's words:

- the source's edges are found in v(src) itself: an edge starts at the last sample that still sits on the
  level the source leaves; the supply is the source's high level unless given;
- a whole period runs from the start of one rising source edge to the start of the next; the last whole
  period is the last such pair in the run;
- settled high and low of X: X just before the next source edge (at the start of that edge, found as
  above), X being low after the source's rising edge (A falls) and high after its falling edge (A rises);
- delay: from A crossing Vdd/2 to X crossing the middle of its settled swing, for X falling (fall) and X
  rising (rise), each the first crossing after the source edge that starts it, in the last whole period;
  worst is the greater;
- power: Vdd times the mean of -i(vdrv) over the last two whole periods (the supply's charge by the
  trapezoidal rule, over the run's own samples);
- load energy per transition: CL * Vdd * swing, the load CL given.
Crossings are linear between samples.
"""
from __future__ import annotations

import dataclasses
from pathlib import Path

import numpy as np


@dataclasses.dataclass
class Wave:
    t: np.ndarray
    src: np.ndarray
    a: np.ndarray
    x: np.ndarray
    i: np.ndarray


def read(path: Path) -> Wave:
    """wave.txt of a run (or the run folder holding it). Refuses a file whose time columns differ or that
    does not hold eight columns."""
    path = Path(path)
    if path.is_dir():
        path = path / "wave.txt"
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] != 8 or d.shape[0] < 10:
        raise ValueError(f"{path}: {d.shape[1]} columns and {d.shape[0]} rows, expected 8 columns")
    t = d[:, 0]
    for k in (2, 4, 6):
        if not np.array_equal(d[:, k], t):
            raise ValueError(f"{path}: time column {k + 1} differs from column 1")
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return Wave(t, d[:, 1], d[:, 3], d[:, 5], d[:, 7])


def value_at(t: np.ndarray, y: np.ndarray, when: float) -> float:
    """y at time `when`, linear between samples."""
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"time {when:g} outside the run")
    j = int(np.searchsorted(t, when))
    if t[j] == when:
        return float(y[j])
    t0, t1, y0, y1 = t[j - 1], t[j], y[j - 1], y[j]
    return float(y0 + (y1 - y0) * (when - t0) / (t1 - t0))


def crossing(t: np.ndarray, y: np.ndarray, level: float, rising: bool, after: float) -> float | None:
    """The first time after `after` at which y crosses `level` upwards (rising) or downwards; None if never."""
    s = (y - level) if rising else (level - y)
    start = int(np.searchsorted(t, after, side="right"))
    for j in range(max(start, 1), len(t)):
        if s[j - 1] < 0 <= s[j]:
            tc = t[j - 1] + (t[j] - t[j - 1]) * (-s[j - 1]) / (s[j] - s[j - 1])
            if tc > after:
                return float(tc)
    return None


def integral(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """The trapezoidal integral of y from t0 to t1, over the samples between and the two ends."""
    inside = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inside], [t1]))
    ys = np.concatenate(([value_at(t, y, t0)], y[inside], [value_at(t, y, t1)]))
    return float(np.sum((ys[1:] + ys[:-1]) * np.diff(ts)) / 2)


def source_edges(t: np.ndarray, src: np.ndarray) -> tuple[list[float], list[float]]:
    """Start times of the source's rising and falling edges: the last sample still on the low (high)
    level before v(src) leaves it."""
    lo, hi = float(src.min()), float(src.max())
    eps = 1e-6 * (hi - lo)
    at_lo, at_hi = np.abs(src - lo) <= eps, np.abs(src - hi) <= eps
    rises = [float(t[j]) for j in range(len(t) - 1) if at_lo[j] and not at_lo[j + 1]]
    falls = [float(t[j]) for j in range(len(t) - 1) if at_hi[j] and not at_hi[j + 1]]
    return rises, falls


@dataclasses.dataclass
class Measured:
    vdd: float
    v_high: float
    v_low: float
    delay_rise: float | None
    delay_fall: float | None
    power: float
    load_energy: float

    @property
    def swing(self) -> float:
        return self.v_high - self.v_low

    @property
    def delay_worst(self) -> float | None:
        if self.delay_rise is None or self.delay_fall is None:
            return None
        return max(self.delay_rise, self.delay_fall)


def measure(path: Path, load: float, vdd: float | None = None) -> Measured:
    """The figures of SPEC 2.5 from one run's wave.txt (or its folder); load in F, vdd in V (default: the
    source's high level)."""
    w = read(path)
    rises, falls = source_edges(w.t, w.src)
    if len(rises) < 3:
        raise ValueError(f"{path}: {len(rises)} rising source edges, at least 3 needed for two whole periods")
    vdd = float(w.src.max()) if vdd is None else vdd
    p_start, p_end = rises[-2], rises[-1]                 # the last whole period
    mid_falls = [f for f in falls if p_start < f < p_end]
    if len(mid_falls) != 1:
        raise ValueError(f"{path}: {len(mid_falls)} falling source edges in the last whole period")
    f_src = mid_falls[0]
    v_low = value_at(w.t, w.x, f_src)                    # X low after A fell, read before the source falls
    v_high = value_at(w.t, w.x, p_end)                   # X high after A rose, read before the source rises
    mid = (v_high + v_low) / 2
    delays = {}
    for edge, start in (("fall", p_start), ("rise", f_src)):
        rising_x = edge == "rise"
        ta = crossing(w.t, w.a, vdd / 2, rising_x, start)
        tx = crossing(w.t, w.x, mid, rising_x, start)
        delays[edge] = None if ta is None or tx is None else tx - ta
    q0 = rises[-3]
    power = vdd * -integral(w.t, w.i, q0, p_end) / (p_end - q0)
    return Measured(vdd, v_high, v_low, delays["rise"], delays["fall"], power, load * vdd * (v_high - v_low))
