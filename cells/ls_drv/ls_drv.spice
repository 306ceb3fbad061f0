* ls_drv: the adaptive low/high swing driver (mj-driver) of "Adaptive Low/High Voltage Swing CMOS Driver
* for On-Chip Interconnects", Sections II and III (SPEC 4.1), written as a schematic by hand from the
* paper's text; not derived from a layout. The paper's Fig. 1 is not in the text copy: every point the
* text leaves open, and the choice made here, is in notes.md.
*
* Names: each device is the paper's transistor name with the X that a subcircuit instance needs in SPICE
* (the kit's sg13_lv_nmos / sg13_lv_pmos are subcircuits: drain gate source bulk). The inverters XIM1,
* XIM2 and XIF1 are written flat, as the paper's Table I names their devices (PXIM1 / NXIM1 ...).
* Ports: A is the paper's inn, X its out (the kit's buffer pin names). Inner nodes keep the paper's
* names (ou1, ou2, ou3, od1, od2, od3, of1); the gates of MU10 and MD10, which the text does not name,
* are gu and gd; nu01 and nd01 are the inner nodes of the two series stacks.
*
* Widths: chosen by cells/ls_drv/size.py from Table I's ratios (report: cells/ls_drv/sizing.md); that
* script rewrites only the w= and ng= values of this file. L is 0.13 um everywhere. ng: each finger is
* at most finger_max (cell.toml) wide.
.subckt ls_drv A X VDD VSS
* XIM1: ou1 = !inn, gate of MU11
XPXIM1 ou1 A VDD VDD sg13_lv_pmos w=2.41u l=0.13u ng=2 m=1
XNXIM1 ou1 A VSS VSS sg13_lv_nmos w=4.905u l=0.13u ng=3 m=1
* XIM2: od1 = !inn, gate of MD11
XPXIM2 od1 A VDD VDD sg13_lv_pmos w=4.755u l=0.13u ng=3 m=1
XNXIM2 od1 A VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1 m=1
* XIF1: of1 = !out, the feedback loop
XPXIF1 of1 X VDD VDD sg13_lv_pmos w=3.8u l=0.13u ng=2 m=1
XNXIF1 of1 X VSS VSS sg13_lv_nmos w=0.775u l=0.13u ng=1 m=1
* upper half (pull-up path): ou3 = NAND(inn, of1); ou2 = !ou3 (MU4 strong, MU5 weak);
* MU7 pulls gu low while ou2 is high; MU8 holds gu high while inn is low
XMU0 ou3 A nu01 VSS sg13_lv_nmos w=3.11u l=0.13u ng=2 m=1
XMU1 nu01 of1 VSS VSS sg13_lv_nmos w=3.11u l=0.13u ng=2 m=1
XMU2 ou3 A VDD VDD sg13_lv_pmos w=1.275u l=0.13u ng=1 m=1
XMU3 ou3 of1 VDD VDD sg13_lv_pmos w=1.275u l=0.13u ng=1 m=1
XMU4 ou2 ou3 VDD VDD sg13_lv_pmos w=4.98u l=0.13u ng=3 m=1
XMU5 ou2 ou3 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1 m=1
XMU7 gu ou2 VSS VSS sg13_lv_nmos w=4.35u l=0.13u ng=3 m=1
XMU8 gu A VDD VDD sg13_lv_pmos w=1.275u l=0.13u ng=1 m=1
* output pull-up MU10 and MU11, which joins gu to out: the diode-connected pair
XMU10 X gu VDD VDD sg13_lv_pmos w=72.89u l=0.13u ng=37 m=1
XMU11 gu ou1 X VDD sg13_lv_pmos w=41.37u l=0.13u ng=21 m=1
* lower half (pull-down path): od3 = NOR(inn, of1); od2 = !od3 (MD4 strong, MD5 weak);
* MD7 pulls gd high while od2 is low; MD8 holds gd low while inn is high
XMD0 od3 A nd01 VDD sg13_lv_pmos w=4.86u l=0.13u ng=3 m=1
XMD1 nd01 of1 VDD VDD sg13_lv_pmos w=4.86u l=0.13u ng=3 m=1
XMD2 od3 A VSS VSS sg13_lv_nmos w=0.815u l=0.13u ng=1 m=1
XMD3 od3 of1 VSS VSS sg13_lv_nmos w=0.815u l=0.13u ng=1 m=1
XMD4 od2 od3 VSS VSS sg13_lv_nmos w=2.55u l=0.13u ng=2 m=1
XMD5 od2 od3 VDD VDD sg13_lv_pmos w=0.425u l=0.13u ng=1 m=1
XMD7 gd od2 VDD VDD sg13_lv_pmos w=3.89u l=0.13u ng=2 m=1
XMD8 gd A VSS VSS sg13_lv_nmos w=0.17u l=0.13u ng=1 m=1
* output pull-down MD10 and MD11, which joins gd to out: the diode-connected pair
XMD10 X gd VSS VSS sg13_lv_nmos w=43.89u l=0.13u ng=22 m=1
XMD11 gd od1 X VSS sg13_lv_nmos w=6.54u l=0.13u ng=4 m=1
.ends ls_drv
