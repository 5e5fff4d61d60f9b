# Card minus source: aged delay

Made by `overtime report methods --set release --model powerlaw` at commit f18e189+changes on 2026-12-21.
The stress coefficients are assumed and not calibrated to sky130.

Delay (cell_rise / cell_fall, 50 % to 50 %) of `tt_125C_1v80_10y_powerlaw_card` minus `tt_125C_1v80_10y_powerlaw_source` at every table point of the cells below where both took the same side state (3837 points; 0 left out because the slowest state differs). Per cent of the source delay at the points where it is at least 40 ps (above that the 5 % part of the delay bound governs). Ageing shift: aged minus `tt_125C_1v80`.

| cells | points | card - source median ps | min ps | max ps | points >= 40 ps | median % | min % | max % | ageing shift median ps (source / card) | largest ps (source / card) |
|---|---|---|---|---|---|---|---|---|---|---|
| all | 3837 | +0.383 | -3.894 | +19.956 | 3493 | +0.264 | -1.374 | +2.623 | +4.52 / +5.08 | +115.85 / +118.51 |
| a221oi_1 | 881 | +0.415 | -3.520 | +10.973 | 808 | +0.283 | -0.757 | +0.846 | +3.84 / +4.50 | +115.85 / +118.51 |
| clkbuf_8 | 170 | +0.134 | -3.471 | +9.051 | 170 | +0.072 | -0.852 | +1.147 | +6.42 / +7.14 | +54.89 / +54.71 |
| inv_1 | 312 | +0.365 | -3.846 | +19.956 | 249 | +0.223 | -1.126 | +1.561 | +4.98 / +5.46 | +97.76 / +109.24 |
| nand2_1 | 576 | +0.446 | -3.894 | +18.434 | 517 | +0.292 | -1.259 | +2.623 | +4.66 / +5.37 | +92.84 / +102.78 |
| nor2_1 | 570 | +0.323 | -3.333 | +13.446 | 505 | +0.224 | -1.041 | +1.584 | +4.19 / +4.72 | +109.25 / +114.43 |
| o21ai_4 | 704 | +0.319 | -3.663 | +9.167 | 642 | +0.254 | -1.374 | +1.441 | +4.43 / +5.01 | +86.61 / +87.47 |
| xnor2_1 | 624 | +0.439 | -3.359 | +11.031 | 602 | +0.298 | -0.861 | +1.064 | +4.91 / +5.44 | +96.01 / +98.81 |
