* Test case: behavioural drivers for the driver bench (tests/test_drvbench.py), written here; no kit device.
* fake_core makes X an exact delayed copy of A mapped onto [vlo, vhi]: A is copied by a VCVS onto two
* lossless transmission lines, each ended in its own impedance (no reflection), which give A delayed by
* tdr (node ar) and by tdf (node af). The B source takes the later of the two delayed copies on X's rising
* edge and the earlier on its falling edge: min(ar, af) when tdr >= tdf (pick=1), max(ar, af) when
* tdr < tdf (pick=0). So X crosses the middle of [vlo, vhi] exactly tdr after A's rising Vdd/2 crossing and
* tdf after its falling one. rp, from VDD to VSS, is the only load on the driver's supply: its power is
* Vdd^2 / rp. rs sits between the B source and X (1 mOhm: none to speak of; 150 Ohm: an RC of 150 ps into
* 1 pF, which settles in half a period, and 750 ps into 5 pF, which does not).
* The bench instantiates a cell with no parameters, so each variant below is its own .subckt.
.subckt fake_core A X VDD VSS tdr=150p tdf=150p vlo=0.3 vhi=0.9 rp=1k rs=1m pick=1
Ein ain VSS A VSS 1
Tr ain VSS ar VSS Z0=50 TD={tdr}
Rr ar VSS 50
Tf ain VSS af VSS Z0=50 TD={tdf}
Rf af VSS 50
Bx xi VSS V = {vlo} + ({vhi} - {vlo}) / v(VDD, VSS)
+ * ({pick} * min(v(ar, VSS), v(af, VSS)) + (1 - {pick}) * max(v(ar, VSS), v(af, VSS)))
Rs xi X {rs}
Rp VDD VSS {rp}
.ends fake_core

* rise 150 ps, fall 250 ps (X rising follows the earlier copy: max)
.subckt fake_r150_f250 A X VDD VSS
X1 A X VDD VSS fake_core tdr=150p tdf=250p pick=0
.ends fake_r150_f250

* rise 250 ps, fall 150 ps
.subckt fake_r250_f150 A X VDD VSS
X1 A X VDD VSS fake_core tdr=250p tdf=150p pick=1
.ends fake_r250_f150

* rise just past the worst-delay limit of 217 ps (SPEC 7.5), fall well inside
.subckt fake_r217p5_f150 A X VDD VSS
X1 A X VDD VSS fake_core tdr=217.5p tdf=150p pick=1
.ends fake_r217p5_f150

* rise just inside the limit
.subckt fake_r216p5_f150 A X VDD VSS
X1 A X VDD VSS fake_core tdr=216.5p tdf=150p pick=1
.ends fake_r216p5_f150

* fall just past the limit, rise well inside
.subckt fake_r150_f217p5 A X VDD VSS
X1 A X VDD VSS fake_core tdr=150p tdf=217.5p pick=0
.ends fake_r150_f217p5

* fall just inside the limit
.subckt fake_r150_f216p5 A X VDD VSS
X1 A X VDD VSS fake_core tdr=150p tdf=216.5p pick=0
.ends fake_r150_f216p5

* X held at 0.6 V whatever A does
.subckt fake_stuck A X VDD VSS
X1 A X VDD VSS fake_core vlo=0.6 vhi=0.6
.ends fake_stuck

* 150 Ohm before X: settles into 1 pF, never settles into 5 pF
.subckt fake_slow A X VDD VSS
X1 A X VDD VSS fake_core rs=150
.ends fake_slow

* X low while A is high: an inverting driver
.subckt fake_inverting A X VDD VSS
X1 A X VDD VSS fake_core vlo=0.9 vhi=0.3
.ends fake_inverting
