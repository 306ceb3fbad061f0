"""Characterization of a one-input, one-output inverting cell (ls_inv) for Liberty: NLDM tables over
input slew x output load for the arc A -> Y (negative unate), internal energy, input capacitance and
leakage, with ngspice on a given netlist at the corners of shwing.spice.CORNERS.

Conventions are read from the kit's Liberty file of the same corner, not retyped: the delay thresholds
(input_/output_threshold_pct_rise/fall), the slew thresholds (slew_lower/upper_threshold_pct_rise/fall),
slew_derate_from_library, the units (time_unit, capacitive_load_unit, leakage_power_unit) and the table
index values, which are a 5 x 5 subset (positions INDEX_PICK) of the kit's TIMING_DELAY_7x7ds1 template.

What is simulated (at most two ngspice runs at a time, each in its own folder, one thread):
- the input waveform model, one deck per corner: the cell from the netlist, driven by a linear ramp
  of slew index_1[SHAPE_SLEW_INDEX], drives one copy of itself plus the load index_2[SHAPE_LOAD_INDEX];
  each of its output edges, from where it leaves its first level (overshoot included) to where it is
  within SHAPE_DONE of its end, is normalized: time in units of its own slew_lower..slew_upper time,
  value as the fraction of the swing done (SHAPE_POINTS points). A cell in a design is driven by such
  curved edges, not by a linear ramp (the idea of Liberty's normalized driver waveform).
  What happened, said plainly: the first version drove the tables with linear ramps; its delays came out
  4 to 8 % below the independent bench's (shwing/bench.py; that run's command and date were not
  recorded), and the stimulus was then changed to this
  waveform model. That is a change made after a comparison with the bench. Since then nothing here or
  in the bench has been changed to bring the two closer, and where they still differ (ls_inv's fastest
  input edges, SPEC 2.2) the difference stands as listed misses on the unmet list (UNMET.md). The bench
  shares nothing with this module but the kit's model files and the netlist (its docstring says how);
- the tables, one deck per corner and load, one cell instance per input slew, plus one leakage deck
  per corner: each instance's input is the waveform model scaled in time so that its
  slew_lower..slew_upper time is the table's input slew times the derate (PWL times on a PWL_GRID
  grid); the input rises at T0, falls at T1 and the run ends at T2, each edge followed by a settle
  time that grows with the load;
- cell_rise / cell_fall: from the input crossing input_threshold_pct to the output crossing
  output_threshold_pct; rise_transition / fall_transition: the output's slew_lower..slew_upper time
  divided by the derate (Liberty: threshold time = table value x slew_derate_from_library);
- internal energy per transition (rise_power for the output rising, fall_power for it falling):
  the energy drawn from the cell's own VDD source over the edge's window, minus, for the output
  rising, the charge put on the load capacitor (C_load * Vdd * output swing in that window), minus the
  static supply power times the window (the mean of the static power read just before the window
  and at its end). fall_power is below zero at some points: over those edges VDD takes back more
  charge than it gives. rise_power + fall_power is what a full cycle draws from VDD beyond the load's
  C * Vdd * swing and the static power;
- input pin capacitance: the charge the input source delivers over the edge's window divided by Vdd,
  at every table point; rise_/fall_capacitance are the means over the table (the charge runs from
  one settled state to the other, so it barely moves with slew or load), capacitance their mean;
- leakage: the static supply power with the input held low and held high (states "!A" and "A");
  cell_leakage_power is their mean.
"""
from __future__ import annotations

import functools
import re
import tomllib
from pathlib import Path

import numpy as np

from shwing import CELLS_DIR, spice
from shwing.views import libparse

INDEX_TEMPLATE = "TIMING_DELAY_7x7ds1"
INDEX_PICK = (0, 1, 3, 5, 6)       # which of the kit template's 7 index values make our 5 x 5 grid
T0 = 0.2e-9                        # s, first input edge starts
STEP = 1e-12                       # s, ngspice's largest time step (fixed, for determinism and resolution)
SETTLE_BASE = 2e-9                 # s, settle time after a ramp, plus SETTLE_PER_F * load
SETTLE_PER_F = 25e-9 / 1e-12       # s per F (25 ns per pF)
SETTLED = 1e-3                     # every run checks the output is within this fraction of Vdd of its
                                   # rail at the end of each window, else the run fails
