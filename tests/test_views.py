"""`python -m shwing views` (SPEC 7.6, shwing/viewset.py): every view of every cell without sign-off.

One run of the command a session (conftest.run_once), as a subprocess through the command line, with every
process it starts and every call into a shwing.gates module recorded: the files it writes are read back
(GDS by klayout.db, LEF by shwing.gates.lef.parse_lef, Liberty by shwing.views.libparse, CDL by the kit's
KLayout LVS against the GDS, Verilog by iverilog, orfs.mk by make, the DONT_USE list by yosys's abc), the
CDL's .SUBCKT, *.PININFO and M lines are checked against cell.toml and the schematic by the readers below
(each shown to refuse a damaged copy, tests/cases/views_cdl_*.py), and the command is run again with a
tool off PATH or a cell's source garbled (tests/cases/views_garble_source.py) in a copy of the project.
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import CASES, run_case, run_once, without_tool
from shwing import CELLS_DIR, ROOT, extract, spice, viewset
from shwing.build import cells

# Runs `shwing views` as the command line does, recording each process started and each call of a
# function of a shwing.gates module; writes {"rc", "commands", "gate_calls"} as JSON to argv[1].
HARNESS = r'''
import importlib, inspect, json, subprocess, sys
commands, calls = [], []
_init = subprocess.Popen.__init__
def _record(self, args, *a, **k):
    commands.append([str(x) for x in (args if isinstance(args, (list, tuple)) else [args])])
    return _init(self, args, *a, **k)
subprocess.Popen.__init__ = _record
from shwing import cli
for name in cli.GATES:
    mod = importlib.import_module(f"shwing.gates.{name}")
    for attr, fn in list(vars(mod).items()):
        if inspect.isfunction(fn) and fn.__module__ == mod.__name__:
            def wrapped(*a, _fn=fn, _name=f"{mod.__name__}.{attr}", **k):
                calls.append(_name)
                return _fn(*a, **k)
            setattr(mod, attr, wrapped)
rc = cli.main(sys.argv[2:])
json.dump({"rc": rc, "commands": commands, "gate_calls": calls}, open(sys.argv[1], "w"))
'''


def views_cmd(*args, cwd: Path = ROOT) -> subprocess.CompletedProcess:
    """`python -m shwing views ARGS` in cwd (the project, or a copy of it)."""
    return subprocess.run([sys.executable, "-m", "shwing", "views", *map(str, args)], cwd=cwd, text=True,
                          capture_output=True, timeout=1800)


@pytest.fixture(scope="session")
def views_run(tmp_path_factory) -> dict:
    """The views command on every cell, once a session: {"rc", "stdout", "commands", "gate_calls", "out"}."""
    def make(folder: Path) -> dict:
        folder.mkdir(parents=True, exist_ok=True)
        out, rec = folder / "out", folder / "record.json"
        cp = subprocess.run([sys.executable, "-c", HARNESS, str(rec), "views", "--out", str(out)], cwd=ROOT,
                            text=True, capture_output=True, timeout=1800)
        got = json.loads(rec.read_text()) if rec.is_file() else {"rc": None, "commands": [], "gate_calls": []}
        return {**got, "stdout": cp.stdout + cp.stderr, "exit": cp.returncode, "out": out}
    return run_once(tmp_path_factory, "views_run", make)


def toml(cell: str) -> dict:
    return tomllib.loads((CELLS_DIR / cell / "cell.toml").read_text())


# ---------------------------------------------------------------------------------------- the files

def test_views_writes_every_file_for_every_cell(views_run):
    out = views_run["out"]
    assert views_run["rc"] == 0 and views_run["exit"] == 0, views_run["stdout"]
    expected = viewset.view_files(cells(), out)
    # gds and lef a cell; the CDL; Liberty a corner; Verilog; dont_use.txt and orfs.mk
    assert cells() and len(expected) == 2 * len(cells()) + 1 + len(spice.CORNERS) + 1 + 2
    for f in expected:
        assert f.is_file() and f.stat().st_size > 0, f
        assert f"  {f.relative_to(out)}" in views_run["stdout"].splitlines(), f
    found = {p for p in out.rglob("*") if p.is_file() and "runs" not in p.relative_to(out).parts}
    assert found == set(expected), found ^ set(expected)
    assert {f.parent.name for f in expected} >= {"gds", "lef", "cdl", "lib", "verilog"}


def test_views_runs_no_signoff(views_run):
    """No function of any shwing.gates module is called but add_arguments (the command line builds every
    gate's options), and the only programs started are Magic (drawing, and one extraction for each RC the
    corners need: typical and maximum, SPEC 2.10) and ngspice
    (characterization): no run_drc.py, run_lvs.py, netgen, klayout or iverilog."""
    assert views_run["rc"] == 0, views_run["stdout"]
    calls = views_run["gate_calls"]
    assert calls and all(c.endswith(".add_arguments") for c in calls), calls
    progs = [Path(c[0]).name for c in views_run["commands"]]
    assert set(progs) == {"magic", "ngspice"}, progs
    rcs = {extract.corner_rc(c) for c in spice.CORNERS}
    assert progs.count("magic") == (1 + len(rcs)) * len(cells()), progs
    joined = " ".join(" ".join(c) for c in views_run["commands"])
    for word in ("run_drc", "run_lvs", "netgen", "klayout"):
        assert word not in joined


def test_gds_and_lef_read_back(views_run):
    import klayout.db as kdb

    from shwing.gates.lef import parse_lef
    out = views_run["out"]
    for cell in cells():
        ly = kdb.Layout()
        ly.read(str(out / "gds" / f"{cell}.gds"))
        assert [c.name for c in ly.top_cells()] == [cell]
        macros = parse_lef((out / "lef" / f"{cell}.lef").read_text())
        assert list(macros) == [cell]
        assert sorted(macros[cell]["pins"]) == sorted(toml(cell)["ports"])
        assert all(macros[cell]["size"])


def test_liberty_read_back(views_run):
    from shwing.views import libparse
    for corner, c in spice.CORNERS.items():
        lib = libparse.parse_file(views_run["out"] / "lib" / f"{c.lib_name}.lib")
        assert lib.name == c.lib_name
        names = [g.name for g in lib.groups if g.kind == "cell"]
        assert names == cells(), names
        kit = libparse.parse_file(spice.kit_liberty(corner))
        assert float(lib.attr("nom_voltage")) == float(kit.attr("nom_voltage"))


def test_verilog_read_by_iverilog(views_run, tmp_path):
    v = views_run["out"] / "verilog" / "shwing.v"
    cp = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "a.out"), str(v)],
                        text=True, capture_output=True)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    assert re.findall(r"^module (\w+)", v.read_text(), flags=re.M) == cells()


def test_cdl_read_by_the_kits_klayout_lvs(views_run, tmp_path):
    """The kit's run_lvs.py reads the library CDL and matches each cell's GDS against it."""
    from shwing.gates.lvs import KLAYOUT_TIMEOUT, run_kit_lvs
    out = views_run["out"]
    for cell in cells():
        run = run_kit_lvs(out / "gds" / f"{cell}.gds", out / "cdl" / viewset.CDL_NAME, cell, tmp_path / cell,
                          "flat", KLAYOUT_TIMEOUT)
        assert run.problems == [], run.problems


# ---------------------------------------------------------------------------------------- the CDL's content

def _si(v: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", v)
    assert m, v
    return float(m.group(1)) * {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}[m.group(2).lower()]


def _subckt(text: str, cell: str) -> list[str]:
    """The lines of .SUBCKT cell up to its .ENDS (continuations joined)."""
    text = re.sub(r"\n\+", " ", text)
    lines = text.splitlines()
    start = [i for i, ln in enumerate(lines) if ln.split()[:2] == [".SUBCKT", cell]]
    assert len(start) == 1, f"{len(start)} .SUBCKT {cell} lines"
    end = next(i for i in range(start[0], len(lines)) if lines[i].split()[:1] == [".ENDS"])
    return lines[start[0]:end + 1]


def pin_problems(text: str, cell: str) -> list[str]:
    """The .SUBCKT port order and the *.PININFO directions against cell.toml."""
    meta, bad = toml(cell), []
    body = _subckt(text, cell)
    if body[0].split()[2:] != meta["ports"]:
        bad.append(f"ports {body[0].split()[2:]} are not cell.toml's {meta['ports']}")
    info = [ln for ln in body if ln.startswith("*.PININFO")]
    want = {**{p: "I" for p in meta["inputs"]}, **{p: "O" for p in meta["outputs"]},
            meta["power"]: "B", meta["ground"]: "B"}
    got = dict(t.split(":") for t in info[0].split()[1:]) if len(info) == 1 else {}
    if got != want or len(info) != 1:
        bad.append(f"PININFO {got} is not {want}")
    return bad


def _devices(lines: list[str], lead: str) -> dict[str, tuple]:
    out = {}
    for ln in lines:
        tok = ln.split()
        if not tok or tok[0][0] not in lead:
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        params = dict(t.lower().split("=") for t in tok[1:] if "=" in t)
        out[tok[0][1:]] = (tuple(pos), _si(params["w"]), _si(params["l"]), int(params.get("ng", 1)),
                           int(params.get("m", 1)))
    return out


def device_problems(text: str, cell: str) -> list[str]:
    """Each M line of the cell against the schematic's device of the same name: nodes, model, W, L, ng, m."""
    sch = (CELLS_DIR / cell / f"{cell}.spice").read_text()
    want = _devices(sch.splitlines(), "Xx")
    got = _devices(_subckt(text, cell), "M")
    bad = [] if not [ln for ln in _subckt(text, cell) if ln[:1] in "Xx"] else ["an X line in the CDL"]
    for name in sorted(set(want) | set(got)):
        if want.get(name) != got.get(name):
            bad.append(f"{name}: CDL {got.get(name)} vs schematic {want.get(name)}")
    return bad


