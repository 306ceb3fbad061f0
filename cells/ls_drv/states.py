"""ls_drv's node states against "Adaptive Low/High Voltage Swing CMOS Driver for On-Chip Interconnects",
Section III: one ngspice run of the schematic (cells/ls_drv/ls_drv.spice, read at run time, so any
widths) at typ under the bench conditions of SPEC 2.5 (500 MHz square wave with 100 ps edges, through
the input inverter Wp 10 / Wn 5 um, 5 pF on X), every named node read at four instants of the last
period:

- low:  settled low output, read as the source starts its falling edge (A still low);
- l2h:  the low-to-high transition, when X crosses the middle of its settled swing upwards;
- high: settled high output, read as the source starts its rising edge (A still high);
- h2l:  the high-to-low transition, when X crosses the middle of its settled swing downwards.

Readings. Full-swing nodes (A, ou1-3, od1-3, of1) and gu, gd: high above HIGH_FRAC * Vdd, low below
LOW_FRAC * Vdd, mid between; gu and gd are also marked "=X" within DIODE_TOL of X (the diode-connected
pair sets them there). X swings between about Vtn and Vdd - |Vtp|: high above XHIGH_FRAC * Vdd, low
below XLOW_FRAC * Vdd, mid between. A device is on when its Vgs (Vsg for a PMOS) exceeds the threshold
of its type, its source taken as the terminal nearer its rail (the higher for a PMOS, the lower for an NMOS). The
thresholds are measured in the same run: the gate voltage at which a W 1 / L 0.13 um device of the
kit, source and bulk on its rail, carries VT_CURRENT * W / L at |Vds| = Vdd / 2 (a DC sweep after the
transient).

The pulses: ou2's time above HIGH_FRAC * Vdd after A rises and od2's time below LOW_FRAC * Vdd after
A falls must be above zero, and each pulse must end (ou2 back below LOW_FRAC * Vdd, od2 back above
HIGH_FRAC * Vdd) at least SETTLE_SPAN (the bench's settling span) before the next settled reading; the
paper gives no figure for "briefly".

`PYTHONPATH=. python3 cells/ls_drv/states.py [NETLIST [FOLDER]]` prints the table and exits 1 when a
state the paper states is not met; simulate() returns the readings, checks() the paper's states against
them (tests/test_states.py).
"""
from __future__ import annotations

import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

from shwing import BUILD_DIR, CELLS_DIR, ROOT, spice
from shwing.drvbench import EDGE, IN_INV, PERIOD, PORTS, SETTLE_SPAN, STEP, T0, stimulus

CELL = "ls_drv"
NETLIST = CELLS_DIR / CELL / "ls_drv.spice"
FOLDER = BUILD_DIR / "ls_drv_states"
CORNER = "typ"
LOAD = 5e-12               # F (SPEC 2.5, the larger load)
PERIODS = 4                # whole periods simulated; the last one is read
HIGH_FRAC, LOW_FRAC = 2 / 3, 1 / 3      # full-swing nodes, gu, gd
XHIGH_FRAC, XLOW_FRAC = 0.55, 0.45      # X: a band of 10 % of Vdd about the middle of the rails is mid
DIODE_TOL = 0.05           # V: gu / gd (the gates of MU10 / MD10) this close to X are read as set by the diode pair
VT_CURRENT = 100e-9        # A per square: the constant-current threshold's drain current

NODES = ("A", "X", "ou1", "ou2", "ou3", "od1", "od2", "od3", "of1", "gu", "gd")
INSTANTS = ("low", "l2h", "high", "h2l")
TITLES = {"low": "settled low", "l2h": "low-to-high (X mid)", "high": "settled high", "h2l": "high-to-low (X mid)"}
# the devices whose on / off state is read; their terminals are read from the netlist (terminals())
DEVICES = ("MU7", "MU8", "MU10", "MU11", "MD7", "MD8", "MD10", "MD11")

# What Section III states, with the sentence each rests on: (instant, node or device) -> (state, sentence).
LOW_S = ("Low output: For output in low state we have inn=out=low, ou1=high, and ou2=low, MU7, MU10, and MU11 "
         "off, and MU8 on.")
