# Card minus source: aged delay

Made by `overtime report methods --set release --model dcworst` at commit f18e189+changes on 2026-12-21.
The stress coefficients are assumed and not calibrated to sky130.

Delay (cell_rise / cell_fall, 50 % to 50 %) of `tt_125C_1v80_10y_dcworst_card` minus `tt_125C_1v80_10y_dcworst_source` at every table point of the cells below where both took the same side state (3837 points; 0 left out because the slowest state differs). Per cent of the source delay at the points where it is at least 40 ps (above that the 5 % part of the delay bound governs). Ageing shift: aged minus `tt_125C_1v80`.

| cells | points | card - source median ps | min ps | max ps | points >= 40 ps | median % | min % | max % | ageing shift median ps (source / card) | largest ps (source / card) |
|---|---|---|---|---|---|---|---|---|---|---|
| all | 3837 | +0.453 | -4.148 | +21.069 | 3501 | +0.325 | -1.538 | +2.600 | +5.73 / +6.44 | +135.67 / +139.47 |
| a221oi_1 | 881 | +0.479 | -3.643 | +12.674 | 808 | +0.332 | -0.801 | +0.954 | +4.58 / +5.20 | +135.67 / +139.47 |
| clkbuf_8 | 170 | +0.172 | -3.732 | +13.061 | 170 | +0.101 | -0.914 | +1.484 | +8.14 / +8.56 | +55.87 / +64.42 |
| inv_1 | 312 | +0.474 | -4.032 | +21.069 | 251 | +0.298 | -1.195 | +1.826 | +6.06 / +6.77 | +102.85 / +115.04 |
| nand2_1 | 576 | +0.542 | -4.084 | +19.530 | 520 | +0.381 | -1.346 | +2.600 | +6.45 / +7.26 | +97.81 / +108.47 |
| nor2_1 | 570 | +0.371 | -3.459 | +14.849 | 507 | +0.265 | -1.222 | +1.608 | +5.18 / +5.80 | +121.69 / +127.73 |
| o21ai_4 | 704 | +0.395 | -4.148 | +10.018 | 643 | +0.321 | -1.538 | +1.681 | +5.51 / +6.34 | +94.13 / +95.34 |
| xnor2_1 | 624 | +0.527 | -3.488 | +12.297 | 602 | +0.367 | -0.999 | +1.495 | +6.60 / +7.46 | +107.48 / +110.97 |
