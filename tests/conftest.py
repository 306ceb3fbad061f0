"""Shared fixtures: the cell built once a session into a temporary folder, runs made once a session and
shared by the xdist workers (run_once: the independent bench's, the driver bench gate's), the appliers of
the damage cases, and the collection guard for expected failures.

A damage case (tests/cases/*.patch, or a script or module in tests/cases/*.py) says on its first line that
it is a deliberate test bug (check_head); it is applied to a copy, never to the project's own files.
"""
from __future__ import annotations

import fcntl
import importlib.util
import os
import pickle
import re
import shutil
import subprocess
import sys
from contextlib import contextmanager
from pathlib import Path

import pytest

from shwing import CELLS_DIR, ROOT, layout

CASES = Path(__file__).parent / "cases"


def check_head(case: Path) -> str:
    """The text of a tests/cases file whose first line (a patch's, or a script's docstring's) heads it as a
    deliberate test bug ("Deliberate test bug: ..."); fails the test otherwise."""
    text = Path(case).read_text()
    head = text.lstrip('"\' \n').splitlines()[:1]
    assert head and head[0].startswith("Deliberate test bug:"), f"{Path(case).name} is not headed as a deliberate test bug"
    return text


def apply_patch(patch: Path, target: Path) -> None:
    """Apply a deliberate-test-bug patch (paths relative to target) to the copy in target."""
    check_head(patch)
    if shutil.which("patch") is None:
        raise RuntimeError("patch(1) not found")
    cp = subprocess.run(["patch", "-p1", "--fuzz=0", "--no-backup-if-mismatch", "-i", str(Path(patch).resolve())],
                        cwd=target, text=True, capture_output=True)
    if cp.returncode != 0:
        raise RuntimeError(f"{Path(patch).name} did not apply: {cp.stdout}{cp.stderr}")


def run_case(script: Path, *args) -> subprocess.CompletedProcess:
    """Run a deliberate-test-bug script (tests/cases/*.py) on a copy named in args. Returns the finished
    process (the caller checks it)."""
    check_head(script)
    return subprocess.run([sys.executable, str(script), *map(str, args)], text=True, capture_output=True)


def load_case(script: Path):
    """Import a deliberate-test-bug module (tests/cases/*.py whose functions damage a copy of an object in
    memory)."""
    check_head(script)
    spec = importlib.util.spec_from_file_location(f"case_{Path(script).stem}", script)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="session")
