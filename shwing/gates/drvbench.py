"""`shwing drvbench [NETLIST]`: the driver bench of SPEC 2.5 and 7.1 on ls_drv, the two-inverter chain of
the same total gate width and the kit's sg13g2_buf_8, at typ and slow into 1 pF and 5 pF; the SPEC 7.5
targets judged on ls_drv's figures; the paper's claims of SPEC 7.2 printed beside them, never judged.

The netlist is ls_drv's schematic by default (cells/ls_drv/ls_drv.spice); the extracted netlist takes its
place once the layout exists. The chain's second-stage split and the 0.96 V sizes come from the sizing
run (cells/ls_drv/sizing.toml, written by cells/ls_drv/size.py).

Verdict: could not run when any run could not (shwing.drvbench.BenchError: a missing or garbled netlist,
model or driver, an ngspice error). Otherwise every check is sorted against the unmet list
(shwing.unmet, prefix `drvbench `):
- `drvbench ls_drv <condition>`: ls_drv switched and settled there, at each of the four conditions of
  SPEC 2.5 (a driver that did not is a miss, reported without figures). The chain and buf_8 are SPEC
  7.1's references: their runs are reported, a miss as a miss without figures, and judged only where a
  target uses their figures (the chain's power); the runs at 0.96 V for SPEC 7.2 are printed only;
- the SPEC 7.5 targets on ls_drv (judge()): worst-edge delay at typ 5 pF at most DELAY_MAX; power at typ
  5 pF at most POWER_RATIO_MAX times the chain's; swing at typ 1 pF and 5 pF within SWING_MATCH of each
  other (each within 5 % of the other: |s1 - s5| <= 0.05 min(s1, s5)); swing at slow at least
  SWING_MIN_SLOW, at 1 pF and at 5 pF (SPEC 7.5 says "at slow" without a load: both are judged). A
  target whose figure is missing (the driver missed there) fails.
SPEC 7.5's gate width per um2 needs a layout and is not judged here (UNMET.md).
"""
from __future__ import annotations

import dataclasses
import time
import tomllib
from pathlib import Path

from shwing import BUILD_DIR, CELLS_DIR, ROOT, spice, unmet
from shwing import drvbench as db
from shwing.verdict import Verdict, could_not_run, timed

NAME = "drvbench"
HELP = "the driver bench (SPEC 2.5, 7.1): ls_drv, the two-inverter chain and sg13g2_buf_8; SPEC 7.5 targets"

DELAY_MAX = 217e-12          # s, SPEC 7.5 (the paper's measured delay in the paper's 0.13 um process)
POWER_RATIO_MAX = 0.6        # SPEC 7.5: ls_drv's power at most 0.6 x the chain's
SWING_MATCH = 0.05           # SPEC 7.5: swing at 1 pF and 5 pF within 5 % of each other
SWING_MIN_SLOW = 0.5         # V, SPEC 7.5: swing at slow at least 0.5 V
PAPER_VDD = (1.0, 0.8)       # V: the paper's two supplies; SPEC 7.2's second run is at 1.2 * 0.8 / 1.0
LOW_VDD = round(spice.CORNERS["typ"].vdd * PAPER_VDD[1] / PAPER_VDD[0], 3)     # 0.96 V
SIZING = CELLS_DIR / "ls_drv" / "sizing.toml"
LOW_SIZES = "ls_drv_0p96V_sizes"   # the driver name of ls_drv with the 0.96 V sizing run's widths
PREFIX = "drvbench "

TYP5, TYP1 = db.Condition("typ", 5e-12), db.Condition("typ", 1e-12)
SLOW5, SLOW1 = db.Condition("slow", 5e-12), db.Condition("slow", 1e-12)
LOW5, LOW1 = db.Condition("typ", 5e-12, LOW_VDD), db.Condition("typ", 1e-12, LOW_VDD)


@dataclasses.dataclass
class Check:
    key: str                  # the unmet-list key, without the prefix
    passed: bool
    text: str                 # figure against limit