L2H_S = ("Low-to-high transition at the output: After a low-to-high transition at inn, due to delay in the "
         "feedback loop (XIF1), ou1, and ou3 will go low, and ou2 will go high briefly. This causes MU7, and "
         "consequently MU10 to turn on")
L2H_END = ("The feedback loop eventually turns ou3 and ou2 to either steady state values of high and low, "
           "respectively, turning MU7 off")
MU11_S = "However, transistor MU11 which was turned on when out went low will remain on"
HIGH_S = ("High output: For output in high state we have inn=out=high, od1=low, and ou2=high, MD7, MD10, and "
          "MD11 off, and MD8 on.")
HIGH_OD2 = HIGH_S + " [ou2=high read as od2=high: notes.md, point 7]"
H2L_S = ("High-to-low transition at the output: After a high-to-low transition at inn, due to delay in the "
         "feedback loop (XIF1), od1, and od3 will go high, and od2 will go low briefly. This causes MD7, and "
         "consequently MD10 to turn on")
H2L_END = ("The feedback loop eventually turns od3 and od2 to their steady state values of low and high, "
           "respectively, turning MD7 off")
MD11_S = "However, transistor MD11 which was turned on when out went high will remain on"
PAPER: dict[tuple[str, str], tuple[str, str]] = {
    ("low", "A"): ("low", LOW_S), ("low", "X"): ("low", LOW_S), ("low", "ou1"): ("high", LOW_S),
    ("low", "ou2"): ("low", LOW_S), ("low", "MU7"): ("off", LOW_S), ("low", "MU10"): ("off", LOW_S),
    ("low", "MU11"): ("off", LOW_S), ("low", "MU8"): ("on", LOW_S),
    ("low", "od3"): ("low", H2L_END), ("low", "od2"): ("high", H2L_END), ("low", "MD7"): ("off", H2L_END),
    ("low", "MD11"): ("on", MD11_S),
    ("l2h", "ou1"): ("low", L2H_S), ("l2h", "ou3"): ("low", L2H_S), ("l2h", "ou2"): ("high", L2H_S),
    ("l2h", "MU7"): ("on", L2H_S), ("l2h", "MU10"): ("on", L2H_S), ("l2h", "MU11"): ("on", MU11_S),
    ("high", "A"): ("high", HIGH_S), ("high", "X"): ("high", HIGH_S), ("high", "od1"): ("low", HIGH_S),
    ("high", "od2"): ("high", HIGH_OD2), ("high", "MD7"): ("off", HIGH_S), ("high", "MD10"): ("off", HIGH_S),
    ("high", "MD11"): ("off", HIGH_S), ("high", "MD8"): ("on", HIGH_S),
    ("high", "ou3"): ("high", L2H_END), ("high", "ou2"): ("low", L2H_END), ("high", "MU7"): ("off", L2H_END),
    ("high", "MU11"): ("on", MU11_S),
    ("h2l", "od1"): ("high", H2L_S), ("h2l", "od3"): ("high", H2L_S), ("h2l", "od2"): ("low", H2L_S),
    ("h2l", "MD7"): ("on", H2L_S), ("h2l", "MD10"): ("on", H2L_S), ("h2l", "MD11"): ("on", MD11_S),
}
PULSES = {"ou2": ("high", L2H_S), "od2": ("low", H2L_S)}      # node -> (its pulse's level, sentence)


