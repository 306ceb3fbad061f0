"""An independent bench for one Liberty arc (SPEC 2.2): re-simulate ls_inv in a setting unlike the
characterizer's and compare its delays with the committed Liberty table.

Written apart from shwing/char.py and sharing none of its stimulus or measurement code; it uses only
the corner table and the ngspice runner of shwing/spice.py and the Liberty reader. Differences from
the characterizer, on purpose:
- stimulus: a 500 MHz square wave with 100 ps linear edges (the conditions of SPEC 2.5) drives a real
  2:1 inverter written here as two devices with cell.toml's wn, wp and l, loaded by the cell under
  test and by BENCH_INPUT_CAP; the cell under test sees a live driver's edge, and its input charge is
  fed by a transistor (the characterizer replays a normalized, time-scaled edge from an ideal source);
- measurement: ngspice only writes the waveforms (wrdata); crossings are found here, in Python, by
  linear interpolation between the simulator's time points. No .measure is used;
- thresholds, slew derate and units are read from the Liberty file under test, not from the kit's.

The input slew the cell sees is measured on its input node, and the Liberty table is interpolated
(bilinear) at that slew and at the bench's load, which is a table index value. An arc passes when the
simulated delay lies within 5 % or 2 ps, whichever is larger, of the table value.
"""
from __future__ import annotations

import dataclasses
import re
import tomllib
from pathlib import Path

import numpy as np

from shwing import CELLS_DIR, spice
from shwing.views import libparse

REL_TOL = 0.05
ABS_TOL = 2e-12          # s
PERIOD = 2e-9            # s: 500 MHz
EDGE = 100e-12           # s: linear edges, rail to rail
T_FIRST = 0.3e-9         # s: first edge of the square wave
BENCH_INPUT_CAP = 20e-15 # F on the cell's input node besides the cell itself
LOAD_INDEX = 2           # the bench's load is index_2[LOAD_INDEX] of the Liberty table
PRINT_STEP = 0.5e-12     # s, largest simulator step


@dataclasses.dataclass
class ArcResult:
    arc: str             # "cell_rise" or "cell_fall"
    corner: str
    slew: float          # s, measured at the cell's input (library slew convention)
    load: float          # F
    simulated: float     # s
    table: float         # s, Liberty table interpolated at (slew, load)
    tolerance: float     # s

    @property
    def passed(self) -> bool:
        return abs(self.simulated - self.table) <= self.tolerance

    def line(self) -> str:
        d = self.simulated - self.table
        return (f"{self.corner} {self.arc}: bench {self.simulated * 1e12:.2f} ps, Liberty "
                f"{self.table * 1e12:.2f} ps at slew {self.slew * 1e12:.1f} ps, load {self.load * 1e12:.4g} pF "
                f"(diff {d * 1e12:+.2f} ps = {100 * d / self.table:+.2f} %, allowed {self.tolerance * 1e12:.2f} ps)"
                f" {'ok' if self.passed else 'MISS'}")


def _scale(unit: str, base: str) -> float:
    m = re.fullmatch(r"\s*([0-9.]+)\s*([munpf]?)" + base + r"\s*", str(unit), flags=re.I)
    if not m:
        raise libparse.LibertyError(f"unit not understood: {unit!r}")
    return float(m.group(1)) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[m.group(2).lower()]


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float) -> float:
    """First time after `after` that v crosses level in the given direction (linear interpolation)."""
    start = int(np.searchsorted(t, after))
    a, b = v[start:-1], v[start + 1:]
    idx = np.nonzero((a < level) & (b >= level))[0] if rising else np.nonzero((a > level) & (b <= level))[0]
    if idx.size == 0:
        raise spice.SpiceError(f"bench: no {'rising' if rising else 'falling'} crossing of {level:.4g} V "
                               f"after {after:.3e} s")
    k = start + int(idx[0])
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def _deck(corner: str, netlist_name: str, netlist_text: str, cell: str, toml: dict, load: float) -> str:
    c = spice.CORNERS[corner]
    vdd = c.vdd
    p = toml["params"]
    ports = spice.subckt_ports(netlist_text, cell)
    if ports is None or sorted(ports) != sorted(toml["ports"]):
        raise spice.SpiceError(f"bench: .subckt {cell} ports {ports} differ from cell.toml's {toml['ports']}")
    node = {toml["inputs"][0]: "dut_in", toml["outputs"][0]: "dut_out", toml["power"]: "vdut", toml["ground"]: "0"}
    half = PERIOD / 2 - EDGE
    return "\n".join([
        f"* independent bench for {cell} ({corner})",
        f".lib {spice.models_lib()} {c.mos}",
        f".include {netlist_name}",
        f".temp {c.temp:g}",
        f"vsup_drv vdrv 0 {vdd:g}",
        f"vsup_dut vdut 0 {vdd:g}",
        f"vsq sq 0 PULSE(0 {vdd:g} {T_FIRST:.4e} {EDGE:.4e} {EDGE:.4e} {half:.4e} {PERIOD:.4e})",
        f"xdrv_p dut_in sq vdrv vdrv sg13_lv_pmos w={p['wp']}u l={p['l']}u ng=1 m=1",
        f"xdrv_n dut_in sq 0 0 sg13_lv_nmos w={p['wn']}u l={p['l']}u ng=1 m=1",
        f"cbench dut_in 0 {BENCH_INPUT_CAP:.4e}",
        "xdut " + " ".join(node[q] for q in ports) + f" {cell}",
        f"cload dut_out 0 {load:.6e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {PRINT_STEP:.3e} {T_FIRST + PERIOD + 0.2e-9:.4e} 0 {PRINT_STEP:.3e}",
        "wrdata bench.dat v(dut_in) v(dut_out)",
        "quit",
        ".endc",
        ".end", ""])


