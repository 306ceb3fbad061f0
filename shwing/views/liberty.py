"""Liberty writer: one library per corner, named like the kit's (shwing_typ_1p20V_25C, ...).

The library header (units, delay and slew thresholds, slew derate, nominal conditions, every default_*
entry that names no group, in_place_swap_mode) is read from the kit's Liberty file of the same corner
and written out again, so Shwing's and the kit's files share their conventions (SPEC 2.9). The table
templates carry the kit's names and index values (TIMING_DELAY_7x7ds1, POWER_7x7ds1); each table
writes its own index, index_2 being the cell's (shwing.char). Each cell has a cell_footprint of its own
(cell.toml [liberty] footprint), which no kit cell has, so in_place_swap never swaps a Shwing cell with
a kit cell. The cell area is the cell width (cell.toml `sites` times the kit's CoreSite width) times
the CoreSite height, both as the slice template (shwing.template) reads them from the kit's LEF.
Figures are written with six significant digits; the file holds no date. The header records the inputs
the numbers are computed from: per cell, the netlist's digest (shwing.char.netlist_digest: the same for
two extractions that differ only in the order and names of their capacitors) and its interconnect RC;
the sha256 of the kit's files the characterizer reads (kit_inputs: its Liberty file of the corner, its
standard-cell netlist, which gives the input waveform model, and cornerMOSlv.lib, the MOS corner file
the decks load). A regeneration from the same layout and kit is identical. Not recorded: the model files
cornerMOSlv.lib includes, the OSDI models the kit's .spiceinit loads, and the ngspice build.

API: render(corner, cells_data) -> text, write_liberty(corner, cells_data, path),
regenerate(netlists, cells, workdir) -> {corner: text} (one netlist for every corner, or {corner: netlist}:
each corner characterized on its own extraction, SPEC 2.10), characterize_cells({cell: netlist(s)},
workdir) -> {corner: {cell: data}} (what shwing.viewset calls for the build and the views command),
path_for(corner). The header names each cell's netlist and the interconnect RC its extraction was made at
(shwing.extract.netlist_rc).
"""
from __future__ import annotations

import functools
from pathlib import Path

from shwing import BUILD_DIR, VIEWS_DIR, char, extract, spice, template
from shwing.views import libparse

LIB_DIR = VIEWS_DIR / "lib"
DELAY_TEMPLATE = char.INDEX_TEMPLATE
POWER_TEMPLATE = char.POWER_TEMPLATE
# default_* entries of the kit's header that name a group of its (wire loads, conditions) are not copied
DEFAULT_SKIP = ("default_wire_load", "default_wire_load_selection", "default_operating_conditions")
HEADER_COPY = ["delay_model", "capacitive_load_unit", "current_unit", "leakage_power_unit",
               "pulling_resistance_unit", "time_unit", "voltage_unit",
               "input_threshold_pct_fall", "input_threshold_pct_rise", "nom_process",
               "nom_temperature", "nom_voltage", "output_threshold_pct_fall", "output_threshold_pct_rise",
               "slew_derate_from_library", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
               "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise"]
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RC_TEXT = {"typical": "interconnect RC typical: Magic extraction with the kit's technology (shwing.extract)",
           "maximum": "interconnect RC maximum: Magic extraction with the kit's technology scaled by the "
                      "process specification's max/target (shwing.rcmax; SPEC 2, table)",
           "none": "no interconnect RC: a netlist not extracted by shwing.extract"}
POWER_TABLES = ("rise_power", "fall_power")


def kit_inputs(corner: str) -> list[Path]:
    """The kit's files the characterization of a corner reads (the module docstring says why each)."""
    return [spice.kit_liberty(corner), char.kit_netlist(), spice.models_lib()]


def path_for(corner: str, lib_dir: Path | None = None) -> Path:
    return Path(lib_dir or LIB_DIR) / f"{spice.CORNERS[corner].lib_name}.lib"


def cell_area(cell: str) -> float:
    """Sites × the kit's CoreSite, as the slice template reads it from the kit's LEF."""
    return char.cell_toml(cell)["params"]["sites"] * template.value("site_w") * template.value("row_h")


