# Devices of the aged sample cells: requested threshold shifts of the three stress models

Made by `overtime report devices --set sample` at commit b3fe935 on 2026-12-20.
The stress coefficients are assumed and not calibrated to sky130.

Corners `tt_125C_1v80_10y_MODEL_source` (controlled source) and `tt_125C_1v80_10y_MODEL_card` (model card): 10 years of the mission profile (params/profile.toml, one fresh transient at tt_125C_1v80), 125 C. alpha: share of the period under BTI stress (the profile's, read by the log-time model). Log-time model (params/logtime.toml): E_F,eff, the effective Fermi level (eV from the valence band edge), and phi, the trap-density factor. DC power law with linear damage accumulation (params/powerlaw.toml): DC share, the share of the period that does the same damage as DC stress at Vg_stress = V_ref = 1.8 V and Vds = 0. Baseline (dcworst): the power law with every device at Vg_stress = VDD, Vds = 0, alpha = 1. dVth: the requested shift (positive = |Vth| grows), the same for both methods. largest: the model with the largest shift. dvto/dVth: the card's `delvto` addition (found by the Id-Vg secant search; negative for pMOS) over the request, per model.

| cell | device | polarity | W/L um | alpha | E_F,eff eV | phi | logtime dVth mV | DC share | powerlaw dVth mV | dcworst dVth mV | largest | dvto/dVth logtime / powerlaw / dcworst |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| xnor2_1 | X0 | pmos | 1/0.15 | 0.8080 | 0.2536 | 3.2858 | 31.212 | 0.7746 | 47.603 | 50.098 | dcworst | -1.1381 / -1.1358 / -1.1355 |
| xnor2_1 | X1 | pmos | 1/0.15 | 0.5072 | 0.4943 | 2.2077 | 20.971 | 0.3302 | 40.140 | 50.098 | dcworst | -1.1395 / -1.1368 / -1.1355 |
| xnor2_1 | X2 | pmos | 1/0.15 | 0.0758 | 0.8394 | 1.4476 | 13.751 | 0.0713 | 29.544 | 50.098 | dcworst | -1.1404 / -1.1383 / -1.1355 |
| xnor2_1 | X3 | nmos | 0.65/0.15 | 0.2080 | 0.3664 | 0.3955 | 3.757 | 0.1866 | 10.743 | 15.029 | dcworst | +1.0000 / +0.9861 / +0.9860 |
| xnor2_1 | X4 | nmos | 0.65/0.15 | 0.5113 | 0.6091 | 0.5549 | 5.271 | 0.4761 | 12.956 | 15.029 | dcworst | +1.0000 / +0.9860 / +0.9860 |
| xnor2_1 | X5 | nmos | 0.65/0.15 | 0.2498 | 0.3999 | 0.4107 | 3.901 | 0.0677 | 8.770 | 15.029 | dcworst | +1.0000 / +0.9862 / +0.9860 |
| xnor2_1 | X6 | pmos | 1/0.15 | 0.5113 | 0.4909 | 2.2196 | 21.084 | 0.4786 | 43.232 | 50.098 | dcworst | -1.1394 / -1.1364 / -1.1355 |
| xnor2_1 | X7 | pmos | 1/0.15 | 0.8069 | 0.2545 | 3.2812 | 31.168 | 0.7873 | 47.758 | 50.098 | dcworst | -1.1381 / -1.1358 / -1.1355 |
| xnor2_1 | X8 | nmos | 0.65/0.15 | 0.2068 | 0.3654 | 0.3951 | 3.753 | 0.1849 | 10.723 | 15.029 | dcworst | +1.0000 / +0.9861 / +0.9860 |
| xnor2_1 | X9 | nmos | 0.65/0.15 | 0.9185 | 0.9348 | 0.9488 | 9.013 | 0.5342 | 13.258 | 15.029 | dcworst | +0.9862 / +0.9860 / +0.9860 |
| clkbuf_8 | X0 | nmos | 0.42/0.15 | 0.8027 | 0.8422 | 0.8158 | 7.750 | 0.7852 | 14.320 | 15.029 | dcworst | +0.9744 / +0.9741 / +0.9741 |
| clkbuf_8 | X1 | pmos | 1/0.15 | 0.8079 | 0.2536 | 3.2857 | 31.212 | 0.7779 | 47.644 | 50.098 | dcworst | -1.1381 / -1.1358 / -1.1355 |
| clkbuf_8 | X2 | nmos | 0.42/0.15 | 0.8027 | 0.8422 | 0.8158 | 7.750 | 0.7852 | 14.320 | 15.029 | dcworst | +0.9744 / +0.9741 / +0.9741 |
| clkbuf_8 | X3 | pmos | 1/0.15 | 0.8079 | 0.2536 | 3.2857 | 31.212 | 0.7779 | 47.644 | 50.098 | dcworst | -1.1381 / -1.1358 / -1.1355 |
| clkbuf_8 | X4 | nmos | 0.42/0.15 | 0.8027 | 0.8422 | 0.8158 | 7.750 | 0.7852 | 14.320 | 15.029 | dcworst | +0.9744 / +0.9741 / +0.9741 |
| clkbuf_8 | X5 | nmos | 0.42/0.15 | 0.2079 | 0.3664 | 0.3955 | 3.757 | 0.1802 | 10.668 | 15.029 | dcworst | +1.0000 / +0.9742 / +0.9741 |
| clkbuf_8 | X6 | nmos | 0.42/0.15 | 0.8027 | 0.8422 | 0.8158 | 7.750 | 0.7852 | 14.320 | 15.029 | dcworst | +0.9744 / +0.9741 / +0.9741 |
| clkbuf_8 | X7 | pmos | 1/0.15 | 0.2066 | 0.7347 | 1.5803 | 15.011 | 0.1864 | 35.804 | 50.098 | dcworst | -1.1402 / -1.1374 / -1.1355 |
| clkbuf_8 | X8 | pmos | 1/0.15 | 0.2066 | 0.7347 | 1.5803 | 15.011 | 0.1864 | 35.804 | 50.098 | dcworst | -1.1402 / -1.1374 / -1.1355 |
| clkbuf_8 | X9 | pmos | 1/0.15 | 0.2066 | 0.7347 | 1.5803 | 15.011 | 0.1864 | 35.804 | 50.098 | dcworst | -1.1402 / -1.1374 / -1.1355 |
| clkbuf_8 | X10 | nmos | 0.42/0.15 | 0.8027 | 0.8422 | 0.8158 | 7.750 | 0.7852 | 14.320 | 15.029 | dcworst | +0.9744 / +0.9741 / +0.9741 |
| clkbuf_8 | X11 | nmos | 0.42/0.15 | 0.8027 | 0.8422 | 0.8158 | 7.750 | 0.7852 | 14.320 | 15.029 | dcworst | +0.9744 / +0.9741 / +0.9741 |
| clkbuf_8 | X12 | pmos | 1/0.15 | 0.2066 | 0.7347 | 1.5803 | 15.011 | 0.1864 | 35.804 | 50.098 | dcworst | -1.1402 / -1.1374 / -1.1355 |
| clkbuf_8 | X13 | pmos | 1/0.15 | 0.2066 | 0.7347 | 1.5803 | 15.011 | 0.1864 | 35.804 | 50.098 | dcworst | -1.1402 / -1.1374 / -1.1355 |
| clkbuf_8 | X14 | pmos | 1/0.15 | 0.2066 | 0.7347 | 1.5803 | 15.011 | 0.1864 | 35.804 | 50.098 | dcworst | -1.1402 / -1.1374 / -1.1355 |
| clkbuf_8 | X15 | pmos | 1/0.15 | 0.2066 | 0.7347 | 1.5803 | 15.011 | 0.1864 | 35.804 | 50.098 | dcworst | -1.1402 / -1.1374 / -1.1355 |
| clkbuf_8 | X16 | pmos | 1/0.15 | 0.2066 | 0.7347 | 1.5803 | 15.011 | 0.1864 | 35.804 | 50.098 | dcworst | -1.1402 / -1.1374 / -1.1355 |
| clkbuf_8 | X17 | nmos | 0.42/0.15 | 0.2079 | 0.3664 | 0.3955 | 3.757 | 0.1802 | 10.668 | 15.029 | dcworst | +1.0000 / +0.9742 / +0.9741 |
| clkbuf_8 | X18 | nmos | 0.42/0.15 | 0.8027 | 0.8422 | 0.8158 | 7.750 | 0.7852 | 14.320 | 15.029 | dcworst | +0.9744 / +0.9741 / +0.9741 |
| clkbuf_8 | X19 | nmos | 0.42/0.15 | 0.8027 | 0.8422 | 0.8158 | 7.750 | 0.7852 | 14.320 | 15.029 | dcworst | +0.9744 / +0.9741 / +0.9741 |
| inv_1 | X0 | nmos | 0.65/0.15 | 0.2079 | 0.3664 | 0.3955 | 3.757 | 0.1838 | 10.710 | 15.029 | dcworst | +1.0000 / +0.9861 / +0.9860 |
| inv_1 | X1 | pmos | 1/0.15 | 0.8079 | 0.2536 | 3.2857 | 31.212 | 0.7804 | 47.674 | 50.098 | dcworst | -1.1381 / -1.1358 / -1.1355 |
| nand2_1 | X0 | pmos | 1/0.15 | 0.8068 | 0.2545 | 3.2810 | 31.167 | 0.7877 | 47.763 | 50.098 | dcworst | -1.1381 / -1.1358 / -1.1355 |
| nand2_1 | X1 | pmos | 1/0.15 | 0.5105 | 0.4916 | 2.2171 | 21.061 | 0.4794 | 43.247 | 50.098 | dcworst | -1.1394 / -1.1364 / -1.1355 |
| nand2_1 | X2 | nmos | 0.65/0.15 | 0.5122 | 0.6097 | 0.5555 | 5.277 | 0.4791 | 12.973 | 15.029 | dcworst | +1.0000 / +0.9860 / +0.9860 |
| nand2_1 | X3 | nmos | 0.65/0.15 | 0.1978 | 0.3583 | 0.3922 | 3.725 | 0.0442 | 8.054 | 15.029 | dcworst | +1.0000 / +0.9862 / +0.9860 |
| nor2_1 | X0 | pmos | 1/0.15 | 0.8071 | 0.2543 | 3.2822 | 31.178 | 0.7787 | 47.653 | 50.098 | dcworst | -1.1381 / -1.1358 / -1.1355 |
| nor2_1 | X1 | nmos | 0.65/0.15 | 0.2057 | 0.3645 | 0.3947 | 3.750 | 0.1887 | 10.767 | 15.029 | dcworst | +1.0000 / +0.9861 / +0.9860 |
| nor2_1 | X2 | nmos | 0.65/0.15 | 0.5102 | 0.6082 | 0.5541 | 5.263 | 0.4794 | 12.974 | 15.029 | dcworst | +1.0000 / +0.9860 / +0.9860 |
| nor2_1 | X3 | pmos | 1/0.15 | 0.5087 | 0.4931 | 2.2119 | 21.011 | 0.3849 | 41.390 | 50.098 | dcworst | -1.1394 / -1.1367 / -1.1355 |
