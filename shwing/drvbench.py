"""The driver bench of SPEC 2.5 and 7.1: one harness that takes any driver netlist (ls_drv's schematic
now, its extracted netlist once the layout exists), the kit's sg13g2_buf_8 from the kit's own netlist,
and a two-inverter chain of kit devices with the same total gate width as ls_drv.

Conditions (SPEC 2.5): a 500 MHz square wave with 100 ps linear edges drives the input inverter of the
paper's size (Wp 10 um, Wn 5 um, L 0.13 um: "Adaptive Low/High Voltage Swing CMOS Driver for On-Chip
Interconnects", Section III, XIN0), the same for every driver; its output is the driver's input A; the
driver's output X drives a lumped load of 1 pF or 5 pF. The input inverter and the driver have separate
supplies, so the driver's power is its own. Corners are SPEC 2's (shwing.spice.CORNERS); a condition may
set another supply (the 0.96 V runs of SPEC 7.2).

Figures, as SPEC 2.5 defines them, from the last of PERIODS whole periods:
- swing: settled high minus settled low level of X, each read just before the next input edge (at the
  start of the source's edge, before the input inverter has moved A);
- delay: from A crossing Vdd/2 to X crossing the middle of its settled swing, for the output's rising
  edge (rise) and falling edge (fall); worst is the greater;
- power: the driver's own supply (Vdd times its mean current) over the last SETTLED_PERIODS whole periods;
- load energy per transition: CL * Vdd * swing.
The drivers compared are non-inverting: X follows A.

Misses, each reported as a miss and never as a number: the driver does not switch (its swing is below
MIN_SWING of Vdd, or X is lower after A rises than after it falls: an inverting driver), X does not cross
its mid level before the next input edge or crosses it before A crosses Vdd/2, or a level has not settled
(the last period's high or low level moved more than SETTLE_TOL of the swing in the SETTLE_SPAN before
it is read, or differs by more than that from the level a period earlier). These thresholds are the
bench's own (SPEC 2.5 gives none); they were set while the harness was first run on the Table I-sized
driver, the chain and buf_8 (2026-12-17), and not changed since. A netlist, model or driver that is
missing, a garbled netlist, an ngspice error or a time-out is a failure to run (BenchError), never a
figure.

Measurement: ngspice's own `meas` (crossings by WHEN with TD, levels by FIND AT, charge by INTEG), in
the deck's control block; ngspice also writes the waveform (wave.txt: v(src), v(a), v(x), i(vdrv)) that
tests/test_drvbench.py measures again with numpy, apart from this module.

One run folder per run, one ngspice thread per run (the kit's .spiceinit plus `set num_threads=1`),
at most `workers` runs at a time (never more than the cores this process may use).
"""
from __future__ import annotations

import concurrent.futures
import dataclasses
import math
import os
import re
from pathlib import Path

from shwing import CELLS_DIR, char, pdk, spice, tools

PERIOD = 2e-9              # s: 500 MHz (SPEC 2.5)
EDGE = 100e-12             # s: linear 0-100 % edges of the source (SPEC 2.5)
T0 = 0.5e-9                # s: the source's first rising edge starts here
PERIODS = 6                # whole periods simulated
SETTLED_PERIODS = 2        # the last periods over which power is averaged
STEP = 2e-12               # s: ngspice's time step and largest step for the bench's runs
LOADS = (1e-12, 5e-12)     # F (SPEC 2.5)
IN_INV = {"wp": 10.0, "wn": 5.0, "l": 0.13}   # um: the input inverter (SPEC 2.5, the paper's XIN0)
MIN_SWING = 0.10           # a swing below this fraction of Vdd does not switch
SETTLE_TOL = 0.02          # a settled level moves at most this fraction of the swing over SETTLE_SPAN before it
                           # is read, and differs at most as much from the level read a period earlier
SETTLE_SPAN = 100e-12      # s: 5 % of the period
TAIL = 50e-12              # s: the run goes on this long after the last period, so its end level can be read
PORTS = ("A", "X", "VDD", "VSS")   # the pins every driver netlist must have (in any order)

KIT_BUF = "sg13g2_buf_8"
CHAIN = "shwing_chain2"


class BenchError(RuntimeError):
    """The bench could not run: a missing or garbled netlist, model or driver, an ngspice error, a time-out."""


@dataclasses.dataclass(frozen=True)
class Condition:
    corner: str                      # a corner of SPEC 2 (shwing.spice.CORNERS)
    load: float                      # F
    vdd: float | None = None         # V: None is the corner's own supply

    @property
    def supply(self) -> float:
        return self.vdd if self.vdd is not None else spice.CORNERS[self.corner].vdd

    @property
    def label(self) -> str:
        v = "" if self.vdd is None else f" {self.vdd:g}V"
        return f"{self.corner}{v} {self.load * 1e12:g}pF"


