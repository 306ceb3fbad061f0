"""The routed test block gate (SPEC 2.7, 8.5): OpenROAD-flow-scripts places and routes flow/block/ on
ihp-sg13g2, then the routed block is timed, its ls_inv instances counted, and its merged GDS checked with
the DRC gate (the kit's deck, Magic and the exact cut sizes) and the kit's LVS.

`shwing block [--out DIR] [--lef F] [--gds F] [--typ-lib F] [--slow-lib F] [--schematic F] [--flow-dir D]`

Every step runs, in this order, whatever an earlier one found; a step whose inputs do not exist (an
earlier step missed) is reported "not run" with the reason. The verdict passes only when every step
passes; its report gives each step that did not pass, its reason, and one line of every step's status
(pass / miss / not run). With --flow-dir (the WORK_HOME of an earlier run, e.g. build/block/flow) the
flow is not run and its results are checked again: every check still runs, the flow's inputs compared
by content; the DRC of a merged GDS that the run which made those results already checked, byte for byte
with the same code, kit files and tools, is taken from that run (see drc below).
  settings    writes DIR/make_tracks.tcl (MAKE_TRACKS: every routing layer of the kit's technology LEF at its
              PITCH and OFFSET, shwing.tracks) and DIR/rc_corners.tcl (the platform's setRC.tcl values per
              corner) from the corner table of flow/block/rc_corners.toml (each corner's Liberty pair and RC
              as SPEC 2's table pairs them; the slow-corner RC factors against the process specification's
              numbers in that file); then the SDC as OpenSTA reads it (write_sdc) against SPEC 2.7, any
              command SPEC 2.7 does not name being a difference, and the flow's resolved settings (`make
              print-...`): two corners, each with its own Liberty pair, the corner RC file, the checked SDC
              and MAKE_TRACKS.
  flow        make synth, floorplan, place, cts, route, finish (GDS merge) with WORK_HOME=DIR/flow,
              NUM_CORES=2, each timed (or the results of --flow-dir). Then what the flow's logs show it
              read (flow_input_differences): each corner's kit and Shwing Liberty files, equal by sha256
              to this run's; the one RC file every corner-reading step sourced, equal by content to the
              DIR/rc_corners.tcl this run wrote; ls_inv's LEF by sha256 and GDS by gds_digest; the SDC
              the flow wrote back (1_synth.sdc) against SPEC 2.7. A file the flow read that is gone, or a
              log that is missing, is a miss. When the flow ran here the paths must be the given ones.
  tracks      SPEC 3.1a: DIR/make_tracks.tcl against the kit's technology LEF; the floorplan log sources it
              (by content; not the platform's make_tracks.tcl); flow/block/pin_vias.py (OpenROAD) reads the
              final DEF with the LEF files the flow read and prints its tracks and every Via1 whose cut centre
              lies on a signal pin's Metal1: the tracks must be the LEF's on every routing layer, both
              directions (shwing.tracks.track_differences), and every Via1 on a Shwing cell's pin must lie on
              a Metal2 track of the LEF. The counts of Via1 on Shwing's and on the kit's cells' pins off the
              LEF's and off the flow's Metal2 tracks are reported (the kit's are not judged).
  counts      ls_inv instances in the block's Verilog, the synthesized netlist and the final netlist must
              be equal (the final database's count is read in lvs, the merged GDS's in gds).
  parasitics  OpenROAD, both corners: estimate_parasitics -global_routing on the final database with
              each corner's set_layer_rc, one SPEF per corner; every net's slow/typ capacitance ratio must
              lie within the table's capacitance factors.
  sta         OpenSTA once per corner on the final netlist: that corner's kit and Shwing Liberty files,
              the SDC, that corner's SPEF; both corners are run and judged (judge_timing): every driver
              annotated; a setup and a hold path through ls_inv; worst setup and hold slack >= 0; no
              setup, hold, max-transition or max-capacitance violator.
  gds         the merged GDS holds the top cell and an ls_inv cell equal (XOR of every layer, each named
              from the kit's layer map) to the ls_inv GDS given; no shape on datatype 16; as many ls_inv
              placed as instantiated.
  lvs         OpenROAD write_cdl -include_fillers from the final database (fillers included), with the
              kit's CDL and Shwing's schematic (shwing.views.cdl.convert); the kit's run_lvs.py in
              deep mode; passes only on the log's "Netlists match" line, the summary's PASS, the block's
              ports in the extracted netlist, and as many ls_inv instances in the database and extracted
              as instantiated.
  drc         shwing.gates.drc.check on the merged GDS (its verdict and every line of its report). With
              --flow-dir, when the run that made those flow results stored its verdict and checked the
              same merged GDS (sha256) with the same code, kit files and tools (prior_drc), its DRC
              verdict is taken and the report says so: the same check of the same bytes is not run twice.

A missing input view, a --flow-dir without results, or a tool that is missing or times out makes a
verdict that could not run (Verdict.ran False). The verdict's data holds each step's status, reason and
seconds, the flow's per-log times, what the flow's logs show it read, the Via1 counts on cell pins
(pin_vias), the slack per corner (setup and hold, worst and through ls_inv), the cell counts and the input
stamp's digest.

The stamp (input_stamp): DIR/stamp.json holds the sha256 of every input the run used, and DIR/verdict.json
the verdict (passed, ran, lines, data) with the stamp's digest; both are written at the end of a run that
ran the flow itself (not with --flow-dir) and whose inputs did not change while it ran. It covers: ls_inv's
views (LEF, typ and slow Liberty, schematic by file; the GDS by its shapes, without the dates Magic writes);
every file of flow/block/ (pin_vias.py included); every file of shwing/ (the code); ORFS's flow/Makefile,
flow/scripts/ and every file of its ihp-sg13g2 platform folder (its technology and stdcell LEF, which
pin_vias.py reads, included); the kit's technology LEF (the tracks), stdcell Liberty (typ, slow), GDS and
CDL, its KLayout DRC and LVS decks and its Magic technology folder; the version lines of openroad, yosys, sta, klayout, magic and
of the kit's Python with its klayout module, and this Python's klayout module; PDK_ROOT, FLOW_HOME and
PYTHON_EXE; and whether the flow ran in DIR or which --flow-dir was checked. It does not cover the system's
libraries or anything a tool reads that is not named here. stored_run(DIR, stamp) gives the stored verdict
back only when the stamps are equal, the run made its own flow and the verdict is complete;
tests/test_block.py uses it to take `make build`'s build/block instead of running the block again.
"""
from __future__ import annotations

import argparse
import dataclasses
import hashlib
import json
import math
import re
import shutil
import time
from pathlib import Path

from shwing import BUILD_DIR, CELLS_DIR, ROOT, pdk, rc, spice, tools, tracks
from shwing.views import liberty as libview
from shwing.verdict import Verdict, timed

NAME = "block"
HELP = "place and route the test block with ls_inv (ORFS), time it at typ and slow, DRC and LVS it"

FLOW_DIR = ROOT / "flow" / "block"
DESIGN = "shwing_block"
PLATFORM = tools.ORFS_PLATFORM
CELL = "ls_inv"
NUM_CORES = 2
MAKE_STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
MAKE_TIMEOUT = 1200.0
TOOL_TIMEOUT = 600.0
LVS_TIMEOUT = 1200.0

# SPEC 2.7
CLOCK_PERIOD = 2.0          # ns, 500 MHz
IO_DELAY_FRACTION = 0.2     # of the period, inputs and outputs
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
MAX_TRANSITION = 0.5        # ns
CLOCK_PORT = "clk"
# Tolerance of the gate (not of SPEC 2.7) on the SDC's numbers: OpenSTA's write_sdc (sdc_check.tcl,
# -digits 6) writes 6 decimals, so every difference it shows (1e-6 or more) fails.
SDC_TOL = 0.5e-6

# The corner RC table (SPEC 2: each corner's interconnect RC, the slow corner's factors) is read and checked
# by shwing.rc, which the maximum-RC extraction (shwing.extract, shwing.rcmax) reads too.
load_rc_table = rc.load_rc_table
# Tolerance of the gate, each side of the table's capacitance factors, on a net's slow/typ capacitance
# ratio (the SPEF files give 6 significant digits).
CAP_RATIO_TOL = 1e-3
# Tolerance of the gate (not of SPEC 2.7) on the clock period OpenSTA reports (sta_corner.tcl prints it
# with 6 decimals).
STA_PERIOD_TOL = 1e-6
# The least worst slack, setup and hold, at each corner: 0 ns, the gate's own limit (SPEC 2.7 gives the
# constraints, not a slack margin).
MIN_SLACK = 0.0

# SPEC 2, table: each corner pairs the kit's Liberty file with Shwing's of the same PVT point (the
# corner table is shwing.spice.CORNERS; tests/test_sdc.py compares it with SPEC 2's values).
CORNERS = tuple(spice.CORNERS)
FILL_CELLS = ("sg13g2_fill_1", "sg13g2_fill_2")


class BlockError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------ inputs

@dataclasses.dataclass
class Views:
    lef: Path
    gds: Path
    typ_lib: Path
    slow_lib: Path
    schematic: Path

    @classmethod
    def default(cls) -> "Views":
        return cls(lef=BUILD_DIR / CELL / f"{CELL}.lef", gds=BUILD_DIR / CELL / f"{CELL}.gds",
                   typ_lib=libview.path_for("typ"), slow_lib=libview.path_for("slow"),
                   schematic=CELLS_DIR / CELL / f"{CELL}.spice")

    def lib(self, corner: str) -> Path:
        return {"typ": self.typ_lib, "slow": self.slow_lib}[corner]

    def missing(self) -> list[str]:
        return [f"{k}: {v}" for k, v in dataclasses.asdict(self).items() if not Path(v).is_file()]


flow_home = tools.flow_home


def kit_lib(corner: str) -> Path:
    return pdk.stdcell() / "lib" / spice.CORNERS[corner].kit_liberty


def kit_cdl() -> Path:
    return pdk.stdcell() / "cdl" / "sg13g2_stdcell.cdl"


def corner_libs(views: Views, corner: str) -> list[Path]:
    return [kit_lib(corner), Path(views.lib(corner)).resolve()]


