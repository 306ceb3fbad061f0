"""Characterization of a one-input, one-output combinational cell of either sense (an inverter:
negative_unate; a buffer: positive_unate) for Liberty, with ngspice on a given netlist at the corners of
shwing.spice.CORNERS, in the conventions of the kit's own Liberty files (SPEC 2.9).

The cell: a Shwing cell's pins, function, drive and footprint come from its cell.toml (shwing_cell); a
kit cell's from the kit's files where they lie (kit_cell): pin directions, function, its own index_2
and cell_footprint from the kit's Liberty file of the corner, power and ground from the .subckt of
the kit's netlist (kit_netlist), whose port order differs from Shwing's. Instances are wired by port
name. The sense is read from the function (f(0), f(1)).

Read from the kit's Liberty file of the same corner, never retyped (kit_conventions): the delay and
slew thresholds, slew_derate_from_library, units, and the 7 x 7 index of the template
TIMING_DELAY_7x7ds1 (index_1: input transition, the same for every cell). index_2 (load): a kit cell
uses its own (the kit scales the template's index_2, all but its first point, by the cell's drive:
inv_2 x 2, buf_8 x 8); a Shwing cell uses the same rule with `drive` from cell.toml's [liberty] table
(ls_inv: 1, as the kit's inv_1, whose pull-up it about matches: 1.20 against 1.12 um).

How the kit's tables are reproduced, and how that was decided. Every choice below was made on ONE
cell and corner, sg13g2_inv_1 at typ from the kit's netlist, comparing all 49 points of each kit table
(scratch runs under build/, 2026-12-17, not kept); the other cells and corners (inv_2, buf_8, slow) were
not used to choose and are the check (shwing.gates.kitchar, views/kitchar.md):
- input edge: tried (1) a linear ramp with its 20-80 % time equal to the index: delays 0.88 to 1.05 of
  the kit's, transitions 0.79 to 1.09; (2) a curved edge, the output edge of the kit's sg13g2_inv_1
  (driven by a linear ramp of index_1[1] into index_2[1] of the template, a capacitor), normalized and
  scaled in time so its 20-80 % time is the index: delays 0.975 to 1.020, transitions 0.958 to 1.036;
  (3) a tanh edge with its 20-80 % time equal to the index: delays 0.93 to 1.00, transitions 0.91 to
  1.02; a linear ramp with its 10-90 % time equal to the index was set up, but its decks stopped in
  ngspice ("Timestep too small") and it was not compared. Kept: (2), the waveform model
  (SHAPE_CELL, SHAPE_SLEW_INDEX, SHAPE_LOAD_INDEX), one per corner, the same for every cell;
- transitions: the output's 20-80 % time (the file's slew thresholds) / derate; tried against a
  10-90 % time x 0.75 (1.06 to 1.20 of the kit's with edge (2)); kept the file's thresholds;
- internal energy: per window (one input edge) the energy from the cell's VDD source, less the static
  power over the window, less C_load * Vdd * (output change) on the window whose output rises. The
  sum over a cycle matched the kit's rise_power + fall_power (0.97 to 1.03 at loads up to 0.039 pF; at
  larger loads the kit's figures fall to 0.68 of it and jump from point to point). Split: tried each
  edge's own supply energy (fall near zero or below: unlike the kit), the mean of VDD's and VSS's
  energy per edge (at [0,0] 1.04 of the kit's rise and 0.95 of its fall) and half the cycle each (at
  [0,0] 1.01 and 0.98; within 3 % of both where the cycle matches); kept half the cycle:
  rise_power = fall_power;
- pin capacitance: the charge into the input between its slew-threshold crossings over Vdd times
  the thresholds' span, at the cell's greatest load (index_2[-1]) and every table slew: there the
  output moves least while the input switches (at small loads and slow edges the window takes in the
  Miller charge of the output's swing, up to 1.6 x); rise_/fall_capacitance is the mean over the
  slews, the _range their least and greatest, capacitance the mean of rise and fall. Tried on inv_1
  typ: windows 2-98, 10-90, 20-80, 30-70 and 40-60 % (at the fastest slew 2.73 to 2.86 fF rise, none
  near the kit's least, 2.58); the fastest slew over every load (rise 0.951 of the kit's, range's
  greatest 0.884) and the greatest load over every slew (rise 0.990, greatest 0.994, least 1.06):
  kept the last. The range's least misses (UNMET.md, SPEC 2.9);
- leakage: per state, the power every source delivers to the cell (Vdd * I_VDD + V_A * I_A: with the
  input high its gate leakage is included); supply current alone gave 0.66 of the kit's "A&!Y" at typ,
  with the input's 0.96. States written as the kit writes them (input high first: "A&!Y", "!A&Y" for
  an inverter, "A&X", "!A&!X" for a buffer); cell_leakage_power is their mean.

SPEC 2.2 names a time tolerance (5 % or 2 ps); the reproduction uses 5 % for the other entry types.

What is simulated (at most two ngspice runs at a time, each in its own folder, one thread): per corner
one waveform-model deck, one deck per load (one instance per input slew: the input rises at T0, falls
at T1, the run ends at T2, each edge followed by a settle time growing with load / drive), one leakage
deck. Every window must end with the output within SETTLED of its rail, else the run fails.
"""
from __future__ import annotations

