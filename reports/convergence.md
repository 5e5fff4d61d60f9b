# Convergence study of the simulation settings

Tightening the settings further must move delay and transition by less than 0.2 ps
(*overtime-ccs: method*, "Checks and budgets").
Run: `taskset -c 2,3,4,5 overtime converge -j 4` at commit 8996315 on 2026-12-19, ngspice-45, with
params/characterise.toml's step rule (largest step = max(tau, 0.2 x full input ramp) / 240, floored at 0.05 ps),
`reltol=1e-4`, method gear; the tighter run has a 4x smaller largest step (and floor) and reltol=1e-5. Points:
the four corners and the centre of the kit grid, both output edges of each sample cell's first arc, at both
fresh corners (100 points). Rerun as `taskset -c 2,3,4,5,6,7 overtime converge -j 6` at commit 0259815 on
2026-12-20: every row of the table below came out the same to its printed digit. Rerun as
`taskset -c 2,3,4,5,6 overtime converge -j 5` at commits 250fde8 and bb46810 on 2026-12-20, where every point but
the pin-capacitance point ends at its own stop condition: every row the same again.

Rules tried on the same points before this one (same study, same machine, during the issue that set the rule;
largest move at any point, and where):

| step rule (time scale / steps_per_event) | largest move | at |
|---|---|---|
| max(full ramp, tau) / 240 (the rule before) | 0.573 ps | (last slew, first load) |
| max(tau, 0.05 x ramp) / 240 | 0.064 ps | (first slew, last load) |
| max(tau, 0.05 x ramp) / 120 | 0.193 ps | (first slew, last load) |
| max(tau, 0.05 x ramp) / 80 | 0.339 ps | (last slew, last load) |
| max(tau, 0.1 x ramp) / 120 | 0.193 ps | (first slew, last load) |
| max(tau, 0.1 x ramp) / 240 | 0.064 ps | (first slew, last load) |
| max(tau, 0.2 x ramp) / 240 (chosen: the cheapest with every point under a third of the limit) | 0.064 ps | (first slew, last load) |
| max(tau, 0.4 x ramp) / 240 | 0.225 ps | (last slew, first load) |

