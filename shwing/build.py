"""The main job: build every cell from source into build/<cell>/ and sign it off (SPEC 8.1 to 8.7: the
view checks of SPEC 8.6 are the lef, liberty and verilog gates).

Per cell: its views through shwing.viewset.cell_views, the function `shwing views` uses (GDS through
Magic, LEF, CDL, parasitic extraction at each corner's RC: typical for typ, maximum for slow, SPEC 2.10;
Liberty typ and slow, each from its corner's netlist); then every gate, and one table of cell x gate with
each verdict and its time.
"""
from __future__ import annotations

import shutil
import time

from shwing import BUILD_DIR, CELLS_DIR, viewset
from shwing.verdict import Verdict, fail, state

HELP = "build every cell from source, sign it off, print the cell x gate table"


def cells() -> list[str]:
    """The cells with a layout generator: each is drawn, viewed and signed off. A cell with a schematic
    only (ls_drv until its layout issue) is benched by the drvbench gate instead; UNMET.md lists its
    layout as not built."""
    return sorted(p.name for p in CELLS_DIR.iterdir() if (p / "cell.toml").is_file() and (p / "layout.py").is_file())


def add_arguments(p) -> None:
    p.add_argument("--cells", nargs="*", help="default: every cell in cells/")
    p.add_argument("--no-block", action="store_true",
                   help="leave out the routed block (it is then reported as not run, and the job fails)")
    p.add_argument("--update-views", action="store_true",
                   help="write the regenerated LEF, Liberty and Verilog into views/ for commit; done only "
                   "for a cell that passed the kit's DRC (cell and array) and LVS")


def run(args) -> int:
    names = args.cells or cells()
    table: list[Verdict] = []
    for cell in names:
        table += build_cell(cell, args.update_views)
    from shwing.gates import drvbench
    progress("ls_drv: running the driver bench (SPEC 2.5, 7.1: ls_drv, chain and buf_8 at typ and slow, 1 and 5 pF) ...")
    v = ended(_as(drvbench.check(), "drvbench", "ls_drv"))
    print(v.report(), flush=True)
    table.append(v)
    if not args.no_block:
        from shwing.gates import block
        progress("block: running the routed block (OpenROAD-flow-scripts, then STA, LVS and DRC) ...")
        table.append(ended(_as(block.check(), "block", "block")))
    else:
        table.append(ended(fail("block", "block", "not run (--no-block)")))
    print(render(table))
    return 0 if all(v.passed for v in table) else 1


def progress(text: str, who: str = "build") -> None:
    """One line to standard output at once (the build runs for minutes; each gate says when it ends)."""
    print(f"[{who} {time.strftime('%H:%M:%S')}] {text}", flush=True)


def _word(v: Verdict) -> str:
    """PASS, PASS+n listed (n listed misses, UNMET.md), FAIL, or FAIL (could not run)."""
    n = len(v.data.get("listed_misses", []))
    return f"PASS+{n} listed" if v.passed and n else state(v.passed, v.ran)


def ended(v: Verdict, who: str = "build") -> Verdict:
    """Print the line of a gate or step that has just ended, and hand its verdict on."""
    progress(f"{v.subject} {v.gate}: {_word(v)} in {v.seconds:.0f} s", who)
    return v


def _as(v: Verdict, gate: str, subject: str) -> Verdict:
    v.gate, v.subject = gate, subject
    return v


def build_cell(cell: str, update_views: bool = False) -> list[Verdict]:
    """Build one cell into build/<cell>/ and run every cell gate. The views are made by
    shwing.viewset.cell_views, the function `shwing views` uses (GDS, LEF, CDL, extraction, Liberty typ and
    slow in build/<cell>/lib/); a gate whose input a failed step did not make is left out. The committed
    views are written only on request and only after the kit's DRC and LVS passed (a golden file never
    locks a bug in)."""
    from shwing.gates import drc, lvs, xor
    from shwing.gates import lef as lefgate
    from shwing.gates import liberty, sim, verilog
    from shwing.views import lef
    from shwing.views import liberty as libview
    from shwing.views import verilog as vview

    cdir, out = CELLS_DIR / cell, BUILD_DIR / cell
    cv = viewset.cell_views(cell, out, ended)
    results = list(cv.steps)
    gds, pex = cv.gds, cv.pex
    if gds is None:
        return results
    signed = [ended(_as(drc.check(gds, cell), "drc", cell)),
              ended(_as(drc.check(gds, cell, array=True), "drc-array", cell)),
              ended(_as(lvs.check(gds, cdir / f"{cell}.spice", cell), "lvs", cell))]
    results += signed
    results.append(ended(_as(xor.check(gds, cell), "xor", cell)))
    if pex is None:
        return results
    regen = cv.liberty_texts() if cv.char is not None else None
    if regen is not None and update_views and all(x.passed for x in signed):
        libview.write_all(regen)
        shutil.copyfile(cv.lef, lef.committed_path(cell))       # the LEF the views step wrote
        vview.write_verilog(cells())
        from shwing import template
        template.write_markdown()
    results.append(ended(_as(lefgate.check(cell, gds, lef.committed_path(cell)), "lef", cell)))
    if regen is not None:
        lv = liberty.compare(regen, None, pex, out / "liberty_gate", cell)
        results.append(ended(_as(lv, "liberty", cell)))
    results.append(ended(_as(verilog.check(cell), "verilog", cell)))
    results.append(ended(_as(sim.check(pex, cell, None, out / "sim"), "sim", cell)))
    return results


def render(table: list[Verdict]) -> str:
    cellnames = list(dict.fromkeys(v.subject for v in table))
    gates = list(dict.fromkeys(v.gate for v in table))
    grid = {(v.subject, v.gate): v for v in table}
    head = ["cell"] + gates
    rows = [head]
    for c in cellnames:
        row = [c]
        for g in gates:
            v = grid.get((c, g))
            if v is None:
                row.append("-")
                continue
            row.append(f"{_word(v)} {v.seconds:.0f}s")
        rows.append(row)
    widths = [max(len(r[i]) for r in rows) for i in range(len(head))]
    lines = ["  ".join(x.ljust(w) for x, w in zip(r, widths)) for r in rows]
    misses = [v.report() for v in table if not v.passed]
    listed = [f"{v.gate} {v.subject}: listed miss (UNMET.md): {k}" for v in table if v.passed
              for k in v.data.get("listed_misses", [])]
    return "\n".join(lines + ([""] + listed if listed else []) + ([""] + misses if misses else []))
