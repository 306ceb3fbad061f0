# ls_drv sizing

Written by cells/ls_drv/size.py from cells/ls_drv/sizing.toml; every figure is from the driver bench of SPEC 2.5 (shwing/drvbench.py) in the run named beside it. The widths start from Table I of "Adaptive Low/High Voltage Swing CMOS Driver for On-Chip Interconnects" and are re-sized for sg13_lv at L 0.13 um (SPEC 4.1).

## Objective, constraints and search

The script's docstring gives every rule; in short:

- Objective: the least worst-edge delay at typ, 5 pF (sized for 5 pF lines). SPEC 7.5's 217 ps is its target, reported met or not.
- Constraints, on every candidate: ls_drv switches and settles at every condition of the run; power at typ 5 pF at most 0.6 x that of the two-inverter chain of the same total gate width; swings at typ 1 pF and 5 pF within 5% of each other; swing at least 0.5 V at slow, 1 pF and 5 pF (in a run at another supply: the typ swing at both loads, to that floor scaled by the supply); total gate width at most Table I's (222.14 um); every finger at least 0.15 um, on the 5 nm grid, ng = ceil(W / finger_max). SPEC 7.5's gate width per um2 needs a layout and is not a constraint.
- Search: deterministic coordinate search over 22 device groups (the NAND/NOR stacks' pairs tied), widths times and divided by (1 + s) from s = 0.25, s halved when no move helps, stopping below 0.02 or after 80 rounds or 5000 candidates; candidates ranked by (constraint violation, delay); runs at a 5 ps step, the chosen point measured again at the bench's 2 ps.

## Sizes (um; ng fingers)

| device | type | Table I | 1.2 V choice | ng | 0.96 V choice | ng |
|---|---|---|---|---|---|---|
| PXIM1 | P | 4 | 2.41 | 2 | 1.11 | 1 |
| NXIM1 | N | 2 | 4.905 | 3 | 7.68 | 4 |
| PXIM2 | P | 2 | 4.755 | 3 | 4.485 | 3 |
| NXIM2 | N | 1 | 0.62 | 1 | 0.46 | 1 |
| PXIF1 | P | 2 | 3.8 | 2 | 3.19 | 2 |
| NXIF1 | N | 1 | 0.775 | 1 | 0.73 | 1 |
| MU0 | N | 5 | 3.11 | 2 | 2.93 | 2 |
| MU1 | N | 5 | 3.11 | 2 | 2.93 | 2 |
| MU2 | P | 4 | 1.275 | 1 | 0.745 | 1 |
| MU3 | P | 4 | 1.275 | 1 | 0.745 | 1 |
| MU4 | P | 8 | 4.98 | 3 | 4.17 | 3 |
| MU5 | N | 0.28 | 0.27 | 1 | 0.26 | 1 |
| MU7 | N | 7 | 4.35 | 3 | 3.32 | 2 |
| MU8 | P | 5 | 1.275 | 1 | 1.61 | 1 |
| MU10 | P | 75 | 72.89 | 37 | 77.415 | 39 |
| MU11 | P | 34 | 41.37 | 21 | 39 | 20 |
| MD0 | P | 5 | 4.86 | 3 | 4.335 | 3 |
| MD1 | P | 5 | 4.86 | 3 | 4.335 | 3 |
| MD2 | N | 4 | 0.815 | 1 | 0.765 | 1 |
| MD3 | N | 4 | 0.815 | 1 | 0.765 | 1 |
| MD4 | N | 8 | 2.55 | 2 | 2.4 | 2 |
| MD5 | P | 0.28 | 0.425 | 1 | 0.45 | 1 |
| MD7 | P | 4 | 3.89 | 2 | 3.67 | 2 |
| MD8 | N | 0.28 | 0.17 | 1 | 0.16 | 1 |
| MD10 | N | 28 | 43.89 | 22 | 41.37 | 21 |
| MD11 | N | 4.3 | 6.54 | 4 | 12.74 | 7 |
| total | | 222.14 | 219.985 | | 221.770 | |

## Run at 1.2 V

Command `PYTHONPATH=. python3 cells/ls_drv/size.py --apply --workers 6`, 2026-12-17, 6 ngspice runs at a time on a machine of 8 cores, 1144 s. Conditions: typ 1pF, typ 5pF, slow 1pF, slow 5pF. Start point: Table I.

Search: 1 pass(es), 26 rounds, 1139 candidates simulated (5187 bench runs in all, chain runs included), 22 moves taken; stopped on: step 0.0156 below the floor 0.02. Chain split used in the search: 4; chosen at the final total width (219.985 um): 4 (worst-edge delay at typ 5 pF by split, ps: 2 -> 228.5, 3 -> 215.2, 4 -> 212.3, 5 -> 216.0, 6 -> 223.2, 8 -> 241.1).

Start point (Table I or the named choice, snapped to the grid; step 5 ps, chain split 4): 221.965 um, violation 3.3.

| condition | swing (V) | low (V) | high (V) | rise (ps) | fall (ps) | worst (ps) | power (mW) | misses |
|---|---|---|---|---|---|---|---|---|
| typ 1pF | 0.637 | 0.247 | 0.884 | 117.1 | 141.8 | 141.8 | 1.134 | none |
| typ 5pF | 0.684 | 0.247 | 0.931 | 219.5 | 272.9 | 272.9 | 2.815 | none |
| slow 1pF | 0.592 | 0.208 | 0.800 | 185.2 | 224.6 | 224.6 | 0.916 | none |
| slow 5pF | miss | | | | | | | never settles: low level moves 32.6 mV in the 100 ps before it is read (at most 12.4 mV: 2% of the swing) |

Chosen point, measured again at the bench's default step (2 ps); the chain (split 4, 219.985 um) draws 3.968 mW at typ 5 pF and its worst-edge delay there is 212.3 ps:

| condition | swing (V) | low (V) | high (V) | rise (ps) | fall (ps) | worst (ps) | power (mW) | misses |
|---|---|---|---|---|---|---|---|---|
| typ 1pF | 0.545 | 0.282 | 0.827 | 115.3 | 122.8 | 122.8 | 0.934 | none |
| typ 5pF | 0.548 | 0.290 | 0.838 | 201.8 | 201.9 | 201.9 | 2.269 | none |
| slow 1pF | 0.502 | 0.244 | 0.746 | 182.6 | 192.5 | 192.5 | 0.755 | none |
| slow 5pF | 0.516 | 0.252 | 0.768 | 324.5 | 320.7 | 324.5 | 1.869 | none |

| constraint | value | limit | met |
|---|---|---|---|
| typ 1pF: switches and settles | 0 | no miss | yes |
| typ 5pF: switches and settles | 0 | no miss | yes |
| slow 1pF: switches and settles | 0 | no miss | yes |
| slow 5pF: switches and settles | 0 | no miss | yes |
| power / chain's power, typ 5 pF | 0.571906 | <= 0.6 | yes |
| swing 1 pF vs 5 pF, typ: difference / the lesser | 0.005191 | <= 0.05 | yes |
| swing, slow 1pF (V) | 0.501912 | >= 0.5 | yes |
| swing, slow 5pF (V) | 0.516418 | >= 0.5 | yes |
| total gate width (um) | 219.985 | <= 222.14 | yes |
| fingers below 0.15 um | 0 | none | yes |
| fingers off the 5 nm grid | 0 | none | yes |
| devices with ng other than ceil(W / finger_max) | 0 | none | yes |
| target (not a constraint): worst-edge delay, typ 5 pF (ps) | 201.9 | <= 217 | yes |

Met: every constraint. Delay target of 217 ps: met.

## Run at 0.96 V

Command `PYTHONPATH=. python3 cells/ls_drv/size.py --vdd 0.96 --workers 7`, 2026-12-17, 7 ngspice runs at a time on a machine of 8 cores, 590 s. Conditions: typ 0.96V 1pF, typ 0.96V 5pF. Start point: the recorded 1.2 V choice (it ranks better than Table I at this supply).

Search: 1 pass(es), 33 rounds, 1443 candidates simulated (3313 bench runs in all, chain runs included), 29 moves taken; stopped on: step 0.0156 below the floor 0.02. Chain split used in the search: 4; chosen at the final total width (221.770 um): 4 (worst-edge delay at typ 5 pF by split, ps: 2 -> 364.0, 3 -> 345.7, 4 -> 344.9, 5 -> 351.4, 6 -> 362.0, 8 -> 389.0).

Start point (Table I or the named choice, snapped to the grid; step 5 ps, chain split 4): 219.985 um, violation 2.764.

| condition | swing (V) | low (V) | high (V) | rise (ps) | fall (ps) | worst (ps) | power (mW) | misses |
|---|---|---|---|---|---|---|---|---|
| typ 0.96V 1pF | miss | | | | | | | never settles: high level moves 15.8 mV in the 100 ps before it is read (at most 9.7 mV: 2% of the swing) |
| typ 0.96V 5pF | 0.506 | 0.199 | 0.704 | 359.0 | 391.6 | 391.6 | 1.735 | none |

Chosen point, measured again at the bench's default step (2 ps); the chain (split 4, 221.770 um) draws 2.530 mW at typ 5 pF and its worst-edge delay there is 344.9 ps:

| condition | swing (V) | low (V) | high (V) | rise (ps) | fall (ps) | worst (ps) | power (mW) | misses |
|---|---|---|---|---|---|---|---|---|
| typ 0.96V 1pF | 0.402 | 0.288 | 0.690 | 207.3 | 208.7 | 208.7 | 0.569 | none |
| typ 0.96V 5pF | 0.421 | 0.269 | 0.690 | 339.6 | 339.5 | 339.6 | 1.371 | none |

| constraint | value | limit | met |
|---|---|---|---|
| typ 0.96V 1pF: switches and settles | 0 | no miss | yes |
| typ 0.96V 5pF: switches and settles | 0 | no miss | yes |
| power / chain's power, typ 5 pF | 0.541982 | <= 0.6 | yes |
| swing 1 pF vs 5 pF, typ: difference / the lesser | 0.047628 | <= 0.05 | yes |
| swing, typ 0.96V 1pF (V) | 0.401654 | >= 0.4 | yes |
| swing, typ 0.96V 5pF (V) | 0.420784 | >= 0.4 | yes |
| total gate width (um) | 221.77 | <= 222.14 | yes |
| fingers below 0.15 um | 0 | none | yes |
| fingers off the 5 nm grid | 0 | none | yes |
| devices with ng other than ceil(W / finger_max) | 0 | none | yes |
| target (not a constraint): worst-edge delay, typ 5 pF (ps) | 339.6 | <= 217 | no |

Met: every constraint. Delay target of 217 ps: not met.

SPEC 7.2, no re-sizing across supplies: the 1.2 V choice at 0.96 V (same bench, default step, chain split 4 at its own total width 219.985 um, violation 2.762):

| condition | swing (V) | low (V) | high (V) | rise (ps) | fall (ps) | worst (ps) | power (mW) | misses |
|---|---|---|---|---|---|---|---|---|
| typ 0.96V 1pF | miss | | | | | | | never settles: high level moves 15.8 mV in the 100 ps before it is read (at most 9.7 mV: 2% of the swing) |
| typ 0.96V 5pF | 0.506 | 0.199 | 0.704 | 359.0 | 391.5 | 391.5 | 1.735 | none |

The 1.2 V sizes miss at typ 0.96V 1pF (the rows above): a driver that does not switch or settle is a miss, never a number (SPEC 2.5), so no ratio to the optimum is given; the drvbench gate prints each condition's comparison. Compared and printed, not passed or failed (SPEC 7.2).

SPEC 7.5's gate width per um2 of layout needs a layout and is not checked here.