| corner, cell, arc, output edge | point (slew, load index) | delay ps | moved ps | transition ps | moved ps |
|---|---|---|---|---|---|
| tt_025C_1v80 xnor2_1 A_Y_negative_unate rise | (0, 0) | 67.290 | 0.002 | 49.703 | 0.001 |
| tt_025C_1v80 xnor2_1 A_Y_negative_unate rise | (0, 6) | 1116.012 | 0.024 | 1485.814 | 0.007 |
| tt_025C_1v80 xnor2_1 A_Y_negative_unate rise | (3, 3) | 196.283 | 0.000 | 162.203 | 0.001 |
| tt_025C_1v80 xnor2_1 A_Y_negative_unate rise | (6, 0) | 395.220 | 0.009 | 182.168 | 0.019 |
| tt_025C_1v80 xnor2_1 A_Y_negative_unate rise | (6, 6) | 1691.619 | 0.000 | 1499.893 | 0.010 |
| tt_025C_1v80 xnor2_1 A_Y_negative_unate fall | (0, 0) | 27.663 | 0.001 | 16.796 | 0.002 |
| tt_025C_1v80 xnor2_1 A_Y_negative_unate fall | (0, 6) | 401.234 | 0.009 | 512.052 | 0.017 |
| tt_025C_1v80 xnor2_1 A_Y_negative_unate fall | (3, 3) | 91.854 | 0.000 | 60.877 | 0.003 |
| tt_025C_1v80 xnor2_1 A_Y_negative_unate fall | (6, 0) | 57.237 | 0.002 | 131.470 | 0.017 |
| tt_025C_1v80 xnor2_1 A_Y_negative_unate fall | (6, 6) | 811.390 | 0.002 | 644.079 | 0.038 |
| tt_025C_1v80 clkbuf_8 A_X_positive_unate rise | (0, 0) | 63.620 | 0.000 | 13.749 | 0.000 |
| tt_025C_1v80 clkbuf_8 A_X_positive_unate rise | (0, 6) | 913.005 | 0.009 | 1199.727 | 0.006 |
| tt_025C_1v80 clkbuf_8 A_X_positive_unate rise | (3, 3) | 133.409 | 0.000 | 40.065 | 0.000 |
| tt_025C_1v80 clkbuf_8 A_X_positive_unate rise | (6, 0) | 232.950 | 0.004 | 45.335 | 0.021 |
| tt_025C_1v80 clkbuf_8 A_X_positive_unate rise | (6, 6) | 1126.971 | 0.018 | 1200.700 | 0.005 |
| tt_025C_1v80 clkbuf_8 A_X_positive_unate fall | (0, 0) | 83.606 | 0.000 | 14.544 | 0.000 |
| tt_025C_1v80 clkbuf_8 A_X_positive_unate fall | (0, 6) | 689.473 | 0.036 | 775.579 | 0.013 |
| tt_025C_1v80 clkbuf_8 A_X_positive_unate fall | (3, 3) | 161.820 | 0.000 | 33.494 | 0.001 |
| tt_025C_1v80 clkbuf_8 A_X_positive_unate fall | (6, 0) | 502.561 | 0.005 | 42.834 | 0.018 |
| tt_025C_1v80 clkbuf_8 A_X_positive_unate fall | (6, 6) | 1156.139 | 0.017 | 777.495 | 0.010 |
| tt_025C_1v80 inv_1 A_Y_negative_unate rise | (0, 0) | 17.227 | 0.000 | 11.288 | 0.000 |
| tt_025C_1v80 inv_1 A_Y_negative_unate rise | (0, 6) | 1350.976 | 0.045 | 1907.451 | 0.004 |
| tt_025C_1v80 inv_1 A_Y_negative_unate rise | (3, 3) | 136.959 | 0.000 | 107.398 | 0.001 |
| tt_025C_1v80 inv_1 A_Y_negative_unate rise | (6, 0) | 244.807 | 0.001 | 134.046 | 0.012 |
| tt_025C_1v80 inv_1 A_Y_negative_unate rise | (6, 6) | 2047.778 | 0.004 | 1908.207 | 0.007 |
| tt_025C_1v80 inv_1 A_Y_negative_unate fall | (0, 0) | 10.266 | 0.000 | 4.487 | 0.001 |
| tt_025C_1v80 inv_1 A_Y_negative_unate fall | (0, 6) | 591.846 | 0.028 | 768.133 | 0.011 |
| tt_025C_1v80 inv_1 A_Y_negative_unate fall | (3, 3) | 80.422 | 0.000 | 57.034 | 0.002 |
| tt_025C_1v80 inv_1 A_Y_negative_unate fall | (6, 0) | -62.857 | 0.001 | 118.588 | 0.015 |
| tt_025C_1v80 inv_1 A_Y_negative_unate fall | (6, 6) | 1162.940 | 0.004 | 896.850 | 0.020 |
| tt_025C_1v80 nand2_1 A_Y_negative_unate rise | (0, 0) | 19.766 | 0.000 | 13.964 | 0.000 |
| tt_025C_1v80 nand2_1 A_Y_negative_unate rise | (0, 6) | 1246.064 | 0.049 | 1756.480 | 0.003 |
| tt_025C_1v80 nand2_1 A_Y_negative_unate rise | (3, 3) | 136.454 | 0.000 | 105.891 | 0.001 |
| tt_025C_1v80 nand2_1 A_Y_negative_unate rise | (6, 0) | 256.271 | 0.000 | 148.087 | 0.014 |
| tt_025C_1v80 nand2_1 A_Y_negative_unate rise | (6, 6) | 1942.584 | 0.004 | 1759.687 | 0.007 |
| tt_025C_1v80 nand2_1 A_Y_negative_unate fall | (0, 0) | 15.965 | 0.000 | 10.365 | 0.000 |
| tt_025C_1v80 nand2_1 A_Y_negative_unate fall | (0, 6) | 906.305 | 0.023 | 1198.768 | 0.006 |
| tt_025C_1v80 nand2_1 A_Y_negative_unate fall | (3, 3) | 102.528 | 0.000 | 79.658 | 0.001 |
| tt_025C_1v80 nand2_1 A_Y_negative_unate fall | (6, 0) | -27.415 | 0.000 | 134.307 | 0.014 |
| tt_025C_1v80 nand2_1 A_Y_negative_unate fall | (6, 6) | 1439.057 | 0.003 | 1261.982 | 0.014 |
| tt_025C_1v80 nor2_1 A_Y_negative_unate rise | (0, 0) | 46.134 | 0.002 | 32.535 | 0.000 |
| tt_025C_1v80 nor2_1 A_Y_negative_unate rise | (0, 6) | 1345.150 | 0.039 | 1809.642 | 0.004 |
| tt_025C_1v80 nor2_1 A_Y_negative_unate rise | (3, 3) | 184.898 | 0.000 | 158.680 | 0.000 |
| tt_025C_1v80 nor2_1 A_Y_negative_unate rise | (6, 0) | 315.289 | 0.003 | 169.140 | 0.015 |
| tt_025C_1v80 nor2_1 A_Y_negative_unate rise | (6, 6) | 1919.195 | 0.000 | 1814.927 | 0.008 |
| tt_025C_1v80 nor2_1 A_Y_negative_unate fall | (0, 0) | 14.197 | 0.001 | 8.752 | 0.003 |
| tt_025C_1v80 nor2_1 A_Y_negative_unate fall | (0, 6) | 291.792 | 0.048 | 370.592 | 0.026 |
| tt_025C_1v80 nor2_1 A_Y_negative_unate fall | (3, 3) | 74.710 | 0.001 | 50.061 | 0.005 |
| tt_025C_1v80 nor2_1 A_Y_negative_unate fall | (6, 0) | 6.045 | 0.001 | 125.812 | 0.019 |
| tt_025C_1v80 nor2_1 A_Y_negative_unate fall | (6, 6) | 783.849 | 0.005 | 616.196 | 0.031 |
| tt_125C_1v80 xnor2_1 A_Y_negative_unate rise | (0, 0) | 60.923 | 0.002 | 48.479 | 0.000 |
| tt_125C_1v80 xnor2_1 A_Y_negative_unate rise | (0, 6) | 980.616 | 0.030 | 1349.419 | 0.006 |
| tt_125C_1v80 xnor2_1 A_Y_negative_unate rise | (3, 3) | 169.626 | 0.000 | 150.374 | 0.001 |
| tt_125C_1v80 xnor2_1 A_Y_negative_unate rise | (6, 0) | 267.223 | 0.002 | 180.149 | 0.021 |
| tt_125C_1v80 xnor2_1 A_Y_negative_unate rise | (6, 6) | 1427.544 | 0.003 | 1392.180 | 0.010 |
| tt_125C_1v80 xnor2_1 A_Y_negative_unate fall | (0, 0) | 33.596 | 0.001 | 22.232 | 0.001 |
| tt_125C_1v80 xnor2_1 A_Y_negative_unate fall | (0, 6) | 475.764 | 0.018 | 623.597 | 0.014 |
| tt_125C_1v80 xnor2_1 A_Y_negative_unate fall | (3, 3) | 99.325 | 0.000 | 74.148 | 0.003 |
| tt_125C_1v80 xnor2_1 A_Y_negative_unate fall | (6, 0) | 66.566 | 0.006 | 152.931 | 0.021 |
| tt_125C_1v80 xnor2_1 A_Y_negative_unate fall | (6, 6) | 841.031 | 0.000 | 745.441 | 0.028 |
| tt_125C_1v80 clkbuf_8 A_X_positive_unate rise | (0, 0) | 66.543 | 0.000 | 15.369 | 0.000 |
| tt_125C_1v80 clkbuf_8 A_X_positive_unate rise | (0, 6) | 832.560 | 0.009 | 1096.046 | 0.003 |
| tt_125C_1v80 clkbuf_8 A_X_positive_unate rise | (3, 3) | 133.705 | 0.000 | 40.802 | 0.001 |
| tt_125C_1v80 clkbuf_8 A_X_positive_unate rise | (6, 0) | 235.533 | 0.005 | 44.771 | 0.038 |
| tt_125C_1v80 clkbuf_8 A_X_positive_unate rise | (6, 6) | 1045.709 | 0.019 | 1097.424 | 0.004 |
| tt_125C_1v80 clkbuf_8 A_X_positive_unate fall | (0, 0) | 78.728 | 0.000 | 14.373 | 0.000 |
| tt_125C_1v80 clkbuf_8 A_X_positive_unate fall | (0, 6) | 758.396 | 0.027 | 888.688 | 0.011 |
| tt_125C_1v80 clkbuf_8 A_X_positive_unate fall | (3, 3) | 151.454 | 0.000 | 36.862 | 0.001 |
| tt_125C_1v80 clkbuf_8 A_X_positive_unate fall | (6, 0) | 362.424 | 0.003 | 42.483 | 0.044 |
| tt_125C_1v80 clkbuf_8 A_X_positive_unate fall | (6, 6) | 1083.498 | 0.018 | 890.965 | 0.011 |
| tt_125C_1v80 inv_1 A_Y_negative_unate rise | (0, 0) | 15.704 | 0.000 | 10.761 | 0.000 |
| tt_125C_1v80 inv_1 A_Y_negative_unate rise | (0, 6) | 1209.408 | 0.063 | 1741.326 | 0.004 |
| tt_125C_1v80 inv_1 A_Y_negative_unate rise | (3, 3) | 121.404 | 0.000 | 101.691 | 0.000 |
| tt_125C_1v80 inv_1 A_Y_negative_unate rise | (6, 0) | 157.150 | 0.002 | 132.464 | 0.022 |
| tt_125C_1v80 inv_1 A_Y_negative_unate rise | (6, 6) | 1811.322 | 0.002 | 1758.831 | 0.006 |
| tt_125C_1v80 inv_1 A_Y_negative_unate fall | (0, 0) | 11.228 | 0.000 | 5.261 | 0.000 |
| tt_125C_1v80 inv_1 A_Y_negative_unate fall | (0, 6) | 678.575 | 0.058 | 898.606 | 0.011 |
| tt_125C_1v80 inv_1 A_Y_negative_unate fall | (3, 3) | 84.169 | 0.000 | 63.236 | 0.001 |
| tt_125C_1v80 inv_1 A_Y_negative_unate fall | (6, 0) | -29.765 | 0.000 | 130.306 | 0.020 |
| tt_125C_1v80 inv_1 A_Y_negative_unate fall | (6, 6) | 1221.122 | 0.004 | 1014.382 | 0.015 |
| tt_125C_1v80 nand2_1 A_Y_negative_unate rise | (0, 0) | 18.150 | 0.000 | 13.208 | 0.000 |
| tt_125C_1v80 nand2_1 A_Y_negative_unate rise | (0, 6) | 1115.574 | 0.042 | 1603.543 | 0.003 |
| tt_125C_1v80 nand2_1 A_Y_negative_unate rise | (3, 3) | 121.084 | 0.000 | 100.221 | 0.001 |
| tt_125C_1v80 nand2_1 A_Y_negative_unate rise | (6, 0) | 150.948 | 0.002 | 147.823 | 0.017 |
| tt_125C_1v80 nand2_1 A_Y_negative_unate rise | (6, 6) | 1716.754 | 0.003 | 1629.366 | 0.009 |
| tt_125C_1v80 nand2_1 A_Y_negative_unate fall | (0, 0) | 18.460 | 0.000 | 12.900 | 0.000 |
| tt_125C_1v80 nand2_1 A_Y_negative_unate fall | (0, 6) | 1074.556 | 0.023 | 1455.201 | 0.006 |
| tt_125C_1v80 nand2_1 A_Y_negative_unate fall | (3, 3) | 110.965 | 0.000 | 93.880 | 0.001 |
| tt_125C_1v80 nand2_1 A_Y_negative_unate fall | (6, 0) | 22.072 | 0.001 | 147.193 | 0.013 |
| tt_125C_1v80 nand2_1 A_Y_negative_unate fall | (6, 6) | 1572.863 | 0.002 | 1502.151 | 0.010 |
| tt_125C_1v80 nor2_1 A_Y_negative_unate rise | (0, 0) | 42.642 | 0.001 | 31.877 | 0.000 |
| tt_125C_1v80 nor2_1 A_Y_negative_unate rise | (0, 6) | 1181.649 | 0.064 | 1641.745 | 0.005 |
| tt_125C_1v80 nor2_1 A_Y_negative_unate rise | (3, 3) | 159.742 | 0.000 | 146.874 | 0.001 |
| tt_125C_1v80 nor2_1 A_Y_negative_unate rise | (6, 0) | 212.553 | 0.007 | 169.643 | 0.021 |
| tt_125C_1v80 nor2_1 A_Y_negative_unate rise | (6, 6) | 1627.498 | 0.002 | 1667.925 | 0.006 |
| tt_125C_1v80 nor2_1 A_Y_negative_unate fall | (0, 0) | 16.611 | 0.001 | 11.252 | 0.002 |
| tt_125C_1v80 nor2_1 A_Y_negative_unate fall | (0, 6) | 334.839 | 0.050 | 434.777 | 0.023 |
| tt_125C_1v80 nor2_1 A_Y_negative_unate fall | (3, 3) | 78.667 | 0.001 | 56.310 | 0.004 |
| tt_125C_1v80 nor2_1 A_Y_negative_unate fall | (6, 0) | 24.085 | 0.008 | 145.680 | 0.017 |
| tt_125C_1v80 nor2_1 A_Y_negative_unate fall | (6, 6) | 809.265 | 0.004 | 675.228 | 0.034 |

largest move 0.064 ps (limit < 0.2 ps): PASS
