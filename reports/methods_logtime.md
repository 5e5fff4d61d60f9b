# Card minus source: aged delay

Made by `overtime report methods --set sample --model logtime` at commit f425c1e on 2026-12-20.
The stress coefficients are assumed and not calibrated to sky130.

Delay (cell_rise / cell_fall, 50 % to 50 %) of `tt_125C_1v80_10y_logtime_card` minus `tt_125C_1v80_10y_logtime_source` at every table point of the sample set where both took the same side state (2252 points; 0 left out because the slowest state differs). Per cent of the source delay at the points where it is at least 40 ps (above that the 5 % part of the delay bound governs). Ageing shift: aged minus `tt_125C_1v80`.

| cells | points | card - source median ps | min ps | max ps | points >= 40 ps | median % | min % | max % | ageing shift median ps (source / card) | largest ps (source / card) |
|---|---|---|---|---|---|---|---|---|---|---|
| all | 2252 | +0.202 | -2.643 | +12.510 | 2036 | +0.122 | -0.913 | +1.679 | +1.95 / +2.25 | +62.46 / +69.35 |
| clkbuf_8 | 170 | +0.048 | -2.320 | +3.656 | 170 | +0.046 | -0.591 | +0.747 | +3.80 / +4.37 | +35.48 / +34.88 |
| inv_1 | 312 | +0.210 | -2.610 | +12.510 | 249 | +0.092 | -0.807 | +0.998 | +2.04 / +2.37 | +62.46 / +69.35 |
| nand2_1 | 576 | +0.224 | -2.643 | +11.537 | 515 | +0.139 | -0.913 | +1.679 | +2.06 / +2.50 | +59.21 / +65.10 |
| nor2_1 | 570 | +0.176 | -2.323 | +7.772 | 500 | +0.112 | -0.597 | +0.852 | +1.56 / +1.80 | +62.38 / +64.79 |
| xnor2_1 | 624 | +0.229 | -2.337 | +6.381 | 602 | +0.154 | -0.595 | +0.754 | +1.99 / +2.29 | +55.53 / +56.57 |