CONDITIONS = tuple(Condition(c, cl) for c in ("typ", "slow") for cl in LOADS)


@dataclasses.dataclass(frozen=True)
class Driver:
    name: str                        # as reported: ls_drv, chain, buf_8
    cell: str                        # the .subckt to instantiate
    netlist: Path | None = None      # a file holding .subckt cell; None for a netlist written by `text`
    text: str | None = None          # the netlist itself (the chain)


def ls_drv(netlist: Path | None = None) -> Driver:
    return Driver("ls_drv", "ls_drv", Path(netlist) if netlist else CELLS_DIR / "ls_drv" / "ls_drv.spice")


def buf_8() -> Driver:
    """The kit's sg13g2_buf_8 from the kit's own netlist, included where the kit installs it."""
    return Driver("buf_8", KIT_BUF, pdk.stdcell_spice())


def finger_max(cell: str = "ls_drv") -> float:
    """The widest finger (um) a device of the cell is split into: cell.toml's finger_max."""
    return float(char.cell_toml(cell)["params"]["finger_max"])


def fingers(w: float, finger_max: float) -> int:
    return max(1, math.ceil(round(w / finger_max, 9)))


def chain(total_w: float, split: float, finger_max: float) -> Driver:
    """Two 2:1 Wp:Wn inverters of kit devices whose gate widths add up to total_w (um); the second is
    `split` times the first. Widths on the kit's grid, each finger at most finger_max wide."""
    grid = pdk.rule("grid")
    wn1 = total_w / (3.0 * (1.0 + split))
    sizes = {"1": (wn1, 2 * wn1), "2": (split * wn1, 2 * split * wn1)}
    lines = [f"* two-inverter chain: total gate width {total_w:g} um, second stage {split:g} x the first",
             f".subckt {CHAIN} A X VDD VSS"]
    for k, (wn, wp) in sizes.items():
        i, o = ("A", "n1") if k == "1" else ("n1", "X")
        wn, wp = round(wn / grid) * grid, round(wp / grid) * grid
        lines += [f"XP{k} {o} {i} VDD VDD sg13_lv_pmos w={wp:.3f}u l=0.13u ng={fingers(wp, finger_max)} m=1",
                  f"XN{k} {o} {i} VSS VSS sg13_lv_nmos w={wn:.3f}u l=0.13u ng={fingers(wn, finger_max)} m=1"]
    lines.append(f".ends {CHAIN}")
    return Driver("chain", CHAIN, None, "\n".join(lines) + "\n")


# ---- a driver netlist's devices: read (widths, gate width), and their widths set ----

def fmt_w(w: float) -> str:
    return f"{w:.3f}".rstrip("0").rstrip(".")


_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
_W = re.compile(r"\bw\s*=\s*([0-9.]+(?:e[-+]?\d+)?)(u|n)?(?=\s|$)", re.I)
_LINE = re.compile(r"^X(\S+)\s.*\bsg13_lv_[np]mos\b", re.I)   # a device line; its name without the X


@dataclasses.dataclass(frozen=True)
class Device:
    name: str                # the instance name without its X (in ls_drv: the paper's transistor name)
    w: float                 # um, all fingers of one instance
    ng: int
    m: int


def devices(text: str, cell: str) -> dict[str, Device]:
    """Every sg13_lv MOS instance of .subckt cell (continuation lines joined). A device line whose W cannot be
    read, a .option scale (not read here), or a cell without such a device raises BenchError; W is read
    in um with a u suffix, nm with n, metres without one."""
    try:
        body = spice.subckt_body(text, cell)
    except spice.SpiceError as exc:
        raise BenchError(str(exc)) from None
    if body is None:
        raise BenchError(f"no .subckt {cell} in the netlist")
    if re.search(r"^\s*\.opt\w*\s.*\bscale\s*=", text, re.I | re.M):
        raise BenchError("the netlist sets .option scale, which the bench does not read")
    out = {}
    for ln in body:
        tok = ln.split()
        if not tok or tok[0][0] not in "xX" or not any(t.lower() in _MOS for t in tok):
            continue
        w = _W.search(ln)
        if not w:
            raise BenchError(f"device line without a readable w=: {ln.strip()}")
        scale = {"u": 1.0, "n": 1e-3, None: 1e6}[w.group(2).lower() if w.group(2) else None]
        ng, m = re.search(r"\bng\s*=\s*(\d+)\b", ln), re.search(r"\bm\s*=\s*(\d+)\b", ln)
        name = tok[0][1:]
        out[name] = Device(name, float(w.group(1)) * scale, int(ng.group(1)) if ng else 1, int(m.group(1)) if m else 1)
    if not out:
        raise BenchError(f".subckt {cell} has no sg13_lv MOS device")
    return out


