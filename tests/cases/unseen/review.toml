# Review points of the `ccs_sta` gate, judged with the drawn points of their group. They keep the axis and pi-net
# rules but not the off-grid rule (overtime.unseen.select), because they cannot be drawn again.
# The first two: a held-out draw of 48 pi-net points over the eight corners, timed on the written libraries of
# commit 29b2359, found OpenSTA's prima beyond max(5 %, 2 ps) at them, on groups that the gate's own points had kept
# (ngspice 236.61 ps against prima 259.01 ps at the first, 256.73 ps against 271.22 ps at the second).
# The third: a held-out draw of 56 pi-net points on the release build of commit 1793c57 found the written library
# beyond the bound there (ngspice 35.76 ps in side state A1=1,A2=0; 38.73 ps under every calculator, whose
# output_current group was left out), at a point the gate did not time on the written library then.
# slew_ns is the input_net_transition; c2_pF sits at the driver pin, c1_pF at the far end of rpi_ohm.

[[group]]
corner = "tt_125C_1v80"
cell = "sky130_fd_sc_hd__inv_1"
arc = "A_Y_negative_unate"
edge = "rise"
state = "none"
points = [
  { slew_ns = 1.452803, c2_pF = 0.001701938, rpi_ohm = 67.37265, c1_pF = 0.001058244 },
]

[[group]]
corner = "tt_125C_1v80_10y_powerlaw_source"
cell = "sky130_fd_sc_hd__nor2_1"
arc = "B_Y_negative_unate"
edge = "fall"
state = "A=0"
points = [
  { slew_ns = 0.3431260, c2_pF = 0.02960144, rpi_ohm = 89.19153, c1_pF = 0.003398903 },
]

[[group]]
corner = "tt_025C_1v80"
cell = "sky130_fd_sc_hd__o21ai_4"
arc = "B1_Y_negative_unate"
edge = "rise"
state = "A1=1,A2=0"
points = [
  { slew_ns = 0.010551097, c2_pF = 0.003578968, rpi_ohm = 1349.974, c1_pF = 0.009388508 },
]

# The next six: a review on the sample build of commit a89d81f found the written libraries beyond the bound at these
# resistively shielded pi nets inside the gate's range (a fast input, a heavy load, c2 at 0.2 of it, rpi from 1.5 to
# 2 kohm), where the drawn points then seldom went: clkbuf_8's output_current_rise under ccs_ceff at four corners,
# its output_current_fall at tt_125C_1v80_10y_logtime_source, and o21ai_4's B1 rise on its NLDM tables at
# tt_125C_1v80_10y_logtime_card. The figures quoted for them come from the gate's own runs.

[[group]]
corner = "tt_025C_1v80"
cell = "sky130_fd_sc_hd__clkbuf_8"
arc = "A_X_positive_unate"
edge = "rise"
state = "none"
points = [
  { slew_ns = 0.0138, c2_pF = 0.0924, rpi_ohm = 1553, c1_pF = 0.3694 },
]

[[group]]
corner = "tt_125C_1v80"
cell = "sky130_fd_sc_hd__clkbuf_8"
arc = "A_X_positive_unate"
edge = "rise"
state = "none"
points = [
  { slew_ns = 0.0129, c2_pF = 0.0897, rpi_ohm = 1921, c1_pF = 0.3589 },
]

[[group]]
corner = "tt_125C_1v80_10y_logtime_source"
cell = "sky130_fd_sc_hd__clkbuf_8"
arc = "A_X_positive_unate"
edge = "rise"
state = "none"
points = [
  { slew_ns = 0.0168, c2_pF = 0.1359, rpi_ohm = 1921, c1_pF = 0.5437 },
]

[[group]]
corner = "tt_125C_1v80_10y_logtime_source"
cell = "sky130_fd_sc_hd__clkbuf_8"
arc = "A_X_positive_unate"
edge = "fall"
state = "none"
points = [
  { slew_ns = 0.0152, c2_pF = 0.1056, rpi_ohm = 1538, c1_pF = 0.4223 },
]

[[group]]
corner = "tt_125C_1v80_10y_dcworst_card"
cell = "sky130_fd_sc_hd__clkbuf_8"
arc = "A_X_positive_unate"
edge = "rise"
state = "none"
points = [
  { slew_ns = 0.0123, c2_pF = 0.1044, rpi_ohm = 1645, c1_pF = 0.4177 },
]

[[group]]
corner = "tt_125C_1v80_10y_logtime_card"
cell = "sky130_fd_sc_hd__o21ai_4"
arc = "B1_Y_negative_unate"
edge = "rise"
state = "A1=1,A2=0"
points = [
  { slew_ns = 0.0127, c2_pF = 0.0221, rpi_ohm = 1892, c1_pF = 0.0882 },
]