# ------------------------------------------------------------------------------------ RC corners

SETRC_LINE = re.compile(r"^(set_layer_rc|set_wire_rc)\s+(.*)$")


def parse_setrc(text: str) -> list[dict]:
    """The platform's setRC.tcl as a list of {cmd, kind, name, res, cap}; any other command raises."""
    out = []
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("#"):
            continue
        m = SETRC_LINE.match(s)
        if not m:
            raise BlockError(f"setRC.tcl: line not understood: {s!r}")
        tok = m.group(2).split()
        opts: dict[str, str | None] = {}
        i = 0
        while i < len(tok):
            t = tok[i]
            if t in ("-layer", "-via", "-resistance", "-capacitance"):
                opts[t] = tok[i + 1]
                i += 2
            elif t in ("-signal", "-clock"):
                opts[t] = None
                i += 1
            else:
                raise BlockError(f"setRC.tcl: option {t!r} not understood in {s!r}")
        entry = {"cmd": m.group(1), "res": None, "cap": None}
        if m.group(1) == "set_layer_rc":
            if ("-layer" in opts) == ("-via" in opts):
                raise BlockError(f"setRC.tcl: needs one of -layer/-via: {s!r}")
            entry["kind"] = "layer" if "-layer" in opts else "via"
            entry["name"] = opts.get("-layer") or opts.get("-via")
        else:
            kinds = [k for k in ("-signal", "-clock") if k in opts]
            if len(kinds) != 1:
                raise BlockError(f"setRC.tcl: set_wire_rc needs one of -signal/-clock: {s!r}")
            entry["kind"] = "wire"
            entry["name"] = kinds[0][1:]
        if "-resistance" in opts:
            entry["res"] = float(opts["-resistance"])
        if "-capacitance" in opts:
            entry["cap"] = float(opts["-capacitance"])
        out.append(entry)
    if not out:
        raise BlockError("setRC.tcl holds no set_layer_rc/set_wire_rc line")
    return out


def rc_corners_tcl(setrc_text: str, table: dict) -> tuple[str, dict]:
    """Tcl with every setRC.tcl line once per corner (-corner typ as is, -corner slow scaled), and the
    values per corner {corner: {"layer Metal2": (res, cap), ...}}."""
    entries = parse_setrc(setrc_text)
    scale = table["slow_scale"]
    lines = ["# Written by shwing.gates.block from the platform's setRC.tcl and flow/block/rc_corners.toml.",
             "# typ: setRC.tcl as it is; slow: layer and wire values scaled by the table's [slow_scale]."]
    values: dict[str, dict] = {}
    for corner in CORNERS:
        values[corner] = {}
        for e in entries:
            fr = fc = 1.0
            if corner == "slow" and e["kind"] == "layer":
                if e["name"] not in scale:
                    raise BlockError(f"no slow factor for layer {e['name']}")
                fr, fc = scale[e["name"]]["r"], scale[e["name"]]["c"]
            elif corner == "slow" and e["kind"] == "wire":
                fr, fc = scale["wire"]["r"], scale["wire"]["c"]
            res = None if e["res"] is None else e["res"] * fr
            cap = None if e["cap"] is None else e["cap"] * fc
            values[corner][f"{e['kind']} {e['name']}"] = (res, cap)
            if e["cmd"] == "set_layer_rc":
                parts = [e["cmd"], f"-{'layer' if e['kind'] == 'layer' else 'via'}", e["name"]]
            else:
                parts = [e["cmd"], f"-{e['name']}"]
            if res is not None:
                parts += ["-resistance", f"{res:.6E}"]
            if cap is not None:
                parts += ["-capacitance", f"{cap:.6E}"]
            parts += ["-corner", corner]
            lines.append(" ".join(parts))
    return "\n".join(lines) + "\n", values


# ------------------------------------------------------------------------------------ SDC

def read_sdc_as_sta(sdc: Path, views: Views, workdir: Path, verilog: Path | None = None) -> str:
    """The SDC written back by OpenSTA (write_sdc) after reading it against the block's Verilog."""
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / "sdc_as_read.sdc"
    if out.exists():
        out.unlink()
    cp = _tool(["sta", "-no_init", "-exit", str(FLOW_DIR / "sdc_check.tcl")], workdir, "sdc_check.log",
               {"SHWING_LIBS": " ".join(str(p) for p in corner_libs(views, "typ")),
                "SHWING_NETLIST": str(verilog or FLOW_DIR / f"{DESIGN}.v"), "SHWING_TOP": DESIGN,
                "SHWING_SDC": str(Path(sdc).resolve()), "SHWING_SDC_OUT": str(out)})
    _no_errors(cp.stdout, "OpenSTA (SDC read)")
    if "SHWING end" not in cp.stdout or not out.is_file():
        raise BlockError("OpenSTA did not finish reading the SDC")
    return out.read_text()


def parse_sta_sdc(text: str) -> dict:
    """Values of OpenSTA's write_sdc output. A command line of any other form, or one that sets a value
    already set, is kept in "other" (sdc_differences reports each)."""
    res: dict = {"clocks": {}, "input_delay": {}, "output_delay": {}, "derate": {}, "max_transition": {},
                 "other": []}

    def put(kind: str, key: str, value, line: str) -> None:
        if key in res[kind]:
            res["other"].append(f"{line} (sets {kind} {key} again)")
        res[kind][key] = value

    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("#") or s == f"current_design {DESIGN}":
            continue
        m = re.fullmatch(r"create_clock -name (\S+) -period ([\d.eE+-]+) \[get_ports \{(\S+)\}\]", s)
        if m:
            put("clocks", m.group(1), {"period": float(m.group(2)), "port": m.group(3)}, s)
            continue
        m = re.fullmatch(r"set_(input|output)_delay ([\d.eE+-]+) -clock \[get_clocks \{(\S+)\}\] "
                         r"-add_delay \[get_ports \{(\S+)\}\]", s)
        if m:
            put(f"{m.group(1)}_delay", m.group(4), (float(m.group(2)), m.group(3)), s)
            continue
        m = re.fullmatch(r"set_timing_derate (-early|-late) ([\d.eE+-]+)", s)
        if m:
            put("derate", m.group(1)[1:], float(m.group(2)), s)
            continue
        m = re.fullmatch(r"set_max_transition ([\d.eE+-]+) \[current_design\]", s)
        if m:
            put("max_transition", "design", float(m.group(1)), s)
            continue
        res["other"].append(s)
    return res


def _off(got: float | None, want: float) -> bool:
    return got is None or not abs(got - want) <= SDC_TOL


def sdc_differences(sdc: dict, inputs: list[str], outputs: list[str]) -> list[str]:
    """Differences of the SDC (as OpenSTA read it) from SPEC 2.7, one per term; empty when it agrees.
    A command SPEC 2.7 does not name (a capacitance, fanout or load limit, ...) is a difference."""
    diff = []
    if len(sdc["clocks"]) != 1:
        diff.append(f"{len(sdc['clocks'])} clocks, not 1")
    for name, c in sdc["clocks"].items():
        if c["port"] != CLOCK_PORT:
            diff.append(f"clock {name} on port {c['port']}, not {CLOCK_PORT}")
        if _off(c["period"], CLOCK_PERIOD):
            diff.append(f"clock period {c['period']} ns, not {CLOCK_PERIOD}")
    clk = next(iter(sdc["clocks"]), None)
    want = CLOCK_PERIOD * IO_DELAY_FRACTION
    for kind, ports in (("input_delay", inputs), ("output_delay", outputs)):
        got = sdc[kind]
        missing, extra = sorted(set(ports) - set(got)), sorted(set(got) - set(ports))
        if missing:
            diff.append(f"{kind} missing on {missing}")
        if extra:
            diff.append(f"{kind} on {extra}, not {'non-clock inputs' if kind == 'input_delay' else 'outputs'}")
        for p, (v, c) in got.items():
            if _off(v, want) or c != clk:
                diff.append(f"{kind} {p}: {v} ns on {c}, not {want} ns on {clk}")
    for term, w in (("early", DERATE_EARLY), ("late", DERATE_LATE)):
        v = sdc["derate"].get(term)
        if _off(v, w):
            diff.append(f"timing derate {term} {v}, not {w}")
    v = sdc["max_transition"].get("design")
    if _off(v, MAX_TRANSITION) or set(sdc["max_transition"]) != {"design"}:
        diff.append(f"max transition {sdc['max_transition']}, not {MAX_TRANSITION} ns on the design")
    for line in sdc.get("other", []):
        diff.append(f"SDC command not named by SPEC 2.7: {line}")
    return diff


def verilog_ports(verilog: Path) -> tuple[list[str], list[str]]:
    """(non-clock inputs, outputs) of the block's Verilog, buses expanded."""
    text = Path(verilog).read_text()
    ins, outs = [], []
    for m in re.finditer(r"\b(input|output)\s+wire\s+(?:\[(\d+):(\d+)\]\s*)?(\w+)", text):
        names = [m.group(4)] if m.group(2) is None else \
            [f"{m.group(4)}[{i}]" for i in range(min(int(m.group(2)), int(m.group(3))),
                                                  max(int(m.group(2)), int(m.group(3))) + 1)]
        (ins if m.group(1) == "input" else outs).extend(names)
    return [p for p in ins if p != CLOCK_PORT], outs


def count_instances(verilog_text: str, master: str) -> int:
    """Instances of `master` in a structural Verilog netlist (attributes allowed before the master)."""
    return len(re.findall(r"^\s*(?:\(\*.*?\*\)\s*)?" + re.escape(master) + r"\s+\S+\s*\(",
                          verilog_text, flags=re.M))


# ------------------------------------------------------------------------------------ running tools

def _tool(cmd: list[str], cwd: Path, log: str, env: dict, timeout: float = TOOL_TIMEOUT,
          what: str | None = None):
    """Run cmd in cwd, its output written to cwd/log; a non-zero exit raises BlockError naming `what`
    (default cmd[0]), the log and the output's last lines (a missing tool or a time-out: ToolError)."""
    cp = tools.run(cmd, cwd=cwd, timeout=timeout, env_extra=env, log=log)
    if cp.returncode != 0:
        tail = "\n".join((cp.stdout or "").splitlines()[-8:])
        raise BlockError(f"{what or cmd[0]} exited {cp.returncode} (log {Path(cwd) / log}):\n{tail}")
    return cp


