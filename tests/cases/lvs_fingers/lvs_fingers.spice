* Test case: lvs_fingers: one NMOS drawn as two parallel fingers, an LVS test case written for this test, not derived
* from the layout. Written as the kit's standard-cell CDL writes a multi-finger device: one device with
* the total width and ng = the number of fingers (e.g. MN1 in the kit's sg13g2_buf_8: w=5.92u ng=8).
* Devices are the kit's sg13_lv_nmos subcircuit model (drain gate source bulk); bulk is VSS.
.subckt lvs_fingers A Y VSS
XMN Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
.ends lvs_fingers