import dataclasses
import functools
import re
import tomllib
from pathlib import Path

import numpy as np

from shwing import CELLS_DIR, pdk, spice
from shwing.views import libparse

INDEX_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
T0 = 0.2e-9                        # s, first input edge starts
STEP = 1e-12                       # s, ngspice's largest time step (fixed, for determinism and resolution)
SETTLE_BASE = 2e-9                 # s, settle time after an edge, plus SETTLE_PER_F * load / drive
SETTLE_PER_F = 25e-9 / 1e-12       # s per F (25 ns per pF at drive 1)
SETTLED = 1e-3                     # the output must be within this fraction of Vdd of its rail at the
                                   # end of each window, else the run fails
LEAK_WINDOW = 0.1e-9               # s, averaging window for static supply power
SHAPE_CELL = "sg13g2_inv_1"        # the waveform model: this kit cell's output edge ...
SHAPE_SLEW_INDEX = 1               # ... driven by a linear ramp of index_1[1] ...
SHAPE_LOAD_INDEX = 1               # ... into a capacitor of the template's index_2[1]
SHAPE_SETTLE = 3e-9                # s, settle time after each edge of the waveform model's run
SHAPE_DONE = 1e-3                  # an edge is over when within this fraction of its swing of the end
SHAPE_POINTS = 101                 # points of the normalized waveform
PWL_GRID = 0.01                    # ps, grid of the input sources' PWL times
CAP_LOAD_INDEX = -1                # pin capacitance is read at index_2[-1], the greatest load


class CharError(ValueError):
    pass


@functools.lru_cache(maxsize=None)
def kit_conventions(corner: str) -> dict:
    """Thresholds, derate, units and the template's index values from the kit's Liberty file."""
    lib = _kit_lib(corner)
    keys = ["input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
            "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
            "nom_voltage", "nom_temperature", "nom_process"]
    conv = {k: lib.num(k) for k in keys}
    units = {}
    for k in ("time_unit", "leakage_power_unit", "voltage_unit", "current_unit", "pulling_resistance_unit"):
        units[k] = lib.attr(k)
    cap = lib.attr("capacitive_load_unit")
    if not isinstance(cap, list) or len(cap) != 2:
        raise libparse.LibertyError("kit Liberty: capacitive_load_unit unreadable")
    units["capacitive_load_unit"] = cap
    conv["units"] = units
    conv["scale"] = {"time": _unit(units["time_unit"], "s"),
                     "cap": float(cap[0]) * _cap_prefix(cap[1]),
                     "leak": _unit(units["leakage_power_unit"], "W"),
                     "volt": _unit(units["voltage_unit"], "V")}
    conv["scale"]["energy"] = conv["scale"]["cap"] * conv["scale"]["volt"] ** 2
    tm = libparse.templates(lib)
    for name in (INDEX_TEMPLATE, POWER_TEMPLATE):
        if name not in tm:
            raise libparse.LibertyError(f"kit Liberty has no template {name}")
    conv["slews"] = libparse.floats(tm[INDEX_TEMPLATE].attr("index_1"))
    conv["loads"] = libparse.floats(tm[INDEX_TEMPLATE].attr("index_2"))
    conv["power_index"] = (libparse.floats(tm[POWER_TEMPLATE].attr("index_1")),
                           libparse.floats(tm[POWER_TEMPLATE].attr("index_2")))
    return conv


@functools.lru_cache(maxsize=None)
def _kit_lib(corner: str) -> libparse.Group:
    path = spice.kit_liberty(corner)
    if not path.is_file():
        raise CharError(f"kit Liberty file not found: {path}")
    return libparse.parse_file(path)