LEAK_WINDOW = 0.1e-9               # s, averaging window for static supply power
SHAPE_SLEW_INDEX = 1               # the waveform model's driver sees a linear ramp of index_1[1] ...
SHAPE_LOAD_INDEX = 1               # ... and drives one copy of the cell plus index_2[1]
SHAPE_SETTLE = 3e-9                # s, settle time after each edge of the waveform model's run
SHAPE_DONE = 1e-3                  # an edge is over when within this fraction of its swing of the end
SHAPE_POINTS = 101                 # points of the normalized waveform
PWL_GRID = 0.01                    # ps, grid of the input sources' PWL times


@functools.lru_cache(maxsize=None)
def kit_conventions(corner: str) -> dict:
    """Thresholds, derate, units and index values from the kit's Liberty file for this corner."""
    lib = libparse.parse_file(spice.kit_liberty(corner))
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
    tmpl = libparse.templates(lib).get(INDEX_TEMPLATE)
    if tmpl is None:
        raise libparse.LibertyError(f"kit Liberty has no template {INDEX_TEMPLATE}")
    i1 = libparse.floats(tmpl.attr("index_1"))
    i2 = libparse.floats(tmpl.attr("index_2"))
    conv["slews"] = [i1[k] for k in INDEX_PICK]
    conv["loads"] = [i2[k] for k in INDEX_PICK]
    return conv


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


def _shape_deck(corner: str, netlist_name: str, netlist_text: str, cell: str, toml: dict,
                conv: dict) -> tuple[str, float]:
    """The cell drives one copy of itself and the table's load index_2[SHAPE_LOAD_INDEX] from a linear
    ramp of slew index_1[SHAPE_SLEW_INDEX]; its output edges are the model input waveforms. Returns the
    deck and the time its second window starts."""
    vdd = spice.CORNERS[corner].vdd
    sc = conv["scale"]
    span_r = (conv["slew_upper_threshold_pct_rise"] - conv["slew_lower_threshold_pct_rise"]) / 100
    span_f = (conv["slew_upper_threshold_pct_fall"] - conv["slew_lower_threshold_pct_fall"]) / 100
    s = slew_seconds(conv["slews"][SHAPE_SLEW_INDEX], conv)
    tr, tf = s / span_r, s / span_f
    t1 = _whole_ps(T0 + tr + SHAPE_SETTLE)
    t2 = _whole_ps(t1 + tf + SHAPE_SETTLE)
    load = conv["loads"][SHAPE_LOAD_INDEX] * sc["cap"]
    lines = spice.header(corner, [netlist_name], f"input waveform model from {cell}")
    lines += [f"VD0 vdd0 0 {vdd:g}",
              f"VA0 a0 0 PWL(0 0 {T0:.6e} 0 {T0 + tr:.6e} {vdd:g} {t1:.6e} {vdd:g} {t1 + tf:.6e} 0)",
              _wiring(netlist_text, cell, toml, 0, out="w"),
              _wiring(netlist_text, cell, toml, 1, inp="w", supply="vdd0"),
              f"CW w 0 {load:.6e}",
              ".control",
              "set wr_singlescale",
              f"tran {STEP:.3e} {round(t2 / 1e-12)}p 0 {STEP:.3e}",
              "wrdata shape.dat v(w)",
              "quit",
              ".endc", ".end", ""]
    return "\n".join(lines), t1


def _edge_shape(t: np.ndarray, v: np.ndarray, ta: float, tb: float, rising: bool, conv: dict) -> dict:
    """Normalize one recorded edge: time in units of its slew_lower..slew_upper time, counted from
    the start of the driving ramp (ta), value as the fraction of the swing done (0 -> 1)."""
    m = (t >= ta) & (t <= tb)
    tt, vv = t[m], v[m]
    v0, v1 = vv[0], vv[-1]
    u = (vv - v0) / (v1 - v0)
    e = "rise" if rising else "fall"
    lo = conv[f"slew_lower_threshold_pct_{e}"] / 100
    hi = conv[f"slew_upper_threshold_pct_{e}"] / 100
    # fraction of the swing done at the lower and upper slew thresholds
    first, second = (lo, hi) if rising else (1 - hi, 1 - lo)

    def cross(level):
        k = int(np.nonzero((u[:-1] < level) & (u[1:] >= level))[0][0])
        return tt[k] + (level - u[k]) * (tt[k + 1] - tt[k]) / (u[k + 1] - u[k])
    s = cross(second) - cross(first)
    begin = max(int(np.nonzero(np.abs(u) > SHAPE_DONE)[0][0]) - 1, 0)   # leaves its first level here
    done = int(np.nonzero(np.abs(u - 1) > SHAPE_DONE)[0][-1]) + 1        # settled from here on
    tau = (tt[begin:done + 1] - tt[begin]) / s
    grid = np.linspace(0.0, tau[-1], SHAPE_POINTS)
    ug = np.interp(grid, tau, u[begin:done + 1])
    ug[0], ug[-1] = 0.0, 1.0
    return {"tau": grid.tolist(), "u": ug.tolist(), "slew": float(s)}


