"""The routed test block gate (SPEC 2.7, 8.5): OpenROAD-flow-scripts places and routes flow/block/ on
ihp-sg13g2, then the routed block is timed, its ls_inv instances counted, and its merged GDS checked with
the kit's DRC and LVS.

`shwing block [--out DIR] [--lef F] [--gds F] [--typ-lib F] [--slow-lib F] [--schematic F] [--flow-dir D]`

Steps, in order; the first step that fails ends the run (the rest are reported as not run):
  settings    the SDC as OpenSTA reads it (write_sdc) against SPEC 2.7, any command SPEC 2.7 does not
              name being a difference; the flow's resolved settings (`make print-...`): two corners,
              each with its own Liberty pair, the corner RC file and the checked SDC; the corner table of
              flow/block/rc_corners.toml (each corner's Liberty pair and RC as SPEC 2's table pairs them)
              and its slow-corner RC factors against the process specification's numbers in that file;
              writes DIR/rc_corners.tcl (the platform's setRC.tcl values per corner).
  flow        make synth, floorplan, place, cts, route, finish (GDS merge) with WORK_HOME=DIR/flow,
              NUM_CORES=2, each timed; the flow's logs must show each corner reading its own Liberty
              files and the corner RC file sourced.
  counts      ls_inv instances in the block's Verilog, the synthesized netlist, the final netlist and the
              final database must all be equal.
  parasitics  OpenROAD, both corners: estimate_parasitics -global_routing on the final database with
              each corner's set_layer_rc, one SPEF per corner; every net's slow/typ capacitance ratio must
              lie within the table's capacitance factors.
  sta         OpenSTA once per corner on the final netlist: that corner's kit and Shwing Liberty files,
              the SDC, that corner's SPEF. Every driver annotated; setup and hold paths through ls_inv
              reported; worst setup and hold slack >= 0; no max-transition or max-capacitance violator.
  gds         the merged GDS holds the top cell and an ls_inv cell equal (XOR of every layer) to the
              ls_inv GDS given; no shape on datatype 16.
  lvs         OpenROAD write_cdl -include_fillers from the final database (fillers included), with the
              kit's CDL and Shwing's schematic (shwing.gates.lvs.to_klayout_cdl); the kit's run_lvs.py in
              deep mode; passes only on the log's "Netlists match" line, the summary's PASS, the block's
              ports in the extracted netlist, and as many ls_inv instances extracted as placed.
  drc         shwing.gates.drc.check on the merged GDS (the kit's run_drc.py --no_density --mp=1, read
              from its report: no item, every rule category present).

The verdict's data holds each step's seconds, the flow's per-log times, the slack per corner (setup and
hold, worst and through ls_inv), the cell counts, and the corner pairing as read from the runs.
"""
from __future__ import annotations

import argparse
import dataclasses
import math
import os
import re
import shutil
import time
import tomllib
from pathlib import Path

from shwing import BUILD_DIR, CELLS_DIR, ROOT, pdk, spice, tools
from shwing.views import liberty as libview
from shwing.verdict import Verdict, timed

NAME = "block"
HELP = "place and route the test block with ls_inv (ORFS), time it at typ and slow, DRC and LVS it"

FLOW_DIR = ROOT / "flow" / "block"
DESIGN = "shwing_block"
PLATFORM = "ihp-sg13g2"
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

# SPEC 2, table: the interconnect RC each corner is paired with (flow/block/rc_corners.toml, rc).
CORNER_RC = {"typ": "typical", "slow": "maximum"}
# Tolerance of the gate on rc_corners.toml's [slow_scale] factors, written there with 6 decimals,
# against max / target recomputed from the process specification's numbers.
RC_FACTOR_TOL = 1e-6
# Tolerance of the gate, each side of the table's capacitance factors, on a net's slow/typ capacitance
# ratio (the SPEF files give 6 significant digits).
CAP_RATIO_TOL = 1e-3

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


def flow_home() -> Path:
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise tools.ToolError(f"OpenROAD-flow-scripts not found (FLOW_HOME={home})")
    return home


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


