"""The maximum-RC Magic technology of the slow corner (SPEC 2, table; SPEC 2.10), derived at run time
from the kit's and written under build/ (never committed).

What the kit offers: its Magic technology (libs.tech/magic/ihp-sg13g2.tech, whose extract section is the
included ihp-sg13g2-extract.tech) has one extract style, `ngspice`, with the variants () typical, (lvs),
and (hrhc), (lrhc), (hrlc), (lrlc) (high/low resistance x high/low capacitance). ngspice(hrhc)'s metal
sheet resistances are the process specification's maxima (135 and 103 mOhm/sq, as derived here; the
test checks they agree), but its capacitances are the kit's own maximum-corner capacitance model, which
raises Metal1..Metal5's area and overlap terms by 5.5 to 10 % (Metal1 to substrate 36.926 against 35.015
aF/um^2; Metal2 over Metal1 73.947 against 67.225) and their fringe and sidewall terms by 8.7 to 12 %,
not by the process specification's max/target (16 to 21 %: CAMET1/2 82/68), and its contact and via
resistances are Section 2.14's maxima, which SPEC 2 does not name. (Ratios read from the kit's file
by a one-off script, 2026-12-17, not kept.) So SPEC 2's maximum RC is derived here instead:

derive(folder) copies the kit's technology file with every `include` pointing into the kit, except the
extract section's, which is a copy of the kit's with
- its style renamed STYLE (so an extraction that did not load this file cannot select it: Magic
  refuses an unknown style, if only by printing so, and extract.py checks the style in use);
- in the lines that the () variant reads, for each layer with a factor in flow/block/rc_corners.toml
  [slow_scale] (read and checked by shwing.rc.load_rc_table: each factor is max / target of the
  process specification's Section 2.13 sheet resistance RSMETn, and the largest max / target of the
  Section 2.17 area capacitances naming the layer; one table for the routed block and the cells):
  `resist` of the layer's plane times its r (rounded to a whole mOhm/sq: Magic reads whole numbers, as
  the kit's file notes; for Metal1..Metal5 the products are whole: 135, 103), and every capacitance
  entry naming the layer's plane (defaultareacap, defaultperimeter, defaultsidewall's value, defaultoverlap,
  defaultsideoverlap) times its c (for an entry naming two such planes, the larger c). Fringe and
  sidewall terms are scaled with the area terms, as the block scales a layer's whole capacitance
  (set_layer_rc) by the same factor; the kit's own maximum corner raises them too. The factor is the
  table's, one a layer, not one a pair of layers: Metal1's terms to substrate and to Activ rise by
  82/68 (CAMET1/2), not by CAMET1SUB's 43/37 or CAMET1ACT's 69/59, as the block's Metal1 does.
Kept typical, because SPEC 2's maximum names only sheet resistance and area capacitance of Sections
2.13 and 2.17 and the table holds no other rows: contact and via resistances (Section 2.14; the block
keeps its via resistances typical too), device terms (devresist), well resistance, and the capacitances
of GatPoly and Activ to substrate and wells (no row in Section 2.17). TopMetal1 and TopMetal2 have no
factor in the table (the block routes on Metal1..Metal5), so their entries stay typical and
Derived.kept_layers names them: extract.py refuses a maximum-RC extraction of a layout that draws them.

What the factors do to a netlist: a lone wire's resistance and capacitance grow by exactly its layer's
factors (tests/test_extract.py, on a test structure). In a cell they do not: contacts keep their
resistance, GatPoly and Activ their capacitance, and Magic splits fringe capacitance between coupling
and substrate in a way that is not linear in the coefficients. ls_inv's nets grew by 12 to 23 % in total
capacitance (Y 1.230, VDD 1.175, VSS 1.168, A 1.123) and its resistors by 0 to 22.5 %; with every
capacitance coefficient of the typical variant, GatPoly's included, scaled by 1.2, its coupling
capacitors grew by 15 to 26 %. (Both from one-off scripts on the two extractions of ls_inv, 2026-12-17;
the scripts were not kept and their commands were not recorded; tests/test_extract.py checks the bounds.)

Anything in the extract section not understood (a capacitance keyword other than the five above, a
second style, a layer of the table that no line names) raises RcError: the extraction then fails, never
falls back to typical.
"""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

from shwing import pdk

STYLE = "shwing_maxrc"
CAP_KEYS = {"defaultareacap": 1, "defaultperimeter": 1, "defaultsidewall": 1,
            "defaultoverlap": 2, "defaultsideoverlap": 2}     # number of (types, plane) pairs named