ERROR_LINE = re.compile(r"^(\[ERROR[^\]]*\]|Error\b|ERROR\b)", re.M)


def _no_errors(text: str, what: str) -> None:
    bad = [ln for ln in (text or "").splitlines() if ERROR_LINE.match(ln)]
    if bad:
        raise BlockError(f"{what} printed errors: {bad[:3]}")


@dataclasses.dataclass
class Flow:
    work: Path          # WORK_HOME

    @property
    def results(self) -> Path:
        return self.work / "results" / PLATFORM / DESIGN / "base"

    @property
    def logs(self) -> Path:
        return self.work / "logs" / PLATFORM / DESIGN / "base"


def make_args(work: Path, views: Views, rc_tcl: Path, flow_dir: Path = FLOW_DIR) -> list[str]:
    return ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={Path(flow_dir) / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}",
            f"OPENROAD_EXE={tools.require('openroad')}", f"YOSYS_EXE={tools.require('yosys')}",
            f"OPENSTA_EXE={tools.require('sta')}",
            f"LS_INV_LEF={Path(views.lef).resolve()}", f"LS_INV_GDS={Path(views.gds).resolve()}",
            f"LS_INV_TYP_LIB={Path(views.typ_lib).resolve()}",
            f"LS_INV_SLOW_LIB={Path(views.slow_lib).resolve()}",
            f"LAYER_PARASITICS_FILE={rc_tcl}", f"MAKE_TRACKS={tracks_tcl_path(rc_tcl)}"]


def tracks_tcl_path(rc_tcl: Path) -> Path:
    """The MAKE_TRACKS script the gate writes beside the corner RC file (the run folder)."""
    return Path(rc_tcl).parent / "make_tracks.tcl"


def _make_env() -> dict:
    return {"FLOW_HOME": str(flow_home())}


def flow_settings(work: Path, views: Views, rc_tcl: Path, flow_dir: Path = FLOW_DIR) -> dict[str, list[str]]:
    """The flow's resolved settings from `make print-VAR` (flow_dir: the folder of config.mk)."""
    names = ["CORNERS", "TYP_LIB_FILES", "SLOW_LIB_FILES", "LIB_FILES", "LAYER_PARASITICS_FILE",
             "FILL_CELLS", "ADDITIONAL_LEFS", "GDS_FILES", "SDC_FILE", "PLATFORM", "DESIGN_NAME", "MAKE_TRACKS",
             "TECH_LEF", "SC_LEF"]
    work.mkdir(parents=True, exist_ok=True)
    args = make_args(work, views, rc_tcl, flow_dir)
    cp = tools.run(args[:1] + ["-s"] + args[1:]
                   + [f"print-{n}" for n in names], cwd=work, timeout=120, env_extra=_make_env())
    if cp.returncode != 0:
        raise BlockError(f"make print-... exited {cp.returncode}: {(cp.stdout or '')[-400:]}")
    got: dict[str, list[str]] = {}
    for ln in (cp.stdout or "").splitlines():
        m = re.match(r"^([A-Z_]+): ?(.*)$", ln)
        if m and m.group(1) in names:
            got[m.group(1)] = m.group(2).split()
    missing = [n for n in names if n not in got]
    if missing:
        raise BlockError(f"make did not print {missing}")
    return got


def settings_differences(s: dict[str, list[str]], views: Views, rc_tcl: Path,
                         flow_dir: Path = FLOW_DIR) -> list[str]:
    """Differences of the flow's resolved settings from SPEC 2 / 2.7 and from the gate's inputs."""
    diff = []
    if s["CORNERS"] != list(CORNERS):
        diff.append(f"CORNERS {s['CORNERS']}, not {list(CORNERS)}")
    for c in CORNERS:
        want = [str(p) for p in corner_libs(views, c)]
        if s[f"{c.upper()}_LIB_FILES"] != want:
            diff.append(f"{c.upper()}_LIB_FILES {s[f'{c.upper()}_LIB_FILES']}, not {want}")
    if s["LIB_FILES"] != [str(p) for p in corner_libs(views, "typ")]:
        diff.append(f"LIB_FILES (synthesis) {s['LIB_FILES']}, not the typ pair")
    if s["LAYER_PARASITICS_FILE"] != [str(rc_tcl)]:
        diff.append(f"LAYER_PARASITICS_FILE {s['LAYER_PARASITICS_FILE']}, not {rc_tcl}")
    if s["MAKE_TRACKS"] != [str(tracks_tcl_path(rc_tcl))]:
        diff.append(f"MAKE_TRACKS {s['MAKE_TRACKS']}, not {tracks_tcl_path(rc_tcl)}")
    if len(s["TECH_LEF"]) != 1 or len(s["SC_LEF"]) != 1:
        diff.append(f"TECH_LEF {s['TECH_LEF']} / SC_LEF {s['SC_LEF']}, not one file each")
    if sorted(s["FILL_CELLS"]) != sorted(FILL_CELLS):
        diff.append(f"FILL_CELLS {s['FILL_CELLS']}, not {list(FILL_CELLS)} (fill cells only)")
    if s["ADDITIONAL_LEFS"] != [str(Path(views.lef).resolve())]:
        diff.append(f"ADDITIONAL_LEFS {s['ADDITIONAL_LEFS']}")
    if str(Path(views.gds).resolve()) not in s["GDS_FILES"]:
        diff.append(f"GDS_FILES {s['GDS_FILES']} lack {views.gds}")
    if s["SDC_FILE"] != [str(Path(flow_dir) / "constraint.sdc")]:
        diff.append(f"SDC_FILE {s['SDC_FILE']}, not the SDC checked here ({Path(flow_dir) / 'constraint.sdc'})")
    if s["PLATFORM"] != [PLATFORM] or s["DESIGN_NAME"] != [DESIGN]:
        diff.append(f"PLATFORM/DESIGN_NAME {s['PLATFORM']} {s['DESIGN_NAME']}")
    return diff


ELAPSED = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec")


def log_seconds(logs: Path) -> dict[str, float]:
    """Seconds of each ORFS step log (its 'Elapsed time' line)."""
    out = {}
    for p in sorted(logs.glob("*.log")):
        m = ELAPSED.search(p.read_text(errors="replace"))
        if m:
            h, mi, s = int(m.group(1) or 0), int(m.group(2)), float(m.group(3))
            out[p.stem] = round(h * 3600 + mi * 60 + s, 2)
    return out


def run_flow(flow: Flow, views: Views, rc_tcl: Path, steps: dict) -> None:
    args = make_args(flow.work, views, rc_tcl)
    for target in MAKE_STEPS:
        t0 = time.monotonic()
        try:
            _tool(args + [target], flow.work, f"make_{target}.log", _make_env(), MAKE_TIMEOUT,
                  what=f"make {target}")
        finally:
            steps[f"flow.{target}"] = round(time.monotonic() - t0, 2)


def flow_corner_reads(flow: Flow) -> dict[str, list[str]]:
    """The Liberty files each corner read in the flow's placement step (read_liberty -corner lines)."""
    text = _flow_log(flow, PLACE_LOG)
    reads: dict[str, list[str]] = {}
    for m in re.finditer(r"^read_liberty -corner (\S+) (\S+)$", text, flags=re.M):
        reads.setdefault(m.group(1), []).append(m.group(2))
    return reads


PLACE_LOG = "3_3_place_gp.log"
MERGE_LOG = "6_1_merge.log"
FLOORPLAN_LOG = "2_1_floorplan.log"


def _flow_log(flow: Flow, name: str) -> str:
    log = flow.logs / name
    if not log.is_file():
        raise BlockError(f"flow log not found: {log}")
    return log.read_text(errors="replace")


