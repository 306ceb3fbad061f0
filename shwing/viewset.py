"""Every view of every cell, without sign-off (SPEC 7.6): `python -m shwing views [--cells ...] [--out DIR]`,
`make views`.

cell_views() is the one place a cell's views are made; the build (shwing.build) calls it as well and then
signs the cell off. Into a folder (the build's build/<cell>/, this command's DIR/runs/<cell>/), one step
each, in this order; the first step that fails ends the cell and the steps after it are reported as not run:
  gds        Magic draws the cell from cells/<cell>/layout.py (shwing.layout.build_gds): <cell>.gds
  lef-write  shwing.views.lef.write: <cell>.lef
  cdl-write  shwing.views.cdl.write: <cell>.cdl
  extract    Magic's parasitic extraction at each corner's RC (shwing.extract.extract_corners, SPEC 2.10):
             <cell>.pex.spice (typical, for typ) and <cell>.maxrc.pex.spice (maximum, for slow)
  char       ngspice on each corner's extraction (shwing.views.liberty.characterize_cells):
             lib/<corner library>.lib, this cell alone

The command then writes the library into DIR (default build/views/), each file from every cell:
  gds/<cell>.gds, lef/<cell>.lef         one file a cell, as drawn and written in its run folder
  cdl/shwing.cdl                         the kit's CDL form (shwing.views.cdl)
  lib/shwing_typ_1p20V_25C.lib, lib/shwing_slow_1p08V_125C.lib   one file a corner (shwing.views.liberty)
  verilog/shwing.v                       delays from lib/'s typ file (shwing.views.verilog)
  dont_use.txt                           the cells synthesis and the resizer must not pick, with the reason
  orfs.mk                                for an OpenROAD-flow-scripts design's config.mk (README.md)
It runs no gate: no DRC, LVS, XOR, view check or simulation against a model. The set is written whole or
not at all: the old set is removed first, the new one is made in DIR/runs/staging/ and moved into DIR only
when every step passed; otherwise the command exits 1 and names every file it could not write and why.

Which cells synthesis and the resizer must not pick is decided per cell in its cell.toml: `synthesis`
(true or false, required) and, when false, `synthesis_reason`.
"""
from __future__ import annotations

import dataclasses
import shutil
import time
import tomllib
from pathlib import Path

from shwing import BUILD_DIR, CELLS_DIR, extract, layout, spice
from shwing.verdict import Verdict, could_not_run

NAME = "views"
HELP = "write every view of every cell (GDS, LEF, CDL, Liberty typ and slow, Verilog) into build/views/, no sign-off"
OUT_DIR = BUILD_DIR / "views"
CELL_STEPS = ("gds", "lef-write", "cdl-write", "extract", "char")
CDL_NAME = "shwing.cdl"
FOLDERS = ("gds", "lef", "cdl", "lib", "verilog")
FILES = ("dont_use.txt", "orfs.mk")


class ViewsError(RuntimeError):
    pass


def step(name: str, cell: str, fn) -> tuple[Verdict, object]:
    """Run fn() as one step: a Verdict that passed with fn's result as its line, or one that could not run
    with the exception; and fn's result (None on a failure)."""
    t0 = time.monotonic()
    try:
        out = fn()
        v = Verdict(name, cell, True, [str(out)])
    except Exception as exc:
        out = None
        v = could_not_run(name, cell, f"{type(exc).__name__}: {' '.join(str(exc).split())}")
    v.seconds = time.monotonic() - t0
    return v, out


@dataclasses.dataclass
class CellViews:
    """One cell's views in its folder, and the steps that made them (a Verdict each; a step not reached is
    absent)."""
    cell: str
    folder: Path
    steps: list[Verdict] = dataclasses.field(default_factory=list)
    gds: Path | None = None
    lef: Path | None = None
    cdl: Path | None = None
    pex: dict[str, Path] | None = None           # {corner: parasitic netlist at its RC}
    char: dict[str, dict] | None = None          # {corner: characterization data of this cell}

    @property
    def done(self) -> bool:
        return len(self.steps) == len(CELL_STEPS) and all(v.passed for v in self.steps)

    def failed(self) -> Verdict | None:
        return next((v for v in self.steps if not v.passed), None)

    def liberty_texts(self) -> dict[str, str]:
        """{corner: Liberty text of this cell alone}."""
        from shwing.views import liberty as libview
        return {c: libview.render(c, {self.cell: d}) for c, d in (self.char or {}).items()}


