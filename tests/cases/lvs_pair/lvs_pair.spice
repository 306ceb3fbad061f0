* Test case: lvs_pair: NMOS differential pair, an LVS test case written for this test, not derived from the layout.
* Devices are the kit's sg13_lv_nmos subcircuit model (drain gate source bulk); bulk is VSS.
.subckt lvs_pair inp inn outp outn tail VSS
XMP outp inp tail VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN outn inn tail VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends lvs_pair
