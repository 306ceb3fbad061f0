"""The independent bench (SPEC 2.2): re-simulate a one-input, one-output cell and compare every Liberty
entry type of it with the Liberty file under test.

Shared with the characterizer (shwing/char.py): only the kit's model files (cornerMOSlv.lib and the
kit's .spiceinit with the OSDI models it loads) and the netlist under test. Not shared: this module
imports nothing from shwing (not shwing.char, shwing.spice, shwing.views, shwing.pdk or shwing.tools)
and has its own
- corner table (CORNERS, the values of SPEC 2), checked in tests against SPEC 2 and shwing.spice;
- ngspice runner: one folder per deck, the kit's .spiceinit copied there plus `set num_threads=1`,
  PDK=ihp-sg13g2 and PDK_ROOT in the environment, `ngspice -b`; an error line, a non-zero exit, a
  missing output file or a time-out raises BenchError; at most MAX_RUNS runs at a time;
- stimulus: an ideal linear ramp drives a driver stage of kit devices (DRIVERS, sizes written here)
  whose output, through a 0 V source that measures the input current, is the cell's input, so the
  cell sees a real gate's curved edge, bent by the charge its own input draws; two driver settings
  times two loads (LOADS), each an instance with its own supply, in one deck per corner; two more
  instances with the input held low and high give the leakage from an operating point (`op`);
- measurement: ngspice only writes waveforms (wrdata); crossings, slews, charges and energies are
  computed here with numpy (linear interpolation between the simulator's points, trapezoidal
  integrals). No .measure. Thresholds, slew derate and units come from the Liberty file under test;
- Liberty reader (read_liberty: small and strict, what it cannot read raises) and bilinear
  interpolation (interpolate: a point outside a table's index raises).
The cell's pins and supplies come from the Liberty file under test (pin directions, pg_pin types)
and the netlist's .subckt port list, not from cell.toml.

Entry types compared (compare), each against the table interpolated at the slew measured at the
cell's input and the bench's load, each as the Liberty file's convention (SPEC 2.9) defines it:
- cell_rise/cell_fall (input threshold to output threshold), rise_/fall_transition (output's slew
  thresholds time / derate): within max(5 % of the table value, 2 ps) (SPEC 2.2);
- internal energy. Each edge's energy is the energy from the cell's own supply over the edge's window,
  less C_load * Vdd * swing on a rising output, less the static power (that before the window up to the
  output's half-supply crossing, that at the window's end after it). The cycle's energy, the sum of a
  point's two edges, is checked against rise_power + fall_power (each table read at the input slew of
  its own edge: rise_power at that of the input edge that makes the output rise, fall_power at the
  other's), entry `rise_power+fall_power`; and each of rise_power and fall_power against half the cycle, the
  convention's split. Each within 10 % of the point's |rise_power + fall_power| from the table;
- rise_capacitance/fall_capacitance: the charge into the input (through the 0 V source) between the
  input node's own slew_lower and slew_upper crossings, divided by the voltage between the two
  thresholds; capacitance: the mean of the rising and the falling input's figure. Within 5 % of the
  entry. rise_/fall_capacitance_range: least <= greatest, and the same figure within [least, greatest]
  widened by 5 % of each end (RangeCheck). These are compared at the bench's large load only
  (CAP_LOADS, 150 fF): the convention reads pin capacitance at the cell's greatest table load, where the
  output hardly moves while the input crosses its window (into 150 fF 1.3 % of Vdd or less). Into
  1 fF the output switches inside that window (by 10 to 15 % of Vdd at the strong driver and 92 to 94 %
  at the weak one at typ; 5 to 12 % and 58 to 65 % at slow), so the window takes in the Miller charge of
  the output's swing through the gate-drain capacitance, which the entries leave out; those figures are
  written out as not compared (by `reported`, and in the Liberty gate's report). Figures of
  `python -m shwing liberty`, 2026-12-17;
- leakage_power per `when` state and cell_leakage_power (mean of the states): the static power every
  source delivers to the cell at the bench's operating point (`op`): the supply's, and that of the
  source holding the input at 0 or Vdd (its gate leakage); within 5 %;
- timing_sense: the direction of the output's change when the input rises.

History of these definitions. As first written, the bench compared each edge's own internal energy with
rise_power/fall_power, the input's settled-to-settled charge over Vdd with every pin capacitance point,
and the supply's leakage alone. On 2026-12-17 the Liberty file's conventions changed (issue 8, SPEC
2.9: half a cycle's energy each, the charge window between the slew thresholds at the greatest load,
every source's static power), a comparison (`python -m shwing build --cells ls_inv --no-block
--update-views` and `python -m pytest tests/test_bench.py`, 2026-12-17) had shown 51 misses, and the
definitions above were changed the same day so that the bench checks what the file's entries mean.
Tolerances, stimulus (drivers, loads, windows) and the timing measurements were not changed. The
comparison after the change is reported whatever it gives (UNMET.md, SPEC 2.2). The definitions were
changed to what the file's stated conventions mean, not to move a figure: the tolerances are as first
written, the 1 fF pin-capacitance figures are still printed (not compared, for the reason above), and the
driver settings were changed twice before they were kept, for the stimulus reasons written at DRIVERS
(an edge inside the tables' slew index, an edge of the Liberty convention's shape), not to move a figure
towards the tables. Disagreements are reported as failing checks; those there are today are listed
misses (UNMET.md, SPEC 2.2), not tuned away.

API: simulate(netlist, cell, corner, workdir[, liberty]) -> Measurements; compare(measurements,
liberty_path) -> [Check | RangeCheck]; reported(measurements, liberty_path) -> [line]: every point's
pin capacitance figure, the compared and the not compared; linear_ramp_delays(...): half-supply delays
of the cell driven by an ideal linear ramp, which tests/test_sim.py compares with the delays the sim
gate reports (the gate itself does not call it).
"""
from __future__ import annotations

import dataclasses
import hashlib
import math
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
MAX_RUNS = 2                 # ngspice runs at a time from this module
RUN_TIMEOUT = 600            # s for one deck

REL_TOL_TIME = 0.05          # SPEC 2.2: 5 % or 2 ps, whichever is larger, on an arc's delay and transition
ABS_TOL_TIME = 2e-12         # s, SPEC 2.2
# SPEC 2.2 names no tolerance for energy, capacitance or leakage; these three are the bench's own, fixed
# before any comparison was run: 10 % of the point's per-cycle internal energy (a single edge's figure can
# be near zero or below it), and for capacitance and leakage the same 5 % that SPEC 2.2 sets on delays.
REL_TOL_POWER = 0.10
REL_TOL_CAP = 0.05
REL_TOL_LEAK = 0.05

