# Test case: lvs_pair: an NMOS differential pair drawn by the project as an LVS test case (not a library cell).
# Two sg13_lv_nmos share one source diffusion (tail); the layout is symmetric, so netgen meets
# interchangeable devices and resolves them by property value and by pin name.
name = "lvs_pair"
slice = false    # an LVS test structure, not a slice: its pins are not on the slice's pin tracks (SPEC 3.1a)
ports = ["inp", "inn", "outp", "outn", "tail", "VSS"]     # the schematic's .subckt order

[params]
w = 0.74         # µm, width of each device
l = 0.13         # µm, gate length
sites = 4        # width in 0.48 µm CoreSite sites