def kit_netlist() -> Path:
    """The kit's standard-cell netlist, read where it lies."""
    return pdk.stdcell_spice()


_PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _prefix(p: str, whole: str) -> float:
    if p not in _PREFIX:
        raise libparse.LibertyError(f"unit not understood: {whole!r}")
    return _PREFIX[p]


def _unit(text: str, base: str) -> float:
    m = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]*)\s*", str(text))
    if not m or not m.group(2).endswith(base):
        raise libparse.LibertyError(f"unit not understood: {text!r}")
    return float(m.group(1)) * _prefix(m.group(2)[:-len(base)], text)


def _cap_prefix(unit: str) -> float:
    u = str(unit).strip().lower()
    if not u.endswith("f"):
        raise libparse.LibertyError(f"capacitance unit not understood: {unit!r}")
    return _prefix(u[:-1], unit)


def cell_toml(cell: str) -> dict:
    with open(CELLS_DIR / cell / "cell.toml", "rb") as fh:
        return tomllib.load(fh)


def slew_seconds(slew_lib: float, conv: dict) -> float:
    """The slew_lower..slew_upper time in seconds of a table slew given in library units. Liberty's
    convention: the time between the slew thresholds is the table value times slew_derate_from_library."""
    return slew_lib * conv["scale"]["time"] * conv["slew_derate_from_library"]


# ---------------------------------------------------------------------------------------------------
# the cell

@dataclasses.dataclass(frozen=True)
class CellSpec:
    """What the characterizer needs of a cell (signal pins, supplies, function, loads, footprint)."""
    name: str
    input: str
    output: str
    power: str
    ground: str
    function: str                  # Liberty syntax
    sense: str                     # negative_unate | positive_unate
    loads: tuple                   # index_2 in library units
    footprint: str
    kit: bool = False

    def states(self) -> list[tuple[str, int, int]]:
        """The leakage states as the kit writes them, input high first: (when, input level, output level)."""
        out = []
        for a in (1, 0):
            y = a if self.sense == "positive_unate" else 1 - a
            out.append((f"{'' if a else '!'}{self.input}&{'' if y else '!'}{self.output}", a, y))
        return out


def sense_of(function: str, pin: str) -> str:
    """negative_unate or positive_unate of a one-input function (read by evaluating it at 0 and 1)."""
    from shwing.views import verilog as vview
    tree = vview.parse_function(function)
    f0, f1 = (vview.evaluate(tree, {pin: v}) for v in (0, 1))
    if (f0, f1) == (1, 0):
        return "negative_unate"
    if (f0, f1) == (0, 1):
        return "positive_unate"
    raise CharError(f"function {function!r} of {pin} is not an inverter or a buffer")


def drive_loads(conv: dict, drive: float) -> tuple:
    """The kit's rule for a cell's index_2: the template's, all but its first point times the drive."""
    base = conv["loads"]
    return tuple([base[0]] + [round(x * drive, 9) for x in base[1:]])


def shwing_cell(cell: str, corner: str = "typ") -> CellSpec:
    """A Shwing cell from its cell.toml (pins, function, [liberty] drive and footprint)."""
    t = cell_toml(cell)
    if len(t.get("inputs", [])) != 1 or len(t.get("outputs", [])) != 1:
        raise CharError(f"{cell}: this characterizer handles one input and one output")
    lt = t.get("liberty")
    if not lt or "drive" not in lt or "footprint" not in lt:
        raise CharError(f"{cell}: cell.toml has no [liberty] drive and footprint")
    a, y = t["inputs"][0], t["outputs"][0]
    return CellSpec(cell, a, y, t["power"], t["ground"], t["function"], sense_of(t["function"], a),
                    drive_loads(kit_conventions(corner), float(lt["drive"])), str(lt["footprint"]))


