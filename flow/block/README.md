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
  under `$PDK_ROOT`.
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
