* Test case: lvs_stack: an NMOS pull-down of two series stacks in parallel (A on top, B below), an LVS
* test case written for this test, for a netgen run on two netlists; not derived from a layout (none is drawn).
* The stacks are interchangeable, and so are their middle nets n1 and n2: no property value or pin name tells them apart.
.subckt lvs_stack A B Y VSS
XMA1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMB1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMA2 Y A n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMB2 n2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends lvs_stack
