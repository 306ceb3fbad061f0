# The characterizer on the kit's cells (SPEC 2.9)

Made by `python -m shwing kitchar --write` on 2026-12-17: shwing/char.py on sg13g2_inv_1, sg13g2_inv_2 and sg13g2_buf_8 from the kit's own netlist, against the kit's Liberty files at the same index points. Worst figure: the greatest |ours - kit| / allowed (5 % or 2 ps for times, SPEC 2.2; 5 % for the rest); its ratio ours / kit and point are given. A MISS is on UNMET.md (row SPEC 2.9) with its cause.

| entry | cell | corner | worst ours/kit | at | x allowed | figures within | verdict |
|---|---|---|---|---|---|---|---|
| cell_rise | sg13g2_inv_1 | typ | 0.975 | [6,3] slew 2.5074, load 0.0648 | 0.50 | 49 of 49 | ok |
| cell_fall | sg13g2_inv_1 | typ | 0.979 | [1,0] slew 0.0966, load 0.001 | 0.41 | 49 of 49 | ok |
| rise_transition | sg13g2_inv_1 | typ | 0.958 | [6,1] slew 2.5074, load 0.0234 | 0.84 | 49 of 49 | ok |
| fall_transition | sg13g2_inv_1 | typ | 1.036 | [6,0] slew 2.5074, load 0.001 | 0.73 | 49 of 49 | ok |
| rise_power | sg13g2_inv_1 | typ | 1.403 | [3,6] slew 0.3294, load 0.3 | 8.06 | 24 of 49 | MISS |
| fall_power | sg13g2_inv_1 | typ | 1.560 | [2,6] slew 0.174, load 0.3 | 11.21 | 32 of 49 | MISS |
| rise_capacitance | sg13g2_inv_1 | typ | 0.993 | - | 0.15 | 1 of 1 | ok |
| fall_capacitance | sg13g2_inv_1 | typ | 1.001 | - | 0.02 | 1 of 1 | ok |
| capacitance | sg13g2_inv_1 | typ | 0.997 | - | 0.07 | 1 of 1 | ok |
| rise_capacitance_range | sg13g2_inv_1 | typ | 1.070 | least | 1.40 | 1 of 2 | MISS |
| fall_capacitance_range | sg13g2_inv_1 | typ | 1.055 | least | 1.10 | 1 of 2 | MISS |
| leakage_power "A&!Y" | sg13g2_inv_1 | typ | 0.964 | - | 0.71 | 1 of 1 | ok |
| leakage_power "!A&Y" | sg13g2_inv_1 | typ | 0.934 | - | 1.32 | 0 of 1 | MISS |
| cell_leakage_power | sg13g2_inv_1 | typ | 0.954 | - | 0.92 | 1 of 1 | ok |
| cell_rise | sg13g2_inv_1 | slow | 0.977 | [3,0] slew 0.3294, load 0.001 | 0.45 | 49 of 49 | ok |
| cell_fall | sg13g2_inv_1 | slow | 0.977 | [3,0] slew 0.3294, load 0.001 | 0.45 | 49 of 49 | ok |
| rise_transition | sg13g2_inv_1 | slow | 0.963 | [2,0] slew 0.174, load 0.001 | 0.74 | 49 of 49 | ok |
| fall_transition | sg13g2_inv_1 | slow | 0.975 | [3,0] slew 0.3294, load 0.001 | 0.49 | 49 of 49 | ok |
| rise_power | sg13g2_inv_1 | slow | 1.497 | [6,6] slew 2.5074, load 0.3 | 9.94 | 22 of 49 | MISS |
| fall_power | sg13g2_inv_1 | slow | 1.573 | [3,6] slew 0.3294, load 0.3 | 11.45 | 30 of 49 | MISS |
| rise_capacitance | sg13g2_inv_1 | slow | 0.962 | - | 0.77 | 1 of 1 | ok |
| fall_capacitance | sg13g2_inv_1 | slow | 0.980 | - | 0.40 | 1 of 1 | ok |
| capacitance | sg13g2_inv_1 | slow | 0.971 | - | 0.59 | 1 of 1 | ok |
| rise_capacitance_range | sg13g2_inv_1 | slow | 1.074 | least | 1.48 | 0 of 2 | MISS |
| fall_capacitance_range | sg13g2_inv_1 | slow | 0.927 | greatest | 1.45 | 0 of 2 | MISS |
| leakage_power "A&!Y" | sg13g2_inv_1 | slow | 0.995 | - | 0.10 | 1 of 1 | ok |
| leakage_power "!A&Y" | sg13g2_inv_1 | slow | 0.983 | - | 0.34 | 1 of 1 | ok |
| cell_leakage_power | sg13g2_inv_1 | slow | 0.992 | - | 0.15 | 1 of 1 | ok |
| cell_rise | sg13g2_inv_2 | typ | 0.908 | [6,0] slew 2.5074, load 0.001 | 1.83 | 43 of 49 | MISS |
| cell_fall | sg13g2_inv_2 | typ | 0.928 | [2,0] slew 0.174, load 0.001 | 1.45 | 46 of 49 | MISS |
| rise_transition | sg13g2_inv_2 | typ | 0.953 | [3,0] slew 0.3294, load 0.001 | 0.93 | 49 of 49 | ok |
| fall_transition | sg13g2_inv_2 | typ | 0.967 | [6,1] slew 2.5074, load 0.0468 | 0.66 | 49 of 49 | ok |
| rise_power | sg13g2_inv_2 | typ | 1.283 | [3,6] slew 0.3294, load 0.6 | 5.66 | 8 of 49 | MISS |
| fall_power | sg13g2_inv_2 | typ | 1.596 | [1,6] slew 0.0966, load 0.6 | 11.91 | 29 of 49 | MISS |
| rise_capacitance | sg13g2_inv_2 | typ | 0.907 | - | 1.86 | 0 of 1 | MISS |
| fall_capacitance | sg13g2_inv_2 | typ | 0.913 | - | 1.74 | 0 of 1 | MISS |
| capacitance | sg13g2_inv_2 | typ | 0.910 | - | 1.80 | 0 of 1 | MISS |
| rise_capacitance_range | sg13g2_inv_2 | typ | 0.893 | greatest | 2.15 | 1 of 2 | MISS |
| fall_capacitance_range | sg13g2_inv_2 | typ | 0.849 | greatest | 3.02 | 1 of 2 | MISS |
| leakage_power "A&!Y" | sg13g2_inv_2 | typ | 0.969 | - | 0.62 | 1 of 1 | ok |
| leakage_power "!A&Y" | sg13g2_inv_2 | typ | 0.927 | - | 1.46 | 0 of 1 | MISS |
| cell_leakage_power | sg13g2_inv_2 | typ | 0.955 | - | 0.91 | 1 of 1 | ok |
| cell_rise | sg13g2_inv_2 | slow | 0.921 | [4,0] slew 0.6408, load 0.001 | 1.58 | 43 of 49 | MISS |
| cell_fall | sg13g2_inv_2 | slow | 0.924 | [3,0] slew 0.3294, load 0.001 | 1.52 | 43 of 49 | MISS |
| rise_transition | sg13g2_inv_2 | slow | 0.936 | [3,0] slew 0.3294, load 0.001 | 1.29 | 46 of 49 | MISS |
| fall_transition | sg13g2_inv_2 | slow | 0.941 | [3,0] slew 0.3294, load 0.001 | 1.19 | 48 of 49 | MISS |
| rise_power | sg13g2_inv_2 | slow | 1.395 | [6,6] slew 2.5074, load 0.6 | 7.91 | 7 of 49 | MISS |
| fall_power | sg13g2_inv_2 | slow | 1.607 | [3,6] slew 0.3294, load 0.6 | 12.13 | 20 of 49 | MISS |
| rise_capacitance | sg13g2_inv_2 | slow | 0.874 | - | 2.52 | 0 of 1 | MISS |
| fall_capacitance | sg13g2_inv_2 | slow | 0.889 | - | 2.22 | 0 of 1 | MISS |
| capacitance | sg13g2_inv_2 | slow | 0.881 | - | 2.37 | 0 of 1 | MISS |
| rise_capacitance_range | sg13g2_inv_2 | slow | 0.839 | greatest | 3.23 | 1 of 2 | MISS |
| fall_capacitance_range | sg13g2_inv_2 | slow | 0.820 | greatest | 3.60 | 1 of 2 | MISS |
| leakage_power "A&!Y" | sg13g2_inv_2 | slow | 0.995 | - | 0.10 | 1 of 1 | ok |
| leakage_power "!A&Y" | sg13g2_inv_2 | slow | 0.982 | - | 0.36 | 1 of 1 | ok |
| cell_leakage_power | sg13g2_inv_2 | slow | 0.992 | - | 0.15 | 1 of 1 | ok |
| cell_rise | sg13g2_buf_8 | typ | 0.857 | [0,0] slew 0.0186, load 0.001 | 2.86 | 20 of 49 | MISS |
| cell_fall | sg13g2_buf_8 | typ | 0.855 | [0,0] slew 0.0186, load 0.001 | 2.89 | 10 of 49 | MISS |
| rise_transition | sg13g2_buf_8 | typ | 0.844 | [5,0] slew 1.263, load 0.001 | 3.12 | 38 of 49 | MISS |
| fall_transition | sg13g2_buf_8 | typ | 0.836 | [5,0] slew 1.263, load 0.001 | 3.27 | 30 of 49 | MISS |
| rise_power | sg13g2_buf_8 | typ | 0.805 | [0,0] slew 0.0186, load 0.001 | 3.89 | 3 of 49 | MISS |
| fall_power | sg13g2_buf_8 | typ | 0.836 | [1,0] slew 0.0966, load 0.001 | 3.28 | 5 of 49 | MISS |
| rise_capacitance | sg13g2_buf_8 | typ | 1.189 | - | 3.79 | 0 of 1 | MISS |
| fall_capacitance | sg13g2_buf_8 | typ | 1.198 | - | 3.96 | 0 of 1 | MISS |
| capacitance | sg13g2_buf_8 | typ | 1.194 | - | 3.87 | 0 of 1 | MISS |
| rise_capacitance_range | sg13g2_buf_8 | typ | 1.237 | greatest | 4.73 | 0 of 2 | MISS |
| fall_capacitance_range | sg13g2_buf_8 | typ | 1.276 | greatest | 5.52 | 0 of 2 | MISS |
| leakage_power "A&X" | sg13g2_buf_8 | typ | 0.942 | - | 1.15 | 0 of 1 | MISS |
| leakage_power "!A&!X" | sg13g2_buf_8 | typ | 0.964 | - | 0.71 | 1 of 1 | ok |
| cell_leakage_power | sg13g2_buf_8 | typ | 0.955 | - | 0.90 | 1 of 1 | ok |
| cell_rise | sg13g2_buf_8 | slow | 0.841 | [0,0] slew 0.0186, load 0.001 | 3.18 | 23 of 49 | MISS |
| cell_fall | sg13g2_buf_8 | slow | 0.841 | [0,0] slew 0.0186, load 0.001 | 3.19 | 16 of 49 | MISS |
| rise_transition | sg13g2_buf_8 | slow | 0.863 | [4,0] slew 0.6408, load 0.001 | 2.74 | 40 of 49 | MISS |
| fall_transition | sg13g2_buf_8 | slow | 0.847 | [3,0] slew 0.3294, load 0.001 | 3.00 | 37 of 49 | MISS |
| rise_power | sg13g2_buf_8 | slow | 0.799 | [4,6] slew 0.6408, load 2.4 | 4.02 | 0 of 49 | MISS |
| fall_power | sg13g2_buf_8 | slow | 0.819 | [1,1] slew 0.0966, load 0.1872 | 3.62 | 8 of 49 | MISS |
| rise_capacitance | sg13g2_buf_8 | slow | 1.134 | - | 2.67 | 0 of 1 | MISS |
| fall_capacitance | sg13g2_buf_8 | slow | 1.147 | - | 2.94 | 0 of 1 | MISS |
| capacitance | sg13g2_buf_8 | slow | 1.140 | - | 2.80 | 0 of 1 | MISS |
| rise_capacitance_range | sg13g2_buf_8 | slow | 1.239 | greatest | 4.78 | 0 of 2 | MISS |
| fall_capacitance_range | sg13g2_buf_8 | slow | 1.286 | greatest | 5.73 | 0 of 2 | MISS |
| leakage_power "A&X" | sg13g2_buf_8 | slow | 0.989 | - | 0.21 | 1 of 1 | ok |
| leakage_power "!A&!X" | sg13g2_buf_8 | slow | 0.994 | - | 0.12 | 1 of 1 | ok |
| cell_leakage_power | sg13g2_buf_8 | slow | 0.992 | - | 0.15 | 1 of 1 | ok |
