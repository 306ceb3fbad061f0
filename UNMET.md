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
| 2.2 | ls_inv's Liberty files against the independent bench (shwing/bench.py): delays and transitions at the strong driver into 1 fF and at slow's weak driver into 1 fF | not met | The bench measures each entry as the Liberty file's convention defines it (SPEC 2.9; since 2026-12-17, shwing/bench.py's docstring: the cycle's internal energy against rise_power + fall_power and half of it against each, the input's charge between its slew thresholds at the large load, every source's static power), tolerances unchanged; 9 of its 84 checks (42 a corner) miss, all of them delays and transitions into 1 fF (each key below is followed by its difference as a multiple of the allowed). At the strong driver (input edges of 24 to 41 ps) into 1 fF, all four delays and transitions at both corners, the bench is 2.2 to 4.4 ps above the tables (typ cell_rise +2.21 ps, 1.10 x the allowed 2 ps; slow cell_fall +4.38 ps, 1.99 x); at slow's weak driver into 1 fF cell_fall is 81.22 ps against the table's 88.19 ps (-7.9 %, 1.58 x). The tables' input edge is the kit's sg13g2_inv_1 output edge time-scaled (the edge that reproduces the kit's tables, shwing/char.py), the bench's its own driver's edge; into 150 fF every delay and transition meets its tolerance. `miss:bench ls_inv typ cell_rise (strong driver, 1 fF, input fall)` (1.10 x), `miss:bench ls_inv typ rise_transition (strong driver, 1 fF, input fall)` (1.11 x), `miss:bench ls_inv typ cell_fall (strong driver, 1 fF, input rise)` (1.16 x), `miss:bench ls_inv typ fall_transition (strong driver, 1 fF, input rise)` (1.29 x), `miss:bench ls_inv slow cell_rise (strong driver, 1 fF, input fall)` (2.15 x), `miss:bench ls_inv slow rise_transition (strong driver, 1 fF, input fall)` (1.64 x), `miss:bench ls_inv slow cell_fall (strong driver, 1 fF, input rise)` (1.99 x), `miss:bench ls_inv slow fall_transition (strong driver, 1 fF, input rise)` (1.98 x), `miss:bench ls_inv slow cell_fall (weak driver, 1 fF, input rise)` (1.58 x). Every other check meets its tolerance: rise_power, fall_power and their sum at the four points of each corner (worst: typ, weak driver, 1 fF, cycle 3.822 fJ against 3.887 fJ, -1.7 %, 0.17 x; slow 0.20 x), pin capacitance at the two 150 fF points (worst: typ fall_capacitance, strong driver, 3.109 fF against 3.225 fF, -3.6 %, 0.72 x; slow 0.43 x), the capacitance ranges (worst 0.58 x) and leakage (within 0.03 %). The slow file is characterized on the maximum-RC extraction and the bench simulates the same netlist (SPEC 2.10). Run: `python -m shwing build --cells ls_inv --no-block --update-views`, then shwing.bench.simulate and compare on build/ls_inv/ls_inv.pex.spice (typ) and ls_inv.maxrc.pex.spice (slow) against views/lib/, 2026-12-17 |
| 2.6 | bus skew of the eight-slice bus macro below 2 % at typ and slow | not built | no bus macro yet |
| 2.7 | each corner's RC through the whole routed-block flow | not met | ORFS's scripts/detail_place.tcl sources the platform's setRC.tcl (without a corner) after the corner RC file, without logging it, so detailed placement runs with the platform's values set last; every later step sources flow/block's corner RC file again, and the gate's parasitics and STA use only that file, but the effect on detailed placement was not checked (found reading the flow scripts while working issue 6, 2026-12-17) |
| 2.7 | the routed block's technology LEF | not checked | the flow reads the platform's own sg13g2_tech.lef (ORFS TECH_LEF), not the kit's: TopMetal1's PITCH is 2.28 µm there and 3.28 µm in the kit's, Metal1 has a WIREEXTENSION, TopMetal2 lacks the kit's SPACINGTABLE and the top via rules differ (the two files compared with diff while working issue 8, 2026-12-17). The block's tracks are the kit LEF's on every layer (SPEC 3.1a, gated), and signal routing uses Metal2 to Metal5, whose entries agree; what the other differences do to the power grid and the top layers was not checked |
| 2.9 | the characterizer on the kit's cells (sg13g2_inv_1, sg13g2_inv_2, sg13g2_buf_8 from the kit's netlist, typ and slow) within SPEC 2.2's tolerance of the kit's tables, every entry type (views/kitchar.md) | not met: 31 of 84 entry type x cell x corner rows meet it (each row's worst figure and point: views/kitchar.md; each key below is followed by its worst ours/kit ratio and point) | Every choice of shwing/char.py was made on sg13g2_inv_1 at typ alone (its docstring says what was tried); there every delay and transition table, the three pin capacitances, leakage with the input high and cell_leakage_power meet the kit's within 5 % (or 2 ps), and so do they at slow. What misses, and why: (1) rise_power and fall_power of inv_1 and inv_2: up to 1.40 and 1.61 x the kit's at the greatest loads. At most points with loads up to 0.039 pF ours meets inv_1's (the kit's rise_power + fall_power is the cycle's internal energy there); at larger loads the kit's figures fall to as little as 0.64 of ours and jump between neighbouring points (inv_1 typ rise_power 1.689, 1.894, 1.604 fJ along one row), as subtracting the load's C * Vdd^2 (432 fJ at 0.3 pF) from a supply energy taken over a slightly different window would give; and the kit splits inv_2's energy unevenly (rise_power 1.04 to 1.21 x fall_power at small loads) where half each is kept. `miss:kitchar sg13g2_inv_1 typ rise_power` (1.403 at [3,6]), `miss:kitchar sg13g2_inv_1 typ fall_power` (1.560 at [2,6]), `miss:kitchar sg13g2_inv_1 slow rise_power` (1.497 at [6,6]), `miss:kitchar sg13g2_inv_1 slow fall_power` (1.573 at [3,6]), `miss:kitchar sg13g2_inv_2 typ rise_power` (1.283 at [3,6]), `miss:kitchar sg13g2_inv_2 typ fall_power` (1.596 at [1,6]), `miss:kitchar sg13g2_inv_2 slow rise_power` (1.395 at [6,6]), `miss:kitchar sg13g2_inv_2 slow fall_power` (1.607 at [3,6]). (2) buf_8's delays, transitions and energies, and inv_2's delays at the least load: ours are below the kit's (buf_8 typ cell_rise 0.857 at [0,0], rise_power 0.805; inv_2 typ cell_rise 0.908 at [6,0]) where the cell's own capacitance counts most. The kit's tables lie between ngspice on the kit's schematic netlist (no layout parasitics) and on Magic's extraction of the kit's own layout (shwing.extract.extract_pex of sg13g2_stdcell.gds, cthresh 0, R and C): buf_8 typ cell_rise [0,0] 0.857 and 1.093 x the kit's, inv_2 at [6,0] 0.908 and 1.276, inv_1 at [6,0] 1.00 and 1.22; so they were made from a netlist with part of the layout's parasitics, which the kit does not ship. `miss:kitchar sg13g2_buf_8 typ cell_rise` (0.857 at [0,0]), `miss:kitchar sg13g2_buf_8 typ cell_fall` (0.855 at [0,0]), `miss:kitchar sg13g2_buf_8 typ rise_transition` (0.844 at [5,0]), `miss:kitchar sg13g2_buf_8 typ fall_transition` (0.836 at [5,0]), `miss:kitchar sg13g2_buf_8 typ rise_power` (0.805 at [0,0]), `miss:kitchar sg13g2_buf_8 typ fall_power` (0.836 at [1,0]), `miss:kitchar sg13g2_buf_8 slow cell_rise` (0.841 at [0,0]), `miss:kitchar sg13g2_buf_8 slow cell_fall` (0.841 at [0,0]), `miss:kitchar sg13g2_buf_8 slow rise_transition` (0.863 at [4,0]), `miss:kitchar sg13g2_buf_8 slow fall_transition` (0.847 at [3,0]), `miss:kitchar sg13g2_buf_8 slow rise_power` (0.799 at [4,6]), `miss:kitchar sg13g2_buf_8 slow fall_power` (0.819 at [1,1]), `miss:kitchar sg13g2_inv_2 typ cell_rise` (0.908 at [6,0]), `miss:kitchar sg13g2_inv_2 typ cell_fall` (0.928 at [2,0]), `miss:kitchar sg13g2_inv_2 slow cell_rise` (0.921 at [4,0]), `miss:kitchar sg13g2_inv_2 slow cell_fall` (0.924 at [3,0]), `miss:kitchar sg13g2_inv_2 slow rise_transition` (0.936 at [3,0]), `miss:kitchar sg13g2_inv_2 slow fall_transition` (0.941 at [3,0]). (3) pin capacitance: the window between the slew thresholds at the greatest load, kept on inv_1 typ (0.99 to 1.00 there), gives inv_2 0.87 to 0.91 and buf_8 1.13 to 1.20 (a buffer's first stage switches its own node, so the greatest load does not keep the Miller charge out); the _range's least and greatest miss on every cell (inv_1 typ least 1.070). No window tried (2-98 to 40-60 %) gave the kit's least on inv_1. `miss:kitchar sg13g2_inv_1 typ rise_capacitance_range` (1.070 at least), `miss:kitchar sg13g2_inv_1 typ fall_capacitance_range` (1.055 at least), `miss:kitchar sg13g2_inv_1 slow rise_capacitance_range` (1.074 at least), `miss:kitchar sg13g2_inv_1 slow fall_capacitance_range` (0.927 at greatest), `miss:kitchar sg13g2_inv_2 typ rise_capacitance` (0.907), `miss:kitchar sg13g2_inv_2 typ fall_capacitance` (0.913), `miss:kitchar sg13g2_inv_2 typ capacitance` (0.910), `miss:kitchar sg13g2_inv_2 typ rise_capacitance_range` (0.893 at greatest), `miss:kitchar sg13g2_inv_2 typ fall_capacitance_range` (0.849 at greatest), `miss:kitchar sg13g2_inv_2 slow rise_capacitance` (0.874), `miss:kitchar sg13g2_inv_2 slow fall_capacitance` (0.889), `miss:kitchar sg13g2_inv_2 slow capacitance` (0.881), `miss:kitchar sg13g2_inv_2 slow rise_capacitance_range` (0.839 at greatest), `miss:kitchar sg13g2_inv_2 slow fall_capacitance_range` (0.820 at greatest), `miss:kitchar sg13g2_buf_8 typ rise_capacitance` (1.189), `miss:kitchar sg13g2_buf_8 typ fall_capacitance` (1.198), `miss:kitchar sg13g2_buf_8 typ capacitance` (1.194), `miss:kitchar sg13g2_buf_8 typ rise_capacitance_range` (1.237 at greatest), `miss:kitchar sg13g2_buf_8 typ fall_capacitance_range` (1.276 at greatest), `miss:kitchar sg13g2_buf_8 slow rise_capacitance` (1.134), `miss:kitchar sg13g2_buf_8 slow fall_capacitance` (1.147), `miss:kitchar sg13g2_buf_8 slow capacitance` (1.140), `miss:kitchar sg13g2_buf_8 slow rise_capacitance_range` (1.239 at greatest), `miss:kitchar sg13g2_buf_8 slow fall_capacitance_range` (1.286 at greatest). (4) leakage at typ with the inverters' input low (inv_1 0.934, inv_2 0.927) and buf_8's with the input high (0.942): supply power with the input's gate leakage; cause not found (supply current alone gives the same with the input low; at slow every state is within 2 %). `miss:kitchar sg13g2_inv_1 typ leakage_power "!A&Y"` (0.934), `miss:kitchar sg13g2_inv_2 typ leakage_power "!A&Y"` (0.927), `miss:kitchar sg13g2_buf_8 typ leakage_power "A&X"` (0.942). Run: `python -m shwing kitchar --write`, 2026-12-17 (the extraction comparison: shwing.char on those extractions the same day, not kept). |
| 2.11 | low-swing pins characterized at their own levels (delay at the middle of the pin's settled swing, transition between 20 % and 80 % of it, the levels stated in Liberty, the receiving pin indexed by the same transition) and the path driver → line → receiver timed by OpenSTA within SPEC 2.2's tolerance of ngspice | not built | the characterizer (shwing/char.py) handles full-swing one-input cells only; no cell with a low-swing pin has a layout or Liberty yet (ls_drv's X, ls_rx's inputs: issue "ls_drv's views") |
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
| 8.4 | a current-mode cell's stated swing; a cell with no logic's stated DC test | not built | no such cell yet |
| 8.5 | the block uses every cell | met for ls_inv only | the only row cell so far; each new row cell must join flow/block/ |
| 8.8 | two inputs of an asymmetric cell swapped; an inner node cut | not built | ls_drv has the inner nodes and the asymmetric gates (its schematic is built); the faults are planted in its layout (issue "ls_drv layout") |
| 8.8 | damage to ls_inv's Liberty entries refused by the independent bench: a rise/fall swap of the pin capacitances at slow | not met (self-made case, kept as `xfail(strict=True)` in tests/test_bench.py) | at slow rise_capacitance and fall_capacitance are 3.151 and 3.078 fF (2.4 % apart), so their swap moves each bench check by less than its 5 % tolerance (the bench's rising-input figure, 3.090 fF, then meets the swapped 3.078 fF within 0.4 %); at typ the same swap is caught (3.309 and 3.225 fF, the bench's falling-input figure 3.109 fF is 6.0 % from the swapped 3.309 fF). The Liberty gate's figure-by-figure term (SPEC 2.1, 1 %) refuses it. Every other damage case of tests/test_bench.py (a factor of 2 on each entry, min for max on each table and on the capacitance ranges, the other rise/fall swaps, one power point) is caught; the swap of rise_power and fall_power is not a case, as the two tables are equal (half a cycle each, SPEC 2.9) and the swap leaves the file as it was. Run: `python -m pytest tests/test_bench.py` and the bench on the renewed views, 2026-12-17 |
| 8.9 | pairsym, railguard, slicepitch and MU10–MU11/MD10–MD11 test-bug patches | not built | need the decks, and ls_drv's layout for its MU10–MU11/MD10–MD11 patches (issue "ls_drv layout") |
| 9.1 | line monitor | not built | beyond release 2 |
| 9.2 | HBT current-mode buffer and divider | not built | beyond release 2 |
| 9.3 | `ls_drv` in two drive strengths | not built | the drive for 5 pF lines is sized (cells/ls_drv/sizing.md); one for 1 pF lines is not |
