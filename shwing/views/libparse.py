"""A small, strict Liberty reader: enough for this project's own files and for the kit's.

Grammar read: groups `name (args) { ... }`, simple attributes `name : value ;`, complex attributes
`name (args) ;`, /* */ comments, backslash line continuations, quoted strings. Anything else (an
unbalanced brace, a stray token, end of file inside a group) raises LibertyError with the line number;
a table whose values do not match its index lengths, or do not read as numbers, raises too.
"""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import numpy as np


class LibertyError(ValueError):
    pass


@dataclasses.dataclass
class Group:
    kind: str
    args: list[str]
    attrs: list[tuple[str, object]] = dataclasses.field(default_factory=list)  # (name, str | list[str])
    groups: list["Group"] = dataclasses.field(default_factory=list)
    line: int = 0

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def attr(self, name: str, default=None):
        for k, v in self.attrs:
            if k == name:
                return v
        return default

    def all(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]

    def find(self, kind: str, name: str | None = None) -> "Group | None":
        for g in self.groups:
            if g.kind == kind and (name is None or g.name == name):
                return g
        return None

    def num(self, name: str) -> float:
        v = self.attr(name)
        if v is None:
            raise LibertyError(f"{self.kind}({self.name}): no attribute {name}")
        try:
            return float(v)
        except (TypeError, ValueError) as exc:
            raise LibertyError(f"{self.kind}({self.name}): {name} is not a number: {v!r}") from exc


_TOKEN = re.compile(r"""
    (?P<ws>[ \t\r\f]+|\\\r?\n) |
    (?P<nl>\n) |
    (?P<comment>/\*.*?\*/) |
    (?P<string>"(?:[^"\\\n]|\\.)*") |
    (?P<punct>[(){}:;,]) |
    (?P<word>[^\s(){}:;,"]+)
""", re.X | re.S)


def _tokens(text: str):
    pos, line = 0, 1
    n = len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        if not m:
            raise LibertyError(f"line {line}: cannot read {text[pos:pos + 20]!r}")
        kind = m.lastgroup
        val = m.group()
        if kind == "comment":
            if val.startswith("/*") and not val.endswith("*/"):
                raise LibertyError(f"line {line}: unterminated comment")
        if kind in ("ws", "comment", "nl"):
            line += val.count("\n")
        elif kind == "string":
            yield ("str", val[1:-1].replace("\\\n", ""), line)
        elif kind == "punct":
            yield (val, val, line)
        else:
            if val.startswith("/*") or val.startswith('"'):
                raise LibertyError(f"line {line}: unterminated comment or string")
            yield ("word", val, line)
        pos = m.end()


def parse(text: str) -> Group:
    """Parse Liberty text; return the top group (normally `library`)."""
    toks = list(_tokens(text))
    i = 0

    def peek(k=0):
        return toks[i + k] if i + k < len(toks) else ("eof", "", toks[-1][2] if toks else 0)

    def expect(kind):
        nonlocal i
        t = peek()
        if t[0] != kind:
            raise LibertyError(f"line {t[2]}: expected {kind!r}, found {t[1]!r}")
        i += 1
        return t

    def read_args():
        nonlocal i
        expect("(")
        args = []
        while peek()[0] != ")":
            t = peek()
            if t[0] not in ("str", "word"):
                raise LibertyError(f"line {t[2]}: unexpected {t[1]!r} in argument list")
            args.append(t[1])
            i += 1
            if peek()[0] == ",":
                i += 1
        expect(")")
        return args

    def read_body(group: Group):
        nonlocal i
        while True:
            t = peek()
            if t[0] == "}":
                i += 1
                return
            if t[0] == "eof":
                raise LibertyError(f"line {t[2]}: end of file inside {group.kind}({group.name}) "
                                   f"opened at line {group.line}")
            if t[0] != "word":
                raise LibertyError(f"line {t[2]}: unexpected {t[1]!r}")
            name = t[1]
            i += 1
            nxt = peek()
            if nxt[0] == ":":
                i += 1
                val = peek()
                if val[0] not in ("word", "str"):
                    raise LibertyError(f"line {nxt[2]}: attribute {name} has no value")
                i += 1
                if peek()[0] == ";":
                    i += 1
                elif peek()[0] != "}":
                    raise LibertyError(f"line {peek()[2]}: attribute {name}: expected ';', "
                                       f"found {peek()[1]!r}")
                group.attrs.append((name, val[1]))
            elif nxt[0] == "(":
                args = read_args()
                if peek()[0] == "{":
                    i += 1
                    sub = Group(name, args, line=nxt[2])
                    read_body(sub)
                    group.groups.append(sub)
                else:
                    if peek()[0] == ";":
                        i += 1
                    group.attrs.append((name, args))
            else:
                raise LibertyError(f"line {nxt[2]}: after {name!r}, unexpected {nxt[1]!r}")

    t = peek()
    if t[0] != "word":
        raise LibertyError("empty or unreadable Liberty text")
    kind = t[1]
    i += 1
    args = read_args()
    expect("{")
    top = Group(kind, args, line=t[2])
    read_body(top)
    if i != len(toks):
        raise LibertyError(f"line {peek()[2]}: text after the end of {kind}({top.name})")
    return top


