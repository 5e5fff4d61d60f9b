# Convergence study of the simulation settings

Architecture 9.1: tightening the settings further must move delay and transition by less than 0.2 ps.
Run: `overtime converge --set sample --corner tt_125C_1v80` at commit 30ed7bd on 2026-12-19, ngspice-45, with
params/characterise.toml's `steps_per_event = 240`, `reltol=1e-4`, method gear; the tighter run has a 4x smaller largest
step (and floor) and reltol=1e-5. Three grid points per cell (first corner, centre, last corner of the kit grid),
both output edges of each cell's first arc. The same study with `steps_per_event = 60` (the first setting) moved
transitions by up to 1.95 ps (nor2_1 fall at the last grid point), so the step was made 4x smaller.

| cell, arc, output edge | point (slew, load index) | delay ps | moved ps | transition ps | moved ps |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__xnor2_1 A_Y_negative_unate rise | (0, 0) | 60.923 | 0.002 | 48.479 | 0.000 |
| sky130_fd_sc_hd__xnor2_1 A_Y_negative_unate rise | (3, 3) | 169.626 | 0.000 | 150.374 | 0.002 |
| sky130_fd_sc_hd__xnor2_1 A_Y_negative_unate rise | (6, 6) | 1427.556 | 0.014 | 1392.222 | 0.049 |
| sky130_fd_sc_hd__xnor2_1 A_Y_negative_unate fall | (0, 0) | 33.596 | 0.001 | 22.232 | 0.001 |
| sky130_fd_sc_hd__xnor2_1 A_Y_negative_unate fall | (3, 3) | 99.326 | 0.000 | 74.152 | 0.007 |
| sky130_fd_sc_hd__xnor2_1 A_Y_negative_unate fall | (6, 6) | 841.029 | 0.002 | 745.546 | 0.127 |
| sky130_fd_sc_hd__clkbuf_8 A_X_positive_unate rise | (0, 0) | 66.542 | 0.000 | 15.369 | 0.000 |
| sky130_fd_sc_hd__clkbuf_8 A_X_positive_unate rise | (3, 3) | 133.709 | 0.004 | 40.818 | 0.015 |
| sky130_fd_sc_hd__clkbuf_8 A_X_positive_unate rise | (6, 6) | 1045.774 | 0.078 | 1097.451 | 0.029 |
| sky130_fd_sc_hd__clkbuf_8 A_X_positive_unate fall | (0, 0) | 78.728 | 0.000 | 14.373 | 0.000 |
| sky130_fd_sc_hd__clkbuf_8 A_X_positive_unate fall | (3, 3) | 151.456 | 0.002 | 36.879 | 0.017 |
| sky130_fd_sc_hd__clkbuf_8 A_X_positive_unate fall | (6, 6) | 1083.546 | 0.061 | 890.992 | 0.035 |
| sky130_fd_sc_hd__inv_1 A_Y_negative_unate rise | (0, 0) | 15.704 | 0.000 | 10.761 | 0.000 |
| sky130_fd_sc_hd__inv_1 A_Y_negative_unate rise | (3, 3) | 121.404 | 0.000 | 101.695 | 0.004 |
| sky130_fd_sc_hd__inv_1 A_Y_negative_unate rise | (6, 6) | 1811.313 | 0.010 | 1758.857 | 0.030 |
| sky130_fd_sc_hd__inv_1 A_Y_negative_unate fall | (0, 0) | 11.228 | 0.000 | 5.261 | 0.000 |
| sky130_fd_sc_hd__inv_1 A_Y_negative_unate fall | (3, 3) | 84.168 | 0.001 | 63.245 | 0.010 |
| sky130_fd_sc_hd__inv_1 A_Y_negative_unate fall | (6, 6) | 1221.111 | 0.014 | 1014.459 | 0.088 |
| sky130_fd_sc_hd__nand2_1 A_Y_negative_unate rise | (0, 0) | 18.150 | 0.000 | 13.208 | 0.000 |
| sky130_fd_sc_hd__nand2_1 A_Y_negative_unate rise | (3, 3) | 121.084 | 0.000 | 100.224 | 0.003 |
| sky130_fd_sc_hd__nand2_1 A_Y_negative_unate rise | (6, 6) | 1716.745 | 0.011 | 1629.391 | 0.032 |
| sky130_fd_sc_hd__nand2_1 A_Y_negative_unate fall | (0, 0) | 18.460 | 0.000 | 12.900 | 0.000 |
| sky130_fd_sc_hd__nand2_1 A_Y_negative_unate fall | (3, 3) | 110.964 | 0.000 | 93.884 | 0.005 |
| sky130_fd_sc_hd__nand2_1 A_Y_negative_unate fall | (6, 6) | 1572.855 | 0.009 | 1502.189 | 0.046 |
| sky130_fd_sc_hd__nor2_1 A_Y_negative_unate rise | (0, 0) | 42.642 | 0.001 | 31.877 | 0.000 |
| sky130_fd_sc_hd__nor2_1 A_Y_negative_unate rise | (3, 3) | 159.742 | 0.001 | 146.876 | 0.002 |
| sky130_fd_sc_hd__nor2_1 A_Y_negative_unate rise | (6, 6) | 1627.508 | 0.012 | 1667.951 | 0.030 |
| sky130_fd_sc_hd__nor2_1 A_Y_negative_unate fall | (0, 0) | 16.611 | 0.001 | 11.252 | 0.002 |
| sky130_fd_sc_hd__nor2_1 A_Y_negative_unate fall | (3, 3) | 78.665 | 0.002 | 56.319 | 0.012 |
| sky130_fd_sc_hd__nor2_1 A_Y_negative_unate fall | (6, 6) | 809.245 | 0.022 | 675.376 | 0.172 |

largest move 0.172 ps (limit < 0.2 ps): PASS
