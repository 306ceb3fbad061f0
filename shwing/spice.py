"""ngspice for Shwing: the corner table, deck headers with the kit's models, one run folder per deck,
one thread per run, and the .measure results read back from ngspice's own output.

CORNERS is the one place the corners of SPEC 2 are written down. The names and PVT points match the
kit's Liberty files (the `kit_liberty` file of each corner); tests/test_liberty.py reads those files'
nom_voltage / nom_temperature and checks them against this table, and checks that each MOS section
exists in the kit's cornerMOSlv.lib.

A run is `ngspice -b deck.cir` in its own folder, beside a copy of the kit's .spiceinit (which loads the
PSP OSDI models through $PDK_ROOT/$PDK, so the kit's environment from pdk.env() is always passed) with
`set num_threads=1` appended. Any line of ngspice's output with "Error" in it, a transient it aborted
("Timestep too small", "simulation(s) aborted": lines without "Error"), a failed .measure, or a
requested measurement missing from the output is an error (SpiceError), never a zero.
"""
from __future__ import annotations

import concurrent.futures
import dataclasses
import hashlib
import re
import shutil
from pathlib import Path

from shwing import pdk, tools

MAX_WORKERS = 2          # the machine is shared: at most two ngspice runs at a time
RUN_TIMEOUT = 600        # seconds for one deck
MINBREAK = 1e-16         # s, ngspice's smallest interval between breakpoints


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str            # "typ", "slow"
    mos: str             # section of cornerMOSlv.lib
    vdd: float           # V
    temp: float          # °C
    kit_liberty: str     # the kit's Liberty file with the same PVT point

    @property
    def tag(self) -> str:
        """The kit's corner spelling, e.g. typ_1p20V_25C, slow_1p08V_125C."""
        v = volts_tag(self.vdd)
        t = f"{self.temp:g}".replace("-", "m")
        return f"{self.name}_{v}V_{t}C"

    @property
    def lib_name(self) -> str:
        return f"shwing_{self.tag}"