def power_ratio(power: float, chain_power: float) -> float | None:
    """SPEC 7.5's power term: ls_drv's power over the chain's (None without a positive chain power)."""
    return power / chain_power if chain_power and chain_power > 0 else None


def swing_apart(s1: float, s5: float) -> float | None:
    """SPEC 7.5's swing-match term: how far apart the swings at 1 pF and 5 pF are, as a fraction of the
    smaller, so that each lies within the limit of the other (None without two positive swings)."""
    return abs(s1 - s5) / min(s1, s5) if s1 and s5 and min(s1, s5) > 0 else None


def run_key(vdd: float) -> str:
    """The table of a sizing run in sizing.toml: v1p20 for the run at 1.2 V."""
    return "v" + spice.volts_tag(vdd)


def _ok(figs: dict, driver: str, cond: db.Condition):
    """The driver's Figures at the condition, or None when it did not run or missed there."""
    f = figs.get((driver, cond))
    return f if f is not None and f.ok else None


def miss_key(driver: str, cond: db.Condition) -> str:
    return f"{driver} {cond.label}"


def judge(figs: dict) -> list[Check]:
    """The SPEC 7.5 targets on ls_drv from {(driver, Condition): Figures}: one Check each."""
    fig = lambda driver, cond: _ok(figs, driver, cond)   # noqa: E731
    out = []
    d5 = fig("ls_drv", TYP5)
    w = d5.delay_worst if d5 else None
    out.append(Check("ls_drv worst delay typ 5pF", w is not None and w <= DELAY_MAX,
                     f"worst-edge delay {_ps(w)} (rise {_ps(d5 and d5.delay_rise)}, fall {_ps(d5 and d5.delay_fall)})"
                     f" against at most {_ps(DELAY_MAX)}"))
    c5 = fig("chain", TYP5)
    ratio = power_ratio(d5.power, c5.power) if d5 and c5 else None
    out.append(Check("ls_drv power ratio to chain typ 5pF", ratio is not None and ratio <= POWER_RATIO_MAX,
                     f"power {_mw(d5 and d5.power)} against the chain's {_mw(c5 and c5.power)}: ratio "
                     f"{_num(ratio, 3)} against at most {POWER_RATIO_MAX}"))
    d1 = fig("ls_drv", TYP1)
    s1, s5 = (d1.swing if d1 else None), (d5.swing if d5 else None)
    match = swing_apart(s1, s5)
    out.append(Check("ls_drv swing 1pF vs 5pF typ", match is not None and match <= SWING_MATCH,
                     f"swing {_v(s1)} at 1 pF, {_v(s5)} at 5 pF: apart by {_pct(match)} of the smaller, "
                     f"against at most {SWING_MATCH:.0%}"))
    for cond in (SLOW1, SLOW5):
        f = fig("ls_drv", cond)
        s = f.swing if f else None
        out.append(Check(f"ls_drv swing {cond.label}", s is not None and s >= SWING_MIN_SLOW,
                         f"swing {_v(s)} at {cond.label} against at least {SWING_MIN_SLOW} V"))
    return out


def sizing(path: Path | None = None) -> dict:
    """The sizing run's record (cells/ls_drv/sizing.toml, written by cells/ls_drv/size.py); a missing or
    unreadable file raises."""
    return tomllib.loads(Path(path or SIZING).read_text())


