"""`shwing verilog` (a view check of SPEC 8.6): the committed Verilog models against the Liberty file
and cell.toml (SPEC 2.4).

Checks, each of which fails the gate:
- views/verilog/shwing.v exists and equals the text regenerated from the committed typ Liberty file
  and cell.toml;
- every cell's specify delays (rise, fall) equal the Liberty cell_rise / cell_fall at the nominal
  point stated in the file header, to the file's precision (half of 1 ps). SPEC 2.4 says only that the
  delays come from the Liberty file and gives no tolerance; half a unit of the file's last decimal is
  the gate's own limit, the most that rounding the Liberty figure to the file's DECIMALS can move it;
- every cell's function, found by simulating the committed model with Icarus Verilog over every input
  vector and every single-input toggle, equals cell.toml's function.
A missing model, Liberty file or iverilog is a verdict of a check that could not run (Verdict.ran False).
"""
from __future__ import annotations

import difflib
from pathlib import Path

from shwing import BUILD_DIR, char
from shwing.verdict import Verdict, could_not_run, timed
from shwing.views import libparse
from shwing.views import verilog as vview

NAME = "verilog"
HELP = "check views/verilog/shwing.v against the Liberty delays and cell.toml functions (SPEC 2.4)"
CELLS = ["ls_inv"]


def add_arguments(p) -> None:
    p.add_argument("--verilog", type=Path, default=None, help="model file (default views/verilog/shwing.v)")
    p.add_argument("--lib-dir", type=Path, default=None, help="Liberty folder (default views/lib)")
    p.add_argument("--workdir", type=Path, default=None)


def check(cells: str | list[str] = "ls_inv", verilog: Path | None = None, lib_dir: Path | None = None,
          workdir: Path | None = None) -> Verdict:
    """The gate for one cell (or a list); anything that cannot run is a failing verdict."""
    cells = [cells] if isinstance(cells, str) else list(cells)
    subject = ",".join(cells)
    with timed(NAME, subject) as box:
        box.verdict = _check(cells, Path(verilog or vview.VERILOG_PATH), lib_dir,
                             Path(workdir or BUILD_DIR / "gate_verilog"))
    return box.verdict


def _check(cells: list[str], verilog: Path, lib_dir: Path | None, workdir: Path) -> Verdict:
    subject = ",".join(cells)
    if not verilog.is_file():
        return could_not_run(NAME, subject, f"Verilog model missing: {verilog}")
    lib_path = vview.liberty_path(lib_dir)
    if not lib_path.is_file():
        return could_not_run(NAME, subject, f"Liberty file missing: {lib_path}")
    text = verilog.read_text()
    lines, ok, data = [], True, {"cells": {}}
    fresh = vview.render(CELLS, lib_path)      # the whole file, every cell of the library
    if fresh != text:
        ok = False
        diff = list(difflib.unified_diff(text.splitlines(), fresh.splitlines(), "committed", "regenerated",
                                         lineterm="", n=0))
        lines.append("committed file differs from the regenerated one:")
        lines += ["  " + d for d in diff[2:8]]
    else:
        lines.append("committed file equals the regenerated one")
    lib = libparse.parse_file(lib_path)
    spec = vview.read_specify(text)
    half = 0.5 * 10 ** -vview.DECIMALS      # ns, the gate's own limit (SPEC 2.4 gives none): see the docstring
    for cell in cells:
        want = vview.delays(lib, cell)
        got = spec.get(cell, {})
        toml = char.cell_toml(cell)
        out = toml["outputs"][0]
        cd = data["cells"][cell] = {}
        for a in want:
            g = got.get((a, out))
            if g is None:
                ok = False
                lines.append(f"{cell}: no specify path {a} => {out}")
                continue
            tabs = libparse.timing_tables(lib, cell, out, a)
            tr = libparse.interpolate(tabs["cell_rise"], *vview.nominal())
            tf = libparse.interpolate(tabs["cell_fall"], *vview.nominal())
            off = [e for e, x, y in (("rise", g[0], tr), ("fall", g[1], tf)) if abs(x - y) > half + 1e-12]
            ok = ok and not off
            cd[f"{a}->{out}"] = {"verilog": g, "liberty": (tr, tf), "off": off}
            lines.append(f"{cell} {a}=>{out}: Verilog ({g[0]}, {g[1]}) ns, Liberty ({tr:.5f}, {tf:.5f}) ns "
                         + (f"MISS {' '.join(off)}" if off else "ok"))
        extra = set(got) - {(a, out) for a in want}
        if extra:
            ok = False
            lines.append(f"{cell}: specify paths not in the Liberty file: {sorted(extra)}")
        # function, by simulation of the committed model
        the_cases = vview.cases(cell)
        table = vview.truth_table(cell)
        res = vview.icarus_eval(verilog, cell, the_cases, Path(workdir) / cell)
        bad = []
        for (vec, tog), (before, after) in zip(the_cases, res):
            end = list(vec)
            if tog is not None:
                end[tog] ^= 1
            if before != str(table[tuple(vec)]) or after != str(table[tuple(end)]):
                case = ",".join(f"{a}={b}" for a, b in zip(toml["inputs"], vec))
                if tog is not None:
                    case += f" toggling {toml['inputs'][tog]}"
                bad.append(f"{case}: model {before}->{after}, cell.toml {table[tuple(vec)]}->{table[tuple(end)]}")
        if bad:
            ok = False
            lines.append(f"{cell}: function differs from cell.toml's {toml['function']!r}:")
            lines += ["  " + b for b in bad]
        else:
            lines.append(f"{cell}: function equals cell.toml's {toml['function']!r} "
                         f"over {len(the_cases)} cases (Icarus)")
    return Verdict(NAME, subject, ok, lines, data=data)


def run(args) -> Verdict:
    return check(CELLS, getattr(args, "verilog", None), getattr(args, "lib_dir", None),
                 getattr(args, "workdir", None))
