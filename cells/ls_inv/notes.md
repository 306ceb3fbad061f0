# ls_inv

The 2:1 Wp:Wn inverter of SPEC 4.0: it drives the benches (SPEC 2.5) and forms the driver's inverter
stages.

| item | value | source |
|---|---|---|
| function | Y = !A | cell.toml |
| NMOS | sg13_lv_nmos, W 0.60 µm, L 0.13 µm, one finger | cell.toml, ls_inv.spice |
| PMOS | sg13_lv_pmos, W 1.20 µm, L 0.13 µm, one finger | cell.toml, ls_inv.spice |
| size | 3 sites × 1 row = 1.44 µm × 3.78 µm | LEF views/lef/ls_inv.lef |
| pins | A (Metal1, on the Metal2 track at x = 0.48 µm), Y (Metal1, on the track at x = 0.96 µm), VDD, VSS (Metal1 rails) | LEF; tracks: views/slice_template.md |

Choices:
- The widths are the largest 2:1 pair that fits one finger each in the slice's device rows
  (shwing/template.py: pmos_y0..pmos_y1 allows 1.24 µm, so Wp = 1.20 µm and Wn = 0.60 µm).
- A and Y sit on the two Metal2 tracks of the kit's technology LEF that lie inside the cell (SPEC 3.1a;
  the tracks on its sides are shared with the neighbours), as the kit's sg13g2_inv_1 has A over x = 0.48
  and Y over x = 0.96 µm (read in the kit's stdcell LEF). Y's drain contacts are centred on their track
  and the gate and source column sit left of them; A's pad lies between the source straps, as the kit's
  inv_1 has it.
- The cell carries its own substrate and well taps in the rails, one contact a site, as the kit's
  cells do; it needs no tap cell beside it.
- The schematic (ls_inv.spice) is written as a schematic and is not derived from the layout; LVS compares
  the two.
