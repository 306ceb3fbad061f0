"""The CDL writer, in the style of the kit's $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl:
one `.SUBCKT` a cell with a `*.PININFO` line of pin directions (I, O, B), MOS devices as `M` lines with
the parameters m, w, l, ng first, and `.ENDS`. Written from each cell's own schematic
(cells/<name>/<name>.spice), never from its layout.

convert() is the one conversion from a schematic in the project's form (kit MOS models called as
subcircuits, `X<name> d g s b sg13_lv_nmos w=.. l=.. ng=.. m=..`) to this form. The kit's KLayout LVS deck
builds MOS devices from `M` lines only (shwing/gates/lvs.py says how that was seen), so the LVS gate
(its klayout engine) and the block gate read every schematic through it too. Values are copied as the
schematic writes them (w=0.60u, where the kit's file writes the form w=600.00n), never re-rounded. cell_text() and write() add the cell.toml checks and pin
directions: the `.SUBCKT` port list must be cell.toml's `ports` in order, and every port must be an
input, an output, the power or the ground pin.
"""
from __future__ import annotations

from pathlib import Path

from shwing import CELLS_DIR
from shwing.spice import subckt_ports

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PARAM_ORDER = ("m", "w", "l", "ng")       # the kit's CDL writes each MOS line's parameters in this order
LIBRARY = "shwing"


class CdlError(ValueError):
    pass


def _cards(text: str) -> list[str]:
    """SPICE cards with '+' continuation lines joined; comments and blank lines kept as they are."""
    cards: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+"):
            if not cards or cards[-1].lstrip().startswith("*"):
                raise CdlError(f"continuation line with nothing to continue: {ln!r}")
            cards[-1] += " " + ln[1:].strip()
        else:
            cards.append(ln.rstrip())
    return cards


def _mos_params(name: str, params: list[str]) -> list[str]:
    """The parameters in the kit's order (m, w, l, ng, then the others as written); w and l required."""
    keyed = {}
    for p in params:
        k = p.split("=", 1)[0].lower()
        if k in keyed:
            raise CdlError(f"{name}: parameter {k} given twice")
        keyed[k] = p
    missing = [k for k in ("w", "l") if k not in keyed]
    if missing:
        raise CdlError(f"{name}: a MOS without {' and '.join(missing)}")
    return [keyed[k] for k in PARAM_ORDER if k in keyed] + [p for p in params if p.split("=", 1)[0].lower()
                                                           not in PARAM_ORDER]


def convert(text: str, pininfo: dict[str, str] | None = None) -> str:
    """A schematic in the project's form -> CDL in the kit's form.

    `X<name> d g s b <kit MOS> params` becomes `M<name> d g s b <kit MOS> m=.. w=.. l=.. ng=.. ...`; calls of
    subcircuits defined in the same text stay X lines; `M` lines are reordered the same way; comments,
    `.subckt`, `.ends` and `.end` are kept (written `.SUBCKT` and a bare `.ENDS`, as the kit writes them).
    pininfo ({subckt: "A:I Y:O VDD:B VSS:B"}) puts a `*.PININFO` line under that `.SUBCKT`.
    Anything else raises CdlError rather than being dropped."""
    cards = _cards(text)
    defined = {c.split()[1].lower() for c in cards if c.split()[:1] and c.split()[0].lower() == ".subckt"
               and len(c.split()) > 1}
    out = []
    for c in cards:
        tok = c.split()
        if not tok or tok[0].startswith("*"):
            out.append(c)
            continue
        head = tok[0].lower()
        if head == ".subckt":
            if len(tok) < 2:
                raise CdlError(f".subckt without a name: {c!r}")
            out.append(" ".join([".SUBCKT", *tok[1:]]))
            if pininfo and tok[1] in pininfo:
                out.append(f"*.PININFO {pininfo[tok[1]]}")
        elif head == ".ends":
            out.append(".ENDS")
        elif head == ".end":
            out.append(c)
        elif head.startswith(("x", "m")):
            pos = [t for t in tok[1:] if "=" not in t]
            params = [t for t in tok[1:] if "=" in t]
            if not pos:
                raise CdlError(f"instance without a model: {c!r}")
            model, nodes = pos[-1], pos[:-1]
            if model.lower() in MOS_MODELS:
                if len(nodes) != 4:
                    raise CdlError(f"{tok[0]}: a MOS needs 4 nodes (d g s b), got {len(nodes)}")
                name = tok[0] if head.startswith("m") else "M" + tok[0][1:]
                out.append(" ".join([name, *nodes, model, *_mos_params(tok[0], params)]))
            elif head.startswith("x") and model.lower() in defined:
                out.append(c)
            else:
                raise CdlError(f"{tok[0]}: model {model} is neither a kit MOS nor a subcircuit in the file")
        else:
            raise CdlError(f"card not converted to CDL: {c!r}")
    return "\n".join(out) + "\n"


def pin_directions(meta: dict) -> str:
    """cell.toml's pins as the kit's PININFO: inputs (I), outputs (O), then power and ground (B)."""
    pins = [f"{p}:I" for p in meta["inputs"]] + [f"{p}:O" for p in meta["outputs"]]
    pins += [f"{p}:B" for p in (meta["power"], meta["ground"])]
    names = [p.split(":")[0] for p in pins]
    if sorted(names) != sorted(meta["ports"]) or len(set(names)) != len(names):
        raise CdlError(f"{meta['name']}: cell.toml's inputs, outputs, power and ground {names} are not its "
                       f"ports {meta['ports']}, each once")
    return " ".join(pins)


def cell_text(cell: str) -> str:
    """One cell's CDL, with the kit's header block, from cells/<cell>/<cell>.spice and cell.toml."""
    import tomllib
    d = CELLS_DIR / cell
    meta = tomllib.loads((d / "cell.toml").read_text())
    sch = d / f"{cell}.spice"
    text = sch.read_text()
    ports = subckt_ports(text, cell)
    if ports is None:
        raise CdlError(f"{sch}: no .subckt {cell}")
    if ports != meta["ports"]:
        raise CdlError(f"{sch}: ports {ports} differ from cell.toml's {meta['ports']}")
    try:
        body = convert(text, {cell: pin_directions(meta)})
    except CdlError as exc:
        raise CdlError(f"{sch}: {exc}") from exc
    body = "\n".join(ln for ln in body.splitlines() if not ln.lstrip().startswith("*")
                     or ln.startswith("*.PININFO"))
    rule = "*" * 72
    return "\n".join([rule, f"* Library Name: {LIBRARY}", f"* Cell Name:    {cell}", "* View Name:    schematic",
                      rule, "", body.strip(), ""])


def write(cells: list[str], path: Path) -> Path:
    """The library's CDL (cells in the order given) at path."""
    parts = ["* Shwing cell library netlist (CDL), written by shwing.views.cdl from each cell's schematic.", ""]
    parts += [cell_text(c) for c in cells]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))
    return path
