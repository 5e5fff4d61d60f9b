# Side-state screen

Made by `overtime report screening --set release` at commit 913da2e on 2026-12-21.

Every side state of the tables below was run at every point of its grid at tt_025C_1v80, tt_125C_1v80, tt_125C_1v80_10y_logtime_source, tt_125C_1v80_10y_logtime_card, tt_125C_1v80_10y_powerlaw_source, tt_125C_1v80_10y_powerlaw_card, tt_125C_1v80_10y_dcworst_source, tt_125C_1v80_10y_dcworst_card (192 state tables) and compared with the table as the build wrote it (`points.csv`). The tables are for each cell of the set `release` with more than one side state on some arc, the arc with the most states (the first of equal ones in the cell's order), both output edges. The screen runs every state at the grid's four corners and centre and fills the grid with the states whose delay or transition is the largest there, or within 0.2 ps of the largest at one of those points. The table takes the largest delay of the kept states at each point and, apart from it, their largest transition. A miss is a point where a state that the screen dropped exceeds the written table.

| corner | cell | arc | edge | states | kept | points | delay missed points | largest delay miss ps | transition missed points | largest transition miss ps | state points run (screen / every state) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | a221oi_1 | C1_Y_negative_unate | rise | 9 | 1 (A1=1,A2=0,B1=1,B2=0) | 49 | 0 | 0.000 | 0 | 0.000 | 94 / 441 |
| tt_025C_1v80 | a221oi_1 | C1_Y_negative_unate | fall | 9 | 4 (A1=0,A2=0,B1=1,B2=0; A1=1,A2=0,B1=1,B2=0; A1=0,A2=1,B1=1,B2=0; A1=1,A2=0,B1=0,B2=1) | 156 | 0 | 0.000 | 0 | 0.000 | 669 / 1404 |
| tt_025C_1v80 | o21ai_4 | B1_Y_negative_unate | rise | 3 | 1 (A1=1,A2=0) | 144 | 0 | 0.000 | 0 | 0.000 | 159 / 432 |
| tt_025C_1v80 | o21ai_4 | B1_Y_negative_unate | fall | 3 | 1 (A1=1,A2=0) | 132 | 0 | 0.000 | 0 | 0.000 | 147 / 396 |
| tt_125C_1v80 | a221oi_1 | C1_Y_negative_unate | rise | 9 | 1 (A1=1,A2=0,B1=1,B2=0) | 49 | 0 | 0.000 | 0 | 0.000 | 94 / 441 |
| tt_125C_1v80 | a221oi_1 | C1_Y_negative_unate | fall | 9 | 1 (A1=1,A2=0,B1=1,B2=0) | 156 | 0 | 0.000 | 0 | 0.000 | 201 / 1404 |
| tt_125C_1v80 | o21ai_4 | B1_Y_negative_unate | rise | 3 | 1 (A1=1,A2=0) | 144 | 0 | 0.000 | 0 | 0.000 | 159 / 432 |
| tt_125C_1v80 | o21ai_4 | B1_Y_negative_unate | fall | 3 | 1 (A1=1,A2=0) | 132 | 0 | 0.000 | 0 | 0.000 | 147 / 396 |
| tt_125C_1v80_10y_logtime_source | a221oi_1 | C1_Y_negative_unate | rise | 9 | 1 (A1=1,A2=0,B1=1,B2=0) | 49 | 0 | 0.000 | 0 | 0.000 | 94 / 441 |
| tt_125C_1v80_10y_logtime_source | a221oi_1 | C1_Y_negative_unate | fall | 9 | 1 (A1=1,A2=0,B1=1,B2=0) | 156 | 0 | 0.000 | 0 | 0.000 | 201 / 1404 |
| tt_125C_1v80_10y_logtime_source | o21ai_4 | B1_Y_negative_unate | rise | 3 | 1 (A1=1,A2=0) | 144 | 0 | 0.000 | 0 | 0.000 | 159 / 432 |
| tt_125C_1v80_10y_logtime_source | o21ai_4 | B1_Y_negative_unate | fall | 3 | 1 (A1=1,A2=0) | 132 | 0 | 0.000 | 0 | 0.000 | 147 / 396 |
| tt_125C_1v80_10y_logtime_card | a221oi_1 | C1_Y_negative_unate | rise | 9 | 1 (A1=1,A2=0,B1=1,B2=0) | 49 | 0 | 0.000 | 0 | 0.000 | 94 / 441 |
| tt_125C_1v80_10y_logtime_card | a221oi_1 | C1_Y_negative_unate | fall | 9 | 1 (A1=1,A2=0,B1=1,B2=0) | 156 | 0 | 0.000 | 0 | 0.000 | 201 / 1404 |
| tt_125C_1v80_10y_logtime_card | o21ai_4 | B1_Y_negative_unate | rise | 3 | 1 (A1=1,A2=0) | 144 | 0 | 0.000 | 0 | 0.000 | 159 / 432 |
| tt_125C_1v80_10y_logtime_card | o21ai_4 | B1_Y_negative_unate | fall | 3 | 1 (A1=1,A2=0) | 132 | 0 | 0.000 | 0 | 0.000 | 147 / 396 |
| tt_125C_1v80_10y_powerlaw_source | a221oi_1 | C1_Y_negative_unate | rise | 9 | 1 (A1=1,A2=0,B1=1,B2=0) | 49 | 0 | 0.000 | 0 | 0.000 | 94 / 441 |
| tt_125C_1v80_10y_powerlaw_source | a221oi_1 | C1_Y_negative_unate | fall | 9 | 1 (A1=1,A2=0,B1=1,B2=0) | 156 | 0 | 0.000 | 0 | 0.000 | 201 / 1404 |
| tt_125C_1v80_10y_powerlaw_source | o21ai_4 | B1_Y_negative_unate | rise | 3 | 1 (A1=1,A2=0) | 144 | 0 | 0.000 | 0 | 0.000 | 159 / 432 |
| tt_125C_1v80_10y_powerlaw_source | o21ai_4 | B1_Y_negative_unate | fall | 3 | 1 (A1=1,A2=0) | 132 | 0 | 0.000 | 0 | 0.000 | 147 / 396 |
| tt_125C_1v80_10y_powerlaw_card | a221oi_1 | C1_Y_negative_unate | rise | 9 | 1 (A1=1,A2=0,B1=1,B2=0) | 49 | 0 | 0.000 | 0 | 0.000 | 94 / 441 |
| tt_125C_1v80_10y_powerlaw_card | a221oi_1 | C1_Y_negative_unate | fall | 9 | 1 (A1=1,A2=0,B1=1,B2=0) | 156 | 0 | 0.000 | 0 | 0.000 | 201 / 1404 |
| tt_125C_1v80_10y_powerlaw_card | o21ai_4 | B1_Y_negative_unate | rise | 3 | 1 (A1=1,A2=0) | 144 | 0 | 0.000 | 0 | 0.000 | 159 / 432 |
| tt_125C_1v80_10y_powerlaw_card | o21ai_4 | B1_Y_negative_unate | fall | 3 | 1 (A1=1,A2=0) | 132 | 0 | 0.000 | 0 | 0.000 | 147 / 396 |
| tt_125C_1v80_10y_dcworst_source | a221oi_1 | C1_Y_negative_unate | rise | 9 | 1 (A1=1,A2=0,B1=1,B2=0) | 49 | 0 | 0.000 | 0 | 0.000 | 94 / 441 |
| tt_125C_1v80_10y_dcworst_source | a221oi_1 | C1_Y_negative_unate | fall | 9 | 1 (A1=1,A2=0,B1=1,B2=0) | 156 | 0 | 0.000 | 0 | 0.000 | 201 / 1404 |
| tt_125C_1v80_10y_dcworst_source | o21ai_4 | B1_Y_negative_unate | rise | 3 | 1 (A1=1,A2=0) | 144 | 0 | 0.000 | 0 | 0.000 | 159 / 432 |
| tt_125C_1v80_10y_dcworst_source | o21ai_4 | B1_Y_negative_unate | fall | 3 | 1 (A1=1,A2=0) | 132 | 0 | 0.000 | 0 | 0.000 | 147 / 396 |
| tt_125C_1v80_10y_dcworst_card | a221oi_1 | C1_Y_negative_unate | rise | 9 | 1 (A1=1,A2=0,B1=1,B2=0) | 49 | 0 | 0.000 | 0 | 0.000 | 94 / 441 |
| tt_125C_1v80_10y_dcworst_card | a221oi_1 | C1_Y_negative_unate | fall | 9 | 1 (A1=1,A2=0,B1=1,B2=0) | 156 | 0 | 0.000 | 0 | 0.000 | 201 / 1404 |
| tt_125C_1v80_10y_dcworst_card | o21ai_4 | B1_Y_negative_unate | rise | 3 | 1 (A1=1,A2=0) | 144 | 0 | 0.000 | 0 | 0.000 | 159 / 432 |
| tt_125C_1v80_10y_dcworst_card | o21ai_4 | B1_Y_negative_unate | fall | 3 | 1 (A1=1,A2=0) | 132 | 0 | 0.000 | 0 | 0.000 | 147 / 396 |

No dropped state exceeds the table by more than 0.2 ps at any point studied.

Screen counts of the build, from each corner's `screen.csv`:

| corner | tables screened | state points screened | states screened | states kept | state points of their grids (kept states / every state) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 12 | 240 | 48 | 17 | 1909 / 4701 |
| tt_125C_1v80 | 12 | 240 | 48 | 14 | 1441 / 4701 |
| tt_125C_1v80_10y_logtime_source | 12 | 240 | 48 | 14 | 1441 / 4701 |
| tt_125C_1v80_10y_logtime_card | 12 | 240 | 48 | 14 | 1441 / 4701 |
| tt_125C_1v80_10y_powerlaw_source | 12 | 240 | 48 | 14 | 1441 / 4701 |
| tt_125C_1v80_10y_powerlaw_card | 12 | 240 | 48 | 14 | 1441 / 4701 |
| tt_125C_1v80_10y_dcworst_source | 12 | 240 | 48 | 14 | 1441 / 4701 |
| tt_125C_1v80_10y_dcworst_card | 12 | 240 | 48 | 14 | 1441 / 4701 |