def test_cdl_pins_and_devices_against_cell_toml_and_schematic(views_run):
    text = (views_run["out"] / "cdl" / viewset.CDL_NAME).read_text()
    for cell in cells():
        assert pin_problems(text, cell) == []
        assert device_problems(text, cell) == []
        assert len([ln for ln in _subckt(text, cell) if ln.startswith("M")]) >= 2
    # the kit's form: M lines with m, w, l, ng first, as sg13g2_stdcell.cdl writes them
    for ln in text.splitlines():
        if ln.startswith("M"):
            assert [t.split("=")[0] for t in ln.split()[6:10]] == ["m", "w", "l", "ng"], ln


def test_cdl_with_two_ports_swapped_is_refused(views_run, tmp_path):
    copy = tmp_path / "swapped.cdl"
    shutil.copy(views_run["out"] / "cdl" / viewset.CDL_NAME, copy)
    cp = run_case(CASES / "views_cdl_swap_ports.py", copy)
    assert cp.returncode == 0, cp.stderr
    for cell in cells():
        bad = pin_problems(copy.read_text(), cell)
        assert len(bad) == 1 and bad[0].startswith("ports ["), bad


@pytest.mark.parametrize("param", ["w", "l", "ng", "m"])
def test_cdl_with_one_device_changed_is_refused(views_run, tmp_path, param):
    copy = tmp_path / "changed.cdl"
    shutil.copy(views_run["out"] / "cdl" / viewset.CDL_NAME, copy)
    cp = run_case(CASES / "views_cdl_device_param.py", copy, param)
    assert cp.returncode == 0, cp.stderr
    bad = [p for cell in cells() for p in device_problems(copy.read_text(), cell)]
    assert len(bad) == 1 and " vs schematic " in bad[0], bad


