# The routed test block (SPEC 2.7, 8.5)

`python3 -m shwing block` (shwing/gates/block.py) places and routes this block with
OpenROAD-flow-scripts (`$FLOW_HOME`, platform ihp-sg13g2) into `build/block/`, then times it at both
corners with OpenSTA and checks its merged GDS with the kit's DRC and LVS. Nothing is written into the
repository outside `build/` or into `$FLOW_HOME`.

Every step of the gate runs, whatever an earlier one found, and the report gives each step's status
(pass, miss, or not run with the reason); with `--flow-dir` the flow's results of an earlier run are
checked again and every check runs, the flow's inputs being compared by content with the ones given;
the DRC verdict of a merged GDS byte for byte the same as the one the earlier run checked, with the same
code, kit files and tools, is taken from that run's stored verdict (shwing/gates/block.py, prior_drc).
The run folder holds `stamp.json` (the sha256 of every input the run used; block.py's docstring lists
them) and `verdict.json`; tests/test_block.py takes `build/block` instead of running the block again
only when that stamp equals the one of its own inputs.

| file | what |
|---|---|
| `shwing_block.v` | four lanes: kit flip-flop `sg13g2_dfrbpq_1` → `ls_inv` → `ls_inv` → `sg13g2_dfrbpq_1`; every reg-to-reg path runs through two ls_inv |
| `constraint.sdc` | SPEC 2.7: 2.0 ns clock, input/output delays 20 % of the period, derates early 0.95 / late 1.05, max transition 0.5 ns |
| `config.mk` | the ORFS design configuration: corners `typ slow`, each with the kit's Liberty under `$PDK_ROOT` and ours; die 150 µm, core 110 µm 20 µm inside (the platform's power ring); fill cells `sg13g2_fill_1 sg13g2_fill_2` only; `SYNTH_ARGS = -noabc` |
| `preserve_ls_inv.tcl` | `POST_SYNTH_TCL` hook: connects the supply pins, then `set_dont_touch` on every ls_inv (stored in the database, so no later repair or resize removes one) |
| `rc_corners.toml` | the corner table (each corner's kit and Shwing Liberty and its RC, checked against SPEC 2's table) and the slow corner's RC factors per layer (max/target of the process specification, Sections 2.13 and 2.17) with the numbers they come from; typ is the platform's `setRC.tcl` as it is |
| `parasitics.tcl` | OpenROAD: per-corner `set_layer_rc` and `estimate_parasitics -global_routing` on the final database, one SPEF per corner |
| `sta_corner.tcl` | OpenSTA, one corner: its Liberty pair, the SDC, its SPEF; setup and hold paths through ls_inv, worst slack, violator counts |
| `write_cdl.tcl` | OpenROAD `write_cdl -include_fillers`: the LVS netlist with the filler cells |
| `sdc_check.tcl` | OpenSTA reads the SDC against `shwing_block.v` and writes it back with every value resolved |
| `pin_vias.py` | OpenROAD (`openroad -python`): reads the final DEF with the LEF files the flow read, prints the design's track patterns and every Via1 whose cut centre lies on a cell's signal pin (Metal1); the gate's tracks step judges what it prints (shwing.tracks) |

Routing tracks (SPEC 3.1a): the platform's `make_tracks.tcl` makes Metal2 at a 0.42 µm and Metal3 at a
0.48 µm pitch, the kit's technology LEF says Metal2 0.48 µm (vertical) and Metal3 0.42 µm (horizontal),
both at offset 0 (the table of every layer is in views/slice_template.md, read from both files). The gate
writes `build/block/make_tracks.tcl` from the kit's LEF (every routing layer at its PITCH and OFFSET, both
directions) and passes it as MAKE_TRACKS, which ORFS's floorplan.tcl sources instead of the platform's
file; its tracks step checks the script against the LEF, that the floorplan log sources it, and that the
final design's tracks are the LEF's. The floorplan snaps the core's corner to (20.16, 22.68) µm (IFP-0028),
whole sites and whole rows from the die's origin, so a track at x = k · 0.48 µm inside a cell lies on a
Metal2 track of the die. Via1 cuts on cell pins, off the LEF's Metal2 tracks / off the Metal2 tracks the
flow made, of all Via1 on the cells' signal pins (runs of `python -m shwing block` with NUM_CORES=2,
2026-12-17):