T_EDGE1 = 0.2e-9             # s, first ramp starts (driver input rises: the cell's input falls)
WINDOW = 6e-9                # s, each edge's window
T_EDGE2 = T_EDGE1 + WINDOW   # s, second ramp starts
T_END = T_EDGE1 + 2 * WINDOW  # s, the transient ends
WINDOWS = ((T_EDGE1, T_EDGE2), (T_EDGE2, T_END))   # the two edges' windows (start, end) in s
MAX_STEP = 0.5e-12           # s, ngspice's largest time step
STATIC_SPAN = 0.1e-9         # s, static supply power is averaged over this span at a window's end
SETTLED = 1e-3               # the output must be within this fraction of Vdd of a rail at each window's end
LOADS = (1e-15, 150e-15)     # F: a small load (delay below 40 ps at typ) and a large one
CAP_LOADS = LOADS[-1:]       # F: the loads at which pin capacitance is compared (the module docstring says why)


@dataclasses.dataclass(frozen=True)
class CornerPVT:
    name: str
    mos: str                 # section of the kit's cornerMOSlv.lib
    vdd: float               # V
    temp: float              # degrees C


CORNERS = {
    "typ": CornerPVT("typ", "mos_tt", 1.20, 25.0),
    "slow": CornerPVT("slow", "mos_ss", 1.08, 125.0),
}


@dataclasses.dataclass(frozen=True)
class Driver:
    name: str
    wn: float                # um
    wp: float                # um
    l: float                 # um
    ramp: float              # s, rail-to-rail time of the ideal ramp at the driver's input


DRIVERS = (
    # a 2:1 inverter at the short channel: edges of about 25 ps at typ into ls_inv, inside the low end of
    # the tables' slew index (the kit inv_1's sizes gave 14.6 ps, below it, so were not used; the runs
    # that chose these sizes were made outside the tests while this module was written, and their
    # commands and dates were not recorded; `python -m pytest tests/test_bench.py` prints the edges of
    # each run)
    Driver("strong", 0.42, 0.84, 0.13, 20e-12),
    # a 2:1 inverter at the kit's least width (wmin 0.15 um) on a slow ramp: edges of 100 to 170 ps.
    # (A first choice, long-channel devices of L 1 um, pushed the cell's input 0.3 V past the rail
    # through their gate capacitance before switching: not a Liberty-convention edge, so it was dropped;
    # that run's command and date were not recorded.)
    Driver("weak", 0.15, 0.30, 0.13, 600e-12),
)


class BenchError(RuntimeError):
    pass


class LibertyReadError(BenchError):
    pass


# ----------------------------------------------------------------------------------------------------
# Liberty reader

@dataclasses.dataclass
class LibGroup:
    kind: str
    args: list
    attrs: list = dataclasses.field(default_factory=list)      # (name, str | list[str], line)
    groups: list = dataclasses.field(default_factory=list)
    line: int = 0

    def label(self) -> str:
        return f"{self.kind}({','.join(self.args)}) at line {self.line}"

    def get(self, name: str):
        """The one value of attribute name, or None when absent; repeated raises."""
        vals = [v for k, v, _ in self.attrs if k == name]
        if len(vals) > 1:
            raise LibertyReadError(f"{self.label()}: attribute {name} given {len(vals)} times")
        return vals[0] if vals else None

    def need(self, name: str):
        v = self.get(name)
        if v is None:
            raise LibertyReadError(f"{self.label()}: no attribute {name}")
        return v

    def number(self, name: str) -> float:
        v = self.need(name)
        try:
            x = float(v)
        except (TypeError, ValueError):
            raise LibertyReadError(f"{self.label()}: {name} is not a number: {v!r}") from None
        if not math.isfinite(x):
            raise LibertyReadError(f"{self.label()}: {name} is not finite: {v!r}")
        return x

    def subs(self, kind: str, name: str | None = None) -> list:
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]

    def one(self, kind: str, name: str | None = None) -> "LibGroup":
        found = self.subs(kind, name)
        if len(found) != 1:
            raise LibertyReadError(f"{self.label()}: {len(found)} {kind}({name or ''}) groups, want exactly one")
        return found[0]


_SCAN = re.compile(r"""
    (?P<skip>[ \t\r\f]+|\\[ \t]*\r?\n|/\*.*?\*/) |
    (?P<nl>\n) |
    (?P<str>"(?:[^"\\\n]|\\\r?\n)*") |
    (?P<sym>[(){}:;,]) |
    (?P<word>[A-Za-z0-9_.+\-!&|*'\[\]]+)
""", re.X | re.S)


def _scan(text: str) -> list:
    out, pos, line = [], 0, 1
    while pos < len(text):
        m = _SCAN.match(text, pos)
        if m is None:
            if text.startswith("/*", pos):
                raise LibertyReadError(f"line {line}: comment not closed")
            if text.startswith('"', pos):
                raise LibertyReadError(f"line {line}: string not closed: {text[pos:pos + 24]!r}")
            raise LibertyReadError(f"line {line}: cannot read {text[pos:pos + 24]!r}")
        kind, s = m.lastgroup, m.group()
        if kind == "nl":
            line += 1
        elif kind == "skip":
            line += s.count("\n")
        elif kind == "str":
            out.append((kind, re.sub(r"\\\r?\n", "", s[1:-1]), line))
            line += s.count("\n")
        else:
            out.append((kind, s, line))
        pos = m.end()
    return out


def parse_liberty(text: str) -> LibGroup:
    """Read a Liberty text into groups; anything not read as Liberty raises LibertyReadError."""
    toks = _scan(text)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else ("eof", "", toks[-1][2] if toks else 0)

    def take(kind=None, value=None):
        nonlocal pos
        t = peek()
        if t[0] == "eof":
            raise LibertyReadError(f"line {t[2]}: file ends early (want {value or kind})")
        if (kind and t[0] != kind) or (value and t[1] != value):
            raise LibertyReadError(f"line {t[2]}: {t[1]!r} where {value or kind} was expected")
        pos += 1
        return t

    def value():
        t = peek()
        if t[0] in ("word", "str"):
            return take()[1]
        raise LibertyReadError(f"line {t[2]}: {t[1]!r} where a value was expected")

    def args():
        take("sym", "(")
        out = []
        if peek()[:2] == ("sym", ")"):
            take()
            return out
        while True:
            out.append(value())
            t = take("sym")
            if t[1] == ")":
                return out
            if t[1] != ",":
                raise LibertyReadError(f"line {t[2]}: {t[1]!r} in an argument list")

    def body(g: LibGroup):
        while True:
            t = peek()
            if t[:2] == ("sym", "}"):
                take()
                return
            name = take("word")
            nxt = peek()
            if nxt[:2] == ("sym", ":"):
                take()
                g.attrs.append((name[1], value(), name[2]))
                take("sym", ";")
            elif nxt[:2] == ("sym", "("):
                a = args()
                after = peek()
                if after[:2] == ("sym", "{"):
                    take()
                    sub = LibGroup(name[1], a, line=name[2])
                    body(sub)
                    g.groups.append(sub)
                else:
                    take("sym", ";")
                    g.attrs.append((name[1], a, name[2]))
            else:
                raise LibertyReadError(f"line {nxt[2]}: {nxt[1]!r} after {name[1]!r}")

    head = take("word")
    top = LibGroup(head[1], args(), line=head[2])
    take("sym", "{")
    body(top)
    if pos != len(toks):
        raise LibertyReadError(f"line {toks[pos][2]}: text after the library's closing brace")
    if top.kind != "library":
        raise LibertyReadError(f"the file's group is {top.kind}, not library")
    return top