def ls_inv_gds(tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("ls_inv_build")
    return layout.build_gds(CELLS_DIR / "ls_inv", out)


@pytest.fixture
def cell_copy(tmp_path):
    """copy('ls_inv') -> a copy of cells/ls_inv in tmp_path, for patching and rebuilding."""
    def copy(cell: str) -> Path:
        dst = tmp_path / "cells" / cell
        shutil.copytree(CELLS_DIR / cell, dst)
        return dst
    return copy


@pytest.fixture
def root() -> Path:
    return ROOT


@pytest.fixture(scope="session")
def ls_inv_pex(ls_inv_gds) -> Path:
    """ls_inv's netlist with parasitics at typical RC, extracted by Magic from the GDS built this session."""
    from shwing import extract
    ex = extract.extract_pex(ls_inv_gds, "ls_inv", ls_inv_gds.parent)
    return Path(ex.netlist)


@pytest.fixture(scope="session")
def ls_inv_nets(ls_inv_gds, ls_inv_pex) -> dict[str, Path]:
    """{corner: ls_inv's netlist with parasitics at that corner's RC} (SPEC 2.10): the typical one above,
    and the maximum-RC one extracted beside it."""
    from shwing import extract, spice
    rcs = {c: extract.corner_rc(c) for c in spice.CORNERS}
    made = {"typical": ls_inv_pex}
    if "maximum" in rcs.values():
        made["maximum"] = Path(extract.extract_pex(ls_inv_gds, "ls_inv", ls_inv_gds.parent, "maximum").netlist)
    return {c: made[rc] for c, rc in rcs.items()}


def without_tool(monkeypatch, tmp: Path, *tools: str) -> None:
    """PATH with every folder holding one of `tools` replaced by a folder of links to everything else
    in it, so the tools are gone and all else stays."""
    for tool in tools:
        n = 0
        while shutil.which(tool):
            folder = Path(shutil.which(tool)).parent
            shadow = tmp / f"bin_without_{tool}_{n}"
            shadow.mkdir()
            for f in folder.iterdir():
                if f.name not in tools:
                    (shadow / f.name).symlink_to(f)
            parts = [str(shadow) if Path(p) == folder else p for p in os.environ["PATH"].split(os.pathsep)]
            monkeypatch.setenv("PATH", os.pathsep.join(parts))
            n += 1
            assert n < 10, f"cannot take {tool} off PATH"


def shared_base(tmp_path_factory) -> Path:
    """The temporary folder every xdist worker of the session sees."""
    base = tmp_path_factory.getbasetemp()
    return base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base


@contextmanager
def sim_slot(tmp_path_factory):
    """Hold the session's driver-bench simulation slot: no two of those runs (on any xdist worker) at once."""
    with open(shared_base(tmp_path_factory) / "drvbench_sims.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        yield


def run_once(tmp_path_factory, name: str, make):
    """make(folder) run once a session, under a lock; every xdist worker gets its result from a pickle."""
    base = shared_base(tmp_path_factory)
    store = base / f"{name}.pickle"
    with open(base / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if store.is_file():
            return pickle.loads(store.read_bytes())
        result = make(base / name)
        store.write_bytes(pickle.dumps(result))
        return result


@pytest.fixture(scope="session")
def bench_measured(tmp_path_factory, ls_inv_nets) -> dict:
    """{corner: shwing.bench.Measurements} of ls_inv's extracted netlist at each corner's RC, simulated
    once for the whole test session (run_once, keyed by the netlists and bench.py), so the bench's tests
    and the Liberty gate's tests compare files with the same runs."""
    import concurrent.futures
    import hashlib

    from shwing import bench, spice
    from shwing.views import liberty as libview
    tag = hashlib.sha256(b"".join(Path(ls_inv_nets[c]).read_bytes() for c in spice.CORNERS)
                         + Path(bench.__file__).read_bytes()).hexdigest()[:16]

    def make(folder):
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as ex:
            futs = {c: ex.submit(bench.simulate, ls_inv_nets[c], "ls_inv", c, folder, libview.path_for(c))
                    for c in spice.CORNERS}
            return {c: f.result() for c, f in futs.items()}
    return run_once(tmp_path_factory, f"bench_measurements_{tag}", make)


@pytest.fixture(scope="session")
def drvbench_run(tmp_path_factory) -> dict:
    """The driver bench gate on the committed state (ls_drv's schematic, cells/ls_drv/sizing.toml, the unmet
    list), run once a session (run_once) for tests/test_drvbench.py and tests/test_sizing.py: {"verdict"}."""
    from shwing.gates import drvbench

    def make(out):
        with sim_slot(tmp_path_factory):
            return {"verdict": drvbench.check(out=out, workers=2)}
    return run_once(tmp_path_factory, "drvbench_gate", make)


def bench_measurements(**change) -> dict:
    """Measurements of one driver bench run, made by hand (shwing.drvbench's names): a 0.6 V swing at typ
    that settles, both edges 200 ps; `change` replaces any of them."""
    from shwing import drvbench as db
    t = {"fall": db._t_rise(db.LAST), "rise": db._t_fall(db.LAST)}
    r = {"vh": 0.9, "vh_prev": 0.9, "vh_early": 0.9, "vl": 0.3, "vl_prev": 0.3, "vl_early": 0.3,
         "ta_fall": t["fall"] + 100e-12, "tx_fall": t["fall"] + 300e-12,
         "ta_rise": t["rise"] + 100e-12, "tx_rise": t["rise"] + 300e-12, "q_drv": -4e-12}
    r.update(change)
    return r


def pytest_collection_modifyitems(config, items):
    """A test that is expected to fail is a listed miss: its xfail is strict and its reason names UNMET.md
    and a SPEC row that the unmet list holds. No test is skipped by a mark (a missing tool fails)."""
    from shwing import unmet
    rows = set(re.findall(r"^\| (\d[\w.]*) \|", unmet.PATH.read_text(), flags=re.M))
    bad = []
    for item in items:
        for m in item.iter_markers("xfail"):
            reason = m.kwargs.get("reason", "")
            spec = re.search(r"SPEC (\d[\w.]*\w)", reason)
            if not m.kwargs.get("strict") or "UNMET.md" not in reason or not spec or spec.group(1) not in rows:
                bad.append(f"{item.nodeid}: xfail not strict or not naming an UNMET.md row: {reason!r}")
        for name in ("skip", "skipif"):
            if any(True for _ in item.iter_markers(name)):
                bad.append(f"{item.nodeid}: marked {name}")
    if bad:
        raise pytest.UsageError("tests expected to fail or skipped outside the unmet list:\n" + "\n".join(bad))
