"""`shwing kitchar` (SPEC 2.9): the characterizer (shwing.char) on the kit's own cells, from the kit's own
netlist, against the kit's own Liberty tables.

CELLS are characterized at every corner of shwing.spice.CORNERS, and each entry type is compared with
the kit's file of that corner at the same index points: cell_rise, cell_fall, rise_transition,
fall_transition, rise_power, fall_power (49 points each), rise_capacitance, fall_capacitance, their
_range (least, greatest), capacitance, leakage_power per `when` state and cell_leakage_power. A time
passes within 5 % or 2 ps, whichever is larger (SPEC 2.2's tolerance); SPEC 2.2 names no tolerance for
the other entry types, and 5 % is used for them. An entry type x cell x corner passes when every figure
does; its worst figure (greatest |ours - kit| / allowed) is reported with its ratio ours / kit and its
point. A row that misses passes the gate only when the unmet list names it (`miss:kitchar <cell>
<corner> <entry>`, UNMET.md row SPEC 2.9); a listed row that passes fails the gate as stale. A kit
file that is missing or unreadable, or a failed run, is a check that could not run.

`--write` writes the report to views/kitchar.md (REPORT).
"""
from __future__ import annotations

import dataclasses
import functools
import math
import time
from pathlib import Path

import numpy as np

from shwing import BUILD_DIR, VIEWS_DIR, char, spice, unmet
from shwing.verdict import Verdict, could_not_run, timed
from shwing.views import libparse

NAME = "kitchar"
HELP = "characterize sg13g2_inv_1, inv_2 and buf_8 from the kit's netlist and compare with the kit's Liberty (SPEC 2.9)"
CELLS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_buf_8")
REL_TOL = 0.05             # SPEC 2.2 on times; used for every other entry type too
ABS_TOL_TIME = 2e-12       # s, SPEC 2.2
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
REPORT = VIEWS_DIR / "kitchar.md"
PREFIX = "kitchar "


def add_arguments(p) -> None:
    p.add_argument("--workdir", type=Path, default=None, help="run folder (default build/kitchar)")
    p.add_argument("--write", action="store_true", help=f"write the report to {REPORT.relative_to(VIEWS_DIR.parent)}")


@dataclasses.dataclass
class Row:
    entry: str
    cell: str
    corner: str
    figures: int
    worst_score: float       # |ours - kit| / allowed at the worst figure
    worst_ratio: float       # ours / kit there
    point: str               # where: "[i,j] slew S, load L" or "" for a single figure
    ours: float
    kit: float
    misses: int = 0          # figures past their tolerance

    @property
    def passed(self) -> bool:
        return self.figures > 0 and self.worst_score <= 1.0

    @property
    def key(self) -> str:
        return f"{PREFIX}{self.cell} {self.corner} {self.entry}"

    def line(self) -> str:
        at = f" at {self.point}" if self.point else ""
        n = f"; {self.misses} of {self.figures} figures past it" if self.misses else ""
        return (f"{self.entry} {self.cell} {self.corner}: worst ours/kit {self.worst_ratio:.3f}{at} "
                f"(ours {self.ours:.6g}, kit {self.kit:.6g}; {self.worst_score:.2f} x allowed{n}) "
                f"{'ok' if self.passed else 'MISS'}")


def tolerance(kit_value: float, is_time: bool, time_unit: float) -> float:
    """Allowed |ours - kit| in library units: 5 % of the kit's value, for a time at least 2 ps."""
    tol = REL_TOL * abs(kit_value)
    if is_time:
        tol = max(tol, ABS_TOL_TIME / time_unit)
    return tol


def scores(ours, kit, is_time: bool, time_unit: float) -> np.ndarray:
    """|ours - kit| / allowed, figure by figure, over two equal-shaped arrays."""
    a, b = np.atleast_1d(np.asarray(ours, dtype=float)), np.atleast_1d(np.asarray(kit, dtype=float))
    if a.shape != b.shape or a.size == 0:
        raise ValueError(f"shapes differ: {a.shape} and {b.shape}")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("a figure is not finite")
    tol = np.vectorize(lambda k: tolerance(k, is_time, time_unit))(b)
    return np.abs(a - b) / tol


