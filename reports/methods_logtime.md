# Card minus source: aged delay

Made by `overtime report methods --set release --model logtime` at commit f18e189 on 2026-12-21.
The stress coefficients are assumed and not calibrated to sky130.

Delay (cell_rise / cell_fall, 50 % to 50 %) of `tt_125C_1v80_10y_logtime_card` minus `tt_125C_1v80_10y_logtime_source` at every table point of the cells below where both took the same side state (3837 points; 0 left out because the slowest state differs). Per cent of the source delay at the points where it is at least 40 ps (above that the 5 % part of the delay bound governs). Ageing shift: aged minus `tt_125C_1v80`.

| cells | points | card - source median ps | min ps | max ps | points >= 40 ps | median % | min % | max % | ageing shift median ps (source / card) | largest ps (source / card) |
|---|---|---|---|---|---|---|---|---|---|---|
| all | 3837 | +0.195 | -2.643 | +12.510 | 3480 | +0.124 | -0.913 | +1.679 | +1.70 / +2.01 | +64.32 / +69.35 |
| a221oi_1 | 881 | +0.199 | -2.434 | +6.092 | 806 | +0.134 | -0.524 | +0.484 | +1.23 / +1.49 | +64.32 / +65.08 |
| clkbuf_8 | 170 | +0.048 | -2.320 | +3.656 | 170 | +0.046 | -0.591 | +0.747 | +3.80 / +4.37 | +35.48 / +34.88 |
| inv_1 | 312 | +0.210 | -2.610 | +12.510 | 249 | +0.092 | -0.807 | +0.998 | +2.04 / +2.37 | +62.46 / +69.35 |
| nand2_1 | 576 | +0.224 | -2.643 | +11.537 | 515 | +0.139 | -0.913 | +1.679 | +2.06 / +2.50 | +59.21 / +65.10 |
| nor2_1 | 570 | +0.176 | -2.323 | +7.772 | 500 | +0.112 | -0.597 | +0.852 | +1.56 / +1.80 | +62.38 / +64.79 |
| o21ai_4 | 704 | +0.167 | -2.303 | +5.303 | 638 | +0.116 | -0.775 | +0.969 | +1.70 / +1.95 | +51.15 / +51.07 |
| xnor2_1 | 624 | +0.229 | -2.337 | +6.381 | 602 | +0.154 | -0.595 | +0.754 | +1.99 / +2.29 | +55.53 / +56.57 |