def gds_digest(path: Path | str) -> str:
    """sha256 of a GDS file's content as klayout.db reads it: the database unit, and per cell (by name)
    its shapes per layer/datatype and its instances (child name, transformation, array), each sorted.
    The file's dates, library name and record order are left out, so two writes of one layout by Magic
    (which dates every file) give the same digest."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(path))
    h = hashlib.sha256(f"dbu {ly.dbu!r}\n".encode())
    layers = sorted(((ly.get_info(i).layer, ly.get_info(i).datatype), i) for i in ly.layer_indexes())
    for cell in sorted(ly.each_cell(), key=lambda c: c.name):
        h.update(f"cell {cell.name}\n".encode())
        for (lay, dt), li in layers:
            shapes = sorted(str(s) for s in cell.shapes(li).each())
            if shapes:
                h.update((f"layer {lay}/{dt}\n" + "\n".join(shapes) + "\n").encode())
        insts = sorted(f"{i.cell.name} {i.dcplx_trans} {i.a} {i.b} {i.na} {i.nb}" for i in cell.each_inst())
        h.update(("\n".join(insts) + "\n").encode())
    return h.hexdigest()


def _same_file(what: str, used: Path, given: Path, same_paths: bool, digest=spice.sha256) -> list[str]:
    """[] when the file the flow read (used) holds what the gate was given; else the difference."""
    given = Path(given).resolve()
    if same_paths and Path(used).resolve() != given:
        return [f"{what}: the flow read {used}, not {given}"]
    if not Path(used).is_file():
        return [f"{what}: cannot compare: {used}, which the flow read, no longer exists"]
    if digest(used) != digest(given):
        return [f"{what}: {used} (read by the flow) differs in content from {given} (given)"]
    return []


def flow_input_differences(flow: Flow, views: Views, rc_tcl: Path, same_paths: bool) -> tuple[list[str], dict]:
    """What the flow's logs show it read, against what this run was given: each corner's kit and Shwing
    Liberty files (by content), the corner RC file sourced (by content against the rc_corners.tcl this
    run wrote), ls_inv's LEF (by content) and GDS (by gds_digest) and the SDC as the flow wrote it back
    (against SPEC 2.7). same_paths: the flow ran in this run, so the paths must be the given ones too.
    Returns (differences, what was read); anything that cannot be read or compared is a difference."""
    probs: list[str] = []
    facts: dict = {}
    platform = flow_home() / "platforms" / PLATFORM

    def under_platform(p: str) -> bool:
        return Path(p).is_relative_to(platform)

    # Liberty files per corner (placement log).
    try:
        reads = flow_corner_reads(flow)
        facts["flow_corner_liberty"] = reads
        if sorted(reads) != sorted(CORNERS):
            probs.append(f"the flow's placement read Liberty files for corners {sorted(reads)}, "
                         f"not {sorted(CORNERS)}")
        for c in CORNERS:
            got, want = reads.get(c, []), corner_libs(views, c)
            if len(got) != len(want):
                probs.append(f"corner {c}: the flow read {len(got)} Liberty files {got}, not {len(want)}")
                continue
            for g, w, whose in zip(got, want, ("kit", "Shwing")):
                probs += _same_file(f"corner {c} {whose} Liberty", Path(g), w, same_paths)
    except BlockError as exc:
        probs.append(str(exc))

    # The corner RC file: the first file each corner-reading log sources (ORFS load.tcl sources
    # LAYER_PARASITICS_FILE right after read_sdc).
    sourced: dict[str, str | None] = {}
    for log in sorted(flow.logs.glob("*.log")):
        text = log.read_text(errors="replace")
        if not re.search(r"^read_liberty -corner ", text, flags=re.M):
            continue
        m = re.search(r"^source (\S+)$", text, flags=re.M)
        sourced[log.name] = m.group(1) if m else None
    facts["flow_rc_sourced"] = sourced
    if PLACE_LOG not in sourced:
        probs.append(f"the placement log {PLACE_LOG} is missing or reads no corner Liberty file")
    rc_files = sorted({p for p in sourced.values() if p})
    lacking = sorted(n for n, p in sourced.items() if p is None)
    if lacking:
        probs.append(f"flow logs that source no RC file: {lacking}")
    if len(rc_files) != 1:
        probs.append(f"the flow's logs source {len(rc_files)} different first files {rc_files}, not one RC file")
    elif under_platform(rc_files[0]):
        probs.append(f"the flow sourced the platform's {rc_files[0]}, not the corner RC file")
    elif not rc_tcl.is_file():
        probs.append(f"cannot compare the flow's RC file {rc_files[0]}: this run wrote no {rc_tcl.name}")
    else:
        probs += _same_file("corner RC file", Path(rc_files[0]), rc_tcl, same_paths)

    # ls_inv's LEF (the first step that reads LEFs) and GDS (the merge step).
    lefs: list[str] = []
    for log in sorted(flow.logs.glob("*.log")):
        lefs = re.findall(r"LEF file: (\S+), created", log.read_text(errors="replace"))
        if lefs:
            break
    ours = [p for p in lefs if not under_platform(p)]
    facts["flow_lef"] = ours
    if len(ours) != 1:
        probs.append(f"the flow read {len(ours)} LEF files besides the platform's ({ours}), not 1")
    else:
        probs += _same_file(f"{CELL} LEF", Path(ours[0]), views.lef, same_paths)
    try:
        text = _flow_log(flow, MERGE_LOG)
        gdss = re.findall(r"^\s+(/\S+\.gds)\s*$", text, flags=re.M)
        kit_gds = pdk.stdcell() / "gds" / "sg13g2_stdcell.gds"
        ours = [p for p in gdss if Path(p) != kit_gds]
        facts["flow_gds"] = gdss
        if str(kit_gds) not in gdss:
            probs.append(f"the merge step did not read the kit's {kit_gds.name} (read {gdss})")
        if len(ours) != 1:
            probs.append(f"the merge step read {len(ours)} GDS files besides the kit's ({ours}), not 1")
        else:
            probs += _same_file(f"{CELL} GDS (shapes)", Path(ours[0]), views.gds, same_paths, gds_digest)
    except BlockError as exc:
        probs.append(str(exc))

    # The SDC as the flow wrote it back after synthesis.
    sdc = flow.results / "1_synth.sdc"
    if not sdc.is_file():
        probs.append(f"the flow wrote no {sdc.name}")
    else:
        ins, outs = verilog_ports(FLOW_DIR / f"{DESIGN}.v")
        d = sdc_differences(parse_sta_sdc(sdc.read_text()), ins, outs)
        if d:
            probs.append(f"the flow's {sdc.name} differs from SPEC 2.7: " + "; ".join(d))
    return probs, facts


# ------------------------------------------------------------------------------------ tracks

def tracks_source_differences(flow: Flow, tracks_tcl: Path, same_paths: bool) -> list[str]:
    """[] when the floorplan log sources one make_tracks.tcl and it is, by content, the MAKE_TRACKS script
    this run wrote (same_paths: the flow ran here, so it is that file itself)."""
    try:
        text = _flow_log(flow, FLOORPLAN_LOG)
    except BlockError as exc:
        return [str(exc)]
    src = re.findall(r"^source (\S*make_tracks\.tcl)$", text, flags=re.M)
    if len(src) != 1:
        return [f"the floorplan log sources {len(src)} make_tracks.tcl files {src}, not 1"]
    if Path(src[0]).is_relative_to(flow_home() / "platforms" / PLATFORM):
        return [f"the floorplan sourced the platform's {src[0]}, not the MAKE_TRACKS script"]
    if not tracks_tcl.is_file():
        return [f"cannot compare the flow's {src[0]}: this run wrote no {tracks_tcl.name}"]
    return _same_file("MAKE_TRACKS script", Path(src[0]), tracks_tcl, same_paths)


def pin_vias(final_def: Path, lefs: list[Path], folder: Path) -> tracks.Routed:
    """flow/block/pin_vias.py (OpenROAD) on the final DEF read with the LEF files the flow read."""
    folder.mkdir(parents=True, exist_ok=True)
    cp = _tool(["openroad", "-python", "-exit", str(FLOW_DIR / "pin_vias.py")], folder, "pin_vias.log",
               {"SHWING_LEFS": " ".join(str(p) for p in lefs), "SHWING_DEF": str(final_def)},
               what="OpenROAD (pin_vias.py)")
    _no_errors(cp.stdout, "OpenROAD (pin_vias.py)")
    try:
        return tracks.parse_pin_vias(cp.stdout)
    except ValueError as exc:
        raise BlockError(f"{exc} (log {folder / 'pin_vias.log'})") from None


def judge_pin_vias(counts: dict) -> list[str]:
    """Problems of the Via1 counts (tracks.via_counts): every Via1 on a Shwing cell's signal pin lies on a
    Metal2 track of the technology LEF (SPEC 3.1a: the pins are on those tracks); the kit's cells are
    reported, not judged."""
    sh = counts["shwing"]
    if sh["via1_on_pins"] == 0:
        return ["no Via1 on a Shwing cell's pin: the count cannot show where the pins are"]
    if sh["off_lef"]:
        return [f"{sh['off_lef']} of {sh['via1_on_pins']} Via1 on Shwing cells' pins off the technology LEF's "
                f"Metal2 tracks: {', '.join(sh['off_lef_vias'][:6])}"]
    return []


def via_count_line(counts: dict) -> str:
    return "Via1 on cell pins off the LEF's Metal2 tracks / off the flow's: " + "; ".join(
        f"{k} cells {c['off_lef']} / {c['off_flow']} of {c['via1_on_pins']}" for k, c in counts.items())


# ------------------------------------------------------------------------------------ STA

@dataclasses.dataclass
class CornerTiming:
    corner: str
    liberty: list[str]
    spef: str
    setup_worst: float
    hold_worst: float
    setup_ls_inv: float | None      # None: OpenSTA reported no path through ls_inv
    hold_ls_inv: float | None
    setup_path: list[str]
    hold_path: list[str]
    violations: dict
    unannotated: int
    ls_inv_cells: int
    clock_period: float


def _section(text: str, name: str) -> str:
    m = re.search(r"^SHWING section " + name + r"\n(.*?)(?=^SHWING )", text, flags=re.M | re.S)
    if not m:
        raise BlockError(f"OpenSTA output lacks its '{name}' section")
    return m.group(1)


def _path(text: str, kind: str, corner: str) -> tuple[float | None, list[str]]:
    """(slack, cells on the path) of one report_checks path that must run through ls_inv; (None, [])
    when OpenSTA found no path through it (judge_timing names that a miss)."""
    if re.search(r"^No paths found\.?\s*$", text, flags=re.M):
        if re.search(r"slack \((MET|VIOLATED)\)", text):
            raise BlockError(f"{corner}: the {kind} report says both 'No paths found' and a slack")
        return None, []
    pt = re.search(r"^Path Type: (\w+)", text, flags=re.M)
    if not pt or pt.group(1) != ("max" if kind == "setup" else "min"):
        raise BlockError(f"{corner}: the {kind} report is not a {'max' if kind == 'setup' else 'min'} path")
    sl = re.findall(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)\s*$", text, flags=re.M)
    if len(sl) != 1:
        raise BlockError(f"{corner}: {kind} report has {len(sl)} slack lines, not 1")
    cells = re.findall(r"[\^v] (\S+) \((\S+)\)\s*$", text, flags=re.M)
    if not any(m == CELL for _, m in cells):
        raise BlockError(f"{corner}: the {kind} path does not run through {CELL}")
    return float(sl[0][0]), [f"{p} ({m})" for p, m in cells]


def parse_sta(text: str, corner: str) -> CornerTiming:
    _no_errors(text, f"OpenSTA ({corner})")
    if not re.search(r"^SHWING end$", text, flags=re.M):
        raise BlockError(f"OpenSTA ({corner}) did not reach the end of its script")
    m = re.search(r"^SHWING corner (\S+)$", text, flags=re.M)
    if not m or m.group(1) != corner:
        raise BlockError(f"OpenSTA output is not of corner {corner}")

    def one(key: str) -> str:
        v = re.findall(r"^SHWING " + key + r" (.+)$", text, flags=re.M)
        if len(v) != 1:
            raise BlockError(f"OpenSTA ({corner}): '{key}' printed {len(v)} times")
        return v[0].strip()

    ann = _section(text, "annotation")
    un = re.search(r"Found (\d+) unannotated drivers\.", ann)
    part = re.search(r"Found (\d+) partially unannotated drivers\.", ann)
    if not un or not part:
        raise BlockError(f"OpenSTA ({corner}): parasitic annotation report not read")
    setup_ls, setup_path = _path(_section(text, "setup_through_ls_inv"), "setup", corner)
    hold_ls, hold_path = _path(_section(text, "hold_through_ls_inv"), "hold", corner)
    worst = _section(text, "worst")
    wmax = re.findall(r"^worst slack max (-?[\d.]+)\s*$", worst, flags=re.M)
    wmin = re.findall(r"^worst slack min (-?[\d.]+)\s*$", worst, flags=re.M)
    if len(wmax) != 1 or len(wmin) != 1:
        raise BlockError(f"OpenSTA ({corner}): worst slack lines not read")
    viol = {k: int(one(k)) for k in ("setup_violations", "hold_violations", "max_slew_violations",
                                     "max_cap_violations")}
    return CornerTiming(
        corner=corner, liberty=re.findall(r"^SHWING liberty (\S+)$", text, flags=re.M),
        spef=one("spef"), setup_worst=float(wmax[0]), hold_worst=float(wmin[0]),
        setup_ls_inv=setup_ls, hold_ls_inv=hold_ls, setup_path=setup_path, hold_path=hold_path,
        violations=viol, unannotated=int(un.group(1)) + int(part.group(1)),
        ls_inv_cells=int(one("ls_inv_cells")), clock_period=float(one("clock_period")))


def judge_timing(t: CornerTiming, libs: list[str], spef: str, cells: int) -> list[str]:
    """Problems of one corner's STA: the Liberty files and SPEF it read, annotation, the ls_inv count,
    the clock period, a setup and a hold path through ls_inv, worst setup and hold slack (>= MIN_SLACK)
    and the violation counts; empty when it passes."""
    probs = []
    if t.liberty != libs:
        probs.append(f"read {t.liberty}, not {libs}")
    if t.spef != spef:
        probs.append(f"read SPEF {t.spef}, not {spef}")
    if t.unannotated:
        probs.append(f"{t.unannotated} drivers without parasitics")
    if t.ls_inv_cells != cells:
        probs.append(f"{t.ls_inv_cells} {CELL} cells in the netlist")
    if not math.isclose(t.clock_period, CLOCK_PERIOD, abs_tol=STA_PERIOD_TOL):
        probs.append(f"clock period {t.clock_period}")
    for kind, slack in (("setup", t.setup_ls_inv), ("hold", t.hold_ls_inv)):
        if slack is None:
            probs.append(f"no {kind} path through {CELL}")
    if not t.setup_worst >= MIN_SLACK:
        probs.append(f"worst setup slack {t.setup_worst} ns")
    if not t.hold_worst >= MIN_SLACK:
        probs.append(f"worst hold slack {t.hold_worst} ns")
    bad = {k: n for k, n in t.violations.items() if n}
    if bad:
        probs.append(f"violations {bad}")
    return probs


def cap_window(scale: dict) -> tuple[float, float]:
    """(least, greatest) capacitance factor of rc_corners.toml's [slow_scale]."""
    cs = [v["c"] for v in scale.values()]
    return min(cs), max(cs)


