"""`shwing sim NETLIST`: ngspice on a netlist at every corner against the cell's Verilog model run in
Icarus Verilog (SPEC 8.4). By default each corner's netlist is the build's extraction at that corner's RC
(typ: typical, slow: maximum; SPEC 2.10, shwing.extract); a netlist extracted at another corner's RC
than the one it is given for is refused (could not run).

Cases: every static input vector, and every vector with each input toggled once (for ls_inv: A=0, A=1,
A 0->1, A 1->0). Each case is one cell instance in one ngspice deck per corner, its inputs driven by
linear edges of the Verilog view's nominal transition and its output loaded by the nominal load; the
output is read just before the edge and at the end. A reading is a logic value only within 10 % of a
rail. The same cases are run on views/verilog/shwing.v with iverilog/vvp; the gate passes only if every
corner was simulated, every reading at every corner is a valid level equal to the model's output, and
the delay from the input's to the output's half-supply crossing was measured for each case whose output
switches (that delay is reported). evaluate() judges readings already made, so its terms can be tested
without a simulator run.

Limits: SPEC 8.4 says the netlist "matches the cell's Verilog model at typ and slow" and gives no level,
time or tolerance; every number below is the gate's own. LEVEL (10 % of the supply from a rail) reads a
node as a logic value only when it is near a rail, so a node stuck between the rails (a fight, a
divider) is no value at all. T_EDGE leaves 2 ns for the static levels to settle, BEFORE reads them just
before the edge, and T_END gives the output 4 ns after the edge to settle, more than twenty times the
delays the gate reported for ls_inv's schematic (111 to 170 ps at the two corners in
`python -m shwing sim cells/ls_inv/ls_inv.spice`, run 2026-12-17). A missing netlist or model is a
verdict of a check that could not run (Verdict.ran False).
"""
from __future__ import annotations

from pathlib import Path

from shwing import BUILD_DIR, extract, spice
from shwing.char import cell_toml, kit_conventions, slew_seconds
from shwing.verdict import Verdict, could_not_run, timed
from shwing.views import verilog as vview

NAME = "sim"
HELP = "ngspice at typ and slow on the (extracted) netlist against the Verilog model (SPEC 8.4)"
T_EDGE = 2e-9          # s, the toggle edge starts (the gate's own; SPEC 8.4 gives no time)
T_END = 6e-9           # s, final reading (the gate's own)
BEFORE = 0.05e-9       # s, the first reading is this long before the edge (the gate's own)
LEVEL = 0.10           # a logic level lies within this fraction of the supply from its rail (the gate's own)


def default_netlist(cell: str = "ls_inv") -> dict[str, Path]:
    """{corner: the build's extraction at that corner's RC} (SPEC 2.10; shwing.extract.default_netlists)."""
    return extract.default_netlists(BUILD_DIR / cell, cell)


def add_arguments(p) -> None:
    p.add_argument("netlist", nargs="?", type=Path, default=None,
                   help="netlist to simulate at every corner (default: the build's extraction at each "
                   "corner's RC, build/ls_inv/ls_inv.pex.spice and ls_inv.maxrc.pex.spice)")
    p.add_argument("--cell", default="ls_inv")
    p.add_argument("--verilog", type=Path, default=None, help="Verilog model (default views/verilog/shwing.v)")
    p.add_argument("--workdir", type=Path, default=None)


def _deck(corner: str, netlist_name: str, netlist_text: str, cell: str, the_cases) -> tuple[str, list, list]:
    c = spice.CORNERS[corner]
    vdd = c.vdd
    toml = cell_toml(cell)
    ins, out = toml["inputs"], toml["outputs"][0]
    ports = spice.subckt_ports(netlist_text, cell)
    if ports is None or sorted(ports) != sorted(toml["ports"]):
        raise spice.SpiceError(f".subckt {cell} ports {ports} differ from cell.toml's {toml['ports']}")
    conv = kit_conventions(corner)
    slew, load_lib = vview.nominal()
    # a rising and a falling edge, each rail to rail, whose part between that direction's slew
    # thresholds lasts the nominal transition (Liberty's convention, shwing.char.slew_seconds)
    edge = {e: slew_seconds(slew, conv) / ((conv[f"slew_upper_threshold_pct_{e}"]
                                            - conv[f"slew_lower_threshold_pct_{e}"]) / 100)
            for e in ("rise", "fall")}
    load = load_lib * conv["scale"]["cap"]
    lines = spice.header(corner, [netlist_name], f"logic check of {cell}")
    lines.append(f"VDD vdd 0 {vdd:g}")
    expect, optional = [], []
    for k, (vec, tog) in enumerate(the_cases):
        node = {toml["power"]: "vdd", toml["ground"]: "0", out: f"o{k}"}
        for i, (a, bit) in enumerate(zip(ins, vec)):
            n = f"i{k}_{a}"
            node[a] = n
            v0 = bit * vdd
            if tog == i:
                v1 = vdd - v0
                e = edge["rise" if v1 > v0 else "fall"]
                lines.append(f"V{n} {n} 0 PWL(0 {v0:g} {T_EDGE:.4e} {v0:g} {T_EDGE + e:.4e} {v1:g})")
            else:
                lines.append(f"V{n} {n} 0 {v0:g}")
        lines.append(f"X{k} " + " ".join(node[p] for p in ports) + f" {cell}")
        lines.append(f"C{k} o{k} 0 {load:.4e}")
        lines.append(f".meas tran before{k} FIND v(o{k}) AT={T_EDGE - BEFORE:.4e}")
        lines.append(f".meas tran after{k} FIND v(o{k}) AT={T_END:.4e}")
        expect += [f"before{k}", f"after{k}"]
        if tog is not None:
            lines.append(f".meas tran delay{k} TRIG v(i{k}_{ins[tog]}) VAL={vdd / 2:g} CROSS=1 "
                         f"TARG v(o{k}) VAL={vdd / 2:g} CROSS=1")
            optional.append(f"delay{k}")
    lines += [f".tran 1e-12 {T_END + 0.1e-9:.4e}", ".end", ""]
    return "\n".join(lines), expect, optional