def _read_shapes(folder: Path, conv: dict, t1: float) -> dict:
    dat = folder / "shape.dat"
    if not dat.is_file():
        raise spice.SpiceError(f"{folder}: no input waveform file")
    arr = np.loadtxt(dat)
    t, v = arr[:, 0], arr[:, 1]
    # the driver's output falls while its input rises (window 1) and rises in window 2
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
    pts = []
    for tau, u in zip(shape["tau"], shape["u"]):
        pts.append((start + tau * slew_s, vdd * u if rising else vdd * (1 - u)))
    return pts


def _wiring(netlist_text: str, cell: str, toml: dict, k: int, inp: str | None = None,
            out: str | None = None, supply: str | None = None) -> str:
    """Instance line for instance k, wired by port name (so a netlist's port order does not matter)."""
    ports = spice.subckt_ports(netlist_text, cell)
    if ports is None:
        raise spice.SpiceError(f"no .subckt {cell}")
    if sorted(ports) != sorted(toml["ports"]):
        raise spice.SpiceError(f".subckt {cell} ports {ports} differ from cell.toml's {toml['ports']}")
    node = {toml["inputs"][0]: inp or f"a{k}", toml["outputs"][0]: out or f"y{k}",
            toml["power"]: supply or f"vdd{k}", toml["ground"]: "0"}
    return f"X{k} " + " ".join(node[p] for p in ports) + f" {cell}"


def _arc_deck(corner: str, netlist_name: str, netlist_text: str, cell: str, toml: dict,
              load: float, conv: dict, shapes: dict) -> tuple[str, list[str], dict]:
    c = spice.CORNERS[corner]
    vdd = c.vdd
    sc = conv["scale"]
    slews_s = [slew_seconds(s, conv) for s in conv["slews"]]
    ramps_r = [shapes["rise"]["tau"][-1] * s for s in slews_s]
    ramps_f = [shapes["fall"]["tau"][-1] * s for s in slews_s]
    settle = SETTLE_BASE + SETTLE_PER_F * load * sc["cap"]
    t1 = _whole_ps(T0 + max(ramps_r) + settle)
    t2 = _whole_ps(t1 + max(ramps_f) + settle)
    lines = spice.header(corner, [netlist_name], f"characterization of {cell}, load {load:g}")
    names = []
    vin_r = vdd * conv["input_threshold_pct_rise"] / 100
    vin_f = vdd * conv["input_threshold_pct_fall"] / 100
    vout_r = vdd * conv["output_threshold_pct_rise"] / 100
    vout_f = vdd * conv["output_threshold_pct_fall"] / 100
    lo_r = vdd * conv["slew_lower_threshold_pct_rise"] / 100
    hi_r = vdd * conv["slew_upper_threshold_pct_rise"] / 100
    lo_f = vdd * conv["slew_lower_threshold_pct_fall"] / 100
    hi_f = vdd * conv["slew_upper_threshold_pct_fall"] / 100
    for k, sl in enumerate(slews_s):
        pts = ([(0.0, 0.0)] + _pwl_edge(shapes["rise"], T0, sl, vdd, True)
               + _pwl_edge(shapes["fall"], t1, sl, vdd, False))
        pwl = " ".join(f"{a:.4f}p {b:.6g}" for a, b in _on_grid(pts))
        lines += [
            f"VD{k} vdd{k} 0 {vdd:g}",
            f"VA{k} a{k} 0 PWL({pwl})",
            _wiring(netlist_text, cell, toml, k),
            f"CL{k} y{k} 0 {load * sc['cap']:.6e}",
            # output falls after the input rises; output rises after the input falls
            f".meas tran dfall{k} TRIG v(a{k}) VAL={vin_r:.6g} TD={T0:.6e} RISE=1 "
            f"TARG v(y{k}) VAL={vout_f:.6g} TD={T0:.6e} FALL=1",
            f".meas tran drise{k} TRIG v(a{k}) VAL={vin_f:.6g} TD={t1:.6e} FALL=1 "
            f"TARG v(y{k}) VAL={vout_r:.6g} TD={t1:.6e} RISE=1",
            f".meas tran sfall{k} TRIG v(y{k}) VAL={hi_f:.6g} TD={T0:.6e} FALL=1 "
            f"TARG v(y{k}) VAL={lo_f:.6g} TD={T0:.6e} FALL=1",
            f".meas tran srise{k} TRIG v(y{k}) VAL={lo_r:.6g} TD={t1:.6e} RISE=1 "
            f"TARG v(y{k}) VAL={hi_r:.6g} TD={t1:.6e} RISE=1",
            f".meas tran qd1_{k} INTEG i(VD{k}) FROM={T0:.6e} TO={t1:.6e}",
            f".meas tran qd2_{k} INTEG i(VD{k}) FROM={t1:.6e} TO={t2:.6e}",
            f".meas tran qa1_{k} INTEG i(VA{k}) FROM={T0:.6e} TO={t1:.6e}",
            f".meas tran qa2_{k} INTEG i(VA{k}) FROM={t1:.6e} TO={t2:.6e}",
            f".meas tran i0_{k} AVG i(VD{k}) FROM={T0 - LEAK_WINDOW:.6e} TO={T0:.6e}",
            f".meas tran i1_{k} AVG i(VD{k}) FROM={t1 - LEAK_WINDOW:.6e} TO={t1:.6e}",
            f".meas tran i2_{k} AVG i(VD{k}) FROM={t2 - LEAK_WINDOW:.6e} TO={t2:.6e}",
            f".meas tran y0_{k} FIND v(y{k}) AT={T0:.6e}",
            f".meas tran y1_{k} FIND v(y{k}) AT={t1:.6e}",
            f".meas tran y2_{k} FIND v(y{k}) AT={t2:.6e}",
        ]
        names += [f"{n}{k}" for n in ("dfall", "drise", "sfall", "srise")]
        names += [f"{n}_{k}" for n in ("qd1", "qd2", "qa1", "qa2", "i0", "i1", "i2", "y0", "y1", "y2")]
    lines += [f".tran {STEP:.3e} {round((t2 + LEAK_WINDOW) / 1e-12)}p", ".end", ""]
    return "\n".join(lines), names, {"t0": T0, "t1": t1, "t2": t2}