def read_sizes(text: str, cell: str = "ls_drv") -> dict[str, tuple[float, int]]:
    """{device name: (W um, ng)} of the cell's devices."""
    return {d.name: (d.w, d.ng) for d in devices(text, cell).values()}


def gate_width(netlist: Path | str, cell: str) -> float:
    """The sum of the MOS gate widths (um, all fingers and multipliers) of .subckt cell in a file or text."""
    text = Path(netlist).read_text() if isinstance(netlist, Path) else netlist
    return sum(d.w * d.m for d in devices(text, cell).values())


def with_sizes(text: str, sizes: dict[str, tuple[float, int]]) -> str:
    """The netlist with only the w= and ng= values of its devices set to sizes; every device of the netlist
    must be in sizes and every device of sizes in the netlist."""
    out, seen = [], set()
    for ln in text.splitlines(keepends=True):
        m = _LINE.match(ln)
        if m:
            name = m.group(1)
            if name not in sizes:
                raise ValueError(f"no size for device {name}")
            w, ng = sizes[name]
            ln, nw = re.subn(r"\bw=[0-9.]+u\b", f"w={fmt_w(w)}u", ln)
            ln, nn = re.subn(r"\bng=\d+\b", f"ng={ng}", ln)
            if nw != 1 or nn != 1:
                raise ValueError(f"device {name}: not one w=...u and one ng=")
            seen.add(name)
        out.append(ln)
    missing = set(sizes) - seen
    if missing:
        raise ValueError(f"devices not in the netlist: {', '.join(sorted(missing))}")
    return "".join(out)


@dataclasses.dataclass
class Figures:
    driver: str
    condition: Condition
    folder: Path
    v_high: float | None = None      # V, settled high level of X
    v_low: float | None = None       # V, settled low level of X
    delay_rise: float | None = None  # s, X rising
    delay_fall: float | None = None  # s, X falling
    power: float | None = None       # W, the driver's own supply
    misses: list[str] = dataclasses.field(default_factory=list)
    settle: float | None = None      # the largest level movement of the settling checks over its tolerance
                                     # (above 1: never settles); None when the run did not switch

    @property
    def ok(self) -> bool:
        return not self.misses

    @property
    def swing(self) -> float | None:
        return None if self.v_high is None or self.v_low is None else self.v_high - self.v_low

    @property
    def delay_worst(self) -> float | None:
        """The worst edge: the greater of the rise and fall delays."""
        if self.delay_rise is None or self.delay_fall is None:
            return None
        return max(self.delay_rise, self.delay_fall)

    @property
    def load_energy(self) -> float | None:
        """CL * Vdd * Vout per transition (SPEC 2.5), J."""
        s = self.swing
        return None if s is None else self.condition.load * self.condition.supply * s


# times of the last periods (s): the source's rising edge k starts at T0 + k * PERIOD and moves X low
def _t_rise(k: int) -> float:
    return T0 + k * PERIOD


def _t_fall(k: int) -> float:
    return T0 + k * PERIOD + PERIOD / 2


LAST = PERIODS - 1          # index of the last period


def _measures(vdd: float) -> list[tuple[str, str]]:
    """(name, ngspice meas command) of every measurement, in order."""
    n = lambda t: f"{t * 1e9:.6g}n"   # noqa: E731
    last_fall_src, last_rise_src = _t_rise(LAST), _t_fall(LAST)     # X falls after the first, rises after the second
    p0 = T0 + (PERIODS - SETTLED_PERIODS) * PERIOD
    return [
        ("vh_prev", f"meas tran vh_prev find v(x) at={n(_t_rise(LAST))}"),
        ("vl_prev", f"meas tran vl_prev find v(x) at={n(_t_fall(LAST - 1))}"),
        ("vl", f"meas tran vl find v(x) at={n(_t_fall(LAST))}"),
        ("vh", f"meas tran vh find v(x) at={n(_t_rise(LAST + 1))}"),
        ("vl_early", f"meas tran vl_early find v(x) at={n(_t_fall(LAST) - SETTLE_SPAN)}"),
        ("vh_early", f"meas tran vh_early find v(x) at={n(_t_rise(LAST + 1) - SETTLE_SPAN)}"),
        ("ta_fall", f"meas tran ta_fall when v(a)={vdd / 2:.6g} fall=1 td={n(last_fall_src)}"),
        ("tx_fall", f"meas tran tx_fall when v(x)=$&vmid fall=1 td={n(last_fall_src)}"),
        ("ta_rise", f"meas tran ta_rise when v(a)={vdd / 2:.6g} rise=1 td={n(last_rise_src)}"),
        ("tx_rise", f"meas tran tx_rise when v(x)=$&vmid rise=1 td={n(last_rise_src)}"),
        ("q_drv", f"meas tran q_drv integ i(vdrv) from={n(p0)} to={n(_t_rise(PERIODS))}"),
    ]


