# lugate primitives against their kit equivalents

Made by: `python -m lugate.char.primitives --report reports/primitives_vs_kit.md` (228 s on 8 cores; `make char-primitives`).

Both sides extracted with kpex 2.5D CC (kpex's LVS matched on every cell); lugate cells built from their PCells (lugate.build.write_cell, as `make`), kit cells cut from the kit GDS/CDL. Kit models cornerMOSlv.lib; VDD 1.2 V at both corners. Same benches (src/lugate/char/bench.py): ideal linear input ramps, slews 20-80 %, delays at 50 %, ideal load capacitors; leakage by .op per input state (VDD supply current only); input capacitance = charge from the pin's source over the ramp / VDD, other inputs at the first sensitising vector.

Points: input slew [0.0186, 0.0966, 0.3294] ns x load [0.001, 0.0234, 0.108] pF (kit Liberty index values).

## Summary: lugate / kit over all points (mean, min, max of the ratio)

| lugate | kit | corner | quantity | mean | min | max |
|---|---|---|---|---|---|---|
| lu_inv_x1 | sg13g2_inv_1 | tt_1.20V_27C | cell_rise | 0.995 | 0.986 | 1.000 |
| lu_inv_x1 | sg13g2_inv_1 | tt_1.20V_27C | cell_fall | 0.995 | 0.988 | 1.000 |
| lu_inv_x1 | sg13g2_inv_1 | tt_1.20V_27C | rise_transition | 0.995 | 0.979 | 0.999 |
| lu_inv_x1 | sg13g2_inv_1 | tt_1.20V_27C | fall_transition | 0.995 | 0.982 | 0.999 |
| lu_inv_x1 | sg13g2_inv_1 | ss_1.20V_125C | cell_rise | 0.995 | 0.986 | 0.999 |
| lu_inv_x1 | sg13g2_inv_1 | ss_1.20V_125C | cell_fall | 0.995 | 0.987 | 1.000 |
| lu_inv_x1 | sg13g2_inv_1 | ss_1.20V_125C | rise_transition | 0.994 | 0.975 | 0.999 |
| lu_inv_x1 | sg13g2_inv_1 | ss_1.20V_125C | fall_transition | 0.994 | 0.975 | 0.999 |
| lu_nand2_x1 | sg13g2_nand2_1 | tt_1.20V_27C | cell_rise | 0.992 | 0.977 | 0.999 |
| lu_nand2_x1 | sg13g2_nand2_1 | tt_1.20V_27C | cell_fall | 0.992 | 0.975 | 0.999 |
| lu_nand2_x1 | sg13g2_nand2_1 | tt_1.20V_27C | rise_transition | 0.992 | 0.964 | 0.999 |
| lu_nand2_x1 | sg13g2_nand2_1 | tt_1.20V_27C | fall_transition | 0.990 | 0.964 | 0.999 |
| lu_nand2_x1 | sg13g2_nand2_1 | ss_1.20V_125C | cell_rise | 0.992 | 0.975 | 0.999 |
| lu_nand2_x1 | sg13g2_nand2_1 | ss_1.20V_125C | cell_fall | 0.991 | 0.973 | 0.999 |
| lu_nand2_x1 | sg13g2_nand2_1 | ss_1.20V_125C | rise_transition | 0.992 | 0.966 | 0.999 |
| lu_nand2_x1 | sg13g2_nand2_1 | ss_1.20V_125C | fall_transition | 0.990 | 0.966 | 0.999 |
| lu_nor2_x1 | sg13g2_nor2_1 | tt_1.20V_27C | cell_rise | 0.996 | 0.979 | 1.000 |
| lu_nor2_x1 | sg13g2_nor2_1 | tt_1.20V_27C | cell_fall | 0.997 | 0.986 | 1.000 |
| lu_nor2_x1 | sg13g2_nor2_1 | tt_1.20V_27C | rise_transition | 0.993 | 0.977 | 0.999 |
| lu_nor2_x1 | sg13g2_nor2_1 | tt_1.20V_27C | fall_transition | 0.996 | 0.971 | 1.000 |
| lu_nor2_x1 | sg13g2_nor2_1 | ss_1.20V_125C | cell_rise | 0.996 | 0.978 | 1.001 |
| lu_nor2_x1 | sg13g2_nor2_1 | ss_1.20V_125C | cell_fall | 0.997 | 0.986 | 1.002 |
| lu_nor2_x1 | sg13g2_nor2_1 | ss_1.20V_125C | rise_transition | 0.993 | 0.978 | 0.999 |
| lu_nor2_x1 | sg13g2_nor2_1 | ss_1.20V_125C | fall_transition | 0.996 | 0.972 | 1.000 |

## Delay and output slew per point (ps)

| cell pair | corner | arc | slew ns / load pF | quantity | lugate | kit | ratio |
|---|---|---|---|---|---|---|---|
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0186/0.001 | cell_rise | 20.4 | 20.6 | 0.989 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0186/0.001 | cell_fall | 18.8 | 19.0 | 0.990 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0186/0.001 | rise_transition | 11.9 | 12.2 | 0.979 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0186/0.001 | fall_transition | 9.0 | 9.1 | 0.982 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0186/0.0234 | cell_rise | 83.7 | 83.9 | 0.997 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0186/0.0234 | cell_fall | 69.3 | 69.5 | 0.997 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0186/0.0234 | rise_transition | 101.4 | 101.7 | 0.997 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0186/0.0234 | fall_transition | 75.3 | 75.5 | 0.997 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0186/0.108 | cell_rise | 317.1 | 317.3 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0186/0.108 | cell_fall | 255.2 | 255.3 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0186/0.108 | rise_transition | 440.0 | 440.3 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0186/0.108 | fall_transition | 326.8 | 327.0 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0966/0.001 | cell_rise | 41.3 | 41.8 | 0.988 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0966/0.001 | cell_fall | 40.5 | 40.9 | 0.989 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0966/0.001 | rise_transition | 29.2 | 29.5 | 0.990 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0966/0.001 | fall_transition | 24.6 | 24.9 | 0.990 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0966/0.0234 | cell_rise | 116.9 | 117.1 | 0.998 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0966/0.0234 | cell_fall | 104.3 | 104.5 | 0.998 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0966/0.0234 | rise_transition | 102.2 | 102.5 | 0.997 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0966/0.0234 | fall_transition | 76.8 | 77.0 | 0.997 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0966/0.108 | cell_rise | 350.8 | 351.0 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0966/0.108 | cell_fall | 290.5 | 290.7 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0966/0.108 | rise_transition | 440.0 | 440.3 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.0966/0.108 | fall_transition | 326.8 | 327.0 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.3294/0.001 | cell_rise | 65.4 | 66.4 | 0.986 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.3294/0.001 | cell_fall | 68.7 | 69.6 | 0.988 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.3294/0.001 | rise_transition | 61.7 | 62.3 | 0.990 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.3294/0.001 | fall_transition | 56.1 | 56.7 | 0.991 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.3294/0.0234 | cell_rise | 207.4 | 207.7 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.3294/0.0234 | cell_fall | 195.7 | 195.9 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.3294/0.0234 | rise_transition | 149.9 | 150.0 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.3294/0.0234 | fall_transition | 126.1 | 126.2 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.3294/0.108 | cell_rise | 451.9 | 452.2 | 1.000 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.3294/0.108 | cell_fall | 396.7 | 396.8 | 1.000 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.3294/0.108 | rise_transition | 440.4 | 440.7 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A->Y | 0.3294/0.108 | fall_transition | 329.0 | 329.2 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0186/0.001 | cell_rise | 23.9 | 24.2 | 0.988 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0186/0.001 | cell_fall | 22.4 | 22.7 | 0.988 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0186/0.001 | rise_transition | 15.3 | 15.7 | 0.975 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0186/0.001 | fall_transition | 11.9 | 12.2 | 0.975 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0186/0.0234 | cell_rise | 105.0 | 105.3 | 0.997 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0186/0.0234 | cell_fall | 91.7 | 91.9 | 0.997 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0186/0.0234 | rise_transition | 130.2 | 130.5 | 0.997 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0186/0.0234 | fall_transition | 102.4 | 102.7 | 0.997 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0186/0.108 | cell_rise | 404.7 | 404.9 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0186/0.108 | cell_fall | 347.2 | 347.4 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0186/0.108 | rise_transition | 564.0 | 564.3 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0186/0.108 | fall_transition | 444.3 | 444.6 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0966/0.001 | cell_rise | 47.5 | 48.0 | 0.988 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0966/0.001 | cell_fall | 45.7 | 46.2 | 0.989 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0966/0.001 | rise_transition | 32.4 | 32.7 | 0.990 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0966/0.001 | fall_transition | 27.9 | 28.1 | 0.992 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0966/0.0234 | cell_rise | 137.8 | 138.1 | 0.998 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0966/0.0234 | cell_fall | 125.1 | 125.3 | 0.998 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0966/0.0234 | rise_transition | 130.2 | 130.5 | 0.997 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0966/0.0234 | fall_transition | 102.6 | 102.9 | 0.997 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0966/0.108 | cell_rise | 438.0 | 438.3 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0966/0.108 | cell_fall | 381.1 | 381.3 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0966/0.108 | rise_transition | 564.0 | 564.3 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.0966/0.108 | fall_transition | 444.3 | 444.6 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.3294/0.001 | cell_rise | 76.3 | 77.4 | 0.986 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.3294/0.001 | cell_fall | 76.2 | 77.1 | 0.987 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.3294/0.001 | rise_transition | 68.4 | 69.0 | 0.990 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.3294/0.001 | fall_transition | 62.8 | 63.4 | 0.991 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.3294/0.0234 | cell_rise | 233.7 | 234.1 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.3294/0.0234 | cell_fall | 220.3 | 220.6 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.3294/0.0234 | rise_transition | 168.7 | 168.9 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.3294/0.0234 | fall_transition | 144.6 | 144.8 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.3294/0.108 | cell_rise | 538.1 | 538.4 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.3294/0.108 | cell_fall | 482.8 | 483.0 | 1.000 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.3294/0.108 | rise_transition | 564.0 | 564.4 | 0.999 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A->Y | 0.3294/0.108 | fall_transition | 444.3 | 444.6 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0186/0.001 | cell_rise | 22.7 | 23.2 | 0.977 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0186/0.001 | cell_fall | 29.8 | 30.5 | 0.975 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0186/0.001 | rise_transition | 14.3 | 14.9 | 0.964 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0186/0.001 | fall_transition | 19.7 | 20.4 | 0.964 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0186/0.0234 | cell_rise | 86.1 | 86.7 | 0.994 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0186/0.0234 | cell_fall | 123.3 | 124.0 | 0.994 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0186/0.0234 | rise_transition | 103.9 | 104.5 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0186/0.0234 | fall_transition | 141.1 | 141.9 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0186/0.108 | cell_rise | 319.3 | 319.9 | 0.998 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0186/0.108 | cell_fall | 467.6 | 468.4 | 0.998 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0186/0.108 | rise_transition | 442.5 | 443.0 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0186/0.108 | fall_transition | 599.6 | 600.3 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0966/0.001 | cell_rise | 45.6 | 46.5 | 0.980 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0966/0.001 | cell_fall | 54.2 | 55.3 | 0.981 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0966/0.001 | rise_transition | 31.4 | 31.9 | 0.985 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0966/0.001 | fall_transition | 33.6 | 34.2 | 0.984 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0966/0.0234 | cell_rise | 119.3 | 119.8 | 0.996 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0966/0.0234 | cell_fall | 153.1 | 153.8 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0966/0.0234 | rise_transition | 104.5 | 105.0 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0966/0.0234 | fall_transition | 141.1 | 141.8 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0966/0.108 | cell_rise | 353.2 | 353.7 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0966/0.108 | cell_fall | 498.2 | 499.0 | 0.998 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0966/0.108 | rise_transition | 442.5 | 443.0 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.0966/0.108 | fall_transition | 599.6 | 600.3 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.3294/0.001 | cell_rise | 72.6 | 74.3 | 0.977 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.3294/0.001 | cell_fall | 90.1 | 91.9 | 0.980 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.3294/0.001 | rise_transition | 67.4 | 68.4 | 0.986 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.3294/0.001 | fall_transition | 68.9 | 70.0 | 0.984 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.3294/0.0234 | cell_rise | 210.2 | 210.8 | 0.997 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.3294/0.0234 | cell_fall | 244.4 | 245.2 | 0.997 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.3294/0.0234 | rise_transition | 151.0 | 151.3 | 0.998 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.3294/0.0234 | fall_transition | 171.8 | 172.3 | 0.997 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.3294/0.108 | cell_rise | 454.4 | 454.9 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.3294/0.108 | cell_fall | 590.8 | 591.5 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.3294/0.108 | rise_transition | 442.8 | 443.4 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A->Y | 0.3294/0.108 | fall_transition | 599.6 | 600.3 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0186/0.001 | cell_rise | 26.1 | 26.5 | 0.982 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0186/0.001 | cell_fall | 34.6 | 35.3 | 0.980 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0186/0.001 | rise_transition | 18.0 | 18.5 | 0.972 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0186/0.001 | fall_transition | 19.7 | 20.4 | 0.966 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0186/0.0234 | cell_rise | 89.4 | 89.8 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0186/0.0234 | cell_fall | 127.3 | 128.0 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0186/0.0234 | rise_transition | 107.9 | 108.4 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0186/0.0234 | fall_transition | 141.1 | 141.9 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0186/0.108 | cell_rise | 322.7 | 323.1 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0186/0.108 | cell_fall | 471.5 | 472.2 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0186/0.108 | rise_transition | 446.6 | 447.2 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0186/0.108 | fall_transition | 599.6 | 600.3 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0966/0.001 | cell_rise | 52.9 | 53.6 | 0.986 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0966/0.001 | cell_fall | 59.9 | 60.7 | 0.986 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0966/0.001 | rise_transition | 33.0 | 33.4 | 0.987 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0966/0.001 | fall_transition | 27.2 | 27.8 | 0.978 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0966/0.0234 | cell_rise | 122.9 | 123.3 | 0.996 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0966/0.0234 | cell_fall | 156.2 | 156.9 | 0.996 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0966/0.0234 | rise_transition | 108.3 | 108.8 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0966/0.0234 | fall_transition | 141.1 | 141.8 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0966/0.108 | cell_rise | 356.6 | 357.1 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0966/0.108 | cell_fall | 501.2 | 501.8 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0966/0.108 | rise_transition | 446.6 | 447.2 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.0966/0.108 | fall_transition | 599.6 | 600.3 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.3294/0.001 | cell_rise | 88.8 | 90.2 | 0.984 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.3294/0.001 | cell_fall | 97.9 | 99.4 | 0.984 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.3294/0.001 | rise_transition | 70.4 | 71.4 | 0.987 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.3294/0.001 | fall_transition | 58.0 | 58.9 | 0.985 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.3294/0.0234 | cell_rise | 215.8 | 216.3 | 0.997 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.3294/0.0234 | cell_fall | 238.3 | 239.0 | 0.997 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.3294/0.0234 | rise_transition | 152.6 | 153.0 | 0.998 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.3294/0.0234 | fall_transition | 162.3 | 162.9 | 0.996 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.3294/0.108 | cell_rise | 458.1 | 458.5 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.3294/0.108 | cell_fall | 586.3 | 587.0 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.3294/0.108 | rise_transition | 446.9 | 447.5 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B->Y | 0.3294/0.108 | fall_transition | 599.6 | 600.3 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0186/0.001 | cell_rise | 26.9 | 27.6 | 0.975 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0186/0.001 | cell_fall | 36.7 | 37.7 | 0.973 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0186/0.001 | rise_transition | 18.5 | 19.1 | 0.966 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0186/0.001 | fall_transition | 26.0 | 26.9 | 0.966 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0186/0.0234 | cell_rise | 108.1 | 108.8 | 0.994 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0186/0.0234 | cell_fall | 159.3 | 160.4 | 0.994 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0186/0.0234 | rise_transition | 133.3 | 134.0 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0186/0.0234 | fall_transition | 185.2 | 186.1 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0186/0.108 | cell_rise | 404.7 | 405.3 | 0.998 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0186/0.108 | cell_fall | 612.4 | 613.4 | 0.998 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0186/0.108 | rise_transition | 567.2 | 567.8 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0186/0.108 | fall_transition | 786.2 | 787.2 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0966/0.001 | cell_rise | 52.3 | 53.3 | 0.980 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0966/0.001 | cell_fall | 61.8 | 63.1 | 0.980 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0966/0.001 | rise_transition | 34.8 | 35.3 | 0.986 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0966/0.001 | fall_transition | 38.8 | 39.4 | 0.985 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0966/0.0234 | cell_rise | 140.9 | 141.6 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0966/0.0234 | cell_fall | 187.7 | 188.7 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0966/0.0234 | rise_transition | 133.3 | 134.0 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0966/0.0234 | fall_transition | 185.2 | 186.1 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0966/0.108 | cell_rise | 439.8 | 440.4 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0966/0.108 | cell_fall | 641.7 | 642.7 | 0.998 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0966/0.108 | rise_transition | 567.2 | 567.8 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.0966/0.108 | fall_transition | 786.2 | 787.2 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.3294/0.001 | cell_rise | 84.4 | 86.4 | 0.977 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.3294/0.001 | cell_fall | 100.8 | 102.9 | 0.979 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.3294/0.001 | rise_transition | 74.5 | 75.6 | 0.986 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.3294/0.001 | fall_transition | 77.8 | 79.0 | 0.984 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.3294/0.0234 | cell_rise | 237.0 | 237.7 | 0.997 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.3294/0.0234 | cell_fall | 277.2 | 278.1 | 0.997 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.3294/0.0234 | rise_transition | 170.4 | 170.8 | 0.997 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.3294/0.0234 | fall_transition | 206.9 | 207.6 | 0.997 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.3294/0.108 | cell_rise | 541.1 | 541.8 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.3294/0.108 | cell_fall | 730.3 | 731.3 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.3294/0.108 | rise_transition | 567.2 | 567.8 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A->Y | 0.3294/0.108 | fall_transition | 786.2 | 787.2 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0186/0.001 | cell_rise | 31.1 | 31.8 | 0.981 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0186/0.001 | cell_fall | 42.8 | 43.7 | 0.979 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0186/0.001 | rise_transition | 23.2 | 23.8 | 0.972 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0186/0.001 | fall_transition | 26.0 | 26.9 | 0.966 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0186/0.0234 | cell_rise | 112.2 | 112.8 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0186/0.0234 | cell_fall | 164.4 | 165.3 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0186/0.0234 | rise_transition | 138.3 | 139.0 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0186/0.0234 | fall_transition | 185.2 | 186.1 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0186/0.108 | cell_rise | 408.9 | 409.5 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0186/0.108 | cell_fall | 617.4 | 618.3 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0186/0.108 | rise_transition | 572.4 | 573.1 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0186/0.108 | fall_transition | 786.2 | 787.2 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0966/0.001 | cell_rise | 60.0 | 60.9 | 0.986 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0966/0.001 | cell_fall | 68.7 | 69.7 | 0.985 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0966/0.001 | rise_transition | 36.7 | 37.2 | 0.986 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0966/0.001 | fall_transition | 32.1 | 32.9 | 0.978 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0966/0.0234 | cell_rise | 145.3 | 145.9 | 0.996 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0966/0.0234 | cell_fall | 192.8 | 193.7 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0966/0.0234 | rise_transition | 138.3 | 139.0 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0966/0.0234 | fall_transition | 185.2 | 186.1 | 0.995 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0966/0.108 | cell_rise | 444.0 | 444.6 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0966/0.108 | cell_fall | 646.6 | 647.5 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0966/0.108 | rise_transition | 572.5 | 573.1 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.0966/0.108 | fall_transition | 786.2 | 787.2 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.3294/0.001 | cell_rise | 101.9 | 103.5 | 0.985 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.3294/0.001 | cell_fall | 109.8 | 111.6 | 0.984 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.3294/0.001 | rise_transition | 77.9 | 78.9 | 0.987 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.3294/0.001 | fall_transition | 65.5 | 66.5 | 0.985 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.3294/0.0234 | cell_rise | 242.9 | 243.6 | 0.997 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.3294/0.0234 | cell_fall | 274.3 | 275.1 | 0.997 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.3294/0.0234 | rise_transition | 173.2 | 173.7 | 0.997 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.3294/0.0234 | fall_transition | 200.0 | 200.8 | 0.996 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.3294/0.108 | cell_rise | 545.7 | 546.3 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.3294/0.108 | cell_fall | 729.1 | 730.0 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.3294/0.108 | rise_transition | 572.5 | 573.1 | 0.999 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B->Y | 0.3294/0.108 | fall_transition | 786.2 | 787.2 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0186/0.001 | cell_rise | 42.4 | 42.7 | 0.994 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0186/0.001 | cell_fall | 23.5 | 23.6 | 0.994 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0186/0.001 | rise_transition | 29.7 | 30.4 | 0.977 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0186/0.001 | fall_transition | 14.0 | 14.1 | 0.994 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0186/0.0234 | cell_rise | 173.0 | 173.2 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0186/0.0234 | cell_fall | 74.3 | 74.3 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0186/0.0234 | rise_transition | 209.4 | 210.0 | 0.997 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0186/0.0234 | fall_transition | 80.8 | 80.8 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0186/0.108 | cell_rise | 658.7 | 658.9 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0186/0.108 | cell_fall | 260.4 | 260.4 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0186/0.108 | rise_transition | 887.6 | 888.2 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0186/0.108 | fall_transition | 332.5 | 332.6 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0966/0.001 | cell_rise | 66.2 | 66.2 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0966/0.001 | cell_fall | 51.5 | 51.5 | 0.998 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0966/0.001 | rise_transition | 37.1 | 37.9 | 0.980 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0966/0.001 | fall_transition | 28.0 | 28.2 | 0.994 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0966/0.0234 | cell_rise | 198.8 | 198.8 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0966/0.0234 | cell_fall | 109.6 | 109.5 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0966/0.0234 | rise_transition | 209.4 | 210.0 | 0.997 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0966/0.0234 | fall_transition | 81.9 | 81.9 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0966/0.108 | cell_rise | 685.4 | 685.4 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0966/0.108 | cell_fall | 295.8 | 295.8 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0966/0.108 | rise_transition | 887.6 | 888.2 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.0966/0.108 | fall_transition | 332.5 | 332.6 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.3294/0.001 | cell_rise | 98.3 | 98.6 | 0.998 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.3294/0.001 | cell_fall | 92.3 | 92.2 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.3294/0.001 | rise_transition | 70.2 | 71.1 | 0.987 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.3294/0.001 | fall_transition | 64.1 | 64.5 | 0.994 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.3294/0.0234 | cell_rise | 271.3 | 271.2 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.3294/0.0234 | cell_fall | 204.0 | 204.0 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.3294/0.0234 | rise_transition | 225.1 | 225.9 | 0.997 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.3294/0.0234 | fall_transition | 128.4 | 128.6 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.3294/0.108 | cell_rise | 758.6 | 758.6 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.3294/0.108 | cell_fall | 402.1 | 402.1 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.3294/0.108 | rise_transition | 887.6 | 888.2 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A->Y | 0.3294/0.108 | fall_transition | 334.4 | 334.5 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0186/0.001 | cell_rise | 36.7 | 37.4 | 0.979 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0186/0.001 | cell_fall | 20.8 | 21.0 | 0.987 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0186/0.001 | rise_transition | 29.7 | 30.4 | 0.977 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0186/0.001 | fall_transition | 10.3 | 10.6 | 0.971 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0186/0.0234 | cell_rise | 168.7 | 169.4 | 0.996 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0186/0.0234 | cell_fall | 71.3 | 71.5 | 0.997 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0186/0.0234 | rise_transition | 209.4 | 210.0 | 0.997 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0186/0.0234 | fall_transition | 76.9 | 77.2 | 0.996 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0186/0.108 | cell_rise | 654.7 | 655.4 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0186/0.108 | cell_fall | 257.1 | 257.4 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0186/0.108 | rise_transition | 887.6 | 888.2 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0186/0.108 | fall_transition | 328.4 | 328.7 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0966/0.001 | cell_rise | 60.7 | 61.6 | 0.984 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0966/0.001 | cell_fall | 44.2 | 44.8 | 0.988 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0966/0.001 | rise_transition | 44.2 | 44.6 | 0.990 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0966/0.001 | fall_transition | 25.8 | 26.0 | 0.990 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0966/0.0234 | cell_rise | 195.3 | 196.0 | 0.996 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0966/0.0234 | cell_fall | 106.4 | 106.6 | 0.998 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0966/0.0234 | rise_transition | 209.4 | 210.0 | 0.997 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0966/0.0234 | fall_transition | 78.1 | 78.4 | 0.997 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0966/0.108 | cell_rise | 682.5 | 683.2 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0966/0.108 | cell_fall | 292.6 | 292.8 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0966/0.108 | rise_transition | 887.6 | 888.2 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.0966/0.108 | fall_transition | 328.4 | 328.7 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.3294/0.001 | cell_rise | 94.2 | 95.7 | 0.984 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.3294/0.001 | cell_fall | 74.6 | 75.7 | 0.986 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.3294/0.001 | rise_transition | 80.4 | 81.5 | 0.987 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.3294/0.001 | fall_transition | 60.3 | 60.9 | 0.990 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.3294/0.0234 | cell_rise | 281.5 | 282.2 | 0.998 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.3294/0.0234 | cell_fall | 198.3 | 198.7 | 0.998 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.3294/0.0234 | rise_transition | 231.9 | 232.4 | 0.998 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.3294/0.0234 | fall_transition | 126.4 | 126.6 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.3294/0.108 | cell_rise | 767.2 | 767.9 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.3294/0.108 | cell_fall | 398.7 | 398.9 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.3294/0.108 | rise_transition | 887.6 | 888.2 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B->Y | 0.3294/0.108 | fall_transition | 330.4 | 330.7 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0186/0.001 | cell_rise | 52.0 | 52.2 | 0.996 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0186/0.001 | cell_fall | 28.8 | 28.9 | 0.995 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0186/0.001 | rise_transition | 38.1 | 39.0 | 0.978 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0186/0.001 | fall_transition | 19.1 | 19.1 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0186/0.0234 | cell_rise | 218.1 | 218.3 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0186/0.0234 | cell_fall | 98.5 | 98.4 | 1.001 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0186/0.0234 | rise_transition | 267.0 | 267.9 | 0.997 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0186/0.0234 | fall_transition | 109.9 | 109.9 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0186/0.108 | cell_rise | 837.1 | 837.3 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0186/0.108 | cell_fall | 354.4 | 354.3 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0186/0.108 | rise_transition | 1131.3 | 1132.1 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0186/0.108 | fall_transition | 452.2 | 452.1 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0966/0.001 | cell_rise | 77.4 | 77.3 | 1.001 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0966/0.001 | cell_fall | 57.9 | 58.0 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0966/0.001 | rise_transition | 43.2 | 44.2 | 0.978 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0966/0.001 | fall_transition | 31.9 | 32.1 | 0.995 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0966/0.0234 | cell_rise | 244.4 | 244.4 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0966/0.0234 | cell_fall | 132.2 | 132.1 | 1.001 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0966/0.0234 | rise_transition | 267.0 | 267.9 | 0.997 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0966/0.0234 | fall_transition | 110.0 | 110.0 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0966/0.108 | cell_rise | 864.4 | 864.3 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0966/0.108 | cell_fall | 388.3 | 388.1 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0966/0.108 | rise_transition | 1131.3 | 1132.1 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.0966/0.108 | fall_transition | 452.2 | 452.1 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.3294/0.001 | cell_rise | 114.3 | 114.2 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.3294/0.001 | cell_fall | 102.0 | 101.8 | 1.002 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.3294/0.001 | rise_transition | 78.3 | 79.5 | 0.985 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.3294/0.001 | fall_transition | 71.9 | 72.3 | 0.995 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.3294/0.0234 | cell_rise | 315.9 | 315.7 | 1.001 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.3294/0.0234 | cell_fall | 229.7 | 229.6 | 1.001 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.3294/0.0234 | rise_transition | 277.1 | 278.1 | 0.997 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.3294/0.0234 | fall_transition | 148.0 | 148.1 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.3294/0.108 | cell_rise | 936.6 | 936.4 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.3294/0.108 | cell_fall | 490.2 | 490.1 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.3294/0.108 | rise_transition | 1131.2 | 1132.1 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A->Y | 0.3294/0.108 | fall_transition | 452.2 | 452.1 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0186/0.001 | cell_rise | 45.0 | 46.0 | 0.978 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0186/0.001 | cell_fall | 25.1 | 25.4 | 0.986 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0186/0.001 | rise_transition | 38.1 | 38.9 | 0.978 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0186/0.001 | fall_transition | 14.1 | 14.5 | 0.972 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0186/0.0234 | cell_rise | 212.9 | 213.8 | 0.996 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0186/0.0234 | cell_fall | 94.3 | 94.6 | 0.997 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0186/0.0234 | rise_transition | 267.0 | 267.9 | 0.997 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0186/0.0234 | fall_transition | 104.6 | 105.0 | 0.996 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0186/0.108 | cell_rise | 832.2 | 833.1 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0186/0.108 | cell_fall | 349.8 | 350.1 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0186/0.108 | rise_transition | 1131.3 | 1132.1 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0186/0.108 | fall_transition | 446.5 | 446.9 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0966/0.001 | cell_rise | 70.2 | 71.4 | 0.984 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0966/0.001 | cell_fall | 50.1 | 50.7 | 0.988 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0966/0.001 | rise_transition | 49.3 | 49.8 | 0.988 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0966/0.001 | fall_transition | 29.1 | 29.4 | 0.989 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0966/0.0234 | cell_rise | 238.7 | 239.7 | 0.996 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0966/0.0234 | cell_fall | 127.9 | 128.2 | 0.998 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0966/0.0234 | rise_transition | 267.0 | 267.9 | 0.997 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0966/0.0234 | fall_transition | 104.6 | 105.0 | 0.996 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0966/0.108 | cell_rise | 859.5 | 860.4 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0966/0.108 | cell_fall | 383.9 | 384.2 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0966/0.108 | rise_transition | 1131.3 | 1132.1 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.0966/0.108 | fall_transition | 446.5 | 446.9 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.3294/0.001 | cell_rise | 109.4 | 111.2 | 0.984 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.3294/0.001 | cell_fall | 82.8 | 84.0 | 0.986 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.3294/0.001 | rise_transition | 90.8 | 92.0 | 0.987 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.3294/0.001 | fall_transition | 67.3 | 68.0 | 0.990 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.3294/0.0234 | cell_rise | 323.2 | 324.1 | 0.997 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.3294/0.0234 | cell_fall | 223.4 | 223.8 | 0.998 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.3294/0.0234 | rise_transition | 280.9 | 281.7 | 0.997 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.3294/0.0234 | fall_transition | 145.0 | 145.2 | 0.998 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.3294/0.108 | cell_rise | 942.9 | 943.8 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.3294/0.108 | cell_fall | 485.5 | 485.9 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.3294/0.108 | rise_transition | 1131.3 | 1132.1 | 0.999 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B->Y | 0.3294/0.108 | fall_transition | 446.5 | 446.9 | 0.999 |

## Leakage per input state (pW)

| cell pair | corner | state | lugate | kit | ratio |
|---|---|---|---|---|---|
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A=0 | 42.9 | 42.9 | 1.000 |
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A=1 | 59.7 | 59.7 | 1.000 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A=0 | 161.4 | 161.4 | 1.000 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A=1 | 575.4 | 575.4 | 1.000 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A=0,B=0 | 48.1 | 48.1 | 1.000 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A=0,B=1 | 42.9 | 42.9 | 1.000 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A=1,B=0 | 40.4 | 40.4 | 1.000 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A=1,B=1 | 119.4 | 119.4 | 1.000 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A=0,B=0 | 56.3 | 56.3 | 1.000 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A=0,B=1 | 161.4 | 161.4 | 1.000 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A=1,B=0 | 146.7 | 146.7 | 1.000 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A=1,B=1 | 1150.9 | 1150.9 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A=0,B=0 | 85.9 | 85.9 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A=0,B=1 | 81.1 | 81.1 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A=1,B=0 | 50.0 | 50.0 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A=1,B=1 | 15.5 | 15.5 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A=0,B=0 | 322.5 | 322.5 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A=0,B=1 | 585.6 | 585.6 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A=1,B=0 | 758.1 | 758.1 | 1.000 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A=1,B=1 | 286.7 | 286.7 | 1.000 |

## Input capacitance (fF)

| cell pair | corner | pin | lugate rise | kit rise | lugate fall | kit fall |
|---|---|---|---|---|---|---|
| lu_inv_x1 / sg13g2_inv_1 | tt_1.20V_27C | A | 4.05 | 4.10 | 4.05 | 4.10 |
| lu_inv_x1 / sg13g2_inv_1 | ss_1.20V_125C | A | 3.90 | 3.95 | 3.90 | 3.95 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | A | 4.13 | 4.24 | 4.13 | 4.24 |
| lu_nand2_x1 / sg13g2_nand2_1 | tt_1.20V_27C | B | 4.01 | 4.11 | 3.93 | 4.03 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | A | 3.98 | 4.09 | 3.98 | 4.09 |
| lu_nand2_x1 / sg13g2_nand2_1 | ss_1.20V_125C | B | 3.86 | 3.96 | 3.79 | 3.89 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | A | 3.91 | 4.00 | 3.92 | 4.01 |
| lu_nor2_x1 / sg13g2_nor2_1 | tt_1.20V_27C | B | 4.13 | 4.18 | 4.13 | 4.18 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | A | 3.77 | 3.86 | 3.78 | 3.87 |
| lu_nor2_x1 / sg13g2_nor2_1 | ss_1.20V_125C | B | 3.98 | 4.03 | 3.98 | 4.03 |