def cell_views(cell: str, folder: Path, report=lambda v: v) -> CellViews:
    """Make one cell's views in folder (see the module's docstring); report(verdict) is called as each step
    ends. Stops at the first step that fails."""
    from shwing.views import cdl, lef
    from shwing.views import liberty as libview
    cdir, folder = CELLS_DIR / cell, Path(folder)
    cv = CellViews(cell, folder)

    def char():
        data = libview.characterize_cells({cell: cv.pex}, folder / "char")
        mine = {c: d[cell] for c, d in data.items()}
        paths = libview.write_all({c: libview.render(c, {cell: d}) for c, d in mine.items()}, folder / "lib")
        cv.char = mine
        return " ".join(str(p) for p in paths)

    plan = [("gds", lambda: layout.build_gds(cdir, folder), "gds"),
            ("lef-write", lambda: lef.write(cdir, cv.gds, folder / f"{cell}.lef"), "lef"),
            ("cdl-write", lambda: cdl.write([cell], folder / f"{cell}.cdl"), "cdl"),
            ("extract", lambda: extract.extract_corners(cv.gds, cell, folder), "pex"),
            ("char", char, None)]
    for name, fn, attr in plan:
        v, out = step(name, cell, fn)
        cv.steps.append(report(v))
        if not v.passed:
            break
        if attr:
            setattr(cv, attr, out)
    return cv


# ---------------------------------------------------------------------------------------------- dont-use

def dont_use(cells: list[str]) -> list[tuple[str, str]]:
    """(cell, reason) for each cell whose cell.toml says `synthesis = false`, in the order given. A cell.toml
    without a boolean `synthesis`, or with `synthesis = false` and no `synthesis_reason`, raises."""
    out = []
    for cell in cells:
        meta = tomllib.loads((CELLS_DIR / cell / "cell.toml").read_text())
        pick = meta.get("synthesis")
        if not isinstance(pick, bool):
            raise ViewsError(f"cells/{cell}/cell.toml: no `synthesis = true|false` (may synthesis and the "
                             "resizer pick the cell?)")
        reason = " ".join(str(meta.get("synthesis_reason", "")).split())
        if not pick:
            if not reason:
                raise ViewsError(f"cells/{cell}/cell.toml: `synthesis = false` without a `synthesis_reason`")
            out.append((cell, reason))
    return out


def dont_use_text(cells: list[str]) -> str:
    lines = ["# Shwing cells that synthesis and the resizer must not pick (DONT_USE_CELLS), one a line with the",
             "# reason, from each cell's cell.toml (`synthesis = false`, `synthesis_reason`). Written by",
             "# `python -m shwing views` (shwing/viewset.py)."]
    return "\n".join(lines + [f"{c}  # {r}" for c, r in dont_use(cells)]) + "\n"


def orfs_text(cells: list[str]) -> str:
    """The Makefile fragment an OpenROAD-flow-scripts design includes (paths relative to its own folder)."""
    libs = {c: Path("lib") / f"{spice.CORNERS[c].lib_name}.lib" for c in spice.CORNERS}
    du = dont_use(cells)
    L = ["# Shwing's views for OpenROAD-flow-scripts (platform ihp-sg13g2). Written by `python -m shwing views`",
         "# (shwing/viewset.py); do not edit. In a design's config.mk:",
         "#     include $(SHWING)/build/views/orfs.mk",
         "# Paths are taken from this file's own folder when it is included.",
         "SHWING_VIEWS := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))",
         "export ADDITIONAL_LEFS += " + " ".join(f"$(SHWING_VIEWS)/lef/{c}.lef" for c in cells),
         "export ADDITIONAL_GDS += " + " ".join(f"$(SHWING_VIEWS)/gds/{c}.gds" for c in cells)]
    if "typ" in libs:
        L.append(f"export ADDITIONAL_TYP_LIBS += $(SHWING_VIEWS)/{libs['typ']}")
    if "slow" in libs:
        L.append(f"export ADDITIONAL_SLOW_LIBS += $(SHWING_VIEWS)/{libs['slow']}")
    if "fast" not in libs:
        L.append("# No fast-corner Liberty yet (SPEC 6.6, release 2): ADDITIONAL_FAST_LIBS gets nothing.")
    L.append("# Cells synthesis and the resizer must not pick; the reasons are in dont_use.txt beside this file.")
    if du:
        L.append("export DONT_USE_CELLS += " + " ".join(c for c, _ in du))
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------------------------------------- library

def view_files(cells: list[str], out: Path) -> list[Path]:
    """Every file the command writes into out for these cells."""
    out = Path(out)
    files = [out / "gds" / f"{c}.gds" for c in cells] + [out / "lef" / f"{c}.lef" for c in cells]
    files += [out / "cdl" / CDL_NAME]
    files += [out / "lib" / f"{spice.CORNERS[c].lib_name}.lib" for c in spice.CORNERS]
    files += [out / "verilog" / "shwing.v"] + [out / f for f in FILES]
    return files