def _leak_deck(corner: str, netlist_name: str, netlist_text: str, cell: str, toml: dict) -> tuple[str, list[str]]:
    vdd = spice.CORNERS[corner].vdd
    lines = spice.header(corner, [netlist_name], f"leakage of {cell}")
    names = []
    for k, va in enumerate((0.0, vdd)):
        lines += [f"VD{k} vdd{k} 0 {vdd:g}", f"VA{k} a{k} 0 {va:g}",
                  _wiring(netlist_text, cell, toml, k),
                  f".meas tran ileak{k} AVG i(VD{k}) FROM=0.5e-9 TO=1e-9",
                  f".meas tran yleak{k} FIND v(y{k}) AT=1e-9"]
        names += [f"ileak{k}", f"yleak{k}"]
    lines += [".tran 1e-11 1e-9", ".end", ""]
    return "\n".join(lines), names


def characterize_many(netlist: Path | dict, cell: str, corners: list[str], workdir: Path,
                      workers: int = spice.MAX_WORKERS) -> dict[str, dict]:
    """Characterize cell at each corner, on one netlist or on {corner: netlist} (SPEC 2.10: each corner's
    own extraction); all decks share one pool of at most two workers."""
    from shwing.extract import per_corner
    nets = per_corner(netlist, corners)
    toml = cell_toml(cell)
    if len(toml.get("inputs", [])) != 1 or len(toml.get("outputs", [])) != 1:
        raise ValueError(f"{cell}: this characterizer handles one input and one output")
    workdir = spice.fresh_folder(workdir)
    texts = {c: n.read_text() if n.is_file() else "" for c, n in nets.items()}
    # stage 1: the input waveform model of each corner
    shape_jobs, window = [], {}
    for corner in corners:
        conv = kit_conventions(corner)
        folder = workdir / corner / "shape"
        name = spice.prepare_netlist(nets[corner], folder, cell)
        deck, window[corner] = _shape_deck(corner, name, texts[corner], cell, toml, conv)
        shape_jobs.append((deck, folder, []))
    spice.run_many(shape_jobs, workers)
    shapes = {c: _read_shapes(workdir / c / "shape", kit_conventions(c), window[c]) for c in corners}
    # stage 2: the tables
    jobs, plan = [], []
    for corner in corners:
        conv = kit_conventions(corner)
        for j, load in enumerate(conv["loads"]):
            folder = workdir / corner / f"load{j}"
            name = spice.prepare_netlist(nets[corner], folder, cell)
            deck, names, times = _arc_deck(corner, name, texts[corner], cell, toml, load, conv, shapes[corner])
            jobs.append((deck, folder, names))
            plan.append((corner, "arc", j, times))
        folder = workdir / corner / "leak"
        name = spice.prepare_netlist(nets[corner], folder, cell)
        deck, names = _leak_deck(corner, name, texts[corner], cell, toml)
        jobs.append((deck, folder, names))
        plan.append((corner, "leak", None, None))
    results = spice.run_many(jobs, workers)
    out = {}
    for corner in corners:
        conv = kit_conventions(corner)
        out[corner] = _assemble(corner, cell, toml, nets[corner], conv,
                                [(p, r) for p, r in zip(plan, results) if p[0] == corner])
    return out