def _level(v: float, vdd: float) -> str:
    if abs(v) <= LEVEL * vdd:
        return "0"
    if abs(v - vdd) <= LEVEL * vdd:
        return "1"
    return "invalid"


def _case_name(ins, vec, tog) -> str:
    """'A=0' for a static vector, 'A 0->1' for a toggle (other inputs, if any, as 'B=1; A 0->1')."""
    if tog is None:
        return ",".join(f"{a}={b}" for a, b in zip(ins, vec))
    rest = ",".join(f"{a}={b}" for i, (a, b) in enumerate(zip(ins, vec)) if i != tog)
    return (f"{rest}; " if rest else "") + f"{ins[tog]} {vec[tog]}->{1 - vec[tog]}"


def check(netlist, cell: str = "ls_inv", verilog: Path | None = None, workdir: Path | None = None) -> Verdict:
    """The gate on one netlist for every corner or on {corner: netlist}; anything that cannot run is a
    failing verdict."""
    with timed(NAME, cell) as box:
        box.verdict = _check(netlist, cell, Path(verilog or vview.VERILOG_PATH),
                             Path(workdir or BUILD_DIR / "gate_sim" / cell))
    return box.verdict


def _check(netlist, cell: str, verilog: Path, workdir: Path) -> Verdict:
    if netlist is None:
        return could_not_run(NAME, cell, "no netlist given")
    subject = cell
    try:
        nets = extract.corner_netlists(netlist, list(spice.CORNERS))
    except ValueError as exc:
        return could_not_run(NAME, subject, str(exc))
    if not verilog.is_file():
        return could_not_run(NAME, subject, f"Verilog model not found: {verilog}")
    the_cases = vview.cases(cell)
    model = vview.icarus_eval(verilog, cell, the_cases, workdir / "icarus")
    jobs, meta = [], []
    for corner in spice.CORNERS:
        folder = spice.fresh_folder(workdir / corner)
        name = spice.prepare_netlist(nets[corner], folder, cell)
        deck, expect, optional = _deck(corner, name, nets[corner].read_text(), cell, the_cases)
        jobs.append((deck, folder, expect, optional))
        meta.append(corner)
    results = spice.run_many(jobs)
    ok, lines, data = evaluate(cell, the_cases, model, dict(zip(meta, results)))
    lines.insert(0, ", ".join(f"{c} netlist {n} ({extract.netlist_rc(n) or 'no'} RC)" for c, n in nets.items())
                 + f", model {verilog}")
    data["netlist"] = {c: str(n) for c, n in nets.items()}
    return Verdict(NAME, subject, ok, lines, data=data)


def evaluate(cell: str, the_cases, model, measured: dict[str, dict]) -> tuple[bool, list[str], dict]:
    """The verdict's terms from the measurements of each corner ({corner: {name: value}}): every reading
    a valid level equal to the model's (term 1), and a delay measured for every transition case whose
    output changes (term 2). Every corner of shwing.spice.CORNERS must be present."""
    ins = cell_toml(cell)["inputs"]
    ok, lines, data = True, [], {"corners": {}}
    missing = [c for c in spice.CORNERS if c not in measured]
    if missing:
        ok = False
        lines.append(f"corners not simulated: {', '.join(missing)}")
    for corner, m in measured.items():
        vdd = spice.CORNERS[corner].vdd
        cd = data["corners"][corner] = {"cases": [], "delay_ps": {}}
        matched, problems = 0, 0
        for k, ((vec, tog), (mb, ma)) in enumerate(zip(the_cases, model)):
            sb, sa = _level(m[f"before{k}"], vdd), _level(m[f"after{k}"], vdd)
            good = sb == mb and sa == ma
            name = _case_name(ins, vec, tog)
            cd["cases"].append({"case": name, "spice": [m[f"before{k}"], m[f"after{k}"]],
                                "model": [mb, ma], "passed": good})
            if not good:
                lines.append(f"{corner} {name}: ngspice {sb}->{sa} ({m[f'before{k}']:.3f} V -> "
                             f"{m[f'after{k}']:.3f} V), Verilog {mb}->{ma}  MISS")
                continue
            matched += 1
            if tog is not None and sa != sb:
                edge = "rise" if sa == "1" else "fall"
                d = m.get(f"delay{k}")
                if d is None:
                    problems += 1
                    lines.append(f"{corner} {name}: output delay not measured  MISS")
                else:
                    cd["delay_ps"][f"{name} ({edge})"] = d * 1e12
        cd["matched"], cd["unmeasured"] = matched, problems
        ok = ok and matched == len(the_cases) and problems == 0
        delays = ", ".join(f"{k} {v:.1f} ps" for k, v in cd["delay_ps"].items())
        lines.append(f"{corner}: {matched}/{len(the_cases)} cases match the Verilog model; "
                     f"delay {delays or 'none measured'} "
                     f"(input transition {vview.nominal()[0]} ns, load {vview.nominal()[1]} pF)")
    return ok, lines, data


def run(args) -> Verdict:
    cell = getattr(args, "cell", "ls_inv")
    netlist = getattr(args, "netlist", None) or default_netlist(cell)
    return check(netlist, cell, getattr(args, "verilog", None), getattr(args, "workdir", None))