@dataclasses.dataclass
class States:
    netlist: Path
    folder: Path
    vdd: float
    devices: dict[str, tuple[str, str, str, str]]  # device -> (type "n" / "p", gate, drain, source), as wired
    vt: dict[str, float]                         # "n", "p" -> V (magnitude)
    times: dict[str, float | None]               # instant -> s (None: X never crossed its mid level)
    volts: dict[str, dict[str, float] | None]    # instant -> node -> V
    pulses: dict[str, tuple[float, float]]       # ou2 / od2 -> (width, its end before the settled reading), s

    def node(self, inst: str, name: str) -> str:
        v, vdd = self.volts[inst][name], self.vdd
        hi, lo = (XHIGH_FRAC, XLOW_FRAC) if name == "X" else (HIGH_FRAC, LOW_FRAC)
        word = "high" if v > hi * vdd else "low" if v < lo * vdd else "mid"
        if name in ("gu", "gd") and abs(v - self.volts[inst]["X"]) < DIODE_TOL:
            word += " =X"
        return word

    def vgs(self, inst: str, dev: str) -> float:
        """Vgs of an NMOS, Vsg of a PMOS (V): positive turns it on."""
        kind, gate, a, b = self.devices[dev]
        v = dict(self.volts[inst], VDD=self.vdd, VSS=0.0)
        if kind == "p":
            return max(v[a], v[b]) - v[gate]
        return v[gate] - min(v[a], v[b])

    def device(self, inst: str, dev: str) -> str:
        return "on" if self.vgs(inst, dev) > self.vt[self.devices[dev][0]] else "off"

    def diode(self, inst: str, dev: str) -> bool:
        """The device's gate within DIODE_TOL of X (MU10 / MD10 set by their diode pair)."""
        gate = self.devices[dev][1]
        return gate in self.volts[inst] and abs(self.volts[inst][gate] - self.volts[inst]["X"]) < DIODE_TOL

    def state(self, inst: str, name: str) -> str | None:
        """The reading of a node (high / low / mid) or device (on / off); None with no reading."""
        if self.volts[inst] is None:
            return None
        return self.device(inst, name) if name in DEVICES else self.node(inst, name).split()[0]


