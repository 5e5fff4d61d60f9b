# Kit median per cell

Made by `overtime report reference --set release` at commit b050794 on 2026-12-22.

Our delays and slews (`cell_rise`, `cell_fall`, `rise_transition`, `fall_transition`) against the kit's tables at `tt_025C_1v80`, entry by entry as `signoff run signoff/ageing.toml -D set=release` compared them in its `reference` check on the same build, |ours - kit| / |kit|. The plain netlists are characterised, and signoff's bound on the corner's median is 25 %.

| cell | entries | median % | largest % |
|---|---|---|---|
| a221oi_1 | 1762 | 12.06 | 172.23 |
| inv_1 | 624 | 10.78 | 297.99 |
| nand2_1 | 1152 | 6.87 | 182.54 |
| nor2_1 | 1140 | 7.38 | 830.96 |
| o21ai_4 | 326 | 20.36 | 42.92 |
| xnor2_1 | 1248 | 10.62 | 114.59 |
| all | 6252 | 10.23 | 830.96 |