KEPT_KEYS = {"contact", "devresist", "device", "substrate", "antenna", "model", "tiedown", "planeorder",
             "cscale", "lambda", "units", "step", "sidehalo", "extract", "end", "variants", "style",
             "resist", "disconnect"}    # resist: scaled when it names a table layer's plane, else kept


class RcError(RuntimeError):
    pass


@dataclasses.dataclass
class Derived:
    tech: Path                 # the derived technology file to `tech load`
    extract_file: Path         # its extract section
    style: str                 # the extract style to select, with the typical variant: STYLE()
    factors: dict              # {kit layer: {"plane": p, "r": f, "c": f}}
    changes: list              # (line number, kind, plane(s), typical value, maximum value, factor)
    kept_layers: list          # kit routing layers with no factor (their entries stay typical)
    table: Path


def magic_dir() -> Path:
    return pdk.magic_dir()


def kit_tech() -> Path:
    return magic_dir() / f"{pdk.KIT}.tech"


def _section(text: str, name: str) -> list[str]:
    """The lines of a top-level section of a Magic technology file (between `name` and `end`)."""
    lines = text.splitlines()
    out, inside = [], False
    for ln in lines:
        s = ln.strip()
        if not inside and s == name:
            inside = True
            continue
        if inside and s == "end":
            return out
        if inside:
            out.append(ln)
    raise RcError(f"technology file has no complete '{name}' section")


def layer_planes(tech_text: str) -> dict[str, str]:
    """{kit routing layer: Magic plane}, read from the technology file: the lef section's
    `routing <type> <layer>` lines, and the types section's `<plane> <type names>` lines."""
    plane_of = {}
    for ln in _section(tech_text, "types"):
        tok = ln.split()
        if len(tok) >= 2 and not tok[0].startswith("#"):
            for name in tok[1].split(","):
                plane_of.setdefault(name, tok[0].lstrip("-"))
    out = {}
    for ln in _section(tech_text, "lef"):
        tok = ln.split()
        if len(tok) == 3 and tok[0] == "routing":
            if tok[1] not in plane_of:
                raise RcError(f"lef section: type {tok[1]} of {tok[2]} not in the types section")
            out[tok[2]] = plane_of[tok[1]]
    if not out:
        raise RcError("technology file: no `routing` line in its lef section")
    return out


def extract_include(tech_text: str, folder: Path) -> str:
    """The name of the include file of the technology file that holds the extract section."""
    names = [ln.split()[1] for ln in tech_text.splitlines()
             if ln.strip().startswith("include ") and len(ln.split()) == 2]
    found = [n for n in names if re.search(r"^\s*extract\s*$", _read(folder / f"{n}.tech"), re.M)]
    if len(found) != 1:
        raise RcError(f"technology file: {len(found)} included files hold an extract section, not one")
    return found[0]


def _read(path: Path) -> str:
    if not path.is_file():
        raise RcError(f"kit Magic technology file not found: {path}")
    return path.read_text()


def slow_factors(table_path: Path | None = None) -> tuple[dict, Path]:
    """{layer: {"r", "c"}} of rc_corners.toml [slow_scale] (checked against the process
    specification's numbers by shwing.rc.load_rc_table), without the block's `wire` row."""
    from shwing import rc
    path = Path(table_path) if table_path else rc.TABLE
    try:
        table = rc.load_rc_table(path)
    except Exception as exc:          # missing, garbled, or a factor off max / target
        raise RcError(f"maximum-RC factor table {path}: {type(exc).__name__}: {exc}") from exc
    return {k: dict(v) for k, v in table["slow_scale"].items() if k != "wire"}, path


def _variants(line: str) -> set[str]:
    return {v.strip() for v in line.split(None, 1)[1].split(",")} if len(line.split()) > 1 else set()