def kit_cell(cell: str, corner: str = "typ") -> CellSpec:
    """A kit cell from the kit's Liberty file of the corner and the .subckt of the kit's netlist."""
    lib = _kit_lib(corner)
    c = lib.find("cell", cell)
    if c is None:
        raise CharError(f"no cell {cell} in {spice.kit_liberty(corner).name}")
    ins = [p.name for p in c.all("pin") if p.attr("direction") == "input"]
    outs = [p for p in c.all("pin") if p.attr("direction") == "output"]
    if len(ins) != 1 or len(outs) != 1:
        raise CharError(f"{cell}: this characterizer handles one input and one output")
    y = outs[0]
    timing = y.find("timing")
    if timing is None or timing.find("cell_rise") is None:
        raise CharError(f"{cell}: no timing arc in the kit's Liberty file")
    tab = libparse.table(timing.find("cell_rise"), libparse.templates(lib))
    netlist = kit_netlist()
    if not netlist.is_file():
        raise CharError(f"kit netlist not found: {netlist}")
    ports = spice.subckt_ports(netlist.read_text(), cell)
    if ports is None:
        raise CharError(f"no .subckt {cell} in {netlist}")
    supplies = [p for p in ports if p not in (ins[0], y.name)]
    if sorted(supplies) != ["VDD", "VSS"]:
        raise CharError(f".subckt {cell}: supply ports {supplies} are not VDD and VSS")
    fn = y.attr("function")
    return CellSpec(cell, ins[0], y.name, "VDD", "VSS", fn, sense_of(fn, ins[0]), tuple(tab.index_2),
                    str(c.attr("cell_footprint")), kit=True)


# ---------------------------------------------------------------------------------------------------
# the waveform model

def _shape_deck(corner: str, conv: dict) -> tuple[str, float, float]:
    """The kit's SHAPE_CELL, from the kit's netlist, drives a capacitor of the template's
    index_2[SHAPE_LOAD_INDEX] from a linear ramp whose slew-threshold time is index_1[SHAPE_SLEW_INDEX].
    Returns the deck, the time its second window starts and its end."""
    vdd = spice.CORNERS[corner].vdd
    sc = conv["scale"]
    span_r = (conv["slew_upper_threshold_pct_rise"] - conv["slew_lower_threshold_pct_rise"]) / 100
    span_f = (conv["slew_upper_threshold_pct_fall"] - conv["slew_lower_threshold_pct_fall"]) / 100
    s = slew_seconds(conv["slews"][SHAPE_SLEW_INDEX], conv)
    tr, tf = s / span_r, s / span_f
    t1 = _whole_ps(T0 + tr + SHAPE_SETTLE)
    t2 = _whole_ps(t1 + tf + SHAPE_SETTLE)
    load = conv["loads"][SHAPE_LOAD_INDEX] * sc["cap"]
    text = kit_netlist().read_text()
    ports = spice.subckt_ports(text, SHAPE_CELL)
    if ports is None:
        raise spice.SpiceError(f"no .subckt {SHAPE_CELL} in {kit_netlist()}")
    node = {"A": "a0", "Y": "w", "VDD": "vdd0", "VSS": "0"}
    lines = spice.header(corner, [f"{SHAPE_CELL}_netlist.spice"], f"input waveform model from {SHAPE_CELL}")
    lines += [f"VD0 vdd0 0 {vdd:g}",
              f"VA0 a0 0 PWL(0 0 {T0:.6e} 0 {T0 + tr:.6e} {vdd:g} {t1:.6e} {vdd:g} {t1 + tf:.6e} 0)",
              f"X0 " + " ".join(node[p] for p in ports) + f" {SHAPE_CELL}",
              f"CW w 0 {load:.6e}",
              ".control",
              "set wr_singlescale",
              f"tran {STEP:.3e} {round(t2 / 1e-12)}p 0 {STEP:.3e}",
              "wrdata shape.dat v(w)",
              "quit",
              ".endc", ".end", ""]
    return "\n".join(lines), t1, t2


def _edge_shape(t: np.ndarray, v: np.ndarray, ta: float, tb: float, rising: bool, conv: dict) -> dict:
    """Normalize one recorded edge: time in units of its slew_lower..slew_upper time, counted from
    where it leaves its first level, value as the fraction of the swing done (0 -> 1)."""
    m = (t >= ta) & (t <= tb)
    tt, vv = t[m], v[m]
    v0, v1 = vv[0], vv[-1]
    u = (vv - v0) / (v1 - v0)
    e = "rise" if rising else "fall"
    lo = conv[f"slew_lower_threshold_pct_{e}"] / 100
    hi = conv[f"slew_upper_threshold_pct_{e}"] / 100
    first, second = (lo, hi) if rising else (1 - hi, 1 - lo)

    def cross(level):
        k = int(np.nonzero((u[:-1] < level) & (u[1:] >= level))[0][0])
        return tt[k] + (level - u[k]) * (tt[k + 1] - tt[k]) / (u[k + 1] - u[k])
    s = cross(second) - cross(first)
    begin = max(int(np.nonzero(np.abs(u) > SHAPE_DONE)[0][0]) - 1, 0)
    done = int(np.nonzero(np.abs(u - 1) > SHAPE_DONE)[0][-1]) + 1
    tau = (tt[begin:done + 1] - tt[begin]) / s
    grid = np.linspace(0.0, tau[-1], SHAPE_POINTS)
    ug = np.interp(grid, tau, u[begin:done + 1])
    ug[0], ug[-1] = 0.0, 1.0
    return {"tau": grid.tolist(), "u": ug.tolist(), "slew": float(s)}