def judge_cap_ratios(typ: dict[str, float], slow: dict[str, float], scale: dict) -> tuple[list[str], list[float]]:
    """Problems of the nets' slow/typ capacitance ratios against the table's capacitance factors
    [least, greatest] (CAP_RATIO_TOL each side), and the [least, greatest] ratio found."""
    if set(typ) != set(slow):
        return ["the two corners' SPEF files list different nets"], []
    lo, hi = cap_window(scale)
    ratios = {n: slow[n] / typ[n] for n in typ if typ[n] > 0}
    bad = {n: round(r, 4) for n, r in ratios.items()
           if not (lo * (1 - CAP_RATIO_TOL) <= r <= hi * (1 + CAP_RATIO_TOL))}
    bad.update({n: f"typ 0, slow {slow[n]}" for n in typ if typ[n] == 0 and slow[n] != 0})
    if not ratios:
        return ["no net with a capacitance in the typ SPEF"], []
    span = [min(ratios.values()), max(ratios.values())]
    if bad:
        return [f"slow/typ net capacitance outside the table's factors [{lo}, {hi}]: "
                f"{dict(list(bad.items())[:5])}"], span
    return [], span


def spef_caps(path: Path) -> dict[str, float]:
    caps = {}
    for m in re.finditer(r"^\*D_NET (\S+) ([\d.eE+-]+)", Path(path).read_text(), flags=re.M):
        caps[m.group(1)] = float(m.group(2))
    if not caps:
        raise BlockError(f"no *D_NET in {path}")
    return caps


# ------------------------------------------------------------------------------------ GDS, LVS

def _layer_name(key: tuple[int, int]) -> str:
    """'Metal1.drawing (8/0)': the kit's layer map's name for a GDS layer/datatype, and the numbers."""
    names = [n for n, k in pdk.layers().items() if k == key]
    return f"{names[0] if names else 'not in the kit layer map'} ({key[0]}/{key[1]})"


def gds_checks(merged: Path, cell_gds: Path) -> dict:
    """The merged GDS's top cell, its ls_inv cell XORed with the given ls_inv GDS on every layer, no shape
    on datatype 16, and the ls_inv instances placed."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(merged))
    tops = [c.name for c in ly.top_cells()]
    if tops != [DESIGN]:
        raise BlockError(f"merged GDS top cells {tops}, not [{DESIGN}]")
    cell = ly.cell(CELL)
    if cell is None:
        raise BlockError(f"merged GDS holds no {CELL} cell")
    ref = kdb.Layout()
    ref.read(str(cell_gds))
    rtop = ref.cell(CELL)
    if rtop is None:
        raise BlockError(f"{cell_gds} holds no {CELL} cell")
    if abs(ly.dbu - ref.dbu) > 1e-12:
        raise BlockError(f"database units differ: {ly.dbu} vs {ref.dbu}")
    layers = {(ly.get_info(i).layer, ly.get_info(i).datatype): i for i in ly.layer_indexes()}
    rlayers = {(ref.get_info(i).layer, ref.get_info(i).datatype): i for i in ref.layer_indexes()}
    diffs = {}
    n_shapes = 0
    for key in sorted(set(layers) | set(rlayers)):
        a = kdb.Region(cell.begin_shapes_rec(layers[key])) if key in layers else kdb.Region()
        b = kdb.Region(rtop.begin_shapes_rec(rlayers[key])) if key in rlayers else kdb.Region()
        n_shapes += b.count()
        x = a ^ b
        if not x.is_empty():
            diffs[_layer_name(key)] = x.count()
    if n_shapes == 0:
        raise BlockError(f"{cell_gds}: {CELL} has no shapes")
    if diffs:
        raise BlockError(f"cell {CELL} in the merged GDS differs from {cell_gds} (XOR, polygons per layer): "
                         + ", ".join(f"{k}: {n}" for k, n in diffs.items()))
    top = ly.cell(DESIGN)
    dt16 = {f"{k[0]}/{k[1]}": sum(1 for _ in top.begin_shapes_rec(i)) for k, i in layers.items() if k[1] == 16}
    dt16 = {k: n for k, n in dt16.items() if n}
    if dt16:
        raise BlockError(f"shapes on datatype 16 in the merged GDS: {dt16}")
    n_inst = sum(1 for it in top.begin_instances_rec() if it.inst_cell().name == CELL)
    return {"ls_inv_equal_to_view": True, "ls_inv_layers": len(rlayers), "ls_inv_placed_in_gds": n_inst}


def lvs_netlist(flow: Flow, views: Views, folder: Path) -> tuple[Path, dict[str, int], int]:
    """The block's CDL with fillers, the kit's CDL and Shwing's schematic in one file; per-master counts
    from the database; filler instances in the CDL."""
    from shwing.views.cdl import convert
    folder.mkdir(parents=True, exist_ok=True)
    sch = folder / f"{CELL}.cdl"
    sch.write_text(convert(Path(views.schematic).read_text()))
    top = folder / f"{DESIGN}_top.cdl"
    cp = _tool(["openroad", "-no_init", "-exit", str(FLOW_DIR / "write_cdl.tcl")], folder, "write_cdl.log",
               {"SHWING_ODB": str(flow.results / "6_final.odb"),
                "SHWING_CDL_MASTERS": f"{kit_cdl()} {sch}", "SHWING_CDL_OUT": str(top)})
    _no_errors(cp.stdout, "OpenROAD write_cdl")
    if not re.search(r"^SHWING end$", cp.stdout, flags=re.M) or not top.is_file():
        raise BlockError("write_cdl did not finish")
    counts = {m.group(1): int(m.group(2)) for m in
              re.finditer(r"^SHWING master (\S+) (\d+)$", cp.stdout, flags=re.M)}
    top_text = top.read_text()
    cards = re.sub(r"\n\+", " ", top_text).splitlines()
    inst_masters = [c.split()[-1] for c in cards if c.startswith("X")]
    fill_in_cdl = sum(1 for m in inst_masters if m in FILL_CELLS)
    fill_in_db = sum(counts.get(m, 0) for m in FILL_CELLS)
    if fill_in_db == 0:
        raise BlockError("the final database holds no filler cell")
    if fill_in_cdl != fill_in_db:
        raise BlockError(f"the CDL holds {fill_in_cdl} filler instances, the database {fill_in_db}")
    if len(inst_masters) != sum(counts.values()):
        raise BlockError(f"the CDL holds {len(inst_masters)} instances, the database {sum(counts.values())}")
    netlist = folder / f"{DESIGN}.cdl"
    netlist.write_text(top_text + "\n" + kit_cdl().read_text() + "\n" + sch.read_text())
    return netlist, counts, fill_in_cdl


def run_lvs(gds: Path, netlist: Path, folder: Path, ports: list[str]) -> dict:
    """The kit's run_lvs.py in deep mode (shwing.gates.lvs.run_kit_lvs reads its reports), then the
    block's ports and the ls_inv instances in the extracted netlist."""
    from shwing.gates.lvs import run_kit_lvs
    from shwing.spice import subckt_ports
    run = run_kit_lvs(gds, netlist, DESIGN, folder / "run", "deep", LVS_TIMEOUT)
    problems = run.problems
    ext_text = run.extracted.read_text() if run.extracted.is_file() else ""
    ext_ports = subckt_ports(ext_text, DESIGN) if ext_text else None
    if ext_ports is None:
        problems.append(f"no .SUBCKT {DESIGN} in the extracted netlist")
    elif sorted(ext_ports) != sorted(ports):
        problems.append(f"extracted ports {sorted(ext_ports)} are not the block's {sorted(ports)}")
    n_ls = len(re.findall(r"^X\S*\s.*\s" + CELL + r"\s*$", ext_text, flags=re.M))
    return {"problems": problems, "match": not problems, "extracted_ls_inv": n_ls,
            "log": str(run.log), "extracted_ports": ext_ports}