def _sizes_netlist(schematic: Path, sizes: dict, out: Path) -> Path:
    """A copy of the schematic with the widths of a sizing record ({paper name: {w, ng}}, every device)."""
    text = db.with_sizes(schematic.read_text(), {k: (v["w"], v["ng"]) for k, v in sizes.items()})
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def jobs(netlist: Path, out: Path, record: dict) -> list[tuple]:
    """Every run: three drivers at the four conditions of SPEC 2.5, and ls_drv at 0.96 V with its own sizes
    and with the 0.96 V optimum's (SPEC 7.2). The 0.96 V optimum is the schematic with that run's widths,
    whatever netlist is benched."""
    total = db.gate_width(Path(netlist), "ls_drv")
    split = float(record[run_key(spice.CORNERS["typ"].vdd)]["split"])
    drivers = [db.ls_drv(netlist), db.chain(total, split, db.finger_max()), db.buf_8()]
    low_sizes = record[run_key(LOW_VDD)]["sizes"]      # the 0.96 V run's widths by paper name
    low = db.Driver(LOW_SIZES, "ls_drv",
                    _sizes_netlist(CELLS_DIR / "ls_drv" / "ls_drv.spice", low_sizes, out / f"{LOW_SIZES}.spice"))
    js = [(d, c, out / f"{d.name}_{_slug(c)}") for d in drivers for c in db.CONDITIONS]
    js += [(d, c, out / f"{d.name}_{_slug(c)}") for d in (drivers[0], low) for c in (LOW1, LOW5)]
    return js


def _slug(c: db.Condition) -> str:
    return c.label.replace(" ", "_").replace(".", "p")


def check(netlist: Path | None = None, out: Path | None = None, workers: int | None = None,
          unmet_path: Path | None = None, record: dict | None = None) -> Verdict:
    netlist = Path(netlist) if netlist else CELLS_DIR / "ls_drv" / "ls_drv.spice"
    out = Path(out) if out else BUILD_DIR / "drvbench"
    with timed(NAME, "ls_drv") as box:
        rec = record if record is not None else sizing()
        results = db.simulate_many(js := jobs(netlist, out, rec), workers)
        errors = [f"{j[0].name} {j[1].label}: could not run: {r}" for j, r in zip(js, results)
                  if isinstance(r, Exception)]
        if errors:
            box.verdict = could_not_run(NAME, "ls_drv", *errors)
            return box.verdict
        figs = {(f.driver, f.condition): f for f in results}
        checks = judge(figs)
        # judged: ls_drv at SPEC 2.5's conditions. The chain and buf_8 are the references of SPEC 7.1: their
        # runs are reported (a miss as a miss), and the chain's figures enter judge()'s power term. SPEC
        # 7.2's runs at the second supply are printed, never judged.
        made = {PREFIX + miss_key(f.driver, f.condition): f.ok for f in results
                if f.driver == "ls_drv" and f.condition.vdd is None}
        made.update({PREFIX + c.key: c.passed for c in checks})
        srt = unmet.sort(made, PREFIX, unmet_path)
        lines = table(results) + [""] + [f"SPEC 7.5 {'met' if c.passed else 'MISS'}: {c.text}" for c in checks]
        lines += [""] + claims(figs) + [""] + srt.lines()
        box.verdict = Verdict(NAME, "ls_drv", srt.passed, lines,
                              data={"figures": figs, "checks": checks, "listed_misses": srt.listed,
                                    "netlist": str(netlist)})
    return box.verdict


def table(results: list) -> list[str]:
    """The bench table: one row a driver and condition; a miss is written as a miss, without figures."""
    head = ("driver", "condition", "swing", "rise", "fall", "worst", "power", "load energy")
    rows = [head]
    for f in results:
        if not f.ok:
            more = f" (+{len(f.misses) - 1} more)" if len(f.misses) > 1 else ""
            rows.append((f.driver, f.condition.label, "miss: " + f.misses[0] + more, "", "", "", "", ""))
            continue
        rows.append((f.driver, f.condition.label, _v(f.swing), _ps(f.delay_rise), _ps(f.delay_fall),
                     _ps(f.delay_worst), _mw(f.power), f"{f.load_energy * 1e12:.3f} pJ"))
    return _markdown(rows)


