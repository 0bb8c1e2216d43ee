# Glitch study: gate order and sizes of the NOR-style flip-flop and latches

Made by: `python -m lugate.cells.glitch_study --resume --report reports/glitch_study.md --note '...'` (0 s, LUGATE_JOBS=2).

The five studies were run first as five processes side by side, `LUGATE_JOBS=<j> python -m lugate.cells.glitch_study --only <cell>` (j = 2 for lu_dff_sg_x1, lu_dlat_sg_x2, lu_dlatr_sg_x1, 1 for lu_dlat_sg_x1, lu_dlatn_sg_x1), 24-33 min wall each on 8 cores shared with other runs; this command assembled their kept results.

Schematic netlists (no parasitics) on the glitch bench (lugate.char.glitch: every corner tt 27, ss 125, ff -40, tt -40, tt 125 C; lightest load; search at the fastest Liberty clock slew and at max_transition, the best candidate at all four slews).  Feasible: glitch <= 5 % of VDD (half the bench's limit, room for parasitics); objective: the larger of (worst clock->Q, latches opening edge->Q, at 23.4 fF over tt 27 / ss 125 C) / the kit cell's and (CLK capacitance) / (1.25 x the kit cell's), same bench; candidates that miss fewer of the two targets rank first ('objective' is the larger ratio).  The chosen design is laid out and extracted; above 7.5 % its clock inverters are swept extracted.  tests/test_seq_glitch.py checks the library's cells extracted.

## lu_dff_sg_x1 (against sg13g2_dfrbp_1: 287 / 432 ps, CLK 3.39 fF; study kept from a run of the same inputs (--resume))

| gate order | start | start: glitch | after descent: sizes (wn/wp nm) | glitch, search slews | glitch, 4 slews | delay tt/ss ps | × kit | CLK fF (× kit) | objective | feasible |
|---|---|---|---|---|---|---|---|---|---|---|
| thesis | thesis sizes (not searched) | 101.1 % | I1 500/740, I2 500/740, N1 500/1000, N2 400/800, N3 400/800, N4 940/760, N5 940/760 | 101.1 % | 101.1 % | 320/492 | 1.138 | 5.51 (1.63) | 1.300 | no |
| thesis | skewed sizes | 14.2 % | I1 940/300, I2 300/300, N1 500/1000, N2 400/1220, N3 300/1220, N4 300/1220, N5 940/760 | 5.0 % | 5.0 % | 355/542 | 1.254 | 5.09 (1.50) | 1.254 | yes |
| ck2 | skewed sizes | 3.5 % | I1 940/300, I2 500/900, N1 300/300, N2 400/1220, N3 300/600, N4 300/900, N5 940/760 | 4.9 % | 4.9 % | 383/593 | 1.372 | 2.49 (0.73) | 1.372 | yes |

**Chosen**: gate order ck2, I1 940/300, I2 500/900, N1 300/300, N2 400/1220, N3 300/600, N4 300/900, N5 940/760; extracted: worst glitch 5.9 % (lu_dff_sg_x1 tt-40 clock slew 0.0186 ns, load 1 fF: 5.9 % of VDD (fall k=1 hold 0)), 19 sites.

Worst window of each row at four slews: thesis/thesis sizes (not searched): lu_dff_sg_x1_thesis ff-40 clock slew 2.507 ns, load 1 fF: 101.1 % of VDD (rise k=1 hold 0); thesis/skewed sizes: lu_dff_sg_x1_thesis ff-40 clock slew 0.0186 ns, load 1 fF: 5.0 % of VDD (rise k=1 hold 0); ck2/skewed sizes: lu_dff_sg_x1_ck2 tt-40 clock slew 0.09537 ns, load 1 fF: 4.9 % of VDD (fall k=1 hold 0)

<details><summary>descent log</summary>

```
thesis start I1 500/740, I2 940/300, N1 500/1000, N2 400/800, N3 300/1220, N4 300/1220, N5 940/760: glitch 14.2 %, delay nan/nan ps (nanx kit), CLK nan fF (nanx), objective nan INFEASIBLE
thesis I1.wn = 940: glitch 6.5 %, delay nan/nan ps (nanx kit), CLK nan fF (nanx), objective nan INFEASIBLE
thesis I1.wp = 300: glitch 5.9 %, delay nan/nan ps (nanx kit), CLK nan fF (nanx), objective nan INFEASIBLE
thesis I2.wn = 300: glitch 4.6 %, delay 355/542 ps (1.254x kit), CLK 5.09 fF (1.50x), objective 1.254
thesis N2.wp = 1220: glitch 5.0 %, delay 355/542 ps (1.254x kit), CLK 5.09 fF (1.50x), objective 1.254
ck2 start I1 500/740, I2 940/300, N1 500/1000, N2 400/800, N3 300/1220, N4 300/1220, N5 940/760: glitch 3.5 %, delay 493/765 ps (1.770x kit), CLK 2.21 fF (0.65x), objective 1.770
ck2 I1.wn = 940: glitch 3.4 %, delay 470/734 ps (1.699x kit), CLK 3.29 fF (0.97x), objective 1.699
ck2 I1.wp = 300: glitch 2.9 %, delay 468/731 ps (1.691x kit), CLK 2.43 fF (0.72x), objective 1.691
ck2 I2.wn = 500: glitch 4.7 %, delay 453/708 ps (1.639x kit), CLK 2.50 fF (0.74x), objective 1.639
ck2 I2.wp = 900: glitch 5.0 %, delay 403/624 ps (1.444x kit), CLK 2.42 fF (0.72x), objective 1.444
ck2 N1.wn = 300: glitch 4.9 %, delay 401/621 ps (1.437x kit), CLK 2.42 fF (0.72x), objective 1.437
ck2 N1.wp = 300: glitch 4.6 %, delay 397/615 ps (1.423x kit), CLK 2.42 fF (0.71x), objective 1.423
ck2 N2.wp = 1220: glitch 4.3 %, delay 397/615 ps (1.423x kit), CLK 2.42 fF (0.71x), objective 1.423
ck2 N3.wp = 600: glitch 5.0 %, delay 394/611 ps (1.413x kit), CLK 2.49 fF (0.73x), objective 1.413
ck2 N4.wp = 900: glitch 4.9 %, delay 383/593 ps (1.372x kit), CLK 2.49 fF (0.73x), objective 1.372
```

</details>

## lu_dlat_sg_x1 (against sg13g2_dlhq_1: 247 / 373 ps, CLK 3.00 fF; study kept from a run of the same inputs (--resume))

| gate order | start | start: glitch | after descent: sizes (wn/wp nm) | glitch, search slews | glitch, 4 slews | delay tt/ss ps | × kit | CLK fF (× kit) | objective | feasible |
|---|---|---|---|---|---|---|---|---|---|---|
| thesis | thesis sizes (not searched) | 40.5 % | I1 400/600, N1 500/1000, N2 600/1220, N3 600/1220 | 40.5 % | 40.5 % | 236/356 | 0.958 | 5.16 (1.72) | 1.375 | no |
| thesis | skewed sizes | 6.7 % | I1 940/300, N1 300/1220, N2 940/1220, N3 300/1220 | 4.5 % | 4.5 % | 270/408 | 1.096 | 5.14 (1.71) | 1.370 | yes |
| g2 | skewed sizes | 4.8 % | I1 940/300, I2 940/600, N1 300/1220, N2 600/1220, N3 300/600 | 4.4 % | 4.4 % | 290/445 | 1.195 | 2.40 (0.80) | 1.195 | yes |

**Chosen**: gate order g2, I1 940/300, I2 940/600, N1 300/1220, N2 600/1220, N3 300/600; extracted: worst glitch 4.5 % (lu_dlat_sg_x1 ff-40 clock slew 0.0186 ns, load 1 fF: 4.5 % of VDD (open k=1 hold 0)), 13 sites.

Worst window of each row at four slews: thesis/thesis sizes (not searched): lu_dlat_sg_x1_thesis ff-40 clock slew 0.0186 ns, load 1 fF: 40.5 % of VDD (open k=1 hold 0); thesis/skewed sizes: lu_dlat_sg_x1_thesis ff-40 clock slew 0.0186 ns, load 1 fF: 4.5 % of VDD (open k=1 hold 0); g2/skewed sizes: lu_dlat_sg_x1_g2 tt-40 clock slew 0.0186 ns, load 1 fF: 4.4 % of VDD (close k=6 hold 0)

<details><summary>descent log</summary>

```
thesis start I1 940/300, N1 300/1220, N2 600/1220, N3 300/1220: glitch 6.7 %, delay nan/nan ps (nanx kit), CLK nan fF (nanx), objective nan INFEASIBLE
thesis N2.wn = 940: glitch 4.5 %, delay 270/408 ps (1.096x kit), CLK 5.14 fF (1.71x), objective 1.370
g2 start I1 940/300, I2 940/300, N1 300/1220, N2 600/1220, N3 300/1220: glitch 4.8 %, delay 342/532 ps (1.427x kit), CLK 2.43 fF (0.81x), objective 1.427
g2 I2.wp = 600: glitch 4.9 %, delay 312/481 ps (1.289x kit), CLK 2.40 fF (0.80x), objective 1.289
g2 N3.wp = 600: glitch 4.4 %, delay 290/445 ps (1.195x kit), CLK 2.40 fF (0.80x), objective 1.195
```

</details>

## lu_dlat_sg_x2 (against sg13g2_dlhq_1: 247 / 373 ps, CLK 3.00 fF; study kept from a run of the same inputs (--resume))

| gate order | start | start: glitch | after descent: sizes (wn/wp nm) | glitch, search slews | glitch, 4 slews | delay tt/ss ps | × kit | CLK fF (× kit) | objective | feasible |
|---|---|---|---|---|---|---|---|---|---|---|
| thesis | thesis sizes (not searched) | 89.5 % | I1 500/740, N1 600/1220, N2 940/1220, N3 940/1220 | 89.5 % | 89.5 % | 236/357 | 0.959 | 6.38 (2.13) | 1.700 | no |
| thesis | skewed sizes | 4.5 % | I1 940/300, N1 300/1220, N2 940/1220, N3 300/1220 | 4.5 % | 4.5 % | 270/408 | 1.096 | 5.14 (1.71) | 1.370 | yes |
| g2 | skewed sizes | 2.9 % | I1 940/300, I2 700/1220, N1 300/900, N2 940/1220, N3 300/600 | 4.9 % | 4.9 % | 287/441 | 1.184 | 2.39 (0.80) | 1.184 | yes |

**Chosen**: gate order g2, I1 940/300, I2 700/900, N1 300/900, N2 940/1220, N3 300/600 (after the extracted sweep of the clock inverters); extracted: worst glitch 7.5 % (lu_dlat_sg_x2 ff-40 clock slew 0.0186 ns, load 1 fF: 7.5 % of VDD (close k=1 hold 0)), 13 sites.

The study's best glitched more than 7.5 % extracted; clock inverters swept extracted:

| sizes | extracted glitch | schematic delay × kit | CLK × kit |
|---|---|---|---|
| I1 300/300, I2 700/1220, N1 300/900, N2 940/1220, N3 300/600 | 8.5 % | 1.357 | 0.33 |
| I1 500/300, I2 700/1220, N1 300/900, N2 940/1220, N3 300/600 | 8.4 % | 1.266 | 0.47 |
| I1 700/300, I2 700/1220, N1 300/900, N2 940/1220, N3 300/600 | 8.4 % | nan | nan |
| I1 940/600, I2 700/1220, N1 300/900, N2 940/1220, N3 300/600 | 14.8 % | nan | nan |
| I1 940/900, I2 700/1220, N1 300/900, N2 940/1220, N3 300/600 | 18.1 % | nan | nan |
| I1 940/1220, I2 700/1220, N1 300/900, N2 940/1220, N3 300/600 | 20.4 % | nan | nan |
| I1 940/300, I2 300/1220, N1 300/900, N2 940/1220, N3 300/600 | 46.6 % | nan | nan |
| I1 940/300, I2 500/1220, N1 300/900, N2 940/1220, N3 300/600 | 21.5 % | nan | nan |
| I1 940/300, I2 940/1220, N1 300/900, N2 940/1220, N3 300/600 | 4.0 % | 1.198 | 0.79 |
| I1 940/300, I2 700/300, N1 300/900, N2 940/1220, N3 300/600 | 7.0 % | 1.306 | 0.84 |
| I1 940/300, I2 700/600, N1 300/900, N2 940/1220, N3 300/600 | 7.4 % | 1.217 | 0.82 |
| I1 940/300, I2 700/900, N1 300/900, N2 940/1220, N3 300/600 | 7.5 % | 1.192 | 0.81 |

Worst window of each row at four slews: thesis/thesis sizes (not searched): lu_dlat_sg_x2_thesis ff-40 clock slew 2.507 ns, load 1 fF: 89.5 % of VDD (open k=1 hold 0); thesis/skewed sizes: lu_dlat_sg_x2_thesis ff-40 clock slew 0.0186 ns, load 1 fF: 4.5 % of VDD (open k=1 hold 0); g2/skewed sizes: lu_dlat_sg_x2_g2 tt-40 clock slew 0.09537 ns, load 1 fF: 4.9 % of VDD (close k=1 hold 0)

<details><summary>descent log</summary>

```
thesis start I1 940/300, N1 300/1220, N2 940/1220, N3 300/1220: glitch 4.5 %, delay 270/408 ps (1.096x kit), CLK 5.14 fF (1.71x), objective 1.370
g2 start I1 940/300, I2 940/300, N1 300/1220, N2 940/1220, N3 300/1220: glitch 2.9 %, delay 354/550 ps (1.476x kit), CLK 2.43 fF (0.81x), objective 1.476
g2 I2.wn = 700: glitch 3.8 %, delay 346/538 ps (1.444x kit), CLK 2.47 fF (0.82x), objective 1.444
g2 I2.wp = 1220: glitch 4.5 %, delay 307/472 ps (1.266x kit), CLK 2.37 fF (0.79x), objective 1.266
g2 N1.wp = 900: glitch 4.9 %, delay 305/470 ps (1.261x kit), CLK 2.39 fF (0.80x), objective 1.261
g2 N3.wp = 600: glitch 4.9 %, delay 287/441 ps (1.184x kit), CLK 2.39 fF (0.80x), objective 1.184
```

</details>

## lu_dlatn_sg_x1 (against sg13g2_dlhq_1: 247 / 373 ps, CLK 3.00 fF; study kept from a run of the same inputs (--resume))

| gate order | start | start: glitch | after descent: sizes (wn/wp nm) | glitch, search slews | glitch, 4 slews | delay tt/ss ps | × kit | CLK fF (× kit) | objective | feasible |
|---|---|---|---|---|---|---|---|---|---|---|
| thesis | thesis sizes (not searched) | 39.8 % | I1 400/600, I2 400/600, N1 500/1000, N2 600/1220, N3 600/1220 | 39.8 % | 39.8 % | 300/448 | 1.217 | 1.73 (0.58) | 1.217 | no |
| thesis | skewed sizes | 4.0 % | I1 300/900, I2 940/300, N1 300/1220, N2 500/1220, N3 300/1220 | 4.9 % | 4.9 % | 294/446 | 1.195 | 2.06 (0.69) | 1.195 | yes |
| raw | skewed sizes | 7.2 % | I1 300/900, N1 300/1220, N2 940/900, N3 300/1220 | 4.7 % | 5.5 % | 337/518 | 1.390 | 4.74 (1.58) | 1.390 | no |

**Chosen**: gate order thesis, I1 300/900, I2 940/300, N1 300/1220, N2 500/1220, N3 300/1220; extracted: worst glitch 6.6 % (lu_dlatn_sg_x1 ff-40 clock slew 0.0186 ns, load 1 fF: 6.6 % of VDD (close k=6 hold 0)), 13 sites.

Worst window of each row at four slews: thesis/thesis sizes (not searched): lu_dlatn_sg_x1_thesis ff-40 clock slew 0.09537 ns, load 1 fF: 39.8 % of VDD (open k=1 hold 0); thesis/skewed sizes: lu_dlatn_sg_x1_thesis tt125 clock slew 0.0186 ns, load 1 fF: 4.9 % of VDD (open k=1 hold 0); raw/skewed sizes: lu_dlatn_sg_x1_raw tt-40 clock slew 0.489 ns, load 1 fF: 5.5 % of VDD (close k=6 hold 0)

<details><summary>descent log</summary>

```
thesis start I1 940/300, I2 940/300, N1 300/1220, N2 600/1220, N3 300/1220: glitch 4.0 %, delay 386/585 ps (1.570x kit), CLK 2.43 fF (0.81x), objective 1.570
thesis I1.wn = 300: glitch 2.7 %, delay 372/562 ps (1.507x kit), CLK 1.00 fF (0.33x), objective 1.507
thesis I1.wp = 900: glitch 4.2 %, delay 298/451 ps (1.210x kit), CLK 2.06 fF (0.69x), objective 1.210
thesis N2.wn = 500: glitch 4.9 %, delay 294/446 ps (1.195x kit), CLK 2.06 fF (0.69x), objective 1.195
raw start I1 940/300, N1 300/1220, N2 600/1220, N3 300/1220: glitch 7.2 %, delay nan/nan ps (nanx kit), CLK nan fF (nanx), objective nan INFEASIBLE
raw I1.wn = 300: glitch 7.1 %, delay nan/nan ps (nanx kit), CLK nan fF (nanx), objective nan INFEASIBLE
raw I1.wp = 900: glitch 6.6 %, delay nan/nan ps (nanx kit), CLK nan fF (nanx), objective nan INFEASIBLE
raw N2.wn = 940: glitch 6.1 %, delay nan/nan ps (nanx kit), CLK nan fF (nanx), objective nan INFEASIBLE
raw N2.wp = 900: glitch 4.7 %, delay 337/518 ps (1.390x kit), CLK 4.74 fF (1.58x), objective 1.390
```

</details>

## lu_dlatr_sg_x1 (against sg13g2_dlhq_1: 247 / 373 ps, CLK 3.00 fF; study kept from a run of the same inputs (--resume))

| gate order | start | start: glitch | after descent: sizes (wn/wp nm) | glitch, search slews | glitch, 4 slews | delay tt/ss ps | × kit | CLK fF (× kit) | objective | feasible |
|---|---|---|---|---|---|---|---|---|---|---|
| thesis | thesis sizes (not searched) | 72.2 % | I1 400/600, N1 690/1000, N2 600/1220, N3 600/1220 | 72.2 % | 72.2 % | 267/410 | 1.098 | 5.11 (1.70) | 1.363 | no |
| thesis | skewed sizes | 26.9 % | I1 940/300, N1 690/1220, N2 940/300, N3 500/1220 | 4.9 % | 4.9 % | 695/1113 | 2.985 | 5.61 (1.87) | 2.985 | yes |
| g2 | skewed sizes | 3.4 % | I1 940/300, I2 700/1220, N1 690/1220, N2 600/1220, N3 300/1220 | 4.8 % | 4.8 % | 302/462 | 1.238 | 2.32 (0.77) | 1.238 | yes |

**Chosen**: gate order g2, I1 940/300, I2 940/1220, N1 690/1220, N2 600/1220, N3 300/1220 (after the extracted sweep of the clock inverters); extracted: worst glitch 5.9 % (lu_dlatr_sg_x1 tt125 clock slew 0.489 ns, load 1 fF: 5.9 % of VDD (close k=1 hold 0)), 15 sites.

The study's best glitched more than 7.5 % extracted; clock inverters swept extracted:

| sizes | extracted glitch | schematic delay × kit | CLK × kit |
|---|---|---|---|
| I1 300/300, I2 700/1220, N1 690/1220, N2 600/1220, N3 300/1220 | 12.3 % | nan | nan |
| I1 500/300, I2 700/1220, N1 690/1220, N2 600/1220, N3 300/1220 | 12.0 % | 1.339 | 0.46 |
| I1 700/300, I2 700/1220, N1 690/1220, N2 600/1220, N3 300/1220 | 12.2 % | 1.280 | 0.60 |
| I1 940/600, I2 700/1220, N1 690/1220, N2 600/1220, N3 300/1220 | 11.8 % | nan | nan |
| I1 940/900, I2 700/1220, N1 690/1220, N2 600/1220, N3 300/1220 | 11.8 % | nan | nan |
| I1 940/1220, I2 700/1220, N1 690/1220, N2 600/1220, N3 300/1220 | 11.8 % | nan | nan |
| I1 940/300, I2 300/1220, N1 690/1220, N2 600/1220, N3 300/1220 | 103.3 % | nan | nan |
| I1 940/300, I2 500/1220, N1 690/1220, N2 600/1220, N3 300/1220 | 32.2 % | nan | nan |
| I1 940/300, I2 940/1220, N1 690/1220, N2 600/1220, N3 300/1220 | 5.9 % | 1.252 | 0.77 |
| I1 940/300, I2 700/300, N1 690/1220, N2 600/1220, N3 300/1220 | 6.2 % | 1.421 | 0.80 |
| I1 940/300, I2 700/600, N1 690/1220, N2 600/1220, N3 300/1220 | 7.4 % | 1.293 | 0.79 |
| I1 940/300, I2 700/900, N1 690/1220, N2 600/1220, N3 300/1220 | 8.9 % | 1.255 | 0.78 |

Worst window of each row at four slews: thesis/thesis sizes (not searched): lu_dlatr_sg_x1_thesis ss125 clock slew 0.489 ns, load 1 fF: 72.2 % of VDD (open k=2 hold 0); thesis/skewed sizes: lu_dlatr_sg_x1_thesis tt125 clock slew 0.0186 ns, load 1 fF: 4.9 % of VDD (open k=1 hold 0); g2/skewed sizes: lu_dlatr_sg_x1_g2 tt-40 clock slew 0.09537 ns, load 1 fF: 4.8 % of VDD (close k=6 hold 0)

<details><summary>descent log</summary>

```
thesis start I1 940/300, N1 690/1220, N2 600/1220, N3 300/1220: glitch 26.9 %, delay nan/nan ps (nanx kit), CLK nan fF (nanx), objective nan INFEASIBLE
thesis N2.wn = 940: glitch 19.1 %, delay nan/nan ps (nanx kit), CLK nan fF (nanx), objective nan INFEASIBLE
thesis N2.wp = 300: glitch 4.8 %, delay 703/1123 ps (3.013x kit), CLK 4.58 fF (1.53x), objective 3.013
thesis N3.wn = 500: glitch 4.9 %, delay 695/1113 ps (2.985x kit), CLK 5.61 fF (1.87x), objective 2.985
g2 start I1 940/300, I2 940/300, N1 690/1220, N2 600/1220, N3 300/1220: glitch 3.4 %, delay 350/542 ps (1.453x kit), CLK 2.36 fF (0.79x), objective 1.453
g2 I2.wn = 700: glitch 4.1 %, delay 343/530 ps (1.421x kit), CLK 2.39 fF (0.80x), objective 1.421
g2 I2.wp = 1220: glitch 4.8 %, delay 302/462 ps (1.238x kit), CLK 2.32 fF (0.77x), objective 1.238
```

</details>

