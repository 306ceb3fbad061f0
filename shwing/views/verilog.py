"""Verilog writer: views/verilog/shwing.v, one module per cell, its function from cell.toml and its
specify delays from the typ Liberty file (SPEC 2.4).

The delays are the Liberty cell_rise / cell_fall tables of the typ corner read at the nominal point
nominal() = (input transition, output load) in library units, the index values NOMINAL_INDEX of the
characterizer's grid (shwing.char.kit_conventions), by bilinear interpolation (both are index points
of the tables, so the figures are the table entries themselves), and
written in ns with three decimals under `timescale 1ns/1ps`. The file header states the point.

cell.toml's function is in Liberty syntax; parse_function() reads it (operators ! and postfix ',
& or *, | or +, ^, parentheses) and to_verilog() writes it as a continuous assignment.
"""
from __future__ import annotations

import itertools
import re
from pathlib import Path

from shwing import VIEWS_DIR, char, spice, tools
from shwing.views import libparse
from shwing.views import liberty as libview

VERILOG_PATH = VIEWS_DIR / "verilog" / "shwing.v"
CORNER = "typ"
NOMINAL_INDEX = 1          # the nominal point: index_1[1] (input transition) and index_2[1] (load)
DECIMALS = 3               # ns with three decimals: 1 ps, the timescale's precision


def nominal() -> tuple[float, float]:
    """(input transition, output load) of the nominal point, in the library's units (ns, pF)."""
    conv = char.kit_conventions(CORNER)
    return conv["slews"][NOMINAL_INDEX], conv["loads"][NOMINAL_INDEX]


# ---------------------------------------------------------------- Liberty boolean functions
class FunctionError(ValueError):
    pass


def parse_function(expr: str):
    """Liberty function text -> tree: ('var', name) | ('not', t) | ('and'|'or'|'xor', a, b) | ('const', 0/1)."""
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()]|\S", expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def atom():
        t = peek()
        if t is None:
            raise FunctionError(f"function {expr!r} ends early")
        if t == "!":
            take()
            node = ("not", atom())
        elif t == "(":
            take()
            node = orexpr()
            if take_if(")") is None:
                raise FunctionError(f"function {expr!r}: missing ')'")
        elif t in ("0", "1"):
            take()
            node = ("const", int(t))
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]]*", t):
            take()
            node = ("var", t)
        else:
            raise FunctionError(f"function {expr!r}: unexpected {t!r}")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def take_if(t):
        return take() if peek() == t else None

    def andexpr():
        node = atom()
        while peek() in ("&", "*"):
            take()
            node = ("and", node, atom())
        return node

    def xorexpr():
        node = andexpr()
        while peek() == "^":
            take()
            node = ("xor", node, andexpr())
        return node

    def orexpr():
        node = xorexpr()
        while peek() in ("|", "+"):
            take()
            node = ("or", node, xorexpr())
        return node

    tree = orexpr()
    if pos != len(toks):
        raise FunctionError(f"function {expr!r}: unexpected {toks[pos]!r}")
    return tree


def to_verilog(t) -> str:
    k = t[0]
    if k == "var":
        return t[1]
    if k == "const":
        return f"1'b{t[1]}"
    if k == "not":
        return f"~{to_verilog(t[1])}" if t[1][0] in ("var", "const") else f"~({to_verilog(t[1])})"
    op = {"and": "&", "or": "|", "xor": "^"}[k]
    return f"({to_verilog(t[1])} {op} {to_verilog(t[2])})"


def evaluate(t, env: dict[str, int]) -> int:
    k = t[0]
    if k == "var":
        if t[1] not in env:
            raise FunctionError(f"function uses {t[1]}, which is not an input")
        return env[t[1]]
    if k == "const":
        return t[1]
    if k == "not":
        return 1 - evaluate(t[1], env)
    a, b = evaluate(t[1], env), evaluate(t[2], env)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[k]


def truth_table(cell: str) -> dict[tuple[int, ...], int]:
    """cell.toml's function over every input vector (inputs in cell.toml order)."""
    toml = char.cell_toml(cell)
    tree = parse_function(toml["function"])
    return {v: evaluate(tree, dict(zip(toml["inputs"], v)))
            for v in itertools.product((0, 1), repeat=len(toml["inputs"]))}


# ---------------------------------------------------------------- delays and the file
def delays(lib: libparse.Group, cell: str) -> dict[str, tuple[float, float]]:
    """{input: (rise, fall)} in ns at the nominal point, rounded to DECIMALS."""
    toml = char.cell_toml(cell)
    out = {}
    for a in toml["inputs"]:
        tabs = libparse.timing_tables(lib, cell, toml["outputs"][0], a)
        r = libparse.interpolate(tabs["cell_rise"], *nominal())
        f = libparse.interpolate(tabs["cell_fall"], *nominal())
        out[a] = (round(r, DECIMALS), round(f, DECIMALS))
    return out


def liberty_path(lib_dir: Path | None = None) -> Path:
    return libview.path_for(CORNER, lib_dir)