@functools.lru_cache(maxsize=None)
def _kit_header(corner: str) -> list[tuple[str, object]]:
    lib = libparse.parse_file(spice.kit_liberty(corner))
    out = []
    for k in HEADER_COPY:
        v = lib.attr(k)
        if v is None:
            raise libparse.LibertyError(f"kit Liberty {spice.kit_liberty(corner).name}: no {k}")
        out.append((k, v))
    for k, v in lib.attrs:
        if (k.startswith("default_") and k not in DEFAULT_SKIP) or k == "in_place_swap_mode":
            out.append((k, v))
    return out


def _n(x: float) -> str:
    s = f"{x:.6g}"
    return "0" if s in ("-0", "0") else s


def _row(vals) -> str:
    return ", ".join(_n(v) for v in vals)


def _table(kind: str, template: str, ind: str, data: dict, values) -> list[str]:
    rows = [f'{ind}    "{_row(r)}"' for r in values]
    return ([f"{ind}{kind} ({template}) {{",
             f'{ind}  index_1 ("{_row(data["index_1"])}");',
             f'{ind}  index_2 ("{_row(data["index_2"])}");',
             f"{ind}  values ( \\"]
            + [r + (", \\" if i < len(rows) - 1 else " \\") for i, r in enumerate(rows)]
            + [f"{ind}  );", f"{ind}}}"])



def render(corner: str, cells_data: dict[str, dict]) -> str:
    c = spice.CORNERS[corner]
    name = c.lib_name
    first = next(iter(cells_data.values()))
    L = ["/*",
         f" Shwing cell library, corner {c.tag}: {c.mos}, {c.vdd:g} V, {c.temp:g} C.",
         " Written by shwing.views.liberty from ngspice runs of shwing.char on:"]
    for cell, d in cells_data.items():
        L.append(f"   {cell}: {Path(d['netlist']).name} (netlist digest {d['netlist_digest'][:16]}),")
        L.append(f"     {RC_TEXT.get(d['rc'], d['rc'])}")
    L.append(" The kit's files read: " + ", ".join(f"{p.name} (sha256 {spice.sha256(p)[:16]})"
                                                  for p in kit_inputs(corner)) + ".")
    L += [f" Units, thresholds, slew derate, nominal conditions, default_* entries and table templates are",
          f" those of the kit's {c.kit_liberty}; views/kitchar.md compares the characterizer with the kit's own",
          " tables on kit cells (what misses is on UNMET.md, SPEC 2.9).",
          f" Input edges: the output edge of the kit's {char.SHAPE_CELL}, normalized and scaled in time to each",
          " table slew. rise_power and fall_power are each half of a cycle's internal energy (from VDD, less",
          " the load's C * Vdd * swing and the static power); see shwing/char.py.",
          "*/",
          f"library ({name}) {{"]
    for k, v in _kit_header(corner):
        if isinstance(v, list):
            L.append(f"  {k} ({','.join(v)});")
        elif k.endswith("_unit") or k == "default_wire_load_mode":
            L.append(f'  {k} : "{v}";')
        else:
            L.append(f"  {k} : {v};")
    L += [f"  operating_conditions ({name}) {{",
          "    process : 1;",
          f"    temperature : {_n(c.temp)};",
          f"    voltage : {_n(c.vdd)};",
          "  }",
          f"  default_operating_conditions : {name};"]
    pw, gd = first["power"], first["ground"]
    L += [f"  voltage_map ({pw}, {_n(c.vdd)});", f"  voltage_map ({gd}, 0);"]
    conv = char.kit_conventions(corner)
    L += [f"  power_lut_template ({POWER_TEMPLATE}) {{",
          "    variable_1 : input_transition_time;",
          "    variable_2 : total_output_net_capacitance;",
          f'    index_1 ("{_row(conv["power_index"][0])}");',
          f'    index_2 ("{_row(conv["power_index"][1])}");',
          "  }",
          f"  lu_table_template ({DELAY_TEMPLATE}) {{",
          "    variable_1 : input_net_transition;",
          "    variable_2 : total_output_net_capacitance;",
          f'    index_1 ("{_row(conv["slews"])}");',
          f'    index_2 ("{_row(conv["loads"])}");',
          "  }"]
    for cell, d in cells_data.items():
        if d["corner"] != corner:
            raise ValueError(f"{cell}: data is for corner {d['corner']}, not {corner}")
        a, y = d["input"], d["output"]
        L += [f"  cell ({cell}) {{",
              f"    area : {_n(cell_area(cell))};",
              f'    cell_footprint : "{d["footprint"]}";',
              f"    cell_leakage_power : {_n(d['cell_leakage_power'])};"]
        for when, val in d["leakage"].items():
            L += ["    leakage_power () {", f"      value : {_n(val)};", f'      when : "{when}";',
                  f'      related_pg_pin : "{pw}";', "    }"]
        L += [f"    pg_pin ({pw}) {{", "      pg_type : primary_power;", f'      voltage_name : "{pw}";', "    }",
              f"    pg_pin ({gd}) {{", "      pg_type : primary_ground;", f'      voltage_name : "{gd}";', "    }"]
        pc = d["pin_cap"]
        L += [f"    pin ({a}) {{", '      direction : "input";',
              f'      related_power_pin : "{pw}";', f'      related_ground_pin : "{gd}";',
              f"      max_transition : {_n(max(d['index_1']))};",
              f"      capacitance : {_n(pc['capacitance'])};",
              f"      rise_capacitance : {_n(pc['rise_capacitance'])};",
              f"      rise_capacitance_range ({_row(pc['rise_capacitance_range'])});",
              f"      fall_capacitance : {_n(pc['fall_capacitance'])};",
              f"      fall_capacitance_range ({_row(pc['fall_capacitance_range'])});",
              "    }"]
        L += [f"    pin ({y}) {{", '      direction : "output";',
              f'      function : "{d["function"]}";',
              f'      related_power_pin : "{pw}";', f'      related_ground_pin : "{gd}";',
              f"      min_capacitance : {_n(min(d['index_2']))};",
              f"      max_capacitance : {_n(max(d['index_2']))};",
              "      timing () {",
              f'        related_pin : "{a}";',
              f"        timing_sense : {d['sense']};",
              "        timing_type : combinational;"]
        for k in TIME_TABLES:
            L += _table(k, DELAY_TEMPLATE, "        ", d, d["tables"][k])
        L += ["      }", "      internal_power () {", f'        related_pin : "{a}";',
              f'        related_pg_pin : "{pw}";']
        for k in POWER_TABLES:
            L += _table(k, POWER_TEMPLATE, "        ", d, d["tables"][k])
        L += ["      }", "    }", "  }"]
    L += ["}", ""]
    return "\n".join(L)