def scale_extract(text: str, factors: dict[str, dict], kept: set[str] = frozenset()) -> tuple[str, list, set]:
    """The extract section's text with the () variant's resistances and capacitances of each plane in
    factors ({plane: {"r", "c"}}) scaled and the style renamed STYLE; an entry that also names a plane
    in kept (a routing layer without a factor) stays typical. (text, changes, (plane, kind) seen)."""
    out, changes, seen = [], [], set()
    styles = 0
    active = {"*"}
    cont = False
    for no, ln in enumerate(text.splitlines(), 1):
        s = ln.strip()
        tok = s.split()
        was_cont, cont = cont, s.endswith("\\")
        if was_cont or not tok or tok[0].startswith("#"):
            out.append(ln)
            continue
        key = tok[0]
        if key == "style":
            styles += 1
            if len(tok) < 2:
                raise RcError(f"extract line {no}: style without a name")
            out.append(ln.replace(tok[1], STYLE, 1))
            continue
        if key == "variants":
            active = _variants(s)
            out.append(ln)
            continue
        typical = "()" in active or "*" in active
        if key in CAP_KEYS:
            pairs = CAP_KEYS[key]
            need = 1 + 2 * pairs + 1
            if len(tok) < need:
                raise RcError(f"extract line {no}: {key} with {len(tok) - 1} fields: {s!r}")
            planes = [tok[2 + 2 * k] for k in range(pairs)]
            vi = 1 + 2 * pairs
            mine = [p for p in planes if p in factors]
            if typical and mine and not set(planes) & set(kept):
                f = max(factors[p]["c"] for p in mine)
                old = _num(tok[vi], no, s)
                new = old * f
                seen.update((p, "c") for p in mine)
                changes.append((no, key, "/".join(planes), old, new, f))
                out.append(_replace_field(ln, vi, f"{new:.9g}"))
            else:
                out.append(ln)
            continue
        if key == "resist":
            if len(tok) == 3 and "/" not in tok[1] and tok[2] == "None":
                out.append(ln)          # types marked as no electrical node
                continue
            if len(tok) != 3 or "/" not in tok[1]:
                raise RcError(f"extract line {no}: resist not understood: {s!r}")
            plane = tok[1].rsplit("/", 1)[1]
            if typical and plane in factors:
                old = _num(tok[2], no, s)
                new = round(old * factors[plane]["r"])
                seen.add((plane, "r"))
                changes.append((no, key, plane, old, float(new), factors[plane]["r"]))
                out.append(_replace_field(ln, 2, str(new)))
            else:
                out.append(ln)
            continue
        if key not in KEPT_KEYS:
            raise RcError(f"extract line {no}: keyword {key!r} not understood: {s!r}")
        out.append(ln)
    if styles != 1:
        raise RcError(f"extract section holds {styles} styles, not one")
    return "\n".join(out) + "\n", changes, seen


def _num(field: str, no: int, line: str) -> float:
    try:
        return float(field)
    except ValueError:
        raise RcError(f"extract line {no}: value {field!r} not a number: {line!r}") from None


def _replace_field(line: str, index: int, value: str) -> str:
    """line with its whitespace-separated field `index` replaced, the rest of the line kept as is."""
    spans = [m.span() for m in re.finditer(r"\S+", line)]
    a, b = spans[index]
    return line[:a] + value + line[b:]


def derive(folder: Path, table_path: Path | None = None) -> Derived:
    """Write folder/<kit>.tech and its derived extract file; see the module's docstring."""
    folder = Path(folder)
    kdir = magic_dir()
    main = _read(kit_tech())
    planes = layer_planes(main)
    factors, tpath = slow_factors(table_path)
    unknown = sorted(set(factors) - set(planes))
    if unknown:
        raise RcError(f"layers of [slow_scale] not routing layers of the kit's Magic technology: {unknown}")
    by_plane = {planes[l]: f for l, f in factors.items()}
    inc = extract_include(main, kdir)
    kept = sorted(l for l in planes if l not in factors)
    text, changes, seen = scale_extract(_read(kdir / f"{inc}.tech"), by_plane, {planes[l] for l in kept})
    missing = sorted(f"{l}.{k}" for l in factors for k in ("r", "c") if (planes[l], k) not in seen)
    if missing:
        raise RcError(f"no typical value of the kit's extract section was scaled for {missing}")
    folder.mkdir(parents=True, exist_ok=True)
    xfile = folder / f"{inc}.tech"
    xfile.write_text(f"# Derived by shwing.rcmax from {kdir / (inc + '.tech')} and {tpath}: maximum RC "
                     "(SPEC 2). Not the kit's file.\n" + text)
    lines = []
    for ln in main.splitlines():
        tok = ln.split()
        if len(tok) == 2 and tok[0] == "include":
            ln = f"include {xfile.with_suffix('')}" if tok[1] == inc else f"include {kdir / tok[1]}"
        lines.append(ln)
    tech = folder / kit_tech().name
    tech.write_text("\n".join(lines) + "\n")
    facts = {l: {"plane": planes[l], **f} for l, f in factors.items()}
    return Derived(tech, xfile, f"{STYLE}()", facts, changes, kept, tpath)




def summary(d: Derived) -> str:
    """One line for a netlist header: each layer's factors, and what stays typical."""
    f = "; ".join(f"{l} R x{v['r']:.6f} C x{v['c']:.6f}" for l, v in sorted(d.factors.items()))
    return (f"{f}; contacts, vias, GatPoly, Activ, wells and {', '.join(d.kept_layers) or 'no other layer'}"
            " typical")
