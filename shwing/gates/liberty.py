"""`shwing liberty` (a view check of SPEC 8.6): the committed Liberty files against a fresh
characterization (SPEC 2.1), and every Liberty entry type of each cell against the independent bench
(SPEC 2.2; shwing/bench.py).

The netlists characterized are the build's extractions, each corner's at its own RC (typ:
build/<cell>/<cell>.pex.spice, typical; slow: <cell>.maxrc.pex.spice, maximum; SPEC 2.10), unless another
netlist is named (then for every corner); a missing netlist, or one extracted at another corner's RC than
the one it is given for, fails. The bench simulates each corner on that corner's netlist. Each corner's committed file views/lib/shwing_<corner>.lib is parsed and
compared with the regenerated text figure by figure: a time figure (delay and transition tables,
input-transition indexes, max_transition) passes within 1 % or 0.5 ps, whichever is larger (SPEC 2.1);
any other number within 1 % (SPEC 2.1); every other value must be equal. A group or attribute present
in one file and not in the other fails. The report names the worst figure.

With a netlist, the independent bench (shwing.bench) simulates the cell at each corner, at two input
slews and two loads, and compares every entry type with the committed file (delays and transitions
within 5 % or 2 ps, SPEC 2.2; energies, capacitances and leakage within the bench's own stated
tolerances; pin capacitance at the bench's large load only, its small-load figures written out as not
compared). A check that misses passes the gate only when the unmet list names it (shwing.unmet); a
listed check that passes fails the gate as a stale row.

check(netlist, cell) regenerates and compares; compare(regenerated, ...) takes a regeneration already
made, so tests can compare patched copies of the committed files with one regeneration.
"""
from __future__ import annotations

import dataclasses
import math
import time
from pathlib import Path

from shwing import BUILD_DIR, bench, extract, spice, unmet
from shwing.verdict import Verdict, could_not_run, timed
from shwing.views import libparse
from shwing.views import liberty as libview

NAME = "liberty"
HELP = "regenerate Liberty from the extracted netlist and compare with views/lib (SPEC 2.1, 2.2)"
REL_TOL = 0.01             # SPEC 2.1
TIME_ABS_TOL = 0.0005      # ns, SPEC 2.1 (the files' time unit is checked to be 1ns)
TIME_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
TIME_ATTRS = {"max_transition", "default_max_transition"}
TABLE_KINDS = TIME_TABLES | {"rise_power", "fall_power", "lu_table_template", "power_lut_template"}


def default_netlist(cell: str = "ls_inv") -> dict[str, Path]:
    """{corner: the build's extraction at that corner's RC} (shwing.extract.default_netlists)."""
    return extract.default_netlists(BUILD_DIR / cell, cell)


def add_arguments(p) -> None:
    p.add_argument("--netlist", type=Path, default=None,
                   help="netlist to characterize at every corner (default: the build's extraction at each "
                   "corner's RC, build/ls_inv/ls_inv.pex.spice and ls_inv.maxrc.pex.spice)")
    p.add_argument("--cell", default="ls_inv")
    p.add_argument("--lib-dir", type=Path, default=None, help="committed Liberty folder (default views/lib)")
    p.add_argument("--workdir", type=Path, default=None, help="run folder (default build/gate_liberty)")


@dataclasses.dataclass
class Finding:
    path: str
    committed: object
    regenerated: object
    score: float            # |difference| / allowed; inf for a structural difference
    note: str = ""

    def line(self) -> str:
        if self.note:
            return f"{self.path}: {self.note}"
        return (f"{self.path}: committed {self.committed}, regenerated {self.regenerated} "
                f"({self.score:.2f} x the allowed difference)")


@dataclasses.dataclass
class Comparison:
    figures: int = 0
    findings: list = dataclasses.field(default_factory=list)   # failing items
    worst: Finding | None = None                                # worst numeric figure, pass or fail

    @property
    def passed(self) -> bool:
        return self.figures > 0 and not self.findings


def _numbers(v) -> list[float] | None:
    try:
        return libparse.floats(v)
    except libparse.LibertyError:
        return None


