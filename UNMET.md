# The unmet list

Every item of the Shwing specification not yet built, and every figure not yet met, with its reason.
Printed by CI. No release is cut while it holds a row. Rows leave only when what they name is built
and gated.

A check of a gate that misses today is named here by a key written `miss:<key>` (shwing/unmet.py): the
gate reports it as a listed miss instead of failing, a miss that is not listed fails the gate, and a
listed key whose check passes fails it too, so that this list says exactly what misses. A test that
fails today stays in as `xfail(strict=True)` with its row here.

| SPEC | item | state | reason |
|---|---|---|---|
| 1.1 | networkx in the library | not built | no module uses a graph yet, so it is not installed (the registry is asked only for what the project imports; tests/test_project.py checks that); it comes with the first module that imports it |
| 2 | fast corner (mos_ff, 1.32 V, −40 °C, minimum RC) | not built | release 2 (SPEC 6.6) |
| 2.2 | ls_inv's delay and transition tables against the independent bench, strong driver (input edges of 25 to 40 ps) into 1 fF | not met | the bench's delays and transitions are 1.8 to 4.1 ps above the tables there (typ cell_fall +2.19 ps of 2 ps allowed; slow cell_rise +3.82 ps, 1.91 x the allowed), at both corners; at its other three points (weak driver, 150 fF) every check is within 0.85 x. Run: `python -m pytest tests/test_bench.py`, 2026-12-17. Neither the bench nor the characterizer was changed to agree; the tables' input edge (the cell's own output edge, time-scaled) and the bench's real driver edge differ most at the fastest edges. The Liberty gate reports these checks as listed misses: `miss:bench ls_inv typ cell_fall (strong driver, 1 fF, input rise)`, `miss:bench ls_inv typ rise_transition (strong driver, 1 fF, input fall)`, `miss:bench ls_inv typ fall_transition (strong driver, 1 fF, input rise)`, `miss:bench ls_inv slow cell_rise (strong driver, 1 fF, input fall)`, `miss:bench ls_inv slow cell_fall (strong driver, 1 fF, input rise)`, `miss:bench ls_inv slow rise_transition (strong driver, 1 fF, input fall)`, `miss:bench ls_inv slow fall_transition (strong driver, 1 fF, input rise)` |
| 2.6 | bus skew of the eight-slice bus macro below 2 % at typ and slow | not built | no bus macro yet |
| 2.7 | each corner's RC through the whole routed-block flow | not met | ORFS's scripts/detail_place.tcl sources the platform's setRC.tcl (without a corner) after the corner RC file, without logging it, so detailed placement runs with the platform's values set last; every later step sources flow/block's corner RC file again, and the gate's parasitics and STA use only that file, but the effect on detailed placement was not checked (found reading the flow scripts while working issue 6, 2026-12-17) |
| 2.7 | the routed block's technology LEF | not checked | the flow reads the platform's own sg13g2_tech.lef (ORFS TECH_LEF), not the kit's: TopMetal1's PITCH is 2.28 µm there and 3.28 µm in the kit's, Metal1 has a WIREEXTENSION, TopMetal2 lacks the kit's SPACINGTABLE and the top via rules differ (the two files compared with diff while working issue 8, 2026-12-17). The block's tracks are the kit LEF's on every layer (SPEC 3.1a, gated), and signal routing uses Metal2 to Metal5, whose entries agree; what the other differences do to the power grid and the top layers was not checked |
| 2.9 | characterizer shown on kit cells (sg13g2_inv_1, sg13g2_inv_2, sg13g2_buf_8 from the kit's netlists) against the kit's tables within SPEC 2.2's tolerance | not built | the characterizer has been run on ls_inv only |
| 2.10 | slow Liberty from an extraction at maximum RC | not met | both corners are characterized from one extraction with the kit's typical Magic parasitics; the slow Liberty's interconnect RC is therefore typical (the routed block's slow corner does use maximum RC) |
| 3.1 | Metal3 bias and low-swing tracks used by a cell | not built | the tracks are reserved in the rule table; no cell has a bias or low-swing net yet |
| 3.3 | slices abut with each other and beside kit cells, as a gate | not built | the DRC abutment array holds one cell with itself (R0, R0, MY columns; R0/MX rows); only one slice exists, and kit neighbours are met only where the routed block's placer puts them |
| 4.1 | `ls_drv`: layout, views (LEF, Liberty, Verilog, CDL) and sign-off (DRC, LVS, extraction, the routed block) | not built | the circuit (cells/ls_drv/ls_drv.spice, each open point of the paper with its choice in cells/ls_drv/notes.md), its sizes (cells/ls_drv/size.py, sizing.md) and the driver bench on the schematic are built; the layout is the issue "ls_drv layout", which draws it at these sizes; `shwing build` draws only cells with a layout.py |
| 4.2 | `ls_drv_ad` | not built | not started: it adds MU9/MD9 and MU6/MD6 to ls_drv, whose layout comes first (SPEC 8's order) |
| 4.3 | `ls_rx` | not built | not started: the receiver is sized against ls_drv's swing, known so far on the schematic only (0.548 V at typ 5 pF, cells/ls_drv/bench.md); SPEC 8's order puts ls_drv's layout and routed block first |
| 4.4 | `cml_buf`, `cml_latch`, `cml_bias` | not built | not started: SPEC 8's order puts the central cells (ls_drv) first |
| 4.5 | current-mode block LEF and table | not built | no current-mode cell yet |
| 5.1 | `pairsym` deck | not built | not started: no cell has a differential pair yet |
| 5.2 | `railguard` deck | not built | not started: no cell has a bias or second-supply net yet |
| 5.3 | `slicepitch` deck | not built | not started (a later issue). The pin tracks it is to check are the rule table's since SPEC 3.1a was built (views/slice_template.md); today a cell's pins are checked only as it is drawn (shwing.layout.build_gds refuses a signal pin that holds no Via1 on a track) and in the routed block (Via1 on ls_inv's pins on the LEF's tracks) |
| 5.4 | decks run on sg13g2_stdcell | not built | no deck yet |
| 5.5 | garbled-input case per deck | not built | no deck yet |
| 6.1 | `cml_and2`, `cml_xor2`, `cml_mux2`, `cml_dff`, `cml_div2` | not built | release 2 |
| 6.2 | `cmos2cml`, `cml2cmos` | not built | release 2 |
| 6.3 | source-follower driver (SSDLC) | not built | release 2 |
| 6.4 | 4:1 pseudo-NMOS current-mode multiplexer | not built | release 2 |
| 6.5 | extracted-capacitance symmetry check | not built | release 2 |
| 6.6 | fast corner for every cell | not built | release 2 |
| 7.1 | the driver bench on ls_drv's extracted netlist | not built | the bench runs on the schematic with lumped loads (cells/ls_drv/bench.md); the extracted netlist needs the layout (issue "ls_drv layout"); the harness takes it as it is (`python -m shwing drvbench NETLIST`) |
| 7.1 | sg13g2_buf_8's figures under SPEC 2.5 (swing, delay, power, load energy) | none: reported as misses | at 500 MHz the kit's buf_8 settles at none of the four conditions, so the bench gives no buf_8 figure: at typ 1 pF its high level still moves 47.7 mV in the 100 ps before it is read (the bench's own settling limit is 2 % of the swing, 22.0 mV); at slow 1 pF 67.5 mV (limit 14.2 mV); at 5 pF its levels still move 31 to 43 mV from one period to the next at both corners (limits 5.2 and 2.5 mV). Run: `python -m shwing drvbench`, 2026-12-17 (cells/ls_drv/bench.md). The kit's cell is compared as the kit ships it; the row stays while SPEC 7.1's comparison has no buf_8 figure |
| 7.2 | the no-re-sizing comparison at 0.96 V, 1 pF (ls_drv's 1.2 V sizes against the 0.96 V sizing optimum) | no figure: reported as a miss | the 1.2 V sizes do not settle at typ 0.96 V, 1 pF: the high level still moves 15.8 mV in the 100 ps before it is read (the bench allows 2 % of the swing, 9.7 mV). At 5 pF they settle and are compared: worst-edge delay 391.5 ps against the optimum's 339.6 ps (× 1.153), power 1.735 mW against 1.371 mW (× 1.265), at swings of 0.506 V and 0.421 V. Runs: `python cells/ls_drv/size.py --vdd 0.96` and `python -m shwing drvbench`, 2026-12-17 (cells/ls_drv/sizing.md, bench.md). Printed, never judged (SPEC 7.2); the row stays while the comparison has no 1 pF figure |
| 7.3 | bus macro skew report | not built | no bus macro yet |
| 7.4 | datasheet of each cell | not built | ls_inv has notes.md only; no datasheet with figures and the runs that made them |
| 7.5 | targets of `ls_drv` on its extracted netlist | not built | judged on the schematic's figures until the layout exists (the gate drvbench, cells/ls_drv/bench.md: on the schematic every judged target is met, worst-edge delay 201.9 ps, power 0.572 × the chain's, swings 0.5 % apart, swing at slow 0.502 V at 1 pF and 0.516 V at 5 pF; run `python -m shwing drvbench`, 2026-12-17); gate width per µm² of layout against sg13g2_buf_16's needs the layout (issue "ls_drv layout") |
| 7.6 | every view (GDS, LEF with antenna data, CDL, Liberty, Verilog) written for every cell by one command without sign-off; the README shows their use in OpenROAD-flow-scripts | not built | `shwing build --update-views` writes the views only after sign-off, the LEF has no antenna data, and the README does not yet show the views in a flow (issue "Views as the kit's") |
| 8.4 | a current-mode cell's stated swing; a cell with no logic's stated DC test | not built | no such cell yet |
| 8.5 | the block uses every cell | met for ls_inv only | the only row cell so far; each new row cell must join flow/block/ |
| 8.8 | two inputs of an asymmetric cell swapped; an inner node cut | not built | ls_drv has the inner nodes and the asymmetric gates (its schematic is built); the faults are planted in its layout (issue "ls_drv layout") |
| 8.8 | a rise_capacitance / fall_capacitance swap in ls_inv's Liberty files, refused by the independent bench | not met (a self-made case, kept as `xfail(strict=True)` in tests/test_bench.py) | the two figures differ by 0.005 % (typ) and 0.007 % (slow) against the bench's 5 % tolerance, so no simulation can tell them apart on this symmetric inverter; the Liberty gate's figure-by-figure term (1 %) does not catch it either. Run: `python -m pytest tests/test_bench.py`, 2026-12-17 |
| 8.9 | pairsym, railguard, slicepitch and MU10–MU11/MD10–MD11 test-bug patches | not built | need the decks, and ls_drv's layout for its MU10–MU11/MD10–MD11 patches (issue "ls_drv layout") |
| 9.1 | line monitor | not built | beyond release 2 |
| 9.2 | HBT current-mode buffer and divider | not built | beyond release 2 |
| 9.3 | `ls_drv` in two drive strengths | not built | the drive for 5 pF lines is sized (cells/ls_drv/sizing.md); one for 1 pF lines is not |
