# ls_drv

The adaptive low/high swing driver (the mj-driver) of SPEC 4.1, without the full-swing devices of its
adaptive version (those are `ls_drv_ad`, SPEC 4.2). Below, "the paper" is "Adaptive Low/High Voltage
Swing CMOS Driver for On-Chip Interconnects" (J. C. García, J. A. Montiel-Nelson, S. Nooshabadi; ISCAS
2007), cited by section. Its Fig. 1 (the circuit) is not in the text copy the project holds, so the
circuit is written from the text of Sections II, III and V and the device list of Table I; each point
the text leaves open is listed below with the choice made.

| item | value | source |
|---|---|---|
| function | X = A (non-inverting), X swinging between about Vtn and Vdd − \|Vtp\| | cell.toml; the paper, Section III |
| pins | A (input, the paper's inn), X (output, the paper's out), VDD, VSS | cell.toml, ls_drv.spice |
| devices | 26 sg13_lv_nmos / sg13_lv_pmos, L 0.13 µm, named as in Table I | ls_drv.spice |
| widths | see [Sizes](#sizes) | sizing.md |
| schematic | ls_drv.spice, written by hand; not derived from a layout | ls_drv.spice |
| node states | states.py (one ngspice run, typ, 5 pF), table below | states.py, tests/test_states.py |

## Pins and function

- A: the driver's input, the paper's inn. In the bench (SPEC 2.5) it is driven by the input inverter
  Wp 10 / Wn 5 µm (the paper's XIN0, Section III).
- X: the output, the paper's out, a low-swing node. The paper gives its levels as "≈ (Vdd − |Vtp|)"
  and "≈ Vtn" (Section III). In the run of [Node states](#node-states) (typ, 5 pF, 500 MHz) X settles at
  0.290 V and 0.838 V. The constant-current thresholds of the same run are Vtn 0.401 V and |Vtp| 0.408 V,
  so both levels lie outside Vtn ... Vdd − |Vtp|: with no DC load, the diode-connected MD10 and MU10 end
  below threshold (their Vgs 0.290 V and 0.362 V in that table).
- VDD, VSS: the supplies. Every PMOS bulk is on VDD and every NMOS bulk on VSS (point 11).

The kit's names A and X are used for the pins (as the kit's buffers name them). Inside the cell the
paper's node names are kept: ou1, ou2, ou3, od1, od2, od3, of1.

## Open points and the choices made

Each point gives the choice, the sentences of the paper it rests on (quoted) and the alternatives not
taken. The schematic's comments say the same topology in short.

### 1. Gates of MU11 and MD11

- Choice: MU11 (PMOS) joins gu (the gate of MU10) to out; its gate is ou1 (= !inn, from XIM1). MD11
  (NMOS) joins gd (the gate of MD10) to out; its gate is od1 (= !inn, from XIM2). With MU11 on, MU10's
  gate is tied to its drain: the diode-connected pair.
- Rests on (Section III): "Low output: For output in low state we have inn=out=low, ou1=high, and
  ou2=low, MU7, MU10, and MU11 off, and MU8 on."; "After a low-to-high transition at inn, due to delay in
  the feedback loop (XIF1), ou1, and ou3 will go low"; "However, transistor MU11 which was turned on when
  out went low will remain on, providing a diode connected configuration (pair MU10–MU11) to maintain the
  output voltage at ≈ (Vdd − |Vtp|)." And the mirror: "High output: ... od1=low ... MD7, MD10, and MD11
  off"; "od1, and od3 will go high"; "transistor MD11 which was turned on when out went high will remain
  on, providing a diode connected configuration (pair MD10–MD11)". ou1 is the only named node the text
  gives as high while MU11 is off and as low when MU11 must be on; od1 likewise for MD11.
- Reading noted plainly: the text says MU11 "was turned on when out went low". With its gate on ou1
  (= !inn), MU11 turns on when the input rises, that is while out is still low and begins to rise, not
  when out falls. The same holds for MD11 and "when out went high". This schematic follows the node
  states the text gives (ou1 high with MU11 off, ou1 low after inn rises), not the phrase "when out went
  low".
- Not taken: the gate on of1 (= !out). MU11 would then turn on only once out has passed XIF1's
  threshold, and would stay on through the following high-to-low transition until out falls back past it.
  During that time inn is low, MU8 holds gu at VDD, and MU11 would join MU8's pull-up to out against MD10.
  A copy with this gate was run on 2026-12-17, with the Table I widths of the schematic at that time
  (`cp cells/ls_drv/ls_drv.spice COPY && python3 tests/cases/ls_drv_states_mu11_gate.py COPY &&
  PYTHONPATH=. python3 cells/ls_drv/states.py COPY FOLDER`). Result: MU11 is off (Vsg −0.506 V) while X crosses
  the middle of its rising swing; at the settled low od2 is 0.327 V and MD7 is on; X's high level is
  1.079 V; 33 of the 38 checks (stated states and pulses) pass. tests/test_states.py requires this copy to fail.
  Also not taken: the gate on inn. MU11 would then be on in the low state, which the text has off.

### 2. Gates of MU8 and MD8

- Choice: both on inn (A). MU8 (PMOS, gu to VDD) holds gu high, and MU10 off, while inn is low. MD8
  (NMOS, gd to VSS) holds gd low, and MD10 off, while inn is high. In the other state each is off, so the
  diode-connected pair alone sets the output level.
- Rests on (Section III): "Low output: ... MU7, MU10, and MU11 off, and MU8 on." and "High output: ...
  MD7, MD10, and MD11 off, and MD8 on."
- Not taken: the gate on ou1 or od1 (= !inn): MU8 would be off in the low state, which the text has on.
  The gate on of1: of1 is high while out is low, so MU8 would be off in the low state. The gate on out
  (X): this also has MU8 on in the low state. But X is a low-swing node: at its high level (0.838 V in the
  run below) MU8's Vsg is 0.36 V, near threshold, so MU8 would conduct a little against the diode pair.
  MU8 would also fight MU7 during the rising transition until X rises. Section III's stated states do not
  tell the two apart: a copy with MU8's gate on X (`sed 's/^XMU8 gu A /XMU8 gu X /'`), run with
  states.py on 2026-12-17 (Table I widths), passed all 38 checks. The choice rests on the reading above, not on the state check.
- Sizes: Table I gives MU8 P 5.0 µm but MD8 N 0.28 µm. The two are not symmetric, and the text gives no
  reason. Both are kept as the sizing script's starting point (see sizing.md).

### 3. MU0–MU3 and MD0–MD3: the gates that end the pulse

- Choice: MU0–MU3 form a NAND2, ou3 = NAND(inn, of1). MU0 and MU1 are the series NMOS: MU0 is next to
  ou3 with gate inn, MU1 is next to VSS with gate of1. MU2 and MU3 are the parallel PMOS, with gates inn
  and of1. MD0–MD3 form a NOR2, od3 = NOR(inn, of1). MD0 and MD1 are the series PMOS: MD0 is next to od3
  with gate inn, MD1 is next to VDD with gate of1. MD2 and MD3 are the parallel NMOS. The inner nodes
  of the series stacks are nu01 and nd01.
- Rests on: Table I's types (MU0, MU1 N 5.0; MU2, MU3 P 4.0; MD0, MD1 P 5.0; MD2, MD3 N 4.0). Section III:
  "After a low-to-high transition at inn, due to delay in the feedback loop (XIF1), ou1, and ou3 will go
  low, and ou2 will go high briefly. ... The feedback loop eventually turns ou3 and ou2 to either steady
  state values of high and low, respectively, turning MU7 off". The mirror: "od1, and od3 will go high,
  and od2 will go low briefly ... The feedback loop eventually turns od3 and od2 to their steady state
  values of low and high, respectively". So ou3 is low only while inn is high and out is still low
  (of1 high): a NAND of inn and of1. od3 is high only while inn is low and out is still high (of1 low):
  a NOR.
- The later input nearer the output: of1 has been at its level for the whole steady state, so the inner
  node is already discharged (nu01) or charged (nd01). When inn switches, only the device next to ou3 /
  od3 has to turn on.
- Not taken: ou3 = !inn alone (an inverter). Then ou2 would stay high for the whole high state and MU7
  would stay on, against "eventually turns ... ou2 to ... low ... turning MU7 off". Also not taken: the
  stack order swapped. It has the same logic, but the inner node then switches on each transition.

### 4. MU4/MU5, MD4/MD5 and MU7, MD7

- Choice: MU4 and MU5 form the inverter ou2 = !ou3: MU4 is a P 8.0 µm strong pull-up and MU5 an N 0.28
  µm weak pull-down, so the pulse starts fast and ends stretched. MD4 and MD5 form od2 = !od3: MD4 is an N
  8.0 µm strong pull-down and MD5 a P 0.28 µm weak pull-up. MU7 (N) pulls gu to VSS while ou2 is high,
  turning MU10 on. MD7 (P) pulls gd to VDD while od2 is low, turning MD10 on.
- Rests on (Section III): "ou3 will go low, and ou2 will go high briefly. This causes MU7, and
  consequently MU10 to turn on and pull the output node out to high, strongly"; "od3 will go high, and
  od2 will go low briefly. This causes MD7, and consequently MD10 to turn on". Table I's types: MU4 P,
  MU5 N, MU7 N, MD4 N, MD5 P, MD7 P.
- Not taken: MU7 driving out directly. "consequently MU10 to turn on" has MU7 act through MU10's gate.

### 5. XIF1

- Choice: an inverter with input out (X) and output of1 (= !out): the feedback loop.
- Rests on: "The combination of these two paths and the feedback path through XIF1 provides for large
  output currents and fast switching of the output during the transitions" (Section II); "due to delay
  in the feedback loop (XIF1)" (Section III); "Setting the Control signal (gate of MU6) and its
  complement (gate of MD6) to high and low values, respectively, allows for direct connection from the
  of1 node to the gates of MU9 and MD9. This will allow for the full swing at the output to the power
  rails." (Section V). For MU9 and MD9 to pull the output to the rail it already heads for, their gates
  must carry !out.
- Not taken: XIF1 fed from inn, which would be no feedback.

### 6. XIM1 and XIM2

- Choice: XIM1 drives ou1 (the gate of MU11) and XIM2 drives od1 (the gate of MD11). Both are inverters
  of inn.
- Rests on: Table I, where XIM1 (P 4.0 / N 2.0) is twice XIM2 (P 2.0 / N 1.0), and MU11 (34 µm) is the
  larger gate load against MD11 (4.3 µm). Also Section III: ou1 is high with inn low and goes low after
  inn rises; od1 is low with inn high and goes high after inn falls.
- Not taken: the pairing swapped, which would have the smaller inverter drive the gate eight times the
  larger. Also not taken: one inverter for both nodes, since the paper names two.

### 7. "ou2=high" in the high-output sentence

- Choice: read as od2=high.
- Rests on: "High output: For output in high state we have inn=out=high, od1=low, and ou2=high, MD7,
  MD10, and MD11 off, and MD8 on." (Section III). This is the mirror of "Low output: ... ou1=high, and
  ou2=low" and names only lower-half nodes and devices otherwise. With ou2 high in the high state, MU7
  would stay on, hold gu low and keep MU10 fully on against the diode pair, pulling out to VDD. That
  contradicts "The feedback loop eventually turns ou3 and ou2 to ... high and low, respectively, turning
  MU7 off" and the level "≈ (Vdd − |Vtp|)". In the run below, ou2 is 0.000 V and od2 1.200 V at the
  settled high output.

### 8. Names of ports and inner nodes

- A is the paper's inn and X its out (the kit's buffer pin names). The gates of MU10 and MD10, which the
  text does not name, are gu and gd. nu01 and nd01 are the inner nodes of the series stacks (point 3).

### 9. Fingers

- Choice: each device is split into ng = ceil(W / finger_max) fingers (finger_max in cell.toml, 2.0 µm).
- Why: with the kit's PSP model, a single 75 µm finger gives about a third of the current of 38
  fingers. Run on 2026-12-17: an operating point at typ (mos_tt) of sg13_lv_pmos W 75 µm, L 0.13 µm at
  Vgs −1.2 V, Vds −0.6 V gave 4.2 mA for ng=1 and 12.8 mA for ng=38. The deck was `deck.cir` below,
  run with `ngspice -b deck.cir` beside the kit's .spiceinit plus `set num_threads=1`, as
  shwing/spice.write_spiceinit writes it:

  ```
  * one 75 um PMOS finger against 38 fingers, typ
  .lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
  Vg g 0 -1.2
  Vd d 0 -0.6
  Vd2 d2 0 -0.6
  X1 d g 0 0 sg13_lv_pmos w=75u l=0.13u ng=1 m=1
  X38 d2 g 0 0 sg13_lv_pmos w=75u l=0.13u ng=38 m=1
  .control
  op
  print i(vd) i(vd2)
  .endc
  .end
  ```
- The finger width will be set again by the layout (the layout issue, UNMET.md SPEC 4.1).

### 10. SPICE names

- Each device is X plus the paper's name (XMU10, XPXIM1, ...). The kit's sg13_lv_nmos and sg13_lv_pmos
  are subcircuits, so an instance needs the X. The inverters XIM1, XIM2 and XIF1 are written flat, as
  Table I names their devices (PXIM1, NXIM1, ...).

### 11. Bulks

- Choice: every PMOS bulk on VDD and every NMOS bulk on VSS, including MU11 and MD11, whose sources are
  at out, and the series stacks.
- Rests on: nothing in the text; the paper names no bulk connection. Table I notes a triple-well
  process ("Triple well 0.13µm 1.2/3.3V process technology"), but the text does not say that any
  device uses a separate well.

## Not built yet

- Layout, LEF, Liberty and Verilog views, DRC and LVS sign-off: the layout issue (UNMET.md, SPEC 4.1).
  cell.toml says so, and `shwing build` does not draw the cell yet.
- The node states are checked on the schematic only, at typ and 5 pF; not at slow, 1 pF or another
  supply, and not on an extracted netlist.

## Sizes

The widths and how they were chosen are in sizing.md (written by cells/ls_drv/size.py), with that
script's runs. This file does not repeat them. The node-state table below was made with the widths the
schematic holds (the sizing run's 1.2 V choice).

## Node states

states.py drives ls_drv (read from ls_drv.spice at run time) through the bench's input inverter (Wp 10
/ Wn 5 µm) from a 500 MHz source with 100 ps edges, into 5 pF at typ (SPEC 2.5). It makes one ngspice
run of 4 periods and reads the last one. It reads every named node at four instants:

- the settled low output, as the source starts its falling edge;
- the low-to-high transition, when X crosses the middle of its settled swing;
- the settled high output, as the source starts its rising edge;
- the high-to-low transition, when X crosses the middle of its settled swing.

The readings:

- Full-swing nodes: high above 2/3 Vdd, low below 1/3 Vdd. gu and gd are read the same way, and are
  marked "=X" within 50 mV of X.
- X: high above 0.55 Vdd, low below 0.45 Vdd.
- Devices: on when Vgs (Vsg for a PMOS) is above the constant-current threshold (100 nA·W/L at |Vds| =
  Vdd/2), which the same run measures on a W 1 µm device.
- Pulses: each must end at least 100 ps (the bench's settling span) before the next settled reading. The
  paper gives no figure for "briefly".

"paper" is the state Section III gives. A "—" means the text states nothing there.

The "paper" column includes three kinds of entry:

- the high-output sentence's "ou2=high", read as od2 (point 7);
- the steady states after each transition ("eventually turns ou3 and ou2 to ... high and low"), placed at
  the next settled instant;
- MU11 / MD11 "will remain on", read as on during the transition (while MU7 / MD7 is on) and in the
  settled state after it.

Run: `PYTHONPATH=. python3 cells/ls_drv/states.py`, 2026-12-17, on the schematic with the 1.2 V widths of
sizing.md (sha256 ab5e7dc8…); tests/test_states.py checks that this table is the one a fresh run prints. Output:

```
ls_drv node states: cells/ls_drv/ls_drv.spice; typ (1.2 V), 5 pF, 500 MHz, 100 ps edges, input inverter Wp 10 / Wn 5 um
instants (period 4 of 4): settled low 7.500 ns, low-to-high (X mid) 7.791 ns, settled high 8.500 ns, high-to-low (X mid) 6.792 ns
readings: A, ou*, od*, of1, gu, gd high > 0.800 V, low < 0.400 V (gu, gd '=X' within 50 mV of X); X high > 0.660 V, low < 0.540 V; a device is on when its Vgs (Vsg for a PMOS, in brackets) exceeds Vtn 0.401 V / |Vtp| 0.408 V, measured in this run; MU10 / MD10 '=X' when diode-connected
```

| node | settled low | paper | low-to-high (X mid) | paper | settled high | paper | high-to-low (X mid) | paper |
|---|---|---|---|---|---|---|---|---|
| A | low 0.000 V | low | high 1.200 V | — | high 1.200 V | high | low 0.001 V | — |
| X | low 0.290 V | low | mid 0.564 V | — | high 0.838 V | high | mid 0.564 V | — |
| ou1 | high 1.200 V | high | low 0.009 V | low | low 0.000 V | — | high 1.142 V | — |
| ou2 | low 0.000 V | low | high 1.200 V | high | low 0.000 V | low | low 0.001 V | — |
| ou3 | high 1.200 V | — | low 0.000 V | low | high 1.199 V | high | high 1.203 V | — |
| od1 | high 1.200 V | — | low 0.008 V | — | low 0.000 V | low | high 1.194 V | high |
| od2 | high 1.200 V | high | high 1.200 V | — | high 1.200 V | high | low 0.000 V | low |
| od3 | low 0.000 V | low | low 0.000 V | — | low 0.000 V | — | high 1.206 V | high |
| of1 | high 1.200 V | — | high 1.201 V | — | low 0.004 V | — | low 0.130 V | — |
| gu | high 1.199 V | — | low 0.021 V | — | high =X 0.838 V | — | high 1.108 V | — |
| gd | low =X 0.290 V | — | low 0.161 V | — | low 0.003 V | — | high 1.132 V | — |
| MU7 | off (0.000 V) | off | on (1.200 V) | on | off (0.000 V) | off | off (0.001 V) | — |
| MU8 | on (1.200 V) | on | off (0.000 V) | — | off (0.000 V) | — | on (1.199 V) | — |
| MU10 | off (0.001 V) | off | on (1.179 V) | on | off =X (0.362 V) | — | off (0.092 V) | — |
| MU11 | off (-0.001 V) | off | on (0.555 V) | on | on (0.838 V) | on | off (-0.034 V) | — |
| MD7 | off (0.000 V) | off | off (0.000 V) | — | off (0.000 V) | off | on (1.200 V) | on |
| MD8 | off (0.000 V) | — | on (1.200 V) | — | on (1.200 V) | on | off (0.001 V) | — |
| MD10 | off =X (0.290 V) | — | off (0.161 V) | — | off (0.003 V) | off | on (1.132 V) | on |
| MD11 | on (0.910 V) | on | off (-0.153 V) | — | off (-0.003 V) | off | on (0.630 V) | on |

```
pulse ou2: high for 602 ps, back 217 ps before the settled reading (brief: back at least 100 ps before)
pulse od2: low for 376 ps, back 445 ps before the settled reading (brief: back at least 100 ps before)
paper's states: 38 of 38 as stated
```

What the table shows:

- Every state Section III gives is met.
- of1 is still high (1.201 V) as X crosses the middle of its rising swing, and still low (0.130 V) on
  the falling one. This is the "delay in the feedback loop (XIF1)" that lets the pulse run.
- The settled high and low are held by the diode pairs: gu = X with MU11 on, and gd = X with MD11 on.
  Here MU10 and MD10 read off: their Vgs (0.362 V, 0.290 V) is below the thresholds, as said under
  [Pins and function](#pins-and-function).
- The pulses last 602 and 376 ps of the 1 ns half period.

The test (`python3 -m pytest -n 2 tests/test_states.py`) runs the same check on the schematic as it then
is, whatever its widths. It has one test per stated state and pulse, plus the copy with MU11's gate on of1,
which must fail.
