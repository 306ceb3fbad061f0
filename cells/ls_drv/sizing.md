# ls_drv sizing

Written by cells/ls_drv/size.py from cells/ls_drv/sizing.toml; every figure is from the driver bench of SPEC 2.5 (shwing/drvbench.py) in the run named beside it. The widths start from Table I of "Adaptive Low/High Voltage Swing CMOS Driver for On-Chip Interconnects" and are re-sized for sg13_lv at L 0.13 um (SPEC 4.1).

## Objective, constraints and search

Objective: the least worst-edge delay (drvbench Figures.delay_worst) at typ, 5 pF: the cell is sized for
5 pF lines.

Constraints, each checked on every candidate (check_all):
- ls_drv switches and settles (Figures.ok, no miss) at every condition of the run: at 1.2 V typ and slow,
  1 pF and 5 pF (drvbench.CONDITIONS); at another supply (--vdd), typ at that supply, 1 pF and 5 pF;
- SPEC 7.5: power at typ 5 pF at most 0.6 x that of the two-inverter chain with the same total gate width
  (drvbench.chain(total, split, finger_max)) at the same condition; swing at 1 pF and 5 pF (typ) within 5 %
  of each other, |s1 - s5| <= 0.05 * min(s1, s5); swing at least 0.5 V at slow, at 1 pF and at 5 pF; a run
  at another supply has no slow condition, and holds its typ swing at both loads to that floor scaled by
  the supply (0.4 V at 0.96 V: swing_floor), so that its optimum cannot buy delay with a smaller swing;
- total gate width at most Table I's total as the hand-written file had it (222.14 um), so the re-sized
  cell is no larger than the paper's;
- every finger at least the kit's minimum width for sg13_lv (0.15 um: Act.a of the SG13G2 Layout Rules,
  Section 5.5, and wmin of the kit's sg13_lv model), on the 5 nm grid (W / ng a multiple of 0.005 um), and
  ng = ceil(W / finger_max) (cell.toml).
SPEC 7.5's worst-edge delay of at most 217 ps is the objective's target: reported, met or not, never a
constraint. SPEC 7.5's gate width per um2 of layout needs a layout and is not a constraint here.

Ranking: a candidate's violation is the sum over the constraints of its excess over the limit as a
fraction of the limit (a settle miss by how far the level moved past the bench's tolerance, as a fraction
of it; any other miss 1); candidates are ranked by (violation, worst delay at typ 5 pF), so the search
first reaches feasibility, then speed; a point ranks better when its violation is less by more than TIE, or
equal within TIE and its delay shorter by more than DELAY_TIE (0.1 ps). A candidate the bench cannot run
ranks last.

Search: deterministic, no randomness. Devices are tied into groups: the two series devices of each NAND/NOR
stack (MU0/MU1, MD0/MD1) and the two parallel devices of each (MU2/MU3, MD2/MD3); every other device is its
own group (22 groups). A round tries every group's width times (1 + s) and divided by (1 + s) from the
current point; a move that takes the total width over the limit scales every width down to the limit. The
best of those moves, or the one point combining every group's best improving move when that ranks better,
is taken when it ranks better than the current point; a round with no better point halves s. The search
stops when s is below S_FLOOR, after MAX_ROUNDS rounds or after MAX_EVALS candidates (counts, not seconds).
Widths are snapped down to the 5 nm grid per finger (never above the continuous width, so never over the
total limit) before each run; equal snapped sizes share one evaluation. Runs use step SEARCH_STEP; the
search's last point is measured again at the bench's default step (drvbench.STEP); when it misses a
constraint there (a figure within the step's error of its limit), the latest earlier point the search took
that meets every constraint at the default step is chosen instead (walk_back; the last point when none
does). The chosen point's figures at the default step are the ones recorded and checked.

The chain's split (second stage / first): the split of least worst-edge delay at typ 5 pF among SPLITS,
chosen at the start point's total width for the search, then chosen once at the final total width (at the
default step) and recorded; when the two differ, the search runs once more from its point with the final
split (at most MAX_PASSES passes). The chain's power is cached by (total width, split).

The 1.2 V run (the default) starts from Table I's widths snapped to the grid. A run at another supply
(--vdd V: typ models at V, 1 pF and 5 pF) starts from whichever of Table I and the recorded 1.2 V choice
ranks better there, records its own optimum under its own key of sizing.toml, and records the figures
of the 1.2 V choice at that supply beside it (SPEC 7.2: does the driver need re-sizing across supplies).


## Sizes (um; ng fingers)