# ---------------------------------------------------------------------------------------- ORFS and dont-use

def make_vars(orfs_mk: Path, tmp: Path, names: list[str]) -> dict[str, str]:
    """The variables as GNU make sees them in a config.mk that includes orfs.mk (run from another folder)."""
    cfg = tmp / "config.mk"
    cfg.write_text(f"include {orfs_mk}\nall:\n" + "".join(f"\t@echo '{n}=$({n})'\n" for n in names))
    cp = subprocess.run(["make", "-s", "-f", str(cfg), "all"], cwd=tmp, text=True, capture_output=True)
    assert cp.returncode == 0, cp.stderr
    return dict(ln.split("=", 1) for ln in cp.stdout.splitlines())


def test_orfs_fragment_gives_every_view(views_run, tmp_path):
    out = views_run["out"]
    got = make_vars(out / "orfs.mk", tmp_path, ["ADDITIONAL_LEFS", "ADDITIONAL_GDS", "ADDITIONAL_TYP_LIBS",
                                                 "ADDITIONAL_SLOW_LIBS", "ADDITIONAL_FAST_LIBS",
                                                 "DONT_USE_CELLS"])
    assert got["ADDITIONAL_LEFS"].split() == [str(out / "lef" / f"{c}.lef") for c in cells()]
    assert got["ADDITIONAL_GDS"].split() == [str(out / "gds" / f"{c}.gds") for c in cells()]
    assert got["ADDITIONAL_TYP_LIBS"] == str(out / "lib" / f"{spice.CORNERS['typ'].lib_name}.lib")
    assert got["ADDITIONAL_SLOW_LIBS"] == str(out / "lib" / f"{spice.CORNERS['slow'].lib_name}.lib")
    assert got["ADDITIONAL_FAST_LIBS"] == ""          # no fast corner yet (SPEC 6.6, UNMET.md)
    for v in ("ADDITIONAL_LEFS", "ADDITIONAL_GDS", "ADDITIONAL_TYP_LIBS", "ADDITIONAL_SLOW_LIBS"):
        assert all(Path(f).is_file() for f in got[v].split())
    no = [c for c in cells() if not toml(c)["synthesis"]]
    assert got["DONT_USE_CELLS"].split() == no
    listed = [ln.split()[0] for ln in (out / "dont_use.txt").read_text().splitlines() if not ln.startswith("#")]
    assert listed == no