def stimulus(vdd: float, ports: list[str], cell: str, load: float) -> list[str]:
    """SPEC 2.5's drive of one driver: the square-wave source, the input inverter on its own supply (vin),
    the driver on its own (vdrv) with its pins by name (A on a, X on x), and the load on x."""
    ng = lambda w: fingers(w, finger_max())   # noqa: E731
    node = {"A": "a", "X": "x", "VDD": "vdrv", "VSS": "0"}
    return [f"Vsrc src 0 PULSE(0 {vdd:g} {T0:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
            f"Vin vin 0 {vdd:g}",
            f"Vdrv vdrv 0 {vdd:g}",
            "* the input inverter of SPEC 2.5 (the paper's XIN0), on its own supply; fingers as ls_drv's",
            f"XPIN0 a src vin vin sg13_lv_pmos w={IN_INV['wp']:g}u l={IN_INV['l']:g}u ng={ng(IN_INV['wp'])} m=1",
            f"XNIN0 a src 0 0 sg13_lv_nmos w={IN_INV['wn']:g}u l={IN_INV['l']:g}u ng={ng(IN_INV['wn'])} m=1",
            f"Xdrv {' '.join(node[p] for p in ports)} {cell}",
            f"Cload x 0 {load:g}"]


def deck(driver: Driver, cond: Condition, netlist_file: str, ports: list[str], step: float = STEP) -> str:
    vdd = cond.supply
    t_end = _t_rise(PERIODS) + TAIL
    lines = spice.header(cond.corner, [netlist_file], f"Shwing driver bench (SPEC 2.5): {driver.name} at {cond.label}",
                         cond.vdd)
    lines += stimulus(vdd, ports, driver.cell, cond.load)
    lines += [f".tran {step:g} {t_end:g} 0 {step:g}",
              ".control",
              "run",
              "wrdata wave.txt v(src) v(a) v(x) i(vdrv)"]
    meas = _measures(vdd)
    lines += [cmd for _, cmd in meas[:6]]                  # the levels, then the middle of the swing
    lines.append("let vmid = (vh + vl) / 2")
    lines += [cmd for _, cmd in meas[6:]]
    lines += [f'echo "SHWING {name}=$&{name}"' for name, _ in meas]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


_RESULT = re.compile(r"^SHWING (\w+)=(\S*)\s*$")


def _read(output: str, names: list[str]) -> dict[str, float | None]:
    """The SHWING lines of a run's output; a failed measurement is None; a missing or unreadable result
    line raises BenchError."""
    known = set(names)
    got: dict[str, float | None] = {}
    for ln in output.splitlines():
        m = _RESULT.match(ln.strip())
        if m and m.group(1) in known:
            try:
                got[m.group(1)] = float(m.group(2)) if m.group(2) else None
            except ValueError:
                raise BenchError(f"unreadable result line: {ln.strip()}") from None
    missing = [n for n in names if n not in got]
    if missing:
        raise BenchError(f"no result line for {', '.join(missing)}")
    return got


def _netlist(driver: Driver, folder: Path) -> tuple[str, list[str]]:
    """The netlist file the deck includes and the driver's port order; raises BenchError when the netlist
    or its .subckt is missing or lacks a pin of PORTS."""
    if driver.text is not None:
        text, name = driver.text, f"{driver.cell}.spice"
        (folder / name).write_text(text)
        path = name
    else:
        if driver.netlist is None or not Path(driver.netlist).is_file():
            raise BenchError(f"{driver.name}: netlist not found: {driver.netlist}")
        text = Path(driver.netlist).read_text()
        if Path(driver.netlist).resolve().is_relative_to(pdk.kit().resolve()):
            path = str(driver.netlist)          # a kit file stays where the kit installs it
        else:
            try:
                path = spice.prepare_netlist(Path(driver.netlist), folder, driver.cell)
            except spice.SpiceError as exc:
                raise BenchError(f"{driver.name}: {exc}") from None
    ports = spice.subckt_ports(text, driver.cell)
    if ports is None:
        raise BenchError(f"{driver.name}: no .subckt {driver.cell} in {driver.netlist or 'its netlist'}")
    if sorted(ports) != sorted(PORTS):
        raise BenchError(f"{driver.name}: .subckt {driver.cell} ports {ports}, the bench needs {list(PORTS)}")
    return path, ports


