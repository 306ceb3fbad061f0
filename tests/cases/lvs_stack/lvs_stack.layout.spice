* Test case: lvs_stack, the layout side: the same circuit as lvs_stack.spice written in the form Magic's
* `ext2spice lvs` writes (devices X0..X3, middle nets named by position), in another device order.
* Written for this test, for a netgen run on two netlists; not derived from a layout (none is drawn).
.subckt lvs_stack A B Y VSS
X0 a_20_40# B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A a_20_40# VSS sg13_lv_nmos w=0.74u l=0.13u
X2 a_90_40# B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 Y A a_90_40# VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