def _abc_cells(tmp: Path, libs: list[Path], dont_use: list[str]) -> list[str]:
    """The cells yosys's abc maps `y = ~a; z = ~(a & b)` onto with these Liberty files, as ORFS's
    synth_preamble.tcl passes DONT_USE_CELLS (-dont_use)."""
    (tmp / "t.v").write_text("module t(input a, b, output y, z);\n  assign y = ~a;\n  assign z = ~(a & b);\n"
                             "endmodule\n")
    lib_args = " ".join(f"-liberty {p}" for p in libs)
    script = (" ".join(f"read_liberty -lib {p};" for p in libs) + " read_verilog t.v; synth -top t; "
              f"abc {lib_args} {' '.join(f'-dont_use {c}' for c in dont_use)}; write_verilog -noattr net.v")
    cp = subprocess.run(["yosys", "-q", "-p", script], cwd=tmp, text=True, capture_output=True, timeout=300)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    return sorted(re.findall(r"^\s*(\w+)\s+\S+\s*\(", (tmp / "net.v").read_text(), flags=re.M))


def test_dont_use_keeps_abc_off_ls_inv(views_run, tmp_path):
    """With the kit's and Shwing's typ Liberty both given, abc maps the plain inverter onto ls_inv; with the
    DONT_USE_CELLS of orfs.mk it maps it onto the kit's sg13g2_inv_1."""
    out = views_run["out"]
    libs = [spice.kit_liberty("typ"), out / "lib" / f"{spice.CORNERS['typ'].lib_name}.lib"]
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    (tmp_path / "m").mkdir()
    assert "ls_inv" in _abc_cells(tmp_path / "a", libs, [])
    du = make_vars(out / "orfs.mk", tmp_path / "m", ["DONT_USE_CELLS"])["DONT_USE_CELLS"].split()
    mapped = _abc_cells(tmp_path / "b", libs, du)
    assert "ls_inv" not in mapped and "sg13g2_inv_1" in mapped, mapped


