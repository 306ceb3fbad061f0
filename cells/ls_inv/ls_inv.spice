* ls_inv: 2:1 Wp:Wn inverter (SPEC 4.0), written as a schematic; not derived from the layout.
* Devices are the kit's sg13_lv_nmos and sg13_lv_pmos subcircuit models (drain gate source bulk).
.subckt ls_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
.ends ls_inv
