# ls_drv driver bench (SPEC 2.5, 7.1, 7.2, 7.5)

Made by `python -m shwing drvbench --report cells/ls_drv/bench.md` on 2026-12-17, netlist `cells/ls_drv/ls_drv.spice`, verdict PASS. Conditions of SPEC 2.5 (shwing/drvbench.py); figures read by ngspice's own measurements, and measured again from the waveform with numpy in tests/test_drvbench.py.

| driver             | condition     | swing                                                                                                                      | rise     | fall     | worst    | power    | load energy |
|--------------------|---------------|----------------------------------------------------------------------------------------------------------------------------|----------|----------|----------|----------|-------------|
| ls_drv             | typ 1pF       | 0.541 V                                                                                                                    | 120.6 ps | 129.2 ps | 129.2 ps | 0.919 mW | 0.649 pJ    |
| ls_drv             | typ 5pF       | 0.529 V                                                                                                                    | 221.5 ps | 221.4 ps | 221.5 ps | 2.200 mW | 3.174 pJ    |
| ls_drv             | slow 1pF      | 0.500 V                                                                                                                    | 191.0 ps | 202.8 ps | 202.8 ps | 0.742 mW | 0.540 pJ    |
| ls_drv             | slow 5pF      | 0.500 V                                                                                                                    | 357.9 ps | 373.0 ps | 373.0 ps | 1.877 mW | 2.702 pJ    |
| chain              | typ 1pF       | 1.200 V                                                                                                                    | 105.1 ps | 107.9 ps | 107.9 ps | 1.047 mW | 1.440 pJ    |
| chain              | typ 5pF       | 1.199 V                                                                                                                    | 220.8 ps | 219.9 ps | 220.8 ps | 3.943 mW | 7.196 pJ    |
| chain              | slow 1pF      | 1.080 V                                                                                                                    | 163.6 ps | 167.9 ps | 167.9 ps | 0.838 mW | 1.166 pJ    |
| chain              | slow 5pF      | 1.055 V                                                                                                                    | 342.6 ps | 352.4 ps | 352.4 ps | 3.163 mW | 5.695 pJ    |
| buf_8              | typ 1pF       | miss: never settles: high level moves 47.7 mV in the 100 ps before it is read (at most 22.0 mV: 2% of the swing)           |          |          |          |          |             |
| buf_8              | typ 5pF       | miss: never settles: high level moves 31.3 mV over the last period (at most 5.2 mV: 2% of the swing) (+3 more)             |          |          |          |          |             |
| buf_8              | slow 1pF      | miss: never settles: high level moves 67.5 mV in the 100 ps before it is read (at most 14.2 mV: 2% of the swing) (+1 more) |          |          |          |          |             |
| buf_8              | slow 5pF      | miss: never settles: high level moves 38.4 mV over the last period (at most 2.5 mV: 2% of the swing) (+3 more)             |          |          |          |          |             |
| ls_drv             | typ 0.96V 1pF | miss: never settles: high level moves 12.9 mV in the 100 ps before it is read (at most 9.9 mV: 2% of the swing)            |          |          |          |          |             |
| ls_drv             | typ 0.96V 5pF | miss: never settles: low level moves 20.6 mV in the 100 ps before it is read (at most 9.9 mV: 2% of the swing)             |          |          |          |          |             |
| ls_drv_0p96V_sizes | typ 0.96V 1pF | 0.400 V                                                                                                                    | 210.8 ps | 211.0 ps | 211.0 ps | 0.559 mW | 0.384 pJ    |
| ls_drv_0p96V_sizes | typ 0.96V 5pF | 0.420 V                                                                                                                    | 359.7 ps | 359.8 ps | 359.8 ps | 1.366 mW | 2.016 pJ    |

SPEC 7.5 MISS: worst-edge delay 221.5 ps (rise 221.5 ps, fall 221.4 ps) against at most 217.0 ps
SPEC 7.5 met: power 2.200 mW against the chain's 3.943 mW: ratio 0.558 against at most 0.6
SPEC 7.5 met: swing 0.541 V at 1 pF, 0.529 V at 5 pF: apart by 2.3% of the smaller, against at most 5%
SPEC 7.5 met: swing 0.500 V at slow 1pF against at least 0.5 V
SPEC 7.5 met: swing 0.500 V at slow 5pF against at least 0.5 V

SPEC 7.2, the paper's claims (printed, not judged):
| claim                        | driver                              | figures                                                      | apart     |
|------------------------------|-------------------------------------|--------------------------------------------------------------|-----------|
| swing independent of load    | ls_drv                              | typ 1pF: 0.541 V; typ 5pF: 0.529 V                           | 2.3%      |
| swing independent of load    | ls_drv                              | slow 1pF: 0.500 V; slow 5pF: 0.500 V                         | 0.0%      |
| swing independent of load    | chain                               | typ 1pF: 1.200 V; typ 5pF: 1.199 V                           | 0.1%      |
| swing independent of load    | chain                               | slow 1pF: 1.080 V; slow 5pF: 1.055 V                         | 2.4%      |
| no re-sizing across supplies | ls_drv 1.2 V sizes / 0.96 V optimum | typ 0.96V 5pF: miss (never settles) / typ 0.96V 5pF: not run | no figure |
| no re-sizing across supplies | ls_drv 1.2 V sizes / 0.96 V optimum | typ 0.96V 1pF: miss (never settles) / typ 0.96V 1pF: not run | no figure |

listed miss (UNMET.md): drvbench ls_drv worst delay typ 5pF