def test_every_cell_decides_whether_synthesis_may_pick_it(tmp_path, monkeypatch):
    """Each cell.toml says `synthesis = true|false`, with a reason when false; the low-swing driver is never
    picked. A cell.toml without the decision, or false without a reason, stops the views."""
    every = sorted(p.name for p in CELLS_DIR.iterdir() if (p / "cell.toml").is_file())
    decided = dict(viewset.dont_use(every))
    assert "ls_drv" in decided and "ls_inv" in decided
    for cell in every:
        assert isinstance(toml(cell)["synthesis"], bool)
    for drop, msg in (("synthesis", "no `synthesis = true|false`"), ("synthesis_reason", "without a")):
        copy = tmp_path / drop / "cells"
        shutil.copytree(CELLS_DIR / "ls_inv", copy / "ls_inv")
        f = copy / "ls_inv" / "cell.toml"
        f.write_text("\n".join(ln for ln in f.read_text().splitlines() if not ln.startswith(f"{drop} =")))
        monkeypatch.setattr(viewset, "CELLS_DIR", copy)
        with pytest.raises(viewset.ViewsError, match=msg):
            viewset.dont_use(["ls_inv"])


# ---------------------------------------------------------------------------------------- failures

def project_copy(tmp: Path) -> Path:
    """The parts of the project the command reads, copied (python -m shwing runs the copy's package)."""
    dst = tmp / "project"
    for d in ("shwing", "cells", "views"):
        shutil.copytree(ROOT / d, dst / d, ignore=shutil.ignore_patterns("__pycache__"))
    return dst


def _old_set(out: Path) -> None:
    """A stale set in the output folder, which a failing run must not leave behind."""
    for f in viewset.view_files(cells(), out):
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text("old\n")


def _assert_none_written(cp: subprocess.CompletedProcess, out: Path) -> str:
    text = cp.stdout + cp.stderr
    assert cp.returncode == 1, text
    assert "views NOT written" in text and "views written" not in text, text
    for f in viewset.view_files(cells(), out):
        assert not f.exists(), f
        assert f"not written: {f}" in text, text
    return text


@pytest.mark.parametrize("tool, step", [("magic", "gds"), ("ngspice", "char")])
def test_views_fail_without_a_tool(tmp_path, monkeypatch, tool, step):
    without_tool(monkeypatch, tmp_path, tool)
    out = tmp_path / "out"
    _old_set(out)
    text = _assert_none_written(views_cmd("--out", out), out)
    assert re.search(rf"^  {step} ls_inv: FAIL \(could not run\) .*{tool}", text, flags=re.M), text


@pytest.mark.parametrize("part, step, names, ahead", [
    ("schematic", "cdl-write", "cells/ls_inv/ls_inv.spice: XMN: a MOS needs 4 nodes", "extract, char"),
    ("layout", "gds", "SyntaxError", "lef-write, cdl-write, extract, char")])
def test_views_fail_on_a_garbled_source(tmp_path, part, step, names, ahead):
    proj = project_copy(tmp_path)
    cp = run_case(CASES / "views_garble_source.py", proj, "ls_inv", part)
    assert cp.returncode == 0, cp.stderr
    out = tmp_path / "out"
    _old_set(out)
    text = _assert_none_written(views_cmd("--out", out, cwd=proj), out)
    line = next((ln for ln in text.splitlines() if ln.startswith(f"  {step} ls_inv: FAIL")), "")
    assert names in line and line.endswith(f"; not run: {ahead}"), text
    if part == "layout":
        assert "layout.py" in line, line


# ---------------------------------------------------------------------------------------- one function

def test_build_makes_its_views_through_the_views_function(monkeypatch):
    """shwing.build's build_cell gets the cell's views from viewset.cell_views (the function the command
    uses) and signs off only what it returned: with no GDS returned, no gate runs."""
    from shwing import build
    from shwing.verdict import could_not_run
    seen = []

    def fake(cell, folder, report):
        seen.append((cell, Path(folder)))
        return viewset.CellViews(cell, Path(folder), [report(could_not_run("gds", cell, "stand-in"))])
    monkeypatch.setattr(viewset, "cell_views", fake)
    res = build.build_cell("ls_inv")
    assert seen == [("ls_inv", build.BUILD_DIR / "ls_inv")]
    assert [(v.gate, v.passed) for v in res] == [("gds", False)]