def simulate(driver: Driver, cond: Condition, folder: Path, step: float = STEP) -> Figures:
    """One run; raises BenchError when it cannot run. Misses are in Figures.misses."""
    folder = spice.fresh_folder(folder)
    path, ports = _netlist(driver, folder)
    names = [n for n, _ in _measures(cond.supply)]
    try:
        r = _read(spice.run_ngspice(deck(driver, cond, path, ports, step), folder, names), names)
    except (spice.SpiceError, tools.ToolError) as exc:
        raise BenchError(str(exc)) from None
    if not (folder / "wave.txt").is_file():
        raise BenchError(f"ngspice wrote no waveform in {folder}")
    return judge_run(driver.name, cond, folder, r)


def judge_run(name: str, cond: Condition, folder: Path, r: dict) -> Figures:
    """Figures and misses from one run's measurements (names as in _measures)."""
    f = Figures(name, cond, Path(folder))
    vdd = cond.supply
    for k in ("vh_prev", "vl_prev", "vl", "vh", "vl_early", "vh_early", "q_drv"):
        if r.get(k) is None:
            raise BenchError(f"{name} {cond.label}: measurement {k} failed")
    f.v_high, f.v_low = r["vh"], r["vl"]
    f.power = -vdd * r["q_drv"] / (SETTLED_PERIODS * PERIOD)
    swing = f.swing
    if swing < -MIN_SWING * vdd:
        f.misses.append(f"does not follow A: X is {-swing * 1e3:.1f} mV lower after A rises than after it falls "
                        "(an inverting driver)")
        return f
    if swing < MIN_SWING * vdd:
        f.misses.append(f"does not switch: swing {swing * 1e3:.1f} mV (high {f.v_high:.3f} V, low {f.v_low:.3f} V; "
                        f"at least {MIN_SWING:.0%} of Vdd needed)")
        return f
    tol = SETTLE_TOL * swing
    settling = (("high", r["vh"], r["vh_prev"], "over the last period"),
                ("low", r["vl"], r["vl_prev"], "over the last period"),
                ("high", r["vh"], r["vh_early"], f"in the {SETTLE_SPAN * 1e12:g} ps before it is read"),
                ("low", r["vl"], r["vl_early"], f"in the {SETTLE_SPAN * 1e12:g} ps before it is read"))
    f.settle = max(abs(now - before) for _, now, before, _ in settling) / tol
    for what, now, before, when in settling:
        if abs(now - before) > tol:
            f.misses.append(f"never settles: {what} level moves {abs(now - before) * 1e3:.1f} mV {when} "
                            f"(at most {tol * 1e3:.1f} mV: {SETTLE_TOL:.0%} of the swing)")
    windows = {"fall": (_t_rise(LAST), _t_fall(LAST)), "rise": (_t_fall(LAST), _t_rise(LAST + 1))}
    for edge, (start, end) in windows.items():
        ta, tx = r.get(f"ta_{edge}"), r.get(f"tx_{edge}")
        if ta is None:
            f.misses.append(f"{edge} edge: the driver's input A does not cross Vdd/2")
            continue
        if tx is None or not start <= tx <= end:
            f.misses.append(f"{edge} edge: X does not cross the middle of its swing before the next input edge")
            continue
        if tx < ta:
            f.misses.append(f"{edge} edge: X crosses the middle of its swing {(ta - tx) * 1e12:.1f} ps before A "
                            "crosses Vdd/2")
            continue
        setattr(f, f"delay_{edge}", tx - ta)
    return f


def workers_default() -> int:
    """The cores this process may use (a taskset limit counts), at least one."""
    return max(1, len(os.sched_getaffinity(0)))


def simulate_many(jobs: list[tuple[Driver, Condition, Path]], workers: int | None = None,
                  step: float = STEP) -> list[Figures | BenchError]:
    """Run the jobs, at most `workers` at a time (default and ceiling: the cores this process may use);
    each result is Figures or the BenchError that stopped that run, in the jobs' order."""
    cap = workers_default()
    n = max(1, min(workers or cap, cap))

    def one(job):
        try:
            return simulate(*job, step=step)
        except BenchError as exc:
            return exc

    with concurrent.futures.ThreadPoolExecutor(max_workers=n) as ex:
        return list(ex.map(one, jobs))
