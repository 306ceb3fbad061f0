# Test case: lvs_fingers: one NMOS drawn as two parallel fingers, an LVS test case drawn by the project (not a
# library cell). The fingers share the drain Y; both sources go to the VSS rail; one poly bar joins
# the two gates to the A contact.
name = "lvs_fingers"
slice = false    # an LVS test structure, not a slice: its pins are not on the slice's pin tracks (SPEC 3.1a)
ports = ["A", "Y", "VSS"]     # the schematic's .subckt order

[params]
w = 0.74         # µm, width of each finger
l = 0.13         # µm, gate length
fingers = 2
sites = 4        # width in 0.48 µm CoreSite sites
