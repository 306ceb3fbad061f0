# Slice template rule table (SPEC 3.1)

Written by shwing/template.py (`shwing build --update-views`); every value is computed from the kit's DRC rule table, LEF or GDS when the table is made. "answers to" names the kit's rules (as in the SG13G2 Layout Rules) or the kit file a number is read from. Lengths in µm; y = 0 is the VSS rail's centre line.

| name | value (µm) | answers to | why |
|---|---|---|---|
| site_w | 0.48 | LEF SITE CoreSite | slice width is a whole number of kit sites (SPEC 3.2) |
| row_h | 3.78 | LEF SITE CoreSite | slice height is a whole number of kit rows (SPEC 3.2) |
| m2_pitch | 0.48 | LEF LAYER Metal2 PITCH | slice pitch counted in vertical Metal2 tracks |
| m3_pitch | 0.42 | LEF LAYER Metal3 PITCH | horizontal Metal3 tracks |
| rail_w | 0.44 | M1.e, M1.a, kit GDS sg13g2_inv_1 VSS rail | the kit's rail width, so rails meet kit neighbours flush; wider than M1.e's width, so every parallel Metal1 line keeps M1.e from it |
| tap_h | 0.3 | Cnt.a, Cnt.c, Act.a | tap Activ height: one contact and its Activ enclosure on each side |
| tap_cnt_pitch | 0.48 | Cnt.b, LEF SITE CoreSite | one tap contact per site, centred on it (site pitch > Cnt.a + Cnt.b) |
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
| pin_track_offset | 0.24 | LEF SITE CoreSite, LEF LAYER Metal2 PITCH | Metal2 pin tracks on the site centres: x = offset + k * m2_pitch |
| pin_via_w | 0.21 | V1.a, V1.c | a pin's Metal1 spans at least one Via1 and V1.c across its track |
| m3_tracks | 9 | LEF LAYER Metal3 PITCH | Metal3 tracks in one row: y = k * m3_pitch (LEF OFFSET 0) |
| m3_bias_track | 2 | Mn.b | Metal3 track of bias nets; tracks 1 and 3 stay free |
| m3_lowswing_track | 6 | Mn.b | Metal3 track of low-swing nets; tracks 5 and 7 stay free |