def read_liberty(path) -> LibGroup:
    path = Path(path)
    if not path.is_file():
        raise LibertyReadError(f"Liberty file not found: {path}")
    return parse_liberty(path.read_text())


def _numbers(text, where: str) -> list:
    parts = [p.strip() for p in str(text).split(",")]
    out = []
    for p in parts:
        try:
            x = float(p)
        except ValueError:
            raise LibertyReadError(f"{where}: {p!r} is not a number") from None
        if not math.isfinite(x):
            raise LibertyReadError(f"{where}: {p!r} is not finite")
        out.append(x)
    return out


@dataclasses.dataclass
class Table:
    name: str
    index_1: np.ndarray      # input transition, library units
    index_2: np.ndarray      # output load, library units
    values: np.ndarray       # len(index_1) x len(index_2)


def read_table(g: LibGroup, lib: LibGroup) -> Table:
    """A 2-D table; index from the group or else from its template. Shapes must agree."""
    where = g.label()
    if len(g.args) != 1:
        raise LibertyReadError(f"{where}: a table names one template")
    tmpl = None
    for kind in ("lu_table_template", "power_lut_template"):
        tmpl = tmpl or next(iter(lib.subs(kind, g.args[0])), None)
    idx = []
    for k in ("index_1", "index_2"):
        v = g.get(k)
        if v is None and tmpl is not None:
            v = tmpl.get(k)
        if v is None:
            raise LibertyReadError(f"{where}: no {k}")
        if not isinstance(v, list) or len(v) != 1:
            raise LibertyReadError(f"{where}: {k} is not one quoted list")
        a = np.array(_numbers(v[0], f"{where} {k}"))
        if a.size > 1 and np.any(np.diff(a) <= 0):
            raise LibertyReadError(f"{where}: {k} does not increase")
        idx.append(a)
    rows = g.need("values")
    if not isinstance(rows, list):
        raise LibertyReadError(f"{where}: values is not a list of rows")
    vals = [_numbers(r, f"{where} values row {i}") for i, r in enumerate(rows)]
    if len(vals) != idx[0].size or any(len(r) != idx[1].size for r in vals):
        raise LibertyReadError(f"{where}: values are {len(vals)} rows of {[len(r) for r in vals]}, index is "
                               f"{idx[0].size} x {idx[1].size}")
    return Table(g.kind, idx[0], idx[1], np.array(vals))


def _bracket(x: float, axis: np.ndarray, what: str) -> tuple:
    if axis.size == 1:
        if not math.isclose(x, axis[0], rel_tol=1e-9):
            raise BenchError(f"{what} {x:.6g} is not the table's one index value {axis[0]:.6g}")
        return 0, 0, 0.0
    if x < axis[0] or x > axis[-1]:
        raise BenchError(f"{what} {x:.6g} lies outside the table's index {axis[0]:.6g}..{axis[-1]:.6g}")
    j = int(min(np.searchsorted(axis, x, side="right") - 1, axis.size - 2))
    return j, j + 1, (x - axis[j]) / (axis[j + 1] - axis[j])


def interpolate(tab: Table, slew: float, load: float) -> float:
    """Bilinear interpolation in library units; a point outside the index raises."""
    i0, i1, u = _bracket(slew, tab.index_1, f"{tab.name}: input transition")
    j0, j1, w = _bracket(load, tab.index_2, f"{tab.name}: load")
    v = tab.values
    return float((1 - u) * (1 - w) * v[i0, j0] + (1 - u) * w * v[i0, j1]
                 + u * (1 - w) * v[i1, j0] + u * w * v[i1, j1])


_PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _unit(text: str, base: str) -> float:
    m = re.fullmatch(r"([0-9.]+)([munpf]?)" + base, str(text).strip(), flags=re.I)
    if not m:
        raise LibertyReadError(f"unit {text!r} is not read as a multiple of {base}")
    return float(m.group(1)) * _PREFIX[m.group(2).lower()]


@dataclasses.dataclass
class Header:
    """What the bench reads from a Liberty file's header, in SI units."""
    time: float              # s per time unit
    cap: float               # F per capacitance unit
    volt: float              # V per voltage unit
    leak: float              # W per leakage power unit
    pct: dict                # the eight threshold percentages by name
    derate: float
    nom_voltage: float
    nom_temperature: float

    @property
    def energy(self) -> float:
        """J per internal-energy unit (capacitance unit times voltage unit squared)."""
        return self.cap * self.volt ** 2


THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")


def read_header(lib: LibGroup) -> Header:
    cu = lib.need("capacitive_load_unit")
    if not isinstance(cu, list) or len(cu) != 2:
        raise LibertyReadError(f"capacitive_load_unit is not (number, unit): {cu!r}")
    pct = {k: lib.number(k) for k in THRESHOLDS}
    for k, v in pct.items():
        if not 0 < v < 100:
            raise LibertyReadError(f"{k} {v} is not between 0 and 100")
    for e in ("rise", "fall"):
        if pct[f"slew_lower_threshold_pct_{e}"] >= pct[f"slew_upper_threshold_pct_{e}"]:
            raise LibertyReadError(f"slew thresholds of {e} are not lower < upper")
    derate = lib.number("slew_derate_from_library")
    if not 0 < derate <= 1:
        raise LibertyReadError(f"slew_derate_from_library {derate} is not in (0, 1]")
    return Header(time=_unit(lib.need("time_unit"), "s"),
                  cap=float(_numbers(cu[0], "capacitive_load_unit")[0]) * _unit("1" + cu[1], "f"),
                  volt=_unit(lib.need("voltage_unit"), "V"),
                  leak=_unit(lib.need("leakage_power_unit"), "W"),
                  pct=pct, derate=derate,
                  nom_voltage=lib.number("nom_voltage"), nom_temperature=lib.number("nom_temperature"))


@dataclasses.dataclass
class CellPins:
    input: str
    output: str
    power: str
    ground: str