def run(netlist: Path, liberty: Path, corner: str, workdir: Path, cell: str = "ls_inv") -> list[ArcResult]:
    """Simulate both delay arcs of cell once and compare them with liberty's tables."""
    lib = libparse.parse_file(liberty)
    c = spice.CORNERS[corner]
    if abs(lib.num("nom_voltage") - c.vdd) > 1e-9 or abs(lib.num("nom_temperature") - c.temp) > 1e-9:
        raise ValueError(f"{Path(liberty).name} is not at the {corner} corner's PVT point")
    with open(CELLS_DIR / cell / "cell.toml", "rb") as fh:
        toml = tomllib.load(fh)
    a, y = toml["inputs"][0], toml["outputs"][0]
    tabs = libparse.timing_tables(lib, cell, y, a)
    ts = _scale(lib.attr("time_unit"), "s")
    cu = lib.attr("capacitive_load_unit")
    cs = float(cu[0]) * _scale("1" + cu[1], "f")
    load_lib = tabs["cell_rise"].index_2[LOAD_INDEX]
    load = load_lib * cs
    folder = spice.fresh_folder(Path(workdir))
    text = Path(netlist).read_text() if Path(netlist).is_file() else ""
    name = spice.prepare_netlist(Path(netlist), folder, cell)
    spice.run_deck(_deck(corner, name, text, cell, toml, load), folder)
    dat = folder / "bench.dat"
    if not dat.is_file():
        raise spice.SpiceError("bench: ngspice wrote no waveform file")
    arr = np.loadtxt(dat, skiprows=1)
    if arr.ndim != 2 or arr.shape[1] != 3 or arr.shape[0] < 100:
        raise spice.SpiceError(f"bench: waveform file has shape {arr.shape}")
    t, vin, vout = arr[:, 0], arr[:, 1], arr[:, 2]
    vdd = c.vdd
    pct = lambda k: lib.num(k) / 100 * vdd
    derate = lib.num("slew_derate_from_library")
    out = []
    # first edge of the square wave: the driver pulls the cell's input down, its output rises (cell_rise);
    # second edge: the input rises, the output falls (cell_fall)
    for arc, in_rising, t_after in (("cell_rise", False, T_FIRST), ("cell_fall", True, T_FIRST + PERIOD / 2)):
        e = "rise" if in_rising else "fall"
        o = "fall" if in_rising else "rise"
        lo, hi = pct(f"slew_lower_threshold_pct_{e}"), pct(f"slew_upper_threshold_pct_{e}")
        if in_rising:
            slew = crossing(t, vin, hi, True, t_after) - crossing(t, vin, lo, True, t_after)
        else:
            slew = crossing(t, vin, lo, False, t_after) - crossing(t, vin, hi, False, t_after)
        slew *= derate
        t_in = crossing(t, vin, pct(f"input_threshold_pct_{e}"), in_rising, t_after)
        t_out = crossing(t, vout, pct(f"output_threshold_pct_{o}"), not in_rising, t_after)
        sim = t_out - t_in
        ref = libparse.interpolate(tabs[arc], slew / ts, load_lib) * ts
        out.append(ArcResult(arc, corner, slew, load, sim, ref, max(REL_TOL * abs(ref), ABS_TOL)))
    return out
