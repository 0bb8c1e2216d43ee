# Cells: sites and area against the kit

Made by `make report-primitives` (`python -m lugate.reports.primitives`); kit sizes from libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef, kit device widths from its CDL. Row height 3.78 µm, site 0.48 µm.

| cell | sites | area µm² | devices | W µm (n/p) | kit cell | kit sites | kit area µm² | kit W µm |
|---|---|---|---|---|---|---|---|---|
| lu_inv_x1 | 3 | 5.44 | 2 | n:0.74 p:1.12 | sg13g2_inv_1 | 3 | 5.44 | n:0.74 p:1.12 |
| lu_inv_x2 | 4 | 7.26 | 4 | n:0.74 p:1.12 | sg13g2_inv_2 | 4 | 7.26 | n:1.48 p:2.24 |
| lu_inv_x4 | 6 | 10.89 | 8 | n:0.74 p:1.12 | sg13g2_inv_4 | 6 | 10.89 | n:2.96 p:4.48 |
| lu_nand2_x1 | 4 | 7.26 | 4 | n:0.74 p:1.12 | sg13g2_nand2_1 | 4 | 7.26 | n:0.74 p:1.12 |
| lu_nor2_x1 | 4 | 7.26 | 4 | n:0.74 p:1.12 | sg13g2_nor2_1 | 4 | 7.26 | n:0.74 p:1.12 |
| lu_aoi21_x1 | 5 | 9.07 | 6 | n:0.74 p:1.12 | sg13g2_a21oi_1 | 5 | 9.07 | n:0.74 p:1.12 |
| lu_oai21_x1 | 5 | 9.07 | 6 | n:0.74 p:1.12 | sg13g2_o21ai_1 | 5 | 9.07 | n:0.74 p:1.12 |
| lu_cinv_x1 | 4 | 7.26 | 4 | n:0.64 p:0.96 | sg13g2_einvn_2 | 9 | 16.33 | n:0.42/1.48 p:0.64/2.24 |
| lu_tgate_x1 | 3 | 5.44 | 2 | n:0.64 p:0.96 | — | — | — | — |
| lu_nstack2_x1 | 4 | 7.26 | 2 | n:0.74 | — | — | — | — |
| lu_pstack2_x1 | 4 | 7.26 | 2 | p:1.12 | — | — | — | — |
| lu_dff_sg_x1 | 20 | 36.29 | 24 | n:0.4/0.5/0.94 p:0.74/0.76/0.8/1 | sg13g2_dfrbp_1 | 29 | 52.62 | n:0.42/0.74 p:0.42/1/1.12 |
| lu_dlat_sg_x1 | 12 | 21.77 | 14 | n:0.4/0.5/0.6 p:0.6/1/1.22 | sg13g2_dlhq_1 | 17 | 30.84 | n:0.42/0.55/0.74 p:0.42/0.84/1/1.12 |
| lu_dlat_sg_x2 | 12 | 21.77 | 14 | n:0.5/0.6/0.94 p:0.74/1.22 | sg13g2_dlhq_1 | 17 | 30.84 | n:0.42/0.55/0.74 p:0.42/0.84/1/1.12 |
| lu_dlatn_sg_x1 | 14 | 25.40 | 16 | n:0.4/0.5/0.6 p:0.6/1/1.22 | sg13g2_dlhq_1 | 17 | 30.84 | n:0.42/0.55/0.74 p:0.42/0.84/1/1.12 |
| lu_dlatr_sg_x1 | 13 | 23.59 | 16 | n:0.4/0.6/0.69 p:0.6/1/1.22 | sg13g2_dlhrq_1 | 15 | 27.22 | n:0.42/0.55/0.64/0.74 p:0.42/0.84/1/1.12 |
| lu_dlat_tg_x1 | 12 | 21.77 | 12 | n:0.3/0.4/0.42/0.5/0.68 p:0.3/0.42/0.6/0.74/0.96 | sg13g2_dlhq_1 | 17 | 30.84 | n:0.42/0.55/0.74 p:0.42/0.84/1/1.12 |

Total device width (drive) is what compares across rows: the kit writes a folded device as one width (inv_2: n 1.48), lugate as fingers (lu_inv_x2: 2 × 0.74). lu_cinv_x1 is a C2MOS inverter clocked by CLK/CLKB at drive 1 with no internal enable inverter; sg13g2_einvn_2 (drive 2, own TE_B inverter) is the kit's nearest cell, not an equal one.

Sequential cells: sg13g2_dfrbp_1 also has an active-low reset and a Q_N output, which lu_dff_sg_x1 (the thesis CS2FF: Q only, no reset) does not; the comparison is the issue's, not a like-for-like one. lu_dlat_sg_x2 differs from _x1 in sizes only (same sites).