def worst(ours, kit, is_time: bool, time_unit: float) -> tuple[float, tuple, float, float, int]:
    """(greatest |ours - kit| / allowed, its index, ours there, kit there, count past the tolerance)."""
    a, b = np.atleast_1d(np.asarray(ours, dtype=float)), np.atleast_1d(np.asarray(kit, dtype=float))
    score = scores(a, b, is_time, time_unit)
    idx = np.unravel_index(int(np.argmax(score)), score.shape)
    return float(score[idx]), tuple(int(x) for x in idx), float(a[idx]), float(b[idx]), int(np.sum(score > 1.0))


def _ratio(ours: float, kit: float) -> float:
    return ours / kit if kit else (1.0 if ours == kit else math.inf)


def _kit_arc(lib: libparse.Group, cell: str) -> tuple[libparse.Group, libparse.Group, dict]:
    c = lib.find("cell", cell)
    if c is None:
        raise libparse.LibertyError(f"no cell {cell}")
    outs = [p for p in c.all("pin") if p.attr("direction") == "output"]
    ins = [p for p in c.all("pin") if p.attr("direction") == "input"]
    if len(outs) != 1 or len(ins) != 1:
        raise libparse.LibertyError(f"cell {cell}: not one input and one output")
    tm = libparse.templates(lib)
    tabs = {}
    for grp in (outs[0].find("timing"), outs[0].find("internal_power")):
        if grp is None:
            raise libparse.LibertyError(f"cell {cell}: no timing or internal_power group")
        for g in grp.groups:
            tabs[g.kind] = libparse.table(g, tm)
    return c, ins[0], tabs


@functools.lru_cache(maxsize=8)
def _parsed(text: str) -> libparse.Group:
    """A Liberty text parsed once for each content: the kit's file is compared with every cell of a
    corner."""
    return libparse.parse(text)


def compare(data: dict, kit_lib: Path) -> list[Row]:
    """Every entry type of one characterized cell at one corner (char's result) against the kit's file."""
    lib = _parsed(Path(kit_lib).read_text())
    cell, corner = data["cell"], data["corner"]
    tu = char.kit_conventions(corner)["scale"]["time"]
    c, pin, tabs = _kit_arc(lib, cell)
    rows = []
    for entry in TIME_TABLES + POWER_TABLES:
        kt = tabs.get(entry)
        if kt is None:
            raise libparse.LibertyError(f"cell {cell}: no {entry} table")
        if (not np.allclose(kt.index_1, data["index_1"], rtol=1e-9)
                or not np.allclose(kt.index_2, data["index_2"], rtol=1e-9)):
            raise ValueError(f"{cell} {entry}: the kit's index differs from the one characterized")
        s, (i, j), o, k, n = worst(data["tables"][entry], kt.values, entry in TIME_TABLES, tu)
        rows.append(Row(entry, cell, corner, kt.values.size, s, _ratio(o, k),
                        f"[{i},{j}] slew {kt.index_1[i]:g}, load {kt.index_2[j]:g}", o, k, n))
    pc = data["pin_cap"]
    for entry in ("rise_capacitance", "fall_capacitance", "capacitance"):
        s, _, o, k, n = worst(pc[entry], pin.num(entry), False, tu)
        rows.append(Row(entry, cell, corner, 1, s, _ratio(o, k), "", o, k, n))
    for entry in ("rise_capacitance_range", "fall_capacitance_range"):
        rng = pin.attr(entry)
        if not isinstance(rng, list) or len(rng) != 2:
            raise libparse.LibertyError(f"cell {cell} pin {pin.name}: {entry} unreadable")
        kv = libparse.floats(rng)
        s, (i,), o, k, n = worst(list(pc[entry]), kv, False, tu)
        rows.append(Row(entry, cell, corner, 2, s, _ratio(o, k), ("least", "greatest")[i], o, k, n))
    kit_leak = {g.attr("when"): float(g.attr("value")) for g in c.all("leakage_power")}
    if set(kit_leak) != set(data["leakage"]):
        raise ValueError(f"{cell}: leakage states {sorted(data['leakage'])} are not the kit's {sorted(kit_leak)}")
    for when, kv in kit_leak.items():
        s, _, o, k, n = worst(data["leakage"][when], kv, False, tu)
        rows.append(Row(f'leakage_power "{when}"', cell, corner, 1, s, _ratio(o, k), "", o, k, n))
    s, _, o, k, n = worst(data["cell_leakage_power"], c.num("cell_leakage_power"), False, tu)
    rows.append(Row("cell_leakage_power", cell, corner, 1, s, _ratio(o, k), "", o, k, n))
    return rows