def parse_file(path: Path) -> Group:
    return parse(Path(path).read_text())


def floats(s) -> list[float]:
    """'0.1, 0.2' (or a list of such strings) -> [0.1, 0.2]; non-numbers raise LibertyError."""
    parts = s if isinstance(s, list) else [s]
    out = []
    for p in parts:
        for x in str(p).split(","):
            x = x.strip()
            if not x:
                raise LibertyError(f"empty number in {p!r}")
            try:
                out.append(float(x))
            except ValueError as exc:
                raise LibertyError(f"not a number: {x!r}") from exc
    return out


@dataclasses.dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: np.ndarray          # shape (len(index_1), len(index_2))


def table(g: Group, templates: dict[str, Group] | None = None) -> Table:
    """Read a table group; index values come from the group or from its template."""
    tmpl = (templates or {}).get(g.name)

    def idx(n):
        v = g.attr(f"index_{n}")
        if v is None and tmpl is not None:
            v = tmpl.attr(f"index_{n}")
        return floats(v) if v is not None else None

    i1, i2 = idx(1), idx(2)
    vals = g.attr("values")
    if vals is None or i1 is None:
        raise LibertyError(f"table {g.kind} at line {g.line}: no values or no index_1")
    rows = [floats(r) for r in (vals if isinstance(vals, list) else [vals])]
    if i2 is None:
        i2 = []
        arr = np.array(rows, dtype=float).reshape(len(i1), 1) if sum(map(len, rows)) == len(i1) else None
    else:
        arr = np.array(rows, dtype=float) if all(len(r) == len(i2) for r in rows) else None
    if arr is None or arr.shape[0] != len(i1):
        raise LibertyError(f"table {g.kind} at line {g.line}: values do not match the index lengths "
                           f"({len(i1)} x {len(i2)})")
    return Table(i1, i2, arr)


def templates(lib: Group) -> dict[str, Group]:
    return {g.name: g for g in lib.groups if g.kind in ("lu_table_template", "power_lut_template")}


def interpolate(t: Table, x1: float, x2: float) -> float:
    """Bilinear interpolation in a 2-D table (linear extrapolation from the edge cells outside)."""
    def bracket(idx, x):
        k = int(np.searchsorted(idx, x)) - 1
        k = min(max(k, 0), len(idx) - 2)
        return k, (x - idx[k]) / (idx[k + 1] - idx[k])
    i, fi = bracket(t.index_1, x1)
    j, fj = bracket(t.index_2, x2)
    v = t.values
    return float((1 - fi) * (1 - fj) * v[i, j] + fi * (1 - fj) * v[i + 1, j]
                 + (1 - fi) * fj * v[i, j + 1] + fi * fj * v[i + 1, j + 1])


def timing_tables(lib: Group, cell: str, out_pin: str, related: str) -> dict[str, Table]:
    """cell_rise, cell_fall, rise_transition, fall_transition of the arc related -> out_pin."""
    c = lib.find("cell", cell)
    if c is None:
        raise LibertyError(f"no cell {cell}")
    p = c.find("pin", out_pin)
    if p is None:
        raise LibertyError(f"cell {cell}: no pin {out_pin}")
    tm = templates(lib)
    for tg in p.all("timing"):
        if tg.attr("related_pin") == related:
            return {g.kind: table(g, tm) for g in tg.groups}
    raise LibertyError(f"cell {cell} pin {out_pin}: no timing arc from {related}")
