# Shwing

A cell library and layout QA layer for IHP SG13G2 (the process kit `ihp-sg13g2` under `$PDK_ROOT`),
for an eight-bit low-swing global bus on a test chip. The specification is `../shared/SPECIFICATION.md`;
what of it is not built yet is listed in [UNMET.md](UNMET.md).

## The two commands

On a fresh machine with the chip tools (Magic, Netgen, KLayout, ngspice, OpenROAD-flow-scripts,
Icarus Verilog) and the kit installed:

    make build    # the main job: build every cell from source into build/<cell>/ and sign it off
    make test     # the tests (what .ci/run runs)

Both first make `.venv` from `requirements.txt` (klayout, numpy, jinja2, pytest, pytest-xdist from PyPI: the packages the project imports; networkx, named in SPEC 1.1, is installed once a module imports it, see UNMET.md).
`make build` prints one table of cell × gate with each gate's verdict and time, then the report of each
miss; it exits non-zero on any miss.

## What is here

| path | what |
|---|---|
| `cells/<name>/` | one folder a cell: `cell.toml` (pins, function, parameters), schematic `<name>.spice` (not derived from the layout), layout generator `layout.py`, `notes.md` |
| `shwing/template.py` | the slice template's rule table (SPEC 3.1): each number computed from the kit's rule table or LEF, with the rule names it answers to |
| `shwing/layout.py`, `shwing/templates/draw.tcl.j2` | a cell's drawing rendered to Magic Tcl through jinja2, run with `magic -dnull -noconsole`, which writes the GDS |
| `shwing/views/` | one writer a view: LEF, Liberty, Verilog, CDL |
| `shwing/gates/` | one module a gate, each returning one `Verdict`; `shwing GATE ...` runs one alone |
| `views/` | committed views: `lef/`, `lib/` (typ and slow), `verilog/` |
| `flow/block/` | the routed test block (OpenROAD-flow-scripts on ihp-sg13g2) |
| `tests/` | pytest gates; `tests/cases/` holds the project's own inputs and damage patches |

## Committed views

`views/` holds what a block needs from the library: `lef/<cell>.lef`, `lib/shwing_typ_1p20V_25C.lib` and
`lib/shwing_slow_1p08V_125C.lib` (named and conditioned as the kit's own Liberty files),
`verilog/shwing.v` (specify delays read from the typ Liberty file) and `slice_template.md`. The gates
regenerate each from source and compare. After a change to a cell, `python -m shwing build
--update-views` writes them anew, and does so only for a cell that passed the DRC gate (all three engines, cell and
abutment array) and LVS, so a committed view never locks a layout fault in.

## Gates

Each runs alone on any GDS or netlist given on the command line, e.g.

    python -m shwing drc FILE.gds
    python -m shwing cutsize FILE.gds --top CELL
    python -m shwing lvs FILE.gds SCHEMATIC.spice
    python -m shwing lef --cell ls_inv

and exits 0 on a pass, 1 on a miss, and 2 when the check could not run (a missing tool, file or report,
an unread line, a crash or a time-out: never a pass). A check that misses today
passes its gate only when the unmet list names it by a `miss:` key (UNMET.md, shwing/unmet.py); the build
table then shows `PASS+N listed` and prints each listed miss, and a listed key whose check passes fails
the gate, so the list stays exact.

The DRC gate runs three engines on every cell and on its abutment array, and fails on a miss of any:
the kit's KLayout deck (run_drc.py --no_density), Magic's DRC with the kit's Magic technology file, and
Shwing's exact cut-size check (`shwing/decks/cutsize.py`, a KLayout script run with `klayout -b`: every
cut of Cont, Via1 to Via4, TopVia1, Vmim and TopVia2 against its exact-size rule, contact bars as the CntB rules
allow). Each engine misses something the others catch (the gate's docstring says what); the report names
each engine's rules, and a rule flagged by one engine and not the other is listed, never waived.
`make build` prints a line as each gate ends, then the table.

The routed block runs once in CI: `make build` stores its verdict in build/block with a stamp of every
input it used (shwing/gates/block.py says which), and `make test` takes that verdict only when the
stamp of its own inputs is the same; otherwise it runs the block itself. The block's damage tests check
the stored flow results again: every check runs on them, except that the DRC verdict of a merged GDS
unchanged byte for byte, with the same code, kit files and tools, is the one stored by the run that
checked it, and the report says so.

Every gate's damaged copies and limit cases are in `tests/`, planted by the deliberate-test-bug patches
and scripts in `tests/cases/` (each headed so, each applied to a copy): for every limit a case just past
it on each side that must fail and one just inside that must pass, and for every check over several
corners, pins, arcs, orientations or vectors a case where one item alone fails. The independent bench
(`shwing/bench.py`) shares nothing with the characterizer but the kit's models and the netlist.

## Environment

Every kit tool is run with `PDK=ihp-sg13g2` and `PDK_ROOT` (default `/opt/pdk`); the kit's KLayout
scripts run with `$PYTHON_EXE` (default `/opt/eda/bin/python3`). The layout rule values are read by
name from the kit's DRC rule table (`shwing/pdk.py`). All packages named in SPEC 1.1 are served by PyPI.