def cell_pins(lib: LibGroup, cell: str) -> CellPins:
    """One input, one output, one primary_power and one primary_ground pg_pin, from the Liberty cell."""
    c = lib.one("cell", cell)
    ins = [p.args[0] for p in c.subs("pin") if p.need("direction") == "input"]
    outs = [p.args[0] for p in c.subs("pin") if p.need("direction") == "output"]
    pw = [p.args[0] for p in c.subs("pg_pin") if p.need("pg_type") == "primary_power"]
    gd = [p.args[0] for p in c.subs("pg_pin") if p.need("pg_type") == "primary_ground"]
    if len(c.subs("pin")) != len(ins) + len(outs):
        raise BenchError(f"cell {cell}: a pin is neither input nor output")
    if (len(ins), len(outs), len(pw), len(gd)) != (1, 1, 1, 1):
        raise BenchError(f"cell {cell}: this bench handles one input, one output, one power and one ground "
                         f"pin; the Liberty file has inputs {ins}, outputs {outs}, power {pw}, ground {gd}")
    return CellPins(ins[0], outs[0], pw[0], gd[0])


# ----------------------------------------------------------------------------------------------------
# ngspice runner

_SLOTS = threading.BoundedSemaphore(MAX_RUNS)
_ERROR_LINE = re.compile(r"error|abort|too small|singular|fatal|cannot|not found|unknown", re.I)


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / KIT).is_dir():
        raise BenchError(f"process kit not found: {root / KIT}")
    return root


def models_lib() -> Path:
    p = pdk_root() / KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not p.is_file():
        raise BenchError(f"kit model file not found: {p}")
    return p


def run_ngspice(deck: str, folder: Path, outputs: list, timeout: float = RUN_TIMEOUT) -> str:
    """Run one deck in its own folder; return ngspice's output. Raises BenchError on any error line,
    a non-zero exit, a missing output file or a time-out."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise BenchError("ngspice not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise BenchError(f"kit .spiceinit not found: {init}")
    (folder / ".spiceinit").write_text(init.read_text().rstrip("\n") + "\n\n* bench: one thread a run\n"
                                       "set num_threads=1\n")
    (folder / "deck.cir").write_text(deck)
    for o in outputs:
        (folder / o).unlink(missing_ok=True)
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()))
    with _SLOTS:
        try:
            cp = subprocess.run([exe, "-b", "deck.cir"], cwd=folder, env=env, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"ngspice in {folder} ran past {timeout} s") from None
    text = cp.stdout or ""
    (folder / "ngspice.log").write_text(text)
    bad = [ln.strip() for ln in text.splitlines() if _ERROR_LINE.search(ln)]
    if bad:
        raise BenchError(f"ngspice in {folder}: " + " | ".join(bad[:4]))
    if cp.returncode != 0:
        raise BenchError(f"ngspice in {folder} exited {cp.returncode}")
    missing = [o for o in outputs if not (folder / o).is_file()]
    if missing:
        raise BenchError(f"ngspice in {folder} wrote no {', '.join(missing)}")
    return text


def read_wrdata(path: Path) -> dict:
    """A wrdata file written with wr_singlescale and wr_vecnames: {vector name: array}."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise BenchError(f"{path}: no data")
    names = lines[0].split()
    try:
        arr = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as exc:
        raise BenchError(f"{path}: unreadable number ({exc})") from None
    if arr.ndim != 2 or arr.shape[1] != len(names):
        raise BenchError(f"{path}: {len(names)} names but rows of {arr.shape}")
    if not np.all(np.isfinite(arr)):
        raise BenchError(f"{path}: a value is not finite")
    return {n.lower(): arr[:, k] for k, n in enumerate(names)}


def _subckt_ports(text: str, cell: str) -> list | None:
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            ports = tok[2:]
            for nxt in lines[i + 1:]:
                if not nxt.startswith("+"):
                    break
                ports += nxt[1:].split()
            return [p for p in ports if "=" not in p]
    return None


def _netlist_into(netlist: Path, folder: Path, cell: str) -> tuple:
    """Copy the netlist beside the deck without `.end` cards; return (file name, .subckt ports)."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"netlist not found: {netlist}")
    text = netlist.read_text()
    ports = _subckt_ports(text, cell)
    if ports is None:
        raise BenchError(f"netlist {netlist} has no .subckt {cell}")
    if len(set(ports)) != len(ports):
        raise BenchError(f".subckt {cell} repeats a port: {ports}")
    folder.mkdir(parents=True, exist_ok=True)
    kept = [ln for ln in text.splitlines() if not re.fullmatch(r"\s*\.end\s*", ln, flags=re.I)]
    (folder / "dut.spice").write_text("\n".join(kept) + "\n")
    return "dut.spice", ports


# ----------------------------------------------------------------------------------------------------
# simulation

def _instance(name: str, ports: list, node: dict, cell: str) -> str:
    """An instance line wired by port name (the ports checked by _prepare to be the cell's pins)."""
    return f"{name} " + " ".join(node[p] for p in ports) + f" {cell}"


@dataclasses.dataclass
class _Run:
    """What a run of one corner starts from (see _prepare)."""
    corner: CornerPVT
    lib: LibGroup
    pins: CellPins
    folder: Path
    netlist_name: str
    ports: list


def _prepare(netlist, cell: str, corner: str, workdir, liberty, prefix: str) -> _Run:
    """The corner, the Liberty file (`liberty`, default the committed file of the corner) and the cell's
    pins in it, and a fresh folder workdir/<prefix>_<corner> holding the netlist; the .subckt's ports
    must be the Liberty cell's pins and pg_pins."""
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner!r}")
    lib = read_liberty(liberty or default_liberty(corner))
    pins = cell_pins(lib, cell)
    folder = Path(workdir) / f"{prefix}_{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    name, ports = _netlist_into(Path(netlist), folder, cell)
    want = {pins.input, pins.output, pins.power, pins.ground}
    if set(ports) != want:
        raise BenchError(f".subckt {cell} ports {ports} are not the Liberty cell's pins and pg_pins "
                         f"{sorted(want)}")
    return _Run(CORNERS[corner], lib, pins, folder, name, ports)


def _deck_head(title: str, c: CornerPVT, netlist_name: str) -> list:
    """A deck's first lines: title, the kit's models at the corner, the netlist, the temperature."""
    return [f"* {title}", f".lib {models_lib()} {c.mos}", f".include {netlist_name}", f".temp {c.temp:g}"]


@dataclasses.dataclass
class Point:
    """One driver setting and load: the waveforms of the cell's input, output, input current and
    supply current (the input falls in the first of WINDOWS, rises in the second)."""
    driver: str
    load: float                         # F
    t: np.ndarray
    vin: np.ndarray
    vout: np.ndarray
    iin: np.ndarray                     # A into the cell's input
    isup: np.ndarray                    # A out of the cell's own supply

    @property
    def name(self) -> str:
        return f"{self.driver} driver, {self.load * 1e15:g} fF"


