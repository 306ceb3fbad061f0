"""Magic extraction of a GDS with the kit's Magic technology: an LVS netlist and a parasitic netlist.

Python writes the Magic Tcl and runs `magic -dnull -noconsole -rcfile <kit magicrc> script.tcl` in batch
(run_magic: the one Magic runner of the project, also used by shwing.gates.magicdrc and
shwing.layout.build_gds; tcl_quote is the check of every path or name written into such a script).
The kit's Magic notes ("IHP SG13G2 Open PDK technology files", Device extraction) say to use the default
extract style `ngspice()` for the magic/netgen flow; it is set explicitly here. In that style the MOS
devices come out as subcircuit calls `X.. d g s b sg13_lv_nmos ... w=0.6u l=0.13u`, the same form and
units (µm with a `u` suffix) as the project's schematics (written for each cell, not derived from its layout).

- extract_lvs(gds, top, outdir): `ext2spice lvs` (hierarchical, no parasitics) -> outdir/<top>.lvs.spice
- extract_pex(gds, top, outdir): capacitance with `ext2spice cthresh 0` and resistance from
  `extresist all` (`ext2spice extresist on`) -> outdir/<top>.pex.spice. If extresist fails, the
  extraction fails: there is no capacitance-only fall-back.

Magic keeps going after most errors in batch mode (a truncated GDS is reported as "Unexpected EOF" while
`gds read` still returns normally), so every step is wrapped in `catch`, prints a SHWING-OK or SHWING-ERROR
marker, and any output line with "error" in it, a missing marker, an exit code of Magic other than 0
or a missing output file raises ExtractError. The GDS is also read in full with klayout.db first, and the top cell must be in it: Magic's
`load` of an absent cell would silently make a new empty one.

Magic's work files (.ext, .sim, .nodes, .res.ext, the script and its log) go to outdir/magic_<kind>/.
The top-level port order of the netlists is the order of the pin labels in the GDS file.
"""
from __future__ import annotations

import dataclasses
import re
import shutil
import subprocess
import time
from pathlib import Path

from shwing import pdk, tools
from shwing.spice import subckt_ports

MAGIC_TIMEOUT = 600        # seconds for one Magic run


class ExtractError(RuntimeError):
    pass


@dataclasses.dataclass
class Extraction:
    netlist: Path                  # outdir/<top>.lvs.spice or outdir/<top>.pex.spice
    top: str
    ports: list[str]               # the top subcircuit's ports, in the netlist's order
    log: Path                      # Magic's output
    seconds: float
    returncode: int                # Magic's exit code (an extraction passes only on 0)
    resistance: bool = False       # pex only: True when extresist's resistors are in the netlist

    def __fspath__(self) -> str:   # usable wherever a path is expected
        return str(self.netlist)


def check_gds(gds: Path, top: str) -> None:
    """The GDS must exist, read in full with klayout.db, and hold the top cell."""
    import klayout.db as kdb
    gds = Path(gds)
    if not gds.is_file():
        raise ExtractError(f"GDS not found: {gds}")
    if gds.stat().st_size == 0:
        raise ExtractError(f"GDS is empty: {gds}")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except Exception as exc:   # klayout raises RuntimeError on a damaged stream
        raise ExtractError(f"GDS {gds.name} cannot be read: {exc}") from exc
    if ly.cell(top) is None:
        names = [c.name for c in ly.each_cell()]
        raise ExtractError(f"GDS {gds.name} has no cell {top} (cells: {', '.join(names[:8]) or 'none'})")


def tcl_quote(s: str) -> str:
    """s as one bare word of a Magic Tcl script: refused (ExtractError) if empty or holding white space,
    a brace, a bracket, '$', a double quote, a backslash or ';'."""
    if not s or re.search(r'[\s{}\[\]$"\\;]', s):
        raise ExtractError(f"path or name unsafe for the Magic script: {s!r}")
    return s


def _script(gds: Path, top: str, workdir: Path, steps: list[str]) -> str:
    """Magic Tcl: read the GDS, check the top cell is there, load it, run steps, each under catch."""
    g, t, w = tcl_quote(str(gds)), tcl_quote(top), tcl_quote(str(workdir))
    lines = [
        "# Written by shwing.extract; run with magic -dnull -noconsole -rcfile <kit magicrc>.",
        "proc shwing_step {cmd} {",
        "  if {[catch {uplevel #0 $cmd} err]} {",
        '    puts "SHWING-ERROR: $cmd: $err"',
        "    return 0",
        "  }",
        '  puts "SHWING-OK: $cmd"',
        "  return 1",
        "}",
        f"cd {w}",
        "shwing_step {extract style ngspice()}",
        f"shwing_step {{gds read {g}}}",
        f"if {{[lsearch -exact [cellname list allcells] {t}] < 0}} {{",
        f'  puts "SHWING-ERROR: top cell {t} not in the GDS"',
        "} else {",
        f"  shwing_step {{load {t}}}",
        "  shwing_step {select top cell}",
    ]
    lines += [f"  shwing_step {{{s}}}" for s in steps]
    lines += ["}", 'puts "SHWING-DONE"', "quit -noprompt", ""]
    return "\n".join(lines)


