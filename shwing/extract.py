"""Magic extraction of a GDS with the kit's Magic technology: an LVS netlist and a parasitic netlist.

Python writes the Magic Tcl and runs `magic -dnull -noconsole -rcfile <kit magicrc> script.tcl` in batch
(run_magic: the one Magic runner of the project, also used by shwing.gates.magicdrc and
shwing.layout.build_gds; tcl_quote is the check of every path or name written into such a script).
The kit's Magic notes ("IHP SG13G2 Open PDK technology files", Device extraction) say to use the default
extract style `ngspice()` for the magic/netgen flow; it is set explicitly here. In that style the MOS
devices come out as subcircuit calls `X.. d g s b sg13_lv_nmos ... w=0.6u l=0.13u`, the same form and
units (µm with a `u` suffix) as the project's schematics (written for each cell, not derived from its layout).

- extract_lvs(gds, top, outdir): `ext2spice lvs` (hierarchical, no parasitics) -> outdir/<top>.lvs.spice
- extract_pex(gds, top, outdir, rc): capacitance with `ext2spice cthresh 0` and resistance from
  `extresist all` (`ext2spice extresist on`) -> outdir/<top>.pex.spice (rc "typical", the kit's
  ngspice() style) or outdir/<top>.maxrc.pex.spice (rc "maximum": the technology derived by
  shwing.rcmax is loaded with `tech load` and its style selected; SPEC 2's table, SPEC 2.10). If
  extresist fails, the extraction fails: there is no capacitance-only fall-back. A maximum-RC
  extraction that cannot derive its technology (factor table or kit file missing or not understood)
  fails too: it never falls back to typical; so does one of a layout drawing a layer the derived
  technology keeps typical (TopMetal1/2: layers_drawn). A failed run leaves no netlist behind. The
  netlist's first line names its RC (netlist_rc); the derived technology is written to
  outdir/magic_pex_maxrc/tech/.
- extract_corners(gds, top, outdir): {corner: netlist}, each corner's RC as flow/block/rc_corners.toml
  pairs them (typ: typical, slow: maximum; corner_rc); corner_problems(netlists) says where a netlist
  given for a corner carries another corner's RC.

Magic refuses an unknown extract style by printing so and returning normally (seen with `extract style
ngspice(zz)` in Magic 8.3.629, 2026-12-17), so each script prints the style in use after a marker and
_problems compares it with the one selected. Magic's extresist crashes (exit -11) on a layout whose nets
have no device (seen on a test structure of bare metal wires, 2026-12-17).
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
KIT_STYLE = "ngspice()"    # the kit's extract style, typical variant
PARASITIC = re.compile(r"^\s*[RrCc]\S*\s", re.M)   # a resistor or capacitor element line
RC_WORDS = ("typical", "maximum")      # the RCs extract_pex makes (shwing.rc.CORNER_RC's values)
RC_HEAD = re.compile(r"^\* shwing\.extract: interconnect RC (\w+)\b")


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


def _script(gds: Path, top: str, workdir: Path, steps: list[str], prelude: list[str] | None = None) -> str:
    """Magic Tcl: the prelude steps (default: select the kit's extract style), read the GDS, check the
    top cell is there, load it, run steps, each under catch."""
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
    ]
    lines += [f"shwing_step {{{s}}}" for s in (prelude or [f"extract style {KIT_STYLE}"])]
    # Magic only prints a refusal of an unknown style and returns normally: print the style now in use
    # after a marker, for _problems to read.
    lines += ['puts "SHWING-STYLE"', "extract style"]
    lines += [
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


def _problems(cp: subprocess.CompletedProcess, steps: list[str], prelude: list[str] | None = None) -> list[str]:
    """Magic's exit code if not 0, every SHWING-ERROR, every other line with the word 'error' in it, and
    every step without its OK marker (the prelude, by default the style, and the GDS read are steps too)."""
    out = cp.stdout or ""
    bad = [] if cp.returncode == 0 else [f"magic exited {cp.returncode}"]
    prelude = prelude or [f"extract style {KIT_STYLE}"]
    steps = prelude + steps
    want = [s.split()[-1] for s in prelude if s.startswith("extract style ")]
    used = re.search(r"^SHWING-STYLE\n(?:.*\n)*?The current style is \"([^\"]*)\"", out, re.M)
    if want and (not used or used.group(1) != want[-1]):
        bad.append(f"extract style in use {used.group(1) if used else 'not printed'}, not {want[-1]}")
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


def pex_path(outdir: Path | str, top: str, rc: str = "typical") -> Path:
    """Where extract_pex writes the netlist of this RC."""
    return Path(outdir) / (f"{top}.pex.spice" if rc == "typical" else f"{top}.maxrc.pex.spice")


def extract_pex(gds: Path | str, top: str, outdir: Path | str, rc: str = "typical",
                rc_table: Path | None = None) -> Extraction:
    """Parasitic netlist at the interconnect RC `rc` ("typical" or "maximum") -> pex_path(outdir, top, rc):
    C (cthresh 0) and R (extresist); either missing fails the extraction, and so does a maximum RC whose
    technology cannot be derived (shwing.rcmax, from rc_table: default flow/block/rc_corners.toml) or a
    layout on a layer it keeps typical."""
    from shwing import rcmax
    if rc not in RC_WORDS:
        raise ExtractError(f"interconnect RC {rc!r} is not one of {RC_WORDS}")
    t0 = time.monotonic()
    gds, outdir = Path(gds).resolve(), Path(outdir).resolve()
    check_gds(gds, top)
    work = _fresh(outdir / ("magic_pex" if rc == "typical" else "magic_pex_maxrc"))
    net = pex_path(outdir, top, rc)
    if net.exists():
        net.unlink()
    if rc == "typical":
        prelude = [f"extract style {KIT_STYLE}"]
        head = (f"* shwing.extract: interconnect RC typical (SPEC 2): the kit's Magic technology "
                f"{rcmax.kit_tech().name}, extract style {KIT_STYLE}")
    else:
        try:
            d = rcmax.derive(work / "tech", rc_table)
        except rcmax.RcError as exc:
            raise ExtractError(f"maximum-RC technology of {top}: {exc}") from exc
        drawn = layers_drawn(gds, top, d.kept_layers)
        if drawn:
            raise ExtractError(f"{top} draws {', '.join(drawn)}, which the maximum-RC technology keeps "
                               "typical (no factor in the table): refused")
        prelude = [f"tech load {tcl_quote(str(d.tech))} -noprompt", f"extract style {d.style}"]
        head = (f"* shwing.extract: interconnect RC maximum (SPEC 2): Magic style {d.style} of the "
                f"technology shwing.rcmax derives from the kit's {rcmax.kit_tech().name} with the factors "
                f"of {_rel(d.table)} [slow_scale]: {rcmax.summary(d)}")
    q = tcl_quote(str(net))
    steps_r = ["extract all", "ext2sim labels on", "ext2sim", "extresist tolerance 10", "extresist all",
               "ext2spice lvs", "ext2spice cthresh 0", "ext2spice extresist on", f"ext2spice -o {q}"]
    name = f"{top}_pex" if rc == "typical" else f"{top}_pex_maxrc"
    cp, log = _run(_script(gds, top, work, steps_r, prelude), work, name)
    bad = _problems(cp, ["gds read " + str(gds), f"load {top}"] + steps_r, prelude)
    if not bad and not (work / f"{top}.res.ext").is_file():
        bad = [f"extresist wrote no {top}.res.ext"]
    if bad:
        # No fall-back to a capacitance-only netlist: SPEC 8.4 simulates with R and C. What Magic wrote
        # is removed, so no later step reads it as this RC's netlist.
        if net.exists():
            net.unlink()
        raise ExtractError(f"Magic parasitic extraction of {top} (R and C, {rc} RC): " + " | ".join(bad[:5])
                           + f" (log {log})")
    _stamp(net, head + "\n* shwing.extract: Magic ext2spice, cthresh 0, resistance from extresist (tolerance 10)")
    return _finish(net, top, log, t0, cp.returncode, resistance=True)


def _rel(p: Path) -> str:
    from shwing import ROOT
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def layers_drawn(gds: Path, top: str, layers: list[str]) -> list[str]:
    """Which of the kit layers (names, any purpose in the kit's layer map) hold a shape under top."""
    import klayout.db as kdb
    if not layers:
        return []
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    found = []
    for name in layers:
        nums = [v for k, v in pdk.layers().items() if k.split(".")[0] == name]
        if not nums:
            raise ExtractError(f"layer {name} is not in the kit's layer map")
        for (ln, dt) in nums:
            li = ly.find_layer(ln, dt)
            if li is not None and not cell.dbbox_per_layer(li).empty():
                found.append(name)
                break
    return found


def netlist_rc(netlist: Path | str) -> str | None:
    """The interconnect RC named on the first line of a netlist extract_pex wrote ("typical" or
    "maximum"); None for a netlist it did not write (a schematic)."""
    p = Path(netlist)
    if not p.is_file():
        return None
    with open(p) as fh:
        m = RC_HEAD.match(fh.readline())
    return m.group(1) if m else None


def corner_rc(corner: str) -> str:
    """The interconnect RC SPEC 2's table pairs with the corner (shwing.rc.CORNER_RC; rc.load_rc_table
    checks that flow/block/rc_corners.toml says the same)."""
    from shwing import rc
    return rc.CORNER_RC[corner]


def extract_corners(gds: Path | str, top: str, outdir: Path | str, corners=None) -> dict[str, Path]:
    """{corner: parasitic netlist at that corner's RC}; one extraction per RC the corners need."""
    from shwing import spice
    corners = list(corners or spice.CORNERS)
    made: dict[str, Path] = {}
    out = {}
    for c in corners:
        rc = corner_rc(c)
        if rc not in made:
            made[rc] = Path(extract_pex(gds, top, outdir, rc).netlist)
        out[c] = made[rc]
    return out


def default_netlists(outdir: Path | str, top: str, corners=None) -> dict[str, Path]:
    """{corner: where extract_corners writes that corner's netlist}."""
    from shwing import spice
    return {c: pex_path(outdir, top, corner_rc(c)) for c in (corners or spice.CORNERS)}


def corner_problems(netlists: dict, liberty: bool = False) -> list[str]:
    """Each netlist given for a corner that extract_pex wrote at another corner's RC; with liberty (what a
    Liberty file is characterized from, SPEC 2.10) also each netlist with no RC line that holds a resistor
    or capacitor (parasitics of an unknown RC: an extraction not made by extract_pex, or one whose first
    line was lost). A netlist with no RC line and no R or C, such as a schematic, has no parasitics to be
    wrong; the sim gate also takes a schematic with a resistor or capacitor of its own."""
    bad = []
    for c, n in netlists.items():
        rc = netlist_rc(n)
        if rc is not None and rc != corner_rc(c):
            bad.append(f"{c}: netlist {n} is extracted at {rc} RC, the corner's is {corner_rc(c)} (SPEC 2.10)")
        elif liberty and rc is None and Path(n).is_file() and PARASITIC.search(Path(n).read_text()):
            bad.append(f"{c}: netlist {n} holds resistors or capacitors but no line naming their interconnect "
                       f"RC (extract_pex writes one; the corner's is {corner_rc(c)}, SPEC 2.10)")
    return bad


def corner_netlists(netlist, corners, liberty: bool = False) -> dict[str, Path]:
    """per_corner(netlist, corners), each file there and none refused by corner_problems(nets, liberty);
    else ValueError with the first problem. What the sim and Liberty gates check before they run."""
    nets = per_corner(netlist, corners)
    absent = [n for n in dict.fromkeys(nets.values()) if not n.is_file()]
    if absent:
        raise ValueError(f"netlist not found: {absent[0]}")
    bad = corner_problems(nets, liberty)
    if bad:
        raise ValueError("; ".join(bad))
    return nets


def per_corner(netlist, corners) -> dict[str, Path]:
    """{corner: Path} from one netlist for every corner or from a {corner: netlist} mapping (which must
    name every corner)."""
    if isinstance(netlist, dict):
        missing = [c for c in corners if c not in netlist]
        if missing:
            raise ValueError(f"no netlist given for corner(s) {missing}")
        return {c: Path(netlist[c]) for c in corners}
    return {c: Path(netlist) for c in corners}


def _stamp(net: Path, line: str) -> None:
    if net.is_file():
        net.write_text(line + "\n" + net.read_text())