| run | tracks the flow made | ls_inv pins | ls_inv | kit cells |
|---|---|---|---|---|
| before (commit f264663, `--out build/block_before` with that commit's ls_inv views) | the platform's | x = 0.24 + k · 0.48 µm | 16 / 8 of 16 | 53 / 21 of 56 |
| after (this change) | the LEF's | x = k · 0.48 µm | 0 / 0 of 16 | 1 / 1 of 56 (sg13g2_dfrbpq_1 CLK of launch_0, x = 36.165 µm) |

Both runs passed every other step (LVS match, DRC clean, both corners' slack positive); the kit cells'
own pins are reported, not judged. With A's pin moved back onto the site centre in a copy of the LEF
(tests/cases/block_lef_a_between_tracks.patch, routed on the LEF's tracks by
`pytest tests/test_block.py -k pin_between_tracks`, 2026-12-17), all 8 Via1 on A pins lay off the LEF's
tracks (8 of 16 on ls_inv's pins; kit cells 2 of 57) and the tracks step's judge named them.

Choices and findings behind them:
- ORFS here has no PRESERVE_CELLS setting; ls_inv is kept by `(* keep *)` in the Verilog and
  `set_dont_touch` after synthesis. `global_connect` skips dont-touch instances (warning ODB-0383), so the
  hook connects VDD/VSS before setting the flag.
- The flow itself runs with both corners (`CORNERS = typ slow`, `LAYER_PARASITICS_FILE` with
  `set_layer_rc -corner`), so placement and repair see both.
- Post-route parasitics are OpenROAD's estimate from the stored routes with each corner's
  `set_layer_rc` values, not an extraction of the detailed routes.
- Via resistances (Section 2.14) are not a sheet resistance or area capacitance, which is what SPEC 2
  names for the slow corner; they keep their typical values.
- The flow's LEFs (tech and standard cells) are the platform's; Liberty, GDS and CDL are the kit's
  under `$PDK_ROOT`. The platform's technology LEF differs from the kit's (read with diff, 2026-12-17):
  TopMetal1's PITCH is 2.28 µm there and 3.28 µm in the kit's, Metal1 has a WIREEXTENSION, TopMetal2 lacks
  the kit's SPACINGTABLE, and the top via rules differ. The tracks are the kit LEF's on every layer; signal
  routing uses Metal2 to Metal5 only (the platform's MIN/MAX_ROUTING_LAYER), whose entries agree.
- The flip-flop is `sg13g2_dfrbpq_1` (no Q_N), so every driver in the block has a load and parasitics.
- The gate's settings step reads the SDC as OpenSTA writes it back and fails on any difference from
  SPEC 2.7, and on any command SPEC 2.7 does not name (a capacitance, fanout or load limit, ...); it
  also fails when the flow's `SDC_FILE` is not this folder's `constraint.sdc`, or its corners read
  another corner's Liberty or another RC file (tests/test_sdc.py plants each).
- ORFS's `scripts/detail_place.tcl` sources the platform's `setRC.tcl` (no `-corner`) after
  `load.tcl` has sourced `rc_corners.tcl`, and does not print it in its log (read in the script
  2026-12-17): in the detailed-placement step the platform's values are set after the corner ones
  (what that does to each corner there was not checked). Every later step's log shows
  `source .../rc_corners.tcl` again, and the gate's parasitics and STA use only `rc_corners.tcl`.
- The merged GDS carries pins on datatype 2 and labels on 25, as the platform's `sg13g2.lyt` says; the
  gate fails on any shape on datatype 16.