| device | type | Table I | 1.2 V choice | ng | 0.96 V choice | ng |
|---|---|---|---|---|---|---|
| PXIM1 | P | 4 | 3.11 | 2 | 2.1 | 2 |
| NXIM1 | N | 2 | 3.04 | 2 | 7.74 | 4 |
| PXIM2 | P | 2 | 3.42 | 2 | 3.73 | 2 |
| NXIM2 | N | 1 | 0.395 | 1 | 0.43 | 1 |
| PXIF1 | P | 2 | 3.8 | 2 | 2.65 | 2 |
| NXIF1 | N | 1 | 0.97 | 1 | 1.09 | 1 |
| MU0 | N | 5 | 3.89 | 2 | 4.245 | 3 |
| MU1 | N | 5 | 3.89 | 2 | 4.245 | 3 |
| MU2 | P | 4 | 2.41 | 2 | 1.495 | 1 |
| MU3 | P | 4 | 2.41 | 2 | 1.495 | 1 |
| MU4 | P | 8 | 6.22 | 4 | 4.335 | 3 |
| MU5 | N | 0.28 | 0.215 | 1 | 0.29 | 1 |
| MU7 | N | 7 | 4.35 | 3 | 3.13 | 2 |
| MU8 | P | 5 | 1.77 | 1 | 2.14 | 2 |
| MU10 | P | 75 | 58.35 | 30 | 65.67 | 33 |
| MU11 | P | 34 | 41.265 | 21 | 44.965 | 23 |
| MD0 | P | 5 | 6.46 | 4 | 7.04 | 4 |
| MD1 | P | 5 | 6.46 | 4 | 7.04 | 4 |
| MD2 | N | 4 | 2.21 | 2 | 2.14 | 2 |
| MD3 | N | 4 | 2.21 | 2 | 2.14 | 2 |
| MD4 | N | 8 | 4.83 | 3 | 3.37 | 2 |
| MD5 | P | 0.28 | 0.34 | 1 | 0.37 | 1 |
| MD7 | P | 4 | 3.11 | 2 | 3.39 | 2 |
| MD8 | N | 0.28 | 0.19 | 1 | 0.205 | 1 |
| MD10 | N | 28 | 34.02 | 18 | 37.145 | 19 |
| MD11 | N | 4.3 | 5.22 | 3 | 9.175 | 5 |
| total | | 222.14 | 204.555 | | 221.765 | |

## Run at 1.2 V

Command `PYTHONPATH=. python3 cells/ls_drv/size.py --apply`, 2026-12-17, 5 ngspice runs at a time on a machine of 8 cores, 1262 s. Conditions: typ 1pF, typ 5pF, slow 1pF, slow 5pF. Start point: Table I.

Search: 1 pass(es), 19 rounds, 835 candidates simulated (3867 bench runs in all, chain runs included), 15 moves taken; stopped on: step 0.0156 below the floor 0.02. Chain split used in the search: 4; chosen at the final total width (204.555 um): 4 (worst-edge delay at typ 5 pF by split, ps: 2 -> 238.4, 3 -> 224.1, 4 -> 220.8, 5 -> 224.6, 6 -> 231.9, 8 -> 249.6).

Start point (Table I or the named choice, snapped to the grid; step 5 ps, chain split 4): 221.965 um, violation 2.31.

| condition | swing (V) | low (V) | high (V) | rise (ps) | fall (ps) | worst (ps) | power (mW) | misses |
|---|---|---|---|---|---|---|---|---|
| typ 1pF | 0.637 | 0.247 | 0.884 | 117.1 | 141.8 | 141.8 | 1.134 | none |
| typ 5pF | 0.684 | 0.247 | 0.931 | 219.5 | 272.9 | 272.9 | 2.815 | none |
| slow 1pF | 0.592 | 0.208 | 0.800 | 185.2 | 224.6 | 224.6 | 0.916 | none |
| slow 5pF | miss | | | | | | | never settles: low level moves 32.6 mV in the 100 ps before it is read (at most 12.4 mV: 2% of the swing) |

Chosen point, measured again at the bench's default step (2 ps); the chain (split 4, 204.555 um) draws 3.943 mW at typ 5 pF and its worst-edge delay there is 220.8 ps:

| condition | swing (V) | low (V) | high (V) | rise (ps) | fall (ps) | worst (ps) | power (mW) | misses |
|---|---|---|---|---|---|---|---|---|
| typ 1pF | 0.541 | 0.278 | 0.819 | 120.6 | 129.2 | 129.2 | 0.919 | none |
| typ 5pF | 0.529 | 0.303 | 0.832 | 221.5 | 221.4 | 221.5 | 2.200 | none |
| slow 1pF | 0.500 | 0.240 | 0.740 | 191.0 | 202.8 | 202.8 | 0.742 | none |
| slow 5pF | 0.500 | 0.263 | 0.763 | 357.9 | 373.0 | 373.0 | 1.877 | none |

| constraint | value | limit | met |
|---|---|---|---|
| typ 1pF: switches and settles | 0 | no miss | yes |
| typ 5pF: switches and settles | 0 | no miss | yes |
| slow 1pF: switches and settles | 0 | no miss | yes |
| slow 5pF: switches and settles | 0 | no miss | yes |
| power / chain's power, typ 5 pF | 0.558013 | <= 0.6 | yes |
| swing 1 pF vs 5 pF, typ: difference / the lesser | 0.022811 | <= 0.05 | yes |
| swing, slow 1pF (V) | 0.500066 | >= 0.5 | yes |
| swing, slow 5pF (V) | 0.500281 | >= 0.5 | yes |
| total gate width (um) | 204.555 | <= 222.14 | yes |
| fingers below 0.15 um | 0 | none | yes |
| fingers off the 5 nm grid | 0 | none | yes |
| devices with ng other than ceil(W / finger_max) | 0 | none | yes |
| target (not a constraint): worst-edge delay, typ 5 pF (ps) | 221.5 | <= 217 | no |