def run_magic(script: Path, cwd: Path, log: str, timeout: float = MAGIC_TIMEOUT) -> subprocess.CompletedProcess:
    """Run `magic -dnull -noconsole -rcfile <kit magicrc> script` in cwd, with the kit's environment, its
    output written to cwd/log. Raises tools.ToolError when magic or the kit's magicrc is missing or the
    run times out; the exit code is left to the caller to read (returncode)."""
    tools.require("magic")
    rc = pdk.magicrc()
    if not rc.is_file():
        raise tools.ToolError(f"the kit's magicrc not found: {rc}")
    return tools.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(Path(script).resolve())],
                     cwd=cwd, timeout=timeout, log=log)


def _run(script: str, workdir: Path, name: str) -> tuple[subprocess.CompletedProcess, Path]:
    """Write the extraction script to workdir/<name>.tcl and run it; (the finished run, its log)."""
    tcl = workdir / f"{name}.tcl"
    tcl.write_text(script)
    return run_magic(tcl, workdir, f"{name}.out"), workdir / f"{name}.out"


def _problems(cp: subprocess.CompletedProcess, steps: list[str]) -> list[str]:
    """Magic's exit code if not 0, every SHWING-ERROR, every other line with the word 'error' in it, and
    every step without its OK marker (the style and the GDS read are steps too)."""
    out = cp.stdout or ""
    bad = [] if cp.returncode == 0 else [f"magic exited {cp.returncode}"]
    steps = ["extract style ngspice()"] + steps
    for ln in out.splitlines():
        if ln.startswith("SHWING-OK"):
            continue
        if ln.startswith("SHWING-ERROR") or re.search(r"\berror\b", ln, flags=re.I):
            bad.append(ln.strip())
    for s in steps:
        if f"SHWING-OK: {s}" not in out:
            bad.append(f"step not completed: {s}")
    if "SHWING-DONE" not in out:
        bad.append("Magic script did not reach its end")
    return list(dict.fromkeys(bad))


def _fresh(folder: Path) -> Path:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def extract_lvs(gds: Path | str, top: str, outdir: Path | str) -> Extraction:
    """LVS netlist (ext2spice lvs: hierarchy, no parasitics) -> outdir/<top>.lvs.spice."""
    t0 = time.monotonic()
    gds, outdir = Path(gds).resolve(), Path(outdir).resolve()
    check_gds(gds, top)
    work = _fresh(outdir / "magic_lvs")
    net = outdir / f"{top}.lvs.spice"
    if net.exists():
        net.unlink()
    steps = ["extract all", "ext2spice lvs", f"ext2spice -o {tcl_quote(str(net))}"]
    cp, log = _run(_script(gds, top, work, steps), work, f"{top}_lvs")
    bad = _problems(cp, ["gds read " + str(gds), f"load {top}"] + steps)
    if bad:
        raise ExtractError(f"Magic LVS extraction of {top}: " + " | ".join(bad[:5]) + f" (log {log})")
    return _finish(net, top, log, t0, cp.returncode)


def _finish(net: Path, top: str, log: Path, t0: float, returncode: int, **kw) -> Extraction:
    if not net.is_file() or net.stat().st_size == 0:
        raise ExtractError(f"Magic wrote no netlist {net} (log {log})")
    ports = subckt_ports(net.read_text(), top)
    if ports is None:
        raise ExtractError(f"Magic's netlist {net.name} has no .subckt {top}")
    return Extraction(net, top, ports, log, time.monotonic() - t0, returncode, **kw)


def extract_pex(gds: Path | str, top: str, outdir: Path | str) -> Extraction:
    """Parasitic netlist -> outdir/<top>.pex.spice: C (cthresh 0) and R (extresist); either missing
    fails the extraction."""
    t0 = time.monotonic()
    gds, outdir = Path(gds).resolve(), Path(outdir).resolve()
    check_gds(gds, top)
    work = _fresh(outdir / "magic_pex")
    net = outdir / f"{top}.pex.spice"
    if net.exists():
        net.unlink()
    q = tcl_quote(str(net))
    steps_r = ["extract all", "ext2sim labels on", "ext2sim", "extresist tolerance 10", "extresist all",
               "ext2spice lvs", "ext2spice cthresh 0", "ext2spice extresist on", f"ext2spice -o {q}"]
    cp, log = _run(_script(gds, top, work, steps_r), work, f"{top}_pex")
    bad = _problems(cp, ["gds read " + str(gds), f"load {top}"] + steps_r)
    if not bad and not (work / f"{top}.res.ext").is_file():
        bad = [f"extresist wrote no {top}.res.ext"]
    if bad:
        # No fall-back to a capacitance-only netlist: SPEC 8.4 simulates with R and C.
        raise ExtractError(f"Magic parasitic extraction of {top} (R and C): " + " | ".join(bad[:5])
                           + f" (log {log})")
    _stamp(net, "* shwing.extract: Magic ext2spice, cthresh 0, resistance from extresist (tolerance 10)")
    return _finish(net, top, log, t0, cp.returncode, resistance=True)


def _stamp(net: Path, line: str) -> None:
    if net.is_file():
        net.write_text(line + "\n" + net.read_text())