def _key(g: libparse.Group) -> tuple:
    disc = g.attr("related_pin") if g.kind in ("timing", "internal_power") else (
        g.attr("when") if g.kind == "leakage_power" else None)
    return (g.kind, tuple(g.args), disc)


def _label(g: libparse.Group) -> str:
    k = _key(g)
    return f"{g.kind}({','.join(list(k[1]) + ([k[2]] if k[2] else []))})"


def _is_time(path: list[str], kind_stack: list[str], attr: str) -> bool:
    if attr in TIME_ATTRS:
        return True
    if any(k in TIME_TABLES for k in kind_stack):
        return attr in ("values", "index_1")
    if kind_stack and kind_stack[-1] in TABLE_KINDS and attr == "index_1":
        return True          # input transition axis of our delay and energy tables and templates
    return False


def _compare_groups(a: libparse.Group, b: libparse.Group, path: list[str], kinds: list[str],
                    cmp: Comparison) -> None:
    here = "/".join(path)
    # attributes (a complex attribute may repeat, e.g. voltage_map: compare in order per name)
    names = list(dict.fromkeys([k for k, _ in a.attrs] + [k for k, _ in b.attrs]))
    for n in names:
        va = [v for k, v in a.attrs if k == n]
        vb = [v for k, v in b.attrs if k == n]
        if len(va) != len(vb):
            cmp.findings.append(Finding(f"{here}/{n}", len(va), len(vb), float("inf"),
                                        f"{len(va)} in the committed file, {len(vb)} regenerated"))
            continue
        for i, (x, y) in enumerate(zip(va, vb)):
            _compare_values(x, y, f"{here}/{n}" + (f"#{i}" if len(va) > 1 else ""),
                            _is_time(path, kinds, n), cmp)
    # sub-groups matched by kind, arguments and related pin / when
    ga: dict[tuple, list] = {}
    gb: dict[tuple, list] = {}
    for g in a.groups:
        ga.setdefault(_key(g), []).append(g)
    for g in b.groups:
        gb.setdefault(_key(g), []).append(g)
    for k in list(dict.fromkeys(list(ga) + list(gb))):
        la, lb = ga.get(k, []), gb.get(k, [])
        sample = (la or lb)[0]
        if len(la) != len(lb):
            what = "missing from the committed file" if len(la) < len(lb) else "not in the regeneration"
            cmp.findings.append(Finding(f"{here}/{_label(sample)}", len(la), len(lb), float("inf"), what))
            continue
        for x, y in zip(la, lb):
            _compare_groups(x, y, path + [_label(x)], kinds + [x.kind], cmp)


def _compare_values(x, y, where: str, is_time: bool, cmp: Comparison) -> None:
    nx, ny = _numbers(x), _numbers(y)
    if nx is None or ny is None:
        if x != y:
            cmp.findings.append(Finding(where, x, y, float("inf"), f"committed {x!r}, regenerated {y!r}"))
        return
    if len(nx) != len(ny) or (isinstance(x, list) and isinstance(y, list) and len(x) != len(y)):
        cmp.findings.append(Finding(where, len(nx), len(ny), float("inf"),
                                    f"{len(nx)} numbers committed, {len(ny)} regenerated"))
        return
    ncol = len(nx) // len(x) if isinstance(x, list) and len(x) > 1 else 0
    for i, (p, q) in enumerate(zip(nx, ny)):
        cmp.figures += 1
        if not (math.isfinite(p) and math.isfinite(q)):
            cmp.findings.append(Finding(f"{where}[{i}]", p, q, float("inf"), f"not a finite number: {p} / {q}"))
            continue
        tol = REL_TOL * abs(q)
        if is_time:
            tol = max(tol, TIME_ABS_TOL)
        diff = abs(p - q)
        score = diff / tol if tol > 0 else (0.0 if diff == 0 else float("inf"))
        at = f"[{i // ncol},{i % ncol}]" if ncol else (f"[{i}]" if len(nx) > 1 else "")
        f = Finding(where + at, p, q, score)
        if cmp.worst is None or score > cmp.worst.score:
            cmp.worst = f
        if score > 1.0:
            cmp.findings.append(f)