def claims(figs: dict) -> list[str]:
    """SPEC 7.2: the paper's claims beside this library's figures, printed and never judged. A run that
    missed (did not switch or settle) is written as a miss, without figures."""
    f = lambda driver, cond: _ok(figs, driver, cond)   # noqa: E731

    def said(driver, cond, figure: str) -> str:
        x = figs.get((driver, cond))
        if x is None:
            return f"{cond.label}: not run"
        return f"{cond.label}: {figure}" if x.ok else f"{cond.label}: miss ({x.misses[0].split(':')[0]})"

    rows = [("claim", "driver", "figures", "apart")]
    for drv in ("ls_drv", "chain"):
        for c1, c5 in ((TYP1, TYP5), (SLOW1, SLOW5)):
            a, b = f(drv, c1), f(drv, c5)
            apart = _pct(swing_apart(a.swing, b.swing)) if a and b else "no figure"
            rows.append(("swing independent of load", drv,
                         f"{said(drv, c1, _v(a and a.swing))}; {said(drv, c5, _v(b and b.swing))}", apart))
    for cond in (LOW5, LOW1):
        a, b = f("ls_drv", cond), f(LOW_SIZES, cond)
        if a and b:
            apart = (f"delay x{a.delay_worst / b.delay_worst:.3f}, power x{a.power / b.power:.3f} "
                     "(1.2 V sizes over the 0.96 V optimum)")
        else:
            apart = "no figure"
        fig = lambda x: f"worst {_ps(x and x.delay_worst)}, power {_mw(x and x.power)}"   # noqa: E731
        rows.append(("no re-sizing across supplies", "ls_drv 1.2 V sizes / 0.96 V optimum",
                     f"{said('ls_drv', cond, fig(a))} / {said(LOW_SIZES, cond, fig(b))}", apart))
    return ["SPEC 7.2, the paper's claims (printed, not judged):"] + _markdown(rows)


def _markdown(rows) -> list[str]:
    widths = [max(len(str(r[i])) for r in rows) for i in range(len(rows[0]))]
    fmt = lambda r: "| " + " | ".join(str(x).ljust(w) for x, w in zip(r, widths)) + " |"   # noqa: E731
    return [fmt(rows[0]), "|" + "|".join("-" * (w + 2) for w in widths) + "|"] + [fmt(r) for r in rows[1:]]


def _ps(x) -> str:
    return "-" if x is None else f"{x * 1e12:.1f} ps"


def _mw(x) -> str:
    return "-" if x is None else f"{x * 1e3:.3f} mW"


def _v(x) -> str:
    return "-" if x is None else f"{x:.3f} V"


def _pct(x) -> str:
    return "-" if x is None else f"{x:.1%}"


def _num(x, n) -> str:
    return "-" if x is None else f"{x:.{n}f}"


def write_report(v: Verdict, path: Path, command: str) -> None:
    """The committed report (cells/ls_drv/bench.md): the table, the targets and the claims of one run."""
    when = time.strftime("%Y-%m-%d")
    net = Path(v.data.get("netlist", "?"))
    net = net.relative_to(ROOT) if net.is_relative_to(ROOT) else net     # a netlist outside the project: its own path
    head = ["# ls_drv driver bench (SPEC 2.5, 7.1, 7.2, 7.5)", "",
            f"Made by `{command}` on {when}, netlist `{net}`, "
            f"verdict {'PASS' if v.passed else 'FAIL'}. Conditions of SPEC 2.5 (shwing/drvbench.py); figures read by "
            "ngspice's own measurements, and measured again from the waveform with numpy in tests/test_drvbench.py.", ""]
    Path(path).write_text("\n".join(head + v.lines) + "\n")


def add_arguments(p) -> None:
    p.add_argument("netlist", nargs="?", type=Path, default=None,
                   help="ls_drv netlist (default: the schematic cells/ls_drv/ls_drv.spice)")
    p.add_argument("--out", type=Path, default=None, help="run folders (default build/drvbench)")
    p.add_argument("--workers", type=int, default=None, help="ngspice runs at a time (default: the cores)")
    p.add_argument("--report", type=Path, default=None, help="write the report there (cells/ls_drv/bench.md)")


def run(args) -> Verdict:
    v = check(args.netlist, args.out, args.workers)
    if args.report and v.ran:
        write_report(v, args.report, "python -m shwing drvbench --report " + str(args.report))
    return v
