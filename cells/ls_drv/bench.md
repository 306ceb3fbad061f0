# ls_drv driver bench (SPEC 2.5, 7.1, 7.2, 7.5)

Made by `python -m shwing drvbench --report cells/ls_drv/bench.md` on 2026-12-17, netlist `cells/ls_drv/ls_drv.spice`, verdict PASS. Conditions of SPEC 2.5 (shwing/drvbench.py); figures read by ngspice's own measurements, and measured again from the waveform with numpy in tests/test_drvbench.py.

| driver             | condition     | swing                                                                                                                      | rise     | fall     | worst    | power    | load energy |
|--------------------|---------------|----------------------------------------------------------------------------------------------------------------------------|----------|----------|----------|----------|-------------|
| ls_drv             | typ 1pF       | 0.545 V                                                                                                                    | 115.3 ps | 122.8 ps | 122.8 ps | 0.934 mW | 0.654 pJ    |
| ls_drv             | typ 5pF       | 0.548 V                                                                                                                    | 201.8 ps | 201.9 ps | 201.9 ps | 2.269 mW | 3.289 pJ    |
| ls_drv             | slow 1pF      | 0.502 V                                                                                                                    | 182.6 ps | 192.5 ps | 192.5 ps | 0.755 mW | 0.542 pJ    |
| ls_drv             | slow 5pF      | 0.516 V                                                                                                                    | 324.5 ps | 320.7 ps | 324.5 ps | 1.869 mW | 2.789 pJ    |
| chain              | typ 1pF       | 1.200 V                                                                                                                    | 104.4 ps | 106.7 ps | 106.7 ps | 1.070 mW | 1.440 pJ    |
| chain              | typ 5pF       | 1.200 V                                                                                                                    | 212.3 ps | 211.3 ps | 212.3 ps | 3.968 mW | 7.198 pJ    |
| chain              | slow 1pF      | 1.080 V                                                                                                                    | 162.6 ps | 166.0 ps | 166.0 ps | 0.856 mW | 1.166 pJ    |
| chain              | slow 5pF      | 1.063 V                                                                                                                    | 330.3 ps | 338.2 ps | 338.2 ps | 3.191 mW | 5.742 pJ    |
| buf_8              | typ 1pF       | miss: never settles: high level moves 47.7 mV in the 100 ps before it is read (at most 22.0 mV: 2% of the swing)           |          |          |          |          |             |
| buf_8              | typ 5pF       | miss: never settles: high level moves 31.3 mV over the last period (at most 5.2 mV: 2% of the swing) (+3 more)             |          |          |          |          |             |
| buf_8              | slow 1pF      | miss: never settles: high level moves 67.5 mV in the 100 ps before it is read (at most 14.2 mV: 2% of the swing) (+1 more) |          |          |          |          |             |
| buf_8              | slow 5pF      | miss: never settles: high level moves 38.4 mV over the last period (at most 2.5 mV: 2% of the swing) (+3 more)             |          |          |          |          |             |
| ls_drv             | typ 0.96V 1pF | miss: never settles: high level moves 15.8 mV in the 100 ps before it is read (at most 9.7 mV: 2% of the swing)            |          |          |          |          |             |
| ls_drv             | typ 0.96V 5pF | 0.506 V                                                                                                                    | 359.0 ps | 391.5 ps | 391.5 ps | 1.735 mW | 2.427 pJ    |
| ls_drv_0p96V_sizes | typ 0.96V 1pF | 0.402 V                                                                                                                    | 207.3 ps | 208.7 ps | 208.7 ps | 0.569 mW | 0.386 pJ    |
| ls_drv_0p96V_sizes | typ 0.96V 5pF | 0.421 V                                                                                                                    | 339.6 ps | 339.5 ps | 339.6 ps | 1.371 mW | 2.020 pJ    |

SPEC 7.5 met: worst-edge delay 201.9 ps (rise 201.8 ps, fall 201.9 ps) against at most 217.0 ps
SPEC 7.5 met: power 2.269 mW against the chain's 3.968 mW: ratio 0.572 against at most 0.6
SPEC 7.5 met: swing 0.545 V at 1 pF, 0.548 V at 5 pF: apart by 0.5% of the smaller, against at most 5%
SPEC 7.5 met: swing 0.502 V at slow 1pF against at least 0.5 V
SPEC 7.5 met: swing 0.516 V at slow 5pF against at least 0.5 V

SPEC 7.2, the paper's claims (printed, not judged):
| claim                        | driver                              | figures                                                                                       | apart                                                            |
|------------------------------|-------------------------------------|-----------------------------------------------------------------------------------------------|------------------------------------------------------------------|
| swing independent of load    | ls_drv                              | typ 1pF: 0.545 V; typ 5pF: 0.548 V                                                            | 0.5%                                                             |
| swing independent of load    | ls_drv                              | slow 1pF: 0.502 V; slow 5pF: 0.516 V                                                          | 2.9%                                                             |
| swing independent of load    | chain                               | typ 1pF: 1.200 V; typ 5pF: 1.200 V                                                            | 0.0%                                                             |
| swing independent of load    | chain                               | slow 1pF: 1.080 V; slow 5pF: 1.063 V                                                          | 1.6%                                                             |
| no re-sizing across supplies | ls_drv 1.2 V sizes / 0.96 V optimum | typ 0.96V 5pF: worst 391.5 ps, power 1.735 mW / typ 0.96V 5pF: worst 339.6 ps, power 1.371 mW | delay x1.153, power x1.265 (1.2 V sizes over the 0.96 V optimum) |
| no re-sizing across supplies | ls_drv 1.2 V sizes / 0.96 V optimum | typ 0.96V 1pF: miss (never settles) / typ 0.96V 1pF: worst 208.7 ps, power 0.569 mW           | no figure                                                        |