@dataclasses.dataclass
class Measurements:
    cell: str
    corner: str
    vdd: float
    temp: float
    netlist: str
    netlist_sha256: str
    pins: CellPins
    points: list
    leakage: list                       # [(input level 0/1, output level 0/1, static power W of every
                                        #   source: the supply's and the input's)]


def default_liberty(corner: str) -> Path:
    """The committed Liberty file of a corner (views/lib/shwing_<corner>_<V>V_<T>C.lib)."""
    c = CORNERS[corner]
    v = f"{c.vdd:.2f}".replace(".", "p")
    t = f"{c.temp:g}".replace("-", "m")
    return ROOT / "views" / "lib" / f"shwing_{c.name}_{v}V_{t}C.lib"


def _deck(r: _Run, cell: str) -> str:
    c, pins, ports = r.corner, r.pins, r.ports
    vdd = c.vdd
    L = _deck_head(f"independent bench for {cell} at {c.name} ({c.mos}, {vdd:g} V, {c.temp:g} C)", c,
                   r.netlist_name)
    L.append(f"vdrv vdrv 0 {vdd:g}")
    vecs = []
    for d_i, d in enumerate(DRIVERS):
        L.append(f"vramp{d_i} ramp{d_i} 0 PWL(0 0 {T_EDGE1:.6e} 0 {T_EDGE1 + d.ramp:.6e} {vdd:g} "
                 f"{T_EDGE2:.6e} {vdd:g} {T_EDGE2 + d.ramp:.6e} 0)")
        for l_i, load in enumerate(LOADS):
            k = f"{d_i}{l_i}"
            L += [f"xdp{k} drv{k} ramp{d_i} vdrv vdrv sg13_lv_pmos w={d.wp}u l={d.l}u ng=1 m=1",
                  f"xdn{k} drv{k} ramp{d_i} 0 0 sg13_lv_nmos w={d.wn}u l={d.l}u ng=1 m=1",
                  f"vsense{k} drv{k} in{k} 0",
                  f"vsup{k} sup{k} 0 {vdd:g}",
                  _instance(f"xdut{k}", ports, {pins.input: f"in{k}", pins.output: f"out{k}",
                                                pins.power: f"sup{k}", pins.ground: "0"}, cell),
                  f"cload{k} out{k} 0 {load:.6e}"]
            vecs += [f"v(in{k})", f"v(out{k})", f"i(vsense{k})", f"i(vsup{k})"]
    leak_vecs = []
    for s, level in enumerate((0.0, vdd)):
        L += [f"vlin{s} lin{s} 0 {level:g}", f"vlsup{s} lsup{s} 0 {vdd:g}",
              _instance(f"xleak{s}", ports,
                        {pins.input: f"lin{s}", pins.output: f"lout{s}", pins.power: f"lsup{s}", pins.ground: "0"},
                        cell)]
        leak_vecs += [f"i(vlsup{s})", f"i(vlin{s})", f"v(lout{s})"]
    L += [".control",
          "set wr_singlescale",
          "set wr_vecnames",
          "op",
          "wrdata leak.dat " + " ".join(leak_vecs),
          f"tran {MAX_STEP:.3e} {T_END:.6e} 0 {MAX_STEP:.3e}",
          "wrdata tran.dat " + " ".join(vecs),
          "quit",
          ".endc",
          ".end", ""]
    return "\n".join(L)


def _sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def simulate(netlist, cell: str, corner: str, workdir, liberty=None) -> Measurements:
    """One deck at one corner: the cell at every driver setting and load, and its leakage states.
    Pin names come from `liberty` (default: the committed file of the corner) and the netlist."""
    r = _prepare(netlist, cell, corner, workdir, liberty, "bench")
    c, folder = r.corner, r.folder
    run_ngspice(_deck(r, cell), folder, ["tran.dat", "leak.dat"])
    w = read_wrdata(folder / "tran.dat")
    t = w["time"]
    if t.size < 1000 or t[-1] < T_END - 1e-12:
        raise BenchError(f"{folder}: transient ended early at {t[-1]:.4g} s with {t.size} points")
    points = []
    for d_i, d in enumerate(DRIVERS):
        for l_i, load in enumerate(LOADS):
            k = f"{d_i}{l_i}"
            try:
                p = Point(d.name, load, t, w[f"v(in{k})"], w[f"v(out{k})"], w[f"i(vsense{k})"],
                          -w[f"i(vsup{k})"])
            except KeyError as exc:
                raise BenchError(f"{folder}: tran.dat lacks {exc}") from None
            for a, b in WINDOWS:
                end = p.vout[np.searchsorted(t, b) - 1]
                if min(abs(end), abs(end - c.vdd)) > SETTLED * c.vdd:
                    raise BenchError(f"{corner} {p.name}: output {end:.5g} V at {b:.3g} s is not settled "
                                     f"within {SETTLED:g} x Vdd of a rail")
            points.append(p)
    lk = read_wrdata(folder / "leak.dat")
    leakage = []
    for s in range(2):
        try:
            i_sup, i_in = float(lk[f"i(vlsup{s})"][0]), float(lk[f"i(vlin{s})"][0])
            v_out = float(lk[f"v(lout{s})"][0])
        except KeyError as exc:
            raise BenchError(f"{folder}: leak.dat lacks {exc}") from None
        if min(abs(v_out), abs(v_out - c.vdd)) > 0.1 * c.vdd:
            raise BenchError(f"{corner}: output {v_out:.4g} V with the input held {'high' if s else 'low'} is "
                             f"not a logic level")
        # the power every source delivers to the cell: the supply, and the source holding the input at
        # 0 or Vdd (ngspice's i(v) flows into the source's + node, so a source delivers -V * i)
        level = c.vdd if s else 0.0
        leakage.append((s, int(v_out > c.vdd / 2), -i_sup * c.vdd - i_in * level))
    return Measurements(cell, corner, c.vdd, c.temp, str(netlist), _sha256(Path(netlist)), r.pins, points,
                        leakage)


# ----------------------------------------------------------------------------------------------------
# measurement

