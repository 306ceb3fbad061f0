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
| `cells/ls_drv/` | the low-swing driver, schematic only so far: `ls_drv.spice` written from the paper, `notes.md` (each point the paper leaves open, with the choice made), `states.py` (the node states of the paper's Section III), `size.py` (the sizing search) with its record `sizing.toml` and report `sizing.md`, and the bench report `bench.md` |
| `shwing/drvbench.py`, `shwing/gates/drvbench.py` | the driver bench of SPEC 2.5 and 7.1 (any ls_drv netlist, a two-inverter chain of the same gate width, the kit's sg13g2_buf_8; typ and slow, 1 and 5 pF) and its gate, which judges SPEC 7.5's targets and prints SPEC 7.2's claims |
| `shwing/template.py` | the slice template's rule table (SPEC 3.1): each number computed from the kit's rule table or LEF, with the rule names it answers to |
| `shwing/extract.py`, `shwing/rcmax.py` | Magic extraction (LVS; parasitic at typical and at maximum RC, the latter on the derived technology) |
| `shwing/layout.py`, `shwing/templates/draw.tcl.j2` | a cell's drawing rendered to Magic Tcl through jinja2, run with `magic -dnull -noconsole`, which writes the GDS |
| `shwing/views/` | one writer a view: LEF, Liberty, Verilog, CDL (the kit's form; the LVS gates read schematics through it too) |
| `shwing/viewset.py` | every view of a cell, made one way for `make views` and `make build` |
| `shwing/gates/` | one module a gate, each returning one `Verdict`; `shwing GATE ...` runs one alone |
| `views/` | committed views: `lef/`, `lib/` (typ and slow), `verilog/` |
| `flow/block/` | the routed test block (OpenROAD-flow-scripts on ihp-sg13g2) |
| `tests/` | pytest gates; `tests/cases/` holds the project's own inputs and damage patches |

## Committed views

`views/` holds what a block needs from the library: `lef/<cell>.lef` (with each signal pin's antenna data,
ANTENNAGATEAREA and ANTENNADIFFAREA traced from the GDS as the kit's cells carry them), `lib/shwing_typ_1p20V_25C.lib` and
`lib/shwing_slow_1p08V_125C.lib` (named and conditioned as the kit's own Liberty files),
`verilog/shwing.v` (specify delays read from the typ Liberty file), `slice_template.md` and `kitchar.md`
(the characterizer on the kit's own cells against the kit's tables, SPEC 2.9: `python -m shwing kitchar
--write`). The Liberty files follow the kit's conventions (shwing/char.py says how each was found): 7 x 7
tables on the kit's index values, index_2 scaled with the cell's drive as the kit's cells do, the kit's
default_* entries, and a cell_footprint of Shwing's own (`shwing_ls_inv`), which no kit cell has, so
in_place_swap never exchanges a Shwing cell with a kit cell. Each corner's
Liberty is characterized on its own Magic extraction (SPEC 2.10): typ on the kit's Magic technology as it
is (`build/<cell>/<cell>.pex.spice`), slow at maximum RC (`<cell>.maxrc.pex.spice`) on a copy of that
technology written under build/ by `shwing/rcmax.py`, whose docstring says which values it scales by the
process specification's max/target (`flow/block/rc_corners.toml`, the table the routed block's slow
corner uses too) and which it keeps typical. The gates regenerate each from source and compare. After a change to a cell, `python -m shwing build
--update-views` writes them anew, and does so only for a cell that passed the DRC gate (all three engines, cell and
abutment array) and LVS, so a committed view never locks a layout fault in.

## Views without sign-off

    make views    # every view of every cell into build/views/; no DRC, LVS or other gate is run

(`python -m shwing views [--cells CELL ...] [--out DIR]` alone.) For each cell with a layout it draws the
GDS with Magic, writes the LEF and the CDL, extracts the layout with Magic (R and C, at typical RC and at
maximum RC) and characterizes it with ngspice at typ and slow, each corner on its own extraction: the same steps, through the same function (`shwing/viewset.py`), as
`make build`, which then signs the cell off. It writes into `build/views/`:

| file | what |
|---|---|
| `gds/<cell>.gds`, `lef/<cell>.lef` | one file a cell |
| `cdl/shwing.cdl` | every cell in the kit's CDL form (as `sg13g2_stdcell.cdl`): `.SUBCKT` in cell.toml's port order, `*.PININFO` with each pin's direction, `M` lines with m, w, l, ng |
| `lib/shwing_typ_1p20V_25C.lib`, `lib/shwing_slow_1p08V_125C.lib` | every cell, one file a corner |
| `verilog/shwing.v` | every cell, specify delays from the typ file above |
| `dont_use.txt` | the cells synthesis and the resizer must not pick, each with its reason |
| `orfs.mk` | the lines an OpenROAD-flow-scripts design needs (below) |

Each cell's run files stay in `build/views/runs/<cell>/`. The set is written whole or not at all: when a
step fails (a tool missing from PATH, a garbled cell source, a failed extraction or simulation), the
command removes the old set, exits 1 and names every file it did not write and the step that failed.

In an OpenROAD-flow-scripts design on platform ihp-sg13g2, one line in the design's `config.mk`

    include /path/to/shwing/build/views/orfs.mk

gives (paths taken from where `orfs.mk` lies)

    export ADDITIONAL_LEFS += .../build/views/lef/ls_inv.lef
    export ADDITIONAL_GDS += .../build/views/gds/ls_inv.gds
    export ADDITIONAL_TYP_LIBS += .../build/views/lib/shwing_typ_1p20V_25C.lib
    export ADDITIONAL_SLOW_LIBS += .../build/views/lib/shwing_slow_1p08V_125C.lib
    export DONT_USE_CELLS += ls_inv

The platform adds its own DONT_USE_CELLS after these. There is no fast-corner Liberty yet (SPEC 6.6,
release 2), so ADDITIONAL_FAST_LIBS gets nothing: a block timed at the kit's fast corner has no figures
for a Shwing cell.

**Cells synthesis must not pick.** Each `cell.toml` says whether synthesis (abc) and the resizer may pick
the cell (`synthesis = true` or `false`, with `synthesis_reason`); `make views` refuses a cell.toml
that does not say. Every cell so far says false, and DONT_USE_CELLS lists it:
- `ls_inv` is placed by name, as the driver's and the benches' inverter. Given beside the kit's library,
  abc maps plain inverters onto it (`tests/test_views.py` shows this with yosys, and shows that with
  `-dont_use ls_inv`, as OpenROAD-flow-scripts passes DONT_USE_CELLS, abc takes `sg13g2_inv_1`), and it has
  no fast-corner Liberty.
- `ls_drv` (no layout yet, so not in the views) and, when they come, `ls_rx` and the `cml_*` cells are
  low-swing or current-mode cells: their levels are not CMOS rail to rail, and synthesis or the resizer
  must never use them as logic or buffers.

A cell placed by name must also be kept from the flow's buffer removal and resizing: set it dont_touch
after synthesis, as `flow/block/preserve_ls_inv.tcl` does (../shared/TOOL-NOTES.md,
OpenROAD-flow-scripts). The routed block (`flow/block/config.mk`) does not include `orfs.mk`: it sets
these variables itself, from `build/ls_inv/` (LEF, GDS) and `views/lib/` (Liberty), and instantiates every
cell by name with abc left out.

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

## The driver bench

`make build` runs it after the cells and prints its table; alone:

    python -m shwing drvbench [NETLIST]                       # ls_drv's schematic by default
    python -m shwing drvbench --report cells/ls_drv/bench.md  # and write the committed report

Each driver is driven through the input inverter of SPEC 2.5 at 500 MHz with 100 ps edges. A driver
that does not switch or does not settle is reported as a miss, never as a number. A miss of ls_drv at
a condition of SPEC 2.5, and a SPEC 7.5 target it misses, is on the unmet list or fails the gate; the
chain and buf_8 are references, reported as they are (the unmet list says where they give no figure),
and the 0.96 V runs of SPEC 7.2 are printed only. The sizes in `cells/ls_drv/ls_drv.spice` come from
`python cells/ls_drv/size.py --apply` (and `--vdd 0.96` for the SPEC 7.2 comparison), a deterministic
search that runs ngspice on as many cores as it is given (`--workers`, one thread a run); it takes
minutes and is not part of CI, which checks that the schematic carries its result.

## Environment

Every kit tool is run with `PDK=ihp-sg13g2` and `PDK_ROOT` (default `/opt/pdk`); the kit's KLayout
scripts run with `$PYTHON_EXE` (default `/opt/eda/bin/python3`). The layout rule values are read by
name from the kit's DRC rule table (`shwing/pdk.py`). All packages named in SPEC 1.1 are served by PyPI.