def load_rc_table(path: Path | None = None) -> dict:
    """flow/block/rc_corners.toml, with its [slow_scale] factors checked against the process
    specification's numbers in the same file (max / target; capacitance: the largest ratio among the area
    capacitances naming the layer; "wire": the largest layer factor over Metal2..Metal5)."""
    path = Path(path) if path else FLOW_DIR / "rc_corners.toml"
    table = tomllib.loads(path.read_text())
    scale = table["slow_scale"]
    derived: dict[str, dict[str, float]] = {}
    for name, row in table["sheet_resistance"].items():
        derived.setdefault(row["layer"], {})["r"] = row["max"] / row["target"]
    for name, row in table["area_capacitance"].items():
        for layer in row["layers"]:
            d = derived.setdefault(layer, {})
            d["c"] = max(d.get("c", 0.0), row["max"] / row["target"])
    routing = ["Metal2", "Metal3", "Metal4", "Metal5"]
    derived["wire"] = {k: max(derived[l][k] for l in routing) for k in ("r", "c")}
    problems = []
    for layer, d in derived.items():
        if layer not in scale:
            problems.append(f"{layer}: no factor in [slow_scale]")
            continue
        for k in ("r", "c"):
            if k not in d:
                problems.append(f"{layer}: no process-specification number for {k}")
            elif not abs(scale[layer][k] - d[k]) <= RC_FACTOR_TOL:
                problems.append(f"{layer}.{k}: table {scale[layer][k]} vs max/target {d[k]:.7f}")
    extra = set(scale) - set(derived)
    if extra:
        problems.append(f"factors without a process-specification row: {sorted(extra)}")
    problems += corner_table_differences(table.get("corner", {}))
    if problems:
        raise BlockError("rc_corners.toml: " + "; ".join(problems))
    return table


def corner_table_differences(corners: dict) -> list[str]:
    """Differences of rc_corners.toml's [corner.*] tables from SPEC 2's table: each corner's kit and
    Shwing Liberty files of its own PVT point, and its own interconnect RC."""
    diff = []
    if sorted(corners) != sorted(CORNERS):
        diff.append(f"corners {sorted(corners)}, not {sorted(CORNERS)}")
    for c in CORNERS:
        row = corners.get(c)
        if row is None:
            continue
        want = {"liberty_kit": spice.CORNERS[c].kit_liberty, "liberty_ours": libview.path_for(c).name,
                "rc": CORNER_RC[c]}
        for key, w in want.items():
            if row.get(key) != w:
                diff.append(f"corner {c}: {key} {row.get(key)!r}, not {w!r}")
        extra = sorted(set(row) - set(want))
        if extra:
            diff.append(f"corner {c}: keys {extra} not understood")
    return diff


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

def _tool(cmd: list[str], cwd: Path, log: str, env: dict, timeout: float = TOOL_TIMEOUT):
    cp = tools.run(cmd, cwd=cwd, timeout=timeout, env_extra=env, log=log)
    if cp.returncode != 0:
        tail = "\n".join((cp.stdout or "").splitlines()[-8:])
        raise BlockError(f"{cmd[0]} exited {cp.returncode} (log {Path(cwd) / log}):\n{tail}")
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
            f"LAYER_PARASITICS_FILE={rc_tcl}"]


def _make_env() -> dict:
    return {"FLOW_HOME": str(flow_home())}


def flow_settings(work: Path, views: Views, rc_tcl: Path, flow_dir: Path = FLOW_DIR) -> dict[str, list[str]]:
    """The flow's resolved settings from `make print-VAR` (flow_dir: the folder of config.mk)."""
    names = ["CORNERS", "TYP_LIB_FILES", "SLOW_LIB_FILES", "LIB_FILES", "LAYER_PARASITICS_FILE",
             "FILL_CELLS", "ADDITIONAL_LEFS", "GDS_FILES", "SDC_FILE", "PLATFORM", "DESIGN_NAME"]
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
        cp = tools.run(args + [target], cwd=flow.work, timeout=MAKE_TIMEOUT, env_extra=_make_env(),
                       log=f"make_{target}.log")
        steps[f"flow.{target}"] = round(time.monotonic() - t0, 2)
        if cp.returncode != 0:
            tail = "\n".join((cp.stdout or "").splitlines()[-10:])
            raise BlockError(f"make {target} exited {cp.returncode} (log {flow.work}/make_{target}.log):\n{tail}")


def flow_corner_reads(flow: Flow) -> dict[str, list[str]]:
    """The Liberty files each corner read in the flow's placement step (read_liberty -corner lines)."""
    log = flow.logs / "3_3_place_gp.log"
    if not log.is_file():
        raise BlockError(f"flow log not found: {log}")
    text = log.read_text(errors="replace")
    reads: dict[str, list[str]] = {}
    for m in re.finditer(r"^read_liberty -corner (\S+) (\S+)$", text, flags=re.M):
        reads.setdefault(m.group(1), []).append(m.group(2))
    return reads


# ------------------------------------------------------------------------------------ STA

@dataclasses.dataclass
class CornerTiming:
    corner: str
    liberty: list[str]
    spef: str
    setup_worst: float
    hold_worst: float
    setup_ls_inv: float
    hold_ls_inv: float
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