def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, start: float, end: float) -> float:
    """First time in [start, end] that v crosses level in the given direction (linear interpolation)."""
    i0, i1 = int(np.searchsorted(t, start)), int(np.searchsorted(t, end))
    a, b = v[i0:i1 - 1], v[i0 + 1:i1]
    hit = np.nonzero((a < level) & (b >= level))[0] if rising else np.nonzero((a > level) & (b <= level))[0]
    if hit.size == 0:
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V in "
                         f"{start:.4g}..{end:.4g} s")
    k = i0 + int(hit[0])
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def integral(t: np.ndarray, y: np.ndarray, start: float, end: float) -> float:
    """Trapezoidal integral of y over [start, end], the ends interpolated."""
    m = (t > start) & (t < end)
    tt = np.concatenate(([start], t[m], [end]))
    yy = np.concatenate(([np.interp(start, t, y)], y[m], [np.interp(end, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def mean_over(t: np.ndarray, y: np.ndarray, start: float, end: float) -> float:
    return integral(t, y, start, end) / (end - start)


@dataclasses.dataclass
class Edge:
    """What one window of one point gives, in SI units."""
    in_dir: str              # "rise" or "fall"
    out_dir: str
    slew_in: float           # s, the input's slew in library convention (threshold time / derate)
    delay: float             # s
    transition: float        # s
    energy: float            # J, internal energy of the output edge
    cap: float               # F, charge into the input between its slew-threshold crossings over the
                             #   voltage between the thresholds (positive for either edge)
    out_in_window: float     # V, how far the output moves in that window
    out_change: float        # V


def measure_edge(p: Point, window: tuple, vdd: float, h: Header) -> Edge:
    a, b = window
    t = p.t
    v_in0, v_in1 = np.interp(a, t, p.vin), np.interp(b, t, p.vin)
    v_out0, v_out1 = np.interp(a, t, p.vout), np.interp(b, t, p.vout)
    if abs(v_in1 - v_in0) < 0.9 * vdd:
        raise BenchError(f"{p.name}: the input swings only {v_in1 - v_in0:.4g} V in {a:.3g}..{b:.3g} s")
    if abs(v_out1 - v_out0) < 0.9 * vdd:
        raise BenchError(f"{p.name}: the output swings only {v_out1 - v_out0:.4g} V in {a:.3g}..{b:.3g} s")
    e_in = "rise" if v_in1 > v_in0 else "fall"
    e_out = "rise" if v_out1 > v_out0 else "fall"
    pct = lambda k: h.pct[k] / 100 * vdd

    def slew(v, e):
        lo, hi = pct(f"slew_lower_threshold_pct_{e}"), pct(f"slew_upper_threshold_pct_{e}")
        if e == "rise":
            return crossing(t, v, hi, True, a, b) - crossing(t, v, lo, True, a, b)
        return crossing(t, v, lo, False, a, b) - crossing(t, v, hi, False, a, b)

    t_in = crossing(t, p.vin, pct(f"input_threshold_pct_{e_in}"), e_in == "rise", a, b)
    t_out = crossing(t, p.vout, pct(f"output_threshold_pct_{e_out}"), e_out == "rise", a, b)
    t_half = crossing(t, p.vout, vdd / 2, e_out == "rise", a, b)
    psup = p.isup * vdd
    p_before = mean_over(t, psup, a - STATIC_SPAN, a)
    p_after = mean_over(t, psup, b - STATIC_SPAN, b)
    static = p_before * (t_half - a) + p_after * (b - t_half)
    energy = integral(t, psup, a, b) - static
    if e_out == "rise":
        energy -= p.load * vdd * (v_out1 - v_out0)
    # pin capacitance: the input's own slew_lower..slew_upper crossings bound the charge window
    lo, hi = pct(f"slew_lower_threshold_pct_{e_in}"), pct(f"slew_upper_threshold_pct_{e_in}")
    if e_in == "rise":
        w0, w1 = crossing(t, p.vin, lo, True, a, b), crossing(t, p.vin, hi, True, a, b)
    else:
        w0, w1 = crossing(t, p.vin, hi, False, a, b), crossing(t, p.vin, lo, False, a, b)
    q = integral(t, p.iin, w0, w1) * (1 if e_in == "rise" else -1)
    return Edge(e_in, e_out, slew(p.vin, e_in) / h.derate, t_out - t_in, slew(p.vout, e_out) / h.derate,
                energy, q / (hi - lo), float(np.interp(w1, t, p.vout) - np.interp(w0, t, p.vout)),
                v_out1 - v_out0)


# ----------------------------------------------------------------------------------------------------
# comparison

@dataclasses.dataclass
class Check:
    kind: str                # the Liberty entry: cell_rise, rise_power, leakage_power(when "A"), ...
    corner: str
    point: str               # driver setting and load, or leakage state
    simulated: object        # SI units (s, J, F, W), or a timing_sense word
    table: object            # the Liberty value at the point, SI units
    tolerance: float         # allowed |simulated - table|, SI units
    unit: str = ""
    slew: float = float("nan")     # s, the input slew the table was read at
    load: float = float("nan")     # F

    @property
    def is_word(self) -> bool:
        """A word compared for equality (timing_sense), not a number."""
        return isinstance(self.simulated, str) or isinstance(self.table, str)

    @property
    def passed(self) -> bool:
        if self.is_word:
            return self.simulated == self.table
        return abs(self.simulated - self.table) <= self.tolerance

    @property
    def ratio(self) -> float:
        """|simulated - table| / tolerance (0 or inf for a word or a zero tolerance)."""
        if self.is_word or self.tolerance == 0:
            return 0.0 if self.passed else float("inf")
        return abs(self.simulated - self.table) / self.tolerance

    def line(self) -> str:
        verdict = "ok" if self.passed else "MISS"
        if self.is_word:
            return (f"{self.corner} {self.kind} ({self.point}): bench {self.simulated}, Liberty {self.table} "
                    f"{verdict}")
        scale, u = {"s": (1e12, "ps"), "J": (1e15, "fJ"), "F": (1e15, "fF"), "W": (1e12, "pW")}.get(
            self.unit, (1.0, self.unit))
        d = self.simulated - self.table
        rel = f" = {100 * d / self.table:+.2f} %" if self.table else ""
        at = ""
        if math.isfinite(self.slew):
            at = f" at slew {self.slew * 1e12:.1f} ps, load {self.load * 1e15:g} fF"
        return (f"{self.corner} {self.kind} ({self.point}): bench {self.simulated * scale:.4g} {u}, Liberty "
                f"{self.table * scale:.4g} {u}{at} (diff {d * scale:+.3g} {u}{rel}, allowed "
                f"{self.tolerance * scale:.3g} {u}, {self.ratio:.2f} x) {verdict}")


@dataclasses.dataclass
class RangeCheck:
    """A measured figure against a Liberty range (least, greatest): passes when least <= greatest and the
    figure lies in [least * (1 - rel_tol), greatest * (1 + rel_tol)], the range widened by rel_tol of each
    end."""
    kind: str
    corner: str
    point: str
    simulated: float
    least: float
    greatest: float
    rel_tol: float
    unit: str = "F"
    slew: float = float("nan")
    load: float = float("nan")
    is_word = False

    @property
    def table(self) -> tuple:
        return (self.least, self.greatest)

    @property
    def bounds(self) -> tuple:
        return (self.least - self.rel_tol * abs(self.least), self.greatest + self.rel_tol * abs(self.greatest))

    @property
    def passed(self) -> bool:
        lo, hi = self.bounds
        return self.least <= self.greatest and lo <= self.simulated <= hi

    @property
    def ratio(self) -> float:
        """Distance from the widened range's middle over its half width (inf when least > greatest)."""
        if self.least > self.greatest:
            return float("inf")
        lo, hi = self.bounds
        return abs(self.simulated - 0.5 * (lo + hi)) / (0.5 * (hi - lo))

    def line(self) -> str:
        verdict = "ok" if self.passed else "MISS"
        k = 1e15 if self.unit == "F" else 1.0
        u = "fF" if self.unit == "F" else self.unit
        lo, hi = self.bounds
        order = " (least > greatest)" if self.least > self.greatest else ""
        at = f" at slew {self.slew * 1e12:.1f} ps, load {self.load * 1e15:g} fF" if math.isfinite(self.slew) else ""
        return (f"{self.corner} {self.kind} ({self.point}): bench {self.simulated * k:.4g} {u}, Liberty "
                f"({self.least * k:.4g}, {self.greatest * k:.4g}) {u}{order}{at}, allowed {lo * k:.4g} to "
                f"{hi * k:.4g} {u} ({self.ratio:.2f} x) {verdict}")


def time_tolerance(table_value: float) -> float:
    """SPEC 2.2: the greater of 5 % of the table value and 2 ps."""
    return max(REL_TOL_TIME * abs(table_value), ABS_TOL_TIME)


_WHEN = re.compile(r"\s*(?:(?P<op>[!&|*+()'])|(?P<name>[A-Za-z_][A-Za-z0-9_\[\]]*))")


def when_holds(expr: str, levels: dict) -> bool:
    """Evaluate a Liberty `when` condition (! ' & * | + parentheses, pin names) on 0/1 levels."""
    toks, pos = [], 0
    s = expr.strip()
    while pos < len(s):
        m = _WHEN.match(s, pos)
        if m is None:
            raise LibertyReadError(f"when {expr!r}: cannot read {s[pos:].lstrip()!r}")
        toks.append(m.group("op") or m.group("name"))
        pos = m.end()
    k = 0

    def primary():
        nonlocal k
        if k >= len(toks):
            raise LibertyReadError(f"when {expr!r}: ends early")
        tk = toks[k]
        k += 1
        if tk == "!":
            val = not primary()
        elif tk == "(":
            val = disj()
            if k >= len(toks) or toks[k] != ")":
                raise LibertyReadError(f"when {expr!r}: ')' missing")
            k += 1
        elif tk in levels:
            val = bool(levels[tk])
        else:
            raise LibertyReadError(f"when {expr!r}: {tk!r} is not a pin of the cell")
        while k < len(toks) and toks[k] == "'":
            k += 1
            val = not val
        return val

    def chain(ops: tuple, operand, combine):
        """operand (op operand)*, folded left to right with combine; every operand is read."""
        nonlocal k
        val = operand()
        while k < len(toks) and toks[k] in ops:
            k += 1
            val = combine(operand(), val)
        return val

    def conj():
        return chain(("&", "*"), primary, lambda x, y: x and y)

    def disj():
        return chain(("|", "+"), conj, lambda x, y: x or y)

    out = disj()
    if k != len(toks):
        raise LibertyReadError(f"when {expr!r}: {toks[k]!r} left over")
    return out


def compare(meas: Measurements, liberty_path) -> list:
    """Every entry type of meas.cell in the Liberty file against the measurements."""
    lib = read_liberty(liberty_path)
    h = read_header(lib)
    corner, vdd = meas.corner, meas.vdd
    if abs(h.nom_voltage * h.volt - vdd) > 1e-9 or abs(h.nom_temperature - meas.temp) > 1e-9:
        raise BenchError(f"{Path(liberty_path).name} is at {h.nom_voltage:g} V, {h.nom_temperature:g} C, not at "
                         f"the {corner} corner ({vdd:g} V, {meas.temp:g} C)")
    pins = cell_pins(lib, meas.cell)
    if pins != meas.pins:
        raise BenchError(f"{Path(liberty_path).name}: pins {pins} differ from those simulated {meas.pins}")
    cell = lib.one("cell", meas.cell)
    out_pin = cell.one("pin", pins.output)
    timing = [g for g in out_pin.subs("timing") if g.get("related_pin") == pins.input]
    power = [g for g in out_pin.subs("internal_power") if g.get("related_pin") == pins.input]
    if len(timing) != 1 or len(power) != 1:
        raise BenchError(f"cell {meas.cell} pin {pins.output}: {len(timing)} timing and {len(power)} "
                         f"internal_power groups related to {pins.input}, want one each")
    tabs = {}
    for grp, kinds in ((timing[0], ("cell_rise", "cell_fall", "rise_transition", "fall_transition")),
                       (power[0], ("rise_power", "fall_power"))):
        for k in kinds:
            tabs[k] = read_table(grp.one(k), lib)
    in_pin = cell.one("pin", pins.input)
    pin_cap = {k: in_pin.number(k) * h.cap for k in ("rise_capacitance", "fall_capacitance", "capacitance")}
    cap_range = {}
    for e in ("rise", "fall"):
        v = in_pin.need(f"{e}_capacitance_range")
        if not isinstance(v, list) or len(v) != 2:
            raise LibertyReadError(f"pin {pins.input}: {e}_capacitance_range is not (least, greatest): {v!r}")
        cap_range[e] = [x * h.cap for x in _numbers(", ".join(v), f"pin {pins.input} {e}_capacitance_range")]
    checks = []
    sense = None
    for p in meas.points:
        per_point, by_out = {}, {}
        for window in WINDOWS:
            e = measure_edge(p, window, vdd, h)
            per_point[e.in_dir] = by_out[e.out_dir] = e
            slew_l, load_l = e.slew_in / h.time, p.load / h.cap
            where = dict(corner=corner, point=f"{p.name}, input {e.in_dir}", slew=e.slew_in, load=p.load)
            for kind, sim in ((f"cell_{e.out_dir}", e.delay), (f"{e.out_dir}_transition", e.transition)):
                ref = interpolate(tabs[kind], slew_l, load_l) * h.time
                checks.append(Check(kind, simulated=sim, table=ref, tolerance=time_tolerance(ref), unit="s",
                                    **where))
        if set(per_point) != {"rise", "fall"} or set(by_out) != {"rise", "fall"}:
            raise BenchError(f"{p.name}: the input and the output did not both rise and fall")
        # internal energy: the cycle (both edges' energies) against rise_power + fall_power, each table
        # read at the input slew of its own edge; each of rise_power and fall_power against half the cycle
        ref = {o: interpolate(tabs[f"{o}_power"], by_out[o].slew_in / h.time, p.load / h.cap) * h.energy
               for o in ("rise", "fall")}
        cycle_sim = by_out["rise"].energy + by_out["fall"].energy
        cycle_ref = ref["rise"] + ref["fall"]
        tol = REL_TOL_POWER * abs(cycle_ref)
        checks.append(Check("rise_power+fall_power", corner, p.name, cycle_sim, cycle_ref, tol, "J",
                            load=p.load))
        for o in ("rise", "fall"):
            e = by_out[o]
            checks.append(Check(f"{o}_power", corner, f"{p.name}, input {e.in_dir}", 0.5 * cycle_sim, ref[o],
                                tol, "J", slew=e.slew_in, load=p.load))
        s = "negative_unate" if per_point["rise"].out_change < 0 else "positive_unate"
        if sense is not None and s != sense:
            raise BenchError(f"{p.name}: the output's direction differs between points")
        sense = s
        # pin capacitance at the large load only (CAP_LOADS; the reason is in the module docstring)
        if p.load not in CAP_LOADS:
            continue
        for e_in in ("rise", "fall"):
            e = per_point[e_in]
            where = dict(corner=corner, point=f"{p.name}, input {e_in}", slew=e.slew_in, load=p.load)
            ref_c = pin_cap[f"{e_in}_capacitance"]
            checks.append(Check(f"{e_in}_capacitance", simulated=e.cap, table=ref_c,
                                tolerance=REL_TOL_CAP * abs(ref_c), unit="F", **where))
            least, greatest = cap_range[e_in]
            checks.append(RangeCheck(f"{e_in}_capacitance_range", simulated=e.cap, least=least,
                                     greatest=greatest, rel_tol=REL_TOL_CAP, **where))
        mean_c = 0.5 * (per_point["rise"].cap + per_point["fall"].cap)
        ref_c = pin_cap["capacitance"]
        checks.append(Check("capacitance", corner, p.name, mean_c, ref_c, REL_TOL_CAP * abs(ref_c), "F",
                            load=p.load))
    checks.append(Check("timing_sense", corner, f"{pins.input} -> {pins.output}", sense,
                        timing[0].need("timing_sense"), 0.0))
    # leakage: each `when` against the state(s) it names
    levels = [({pins.input: i, pins.output: o}, pw) for i, o, pw in meas.leakage]
    groups = cell.subs("leakage_power")
    if not groups:
        raise BenchError(f"cell {meas.cell} has no leakage_power group")
    for g in groups:
        when = g.need("when")
        hit = [pw for lv, pw in levels if when_holds(when, lv)]
        if len(hit) != 1:
            raise BenchError(f'leakage_power when "{when}" holds in {len(hit)} of the simulated states, want one')
        ref = g.number("value") * h.leak
        checks.append(Check(f'leakage_power(when "{when}")', corner, f'state "{when}"', hit[0], ref,
                            REL_TOL_LEAK * abs(ref), "W"))
    mean_leak = float(np.mean([pw for _, pw in levels]))
    ref = cell.number("cell_leakage_power") * h.leak
    checks.append(Check("cell_leakage_power", corner, "mean of the states", mean_leak, ref,
                        REL_TOL_LEAK * abs(ref), "W"))
    return checks


def reported(meas: Measurements, liberty_path) -> list:
    """Every point's pin capacitance figure as a line, marked compared (the loads of CAP_LOADS, where
    compare judges it) or not compared (the other loads, written out only), each with how far the output
    moves within the input's window."""
    h = read_header(read_liberty(liberty_path))
    out = []
    for p in meas.points:
        edges = {e.in_dir: e for e in (measure_edge(p, w, meas.vdd, h) for w in WINDOWS)}
        judged = "compared" if p.load in CAP_LOADS else "not compared"
        for d in ("rise", "fall"):
            e = edges[d]
            out.append(f"{meas.corner} {d}_capacitance ({p.name}, input {d}): bench {e.cap * 1e15:.4g} fF at slew "
                       f"{e.slew_in * 1e12:.1f} ps; the output moves {abs(e.out_in_window) / meas.vdd * 100:.1f} % "
                       f"of Vdd within the input's window ({judged})")
    return out


# ----------------------------------------------------------------------------------------------------
# linear ramp delays (compared in tests/test_sim.py with the delays the sim gate reports)

def linear_ramp_delays(netlist, cell: str, corner: str, transition_s: float, load_f: float, workdir,
                       liberty=None) -> dict:
    """Delays from the input's to the output's half-supply crossing, the input driven by an ideal linear
    ramp whose slew_lower..slew_upper time (thresholds from `liberty`, default the committed file) is
    transition_s, the output loaded by load_f. {"rise": output rising, "fall": output falling} in s."""
    if not (transition_s > 0 and load_f >= 0):
        raise BenchError(f"transition {transition_s} s and load {load_f} F must be positive")
    r = _prepare(netlist, cell, corner, workdir, liberty, "ramp")
    c, pins, folder = r.corner, r.pins, r.folder
    h = read_header(r.lib)
    span = {e: (h.pct[f"slew_upper_threshold_pct_{e}"] - h.pct[f"slew_lower_threshold_pct_{e}"]) / 100
            for e in ("rise", "fall")}
    ramp_r, ramp_f = transition_s / span["rise"], transition_s / span["fall"]
    deck = "\n".join(_deck_head(f"linear-ramp delays of {cell} at {corner}", c, r.netlist_name) + [
        f"vsup sup 0 {c.vdd:g}",
        f"vin in 0 PWL(0 0 {T_EDGE1:.6e} 0 {T_EDGE1 + ramp_r:.6e} {c.vdd:g} {T_EDGE2:.6e} {c.vdd:g} "
        f"{T_EDGE2 + ramp_f:.6e} 0)",
        _instance("xdut", r.ports, {pins.input: "in", pins.output: "out", pins.power: "sup",
                                    pins.ground: "0"}, cell),
        f"cload out 0 {load_f:.6e}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran {MAX_STEP:.3e} {T_END:.6e} 0 {MAX_STEP:.3e}",
        "wrdata ramp.dat v(in) v(out)", "quit", ".endc", ".end", ""])
    run_ngspice(deck, folder, ["ramp.dat"])
    w = read_wrdata(folder / "ramp.dat")
    t, vin, vout = w["time"], w["v(in)"], w["v(out)"]
    half = c.vdd / 2
    out = {}
    for (a, b), in_rising in zip(WINDOWS, (True, False)):
        up = np.interp(b, t, vout) > np.interp(a, t, vout)
        d = crossing(t, vout, half, up, a, b) - crossing(t, vin, half, in_rising, a, b)
        out["rise" if up else "fall"] = d
    if set(out) != {"rise", "fall"}:
        raise BenchError(f"{cell}: the output did not both rise and fall")
    return out