# ------------------------------------------------------------------------------------ the stamp

STAMP_FILE = "stamp.json"
VERDICT_FILE = "verdict.json"
FLOW_RUN_HERE = "the flow run in this folder"


def _files(folder: Path) -> list[Path]:
    return sorted(p for p in Path(folder).rglob("*")
                  if p.is_file() and "__pycache__" not in p.parts and p.suffix != ".pyc")


def _version(cmd: list[str]) -> str:
    """'exit N: <first line the tool printed>', 'missing', or 'not run: <why>'."""
    import subprocess
    if shutil.which(cmd[0]) is None and not Path(cmd[0]).is_file():
        return "missing"
    try:
        cp = subprocess.run(cmd, capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL,
                            env=pdk.env())
    except (OSError, subprocess.TimeoutExpired) as exc:
        return f"not run: {type(exc).__name__}"
    text = (cp.stdout or "") + (cp.stderr or "")
    return f"exit {cp.returncode}: {text.strip().splitlines()[0] if text.strip() else ''}"


def input_stamp(views: Views, flow_dir: Path | None = None) -> dict:
    """{"inputs": {name: sha256 or version}, "digest": sha256 of them} of every input the gate uses:
    ls_inv's views (LEF, both Liberty files and the schematic by file; the GDS by gds_digest, without
    its dates), every file of flow/block/ and of shwing/ (the code; __pycache__ left out), ORFS's
    flow Makefile, scripts/ and the whole ihp-sg13g2 platform folder, the kit's files the flow and the
    checks read (both corners' stdcell Liberty, the stdcell GDS and CDL, the KLayout DRC and LVS decks,
    the Magic technology folder), the versions the tools print (openroad, yosys, sta, klayout, magic,
    the kit's Python and its klayout module), the paths PDK_ROOT, FLOW_HOME and PYTHON_EXE, and where
    the flow results came from (FLOW_RUN_HERE, or the flow_dir checked again)."""
    inp: dict[str, str] = {}
    for k, v in dataclasses.asdict(views).items():
        inp[f"view {k}"] = gds_digest(v) if k == "gds" else spice.sha256(v)
    for p in _files(FLOW_DIR):
        inp[f"flow/block/{p.relative_to(FLOW_DIR)}"] = spice.sha256(p)
    code = ROOT / "shwing"
    for p in _files(code):
        inp[f"shwing/{p.relative_to(code)}"] = spice.sha256(p)
    home = flow_home()
    orfs = [home / "Makefile"] + _files(home / "scripts") + _files(home / "platforms" / PLATFORM)
    for p in orfs:
        inp[f"orfs {p.relative_to(home)}"] = spice.sha256(p)
    kit = [kit_lib(c) for c in CORNERS] + [pdk.stdcell() / "gds" / "sg13g2_stdcell.gds", kit_cdl(),
                                            tracks.tech_lef()]
    kit += _files(pdk.drc_dir()) + _files(pdk.lvs_dir()) + _files(pdk.magic_dir())
    for p in kit:
        inp[f"kit {p.relative_to(pdk.kit())}"] = spice.sha256(p)
    py = pdk.kit_python()
    for name, cmd in {"openroad": ["openroad", "-version"], "yosys": ["yosys", "-V"],
                      "sta": ["sta", "-version"], "klayout": ["klayout", "-v"],
                      "magic": ["magic", "--version"],
                      "kit python": [py, "-c", "import sys, klayout.db as k; print(sys.version.split()[0], "
                                               "k.__version__)"]}.items():
        inp[f"tool {name}"] = _version(cmd)
    import klayout.db as kdb
    inp["tool klayout.db (this Python)"] = kdb.__version__
    inp["env PDK_ROOT"] = str(pdk.pdk_root())
    inp["env FLOW_HOME"] = str(home)
    inp["env PYTHON_EXE"] = py
    if flow_dir is None:
        inp["flow results"] = FLOW_RUN_HERE
    else:
        st = Path(flow_dir).parent / STAMP_FILE
        inp["flow results"] = f"{flow_dir} (its run's stamp: " + \
            (json.loads(st.read_text()).get("digest", "none") if st.is_file() else "none") + ")"
    return {"inputs": inp, "digest": _digest(inp)}


def _digest(inputs: dict) -> str:
    """A stamp's digest: sha256 of its inputs as JSON, keys sorted."""
    return hashlib.sha256(json.dumps(inputs, sort_keys=True).encode()).hexdigest()


def _differing(a: dict, b: dict) -> list[str]:
    """The keys, sorted, whose values differ between two stamps' inputs (a key one lacks included)."""
    return sorted(k for k in set(a) | set(b) if a.get(k) != b.get(k))


class _Unusable(Exception):
    """Why a run folder's stored stamp and verdict cannot be used. kind: "unread" (a file missing or not
    a JSON object; error: the exception's name), "digest" (the stamp does not hold its own digest) or
    "verdict" (the verdict was not written for that stamp)."""

    def __init__(self, kind: str, text: str, error: str = ""):
        super().__init__(text)
        self.kind, self.error = kind, error


def _stored_pair(run_dir: Path) -> tuple[dict, dict]:
    """(stamp, verdict) as _store wrote them into run_dir: both JSON objects, the stamp's inputs giving
    its digest, the verdict written for that digest; else raises _Unusable."""
    try:
        st = json.loads((run_dir / STAMP_FILE).read_text())
        vd = json.loads((run_dir / VERDICT_FILE).read_text())
    except FileNotFoundError as exc:
        raise _Unusable("unread", f"no {Path(exc.filename).name} in {run_dir}", type(exc).__name__)
    except (OSError, ValueError) as exc:
        raise _Unusable("unread", f"stored run unreadable: {type(exc).__name__}: {exc}", type(exc).__name__)
    for name, x in ((STAMP_FILE, st), (VERDICT_FILE, vd)):
        if not isinstance(x, dict):
            raise _Unusable("unread", f"stored run unreadable: {name} is not a JSON object", "ValueError")
    inputs = st.get("inputs")
    if not isinstance(inputs, dict) or _digest(inputs) != st.get("digest"):
        raise _Unusable("digest", f"{STAMP_FILE} does not hold its own digest")
    if vd.get("stamp") != st["digest"]:
        raise _Unusable("verdict", f"{VERDICT_FILE} was not written for this stamp")
    return st, vd


def stored_run(run_dir: Path | str, stamp: dict) -> tuple[Verdict | None, str]:
    """The verdict an earlier run stored in run_dir, when, and only when, it was made by a flow run in
    that folder from exactly the inputs of `stamp` (input_stamp) and is complete (every step has a
    status, its flow results are there); else (None, why not)."""
    run_dir = Path(run_dir)
    try:
        st, vd = _stored_pair(run_dir)
    except _Unusable as exc:
        return None, str(exc)
    if st["digest"] != stamp["digest"]:
        keys = _differing(st["inputs"], stamp["inputs"])
        return None, f"inputs differ ({len(keys)}): {', '.join(keys[:6])}{' ...' if len(keys) > 6 else ''}"
    need = {"gate": str, "subject": str, "passed": bool, "ran": bool, "lines": list, "seconds": float,
            "data": dict}
    bad = [k for k, t in need.items() if not isinstance(vd.get(k), t)]
    if bad:
        return None, f"{VERDICT_FILE} lacks {bad}"
    status = vd["data"].get("status", {})
    if sorted(status) != sorted(ORDER) or not set(status.values()) <= set(STATUS):
        return None, f"{VERDICT_FILE} is incomplete: step status {status}"
    flow = Flow(run_dir / "flow")
    gone = [n for n in ("1_2_yosys.v", "6_final.v", "6_final.odb", "6_final.gds") if not (flow.results / n).is_file()]
    if gone:
        return None, f"flow results gone: {gone}"
    return Verdict(**{k: vd[k] for k in need}), f"stamp {st['digest'][:16]} matches; verdict complete"


# The inputs of the DRC step besides the merged GDS itself: the code, the kit's files, the tools' versions
# and the environment's paths (input_stamp's keys with these prefixes).
DRC_INPUT_KEYS = ("shwing/", "kit ", "tool ", "env ")


def prior_drc(flow_dir: Path | None, merged_sha256: str, stamp: dict | None) -> tuple[dict | None, str]:
    """The DRC verdict that the run which made flow_dir's results stored, when the merged GDS checked now
    is byte for byte the one it checked (sha256) and the DRC step's other inputs (DRC_INPUT_KEYS of the
    two stamps: code, kit decks, tools, paths) are equal: the same check on the same input, whose answer is
    taken instead of running the kit's deck, Magic and the cut-size script again. Else (None, why not)."""
    if flow_dir is None or stamp is None:
        return None, "the flow ran here" if flow_dir is None else "no input stamp"
    run_dir = Path(flow_dir).parent
    try:
        st, vd = _stored_pair(run_dir)
    except _Unusable as exc:
        if exc.kind == "unread":
            return None, f"no stored run beside {flow_dir}: {exc.error}"
        return None, "the stored run's stamp or verdict does not hold together"
    inputs = st["inputs"]
    if inputs.get("flow results") != FLOW_RUN_HERE:
        return None, "the stored run did not make its own flow results"
    d = vd.get("data", {})
    prior = d.get("drc")
    if d.get("merged_gds_sha256") != merged_sha256 or not isinstance(prior, dict):
        return None, "the stored run checked another merged GDS"
    if not all(isinstance(prior.get(k), t) for k, t in (("passed", bool), ("ran", bool), ("lines", list))) \
            or not prior["lines"] or not prior["ran"]:
        return None, "the stored run's DRC verdict is incomplete"
    differ = [k for k in _differing(inputs, stamp["inputs"]) if k.startswith(DRC_INPUT_KEYS)]
    if differ:
        return None, f"DRC inputs differ: {', '.join(differ[:4])}"
    return prior, (f"verdict of the identical merged GDS (sha256 {merged_sha256[:16]}) taken from the run "
                   f"in {run_dir}, made with the same code, kit files and tools")


