"""The CDL writer: the library's schematic netlist, one .subckt a cell, from each cell's own
schematic (cells/<name>/<name>.spice). The subckt line must list the ports in cell.toml's order."""
from __future__ import annotations

import tomllib
from pathlib import Path

from shwing import CELLS_DIR
from shwing.spice import subckt_ports


def cell_text(cell: str) -> str:
    d = CELLS_DIR / cell
    meta = tomllib.loads((d / "cell.toml").read_text())
    text = (d / f"{cell}.spice").read_text()
    ports = subckt_ports(text, cell)
    if ports is None:
        raise ValueError(f"{cell}: no .subckt {cell} in its schematic")
    if ports != meta["ports"]:
        raise ValueError(f"{cell}: schematic ports {ports} differ from cell.toml {meta['ports']}")
    return text


def write(cells: list[str], path: Path) -> Path:
    parts = ["* Shwing library netlist, written by shwing.views.cdl from each cell's schematic.\n"]
    parts += [cell_text(c).rstrip() + "\n" for c in cells]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))
    return path