def render(cells: list[str], lib_path: Path | None = None) -> str:
    lib_path = Path(lib_path or liberty_path())
    lib = libparse.parse_file(lib_path)
    lib_name = lib.name
    L = ["// Shwing cell library: Verilog models written by shwing.views.verilog.",
         "// Functions from each cell's cell.toml. Specify delays (rise, fall) in ns are the",
         f"// {lib_name} Liberty tables cell_rise / cell_fall at the nominal point:",
         f"// input transition {nominal()[0]} ns, output load {nominal()[1]} pF (index points of the tables).",
         ""]
    for cell in cells:
        toml = char.cell_toml(cell)
        ins, outs = toml["inputs"], toml["outputs"]
        if len(outs) != 1:
            raise ValueError(f"{cell}: one output expected")
        ports = [p for p in toml["ports"] if p in ins or p in outs]
        tree = parse_function(toml["function"])
        d = delays(lib, cell)
        L += ["`timescale 1ns/1ps",
              "`celldefine",
              f"module {cell} ({', '.join(ports)});",
              f"  input {', '.join(ins)};",
              f"  output {outs[0]};",
              "",
              f"  // function: {toml['function']} (Liberty syntax, from cell.toml)",
              f"  assign {outs[0]} = {to_verilog(tree)};",
              "",
              "  // timing: delays from the Liberty file, see the header",
              "  specify"]
        for a in ins:
            r, f = d[a]
            L.append(f"    ({a} => {outs[0]}) = ({r:.{DECIMALS}f}, {f:.{DECIMALS}f});")
        L += ["  endspecify",
              "endmodule",
              "`endcelldefine",
              ""]
    return "\n".join(L)


def write_verilog(cells: list[str], path: Path | None = None, lib_path: Path | None = None) -> Path:
    path = Path(path or VERILOG_PATH)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(cells, lib_path))
    return path


_SPEC = re.compile(r"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*([-0-9.eE+]+)\s*,\s*([-0-9.eE+]+)\s*\)\s*;")


def read_specify(text: str) -> dict[str, dict[tuple[str, str], tuple[float, float]]]:
    """{module: {(input, output): (rise, fall)}} from the specify blocks of a Verilog file."""
    out: dict[str, dict] = {}
    for m in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", text, flags=re.S):
        mod = out.setdefault(m.group(1), {})
        for s in re.finditer(r"\bspecify\b(.*?)\bendspecify\b", m.group(2), flags=re.S):
            for p in _SPEC.finditer(s.group(1)):
                mod[(p.group(1), p.group(2))] = (float(p.group(3)), float(p.group(4)))
    return out


# ---------------------------------------------------------------- running the model with Icarus
HOLD_NS = 20           # ns each vector is held in the model's test bench before it is read


def cases(cell: str) -> list[tuple[tuple[int, ...], int | None]]:
    """Every static input vector (toggle None), then every vector with each input toggled once."""
    n = len(char.cell_toml(cell)["inputs"])
    vecs = list(itertools.product((0, 1), repeat=n))
    return [(v, None) for v in vecs] + [(v, i) for v in vecs for i in range(n)]


def icarus_eval(verilog: Path, cell: str, the_cases, workdir: Path) -> list[tuple[str, str]]:
    """Simulate the Verilog model with iverilog/vvp; per case, the output before and after the toggle
    ('0', '1', 'x' or 'z'). A missing tool, a compile error or an unread line raises."""
    iverilog = tools.require("iverilog")
    vvp = tools.require("vvp")
    toml = char.cell_toml(cell)
    ins, out = toml["inputs"], toml["outputs"][0]
    workdir = spice.fresh_folder(workdir)
    L = ["`timescale 1ns/1ps", "module shwing_tb;"]
    for c, (vec, _) in enumerate(the_cases):
        for a, bit in zip(ins, vec):
            L.append(f"  reg i{c}_{a} = 1'b{bit};")
        L.append(f"  wire o{c};")
        conns = ", ".join([f".{a}(i{c}_{a})" for a in ins] + [f".{out}(o{c})"])
        L.append(f"  {cell} u{c} ({conns});")
    outs = ", ".join(f"o{c}" for c in range(len(the_cases)))
    fmt = " ".join("%b" for _ in the_cases)
    L += ["  initial begin", f"    #{HOLD_NS};", f'    $display("before {fmt}", {outs});']
    for c, (vec, tog) in enumerate(the_cases):
        if tog is not None:
            a = ins[tog]
            L.append(f"    i{c}_{a} = ~i{c}_{a};")
    L += [f"    #{HOLD_NS};", f'    $display("after {fmt}", {outs});', "    $finish;", "  end", "endmodule", ""]
    (workdir / "tb.v").write_text("\n".join(L))
    cp = tools.run([iverilog, "-g2012", "-gspecify", "-o", "tb.vvp", "tb.v", str(Path(verilog).resolve())],
                   cwd=workdir, timeout=120, log="iverilog.log")
    if cp.returncode != 0:
        raise RuntimeError(f"iverilog failed: {(cp.stdout or '').strip()[:300]}")
    cp = tools.run([vvp, "-n", "tb.vvp"], cwd=workdir, timeout=120, log="vvp.log")
    if cp.returncode != 0:
        raise RuntimeError(f"vvp failed: {(cp.stdout or '').strip()[:300]}")
    got = {}
    for ln in (cp.stdout or "").splitlines():
        parts = ln.split()
        if parts and parts[0] in ("before", "after"):
            got[parts[0]] = parts[1:]
    n = len(the_cases)
    if len(got.get("before", [])) != n or len(got.get("after", [])) != n:
        raise RuntimeError(f"vvp output not read: {(cp.stdout or '').strip()[:300]}")
    return [(got["before"][c].lower(), got["after"][c].lower()) for c in range(n)]
