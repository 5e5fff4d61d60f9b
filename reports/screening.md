# Side-state screen

Made by `overtime report screening --set release --corner tt_025C_1v80 --cell sky130_fd_sc_hd__a221oi_1 --arc C1_Y_negative_unate` at commit defb66b on 2026-12-21.

Every side state of `sky130_fd_sc_hd__a221oi_1` C1_Y_negative_unate was run at every point of its grid at `tt_025C_1v80` and compared with the screen, which runs every state at the grid's four corners and centre and fills the grid only with the states slowest there or within 0.2 ps of the slowest at one of those points. A miss is a point where the slowest kept state is faster than the slowest of all states.

| output edge | states | kept | spread at the screen points ps | points | missed points | largest miss ps | state points run (screen / every state) |
|---|---|---|---|---|---|---|---|
| rise | 9 | 1 (A1=1,A2=0,B1=1,B2=0) | 73.19 to 521.24 | 49 | 0 | 0.000 | 94 / 441 |
| fall | 9 | 4 (A1=0,A2=0,B1=1,B2=0; A1=1,A2=0,B1=1,B2=0; A1=0,A2=1,B1=1,B2=0; A1=1,A2=0,B1=0,B2=1) | 0.48 to 13.48 | 156 | 0 | 0.000 | 669 / 1404 |

The spread is the slowest minus the fastest state's delay at each screen point, least and most over the five points.

Screen counts of the build, from each corner's `screen.csv`:

| corner | tables screened | state points screened | states screened | states kept | state points of their grids (kept states / every state) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 12 | 240 | 48 | 17 | 1909 / 4701 |
| tt_125C_1v80 | 12 | 240 | 48 | 12 | 1157 / 4701 |
| tt_125C_1v80_10y_logtime_source | 12 | 240 | 48 | 12 | 1157 / 4701 |
| tt_125C_1v80_10y_logtime_card | 12 | 240 | 48 | 12 | 1157 / 4701 |
| tt_125C_1v80_10y_powerlaw_source | 12 | 240 | 48 | 12 | 1157 / 4701 |
| tt_125C_1v80_10y_powerlaw_card | 12 | 240 | 48 | 12 | 1157 / 4701 |
| tt_125C_1v80_10y_dcworst_source | 12 | 240 | 48 | 12 | 1157 / 4701 |
| tt_125C_1v80_10y_dcworst_card | 12 | 240 | 48 | 12 | 1157 / 4701 |