def characterize(workdir: Path, cells=CELLS, corners=None) -> dict:
    """{(cell, corner): char result} of the kit's cells from the kit's netlist."""
    corners = list(corners or spice.CORNERS)
    out = {}
    for cell in cells:
        res = char.characterize_many(char.kit_netlist(), char.kit_cell(cell, corners[0]), corners,
                                     Path(workdir) / cell)
        for c in corners:
            out[(cell, c)] = res[c]
    return out


def judge(results: dict, kit_libs: dict | None = None, unmet_path: Path | None = None) -> Verdict:
    """Compare characterized kit cells ({(cell, corner): result}) with the kit's files ({corner: path},
    default the kit's own) and sort the misses against the unmet list."""
    t0 = time.monotonic()
    lines, rows, ran = [], [], True
    for (cell, corner), data in results.items():
        path = Path((kit_libs or {}).get(corner) or spice.kit_liberty(corner))
        try:
            if not path.is_file():
                raise FileNotFoundError(f"kit Liberty file not found: {path}")
            rows += compare(data, path)
        except Exception as exc:
            ran = False
            lines.append(f"{cell} {corner}: could not run: {type(exc).__name__}: {exc}")
    made = {}
    for r in rows:
        if r.key in made:
            raise ValueError(f"two rows share the key {r.key!r}")
        made[r.key] = r.passed
    srt = unmet.sort(made, PREFIX, unmet_path)
    lines = [r.line() for r in rows] + lines + srt.lines()
    bad = [r for r in rows if not r.passed]
    lines.insert(0, f"{len(rows) - len(bad)} of {len(rows)} entry type x cell x corner rows within tolerance")
    v = Verdict(NAME, "kit cells", ran and srt.passed and bool(rows), lines, time.monotonic() - t0,
                {"rows": {r.key: dataclasses.asdict(r) | {"passed": r.passed} for r in rows},
                 "listed_misses": srt.listed, "unlisted": srt.unlisted, "stale": srt.stale},
                ran=ran)
    return v


def report(rows: list[dict], command: str, date: str) -> str:
    """views/kitchar.md: one line per entry type x cell x corner."""
    L = ["# The characterizer on the kit's cells (SPEC 2.9)", "",
         f"Made by `{command}` on {date}: shwing/char.py on sg13g2_inv_1, sg13g2_inv_2 and sg13g2_buf_8 from "
         "the kit's own netlist, against the kit's Liberty files at the same index points. Worst figure: the "
         "greatest |ours - kit| / allowed (5 % or 2 ps for times, SPEC 2.2; 5 % for the rest); its ratio "
         "ours / kit and point are given. A MISS is on UNMET.md (row SPEC 2.9) with its cause.", "",
         "| entry | cell | corner | worst ours/kit | at | x allowed | figures within | verdict |",
         "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| {r['entry']} | {r['cell']} | {r['corner']} | {r['worst_ratio']:.3f} | {r['point'] or '-'} | "
                 f"{r['worst_score']:.2f} | {r['figures'] - r['misses']} of {r['figures']} | "
                 f"{'ok' if r['passed'] else 'MISS'} |")
    return "\n".join(L) + "\n"


def run(args) -> Verdict:
    wd = Path(getattr(args, "workdir", None) or BUILD_DIR / "kitchar")
    with timed(NAME, "kit cells") as box:
        for corner in spice.CORNERS:
            if not spice.kit_liberty(corner).is_file():
                box.verdict = could_not_run(NAME, "kit cells", f"kit Liberty file not found: {spice.kit_liberty(corner)}")
                return box.verdict
        if not char.kit_netlist().is_file():
            box.verdict = could_not_run(NAME, "kit cells", f"kit netlist not found: {char.kit_netlist()}")
            return box.verdict
        box.verdict = judge(characterize(wd))
        if getattr(args, "write", False) and box.verdict.ran:
            REPORT.write_text(report(list(box.verdict.data["rows"].values()), "python -m shwing kitchar --write",
                                     time.strftime("%Y-%m-%d", time.gmtime())))
    return box.verdict