def _clear(out: Path) -> None:
    for d in FOLDERS:
        if (out / d).exists():
            shutil.rmtree(out / d)
    for f in FILES:
        (out / f).unlink(missing_ok=True)


def write_library(parts: list[CellViews], stage: Path) -> list[Verdict]:
    """The library files from finished cells, into stage (laid out as the output folder); one step a file
    kind, each run even when another fails."""
    from shwing.views import cdl
    from shwing.views import liberty as libview
    from shwing.views import verilog as vview
    cells = [p.cell for p in parts]
    results = []

    def copy(kind: str, attr: str):
        (stage / kind).mkdir(parents=True, exist_ok=True)
        return [shutil.copyfile(getattr(p, attr), stage / kind / f"{p.cell}.{kind}") for p in parts]

    def lib():
        corners = list(parts[0].char)
        return libview.write_all({c: libview.render(c, {p.cell: p.char[c] for p in parts}) for c in corners},
                                 stage / "lib")

    results.append(step("gds", "library", lambda: copy("gds", "gds"))[0])
    results.append(step("lef", "library", lambda: copy("lef", "lef"))[0])
    results.append(step("cdl", "library", lambda: cdl.write(cells, stage / "cdl" / CDL_NAME))[0])
    v, _ = step("lib", "library", lib)
    results.append(v)
    if v.passed:
        results.append(step("verilog", "library", lambda: vview.write_verilog(
            cells, stage / "verilog" / "shwing.v", vview.liberty_path(stage / "lib")))[0])
    else:
        results.append(could_not_run("verilog", "library", "not run: the Liberty files were not written"))
    results.append(step("dont-use", "library", lambda: _write(stage / "dont_use.txt", dont_use_text(cells)))[0])
    results.append(step("orfs", "library", lambda: _write(stage / "orfs.mk", orfs_text(cells)))[0])
    return results


def _write(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_views(cells: list[str], out: Path = OUT_DIR, report=lambda v: v) -> tuple[bool, list[str]]:
    """The whole set for cells into out, or nothing: (done, lines of the report). report(verdict) is
    called as each step ends."""
    out = Path(out)
    _clear(out)
    runs = out / "runs"
    stage = spice.fresh_folder(runs / "staging")
    parts = [cell_views(c, runs / c, report) for c in cells]
    lines: list[str] = []
    missing: list[str] = []
    for p in parts:
        bad = p.failed()
        if bad is not None or not p.done:
            why = " ".join(bad.report().split()) if bad is not None else f"{p.cell}: not finished"
            ahead = CELL_STEPS[len(p.steps):]
            lines.append(why + (f"; not run: {', '.join(ahead)}" if ahead else ""))
    if not lines:
        lib_steps = [report(v) for v in write_library(parts, stage)]
        lines += [" ".join(v.report().split()) for v in lib_steps if not v.passed]
    if lines:
        # every file of the set is not written: the set is whole or absent
        missing = [str(f) for f in view_files(cells, out)]
        return False, (["views NOT written (no view file is left in "
                        f"{out}; the cells' run folders are in {runs}):"] + [f"  {ln}" for ln in lines]
                       + ["  not written: " + f for f in missing])
    for f in view_files(cells, stage):
        if not f.is_file():
            return False, [f"views NOT written: {f.relative_to(stage)} was not made"]
    for d in FOLDERS:
        shutil.move(stage / d, out / d)
    for f in FILES:
        shutil.move(stage / f, out / f)
    shutil.rmtree(stage)
    return True, [f"views written for {', '.join(cells)} into {out}:"] + [
        f"  {f.relative_to(out)}" for f in view_files(cells, out)]


def add_arguments(p) -> None:
    p.add_argument("--cells", nargs="*", help="default: every cell with a layout (cells/<name>/layout.py)")
    p.add_argument("--out", type=Path, default=OUT_DIR, help="output folder (default build/views/)")


def run(args) -> int:
    from shwing.build import cells as all_cells
    from shwing.build import ended
    names = args.cells or all_cells()
    unknown = [c for c in names if c not in all_cells()]
    if unknown:
        print(f"views: no layout for {', '.join(unknown)} (cells with one: {', '.join(all_cells())})")
        return 2
    done, lines = write_views(names, args.out, lambda v: ended(v, "views"))
    print("\n".join(lines), flush=True)
    return 0 if done else 1