def compare_texts(committed: str, regenerated: str) -> Comparison:
    """Figure-by-figure comparison of a committed Liberty text with a regenerated one."""
    cmp = Comparison()
    try:
        a = libparse.parse(committed)
    except libparse.LibertyError as exc:
        cmp.findings.append(Finding("committed file", None, None, float("inf"), f"unreadable: {exc}"))
        return cmp
    b = libparse.parse(regenerated)       # our own writer's output: an error here is a crash
    for lib in (a, b):
        if lib.attr("time_unit") != "1ns":
            cmp.findings.append(Finding(f"library({lib.name})/time_unit", lib.attr("time_unit"), "1ns",
                                        float("inf"), "time unit is not 1ns"))
            return cmp
    _check_tables(a, cmp)
    if a.kind != b.kind or a.args != b.args:
        cmp.findings.append(Finding("library", a.args, b.args, float("inf"),
                                    f"committed {a.kind}({','.join(a.args)}), regenerated "
                                    f"{b.kind}({','.join(b.args)})"))
        return cmp
    _compare_groups(a, b, [_label(a)], [a.kind], cmp)
    return cmp


def _check_tables(lib: libparse.Group, cmp: Comparison) -> None:
    """Every table of the committed file must have the shape of its index (a garbled row fails)."""
    tm = libparse.templates(lib)

    def walk(g, path):
        for s in g.groups:
            if s.attr("values") is not None:
                try:
                    libparse.table(s, tm)
                except libparse.LibertyError as exc:
                    cmp.findings.append(Finding(f"{path}/{_label(s)}", None, None, float("inf"), str(exc)))
            walk(s, f"{path}/{_label(s)}")
    walk(lib, _label(lib))


def compare(regenerated: dict[str, str], lib_dir: Path | None = None, netlist=None,
            workdir: Path | None = None, cell: str = "ls_inv", measured: dict | None = None) -> Verdict:
    """Compare committed files (lib_dir, default views/lib) with a regeneration {corner: text}; with a
    netlist (one for every corner, or {corner: netlist}), also run the independent bench on each corner's
    committed file with that corner's netlist. `measured` ({corner: shwing.bench.Measurements}) are bench
    runs of those same netlists already made, used instead of simulating again (each run's netlist sha256
    must be its corner's netlist's)."""
    t0 = time.monotonic()
    lines, data, ok = [], {"corners": {}}, True
    ran = True            # False once a part of the check could not run (no file, no regeneration, no bench)
    for corner in spice.CORNERS:
        path = libview.path_for(corner, lib_dir)
        if corner not in regenerated:
            ok, ran = False, False
            lines.append(f"{corner}: could not run: no regeneration")
            continue
        if not path.is_file():
            ok, ran = False, False
            lines.append(f"{corner}: could not run: committed file missing: {path}")
            continue
        cmp = compare_texts(path.read_text(), regenerated[corner])
        d = {"figures": cmp.figures, "failures": len(cmp.findings),
             "worst": cmp.worst.line() if cmp.worst else None}
        data["corners"][corner] = d
        if not cmp.passed:
            ok = False
            if cmp.figures == 0:
                lines.append(f"{corner}: {path.name}: {len(cmp.findings)} finding(s), no figure compared")
            else:
                lines.append(f"{corner}: {path.name}: {len(cmp.findings)} finding(s) over {cmp.figures} "
                             "figures")
            for f in sorted(cmp.findings, key=lambda f: -f.score)[:5]:
                lines.append(f"  {f.line()}")
        else:
            lines.append(f"{corner}: {path.name}: {cmp.figures} figures within 1 % / 0.5 ps")
        if cmp.worst is not None and cmp.worst.score == 0 and cmp.passed:
            lines.append(f"  worst figure: none differs (all {cmp.figures} equal)")
        elif cmp.worst is not None and cmp.worst.score > 0:
            lines.append(f"  worst figure: {cmp.worst.line()}")
    if netlist is not None:
        wd = Path(workdir or BUILD_DIR / "gate_liberty")
        bench_ok, bench_ran = _bench(netlist, lib_dir, wd, cell, lines, data, measured)
        ok, ran = ok and bench_ok, ran and bench_ran
    return Verdict(NAME, cell, ok, lines, time.monotonic() - t0, data, ran=ran)