def _path(text: str, kind: str, corner: str) -> tuple[float, list[str]]:
    """(slack, cells on the path) of one report_checks path that must run through ls_inv."""
    if "No paths found" in text:
        raise BlockError(f"{corner}: no {kind} path through ls_inv")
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
    the clock period, worst setup and hold slack (>= 0) and the violation counts; empty when it passes."""
    probs = []
    if t.liberty != libs:
        probs.append(f"read {t.liberty}, not {libs}")
    if t.spef != spef:
        probs.append(f"read SPEF {t.spef}, not {spef}")
    if t.unannotated:
        probs.append(f"{t.unannotated} drivers without parasitics")
    if t.ls_inv_cells != cells:
        probs.append(f"{t.ls_inv_cells} {CELL} cells in the netlist")
    if not math.isclose(t.clock_period, CLOCK_PERIOD, abs_tol=1e-6):
        probs.append(f"clock period {t.clock_period}")
    if not t.setup_worst >= 0:
        probs.append(f"worst setup slack {t.setup_worst} ns")
    if not t.hold_worst >= 0:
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

def gds_checks(merged: Path, cell_gds: Path) -> dict:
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
            diffs[f"{key[0]}/{key[1]}"] = x.count()
    if n_shapes == 0:
        raise BlockError(f"{cell_gds}: {CELL} has no shapes")
    if diffs:
        raise BlockError(f"{CELL} in the merged GDS differs from {cell_gds.name} on layers {diffs}")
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
    from shwing.gates.lvs import to_klayout_cdl
    folder.mkdir(parents=True, exist_ok=True)
    sch = folder / f"{CELL}.cdl"
    sch.write_text(to_klayout_cdl(Path(views.schematic).read_text()))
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


# ------------------------------------------------------------------------------------ the gate

def _fresh(out: Path) -> Path:
    out = Path(out)
    marker = out / ".shwing_block_run"
    if out.exists() and any(out.iterdir()):
        if not marker.is_file() and not out.resolve().is_relative_to(BUILD_DIR.resolve()):
            raise BlockError(f"output folder {out} is not empty and not an earlier block run")
        shutil.rmtree(out)
    out.mkdir(parents=True, exist_ok=True)
    marker.write_text("a run folder of shwing.gates.block; emptied at the start of each run\n")
    return out


def check(out: Path | str | None = None, views: Views | None = None,
          flow_dir: Path | str | None = None) -> Verdict:
    """Run the gate. flow_dir: a WORK_HOME of an earlier run whose flow results are checked again
    instead of running the flow (the checks still run in full, into out)."""
    views = views or Views.default()
    out = Path(out) if out else BUILD_DIR / "block"
    subject = DESIGN
    with timed(NAME, subject) as box:
        box.verdict = _check(out.resolve(), views, Path(flow_dir).resolve() if flow_dir else None)
    return box.verdict


def _check(out: Path, views: Views, flow_dir: Path | None) -> Verdict:
    steps: dict[str, float] = {}
    data: dict = {"steps": steps, "out": str(out)}
    lines: list[str] = []
    order = ["settings", "flow", "counts", "parasitics", "sta", "gds", "lvs", "drc"]
    done: list[str] = []

    def finish(passed: bool, why: list[str]) -> Verdict:
        not_run = [s for s in order if s not in done]
        ln = list(why) + lines
        if not_run and not passed:
            ln.append(f"not run after the failure: {', '.join(not_run)}")
        ln.append("step seconds: " + ", ".join(f"{k} {v:.1f}" for k, v in steps.items()))
        data["not_run"] = not_run
        return Verdict(NAME, DESIGN, passed, ln, data=data)

    missing = views.missing()
    if missing:
        return finish(False, ["input views missing: " + "; ".join(missing)])
    if flow_dir and flow_dir.is_relative_to(out):
        return finish(False, [f"--flow-dir {flow_dir} lies inside the run folder {out}, which is emptied"])
    out = _fresh(out)
    flow = Flow(flow_dir if flow_dir else out / "flow")
    rc_tcl = out / "rc_corners.tcl"

    def step(name: str, fn):
        t0 = time.monotonic()
        try:
            return fn()
        finally:
            steps[name] = round(time.monotonic() - t0, 2)
            done.append(name)

    try:
        # ---- settings
        def settings():
            table = load_rc_table()
            setrc = flow_home() / "platforms" / PLATFORM / "setRC.tcl"
            tcl, values = rc_corners_tcl(setrc.read_text(), table)
            rc_tcl.write_text(tcl)
            data["rc"] = {c: {k: list(v) for k, v in vals.items()} for c, vals in values.items()}
            data["rc_slow_scale"] = table["slow_scale"]
            sdc = parse_sta_sdc(read_sdc_as_sta(FLOW_DIR / "constraint.sdc", views, out / "sdc"))
            data["sdc"] = sdc
            ins, outs = verilog_ports(FLOW_DIR / f"{DESIGN}.v")
            diff = sdc_differences(sdc, ins, outs)
            if not flow_dir:
                flow.work.mkdir(parents=True, exist_ok=True)
            s = flow_settings(out / "settings", views, rc_tcl)
            data["flow_settings"] = s
            diff += settings_differences(s, views, rc_tcl)
            if diff:
                raise BlockError("settings differ from SPEC 2 / 2.7: " + "; ".join(diff))
            lines.append(f"SDC as OpenSTA reads it: period {CLOCK_PERIOD} ns, I/O delay "
                         f"{CLOCK_PERIOD * IO_DELAY_FRACTION} ns, derate {DERATE_EARLY}/{DERATE_LATE}, "
                         f"max transition {MAX_TRANSITION} ns")
        step("settings", settings)

        # ---- flow
        def run():
            if flow_dir:
                lines.append(f"flow not run: results of {flow_dir} checked again")
                if not (flow.results / "6_final.gds").is_file():
                    raise BlockError(f"no flow results in {flow_dir}")
            else:
                run_flow(flow, views, rc_tcl, steps)
            data["flow_logs"] = log_seconds(flow.logs)
            reads = flow_corner_reads(flow)
            data["flow_corner_liberty"] = reads
            if not flow_dir:
                want = {c: [str(p) for p in corner_libs(views, c)] for c in CORNERS}
                if reads != want:
                    raise BlockError(f"the flow's corners read {reads}, not {want}")
                gp = (flow.logs / "3_3_place_gp.log").read_text(errors="replace")
                if f"source {rc_tcl}" not in gp:
                    raise BlockError("the flow's placement log does not show the corner RC file sourced")
        step("flow", run)
        total_flow = sum(v for k, v in steps.items() if k.startswith("flow."))
        if not flow_dir:
            lines.append(f"flow (make {' '.join(MAKE_STEPS)}) {total_flow:.1f} s: " +
                         ", ".join(f"{k[5:]} {v:.1f}" for k, v in steps.items() if k.startswith("flow.")))

        # ---- counts
        def counts():
            rtl = count_instances((FLOW_DIR / f"{DESIGN}.v").read_text(), CELL)
            synth = count_instances((flow.results / "1_2_yosys.v").read_text(), CELL)
            final = count_instances((flow.results / "6_final.v").read_text(), CELL)
            c = {"rtl": rtl, "synth": synth, "final_v": final}
            data["ls_inv"] = c
            if rtl == 0:
                raise BlockError(f"the block's Verilog instantiates no {CELL}")
            if synth != rtl or final != rtl:
                raise BlockError(f"{CELL} instances: {c} (must all equal the {rtl} instantiated)")
        step("counts", counts)

        # ---- parasitics
        sta_dir = out / "sta"
        sta_dir.mkdir(parents=True, exist_ok=True)
        sdc_file = FLOW_DIR / "constraint.sdc"

        def parasitics():
            base = sta_dir / DESIGN
            for c in CORNERS:
                p = sta_dir / f"{DESIGN}_{c}.spef"
                if p.exists():
                    p.unlink()
            cp = _tool(["openroad", "-no_init", "-exit", str(FLOW_DIR / "parasitics.tcl")], sta_dir,
                       "parasitics.log",
                       {"SHWING_ODB": str(flow.results / "6_final.odb"), "SHWING_SDC": str(sdc_file),
                        "SHWING_RC_TCL": str(rc_tcl),
                        "SHWING_TYP_LIBS": " ".join(str(p) for p in corner_libs(views, "typ")),
                        "SHWING_SLOW_LIBS": " ".join(str(p) for p in corner_libs(views, "slow")),
                        "SHWING_SPEF_BASE": str(base)})
            _no_errors(cp.stdout, "OpenROAD (parasitics)")
            if "SHWING parasitics done" not in cp.stdout:
                raise BlockError("the parasitics script did not finish")
            spefs = {c: sta_dir / f"{DESIGN}_{c}.spef" for c in CORNERS}
            for c, p in spefs.items():
                if not p.is_file():
                    raise BlockError(f"no SPEF written for corner {c}: {p.name}")
            typ, slow = spef_caps(spefs["typ"]), spef_caps(spefs["slow"])
            probs, span = judge_cap_ratios(typ, slow, data["rc_slow_scale"])
            if probs:
                raise BlockError("; ".join(probs))
            data["spef"] = {c: str(p) for c, p in spefs.items()}
            data["spef_cap_ratio"] = [round(x, 5) for x in span]
            data["nets"] = len(typ)
            return spefs
        spefs = step("parasitics", parasitics)

        # ---- sta
        def sta():
            timing = {}
            for c in CORNERS:
                libs = corner_libs(views, c)
                cp = _tool(["sta", "-no_init", "-exit", str(FLOW_DIR / "sta_corner.tcl")], sta_dir,
                           f"sta_{c}.log",
                           {"SHWING_CORNER": c, "SHWING_LIBS": " ".join(str(p) for p in libs),
                            "SHWING_NETLIST": str(flow.results / "6_final.v"), "SHWING_TOP": DESIGN,
                            "SHWING_SDC": str(sdc_file), "SHWING_SPEF": str(spefs[c])})
                t = parse_sta(cp.stdout, c)
                timing[c] = dataclasses.asdict(t)
                probs = judge_timing(t, [str(p) for p in libs], str(spefs[c]), data["ls_inv"]["rtl"])
                lines.append(f"{c}: worst slack setup {t.setup_worst:.4f} hold {t.hold_worst:.4f} ns; "
                             f"through {CELL}: setup {t.setup_ls_inv:.4f} ns on "
                             f"{' > '.join(x.split()[0] for x in t.setup_path)}; "
                             f"hold {t.hold_ls_inv:.4f} ns on {' > '.join(x.split()[0] for x in t.hold_path)}")
                if probs:
                    raise BlockError(f"STA {c}: " + "; ".join(probs))
            data["timing"] = timing
            data["slack"] = {c: {"setup": timing[c]["setup_worst"], "hold": timing[c]["hold_worst"],
                                 "setup_through_ls_inv": timing[c]["setup_ls_inv"],
                                 "hold_through_ls_inv": timing[c]["hold_ls_inv"]} for c in CORNERS}
        step("sta", sta)

        # ---- gds
        merged = flow.results / "6_final.gds"

        def gds():
            info = gds_checks(merged, Path(views.gds))
            data["gds"] = info
            if info["ls_inv_placed_in_gds"] != data["ls_inv"]["rtl"]:
                raise BlockError(f"{info['ls_inv_placed_in_gds']} {CELL} instances in the merged GDS")
        step("gds", gds)

        # ---- lvs
        def lvs():
            folder = out / "lvs"
            netlist, counts, fills = lvs_netlist(flow, views, folder)
            data["cells"] = counts
            data["fillers_in_lvs_netlist"] = fills
            if counts.get(CELL, 0) != data["ls_inv"]["rtl"]:
                raise BlockError(f"{counts.get(CELL, 0)} {CELL} instances in the final database")
            data["ls_inv"]["odb"] = counts.get(CELL, 0)
            ins, outs = verilog_ports(FLOW_DIR / f"{DESIGN}.v")
            res = run_lvs(merged, netlist, folder, [CLOCK_PORT] + ins + outs + ["VDD", "VSS"])
            data["lvs"] = res
            data["ls_inv"]["lvs_extracted"] = res["extracted_ls_inv"]
            if not res["match"]:
                raise BlockError("LVS (deep): " + "; ".join(res["problems"][:6]))
            if res["extracted_ls_inv"] != data["ls_inv"]["rtl"]:
                raise BlockError(f"LVS extracted {res['extracted_ls_inv']} {CELL} instances")
            lines.append(f"LVS (kit run_lvs.py, deep) on the merged GDS against the netlist with {fills} "
                         "fillers: Netlists match")
        step("lvs", lvs)

        # ---- drc
        def drc():
            from shwing.gates import drc as drc_gate
            v = drc_gate.check(merged, top=DESIGN, run_dir=out / "drc")
            data["drc"] = {"passed": v.passed, "lines": v.lines, "data": v.data}
            if not v.passed:
                raise BlockError("DRC: " + "; ".join(v.lines[:4]))
            lines.append("DRC (kit run_drc.py --no_density) on the merged GDS: " + v.lines[-1])
        step("drc", drc)
    except (BlockError, tools.ToolError, OSError, KeyError, ValueError) as exc:
        return finish(False, [f"{done[-1] if done else 'start'}: {type(exc).__name__}: {exc}"])

    cells = data.get("cells", {})
    lines.insert(0, f"{data['ls_inv']['rtl']} {CELL} instances kept through synthesis, placement and "
                    f"routing ({data['ls_inv']}); {sum(cells.values())} instances in all")
    return finish(True, [])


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
