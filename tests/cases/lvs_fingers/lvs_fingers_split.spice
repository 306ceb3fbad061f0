* Test case: lvs_fingers: one NMOS drawn as two parallel fingers, an LVS test case written for this test, not derived
* from the layout. Written as two devices, one a finger, each with the finger's width.
* Devices are the kit's sg13_lv_nmos subcircuit model (drain gate source bulk); bulk is VSS.
.subckt lvs_fingers A Y VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends lvs_fingers