# The next 24, four at each of six corners: a review on the sample build of commit e898e73 found clkbuf_8's fall on
# its NLDM tables beyond the bound at the first of each four, a 15.2 ps input into c2 at 0.2 of index_2[-1] behind
# 1.5 kohm, inside the gate's range but above the total loads that its shielded point then drew. Beside it stand the
# same net at 2 kohm, and 0.85 and 0.5 of that total load at 1.5 kohm. The figures quoted for them come from the
# gate's own runs.

[[group]]
corner = "tt_025C_1v80"
cell = "sky130_fd_sc_hd__clkbuf_8"
arc = "A_X_positive_unate"
edge = "fall"
state = "none"
points = [
  { slew_ns = 0.0152, c2_pF = 0.1818256, rpi_ohm = 1500, c1_pF = 0.7273024 },
  { slew_ns = 0.0152, c2_pF = 0.1818256, rpi_ohm = 2000, c1_pF = 0.7273024 },
  { slew_ns = 0.0152, c2_pF = 0.1545518, rpi_ohm = 1500, c1_pF = 0.618207 },
  { slew_ns = 0.0152, c2_pF = 0.0909128, rpi_ohm = 1500, c1_pF = 0.3636512 },
]

[[group]]
corner = "tt_125C_1v80"
cell = "sky130_fd_sc_hd__clkbuf_8"
arc = "A_X_positive_unate"
edge = "fall"
state = "none"
points = [
  { slew_ns = 0.0152, c2_pF = 0.1818256, rpi_ohm = 1500, c1_pF = 0.7273024 },
  { slew_ns = 0.0152, c2_pF = 0.1818256, rpi_ohm = 2000, c1_pF = 0.7273024 },
  { slew_ns = 0.0152, c2_pF = 0.1545518, rpi_ohm = 1500, c1_pF = 0.618207 },
  { slew_ns = 0.0152, c2_pF = 0.0909128, rpi_ohm = 1500, c1_pF = 0.3636512 },
]

[[group]]
corner = "tt_125C_1v80_10y_powerlaw_source"
cell = "sky130_fd_sc_hd__clkbuf_8"
arc = "A_X_positive_unate"
edge = "fall"
state = "none"
points = [
  { slew_ns = 0.0152, c2_pF = 0.1818256, rpi_ohm = 1500, c1_pF = 0.7273024 },
  { slew_ns = 0.0152, c2_pF = 0.1818256, rpi_ohm = 2000, c1_pF = 0.7273024 },
  { slew_ns = 0.0152, c2_pF = 0.1545518, rpi_ohm = 1500, c1_pF = 0.618207 },
  { slew_ns = 0.0152, c2_pF = 0.0909128, rpi_ohm = 1500, c1_pF = 0.3636512 },
]

[[group]]
corner = "tt_125C_1v80_10y_powerlaw_card"
cell = "sky130_fd_sc_hd__clkbuf_8"
arc = "A_X_positive_unate"
edge = "fall"
state = "none"
points = [
  { slew_ns = 0.0152, c2_pF = 0.1818256, rpi_ohm = 1500, c1_pF = 0.7273024 },
  { slew_ns = 0.0152, c2_pF = 0.1818256, rpi_ohm = 2000, c1_pF = 0.7273024 },
  { slew_ns = 0.0152, c2_pF = 0.1545518, rpi_ohm = 1500, c1_pF = 0.618207 },
  { slew_ns = 0.0152, c2_pF = 0.0909128, rpi_ohm = 1500, c1_pF = 0.3636512 },
]

[[group]]
corner = "tt_125C_1v80_10y_dcworst_source"
cell = "sky130_fd_sc_hd__clkbuf_8"
arc = "A_X_positive_unate"
edge = "fall"
state = "none"
points = [
  { slew_ns = 0.0152, c2_pF = 0.1818256, rpi_ohm = 1500, c1_pF = 0.7273024 },
  { slew_ns = 0.0152, c2_pF = 0.1818256, rpi_ohm = 2000, c1_pF = 0.7273024 },
  { slew_ns = 0.0152, c2_pF = 0.1545518, rpi_ohm = 1500, c1_pF = 0.618207 },
  { slew_ns = 0.0152, c2_pF = 0.0909128, rpi_ohm = 1500, c1_pF = 0.3636512 },
]

[[group]]
corner = "tt_125C_1v80_10y_dcworst_card"
cell = "sky130_fd_sc_hd__clkbuf_8"
arc = "A_X_positive_unate"
edge = "fall"
state = "none"
points = [
  { slew_ns = 0.0152, c2_pF = 0.1818256, rpi_ohm = 1500, c1_pF = 0.7273024 },
  { slew_ns = 0.0152, c2_pF = 0.1818256, rpi_ohm = 2000, c1_pF = 0.7273024 },
  { slew_ns = 0.0152, c2_pF = 0.1545518, rpi_ohm = 1500, c1_pF = 0.618207 },
  { slew_ns = 0.0152, c2_pF = 0.0909128, rpi_ohm = 1500, c1_pF = 0.3636512 },
]
