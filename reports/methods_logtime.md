# Card minus source: aged delay

Made by `overtime report methods --set sample --model logtime` at commit b3fe935 on 2026-12-20.
The stress coefficients are assumed and not calibrated to sky130.

Delay (cell_rise / cell_fall, 50 % to 50 %) of `tt_125C_1v80_10y_logtime_card` minus `tt_125C_1v80_10y_logtime_source` at every table point of the sample set where both took the same side state (2252 points; 0 left out because the slowest state differs). Per cent of the source delay at the points where it is at least 40 ps (above that the 5 % part of the delay bound governs). Ageing shift: aged minus `tt_125C_1v80`.

| cells | points | card - source median ps | min ps | max ps | points >= 40 ps | median % | min % | max % | ageing shift median ps (source / card) | largest ps (source / card) |
|---|---|---|---|---|---|---|---|---|---|---|
| all | 2252 | +0.211 | -2.666 | +12.650 | 2036 | +0.127 | -0.923 | +1.704 | +2.05 / +2.38 | +64.77 / +70.11 |
| clkbuf_8 | 170 | +0.049 | -2.342 | +3.672 | 170 | +0.046 | -0.596 | +0.755 | +3.85 / +4.42 | +35.84 / +35.23 |
| inv_1 | 312 | +0.211 | -2.635 | +12.650 | 249 | +0.093 | -0.813 | +1.009 | +2.06 / +2.39 | +63.14 / +70.11 |
| nand2_1 | 576 | +0.231 | -2.666 | +11.647 | 515 | +0.144 | -0.923 | +1.704 | +2.16 / +2.59 | +59.75 / +65.70 |
| nor2_1 | 570 | +0.174 | -2.338 | +7.981 | 500 | +0.112 | -0.641 | +0.848 | +1.59 / +1.84 | +64.77 / +67.31 |
| xnor2_1 | 624 | +0.246 | -2.357 | +6.611 | 602 | +0.168 | -0.598 | +0.759 | +2.12 / +2.50 | +58.22 / +59.39 |