Met: every constraint. Delay target of 217 ps: not met.

## Run at 0.96 V

Command `PYTHONPATH=. python3 cells/ls_drv/size.py --vdd 0.96 --workers 6`, 2026-12-17, 6 ngspice runs at a time on a machine of 8 cores, 685 s. Conditions: typ 0.96V 1pF, typ 0.96V 5pF. Start point: the recorded 1.2 V choice (it ranks better than Table I at this supply).

Search: 1 pass(es), 25 rounds, 1104 candidates simulated (2622 bench runs in all, chain runs included), 21 moves taken; stopped on: step 0.0156 below the floor 0.02. Chain split used in the search: 4; chosen at the final total width (221.765 um): 4 (worst-edge delay at typ 5 pF by split, ps: 2 -> 364.0, 3 -> 345.7, 4 -> 344.9, 5 -> 351.4, 6 -> 362.0, 8 -> 389.0).

Start point (Table I or the named choice, snapped to the grid; step 5 ps, chain split 4): 204.555 um, violation 1.548.

| condition | swing (V) | low (V) | high (V) | rise (ps) | fall (ps) | worst (ps) | power (mW) | misses |
|---|---|---|---|---|---|---|---|---|
| typ 0.96V 1pF | miss | | | | | | | never settles: high level moves 12.9 mV in the 100 ps before it is read (at most 9.9 mV: 2% of the swing) |
| typ 0.96V 5pF | miss | | | | | | | never settles: low level moves 20.6 mV in the 100 ps before it is read (at most 9.9 mV: 2% of the swing) |

Chosen point, measured again at the bench's default step (2 ps); the chain (split 4, 221.765 um) draws 2.530 mW at typ 5 pF and its worst-edge delay there is 344.9 ps:

| condition | swing (V) | low (V) | high (V) | rise (ps) | fall (ps) | worst (ps) | power (mW) | misses |
|---|---|---|---|---|---|---|---|---|
| typ 0.96V 1pF | 0.400 | 0.269 | 0.669 | 210.8 | 211.0 | 211.0 | 0.559 | none |
| typ 0.96V 5pF | 0.420 | 0.250 | 0.670 | 359.7 | 359.8 | 359.8 | 1.366 | none |

The search's last point missed a constraint at the default step, so the chosen point is an earlier one (walk_back): the search's last point at the default step: violation 0.0005, worst delay 359.60 ps, total 221.705 um; 1 point(s) back: violation 0.0000, worst delay 359.80 ps, total 221.765 um.

| constraint | value | limit | met |
|---|---|---|---|
| typ 0.96V 1pF: switches and settles | 0 | no miss | yes |
| typ 0.96V 5pF: switches and settles | 0 | no miss | yes |
| power / chain's power, typ 5 pF | 0.539885 | <= 0.6 | yes |
| swing 1 pF vs 5 pF, typ: difference / the lesser | 0.049718 | <= 0.05 | yes |
| swing, typ 0.96V 1pF (V) | 0.400094 | >= 0.4 | yes |
| swing, typ 0.96V 5pF (V) | 0.419986 | >= 0.4 | yes |
| total gate width (um) | 221.765 | <= 222.14 | yes |
| fingers below 0.15 um | 0 | none | yes |
| fingers off the 5 nm grid | 0 | none | yes |
| devices with ng other than ceil(W / finger_max) | 0 | none | yes |
| target (not a constraint): worst-edge delay, typ 5 pF (ps) | 359.8 | <= 217 | no |

Met: every constraint. Delay target of 217 ps: not met.

SPEC 7.2, no re-sizing across supplies: the 1.2 V choice at 0.96 V (same bench, default step, chain split 4 at its own total width 204.555 um, violation 1.548):

| condition | swing (V) | low (V) | high (V) | rise (ps) | fall (ps) | worst (ps) | power (mW) | misses |
|---|---|---|---|---|---|---|---|---|
| typ 0.96V 1pF | miss | | | | | | | never settles: high level moves 12.9 mV in the 100 ps before it is read (at most 9.9 mV: 2% of the swing) |
| typ 0.96V 5pF | miss | | | | | | | never settles: low level moves 20.6 mV in the 100 ps before it is read (at most 9.9 mV: 2% of the swing) |

The 1.2 V sizes miss at 0.96 V (the rows above): a driver that does not switch or settle is a miss, never a number (SPEC 2.5), so no ratio to the optimum is given. Compared and printed, not passed or failed (SPEC 7.2).

SPEC 7.5's gate width per um2 of layout needs a layout and is not checked here.