def bench_key(cell: str, check) -> str:
    """The unmet-list key of one check of the independent bench (see shwing.unmet)."""
    return f"bench {cell} {check.corner} {check.kind} ({check.point})"


def _bench(netlist, lib_dir: Path | None, wd: Path, cell: str, lines: list, data: dict,
           measured: dict | None = None) -> tuple[bool, bool]:
    """The independent bench (shwing.bench) at every corner against the committed files: every check
    passes, or misses and is listed on the unmet list (shwing.unmet); a corner that cannot be simulated
    or compared fails. Returns (passed, ran): ran is False when a corner could not be simulated or
    compared."""
    ok = ran = True
    made: dict[str, bool] = {}
    data["bench"] = {}
    nets = extract.per_corner(netlist, list(spice.CORNERS))
    for corner in spice.CORNERS:
        path = libview.path_for(corner, lib_dir)
        netlist = nets[corner]
        try:
            bad = extract.corner_problems({corner: netlist}, liberty=True)
            if bad:
                raise ValueError(bad[0])
            if measured is None:
                meas = bench.simulate(netlist, cell, corner, wd / "bench", path)
            else:
                meas = measured[corner]
                if meas.netlist_sha256 != spice.sha256(netlist) or meas.cell != cell:
                    raise ValueError(f"the bench runs given are of {meas.cell} in {meas.netlist}, not of "
                                     f"{cell} in {netlist}")
            checks = bench.compare(meas, path)
            figures = bench.reported(meas, path)
        except Exception as exc:            # an unreadable file or a failed run is a failure
            ok = ran = False
            lines.append(f"bench {corner}: could not run: {type(exc).__name__}: {exc}")
            continue
        worst = max(checks, key=lambda c: c.ratio)
        for c in checks:
            k = bench_key(cell, c)
            if k in made:
                raise ValueError(f"two bench checks share the key {k!r}")
            made[k] = c.passed
            data["bench"][k] = {"passed": c.passed, "ratio": c.ratio, "line": c.line()}
        bad = [c for c in checks if not c.passed]
        lines.append(f"bench {corner}: {len(checks) - len(bad)} of {len(checks)} checks within their "
                     f"tolerance; greatest difference: {worst.line()}")
        # pin capacitance at every point, with the figures the bench measures but does not compare
        lines += [f"  bench figure: {ln}" for ln in figures]
    srt = unmet.sort(made, f"bench {cell} ")
    data["listed_misses"] = srt.listed
    data["bench_unlisted"], data["bench_stale"] = srt.unlisted, srt.stale
    lines += srt.lines()
    return ok and srt.passed, ran


def check(netlist, cell: str = "ls_inv", lib_dir: Path | None = None, workdir: Path | None = None) -> Verdict:
    """Regenerate from netlist, compare with the committed files, run the bench; never raises."""
    workdir = Path(workdir or BUILD_DIR / "gate_liberty" / cell)
    with timed(NAME, cell) as box:
        try:
            nets = None if netlist is None else extract.corner_netlists(netlist, list(spice.CORNERS), liberty=True)
            problem = None if nets is not None else "no netlist given"
        except ValueError as exc:
            nets, problem = None, str(exc)
        if problem:
            box.verdict = could_not_run(NAME, cell, problem)
        else:
            regen = libview.regenerate(nets, (cell,), workdir / "char")
            box.verdict = compare(regen, lib_dir, nets, workdir, cell)
            box.verdict.lines.insert(0, ", ".join(f"{c} netlist {n} ({extract.netlist_rc(n) or 'no'} RC)"
                                                  for c, n in nets.items()))
            box.verdict.data["netlist"] = {c: str(n) for c, n in nets.items()}
    return box.verdict


def run(args) -> Verdict:
    cell = getattr(args, "cell", "ls_inv")
    netlist = getattr(args, "netlist", None) or default_netlist(cell)
    return check(netlist, cell, getattr(args, "lib_dir", None), getattr(args, "workdir", None))
