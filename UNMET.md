# The unmet list

Every item of ../shared/SPECIFICATION.md not yet built, and every figure not yet met, with its reason.
Printed by CI. No release is cut while it holds a row. Rows leave only when what they name is built
and gated.

| SPEC | item | state | reason |
|---|---|---|---|
| 2 | fast corner (mos_ff, 1.32 V, −40 °C, minimum RC) | not built | release 2 (SPEC 6.6) |
| 2.5 | bench conditions: 500 MHz, 100 ps edges, 1 pF and 5 pF through ls_inv | not built | needs ls_drv (SPEC 4.1) |
| 2.6 | bus skew of the eight-slice bus macro below 2 % at typ and slow | not built | no bus macro yet |
| 3.1 | Metal3 bias and low-swing tracks used by a cell | not built | the tracks are reserved in the rule table; no cell has a bias or low-swing net yet |
| 3.3 | slices abut with each other and beside kit cells, as a gate | not built | the DRC abutment array holds one cell with itself (R0, R0, MY columns; R0/MX rows); only one slice exists, and kit neighbours are met only where the routed block's placer puts them |
| 4.1 | `ls_drv` | not built | next cell after the spine |
| 4.2 | `ls_drv_ad` | not built | needs ls_drv |
| 4.3 | `ls_rx` | not built | |
| 4.4 | `cml_buf`, `cml_latch`, `cml_bias` | not built | |
| 4.5 | current-mode block LEF and table | not built | no current-mode cell yet |
| 5.1 | `pairsym` deck | not built | |
| 5.2 | `railguard` deck | not built | |
| 5.3 | `slicepitch` deck | not built | |
| 5.4 | decks run on sg13g2_stdcell | not built | no deck yet |
| 5.5 | garbled-input case per deck | not built | no deck yet |
| 6.1 | `cml_and2`, `cml_xor2`, `cml_mux2`, `cml_dff`, `cml_div2` | not built | release 2 |
| 6.2 | `cmos2cml`, `cml2cmos` | not built | release 2 |
| 6.3 | source-follower driver (SSDLC) | not built | release 2 |
| 6.4 | 4:1 pseudo-NMOS current-mode multiplexer | not built | release 2 |
| 6.5 | extracted-capacitance symmetry check | not built | release 2 |
| 6.6 | fast corner for every cell | not built | release 2 |
| 7.1 | `ls_drv` bench against sg13g2_buf_8 and a two-inverter chain | not built | needs ls_drv |
| 7.2 | the paper's claims compared and printed | not built | needs ls_drv |
| 7.3 | bus macro skew report | not built | no bus macro yet |
| 7.4 | datasheet of each cell | not built | ls_inv has notes.md only; no datasheet with figures and the runs that made them |
| 8.4 | a current-mode cell's stated swing; a cell with no logic's stated DC test | not built | no such cell yet |
| 8.5 | the block uses every cell | met for ls_inv only | the only row cell so far; each new row cell must join flow/block/ |
| 8.8 | two inputs of an asymmetric cell swapped; an inner node cut | not built | need a cell with two inputs or an inner node: ls_drv |
| 8.8 | the rest of the damage set and the limit cases on ls_inv | not built | issue "Spine hardening" |
| 8.9 | pairsym, railguard, slicepitch and MU10–MU11/MD10–MD11 test-bug patches | not built | need the decks and ls_drv |
| 9.1 | line monitor | not built | beyond release 2 |
| 9.2 | HBT current-mode buffer and divider | not built | beyond release 2 |
| 9.3 | `ls_drv` in two drive strengths | not built | needs ls_drv |
