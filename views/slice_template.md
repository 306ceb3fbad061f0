# Slice template rule table (SPEC 3.1)

Written by shwing/template.py (`shwing build --update-views`); every value is computed from the kit's DRC rule table, LEF or GDS when the table is made. "answers to" names the kit's rules (as in the SG13G2 Layout Rules) or the kit file a number is read from. Lengths in µm; y = 0 is the VSS rail's centre line.

| name | value (µm) | answers to | why |
|---|---|---|---|
| site_w | 0.48 | LEF SITE CoreSite | slice width is a whole number of kit sites (SPEC 3.2) |
| row_h | 3.78 | LEF SITE CoreSite | slice height is a whole number of kit rows (SPEC 3.2) |
| m2_pitch | 0.48 | LEF LAYER Metal2 PITCH, LEF LAYER Metal2 DIRECTION VERTICAL | slice pitch counted in vertical Metal2 tracks |
| m2_offset | 0 | LEF LAYER Metal2 OFFSET | Metal2 tracks at x = die origin + m2_offset + k * m2_pitch |
| m3_pitch | 0.42 | LEF LAYER Metal3 PITCH, LEF LAYER Metal3 DIRECTION HORIZONTAL | horizontal Metal3 tracks |
| m3_offset | 0 | LEF LAYER Metal3 OFFSET | Metal3 tracks at y = die origin + m3_offset + k * m3_pitch |
| rail_w | 0.44 | M1.e, M1.a, kit GDS sg13g2_inv_1 VSS rail | the kit's rail width, so rails meet kit neighbours flush; wider than M1.e's width, so every parallel Metal1 line keeps M1.e from it |
| tap_h | 0.3 | Cnt.a, Cnt.c, Act.a | tap Activ height: one contact and its Activ enclosure on each side |
| tap_cnt_pitch | 0.48 | Cnt.b, LEF SITE CoreSite | one tap contact per site, centred on it (site pitch > Cnt.a + Cnt.b) |
| tap_cnt_offset | 0.24 | LEF SITE CoreSite | tap contacts on the site centres: x = tap_cnt_offset + k * tap_cnt_pitch, clear of the slice's sides |
| psd_tap_y | 0.18 | pSD.c1, kit GDS sg13g2_inv_1 pSD | top of the p-tap's pSD band (the kit's), pSD.c1 over the tap Activ |
| psd_y0 | 1.76 | pSD.b, kit GDS sg13g2_inv_1 pSD | bottom of the PMOS half's pSD band, where the kit's cells have it, so bands of abutting cells meet flush (pSD.b) |
| psd_y1 | 3.6 | pSD.d1, kit GDS sg13g2_inv_1 pSD | top of the PMOS half's pSD band: pSD.d1 below the n-tap |
| psd_side | 0.07 | pSD.b, kit GDS sg13g2_inv_1 pSD | both pSD bands run this far past the slice's sides, so abutting slices' bands overlap |
| nmos_y0 | 0.48 | pSD.j, Act.b | NMOS Activ bottom: pSD.j from the p-tap's pSD band |
| nwell_y | 1.75 | NW.b, NW.c, NW.d, kit GDS sg13g2_inv_1 NWell | NWell bottom edge where the kit's cells have theirs, so abutting NWells merge without a notch (NW.b); the device rows below answer to NW.c and NW.d from it |
| pmos_y0 | 2.06 | NW.c, pSD.i | PMOS Activ bottom: NW.c inside NWell and pSD.i inside the pSD band |
| pmos_y1 | 3.3 | pSD.i | PMOS Activ top: pSD.i inside the pSD band |
| nmos_y1_max | 1.44 | NW.d, pSD.j | NMOS Activ top: NW.d below NWell and pSD.j from the PMOS half's pSD band |
| nwell_top | 4.17 | NW.e | NWell top: NW.e over the n-tap |
| nwell_side | 0.24 | NW.e | NWell overhang past the slice's side: NW.e over the n-tap, and abutting slices' NWells merge |
| edge_act | 0.105 | Act.b | Activ keeps half of Act.b from the slice edge |
| edge_poly | 0.09 | Gat.b | GatPoly keeps half of Gat.b from the slice edge |
| edge_m1 | 0.09 | M1.b | Metal1 (but the rails) keeps half of M1.b from the edge |
| pin_track_offset | 0 | LEF LAYER Metal2 OFFSET, LEF LAYER Metal2 PITCH | Metal2 pin tracks inside a slice: x = pin_track_offset + k * m2_pitch, those strictly inside the slice's sides |
| pin_via_w | 0.21 | V1.a, V1.c | a pin's Metal1 spans at least one Via1 and V1.c across its track |
| pin_via_h | 0.29 | V1.a, V1.c1 | a pin's Metal1 spans at least one Via1 and V1.c1 along its track |
| m3_tracks | 9 | LEF LAYER Metal3 PITCH, LEF LAYER Metal3 OFFSET | Metal3 tracks in one row: y = m3_offset mod m3_pitch + k * m3_pitch |
| m3_bias_track | 2 | Mn.b | Metal3 track of bias nets; tracks 1 and 3 stay free |
| m3_lowswing_track | 6 | Mn.b | Metal3 track of low-swing nets; tracks 5 and 7 stay free |

## Tracks of the flow's platform (SPEC 3.1a)

OpenROAD-flow-scripts' platform `ihp-sg13g2` makes its tracks with `platforms/ihp-sg13g2/make_tracks.tcl` (read when this table is written) instead of the technology LEF's; its floorplan step sources that file unless MAKE_TRACKS names another. The routed block (flow/block, `shwing block`) sets MAKE_TRACKS to a script written from the LEF, so it routes on the LEF's tracks; the block gate reads the tracks back from the final design. x tracks are the vertical ones (at x = offset + k * pitch from the die's origin).

| layer | LEF direction | LEF pitch, offset | platform x pitch, offset | platform y pitch, offset |
|---|---|---|---|---|
| Metal1 | HORIZONTAL | 0.42, 0 | 0.48, 0 | 0.48, 0 |
| Metal2 | VERTICAL | 0.48, 0 | 0.42, 0 | 0.42, 0 |
| Metal3 | HORIZONTAL | 0.42, 0 | 0.48, 0 | 0.48, 0 |
| Metal4 | VERTICAL | 0.48, 0 | 0.42, 0 | 0.42, 0 |
| Metal5 | HORIZONTAL | 0.42, 0 | 3.48, 0 | 0.48, 0 |
| TopMetal1 | VERTICAL | 3.28, 1.64 | 2.28, 1.46 | 2.28, 1.46 |
| TopMetal2 | HORIZONTAL | 4, 2 | 4, 2 | 4, 2 |

On the platform's tracks, a pin on a LEF Metal2 track meets a platform Metal2 track only where both grids meet, every 3.36 µm (when their offsets agree), so most Via1 cuts on such pins lie off one of the two grids; the routed block's report gives the counts.