def _store(out: Path, v: Verdict, stamp: dict) -> None:
    (out / STAMP_FILE).write_text(json.dumps({"digest": stamp["digest"], "inputs": stamp["inputs"]},
                                             indent=1, sort_keys=True))
    (out / VERDICT_FILE).write_text(json.dumps(
        {"stamp": stamp["digest"], "gate": v.gate, "subject": v.subject, "passed": v.passed, "ran": v.ran,
         "seconds": float(v.seconds), "lines": v.lines, "data": v.data}, indent=1, default=str))


# ------------------------------------------------------------------------------------ the gate

ORDER = ("settings", "flow", "tracks", "counts", "parasitics", "sta", "gds", "lvs", "drc")
STATUS = ("pass", "miss", "not run")


class NotRun(Exception):
    """A step whose inputs do not exist (an earlier step missed); it is reported, never passed."""


def _need(*paths: Path) -> None:
    gone = [str(p) for p in paths if not Path(p).is_file()]
    if gone:
        raise NotRun(f"its inputs do not exist: {', '.join(gone)}")


# Written into each run folder as the run starts: a folder holding it may be emptied by the next run.
RUN_MARKER = ".shwing_block_run"


def _fresh(out: Path) -> Path:
    out = Path(out)
    marker = out / RUN_MARKER
    if out.exists() and any(out.iterdir()):
        if not marker.is_file() and not out.resolve().is_relative_to(BUILD_DIR.resolve()):
            raise BlockError(f"output folder {out} is not empty and not an earlier block run")
        shutil.rmtree(out)
    out.mkdir(parents=True, exist_ok=True)
    marker.write_text("a run folder of shwing.gates.block; emptied at the start of each run\n")
    return out


def check(out: Path | str | None = None, views: Views | None = None,
          flow_dir: Path | str | None = None) -> Verdict:
    """Run the gate into out (default build/block; emptied first). flow_dir: the WORK_HOME of an
    earlier run whose flow results are checked again instead of running the flow; every check runs
    all the same (the DRC of an unchanged merged GDS is taken from the run that made it: prior_drc).
    A run that ran the flow (flow_dir None) writes out/stamp.json (input_stamp) and out/verdict.json
    (stored_run reads them) when its inputs did not change while it ran; a --flow-dir run stores neither,
    as nothing reads them (stored_run and prior_drc take only a run that made its own flow)."""
    views = views or Views.default()
    out = (Path(out) if out else BUILD_DIR / "block").resolve()
    flow_dir = Path(flow_dir).resolve() if flow_dir else None
    box_stamp: dict = {}
    with timed(NAME, DESIGN) as box:
        box.verdict = _check(out, views, flow_dir, box_stamp)
    v = box.verdict
    stamp = box_stamp.get("stamp")
    if flow_dir is None and stamp and (out / RUN_MARKER).is_file():
        try:
            after = input_stamp(views)
        except Exception as exc:             # an input gone during the run
            after = {"digest": None, "inputs": {}, "error": f"{type(exc).__name__}: {exc}"}
        if after["digest"] != stamp["digest"]:
            keys = _differing(stamp["inputs"], after["inputs"])
            v.lines.append("not stored for reuse: the inputs changed during the run "
                           f"({after.get('error') or ', '.join(keys[:6])})")
        else:
            _store(out, v, stamp)
    return v