def _read_shapes(folder: Path, conv: dict, t1: float, t2: float) -> dict:
    dat = folder / "shape.dat"
    if not dat.is_file():
        raise spice.SpiceError(f"{folder}: no input waveform file")
    arr = np.loadtxt(dat)
    t, v = arr[:, 0], arr[:, 1]
    if t[-1] < t2 - 2 * STEP:          # ngspice aborts a transient ("Timestep too small") without an Error line
        raise spice.SpiceError(f"{folder}: the waveform ends at {t[-1]:.4g} s, before {t2:.4g} s")
    # the model's output falls while its input rises (window 1) and rises in window 2
    return {"fall": _edge_shape(t, v, T0, t1, False, conv),
            "rise": _edge_shape(t, v, t1, t[-1], True, conv)}


def _whole_ps(t: float) -> float:
    return round(t / 1e-12) * 1e-12


def _on_grid(pts: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """PWL times rounded to PWL_GRID (in ps), duplicates dropped: breakpoints of the deck's sources are
    then equal or at least PWL_GRID apart (nearly equal ones stall ngspice's time step)."""
    out = []
    for t, v in pts:
        tp = round(t / 1e-12 / PWL_GRID) * PWL_GRID
        if out and tp <= out[-1][0]:
            continue
        out.append((tp, v))
    return out


def _pwl_edge(shape: dict, start: float, slew_s: float, vdd: float, rising: bool) -> list[tuple[float, float]]:
    return [(start + tau * slew_s, vdd * u if rising else vdd * (1 - u)) for tau, u in zip(shape["tau"], shape["u"])]


def _edge_cross(shape: dict, start: float, slew_s: float, frac: float) -> float:
    """Time at which an edge built by _pwl_edge has done `frac` of its swing."""
    return start + float(np.interp(frac, shape["u"], shape["tau"])) * slew_s


# ---------------------------------------------------------------------------------------------------
# decks

def _wiring(ports: list[str], spec: CellSpec, k: int) -> str:
    """Instance line for instance k, wired by port name (so a netlist's port order does not matter)."""
    node = {spec.input: f"a{k}", spec.output: f"y{k}", spec.power: f"vdd{k}", spec.ground: "0"}
    if sorted(ports) != sorted(node):
        raise spice.SpiceError(f".subckt {spec.name} ports {ports} are not {sorted(node)}")
    return f"X{k} " + " ".join(node[p] for p in ports) + f" {spec.name}"


def _drive(spec: CellSpec, conv: dict) -> float:
    return spec.loads[-1] / conv["loads"][-1]


def _arc_deck(corner: str, netlist_name: str, ports: list[str], spec: CellSpec, load: float, conv: dict,
              shapes: dict) -> tuple[str, list[str], dict]:
    vdd = spice.CORNERS[corner].vdd
    sc = conv["scale"]
    slews_s = [slew_seconds(s, conv) for s in conv["slews"]]
    ramps_r = [shapes["rise"]["tau"][-1] * s for s in slews_s]
    ramps_f = [shapes["fall"]["tau"][-1] * s for s in slews_s]
    settle = SETTLE_BASE + SETTLE_PER_F * load * sc["cap"] / _drive(spec, conv)
    t1 = _whole_ps(T0 + max(ramps_r) + settle)
    t2 = _whole_ps(t1 + max(ramps_f) + settle)
    lines = spice.header(corner, [netlist_name], f"characterization of {spec.name}, load {load:g}")
    names = []
    pct = lambda k: vdd * conv[k] / 100
    neg = spec.sense == "negative_unate"
    # window 1: input rises; window 2: input falls. The output's direction in each window:
    o1, o2 = ("fall", "rise") if neg else ("rise", "fall")
    cap_lo = {e: conv[f"slew_lower_threshold_pct_{e}"] / 100 for e in ("rise", "fall")}
    cap_hi = {e: conv[f"slew_upper_threshold_pct_{e}"] / 100 for e in ("rise", "fall")}
    windows = {}
    for k, sl in enumerate(slews_s):
        pts = ([(0.0, 0.0)] + _pwl_edge(shapes["rise"], T0, sl, vdd, True)
               + _pwl_edge(shapes["fall"], t1, sl, vdd, False))
        pwl = " ".join(f"{a:.4f}p {b:.6g}" for a, b in _on_grid(pts))
        # the input's slew-threshold crossings (the pin-capacitance window), from the edge it is given
        c1 = (_edge_cross(shapes["rise"], T0, sl, cap_lo["rise"]), _edge_cross(shapes["rise"], T0, sl, cap_hi["rise"]))
        c2 = (_edge_cross(shapes["fall"], t1, sl, 1 - cap_hi["fall"]),
              _edge_cross(shapes["fall"], t1, sl, 1 - cap_lo["fall"]))
        windows[k] = (c1, c2)
        lines += [
            f"VD{k} vdd{k} 0 {vdd:g}",
            f"VA{k} a{k} 0 PWL({pwl})",
            _wiring(ports, spec, k),
            f"CL{k} y{k} 0 {load * sc['cap']:.6e}",
        ]
        for w, (ta, e_in, e_out) in enumerate(((T0, "rise", o1), (t1, "fall", o2)), start=1):
            io, oo = e_in.upper(), e_out.upper()
            lo, hi = pct(f"slew_lower_threshold_pct_{e_out}"), pct(f"slew_upper_threshold_pct_{e_out}")
            first, second = (lo, hi) if e_out == "rise" else (hi, lo)
            lines += [
                f".meas tran d{w}_{k} TRIG v(a{k}) VAL={pct(f'input_threshold_pct_{e_in}'):.6g} TD={ta:.6e} {io}=1 "
                f"TARG v(y{k}) VAL={pct(f'output_threshold_pct_{e_out}'):.6g} TD={ta:.6e} {oo}=1",
                f".meas tran s{w}_{k} TRIG v(y{k}) VAL={first:.6g} TD={ta:.6e} {oo}=1 "
                f"TARG v(y{k}) VAL={second:.6g} TD={ta:.6e} {oo}=1",
            ]
        (a1, b1), (a2, b2) = windows[k]
        lines += [
            f".meas tran qd1_{k} INTEG i(VD{k}) FROM={T0:.6e} TO={t1:.6e}",
            f".meas tran qd2_{k} INTEG i(VD{k}) FROM={t1:.6e} TO={t2:.6e}",
            f".meas tran qa1_{k} INTEG i(VA{k}) FROM={a1:.6e} TO={b1:.6e}",
            f".meas tran qa2_{k} INTEG i(VA{k}) FROM={a2:.6e} TO={b2:.6e}",
            f".meas tran i0_{k} AVG i(VD{k}) FROM={T0 - LEAK_WINDOW:.6e} TO={T0:.6e}",
            f".meas tran i1_{k} AVG i(VD{k}) FROM={t1 - LEAK_WINDOW:.6e} TO={t1:.6e}",
            f".meas tran i2_{k} AVG i(VD{k}) FROM={t2 - LEAK_WINDOW:.6e} TO={t2:.6e}",
            f".meas tran y0_{k} FIND v(y{k}) AT={T0:.6e}",
            f".meas tran y1_{k} FIND v(y{k}) AT={t1:.6e}",
            f".meas tran y2_{k} FIND v(y{k}) AT={t2:.6e}",
        ]
        names += [f"{n}_{k}" for n in ("d1", "d2", "s1", "s2", "qd1", "qd2", "qa1", "qa2", "i0", "i1", "i2",
                                        "y0", "y1", "y2")]
    lines += [f".tran {STEP:.3e} {round((t2 + LEAK_WINDOW) / 1e-12)}p", ".end", ""]
    return "\n".join(lines), names, {"t0": T0, "t1": t1, "t2": t2}


def _leak_deck(corner: str, netlist_name: str, ports: list[str], spec: CellSpec) -> tuple[str, list[str]]:
    vdd = spice.CORNERS[corner].vdd
    lines = spice.header(corner, [netlist_name], f"leakage of {spec.name}")
    names = []
    for k, (_, a, _) in enumerate(spec.states()):
        lines += [f"VD{k} vdd{k} 0 {vdd:g}", f"VA{k} a{k} 0 {a * vdd:g}",
                  _wiring(ports, spec, k),
                  f".meas tran ileak{k} AVG i(VD{k}) FROM=0.5e-9 TO=1e-9",
                  f".meas tran iin{k} AVG i(VA{k}) FROM=0.5e-9 TO=1e-9",
                  f".meas tran yleak{k} FIND v(y{k}) AT=1e-9"]
        names += [f"ileak{k}", f"iin{k}", f"yleak{k}"]
    lines += [".tran 1e-11 1e-9", ".end", ""]
    return "\n".join(lines), names


# ---------------------------------------------------------------------------------------------------
# runs

def characterize_many(netlist, cell: str | CellSpec, corners: list[str], workdir: Path,
                      workers: int = spice.MAX_WORKERS) -> dict[str, dict]:
    """Characterize cell at each corner; all decks share one pool of at most two workers.

    netlist: one netlist for every corner, or {corner: netlist} (each corner its own extraction).
    cell: a Shwing cell's name (shwing_cell) or a CellSpec (kit_cell)."""
    from shwing.extract import per_corner
    nets = per_corner(netlist, corners)
    specs = {c: (cell if isinstance(cell, CellSpec) else shwing_cell(cell, c)) for c in corners}
    if isinstance(cell, CellSpec) and cell.kit:
        specs = {c: kit_cell(cell.name, c) for c in corners}
    name = next(iter(specs.values())).name
    workdir = spice.fresh_folder(workdir)
    # stage 1: the input waveform model of each corner
    shape_jobs, window = [], {}
    for corner in corners:
        conv = kit_conventions(corner)
        folder = workdir / corner / "shape"
        spice.prepare_netlist(kit_netlist(), folder, SHAPE_CELL)
        deck, t1, t2 = _shape_deck(corner, conv)
        window[corner] = (t1, t2)
        shape_jobs.append((deck, folder, []))
    spice.run_many(shape_jobs, workers)
    shapes = {c: _read_shapes(workdir / c / "shape", kit_conventions(c), *window[c]) for c in corners}
    # stage 2: the tables and the leakage
    jobs, plan = [], []
    for corner in corners:
        conv, spec, net = kit_conventions(corner), specs[corner], nets[corner]
        for j, load in enumerate(spec.loads):
            folder = workdir / corner / f"load{j}"
            nname = spice.prepare_netlist(net, folder, name)
            ports = spice.subckt_ports(net.read_text(), name)
            deck, names, times = _arc_deck(corner, nname, ports, spec, load, conv, shapes[corner])
            jobs.append((deck, folder, names))
            plan.append((corner, "arc", j, times))
        folder = workdir / corner / "leak"
        nname = spice.prepare_netlist(net, folder, name)
        deck, names = _leak_deck(corner, nname, spice.subckt_ports(net.read_text(), name), spec)
        jobs.append((deck, folder, names))
        plan.append((corner, "leak", None, None))
    results = spice.run_many(jobs, workers)
    out = {}
    for corner in corners:
        out[corner] = _assemble(corner, specs[corner], nets[corner], kit_conventions(corner),
                                [(p, r) for p, r in zip(plan, results) if p[0] == corner])
    return out


def characterize(netlist: Path, cell, corner: str, workdir: Path) -> dict:
    """NLDM tables, internal energy, pin capacitance and leakage of cell's one arc at one corner."""
    return characterize_many(netlist, cell, [corner], workdir)[corner]


def _assemble(corner: str, spec: CellSpec, netlist: Path, conv: dict, runs) -> dict:
    c = spice.CORNERS[corner]
    vdd = c.vdd
    sc = conv["scale"]
    ns, nl = len(conv["slews"]), len(spec.loads)
    tab = {k: np.zeros((ns, nl)) for k in
           ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    cap = {"rise": np.zeros((ns, nl)), "fall": np.zeros((ns, nl))}
    leak = {}
    derate = conv["slew_derate_from_library"]
    neg = spec.sense == "negative_unate"
    o1, o2 = ("fall", "rise") if neg else ("rise", "fall")
    span = {e: (conv[f"slew_upper_threshold_pct_{e}"] - conv[f"slew_lower_threshold_pct_{e}"]) / 100
            for e in ("rise", "fall")}
    for (_, kind, j, times), m in runs:
        if kind == "leak":
            for k, (when, a, y) in enumerate(spec.states()):
                if abs(m[f"yleak{k}"] - y * vdd) > 0.1 * vdd:
                    raise spice.SpiceError(f"{spec.name} at {corner}: output not at its level in state {when}")
                # the power every source delivers to the cell: supply, and the input held at a * vdd
                leak[when] = (-m[f"ileak{k}"] * vdd - m[f"iin{k}"] * a * vdd) / sc["leak"]
            continue
        load_f = spec.loads[j] * sc["cap"]
        w1 = times["t1"] - times["t0"]
        w2 = times["t2"] - times["t1"]
        for i in range(ns):
            g = lambda n: m[f"{n}_{i}"]
            rails = (vdd, 0.0, vdd) if neg else (0.0, vdd, 0.0)
            for n, rail in zip(("y0", "y1", "y2"), rails):
                if abs(g(n) - rail) > SETTLED * vdd:
                    raise spice.SpiceError(f"{spec.name} at {corner}, load {spec.loads[j]}, slew "
                                           f"{conv['slews'][i]}: output {g(n):.4g} V at the end of a window, "
                                           f"not settled to {rail:g} V")
            tab[f"cell_{o1}"][i, j] = g("d1") / sc["time"]
            tab[f"cell_{o2}"][i, j] = g("d2") / sc["time"]
            tab[f"{o1}_transition"][i, j] = g("s1") / derate / sc["time"]
            tab[f"{o2}_transition"][i, j] = g("s2") / derate / sc["time"]
            p0, p1, p2 = (-g(n) * vdd for n in ("i0", "i1", "i2"))
            e1 = -g("qd1") * vdd - 0.5 * (p0 + p1) * w1
            e2 = -g("qd2") * vdd - 0.5 * (p1 + p2) * w2
            # the load's C * Vdd * (output change) on the window whose output rises
            e1 -= load_f * vdd * (g("y1") - g("y0")) if o1 == "rise" else 0.0
            e2 -= load_f * vdd * (g("y2") - g("y1")) if o2 == "rise" else 0.0
            half = 0.5 * (e1 + e2) / sc["energy"]      # the kit's split: half a cycle's energy each
            tab["rise_power"][i, j] = half
            tab["fall_power"][i, j] = half
            # input charge between the input's slew thresholds over the voltage between them
            cap["rise"][i, j] = -g("qa1") / (span["rise"] * vdd) / sc["cap"]
            cap["fall"][i, j] = g("qa2") / (span["fall"] * vdd) / sc["cap"]
    if len(leak) != 2:
        raise spice.SpiceError(f"{spec.name} at {corner}: leakage not measured")
    pin_cap = {}
    for e in ("rise", "fall"):
        row = cap[e][:, CAP_LOAD_INDEX]
        pin_cap[f"{e}_capacitance"] = float(row.mean())
        pin_cap[f"{e}_capacitance_range"] = (float(row.min()), float(row.max()))
    pin_cap["capacitance"] = 0.5 * (pin_cap["rise_capacitance"] + pin_cap["fall_capacitance"])
    return {
        "cell": spec.name, "corner": corner, "vdd": vdd, "temp": c.temp,
        "input": spec.input, "output": spec.output, "sense": spec.sense, "footprint": spec.footprint,
        "function": spec.function, "power": spec.power, "ground": spec.ground,
        "index_1": list(conv["slews"]), "index_2": list(spec.loads),
        "tables": {k: v.tolist() for k, v in tab.items()},
        "pin_cap": pin_cap,
        "leakage": leak,
        "cell_leakage_power": float(np.mean(list(leak.values()))),
        "netlist": str(netlist), "netlist_digest": netlist_digest(netlist),
    }


# ---------------------------------------------------------------------------------------------------
# what the numbers depend on

def netlist_digest(netlist: Path) -> str:
    """sha256 of what a simulation of the netlist depends on: its element and dot-card lines, comments
    and blank lines dropped, continuation lines joined, each element's name replaced by its type
    letter, the lines sorted. Magic's ext2spice writes the coupling capacitors of one layout in an
    order, and so under names (C0, C1, ...), that differ from run to run (two extractions of the
    same GDS, 2026-12-17: the same three capacitors as C0..C2 in another order); the file's sha256 then
    differs while every number it gives is the same."""
    import hashlib
    lines: list[str] = []
    for ln in Path(netlist).read_text().splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:].strip()
            continue
        lines.append(s)
    canon = []
    for s in lines:
        tok = s.split()
        if not tok[0].startswith("."):
            tok[0] = tok[0][0].upper()
        canon.append(" ".join(tok))
    return hashlib.sha256("\n".join(sorted(canon)).encode()).hexdigest()