def characterize(netlist: Path, cell: str, corner: str, workdir: Path) -> dict:
    """NLDM tables, internal energy, pin capacitance and leakage of cell's one arc at one corner."""
    return characterize_many(netlist, cell, [corner], workdir)[corner]


def _assemble(corner: str, cell: str, toml: dict, netlist: Path, conv: dict, runs) -> dict:
    c = spice.CORNERS[corner]
    vdd = c.vdd
    sc = conv["scale"]
    ns, nl = len(conv["slews"]), len(conv["loads"])
    tab = {k: np.zeros((ns, nl)) for k in
           ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    cap_r, cap_f = np.zeros((ns, nl)), np.zeros((ns, nl))
    leak = {}
    derate = conv["slew_derate_from_library"]
    for (corner_, kind, j, times), m in runs:
        if kind == "leak":
            for k, state in enumerate(("!A", "A")):
                want_y = vdd if state == "!A" else 0.0
                if abs(m[f"yleak{k}"] - want_y) > 0.1 * vdd:
                    raise spice.SpiceError(f"{cell} at {corner}: output not at its level with input {state}")
                leak[state.replace("A", toml["inputs"][0])] = -m[f"ileak{k}"] * vdd / sc["leak"]
            continue
        load_f = conv["loads"][j] * sc["cap"]
        w1 = times["t1"] - times["t0"]
        w2 = times["t2"] - times["t1"]
        for i in range(ns):
            g = lambda n: m[f"{n}_{i}"]
            for n, rail in (("y0", vdd), ("y1", 0.0), ("y2", vdd)):
                if abs(g(n) - rail) > SETTLED * vdd:
                    raise spice.SpiceError(f"{cell} at {corner}, load {conv['loads'][j]}, slew "
                                           f"{conv['slews'][i]}: output {g(n):.4g} V at the end of a window, "
                                           f"not settled to {rail:g} V")
            tab["cell_fall"][i, j] = m[f"dfall{i}"] / sc["time"]
            tab["cell_rise"][i, j] = m[f"drise{i}"] / sc["time"]
            tab["fall_transition"][i, j] = m[f"sfall{i}"] / derate / sc["time"]
            tab["rise_transition"][i, j] = m[f"srise{i}"] / derate / sc["time"]
            p0, p1, p2 = (-g(n) * vdd for n in ("i0", "i1", "i2"))
            # window 1: input rises, output falls; window 2: input falls, output rises
            e_fall = -g("qd1") * vdd - 0.5 * (p0 + p1) * w1
            e_rise = -g("qd2") * vdd - load_f * vdd * (g("y2") - g("y1")) - 0.5 * (p1 + p2) * w2
            tab["fall_power"][i, j] = e_fall / (sc["energy"])
            tab["rise_power"][i, j] = e_rise / (sc["energy"])
            cap_r[i, j] = -g("qa1") / vdd / sc["cap"]
            cap_f[i, j] = g("qa2") / vdd / sc["cap"]
    if len(leak) != 2:
        raise spice.SpiceError(f"{cell} at {corner}: leakage not measured")
    return {
        "cell": cell, "corner": corner, "vdd": vdd, "temp": c.temp,
        "input": toml["inputs"][0], "output": toml["outputs"][0],
        "function": toml["function"], "power": toml["power"], "ground": toml["ground"],
        "index_1": list(conv["slews"]), "index_2": list(conv["loads"]),
        "tables": {k: v.tolist() for k, v in tab.items()},
        "pin_cap": {
            "rise_capacitance": float(cap_r.mean()), "fall_capacitance": float(cap_f.mean()),
            "capacitance": float(0.5 * (cap_r.mean() + cap_f.mean())),
        },
        "leakage": leak,
        "cell_leakage_power": float(np.mean(list(leak.values()))),
        "netlist": str(netlist), "netlist_sha256": spice.sha256(netlist),
    }