def _check(out: Path, views: Views, flow_dir: Path | None, box_stamp: dict) -> Verdict:
    steps: dict[str, float] = {}
    status: dict[str, str] = {}
    why: dict[str, str] = {}
    data: dict = {"steps": steps, "status": status, "why": why, "out": str(out),
                  "flow_results": FLOW_RUN_HERE if flow_dir is None else str(flow_dir)}
    info: list[str] = []
    could_not_run: list[str] = []

    def finish() -> Verdict:
        for s in ORDER:
            if s not in status:
                status[s], why[s] = "not run", why.get(s, "the gate stopped before it")
        lines = [f"{s}: {status[s]}: {why[s]}" for s in ORDER if status[s] != "pass"]
        lines += info
        lines.append("steps: " + ", ".join(f"{s} {status[s]}" for s in ORDER))
        lines.append("step seconds: " + ", ".join(f"{k} {v:.1f}" for k, v in steps.items()))
        data["not_run"] = [s for s in ORDER if status[s] == "not run"]
        passed = all(status[s] == "pass" for s in ORDER)
        return Verdict(NAME, DESIGN, passed, lines, data=data, ran=not could_not_run)

    if flow_dir and flow_dir.is_relative_to(out):
        why["settings"] = f"--flow-dir {flow_dir} lies inside the run folder {out}, which is emptied"
        could_not_run.append("flow_dir")
        return finish()
    out = _fresh(out)
    missing = views.missing()
    if missing:
        why["settings"] = "input views missing: " + "; ".join(missing)
        could_not_run.append("views")
        return finish()
    try:
        box_stamp["stamp"] = input_stamp(views, flow_dir)
        data["stamp"] = box_stamp["stamp"]["digest"]
    except Exception as exc:
        data["stamp"] = f"not computed: {type(exc).__name__}: {exc}"
        info.append(f"input stamp not computed ({type(exc).__name__}: {exc}); the run is not stored for reuse")
    flow = Flow(flow_dir if flow_dir else out / "flow")
    rc_tcl = out / "rc_corners.tcl"
    tracks_tcl = tracks_tcl_path(rc_tcl)
    final_def = flow.results / "6_final.def"
    merged = flow.results / "6_final.gds"
    odb = flow.results / "6_final.odb"
    final_v = flow.results / "6_final.v"
    sdc_file = FLOW_DIR / "constraint.sdc"
    sta_dir = out / "sta"
    sta_dir.mkdir(parents=True, exist_ok=True)
    rtl = count_instances((FLOW_DIR / f"{DESIGN}.v").read_text(), CELL)
    data["ls_inv"] = {"rtl": rtl}

    def step(name: str, fn) -> None:
        t0 = time.monotonic()
        try:
            fn()
            status[name] = "pass"
        except NotRun as exc:
            status[name], why[name] = "not run", str(exc)
        except BlockError as exc:
            status[name], why[name] = "miss", str(exc)
        except tools.ToolError as exc:
            status[name], why[name] = "miss", f"could not run: {exc}"
            could_not_run.append(name)
        except Exception as exc:             # a crash: the check could not run, never a pass
            status[name], why[name] = "miss", f"could not run: {type(exc).__name__}: {exc}"
            could_not_run.append(name)
        finally:
            steps[name] = round(time.monotonic() - t0, 2)

    # ---- settings: the RC file first (the flow and the parasitics need it), then the SDC and make's view
    def settings():
        table = load_rc_table()
        data["rc_slow_scale"] = table["slow_scale"]
        setrc = flow_home() / "platforms" / PLATFORM / "setRC.tcl"
        tcl, values = rc_corners_tcl(setrc.read_text(), table)
        rc_tcl.write_text(tcl)
        tracks_tcl.write_text(tracks.make_tracks_tcl(tracks.lef_layers(), tracks.tech_lef()))
        data["rc"] = {c: {k: list(v) for k, v in vals.items()} for c, vals in values.items()}
        sdc = parse_sta_sdc(read_sdc_as_sta(sdc_file, views, out / "sdc"))
        data["sdc"] = sdc
        ins, outs = verilog_ports(FLOW_DIR / f"{DESIGN}.v")
        diff = sdc_differences(sdc, ins, outs)
        s = flow_settings(out / "settings", views, rc_tcl)
        data["flow_settings"] = s
        diff += settings_differences(s, views, rc_tcl)
        if diff:
            raise BlockError("settings differ from SPEC 2 / 2.7: " + "; ".join(diff))
        info.append(f"SDC as OpenSTA reads it: period {CLOCK_PERIOD} ns, I/O delay "
                    f"{CLOCK_PERIOD * IO_DELAY_FRACTION} ns, derate {DERATE_EARLY}/{DERATE_LATE}, "
                    f"max transition {MAX_TRANSITION} ns")
    step("settings", settings)

    # ---- flow: run it (or take flow_dir's results), then what its logs show it read
    def run():
        if flow_dir:
            info.append(f"flow not run here: the results of {flow_dir} checked again")
            if not flow.results.is_dir():
                raise tools.ToolError(f"no flow results in {flow_dir}")
        else:
            _need(rc_tcl, tracks_tcl)
            flow.work.mkdir(parents=True, exist_ok=True)
            try:
                run_flow(flow, views, rc_tcl, steps)
            finally:
                total = sum(v for k, v in steps.items() if k.startswith("flow."))
                info.append(f"flow (make {' '.join(MAKE_STEPS)}) {total:.1f} s: " +
                            ", ".join(f"{k[5:]} {v:.1f}" for k, v in steps.items() if k.startswith("flow.")))
        data["flow_logs"] = log_seconds(flow.logs)
        probs, facts = flow_input_differences(flow, views, rc_tcl, same_paths=flow_dir is None)
        data.update(facts)
        if probs:
            raise BlockError("the flow's inputs are not this run's: " + "; ".join(probs))
        info.append("the flow's logs show each corner's Liberty pair, the corner RC file, ls_inv's LEF and "
                    "GDS equal in content to this run's")
    step("flow", run)

    # ---- tracks: the flow made the technology LEF's tracks; Via1 cuts on cell pins off them
    def tracks_step():
        if "flow_settings" not in data:
            raise NotRun("the settings step did not read the flow's LEF files")
        _need(final_def, tracks_tcl)
        lef = tracks.lef_layers()
        s = data["flow_settings"]
        probs = [f"{tracks_tcl.name}: {d}" for d in
                 tracks.make_tracks_differences(tracks.parse_make_tracks(tracks_tcl.read_text()), lef)]
        probs += tracks_source_differences(flow, tracks_tcl, same_paths=flow_dir is None)
        lefs = [Path(s["TECH_LEF"][0]), Path(s["SC_LEF"][0]), Path(views.lef).resolve()]
        routed = pin_vias(final_def, lefs, out / "tracks")
        probs += [f"the final design's tracks differ from the technology LEF's: {d}"
                  for d in tracks.track_differences(routed, lef)]
        try:
            counts = tracks.via_counts(routed, lef["Metal2"], tracks.lef_macros(lefs[1]),
                                       tracks.lef_macros(lefs[2]))
        except ValueError as exc:
            raise BlockError(str(exc)) from None
        data["pin_vias"] = {**counts, "via1_signal": routed.via1_signal,
                            "flow_metal2_tracks": routed.tracks.get(("Metal2", "X"), [])}
        on_pins = sum(c["via1_on_pins"] for c in counts.values())
        data["pin_vias"]["via1_on_no_pin"] = routed.via1_signal - on_pins
        info.append(via_count_line(counts) + f" ({routed.via1_signal} Via1 in the signal nets, "
                    f"{routed.via1_signal - on_pins} on no cell pin)")
        probs += judge_pin_vias(counts)
        if probs:
            raise BlockError("; ".join(probs))
        info.append("the floorplan sourced the MAKE_TRACKS script written from the kit's technology LEF, and "
                    "the final design's tracks are the LEF's (every routing layer, both directions)")
    step("tracks", tracks_step)

    # ---- counts
    def counts():
        _need(flow.results / "1_2_yosys.v", final_v)
        synth = count_instances((flow.results / "1_2_yosys.v").read_text(), CELL)
        final = count_instances(final_v.read_text(), CELL)
        data["ls_inv"].update(synth=synth, final_v=final)
        if rtl == 0:
            raise BlockError(f"the block's Verilog instantiates no {CELL}")
        if synth != rtl or final != rtl:
            raise BlockError(f"{CELL} instances: Verilog {rtl}, synthesized netlist {synth}, final netlist "
                             f"{final} (each must equal the {rtl} instantiated)")
    step("counts", counts)

    # ---- parasitics
    spefs = {c: sta_dir / f"{DESIGN}_{c}.spef" for c in CORNERS}

    def parasitics():
        _need(odb, rc_tcl)
        cp = _tool(["openroad", "-no_init", "-exit", str(FLOW_DIR / "parasitics.tcl")], sta_dir,
                   "parasitics.log",
                   {"SHWING_ODB": str(odb), "SHWING_SDC": str(sdc_file), "SHWING_RC_TCL": str(rc_tcl),
                    "SHWING_TYP_LIBS": " ".join(str(p) for p in corner_libs(views, "typ")),
                    "SHWING_SLOW_LIBS": " ".join(str(p) for p in corner_libs(views, "slow")),
                    "SHWING_SPEF_BASE": str(sta_dir / DESIGN)})
        _no_errors(cp.stdout, "OpenROAD (parasitics)")
        if "SHWING parasitics done" not in cp.stdout:
            raise BlockError("the parasitics script did not finish")
        for c, p in spefs.items():
            if not p.is_file():
                raise BlockError(f"no SPEF written for corner {c}: {p.name}")
        data["spef"] = {c: str(p) for c, p in spefs.items()}
        typ, slow = spef_caps(spefs["typ"]), spef_caps(spefs["slow"])
        data["nets"] = len(typ)
        probs, span = judge_cap_ratios(typ, slow, data["rc_slow_scale"])
        data["spef_cap_ratio"] = [round(x, 5) for x in span]
        if probs:
            raise BlockError("; ".join(probs))
    step("parasitics", parasitics)

    # ---- sta: both corners run and are judged, whatever the other gives
    def sta():
        if "spef" not in data:
            raise NotRun("the parasitics step wrote no SPEF pair")
        _need(final_v, *spefs.values())
        timing, probs = {}, []
        for c in CORNERS:
            libs = corner_libs(views, c)
            try:
                cp = _tool(["sta", "-no_init", "-exit", str(FLOW_DIR / "sta_corner.tcl")], sta_dir,
                           f"sta_{c}.log",
                           {"SHWING_CORNER": c, "SHWING_LIBS": " ".join(str(p) for p in libs),
                            "SHWING_NETLIST": str(final_v), "SHWING_TOP": DESIGN,
                            "SHWING_SDC": str(sdc_file), "SHWING_SPEF": str(spefs[c])})
                t = parse_sta(cp.stdout, c)
            except BlockError as exc:
                probs.append(f"{c}: {exc}")
                continue
            timing[c] = dataclasses.asdict(t)
            p = judge_timing(t, [str(x) for x in libs], str(spefs[c]), rtl)
            timing[c]["problems"] = p
            info.append(f"{c}: worst slack setup {t.setup_worst:.4f} hold {t.hold_worst:.4f} ns; through {CELL}: "
                        f"setup {_ns(t.setup_ls_inv)} on {' > '.join(x.split()[0] for x in t.setup_path) or '-'}; "
                        f"hold {_ns(t.hold_ls_inv)} on {' > '.join(x.split()[0] for x in t.hold_path) or '-'}")
            if p:
                probs.append(f"STA {c}: " + "; ".join(p))
        data["timing"] = timing
        data["slack"] = {c: {"setup": t["setup_worst"], "hold": t["hold_worst"],
                             "setup_through_ls_inv": t["setup_ls_inv"],
                             "hold_through_ls_inv": t["hold_ls_inv"]} for c, t in timing.items()}
        if probs:
            raise BlockError(" | ".join(probs))
    step("sta", sta)

    # ---- gds
    def gds():
        _need(merged)
        info_ = gds_checks(merged, Path(views.gds))
        data["gds"] = info_
        if info_["ls_inv_placed_in_gds"] != rtl:
            raise BlockError(f"{info_['ls_inv_placed_in_gds']} {CELL} instances in the merged GDS, not {rtl}")
    step("gds", gds)

    # ---- lvs
    def lvs():
        _need(odb, merged)
        folder = out / "lvs"
        netlist, cells, fills = lvs_netlist(flow, views, folder)
        data["cells"] = cells
        data["fillers_in_lvs_netlist"] = fills
        data["ls_inv"]["odb"] = cells.get(CELL, 0)
        ins, outs = verilog_ports(FLOW_DIR / f"{DESIGN}.v")
        res = run_lvs(merged, netlist, folder, [CLOCK_PORT] + ins + outs + ["VDD", "VSS"])
        data["lvs"] = res
        data["ls_inv"]["lvs_extracted"] = res["extracted_ls_inv"]
        probs = []
        if cells.get(CELL, 0) != rtl:
            probs.append(f"{cells.get(CELL, 0)} {CELL} instances in the final database, not {rtl}")
        if not res["match"]:
            probs.append("LVS (deep): " + "; ".join(res["problems"][:6]))
        if res["extracted_ls_inv"] != rtl:
            probs.append(f"LVS extracted {res['extracted_ls_inv']} {CELL} instances, not {rtl}")
        if probs:
            raise BlockError("; ".join(probs))
        info.append(f"LVS (kit run_lvs.py, deep) on the merged GDS against the netlist with {fills} "
                    "fillers: Netlists match")
    step("lvs", lvs)

    # ---- drc
    def drc():
        from shwing.gates import drc as drc_gate
        _need(merged)
        digest = spice.sha256(merged)
        data["merged_gds_sha256"] = digest
        prior, whence = prior_drc(flow_dir, digest, box_stamp.get("stamp"))
        if prior is not None:
            data["drc"] = dict(prior, reused=whence)
            if not prior["passed"]:
                raise BlockError("DRC (" + whence + "): " + "; ".join(prior["lines"]))
            info.append(f"DRC (shwing.gates.drc) on the merged GDS, {whence}: " + prior["lines"][-1])
            return
        v = drc_gate.check(merged, top=DESIGN, run_dir=out / "drc")
        data["drc"] = {"passed": v.passed, "ran": v.ran, "lines": v.lines, "data": v.data}
        if not v.ran:
            raise tools.ToolError("DRC: " + "; ".join(v.lines))
        if not v.passed:
            raise BlockError("DRC: " + "; ".join(v.lines))
        info.append("DRC (shwing.gates.drc) on the merged GDS: " + v.lines[-1])
    step("drc", drc)

    cells = data.get("cells", {})
    if all(status.get(s) == "pass" for s in ORDER):
        info.insert(0, f"{rtl} {CELL} instances kept through synthesis, placement and routing "
                       f"({data['ls_inv']}); {sum(cells.values())} instances in all")
    return finish()


def _ns(x: float | None) -> str:
    return "no path" if x is None else f"{x:.4f} ns"


# ------------------------------------------------------------------------------------ CLI

def add_arguments(p: argparse.ArgumentParser) -> None:
    d = Views.default()
    p.add_argument("--out", help="run folder (default build/block; emptied first)")
    p.add_argument("--lef", default=str(d.lef), help=f"ls_inv LEF (default {d.lef})")
    p.add_argument("--gds", default=str(d.gds), help=f"ls_inv GDS (default {d.gds})")
    p.add_argument("--typ-lib", default=str(d.typ_lib), help="Shwing typ Liberty")
    p.add_argument("--slow-lib", default=str(d.slow_lib), help="Shwing slow Liberty")
    p.add_argument("--schematic", default=str(d.schematic), help="ls_inv schematic for LVS")
    p.add_argument("--flow-dir", help="check the flow results of an earlier run (its WORK_HOME, e.g. "
                   "build/block/flow) again instead of running the flow")


def run(args) -> Verdict:
    views = Views(Path(args.lef), Path(args.gds), Path(args.typ_lib), Path(args.slow_lib), Path(args.schematic))
    return check(args.out, views, args.flow_dir)