def terminals(text: str) -> dict[str, tuple[str, str, str, str]]:
    """(type, gate, drain, source) of each of DEVICES, from its instance line X<name> in .subckt ls_drv
    (drain gate source bulk model); each terminal must be a node of NODES or a rail."""
    known = {n.lower(): n for n in NODES + ("VDD", "VSS")}
    lines = spice.subckt_body(text, CELL)
    if lines is None:
        raise spice.SpiceError(f"no .subckt {CELL}")
    body = {tok[0][1:].upper(): tok for tok in (ln.split() for ln in lines) if len(tok) >= 6 and tok[0][0] in "xX"}
    out = {}
    for dev in DEVICES:
        tok = body.get(dev)
        if tok is None or tok[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise spice.SpiceError(f"no X{dev} sg13_lv MOS line in .subckt {CELL}")
        d, g, s = (known.get(n.lower()) for n in tok[1:4])
        if None in (d, g, s):
            raise spice.SpiceError(f"X{dev}: a terminal of {tok[1:4]} is not a node this script reads")
        out[dev] = ("p" if tok[5] == "sg13_lv_pmos" else "n", g, d, s)
    return out


def deck(netlist_file: str, ports: list[str]) -> str:
    vdd = spice.CORNERS[CORNER].vdd
    vecs = " ".join(["v(a)", "v(x)"] + [f"v(xdrv.{n})" for n in NODES[2:]])
    i_vt = VT_CURRENT / 0.13
    lines = spice.header(CORNER, [netlist_file], f"ls_drv node states, {LOAD * 1e12:g} pF")
    lines += stimulus(vdd, ports, CELL, LOAD)
    lines += ["* threshold devices, W 1 um, L 0.13 um, apart from the driver: swept after the transient",
              f"Vtdn tdn 0 {vdd / 2:g}", "Vtgn tgn 0 0", "XTN tdn tgn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
              f"Vtdp tdp 0 {-vdd / 2:g}", "Vtgp tgp 0 0", "XTP tdp tgp 0 0 sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
              f".tran {STEP:g} {T0 + PERIODS * PERIOD + EDGE:g} 0 {STEP:g}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata states.txt {vecs}",
              f"dc Vtgn 0 {vdd:g} 0.001", f"meas dc vtn when i(vtdn)={-i_vt:.6g}", 'echo "SHWING vtn=$&vtn"',
              f"dc Vtgp 0 {-vdd:g} -0.001", f"meas dc vtp when i(vtdp)={i_vt:.6g}", 'echo "SHWING vtp=$&vtp"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _v(x: float) -> str:
    """A voltage to the millivolt, without a sign on zero."""
    return f"{round(x, 3) + 0.0:.3f}"


def _crossing(t: np.ndarray, y: np.ndarray, level: float, t0: float, t1: float, rising: bool) -> float | None:
    """The first time in [t0, t1] at which y crosses level in the given direction (linear between samples)."""
    idx = np.nonzero((t >= t0) & (t <= t1))[0]
    for i, j in zip(idx[:-1], idx[1:]):
        if (y[i] < level <= y[j]) if rising else (y[i] > level >= y[j]):
            return float(t[i] + (level - y[i]) * (t[j] - t[i]) / (y[j] - y[i]))
    return None


def _pulse(t: np.ndarray, y: np.ndarray, t0: float, t1: float, on, back) -> tuple[float, float]:
    """(time within [t0, t1] for which on(y) holds, time from the last sample where back(y) fails to t1)."""
    w = (t >= t0) & (t <= t1)
    held = w & on(y)
    width = float(np.sum(np.diff(t)[held[:-1] & held[1:]]))
    out = np.nonzero(w & ~back(y))[0]
    end = t1 - float(t[out[-1]]) if len(out) else t1 - t0
    return width, end


def _read_vt(log: str) -> dict[str, float]:
    out = {}
    for kind in ("n", "p"):
        m = re.search(rf"^SHWING vt{kind}=(\S+)\s*$", log, re.M)
        try:
            out[kind] = abs(float(m.group(1)))
        except (AttributeError, ValueError):
            raise spice.SpiceError(f"no threshold reading (SHWING vt{kind}=) in ngspice's output") from None
    return out


def simulate(netlist: Path = NETLIST, folder: Path = FOLDER) -> States:
    """One ngspice run of the netlist's ls_drv; raises spice.SpiceError when it cannot run or be read."""
    folder = spice.fresh_folder(folder)
    name = spice.prepare_netlist(Path(netlist), folder, CELL)
    text = (folder / name).read_text()
    ports = spice.subckt_ports(text, CELL)
    devices = terminals(text)
    if ports is None or sorted(ports) != sorted(PORTS):
        raise spice.SpiceError(f".subckt {CELL} ports {ports}, want {' '.join(PORTS)}")
    spice.run_deck(deck(name, ports), folder)
    vt = _read_vt((folder / "ngspice.log").read_text())
    wave = folder / "states.txt"
    if not wave.is_file():
        raise spice.SpiceError(f"ngspice wrote no waveform in {folder}")
    names = [n.lower() for n in wave.read_text().splitlines()[0].split()]
    want = ["time", "v(a)", "v(x)"] + [f"v(xdrv.{n})" for n in NODES[2:]]
    if names != want:
        raise spice.SpiceError(f"{wave}: columns {names}, want {want}")
    data = np.loadtxt(wave, skiprows=1)
    t = data[:, 0]
    col = {n: data[:, 1 + i] for i, n in enumerate(NODES)}
    vdd = spice.CORNERS[CORNER].vdd
    k = PERIODS - 1
    t_fall, t_rise, t_next = T0 + k * PERIOD, T0 + k * PERIOD + PERIOD / 2, T0 + (k + 1) * PERIOD
    # the source rises at t_fall (A falls, X falls) and falls at t_rise (A rises, X rises)
    at = lambda n, when: float(np.interp(when, t, col[n]))   # noqa: E731
    mid_up = (at("X", t_rise) + at("X", t_next)) / 2          # the middle of the swing for each edge
    mid_down = (at("X", t_fall) + at("X", t_rise)) / 2
    times = {"low": t_rise, "l2h": _crossing(t, col["X"], mid_up, t_rise, t_next, True),
             "high": t_next, "h2l": _crossing(t, col["X"], mid_down, t_fall, t_rise, False)}
    volts = {i: None if times[i] is None else {n: at(n, times[i]) for n in NODES} for i in INSTANTS}
    hi, lo = HIGH_FRAC * vdd, LOW_FRAC * vdd
    pulses = {"ou2": _pulse(t, col["ou2"], t_rise, t_next, lambda y: y > hi, lambda y: y < lo),
              "od2": _pulse(t, col["od2"], t_fall, t_rise, lambda y: y < lo, lambda y: y > hi)}
    return States(Path(netlist), folder, vdd, devices, vt, times, volts, pulses)


def checks(s: States) -> dict[tuple[str, str], tuple[bool, str]]:
    """(instant, node or device) or ("pulse", node) -> (passed, message), for every state Section III
    states and for the pulses of ou2 and od2."""
    out = {}
    for (inst, name), (want, sentence) in PAPER.items():
        got = s.state(inst, name)
        where = f"{name} at {TITLES[inst]}"
        if got is None:
            out[inst, name] = (False, f"{where}: no reading, X does not cross the middle of its swing; the "
                                      f"paper states {want}: \"{sentence}\"")
            continue
        fig = f"Vgs {_v(s.vgs(inst, name))} V" if name in DEVICES else f"{_v(s.volts[inst][name])} V"
        out[inst, name] = (got == want,
                           f"{where}: simulated {got} ({fig}), the paper states {want}: \"{sentence}\"")
    for node, (word, sentence) in PULSES.items():
        width, end = s.pulses[node]
        ok = width > 0 and end >= SETTLE_SPAN
        out["pulse", node] = (ok, f"{node} pulse: {word} for {width * 1e12:.0f} ps, back {end * 1e12:.0f} ps "
                                  f"before the settled reading (brief: above 0 ps, back at least "
                                  f"{SETTLE_SPAN * 1e12:.0f} ps before): \"{sentence}\"")
    return out


def table(s: States) -> str:
    """Node by node: the simulated reading and voltage at each instant, the paper's stated state beside it."""
    rows = ["| node | " + " | ".join(f"{TITLES[i]} | paper" for i in INSTANTS) + " |",
            "|---|" + "---|---|" * len(INSTANTS)]
    for n in NODES + tuple(DEVICES):
        cells = []
        for i in INSTANTS:
            if s.volts[i] is None:
                cells.append("no reading")
            elif n in DEVICES:
                diode = " =X" if n in ("MU10", "MD10") and s.diode(i, n) else ""
                cells.append(f"{s.device(i, n)}{diode} ({_v(s.vgs(i, n))} V)")
            else:
                cells.append(f"{s.node(i, n)} {_v(s.volts[i][n])} V")
            cells.append(PAPER.get((i, n), ("—",))[0])
        rows.append(f"| {n} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def report(s: States) -> str:
    vdd = s.vdd
    when = ", ".join(f"{TITLES[i]} " + ("none" if s.times[i] is None else f"{s.times[i] * 1e9:.3f} ns")
                     for i in INSTANTS)
    res = checks(s)
    bad = [m for ok, m in res.values() if not ok]
    path = s.netlist.resolve()
    path = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    lines = [f"ls_drv node states: {path}; {CORNER} ({vdd:g} V), {LOAD * 1e12:g} pF, {1e-6 / PERIOD:g} MHz, "
             f"{EDGE * 1e12:g} ps edges, input inverter Wp {IN_INV['wp']:g} / Wn {IN_INV['wn']:g} um",
             f"instants (period {PERIODS} of {PERIODS}): {when}",
             f"readings: A, ou*, od*, of1, gu, gd high > {HIGH_FRAC * vdd:.3f} V, low < {LOW_FRAC * vdd:.3f} V "
             f"(gu, gd '=X' within {DIODE_TOL * 1e3:.0f} mV of X); X high > {XHIGH_FRAC * vdd:.3f} V, "
             f"low < {XLOW_FRAC * vdd:.3f} V; a device is on when its Vgs (Vsg for a PMOS, in brackets) exceeds "
             f"Vtn {s.vt['n']:.3f} V / |Vtp| {s.vt['p']:.3f} V, measured in this run; MU10 / MD10 '=X' when "
             f"diode-connected",
             "", table(s), ""]
    for node, (word, _) in PULSES.items():
        width, end = s.pulses[node]
        lines.append(f"pulse {node}: {word} for {width * 1e12:.0f} ps, back {end * 1e12:.0f} ps before the "
                     f"settled reading (brief: back at least {SETTLE_SPAN * 1e12:.0f} ps before)")
    lines.append(f"paper's states: {len(res) - len(bad)} of {len(res)} as stated"
                 + "".join(f"\nMISS {m}" for m in bad))
    return "\n".join(lines)


if __name__ == "__main__":
    args = sys.argv[1:]
    st = simulate(Path(args[0]) if args else NETLIST, Path(args[1]) if len(args) > 1 else FOLDER)
    print(report(st))
    sys.exit(0 if all(ok for ok, _ in checks(st).values()) else 1)