def write_liberty(corner: str, cells_data: dict[str, dict], path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(corner, cells_data))
    return path


def characterize_cells(netlists: dict, workdir: Path | None = None,
                       corners: tuple[str, ...] | None = None) -> dict[str, dict[str, dict]]:
    """Characterize each cell from its own netlist ({cell: netlist for every corner, or {corner: netlist}})
    at every corner: {corner: {cell: data}}, the input of render(). A netlist extracted at another corner's
    RC is refused (SPEC 2.10)."""
    corners = tuple(corners or spice.CORNERS)
    workdir = Path(workdir or BUILD_DIR / "char")
    per_corner: dict[str, dict[str, dict]] = {c: {} for c in corners}
    for cell, netlist in netlists.items():
        nets = extract.per_corner(netlist, corners)
        bad = extract.corner_problems(nets, liberty=True)
        if bad:
            raise ValueError("; ".join(bad))
        res = char.characterize_many(nets, cell, list(corners), workdir / cell)
        for c in corners:
            per_corner[c][cell] = dict(res[c], rc=extract.netlist_rc(nets[c]) or "none")
    return per_corner


def regenerate(netlist: Path | dict, cells: tuple[str, ...] = ("ls_inv",), workdir: Path | None = None,
               corners: tuple[str, ...] | None = None) -> dict[str, str]:
    """Characterize the cells from netlist (one for every corner, or {corner: netlist}) at every corner
    and return {corner: Liberty text}. A netlist extracted at another corner's RC is refused (SPEC 2.10).

    Nothing is written to views/; the caller decides (the build writes, the gate compares)."""
    per_corner = characterize_cells({cell: netlist for cell in cells}, workdir, corners)
    return {c: render(c, per_corner[c]) for c in per_corner}


def write_all(texts: dict[str, str], lib_dir: Path | None = None) -> list[Path]:
    out = []
    for corner, text in texts.items():
        p = path_for(corner, lib_dir)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
        out.append(p)
    return out