CORNERS: dict[str, Corner] = {
    "typ": Corner("typ", "mos_tt", 1.20, 25.0, "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "slow": Corner("slow", "mos_ss", 1.08, 125.0, "sg13g2_stdcell_slow_1p08V_125C.lib"),
}


class SpiceError(RuntimeError):
    pass


def models_lib() -> Path:
    return pdk.ngspice_dir() / "models" / "cornerMOSlv.lib"


def kit_liberty(corner: str) -> Path:
    return pdk.stdcell() / "lib" / CORNERS[corner].kit_liberty


def mos_sections() -> list[str]:
    """The .LIB section names in the kit's cornerMOSlv.lib."""
    text = models_lib().read_text()
    return re.findall(r"^\s*\.lib\s+(\S+)\s*$", text, flags=re.I | re.M)


def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def subckt_ports(text: str, cell: str) -> list[str] | None:
    """The port list of `.subckt cell ...` (continuation lines joined), or None when absent."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            ports = tok[2:]
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                ports += lines[j][1:].split()
                j += 1
            return [p for p in ports if "=" not in p]
    return None


def subckt_body(text: str, cell: str) -> list[str] | None:
    """The lines inside `.subckt cell ... .ends`, continuation lines joined; None when there is no such
    .subckt. A .subckt without its .ends raises SpiceError."""
    lines, out, inside = text.splitlines(), [], False
    for ln in lines:
        tok = ln.split()
        if not inside:
            inside = len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell
            continue
        if tok[:1] and tok[0].lower() == ".ends":
            return out
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        elif tok and not tok[0].startswith("*"):
            out.append(ln)
    if inside:
        raise SpiceError(f".subckt {cell} has no .ends")
    return None


def volts_tag(v: float) -> str:
    """A supply as the kit spells it in names: 1.2 -> 1p20."""
    return f"{v:.2f}".replace(".", "p")


def prepare_netlist(netlist: Path, folder: Path, cell: str) -> str:
    """Copy the netlist into the run folder without top-level `.end` cards; return its file name.

    Fails (SpiceError) when the file is missing, empty, or has no `.subckt <cell>`."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"netlist not found: {netlist}")
    text = netlist.read_text()
    if subckt_ports(text, cell) is None:
        raise SpiceError(f"netlist {netlist} has no .subckt {cell}")
    kept = [ln for ln in text.splitlines() if not re.match(r"^\s*\.end\s*$", ln, flags=re.I)]
    folder.mkdir(parents=True, exist_ok=True)
    name = f"{cell}_netlist.spice"
    (folder / name).write_text("\n".join(kept) + "\n")
    return name


def header(corner: str, includes: list[str], title: str, vdd: float | None = None) -> list[str]:
    """The first cards of a deck: title, the kit's MOS corner section, the netlists, temperature. The title
    names the supply the deck uses (vdd, when it is not the corner's own)."""
    c = CORNERS[corner]
    supply = f"{c.vdd:g} V" if vdd is None else f"{vdd:g} V, not the corner's {c.vdd:g} V"
    lines = [f"* {title} ({c.tag}: {c.mos}, {supply}, {c.temp:g} C)",
             f".lib {models_lib()} {c.mos}"]
    lines += [f".include {inc}" for inc in includes]
    # minbreak: time points closer than this count as one breakpoint; without it, a step landing one
    # rounding error short of a source's breakpoint can stall ngspice ("Timestep too small")
    lines += [f".temp {c.temp:g}", f".options minbreak={MINBREAK:g}"]
    return lines


def write_spiceinit(folder: Path) -> None:
    src = pdk.ngspice_dir() / ".spiceinit"
    text = src.read_text()
    (folder / ".spiceinit").write_text(text.rstrip("\n") + "\n\n* added for Shwing runs: one thread a run\n"
                                       "set num_threads=1\n")


_MEAS = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


def parse_measures(output: str) -> dict[str, float]:
    """Lines `name = value ...` after ngspice's 'Measurements for' banner."""
    out: dict[str, float] = {}
    active = False
    for ln in output.splitlines():
        s = ln.strip()
        if s.startswith("Measurements for"):
            active = True
            continue
        if not active:
            continue
        m = _MEAS.match(s)
        if m:
            try:
                out[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    return out


# a failed measurement: ngspice's error line, its "... failed!" line (a .meas card or a control-block meas),
# and the error of an echo of the measurement's $& value
_MEAS_FAIL = re.compile(r"^(?:Error: measure\s+(\w+)\b|\.?meas\w*\s+\w+\s+(\w+)\b.*failed!"
                        r"|Error: &(\w+): no such variable)", re.I)


_ABORTED = re.compile(r"Timestep too small|simulation\(s\) aborted", re.I)


def ngspice_errors(output: str, allowed=()) -> list[str]:
    """The lines of ngspice's output that report an error, less the failed measurements named in allowed."""
    ok = {n.lower() for n in allowed}
    bad = []
    for ln in output.splitlines():
        s = ln.strip()
        if _ABORTED.search(s):          # ngspice stops a transient this way without an Error line
            bad.append(s)
            continue
        if not ("Error" in s or "error:" in s.lower() or "failed!" in s):
            continue
        m = _MEAS_FAIL.match(s)
        if m and next(g for g in m.groups() if g).lower() in ok:
            continue
        bad.append(s)
    return bad


def run_ngspice(deck: str, folder: Path, allowed=(), timeout: float = RUN_TIMEOUT) -> str:
    """Write deck.cir and .spiceinit into folder, run ngspice -b there and return its output. An Error line
    (other than a failed measurement named in allowed) or a non-zero exit raises SpiceError; a missing
    ngspice or a time-out raises tools.ToolError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "deck.cir").write_text(deck)
    cp = tools.run([tools.require("ngspice"), "-b", "deck.cir"], cwd=folder, timeout=timeout, log="ngspice.log")
    text = cp.stdout or ""
    bad = ngspice_errors(text, allowed)
    if bad:
        raise SpiceError(f"ngspice in {folder}: " + " | ".join(bad[:4]))
    if cp.returncode != 0:
        raise SpiceError(f"ngspice in {folder} exited {cp.returncode}")
    return text


def run_deck(deck: str, folder: Path, expect: list[str] | None = None,
             timeout: float = RUN_TIMEOUT, optional: list[str] | None = None) -> dict[str, float]:
    """run_ngspice, then the .measure results. Every name in expect must be measured; a failed
    measurement raises SpiceError, except one named in `optional` (then simply absent from the result)."""
    text = run_ngspice(deck, folder, optional or [], timeout)
    meas = parse_measures(text)
    missing = [n for n in (expect or []) if n.lower() not in meas]
    if missing:
        raise SpiceError(f"ngspice in {folder}: measurements missing: {', '.join(missing[:6])}"
                         + (" ..." if len(missing) > 6 else ""))
    return meas


def run_many(jobs: list[tuple], workers: int = MAX_WORKERS) -> list[dict[str, float]]:
    """Run (deck, folder, expect[, optional]) jobs, at most `workers` (never more than MAX_WORKERS)
    at a time; results in the jobs' order."""
    workers = max(1, min(workers, MAX_WORKERS))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as ex:
        futs = [ex.submit(run_deck, j[0], j[1], j[2], RUN_TIMEOUT, j[3] if len(j) > 3 else None) for j in jobs]
        return [f.result() for f in futs]


def fresh_folder(folder: Path) -> Path:
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder
