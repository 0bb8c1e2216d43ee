# Calibration of the characterisation benches against the kit Liberty

Made by: `python -m lugate.char.calibrate --engine schematic,cc --report reports/calibration.md` (192 s, 2 cores).
Netlists: `schematic` = the kit's pre-layout netlists (libs.ref/sg13g2_stdcell/spice); `cc` = kit cells extracted with kpex 2.5D CC (LVS checked). Kit models (cornerMOSlv.lib); Liberty = kit sg13g2_stdcell rev 0.1.4 in $PDK_ROOT (typ 1.20 V 25 C / tt, slow 1.08 V 125 C / ss, fast 1.32 V -40 C / ff).

## Summary (worst and mean deviation per group)

| netlist | cell | corner | group | points | worst | mean |
|---|---|---|---|---|---|---|
| schematic | sg13g2_inv_1 | typ | delay | 12 | +2.4 % | +0.3 % |
| schematic | sg13g2_inv_1 | typ | output slew | 12 | +2.2 % | -0.0 % |
| schematic | sg13g2_nand2_1 | typ | delay | 24 | +7.7 % | +2.5 % |
| schematic | sg13g2_nand2_1 | typ | output slew | 24 | +11.0 % | +2.7 % |
| schematic | sg13g2_dfrbp_1 | typ | delay | 2 | -2.4 % | -1.1 % |
| schematic | sg13g2_dfrbp_1 | typ | output slew | 2 | -1.2 % | -0.9 % |
| schematic | sg13g2_dfrbp_1 | typ | setup | 2 | 11.9 ps abs |  |
| schematic | sg13g2_dfrbp_1 | typ | hold | 2 | 5.8 ps abs |  |
| schematic | sg13g2_dlhq_1 | typ | delay | 2 | -3.7 % | -2.7 % |
| schematic | sg13g2_dlhq_1 | typ | output slew | 2 | -0.6 % | -0.6 % |
| schematic | sg13g2_dlhq_1 | typ | setup | 2 | 2.0 ps abs |  |
| schematic | sg13g2_dlhq_1 | typ | hold | 2 | 6.3 ps abs |  |
| schematic | sg13g2_inv_1 | typ | pin capacitance | 2 | +1.8 % | +1.5 % |
| schematic | sg13g2_nand2_1 | typ | pin capacitance | 4 | +8.4 % | +0.8 % |
| schematic | sg13g2_dfrbp_1 | typ | pin capacitance | 4 | +29.7 % | +6.6 % |
| schematic | sg13g2_dlhq_1 | typ | pin capacitance | 4 | +68.5 % | +31.3 % |
| schematic | sg13g2_inv_1 | typ | leakage (per state) | 3 | -34.4 % | -21.9 % |
| schematic | sg13g2_nand2_1 | typ | leakage (per state) | 5 | -40.0 % | -23.5 % |
| schematic | sg13g2_dfrbp_1 | typ | leakage (per state) | 9 | -18.6 % | -15.5 % |
| schematic | sg13g2_dlhq_1 | typ | leakage (per state) | 7 | -17.3 % | -10.4 % |
| schematic | sg13g2_inv_1 | slow | delay | 12 | +2.8 % | +0.6 % |
| schematic | sg13g2_inv_1 | slow | output slew | 12 | +1.4 % | -0.1 % |
| schematic | sg13g2_nand2_1 | slow | delay | 24 | +9.1 % | +2.5 % |
| schematic | sg13g2_nand2_1 | slow | output slew | 24 | +10.4 % | +3.1 % |
| schematic | sg13g2_dfrbp_1 | slow | delay | 2 | -1.8 % | -0.5 % |
| schematic | sg13g2_dfrbp_1 | slow | output slew | 2 | -0.8 % | -0.8 % |
| schematic | sg13g2_dlhq_1 | slow | delay | 2 | -3.3 % | -2.2 % |
| schematic | sg13g2_dlhq_1 | slow | output slew | 2 | -0.5 % | -0.5 % |
| schematic | sg13g2_inv_1 | slow | pin capacitance | 2 | -3.3 % | -2.5 % |
| schematic | sg13g2_nand2_1 | slow | pin capacitance | 4 | -8.5 % | -2.0 % |
| schematic | sg13g2_dfrbp_1 | slow | pin capacitance | 4 | -22.0 % | -1.6 % |
| schematic | sg13g2_dlhq_1 | slow | pin capacitance | 4 | +56.7 % | +18.3 % |
| schematic | sg13g2_inv_1 | slow | leakage (per state) | 3 | -1.7 % | -1.6 % |
| schematic | sg13g2_nand2_1 | slow | leakage (per state) | 5 | -4.6 % | -2.9 % |
| schematic | sg13g2_dfrbp_1 | slow | leakage (per state) | 9 | -1.7 % | -1.5 % |
| schematic | sg13g2_dlhq_1 | slow | leakage (per state) | 7 | -1.5 % | -1.2 % |
| schematic | sg13g2_inv_1 | fast | delay | 12 | -1.0 % | +0.2 % |
| schematic | sg13g2_inv_1 | fast | output slew | 12 | -2.2 % | -0.4 % |
| schematic | sg13g2_nand2_1 | fast | delay | 24 | +6.7 % | +2.4 % |
| schematic | sg13g2_nand2_1 | fast | output slew | 24 | +7.8 % | +2.1 % |
| schematic | sg13g2_dfrbp_1 | fast | delay | 2 | -2.4 % | -1.4 % |
| schematic | sg13g2_dfrbp_1 | fast | output slew | 2 | -1.0 % | -1.0 % |
| schematic | sg13g2_dlhq_1 | fast | delay | 2 | -3.6 % | -2.8 % |
| schematic | sg13g2_dlhq_1 | fast | output slew | 2 | -0.9 % | -0.7 % |
| schematic | sg13g2_inv_1 | fast | pin capacitance | 2 | +7.6 % | +7.5 % |
| schematic | sg13g2_nand2_1 | fast | pin capacitance | 4 | +10.0 % | +4.8 % |
| schematic | sg13g2_dfrbp_1 | fast | pin capacitance | 4 | +43.2 % | +17.2 % |
| schematic | sg13g2_dlhq_1 | fast | pin capacitance | 4 | +85.4 % | +46.0 % |
| schematic | sg13g2_inv_1 | fast | leakage (per state) | 3 | -81.6 % | -47.3 % |
| schematic | sg13g2_nand2_1 | fast | leakage (per state) | 5 | -81.6 % | -41.3 % |
| schematic | sg13g2_dfrbp_1 | fast | leakage (per state) | 9 | -31.0 % | -24.5 % |
| schematic | sg13g2_dlhq_1 | fast | leakage (per state) | 7 | -32.5 % | -14.6 % |
| cc | sg13g2_inv_1 | typ | delay | 12 | +9.2 % | +3.0 % |
| cc | sg13g2_inv_1 | typ | output slew | 12 | +11.5 % | +2.8 % |
| cc | sg13g2_nand2_1 | typ | delay | 24 | +11.6 % | +3.6 % |
| cc | sg13g2_nand2_1 | typ | output slew | 24 | +14.4 % | +3.9 % |
| cc | sg13g2_dfrbp_1 | typ | delay | 2 | +9.2 % | +8.6 % |
| cc | sg13g2_dfrbp_1 | typ | output slew | 2 | +1.2 % | +1.2 % |
| cc | sg13g2_dlhq_1 | typ | delay | 2 | +12.2 % | +12.0 % |
| cc | sg13g2_dlhq_1 | typ | output slew | 2 | +2.4 % | +1.9 % |
| cc | sg13g2_inv_1 | typ | pin capacitance | 2 | +12.3 % | +11.8 % |
| cc | sg13g2_nand2_1 | typ | pin capacitance | 4 | +20.2 % | +13.4 % |
| cc | sg13g2_dfrbp_1 | typ | pin capacitance | 4 | +41.4 % | +25.0 % |
| cc | sg13g2_dlhq_1 | typ | pin capacitance | 4 | +83.6 % | +45.4 % |
| cc | sg13g2_inv_1 | typ | leakage (per state) | 3 | -34.4 % | -21.9 % |
| cc | sg13g2_nand2_1 | typ | leakage (per state) | 5 | -40.0 % | -23.5 % |
| cc | sg13g2_dfrbp_1 | typ | leakage (per state) | 9 | -18.6 % | -15.5 % |
| cc | sg13g2_dlhq_1 | typ | leakage (per state) | 7 | -17.3 % | -10.4 % |
| cc | sg13g2_inv_1 | slow | delay | 12 | +10.0 % | +3.2 % |
| cc | sg13g2_inv_1 | slow | output slew | 12 | +11.2 % | +3.0 % |
| cc | sg13g2_nand2_1 | slow | delay | 24 | +12.3 % | +3.5 % |
| cc | sg13g2_nand2_1 | slow | output slew | 24 | +13.7 % | +4.0 % |
| cc | sg13g2_dfrbp_1 | slow | delay | 2 | +10.2 % | +9.5 % |
| cc | sg13g2_dfrbp_1 | slow | output slew | 2 | +1.3 % | +1.1 % |
| cc | sg13g2_dlhq_1 | slow | delay | 2 | +13.0 % | +12.8 % |
| cc | sg13g2_dlhq_1 | slow | output slew | 2 | +2.2 % | +1.8 % |
| cc | sg13g2_inv_1 | slow | pin capacitance | 2 | +9.4 % | +8.4 % |
| cc | sg13g2_nand2_1 | slow | pin capacitance | 4 | +19.6 % | +11.3 % |
| cc | sg13g2_dfrbp_1 | slow | pin capacitance | 4 | +32.6 % | +17.9 % |
| cc | sg13g2_dlhq_1 | slow | pin capacitance | 4 | +74.9 % | +34.0 % |
| cc | sg13g2_inv_1 | slow | leakage (per state) | 3 | -1.7 % | -1.6 % |
| cc | sg13g2_nand2_1 | slow | leakage (per state) | 5 | -4.6 % | -3.0 % |
| cc | sg13g2_dfrbp_1 | slow | leakage (per state) | 9 | -1.7 % | -1.5 % |
| cc | sg13g2_dlhq_1 | slow | leakage (per state) | 7 | -1.5 % | -1.2 % |
| cc | sg13g2_inv_1 | fast | delay | 12 | +7.6 % | +3.0 % |
| cc | sg13g2_inv_1 | fast | output slew | 12 | +8.6 % | +2.2 % |
| cc | sg13g2_nand2_1 | fast | delay | 24 | +10.5 % | +3.7 % |
| cc | sg13g2_nand2_1 | fast | output slew | 24 | +13.3 % | +3.5 % |
| cc | sg13g2_dfrbp_1 | fast | delay | 2 | +8.8 % | +8.2 % |
| cc | sg13g2_dfrbp_1 | fast | output slew | 2 | +1.3 % | +1.1 % |
| cc | sg13g2_dlhq_1 | fast | delay | 2 | +11.9 % | +11.7 % |
| cc | sg13g2_dlhq_1 | fast | output slew | 2 | +2.0 % | +1.6 % |
| cc | sg13g2_inv_1 | fast | pin capacitance | 2 | +17.4 % | +17.4 % |
| cc | sg13g2_nand2_1 | fast | pin capacitance | 4 | +21.2 % | +17.0 % |
| cc | sg13g2_dfrbp_1 | fast | pin capacitance | 4 | +54.8 % | +34.7 % |
| cc | sg13g2_dlhq_1 | fast | pin capacitance | 4 | +99.2 % | +60.1 % |
| cc | sg13g2_inv_1 | fast | leakage (per state) | 3 | -81.6 % | -47.3 % |
| cc | sg13g2_nand2_1 | fast | leakage (per state) | 5 | -81.6 % | -41.3 % |
| cc | sg13g2_dfrbp_1 | fast | leakage (per state) | 9 | -31.0 % | -24.5 % |
| cc | sg13g2_dlhq_1 | fast | leakage (per state) | 7 | -32.5 % | -14.6 % |

## All points (slew ns / load pF; constraints: data slew / clock slew)

| netlist | cell | corner | quantity | point | ours | kit | ours/kit | diff ps |
|---|---|---|---|---|---|---|---|---|
| schematic | sg13g2_inv_1 | typ | A->Y cell_rise | 0.0186/0.001 | 0.0211 ns | 0.0206 ns | 1.024 | +0.5 |
| schematic | sg13g2_inv_1 | typ | A->Y cell_fall | 0.0186/0.001 | 0.0201 ns | 0.0199 ns | 1.012 | +0.2 |
| schematic | sg13g2_inv_1 | typ | A->Y rise_transition | 0.0186/0.001 | 0.0129 ns | 0.0126 ns | 1.022 | +0.3 |
| schematic | sg13g2_inv_1 | typ | A->Y fall_transition | 0.0186/0.001 | 0.0105 ns | 0.0104 ns | 1.010 | +0.1 |
| schematic | sg13g2_inv_1 | typ | A->Y cell_rise | 0.0186/0.0234 | 0.0854 ns | 0.0849 ns | 1.005 | +0.5 |
| schematic | sg13g2_inv_1 | typ | A->Y cell_fall | 0.0186/0.0234 | 0.0725 ns | 0.0721 ns | 1.005 | +0.3 |
| schematic | sg13g2_inv_1 | typ | A->Y rise_transition | 0.0186/0.0234 | 0.1002 ns | 0.1009 ns | 0.994 | -0.6 |
| schematic | sg13g2_inv_1 | typ | A->Y fall_transition | 0.0186/0.0234 | 0.0745 ns | 0.0751 ns | 0.992 | -0.6 |
| schematic | sg13g2_inv_1 | typ | A->Y cell_rise | 0.0186/0.108 | 0.3185 ns | 0.3189 ns | 0.999 | -0.4 |
| schematic | sg13g2_inv_1 | typ | A->Y cell_fall | 0.0186/0.108 | 0.2580 ns | 0.2588 ns | 0.997 | -0.8 |
| schematic | sg13g2_inv_1 | typ | A->Y rise_transition | 0.0186/0.108 | 0.4383 ns | 0.4404 ns | 0.995 | -2.1 |
| schematic | sg13g2_inv_1 | typ | A->Y fall_transition | 0.0186/0.108 | 0.3254 ns | 0.3282 ns | 0.992 | -2.8 |
| schematic | sg13g2_inv_1 | typ | A->Y cell_rise | 0.0966/0.001 | 0.0397 ns | 0.0398 ns | 0.997 | -0.1 |
| schematic | sg13g2_inv_1 | typ | A->Y cell_fall | 0.0966/0.001 | 0.0395 ns | 0.0397 ns | 0.994 | -0.2 |
| schematic | sg13g2_inv_1 | typ | A->Y rise_transition | 0.0966/0.001 | 0.0290 ns | 0.0294 ns | 0.985 | -0.5 |
| schematic | sg13g2_inv_1 | typ | A->Y fall_transition | 0.0966/0.001 | 0.0252 ns | 0.0251 ns | 1.005 | +0.1 |
| schematic | sg13g2_inv_1 | typ | A->Y cell_rise | 0.0966/0.0234 | 0.1272 ns | 0.1274 ns | 0.998 | -0.2 |
| schematic | sg13g2_inv_1 | typ | A->Y cell_fall | 0.0966/0.0234 | 0.1179 ns | 0.1178 ns | 1.001 | +0.1 |
| schematic | sg13g2_inv_1 | typ | A->Y rise_transition | 0.0966/0.0234 | 0.1105 ns | 0.1102 ns | 1.003 | +0.4 |
| schematic | sg13g2_inv_1 | typ | A->Y fall_transition | 0.0966/0.0234 | 0.0894 ns | 0.0889 ns | 1.005 | +0.5 |
| schematic | sg13g2_inv_1 | typ | A->Y cell_rise | 0.0966/0.108 | 0.3634 ns | 0.3634 ns | 1.000 | -0.1 |
| schematic | sg13g2_inv_1 | typ | A->Y cell_fall | 0.0966/0.108 | 0.3102 ns | 0.3090 ns | 1.004 | +1.2 |
| schematic | sg13g2_inv_1 | typ | A->Y rise_transition | 0.0966/0.108 | 0.4386 ns | 0.4405 ns | 0.996 | -1.9 |
| schematic | sg13g2_inv_1 | typ | A->Y fall_transition | 0.0966/0.108 | 0.3278 ns | 0.3291 ns | 0.996 | -1.3 |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_rise | 0.0186/0.001 | 0.0242 ns | 0.0227 ns | 1.066 | +1.5 |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_fall | 0.0186/0.001 | 0.0320 ns | 0.0301 ns | 1.062 | +1.9 |
| schematic | sg13g2_nand2_1 | typ | A->Y rise_transition | 0.0186/0.001 | 0.0159 ns | 0.0143 ns | 1.107 | +1.5 |
| schematic | sg13g2_nand2_1 | typ | A->Y fall_transition | 0.0186/0.001 | 0.0209 ns | 0.0190 ns | 1.098 | +1.9 |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_rise | 0.0186/0.0234 | 0.0881 ns | 0.0869 ns | 1.015 | +1.3 |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_fall | 0.0186/0.0234 | 0.1255 ns | 0.1241 ns | 1.011 | +1.4 |
| schematic | sg13g2_nand2_1 | typ | A->Y rise_transition | 0.0186/0.0234 | 0.1036 ns | 0.1030 ns | 1.006 | +0.6 |
| schematic | sg13g2_nand2_1 | typ | A->Y fall_transition | 0.0186/0.0234 | 0.1407 ns | 0.1398 ns | 1.006 | +0.9 |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_rise | 0.0186/0.108 | 0.3210 ns | 0.3208 ns | 1.000 | +0.1 |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_fall | 0.0186/0.108 | 0.4693 ns | 0.4694 ns | 1.000 | -0.1 |
| schematic | sg13g2_nand2_1 | typ | A->Y rise_transition | 0.0186/0.108 | 0.4417 ns | 0.4426 ns | 0.998 | -0.9 |
| schematic | sg13g2_nand2_1 | typ | A->Y fall_transition | 0.0186/0.108 | 0.5984 ns | 0.6005 ns | 0.996 | -2.1 |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_rise | 0.0966/0.001 | 0.0456 ns | 0.0437 ns | 1.044 | +1.9 |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_fall | 0.0966/0.001 | 0.0555 ns | 0.0529 ns | 1.048 | +2.5 |
| schematic | sg13g2_nand2_1 | typ | A->Y rise_transition | 0.0966/0.001 | 0.0328 ns | 0.0318 ns | 1.032 | +1.0 |
| schematic | sg13g2_nand2_1 | typ | A->Y fall_transition | 0.0966/0.001 | 0.0362 ns | 0.0343 ns | 1.053 | +1.8 |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_rise | 0.0966/0.0234 | 0.1302 ns | 0.1295 ns | 1.005 | +0.7 |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_fall | 0.0966/0.0234 | 0.1676 ns | 0.1656 ns | 1.012 | +2.0 |
| schematic | sg13g2_nand2_1 | typ | A->Y rise_transition | 0.0966/0.0234 | 0.1134 ns | 0.1118 ns | 1.014 | +1.6 |
| schematic | sg13g2_nand2_1 | typ | A->Y fall_transition | 0.0966/0.0234 | 0.1491 ns | 0.1464 ns | 1.018 | +2.6 |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_rise | 0.0966/0.108 | 0.3661 ns | 0.3655 ns | 1.002 | +0.6 |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_fall | 0.0966/0.108 | 0.5135 ns | 0.5119 ns | 1.003 | +1.6 |
| schematic | sg13g2_nand2_1 | typ | A->Y rise_transition | 0.0966/0.108 | 0.4419 ns | 0.4427 ns | 0.998 | -0.8 |
| schematic | sg13g2_nand2_1 | typ | A->Y fall_transition | 0.0966/0.108 | 0.5984 ns | 0.6005 ns | 0.996 | -2.1 |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_rise | 0.0186/0.001 | 0.0285 ns | 0.0265 ns | 1.077 | +2.1 |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_fall | 0.0186/0.001 | 0.0378 ns | 0.0351 ns | 1.077 | +2.7 |
| schematic | sg13g2_nand2_1 | typ | B->Y rise_transition | 0.0186/0.001 | 0.0195 ns | 0.0176 ns | 1.110 | +1.9 |
| schematic | sg13g2_nand2_1 | typ | B->Y fall_transition | 0.0186/0.001 | 0.0201 ns | 0.0183 ns | 1.094 | +1.7 |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_rise | 0.0186/0.0234 | 0.0921 ns | 0.0902 ns | 1.021 | +1.9 |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_fall | 0.0186/0.0234 | 0.1303 ns | 0.1282 ns | 1.017 | +2.2 |
| schematic | sg13g2_nand2_1 | typ | B->Y rise_transition | 0.0186/0.0234 | 0.1080 ns | 0.1069 ns | 1.011 | +1.1 |
| schematic | sg13g2_nand2_1 | typ | B->Y fall_transition | 0.0186/0.0234 | 0.1407 ns | 0.1399 ns | 1.006 | +0.8 |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_rise | 0.0186/0.108 | 0.3252 ns | 0.3244 ns | 1.002 | +0.8 |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_fall | 0.0186/0.108 | 0.4740 ns | 0.4734 ns | 1.001 | +0.6 |
| schematic | sg13g2_nand2_1 | typ | B->Y rise_transition | 0.0186/0.108 | 0.4464 ns | 0.4467 ns | 0.999 | -0.3 |
| schematic | sg13g2_nand2_1 | typ | B->Y fall_transition | 0.0186/0.108 | 0.5984 ns | 0.6001 ns | 0.997 | -1.7 |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_rise | 0.0966/0.001 | 0.0547 ns | 0.0522 ns | 1.047 | +2.5 |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_fall | 0.0966/0.001 | 0.0632 ns | 0.0597 ns | 1.059 | +3.5 |
| schematic | sg13g2_nand2_1 | typ | B->Y rise_transition | 0.0966/0.001 | 0.0354 ns | 0.0343 ns | 1.033 | +1.1 |
| schematic | sg13g2_nand2_1 | typ | B->Y fall_transition | 0.0966/0.001 | 0.0292 ns | 0.0280 ns | 1.042 | +1.2 |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_rise | 0.0966/0.0234 | 0.1348 ns | 0.1335 ns | 1.010 | +1.3 |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_fall | 0.0966/0.0234 | 0.1677 ns | 0.1651 ns | 1.016 | +2.6 |
| schematic | sg13g2_nand2_1 | typ | B->Y rise_transition | 0.0966/0.0234 | 0.1173 ns | 0.1154 ns | 1.017 | +1.9 |
| schematic | sg13g2_nand2_1 | typ | B->Y fall_transition | 0.0966/0.0234 | 0.1456 ns | 0.1438 ns | 1.013 | +1.8 |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_rise | 0.0966/0.108 | 0.3703 ns | 0.3691 ns | 1.003 | +1.2 |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_fall | 0.0966/0.108 | 0.5132 ns | 0.5114 ns | 1.004 | +1.8 |
| schematic | sg13g2_nand2_1 | typ | B->Y rise_transition | 0.0966/0.108 | 0.4466 ns | 0.4482 ns | 0.996 | -1.6 |
| schematic | sg13g2_nand2_1 | typ | B->Y fall_transition | 0.0966/0.108 | 0.5984 ns | 0.6001 ns | 0.997 | -1.7 |
| schematic | sg13g2_dfrbp_1 | typ | CLK->Q cell_rise | 0.0966/0.0234 | 0.2871 ns | 0.2866 ns | 1.002 | +0.5 |
| schematic | sg13g2_dfrbp_1 | typ | CLK->Q cell_fall | 0.0966/0.0234 | 0.2554 ns | 0.2616 ns | 0.976 | -6.2 |
| schematic | sg13g2_dfrbp_1 | typ | CLK->Q rise_transition | 0.0966/0.0234 | 0.1026 ns | 0.1033 ns | 0.993 | -0.8 |
| schematic | sg13g2_dfrbp_1 | typ | CLK->Q fall_transition | 0.0966/0.0234 | 0.0781 ns | 0.0790 ns | 0.988 | -0.9 |
| schematic | sg13g2_dfrbp_1 | typ | setup rise | 0.51636/0.51636 | 0.1978 ns | 0.1859 ns | 1.064 | +11.9 |
| schematic | sg13g2_dfrbp_1 | typ | setup fall | 0.51636/0.51636 | 0.1815 ns | 0.1706 ns | 1.064 | +10.9 |
| schematic | sg13g2_dfrbp_1 | typ | hold rise | 0.51636/0.51636 | -0.1379 ns | -0.1375 ns | 1.003 | -0.4 |
| schematic | sg13g2_dfrbp_1 | typ | hold fall | 0.51636/0.51636 | -0.0884 ns | -0.0942 ns | 0.938 | +5.8 |
| schematic | sg13g2_dlhq_1 | typ | GATE->Q cell_rise | 0.0966/0.0234 | 0.2467 ns | 0.2509 ns | 0.983 | -4.3 |
| schematic | sg13g2_dlhq_1 | typ | GATE->Q cell_fall | 0.0966/0.0234 | 0.2422 ns | 0.2516 ns | 0.963 | -9.3 |
| schematic | sg13g2_dlhq_1 | typ | GATE->Q rise_transition | 0.0966/0.0234 | 0.1021 ns | 0.1028 ns | 0.994 | -0.7 |
| schematic | sg13g2_dlhq_1 | typ | GATE->Q fall_transition | 0.0966/0.0234 | 0.0780 ns | 0.0785 ns | 0.994 | -0.4 |
| schematic | sg13g2_dlhq_1 | typ | setup rise | 0.51636/0.51636 | 0.1930 ns | 0.1910 ns | 1.011 | +2.0 |
| schematic | sg13g2_dlhq_1 | typ | setup fall | 0.51636/0.51636 | 0.0341 ns | 0.0331 ns | 1.029 | +1.0 |
| schematic | sg13g2_dlhq_1 | typ | hold rise | 0.51636/0.51636 | -0.1669 ns | -0.1732 ns | 0.964 | +6.3 |
| schematic | sg13g2_dlhq_1 | typ | hold fall | 0.51636/0.51636 | -0.0219 ns | -0.0255 ns | 0.858 | +3.6 |
| schematic | sg13g2_inv_1 | typ | pin cap A rise | - | 2.95 fF | 2.92 fF | 1.012 |  |
| schematic | sg13g2_inv_1 | typ | pin cap A fall | - | 2.87 fF | 2.82 fF | 1.018 |  |
| schematic | sg13g2_nand2_1 | typ | pin cap A rise | - | 2.77 fF | 2.93 fF | 0.946 |  |
| schematic | sg13g2_nand2_1 | typ | pin cap A fall | - | 2.87 fF | 2.84 fF | 1.007 |  |
| schematic | sg13g2_nand2_1 | typ | pin cap B rise | - | 3.36 fF | 3.10 fF | 1.084 |  |
| schematic | sg13g2_nand2_1 | typ | pin cap B fall | - | 2.84 fF | 2.86 fF | 0.994 |  |
| schematic | sg13g2_dfrbp_1 | typ | pin cap CLK rise | - | 3.49 fF | 2.97 fF | 1.175 |  |
| schematic | sg13g2_dfrbp_1 | typ | pin cap CLK fall | - | 3.29 fF | 2.54 fF | 1.297 |  |
| schematic | sg13g2_dfrbp_1 | typ | pin cap D rise | - | 1.37 fF | 1.42 fF | 0.969 |  |
| schematic | sg13g2_dfrbp_1 | typ | pin cap D fall | - | 1.39 fF | 1.68 fF | 0.824 |  |
| schematic | sg13g2_dlhq_1 | typ | pin cap D rise | - | 2.74 fF | 2.31 fF | 1.186 |  |
| schematic | sg13g2_dlhq_1 | typ | pin cap D fall | - | 2.61 fF | 2.25 fF | 1.160 |  |
| schematic | sg13g2_dlhq_1 | typ | pin cap GATE rise | - | 3.16 fF | 2.58 fF | 1.223 |  |
| schematic | sg13g2_dlhq_1 | typ | pin cap GATE fall | - | 2.84 fF | 1.69 fF | 1.685 |  |
| schematic | sg13g2_inv_1 | typ | leakage A=0 | - | 40.7 pW | 43.5 pW | 0.934 |  |
| schematic | sg13g2_inv_1 | typ | leakage A=1 | - | 54.1 pW | 82.5 pW | 0.656 |  |
| schematic | sg13g2_inv_1 | typ | leakage mean (our states) | - | 47.4 pW | 63.0 pW | 0.752 |  |
| schematic | sg13g2_nand2_1 | typ | leakage A=0,B=0 | - | 47.2 pW | 49.1 pW | 0.962 |  |
| schematic | sg13g2_nand2_1 | typ | leakage A=0,B=1 | - | 40.7 pW | 67.8 pW | 0.600 |  |
| schematic | sg13g2_nand2_1 | typ | leakage A=1,B=0 | - | 38.3 pW | 43.4 pW | 0.884 |  |
| schematic | sg13g2_nand2_1 | typ | leakage A=1,B=1 | - | 108.2 pW | 164.8 pW | 0.657 |  |
| schematic | sg13g2_nand2_1 | typ | leakage mean (our states) | - | 58.6 pW | 81.2 pW | 0.721 |  |
| schematic | sg13g2_dfrbp_1 | typ | leakage CLK=0,D=0,Q=0 | - | 448.8 pW | 517.6 pW | 0.867 |  |
| schematic | sg13g2_dfrbp_1 | typ | leakage CLK=0,D=0,Q=1 | - | 577.0 pW | 652.1 pW | 0.885 |  |
| schematic | sg13g2_dfrbp_1 | typ | leakage CLK=0,D=1,Q=0 | - | 547.5 pW | 637.2 pW | 0.859 |  |
| schematic | sg13g2_dfrbp_1 | typ | leakage CLK=0,D=1,Q=1 | - | 540.3 pW | 630.5 pW | 0.857 |  |
| schematic | sg13g2_dfrbp_1 | typ | leakage CLK=1,D=0,Q=0 | - | 427.7 pW | 522.0 pW | 0.819 |  |
| schematic | sg13g2_dfrbp_1 | typ | leakage CLK=1,D=0,Q=1 | - | 534.9 pW | 638.6 pW | 0.838 |  |
| schematic | sg13g2_dfrbp_1 | typ | leakage CLK=1,D=1,Q=0 | - | 491.1 pW | 603.1 pW | 0.814 |  |
| schematic | sg13g2_dfrbp_1 | typ | leakage CLK=1,D=1,Q=1 | - | 533.5 pW | 649.1 pW | 0.822 |  |
| schematic | sg13g2_dfrbp_1 | typ | leakage mean (our states) | - | 512.6 pW | 606.3 pW | 0.845 |  |
| schematic | sg13g2_dlhq_1 | typ | leakage GATE=0,D=0,Q=0 | - | 332.5 pW | 353.8 pW | 0.940 |  |
| schematic | sg13g2_dlhq_1 | typ | leakage GATE=0,D=0,Q=1 | - | 317.4 pW | 339.7 pW | 0.934 |  |
| schematic | sg13g2_dlhq_1 | typ | leakage GATE=0,D=1,Q=0 | - | 377.7 pW | 417.2 pW | 0.905 |  |
| schematic | sg13g2_dlhq_1 | typ | leakage GATE=0,D=1,Q=1 | - | 311.4 pW | 350.0 pW | 0.890 |  |
| schematic | sg13g2_dlhq_1 | typ | leakage GATE=1,D=0,Q=0 | - | 335.4 pW | 381.8 pW | 0.878 |  |
| schematic | sg13g2_dlhq_1 | typ | leakage GATE=1,D=1,Q=1 | - | 304.9 pW | 368.7 pW | 0.827 |  |
| schematic | sg13g2_dlhq_1 | typ | leakage mean (our states) | - | 329.9 pW | 368.5 pW | 0.895 |  |
| schematic | sg13g2_inv_1 | slow | A->Y cell_rise | 0.0186/0.001 | 0.0290 ns | 0.0282 ns | 1.028 | +0.8 |
| schematic | sg13g2_inv_1 | slow | A->Y cell_fall | 0.0186/0.001 | 0.0281 ns | 0.0276 ns | 1.017 | +0.5 |
| schematic | sg13g2_inv_1 | slow | A->Y rise_transition | 0.0186/0.001 | 0.0180 ns | 0.0179 ns | 1.004 | +0.1 |
| schematic | sg13g2_inv_1 | slow | A->Y fall_transition | 0.0186/0.001 | 0.0150 ns | 0.0149 ns | 1.008 | +0.1 |
| schematic | sg13g2_inv_1 | slow | A->Y cell_rise | 0.0186/0.0234 | 0.1280 ns | 0.1281 ns | 0.999 | -0.1 |
| schematic | sg13g2_inv_1 | slow | A->Y cell_fall | 0.0186/0.0234 | 0.1127 ns | 0.1127 ns | 1.000 | -0.0 |
| schematic | sg13g2_inv_1 | slow | A->Y rise_transition | 0.0186/0.0234 | 0.1552 ns | 0.1562 ns | 0.993 | -1.1 |
| schematic | sg13g2_inv_1 | slow | A->Y fall_transition | 0.0186/0.0234 | 0.1235 ns | 0.1243 ns | 0.994 | -0.8 |
| schematic | sg13g2_inv_1 | slow | A->Y cell_rise | 0.0186/0.108 | 0.4931 ns | 0.4941 ns | 0.998 | -1.0 |
| schematic | sg13g2_inv_1 | slow | A->Y cell_fall | 0.0186/0.108 | 0.4229 ns | 0.4241 ns | 0.997 | -1.2 |
| schematic | sg13g2_inv_1 | slow | A->Y rise_transition | 0.0186/0.108 | 0.6777 ns | 0.6802 ns | 0.996 | -2.5 |
| schematic | sg13g2_inv_1 | slow | A->Y fall_transition | 0.0186/0.108 | 0.5400 ns | 0.5431 ns | 0.994 | -3.1 |
| schematic | sg13g2_inv_1 | slow | A->Y cell_rise | 0.0966/0.001 | 0.0558 ns | 0.0555 ns | 1.006 | +0.3 |
| schematic | sg13g2_inv_1 | slow | A->Y cell_fall | 0.0966/0.001 | 0.0551 ns | 0.0547 ns | 1.006 | +0.3 |
| schematic | sg13g2_inv_1 | slow | A->Y rise_transition | 0.0966/0.001 | 0.0349 ns | 0.0351 ns | 0.994 | -0.2 |
| schematic | sg13g2_inv_1 | slow | A->Y fall_transition | 0.0966/0.001 | 0.0314 ns | 0.0316 ns | 0.994 | -0.2 |
| schematic | sg13g2_inv_1 | slow | A->Y cell_rise | 0.0966/0.0234 | 0.1737 ns | 0.1722 ns | 1.009 | +1.5 |
| schematic | sg13g2_inv_1 | slow | A->Y cell_fall | 0.0966/0.0234 | 0.1633 ns | 0.1622 ns | 1.007 | +1.1 |
| schematic | sg13g2_inv_1 | slow | A->Y rise_transition | 0.0966/0.0234 | 0.1602 ns | 0.1593 ns | 1.006 | +0.9 |
| schematic | sg13g2_inv_1 | slow | A->Y fall_transition | 0.0966/0.0234 | 0.1334 ns | 0.1316 ns | 1.014 | +1.8 |
| schematic | sg13g2_inv_1 | slow | A->Y cell_rise | 0.0966/0.108 | 0.5397 ns | 0.5387 ns | 1.002 | +0.9 |
| schematic | sg13g2_inv_1 | slow | A->Y cell_fall | 0.0966/0.108 | 0.4759 ns | 0.4744 ns | 1.003 | +1.5 |
| schematic | sg13g2_inv_1 | slow | A->Y rise_transition | 0.0966/0.108 | 0.6777 ns | 0.6805 ns | 0.996 | -2.8 |
| schematic | sg13g2_inv_1 | slow | A->Y fall_transition | 0.0966/0.108 | 0.5400 ns | 0.5440 ns | 0.993 | -4.0 |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_rise | 0.0186/0.001 | 0.0338 ns | 0.0314 ns | 1.073 | +2.3 |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_fall | 0.0186/0.001 | 0.0478 ns | 0.0446 ns | 1.072 | +3.2 |
| schematic | sg13g2_nand2_1 | slow | A->Y rise_transition | 0.0186/0.001 | 0.0230 ns | 0.0209 ns | 1.100 | +2.1 |
| schematic | sg13g2_nand2_1 | slow | A->Y fall_transition | 0.0186/0.001 | 0.0332 ns | 0.0302 ns | 1.098 | +3.0 |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_rise | 0.0186/0.0234 | 0.1323 ns | 0.1310 ns | 1.010 | +1.3 |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_fall | 0.0186/0.0234 | 0.2015 ns | 0.1994 ns | 1.011 | +2.1 |
| schematic | sg13g2_nand2_1 | slow | A->Y rise_transition | 0.0186/0.0234 | 0.1606 ns | 0.1591 ns | 1.009 | +1.5 |
| schematic | sg13g2_nand2_1 | slow | A->Y fall_transition | 0.0186/0.0234 | 0.2327 ns | 0.2304 ns | 1.010 | +2.2 |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_rise | 0.0186/0.108 | 0.4809 ns | 0.4970 ns | 0.968 | -16.1 |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_fall | 0.0186/0.108 | 0.7726 ns | 0.7718 ns | 1.001 | +0.8 |
| schematic | sg13g2_nand2_1 | slow | A->Y rise_transition | 0.0186/0.108 | 0.6832 ns | 0.6834 ns | 1.000 | -0.3 |
| schematic | sg13g2_nand2_1 | slow | A->Y fall_transition | 0.0186/0.108 | 0.9873 ns | 0.9888 ns | 0.998 | -1.5 |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_rise | 0.0966/0.001 | 0.0634 ns | 0.0604 ns | 1.050 | +3.0 |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_fall | 0.0966/0.001 | 0.0776 ns | 0.0735 ns | 1.056 | +4.1 |
| schematic | sg13g2_nand2_1 | slow | A->Y rise_transition | 0.0966/0.001 | 0.0397 ns | 0.0377 ns | 1.054 | +2.0 |
| schematic | sg13g2_nand2_1 | slow | A->Y fall_transition | 0.0966/0.001 | 0.0479 ns | 0.0453 ns | 1.057 | +2.6 |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_rise | 0.0966/0.0234 | 0.1782 ns | 0.1753 ns | 1.017 | +3.0 |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_fall | 0.0966/0.0234 | 0.2452 ns | 0.2409 ns | 1.018 | +4.2 |
| schematic | sg13g2_nand2_1 | slow | A->Y rise_transition | 0.0966/0.0234 | 0.1653 ns | 0.1622 ns | 1.019 | +3.1 |
| schematic | sg13g2_nand2_1 | slow | A->Y fall_transition | 0.0966/0.0234 | 0.2359 ns | 0.2321 ns | 1.017 | +3.9 |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_rise | 0.0966/0.108 | 0.5349 ns | 0.5420 ns | 0.987 | -7.2 |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_fall | 0.0966/0.108 | 0.8170 ns | 0.8144 ns | 1.003 | +2.6 |
| schematic | sg13g2_nand2_1 | slow | A->Y rise_transition | 0.0966/0.108 | 0.6832 ns | 0.6840 ns | 0.999 | -0.8 |
| schematic | sg13g2_nand2_1 | slow | A->Y fall_transition | 0.0966/0.108 | 0.9873 ns | 0.9890 ns | 0.998 | -1.7 |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_rise | 0.0186/0.001 | 0.0397 ns | 0.0368 ns | 1.081 | +3.0 |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_fall | 0.0186/0.001 | 0.0569 ns | 0.0522 ns | 1.091 | +4.7 |
| schematic | sg13g2_nand2_1 | slow | B->Y rise_transition | 0.0186/0.001 | 0.0287 ns | 0.0260 ns | 1.104 | +2.7 |
| schematic | sg13g2_nand2_1 | slow | B->Y fall_transition | 0.0186/0.001 | 0.0329 ns | 0.0299 ns | 1.098 | +2.9 |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_rise | 0.0186/0.0234 | 0.1386 ns | 0.1361 ns | 1.018 | +2.5 |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_fall | 0.0186/0.0234 | 0.2097 ns | 0.2058 ns | 1.019 | +4.0 |
| schematic | sg13g2_nand2_1 | slow | B->Y rise_transition | 0.0186/0.0234 | 0.1671 ns | 0.1647 ns | 1.014 | +2.4 |
| schematic | sg13g2_nand2_1 | slow | B->Y fall_transition | 0.0186/0.0234 | 0.2327 ns | 0.2306 ns | 1.009 | +2.1 |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_rise | 0.0186/0.108 | 0.4871 ns | 0.5025 ns | 0.969 | -15.5 |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_fall | 0.0186/0.108 | 0.7807 ns | 0.7780 ns | 1.003 | +2.7 |
| schematic | sg13g2_nand2_1 | slow | B->Y rise_transition | 0.0186/0.108 | 0.6901 ns | 0.6894 ns | 1.001 | +0.7 |
| schematic | sg13g2_nand2_1 | slow | B->Y fall_transition | 0.0186/0.108 | 0.9873 ns | 0.9888 ns | 0.999 | -1.4 |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_rise | 0.0966/0.001 | 0.0739 ns | 0.0701 ns | 1.054 | +3.8 |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_fall | 0.0966/0.001 | 0.0900 ns | 0.0840 ns | 1.071 | +6.0 |
| schematic | sg13g2_nand2_1 | slow | B->Y rise_transition | 0.0966/0.001 | 0.0431 ns | 0.0409 ns | 1.054 | +2.2 |
| schematic | sg13g2_nand2_1 | slow | B->Y fall_transition | 0.0966/0.001 | 0.0407 ns | 0.0384 ns | 1.062 | +2.4 |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_rise | 0.0966/0.0234 | 0.1847 ns | 0.1807 ns | 1.022 | +4.0 |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_fall | 0.0966/0.0234 | 0.2516 ns | 0.2460 ns | 1.023 | +5.6 |
| schematic | sg13g2_nand2_1 | slow | B->Y rise_transition | 0.0966/0.0234 | 0.1714 ns | 0.1675 ns | 1.023 | +3.9 |
| schematic | sg13g2_nand2_1 | slow | B->Y fall_transition | 0.0966/0.0234 | 0.2346 ns | 0.2315 ns | 1.013 | +3.0 |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_rise | 0.0966/0.108 | 0.5412 ns | 0.5474 ns | 0.989 | -6.2 |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_fall | 0.0966/0.108 | 0.8233 ns | 0.8192 ns | 1.005 | +4.1 |
| schematic | sg13g2_nand2_1 | slow | B->Y rise_transition | 0.0966/0.108 | 0.6901 ns | 0.6895 ns | 1.001 | +0.6 |
| schematic | sg13g2_nand2_1 | slow | B->Y fall_transition | 0.0966/0.108 | 0.9873 ns | 0.9888 ns | 0.999 | -1.4 |
| schematic | sg13g2_dfrbp_1 | slow | CLK->Q cell_rise | 0.0966/0.0234 | 0.4322 ns | 0.4291 ns | 1.007 | +3.1 |
| schematic | sg13g2_dfrbp_1 | slow | CLK->Q cell_fall | 0.0966/0.0234 | 0.3911 ns | 0.3983 ns | 0.982 | -7.2 |
| schematic | sg13g2_dfrbp_1 | slow | CLK->Q rise_transition | 0.0966/0.0234 | 0.1588 ns | 0.1601 ns | 0.992 | -1.3 |
| schematic | sg13g2_dfrbp_1 | slow | CLK->Q fall_transition | 0.0966/0.0234 | 0.1290 ns | 0.1301 ns | 0.992 | -1.1 |
| schematic | sg13g2_dlhq_1 | slow | GATE->Q cell_rise | 0.0966/0.0234 | 0.3728 ns | 0.3773 ns | 0.988 | -4.5 |
| schematic | sg13g2_dlhq_1 | slow | GATE->Q cell_fall | 0.0966/0.0234 | 0.3719 ns | 0.3845 ns | 0.967 | -12.6 |
| schematic | sg13g2_dlhq_1 | slow | GATE->Q rise_transition | 0.0966/0.0234 | 0.1581 ns | 0.1590 ns | 0.995 | -0.8 |
| schematic | sg13g2_dlhq_1 | slow | GATE->Q fall_transition | 0.0966/0.0234 | 0.1287 ns | 0.1292 ns | 0.996 | -0.5 |
| schematic | sg13g2_inv_1 | slow | pin cap A rise | - | 2.67 fF | 2.76 fF | 0.967 |  |
| schematic | sg13g2_inv_1 | slow | pin cap A fall | - | 2.60 fF | 2.65 fF | 0.984 |  |
| schematic | sg13g2_nand2_1 | slow | pin cap A rise | - | 2.54 fF | 2.77 fF | 0.915 |  |
| schematic | sg13g2_nand2_1 | slow | pin cap A fall | - | 2.61 fF | 2.67 fF | 0.976 |  |
| schematic | sg13g2_nand2_1 | slow | pin cap B rise | - | 3.08 fF | 2.88 fF | 1.067 |  |
| schematic | sg13g2_nand2_1 | slow | pin cap B fall | - | 2.59 fF | 2.69 fF | 0.963 |  |
| schematic | sg13g2_dfrbp_1 | slow | pin cap CLK rise | - | 2.94 fF | 2.79 fF | 1.054 |  |
| schematic | sg13g2_dfrbp_1 | slow | pin cap CLK fall | - | 2.82 fF | 2.36 fF | 1.199 |  |
| schematic | sg13g2_dfrbp_1 | slow | pin cap D rise | - | 1.21 fF | 1.34 fF | 0.902 |  |
| schematic | sg13g2_dfrbp_1 | slow | pin cap D fall | - | 1.24 fF | 1.59 fF | 0.780 |  |
| schematic | sg13g2_dlhq_1 | slow | pin cap D rise | - | 2.27 fF | 2.17 fF | 1.047 |  |
| schematic | sg13g2_dlhq_1 | slow | pin cap D fall | - | 2.19 fF | 2.10 fF | 1.042 |  |
| schematic | sg13g2_dlhq_1 | slow | pin cap GATE rise | - | 2.60 fF | 2.42 fF | 1.076 |  |
| schematic | sg13g2_dlhq_1 | slow | pin cap GATE fall | - | 2.43 fF | 1.55 fF | 1.567 |  |
| schematic | sg13g2_inv_1 | slow | leakage A=0 | - | 133.0 pW | 135.3 pW | 0.983 |  |
| schematic | sg13g2_inv_1 | slow | leakage A=1 | - | 470.8 pW | 477.8 pW | 0.985 |  |
| schematic | sg13g2_inv_1 | slow | leakage mean (our states) | - | 301.9 pW | 306.5 pW | 0.985 |  |
| schematic | sg13g2_nand2_1 | slow | leakage A=0,B=0 | - | 44.0 pW | 45.5 pW | 0.967 |  |
| schematic | sg13g2_nand2_1 | slow | leakage A=0,B=1 | - | 133.0 pW | 139.4 pW | 0.954 |  |
| schematic | sg13g2_nand2_1 | slow | leakage A=1,B=0 | - | 120.6 pW | 124.4 pW | 0.969 |  |
| schematic | sg13g2_nand2_1 | slow | leakage A=1,B=1 | - | 941.5 pW | 955.4 pW | 0.986 |  |
| schematic | sg13g2_nand2_1 | slow | leakage mean (our states) | - | 309.8 pW | 316.2 pW | 0.980 |  |
| schematic | sg13g2_dfrbp_1 | slow | leakage CLK=0,D=0,Q=0 | - | 2358.9 pW | 2393.3 pW | 0.986 |  |
| schematic | sg13g2_dfrbp_1 | slow | leakage CLK=0,D=0,Q=1 | - | 3137.8 pW | 3177.0 pW | 0.988 |  |
| schematic | sg13g2_dfrbp_1 | slow | leakage CLK=0,D=1,Q=0 | - | 2991.8 pW | 3035.9 pW | 0.985 |  |
| schematic | sg13g2_dfrbp_1 | slow | leakage CLK=0,D=1,Q=1 | - | 2893.6 pW | 2937.8 pW | 0.985 |  |
| schematic | sg13g2_dfrbp_1 | slow | leakage CLK=1,D=0,Q=0 | - | 2258.5 pW | 2297.7 pW | 0.983 |  |
| schematic | sg13g2_dfrbp_1 | slow | leakage CLK=1,D=0,Q=1 | - | 2854.7 pW | 2901.1 pW | 0.984 |  |
| schematic | sg13g2_dfrbp_1 | slow | leakage CLK=1,D=1,Q=0 | - | 2754.1 pW | 2800.3 pW | 0.984 |  |
| schematic | sg13g2_dfrbp_1 | slow | leakage CLK=1,D=1,Q=1 | - | 2989.6 pW | 3038.2 pW | 0.984 |  |
| schematic | sg13g2_dfrbp_1 | slow | leakage mean (our states) | - | 2779.9 pW | 2822.7 pW | 0.985 |  |
| schematic | sg13g2_dlhq_1 | slow | leakage GATE=0,D=0,Q=0 | - | 1631.6 pW | 1648.8 pW | 0.990 |  |
| schematic | sg13g2_dlhq_1 | slow | leakage GATE=0,D=0,Q=1 | - | 1374.7 pW | 1392.4 pW | 0.987 |  |
| schematic | sg13g2_dlhq_1 | slow | leakage GATE=0,D=1,Q=0 | - | 2103.7 pW | 2124.8 pW | 0.990 |  |
| schematic | sg13g2_dlhq_1 | slow | leakage GATE=0,D=1,Q=1 | - | 1545.6 pW | 1565.7 pW | 0.987 |  |
| schematic | sg13g2_dlhq_1 | slow | leakage GATE=1,D=0,Q=0 | - | 1835.3 pW | 1857.0 pW | 0.988 |  |
| schematic | sg13g2_dlhq_1 | slow | leakage GATE=1,D=1,Q=1 | - | 1590.0 pW | 1614.8 pW | 0.985 |  |
| schematic | sg13g2_dlhq_1 | slow | leakage mean (our states) | - | 1680.2 pW | 1700.6 pW | 0.988 |  |
| schematic | sg13g2_inv_1 | fast | A->Y cell_rise | 0.0186/0.001 | 0.0152 ns | 0.0151 ns | 1.008 | +0.1 |
| schematic | sg13g2_inv_1 | fast | A->Y cell_fall | 0.0186/0.001 | 0.0150 ns | 0.0149 ns | 1.007 | +0.1 |
| schematic | sg13g2_inv_1 | fast | A->Y rise_transition | 0.0186/0.001 | 0.0100 ns | 0.0099 ns | 1.011 | +0.1 |
| schematic | sg13g2_inv_1 | fast | A->Y fall_transition | 0.0186/0.001 | 0.0085 ns | 0.0084 ns | 1.009 | +0.1 |
| schematic | sg13g2_inv_1 | fast | A->Y cell_rise | 0.0186/0.0234 | 0.0579 ns | 0.0574 ns | 1.009 | +0.5 |
| schematic | sg13g2_inv_1 | fast | A->Y cell_fall | 0.0186/0.0234 | 0.0520 ns | 0.0516 ns | 1.007 | +0.4 |
| schematic | sg13g2_inv_1 | fast | A->Y rise_transition | 0.0186/0.0234 | 0.0645 ns | 0.0648 ns | 0.996 | -0.3 |
| schematic | sg13g2_inv_1 | fast | A->Y fall_transition | 0.0186/0.0234 | 0.0516 ns | 0.0519 ns | 0.994 | -0.3 |
| schematic | sg13g2_inv_1 | fast | A->Y cell_rise | 0.0186/0.108 | 0.2059 ns | 0.2062 ns | 0.998 | -0.4 |
| schematic | sg13g2_inv_1 | fast | A->Y cell_fall | 0.0186/0.108 | 0.1758 ns | 0.1766 ns | 0.995 | -0.8 |
| schematic | sg13g2_inv_1 | fast | A->Y rise_transition | 0.0186/0.108 | 0.2809 ns | 0.2829 ns | 0.993 | -2.0 |
| schematic | sg13g2_inv_1 | fast | A->Y fall_transition | 0.0186/0.108 | 0.2230 ns | 0.2255 ns | 0.989 | -2.5 |
| schematic | sg13g2_inv_1 | fast | A->Y cell_rise | 0.0966/0.001 | 0.0268 ns | 0.0270 ns | 0.990 | -0.3 |
| schematic | sg13g2_inv_1 | fast | A->Y cell_fall | 0.0966/0.001 | 0.0280 ns | 0.0281 ns | 0.999 | -0.0 |
| schematic | sg13g2_inv_1 | fast | A->Y rise_transition | 0.0966/0.001 | 0.0233 ns | 0.0233 ns | 0.997 | -0.1 |
| schematic | sg13g2_inv_1 | fast | A->Y fall_transition | 0.0966/0.001 | 0.0208 ns | 0.0213 ns | 0.978 | -0.5 |
| schematic | sg13g2_inv_1 | fast | A->Y cell_rise | 0.0966/0.0234 | 0.0938 ns | 0.0938 ns | 1.000 | +0.0 |
| schematic | sg13g2_inv_1 | fast | A->Y cell_fall | 0.0966/0.0234 | 0.0897 ns | 0.0893 ns | 1.004 | +0.3 |
| schematic | sg13g2_inv_1 | fast | A->Y rise_transition | 0.0966/0.0234 | 0.0799 ns | 0.0804 ns | 0.995 | -0.4 |
| schematic | sg13g2_inv_1 | fast | A->Y fall_transition | 0.0966/0.0234 | 0.0689 ns | 0.0692 ns | 0.995 | -0.3 |
| schematic | sg13g2_inv_1 | fast | A->Y cell_rise | 0.0966/0.108 | 0.2496 ns | 0.2487 ns | 1.003 | +0.9 |
| schematic | sg13g2_inv_1 | fast | A->Y cell_fall | 0.0966/0.108 | 0.2252 ns | 0.2233 ns | 1.008 | +1.9 |
| schematic | sg13g2_inv_1 | fast | A->Y rise_transition | 0.0966/0.108 | 0.2839 ns | 0.2843 ns | 0.999 | -0.4 |
| schematic | sg13g2_inv_1 | fast | A->Y fall_transition | 0.0966/0.108 | 0.2288 ns | 0.2289 ns | 0.999 | -0.1 |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_rise | 0.0186/0.001 | 0.0175 ns | 0.0167 ns | 1.052 | +0.9 |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_fall | 0.0186/0.001 | 0.0237 ns | 0.0225 ns | 1.053 | +1.2 |
| schematic | sg13g2_nand2_1 | fast | A->Y rise_transition | 0.0186/0.001 | 0.0117 ns | 0.0109 ns | 1.076 | +0.8 |
| schematic | sg13g2_nand2_1 | fast | A->Y fall_transition | 0.0186/0.001 | 0.0157 ns | 0.0146 ns | 1.074 | +1.1 |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_rise | 0.0186/0.0234 | 0.0597 ns | 0.0587 ns | 1.016 | +1.0 |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_fall | 0.0186/0.0234 | 0.0889 ns | 0.0879 ns | 1.011 | +1.0 |
| schematic | sg13g2_nand2_1 | fast | A->Y rise_transition | 0.0186/0.0234 | 0.0665 ns | 0.0661 ns | 1.006 | +0.4 |
| schematic | sg13g2_nand2_1 | fast | A->Y fall_transition | 0.0186/0.0234 | 0.0986 ns | 0.0982 ns | 1.004 | +0.3 |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_rise | 0.0186/0.108 | 0.2076 ns | 0.2075 ns | 1.000 | +0.1 |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_fall | 0.0186/0.108 | 0.3247 ns | 0.3249 ns | 0.999 | -0.3 |
| schematic | sg13g2_nand2_1 | fast | A->Y rise_transition | 0.0186/0.108 | 0.2830 ns | 0.2842 ns | 0.996 | -1.3 |
| schematic | sg13g2_nand2_1 | fast | A->Y fall_transition | 0.0186/0.108 | 0.4193 ns | 0.4212 ns | 0.995 | -2.0 |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_rise | 0.0966/0.001 | 0.0309 ns | 0.0296 ns | 1.042 | +1.2 |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_fall | 0.0966/0.001 | 0.0407 ns | 0.0388 ns | 1.049 | +1.9 |
| schematic | sg13g2_nand2_1 | fast | A->Y rise_transition | 0.0966/0.001 | 0.0265 ns | 0.0255 ns | 1.038 | +1.0 |
| schematic | sg13g2_nand2_1 | fast | A->Y fall_transition | 0.0966/0.001 | 0.0295 ns | 0.0283 ns | 1.043 | +1.2 |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_rise | 0.0966/0.0234 | 0.0959 ns | 0.0955 ns | 1.005 | +0.5 |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_fall | 0.0966/0.0234 | 0.1262 ns | 0.1248 ns | 1.011 | +1.4 |
| schematic | sg13g2_nand2_1 | fast | A->Y rise_transition | 0.0966/0.0234 | 0.0816 ns | 0.0812 ns | 1.005 | +0.4 |
| schematic | sg13g2_nand2_1 | fast | A->Y fall_transition | 0.0966/0.0234 | 0.1106 ns | 0.1093 ns | 1.013 | +1.4 |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_rise | 0.0966/0.108 | 0.2514 ns | 0.2501 ns | 1.005 | +1.3 |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_fall | 0.0966/0.108 | 0.3665 ns | 0.3644 ns | 1.006 | +2.0 |
| schematic | sg13g2_nand2_1 | fast | A->Y rise_transition | 0.0966/0.108 | 0.2859 ns | 0.2856 ns | 1.001 | +0.3 |
| schematic | sg13g2_nand2_1 | fast | A->Y fall_transition | 0.0966/0.108 | 0.4204 ns | 0.4229 ns | 0.994 | -2.5 |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_rise | 0.0186/0.001 | 0.0208 ns | 0.0196 ns | 1.059 | +1.2 |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_fall | 0.0186/0.001 | 0.0273 ns | 0.0256 ns | 1.067 | +1.7 |
| schematic | sg13g2_nand2_1 | fast | B->Y rise_transition | 0.0186/0.001 | 0.0142 ns | 0.0131 ns | 1.078 | +1.0 |
| schematic | sg13g2_nand2_1 | fast | B->Y fall_transition | 0.0186/0.001 | 0.0146 ns | 0.0136 ns | 1.076 | +1.0 |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_rise | 0.0186/0.0234 | 0.0622 ns | 0.0609 ns | 1.021 | +1.3 |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_fall | 0.0186/0.0234 | 0.0916 ns | 0.0902 ns | 1.015 | +1.3 |
| schematic | sg13g2_nand2_1 | fast | B->Y rise_transition | 0.0186/0.0234 | 0.0697 ns | 0.0690 ns | 1.010 | +0.7 |
| schematic | sg13g2_nand2_1 | fast | B->Y fall_transition | 0.0186/0.0234 | 0.0986 ns | 0.0982 ns | 1.004 | +0.4 |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_rise | 0.0186/0.108 | 0.2102 ns | 0.2099 ns | 1.002 | +0.4 |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_fall | 0.0186/0.108 | 0.3272 ns | 0.3271 ns | 1.000 | +0.1 |
| schematic | sg13g2_nand2_1 | fast | B->Y rise_transition | 0.0186/0.108 | 0.2863 ns | 0.2872 ns | 0.997 | -1.0 |
| schematic | sg13g2_nand2_1 | fast | B->Y fall_transition | 0.0186/0.108 | 0.4193 ns | 0.4212 ns | 0.995 | -2.0 |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_rise | 0.0966/0.001 | 0.0385 ns | 0.0366 ns | 1.051 | +1.9 |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_fall | 0.0966/0.001 | 0.0445 ns | 0.0418 ns | 1.065 | +2.7 |
| schematic | sg13g2_nand2_1 | fast | B->Y rise_transition | 0.0966/0.001 | 0.0294 ns | 0.0284 ns | 1.037 | +1.0 |
| schematic | sg13g2_nand2_1 | fast | B->Y fall_transition | 0.0966/0.001 | 0.0245 ns | 0.0235 ns | 1.044 | +1.0 |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_rise | 0.0966/0.0234 | 0.0993 ns | 0.0985 ns | 1.008 | +0.8 |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_fall | 0.0966/0.0234 | 0.1221 ns | 0.1202 ns | 1.015 | +1.8 |
| schematic | sg13g2_nand2_1 | fast | B->Y rise_transition | 0.0966/0.0234 | 0.0843 ns | 0.0837 ns | 1.007 | +0.6 |
| schematic | sg13g2_nand2_1 | fast | B->Y fall_transition | 0.0966/0.0234 | 0.1058 ns | 0.1050 ns | 1.007 | +0.7 |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_rise | 0.0966/0.108 | 0.2541 ns | 0.2524 ns | 1.006 | +1.6 |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_fall | 0.0966/0.108 | 0.3611 ns | 0.3596 ns | 1.004 | +1.5 |
| schematic | sg13g2_nand2_1 | fast | B->Y rise_transition | 0.0966/0.108 | 0.2892 ns | 0.2886 ns | 1.002 | +0.6 |
| schematic | sg13g2_nand2_1 | fast | B->Y fall_transition | 0.0966/0.108 | 0.4200 ns | 0.4214 ns | 0.997 | -1.4 |
| schematic | sg13g2_dfrbp_1 | fast | CLK->Q cell_rise | 0.0966/0.0234 | 0.1942 ns | 0.1949 ns | 0.996 | -0.7 |
| schematic | sg13g2_dfrbp_1 | fast | CLK->Q cell_fall | 0.0966/0.0234 | 0.1781 ns | 0.1824 ns | 0.976 | -4.4 |
| schematic | sg13g2_dfrbp_1 | fast | CLK->Q rise_transition | 0.0966/0.0234 | 0.0659 ns | 0.0666 ns | 0.990 | -0.7 |
| schematic | sg13g2_dfrbp_1 | fast | CLK->Q fall_transition | 0.0966/0.0234 | 0.0536 ns | 0.0542 ns | 0.990 | -0.6 |
| schematic | sg13g2_dlhq_1 | fast | GATE->Q cell_rise | 0.0966/0.0234 | 0.1671 ns | 0.1704 ns | 0.981 | -3.3 |
| schematic | sg13g2_dlhq_1 | fast | GATE->Q cell_fall | 0.0966/0.0234 | 0.1678 ns | 0.1741 ns | 0.964 | -6.3 |
| schematic | sg13g2_dlhq_1 | fast | GATE->Q rise_transition | 0.0966/0.0234 | 0.0658 ns | 0.0663 ns | 0.991 | -0.6 |
| schematic | sg13g2_dlhq_1 | fast | GATE->Q fall_transition | 0.0966/0.0234 | 0.0534 ns | 0.0537 ns | 0.994 | -0.3 |
| schematic | sg13g2_inv_1 | fast | pin cap A rise | - | 3.34 fF | 3.10 fF | 1.076 |  |
| schematic | sg13g2_inv_1 | fast | pin cap A fall | - | 3.24 fF | 3.01 fF | 1.073 |  |
| schematic | sg13g2_nand2_1 | fast | pin cap A rise | - | 3.05 fF | 3.09 fF | 0.988 |  |
| schematic | sg13g2_nand2_1 | fast | pin cap A fall | - | 3.23 fF | 3.06 fF | 1.058 |  |
| schematic | sg13g2_nand2_1 | fast | pin cap B rise | - | 3.67 fF | 3.34 fF | 1.100 |  |
| schematic | sg13g2_nand2_1 | fast | pin cap B fall | - | 3.20 fF | 3.05 fF | 1.046 |  |
| schematic | sg13g2_dfrbp_1 | fast | pin cap CLK rise | - | 4.15 fF | 3.19 fF | 1.299 |  |
| schematic | sg13g2_dfrbp_1 | fast | pin cap CLK fall | - | 3.96 fF | 2.76 fF | 1.432 |  |
| schematic | sg13g2_dfrbp_1 | fast | pin cap D rise | - | 1.59 fF | 1.51 fF | 1.057 |  |
| schematic | sg13g2_dfrbp_1 | fast | pin cap D fall | - | 1.62 fF | 1.80 fF | 0.901 |  |
| schematic | sg13g2_dlhq_1 | fast | pin cap D rise | - | 3.31 fF | 2.49 fF | 1.331 |  |
| schematic | sg13g2_dlhq_1 | fast | pin cap D fall | - | 3.22 fF | 2.45 fF | 1.314 |  |
| schematic | sg13g2_dlhq_1 | fast | pin cap GATE rise | - | 3.75 fF | 2.79 fF | 1.341 |  |
| schematic | sg13g2_dlhq_1 | fast | pin cap GATE fall | - | 3.41 fF | 1.84 fF | 1.854 |  |
| schematic | sg13g2_inv_1 | fast | leakage A=0 | - | 75.6 pW | 79.0 pW | 0.956 |  |
| schematic | sg13g2_inv_1 | fast | leakage A=1 | - | 29.1 pW | 157.9 pW | 0.184 |  |
| schematic | sg13g2_inv_1 | fast | leakage mean (our states) | - | 52.3 pW | 118.5 pW | 0.441 |  |
| schematic | sg13g2_nand2_1 | fast | leakage A=0,B=0 | - | 139.4 pW | 141.9 pW | 0.983 |  |
| schematic | sg13g2_nand2_1 | fast | leakage A=0,B=1 | - | 75.6 pW | 201.2 pW | 0.376 |  |
| schematic | sg13g2_nand2_1 | fast | leakage A=1,B=0 | - | 73.7 pW | 79.8 pW | 0.924 |  |
| schematic | sg13g2_nand2_1 | fast | leakage A=1,B=1 | - | 58.1 pW | 315.7 pW | 0.184 |  |
| schematic | sg13g2_nand2_1 | fast | leakage mean (our states) | - | 86.7 pW | 184.6 pW | 0.470 |  |
| schematic | sg13g2_dfrbp_1 | fast | leakage CLK=0,D=0,Q=0 | - | 910.3 pW | 1113.7 pW | 0.817 |  |
| schematic | sg13g2_dfrbp_1 | fast | leakage CLK=0,D=0,Q=1 | - | 1008.6 pW | 1220.1 pW | 0.827 |  |
| schematic | sg13g2_dfrbp_1 | fast | leakage CLK=0,D=1,Q=0 | - | 952.0 pW | 1221.9 pW | 0.779 |  |
| schematic | sg13g2_dfrbp_1 | fast | leakage CLK=0,D=1,Q=1 | - | 986.8 pW | 1258.0 pW | 0.784 |  |
| schematic | sg13g2_dfrbp_1 | fast | leakage CLK=1,D=0,Q=0 | - | 842.3 pW | 1170.6 pW | 0.720 |  |
| schematic | sg13g2_dfrbp_1 | fast | leakage CLK=1,D=0,Q=1 | - | 916.2 pW | 1257.6 pW | 0.729 |  |
| schematic | sg13g2_dfrbp_1 | fast | leakage CLK=1,D=1,Q=0 | - | 871.6 pW | 1262.3 pW | 0.690 |  |
| schematic | sg13g2_dfrbp_1 | fast | leakage CLK=1,D=1,Q=1 | - | 905.6 pW | 1302.5 pW | 0.695 |  |
| schematic | sg13g2_dfrbp_1 | fast | leakage mean (our states) | - | 924.2 pW | 1225.8 pW | 0.754 |  |
| schematic | sg13g2_dlhq_1 | fast | leakage GATE=0,D=0,Q=0 | - | 743.5 pW | 769.2 pW | 0.967 |  |
| schematic | sg13g2_dlhq_1 | fast | leakage GATE=0,D=0,Q=1 | - | 666.3 pW | 693.3 pW | 0.961 |  |
| schematic | sg13g2_dlhq_1 | fast | leakage GATE=0,D=1,Q=0 | - | 672.4 pW | 782.7 pW | 0.859 |  |
| schematic | sg13g2_dlhq_1 | fast | leakage GATE=0,D=1,Q=1 | - | 570.0 pW | 679.4 pW | 0.839 |  |
| schematic | sg13g2_dlhq_1 | fast | leakage GATE=1,D=0,Q=0 | - | 693.0 pW | 843.2 pW | 0.822 |  |
| schematic | sg13g2_dlhq_1 | fast | leakage GATE=1,D=1,Q=1 | - | 485.4 pW | 719.5 pW | 0.675 |  |
| schematic | sg13g2_dlhq_1 | fast | leakage mean (our states) | - | 638.4 pW | 747.9 pW | 0.854 |  |
| cc | sg13g2_inv_1 | typ | A->Y cell_rise | 0.0186/0.001 | 0.0225 ns | 0.0206 ns | 1.092 | +1.9 |
| cc | sg13g2_inv_1 | typ | A->Y cell_fall | 0.0186/0.001 | 0.0213 ns | 0.0199 ns | 1.073 | +1.5 |
| cc | sg13g2_inv_1 | typ | A->Y rise_transition | 0.0186/0.001 | 0.0141 ns | 0.0126 ns | 1.115 | +1.4 |
| cc | sg13g2_inv_1 | typ | A->Y fall_transition | 0.0186/0.001 | 0.0114 ns | 0.0104 ns | 1.096 | +1.0 |
| cc | sg13g2_inv_1 | typ | A->Y cell_rise | 0.0186/0.0234 | 0.0865 ns | 0.0849 ns | 1.019 | +1.6 |
| cc | sg13g2_inv_1 | typ | A->Y cell_fall | 0.0186/0.0234 | 0.0735 ns | 0.0721 ns | 1.018 | +1.3 |
| cc | sg13g2_inv_1 | typ | A->Y rise_transition | 0.0186/0.0234 | 0.1016 ns | 0.1009 ns | 1.007 | +0.7 |
| cc | sg13g2_inv_1 | typ | A->Y fall_transition | 0.0186/0.0234 | 0.0755 ns | 0.0751 ns | 1.005 | +0.4 |
| cc | sg13g2_inv_1 | typ | A->Y cell_rise | 0.0186/0.108 | 0.3197 ns | 0.3189 ns | 1.002 | +0.8 |
| cc | sg13g2_inv_1 | typ | A->Y cell_fall | 0.0186/0.108 | 0.2590 ns | 0.2588 ns | 1.000 | +0.1 |
| cc | sg13g2_inv_1 | typ | A->Y rise_transition | 0.0186/0.108 | 0.4396 ns | 0.4404 ns | 0.998 | -0.8 |
| cc | sg13g2_inv_1 | typ | A->Y fall_transition | 0.0186/0.108 | 0.3264 ns | 0.3282 ns | 0.995 | -1.8 |
| cc | sg13g2_inv_1 | typ | A->Y cell_rise | 0.0966/0.001 | 0.0424 ns | 0.0398 ns | 1.065 | +2.6 |
| cc | sg13g2_inv_1 | typ | A->Y cell_fall | 0.0966/0.001 | 0.0419 ns | 0.0397 ns | 1.056 | +2.2 |
| cc | sg13g2_inv_1 | typ | A->Y rise_transition | 0.0966/0.001 | 0.0305 ns | 0.0294 ns | 1.038 | +1.1 |
| cc | sg13g2_inv_1 | typ | A->Y fall_transition | 0.0966/0.001 | 0.0266 ns | 0.0251 ns | 1.060 | +1.5 |
| cc | sg13g2_inv_1 | typ | A->Y cell_rise | 0.0966/0.0234 | 0.1284 ns | 0.1274 ns | 1.008 | +1.0 |
| cc | sg13g2_inv_1 | typ | A->Y cell_fall | 0.0966/0.0234 | 0.1190 ns | 0.1178 ns | 1.010 | +1.2 |
| cc | sg13g2_inv_1 | typ | A->Y rise_transition | 0.0966/0.0234 | 0.1117 ns | 0.1102 ns | 1.014 | +1.5 |
| cc | sg13g2_inv_1 | typ | A->Y fall_transition | 0.0966/0.0234 | 0.0902 ns | 0.0889 ns | 1.015 | +1.3 |
| cc | sg13g2_inv_1 | typ | A->Y cell_rise | 0.0966/0.108 | 0.3646 ns | 0.3634 ns | 1.003 | +1.1 |
| cc | sg13g2_inv_1 | typ | A->Y cell_fall | 0.0966/0.108 | 0.3111 ns | 0.3090 ns | 1.007 | +2.1 |
| cc | sg13g2_inv_1 | typ | A->Y rise_transition | 0.0966/0.108 | 0.4399 ns | 0.4405 ns | 0.999 | -0.6 |
| cc | sg13g2_inv_1 | typ | A->Y fall_transition | 0.0966/0.108 | 0.3288 ns | 0.3291 ns | 0.999 | -0.3 |
| cc | sg13g2_nand2_1 | typ | A->Y cell_rise | 0.0186/0.001 | 0.0254 ns | 0.0227 ns | 1.116 | +2.6 |
| cc | sg13g2_nand2_1 | typ | A->Y cell_fall | 0.0186/0.001 | 0.0335 ns | 0.0301 ns | 1.111 | +3.4 |
| cc | sg13g2_nand2_1 | typ | A->Y rise_transition | 0.0186/0.001 | 0.0164 ns | 0.0143 ns | 1.144 | +2.1 |
| cc | sg13g2_nand2_1 | typ | A->Y fall_transition | 0.0186/0.001 | 0.0217 ns | 0.0190 ns | 1.143 | +2.7 |
| cc | sg13g2_nand2_1 | typ | A->Y cell_rise | 0.0186/0.0234 | 0.0893 ns | 0.0869 ns | 1.028 | +2.4 |
| cc | sg13g2_nand2_1 | typ | A->Y cell_fall | 0.0186/0.0234 | 0.1271 ns | 0.1241 ns | 1.024 | +3.0 |
| cc | sg13g2_nand2_1 | typ | A->Y rise_transition | 0.0186/0.0234 | 0.1043 ns | 0.1030 ns | 1.013 | +1.4 |
| cc | sg13g2_nand2_1 | typ | A->Y fall_transition | 0.0186/0.0234 | 0.1416 ns | 0.1398 ns | 1.013 | +1.8 |
| cc | sg13g2_nand2_1 | typ | A->Y cell_rise | 0.0186/0.108 | 0.3222 ns | 0.3208 ns | 1.004 | +1.3 |
| cc | sg13g2_nand2_1 | typ | A->Y cell_fall | 0.0186/0.108 | 0.4710 ns | 0.4694 ns | 1.003 | +1.6 |
| cc | sg13g2_nand2_1 | typ | A->Y rise_transition | 0.0186/0.108 | 0.4424 ns | 0.4426 ns | 0.999 | -0.2 |
| cc | sg13g2_nand2_1 | typ | A->Y fall_transition | 0.0186/0.108 | 0.5993 ns | 0.6005 ns | 0.998 | -1.2 |
| cc | sg13g2_nand2_1 | typ | A->Y cell_rise | 0.0966/0.001 | 0.0475 ns | 0.0437 ns | 1.086 | +3.8 |
| cc | sg13g2_nand2_1 | typ | A->Y cell_fall | 0.0966/0.001 | 0.0573 ns | 0.0529 ns | 1.083 | +4.4 |
| cc | sg13g2_nand2_1 | typ | A->Y rise_transition | 0.0966/0.001 | 0.0334 ns | 0.0318 ns | 1.051 | +1.6 |
| cc | sg13g2_nand2_1 | typ | A->Y fall_transition | 0.0966/0.001 | 0.0372 ns | 0.0343 ns | 1.083 | +2.8 |
| cc | sg13g2_nand2_1 | typ | A->Y cell_rise | 0.0966/0.0234 | 0.1313 ns | 0.1295 ns | 1.014 | +1.8 |
| cc | sg13g2_nand2_1 | typ | A->Y cell_fall | 0.0966/0.0234 | 0.1692 ns | 0.1656 ns | 1.022 | +3.6 |
| cc | sg13g2_nand2_1 | typ | A->Y rise_transition | 0.0966/0.0234 | 0.1139 ns | 0.1118 ns | 1.019 | +2.1 |
| cc | sg13g2_nand2_1 | typ | A->Y fall_transition | 0.0966/0.0234 | 0.1498 ns | 0.1464 ns | 1.023 | +3.4 |
| cc | sg13g2_nand2_1 | typ | A->Y cell_rise | 0.0966/0.108 | 0.3673 ns | 0.3655 ns | 1.005 | +1.8 |
| cc | sg13g2_nand2_1 | typ | A->Y cell_fall | 0.0966/0.108 | 0.5151 ns | 0.5119 ns | 1.006 | +3.2 |
| cc | sg13g2_nand2_1 | typ | A->Y rise_transition | 0.0966/0.108 | 0.4426 ns | 0.4427 ns | 1.000 | -0.1 |
| cc | sg13g2_nand2_1 | typ | A->Y fall_transition | 0.0966/0.108 | 0.5993 ns | 0.6005 ns | 0.998 | -1.2 |
| cc | sg13g2_nand2_1 | typ | B->Y cell_rise | 0.0186/0.001 | 0.0290 ns | 0.0265 ns | 1.094 | +2.5 |
| cc | sg13g2_nand2_1 | typ | B->Y cell_fall | 0.0186/0.001 | 0.0379 ns | 0.0351 ns | 1.082 | +2.9 |
| cc | sg13g2_nand2_1 | typ | B->Y rise_transition | 0.0186/0.001 | 0.0197 ns | 0.0176 ns | 1.123 | +2.2 |
| cc | sg13g2_nand2_1 | typ | B->Y fall_transition | 0.0186/0.001 | 0.0210 ns | 0.0183 ns | 1.144 | +2.6 |
| cc | sg13g2_nand2_1 | typ | B->Y cell_rise | 0.0186/0.0234 | 0.0924 ns | 0.0902 ns | 1.024 | +2.2 |
| cc | sg13g2_nand2_1 | typ | B->Y cell_fall | 0.0186/0.0234 | 0.1306 ns | 0.1282 ns | 1.019 | +2.4 |
| cc | sg13g2_nand2_1 | typ | B->Y rise_transition | 0.0186/0.0234 | 0.1082 ns | 0.1069 ns | 1.012 | +1.3 |
| cc | sg13g2_nand2_1 | typ | B->Y fall_transition | 0.0186/0.0234 | 0.1416 ns | 0.1399 ns | 1.012 | +1.7 |
| cc | sg13g2_nand2_1 | typ | B->Y cell_rise | 0.0186/0.108 | 0.3254 ns | 0.3244 ns | 1.003 | +1.0 |
| cc | sg13g2_nand2_1 | typ | B->Y cell_fall | 0.0186/0.108 | 0.4743 ns | 0.4734 ns | 1.002 | +0.9 |
| cc | sg13g2_nand2_1 | typ | B->Y rise_transition | 0.0186/0.108 | 0.4465 ns | 0.4467 ns | 1.000 | -0.1 |
| cc | sg13g2_nand2_1 | typ | B->Y fall_transition | 0.0186/0.108 | 0.5993 ns | 0.6001 ns | 0.999 | -0.8 |
| cc | sg13g2_nand2_1 | typ | B->Y cell_rise | 0.0966/0.001 | 0.0552 ns | 0.0522 ns | 1.056 | +2.9 |
| cc | sg13g2_nand2_1 | typ | B->Y cell_fall | 0.0966/0.001 | 0.0630 ns | 0.0597 ns | 1.056 | +3.3 |
| cc | sg13g2_nand2_1 | typ | B->Y rise_transition | 0.0966/0.001 | 0.0358 ns | 0.0343 ns | 1.043 | +1.5 |
| cc | sg13g2_nand2_1 | typ | B->Y fall_transition | 0.0966/0.001 | 0.0305 ns | 0.0280 ns | 1.087 | +2.4 |
| cc | sg13g2_nand2_1 | typ | B->Y cell_rise | 0.0966/0.0234 | 0.1350 ns | 0.1335 ns | 1.012 | +1.6 |
| cc | sg13g2_nand2_1 | typ | B->Y cell_fall | 0.0966/0.0234 | 0.1677 ns | 0.1651 ns | 1.016 | +2.6 |
| cc | sg13g2_nand2_1 | typ | B->Y rise_transition | 0.0966/0.0234 | 0.1175 ns | 0.1154 ns | 1.018 | +2.1 |
| cc | sg13g2_nand2_1 | typ | B->Y fall_transition | 0.0966/0.0234 | 0.1466 ns | 0.1438 ns | 1.019 | +2.8 |
| cc | sg13g2_nand2_1 | typ | B->Y cell_rise | 0.0966/0.108 | 0.3706 ns | 0.3691 ns | 1.004 | +1.5 |
| cc | sg13g2_nand2_1 | typ | B->Y cell_fall | 0.0966/0.108 | 0.5133 ns | 0.5114 ns | 1.004 | +1.9 |
| cc | sg13g2_nand2_1 | typ | B->Y rise_transition | 0.0966/0.108 | 0.4467 ns | 0.4482 ns | 0.997 | -1.5 |
| cc | sg13g2_nand2_1 | typ | B->Y fall_transition | 0.0966/0.108 | 0.5993 ns | 0.6001 ns | 0.999 | -0.8 |
| cc | sg13g2_dfrbp_1 | typ | CLK->Q cell_rise | 0.0966/0.0234 | 0.3097 ns | 0.2866 ns | 1.080 | +23.0 |
| cc | sg13g2_dfrbp_1 | typ | CLK->Q cell_fall | 0.0966/0.0234 | 0.2856 ns | 0.2616 ns | 1.092 | +24.1 |
| cc | sg13g2_dfrbp_1 | typ | CLK->Q rise_transition | 0.0966/0.0234 | 0.1045 ns | 0.1033 ns | 1.012 | +1.2 |
| cc | sg13g2_dfrbp_1 | typ | CLK->Q fall_transition | 0.0966/0.0234 | 0.0800 ns | 0.0790 ns | 1.012 | +0.9 |
| cc | sg13g2_dlhq_1 | typ | GATE->Q cell_rise | 0.0966/0.0234 | 0.2804 ns | 0.2509 ns | 1.117 | +29.5 |
| cc | sg13g2_dlhq_1 | typ | GATE->Q cell_fall | 0.0966/0.0234 | 0.2823 ns | 0.2516 ns | 1.122 | +30.8 |
| cc | sg13g2_dlhq_1 | typ | GATE->Q rise_transition | 0.0966/0.0234 | 0.1042 ns | 0.1028 ns | 1.014 | +1.4 |
| cc | sg13g2_dlhq_1 | typ | GATE->Q fall_transition | 0.0966/0.0234 | 0.0803 ns | 0.0785 ns | 1.024 | +1.9 |
| cc | sg13g2_inv_1 | typ | pin cap A rise | - | 3.25 fF | 2.92 fF | 1.113 |  |
| cc | sg13g2_inv_1 | typ | pin cap A fall | - | 3.16 fF | 2.82 fF | 1.123 |  |
| cc | sg13g2_nand2_1 | typ | pin cap A rise | - | 3.15 fF | 2.93 fF | 1.074 |  |
| cc | sg13g2_nand2_1 | typ | pin cap A fall | - | 3.25 fF | 2.84 fF | 1.141 |  |
| cc | sg13g2_nand2_1 | typ | pin cap B rise | - | 3.72 fF | 3.10 fF | 1.202 |  |
| cc | sg13g2_nand2_1 | typ | pin cap B fall | - | 3.20 fF | 2.86 fF | 1.120 |  |
| cc | sg13g2_dfrbp_1 | typ | pin cap CLK rise | - | 3.78 fF | 2.97 fF | 1.273 |  |
| cc | sg13g2_dfrbp_1 | typ | pin cap CLK fall | - | 3.59 fF | 2.54 fF | 1.414 |  |
| cc | sg13g2_dfrbp_1 | typ | pin cap D rise | - | 1.77 fF | 1.42 fF | 1.249 |  |
| cc | sg13g2_dfrbp_1 | typ | pin cap D fall | - | 1.79 fF | 1.68 fF | 1.065 |  |
| cc | sg13g2_dlhq_1 | typ | pin cap D rise | - | 3.11 fF | 2.31 fF | 1.347 |  |
| cc | sg13g2_dlhq_1 | typ | pin cap D fall | - | 2.98 fF | 2.25 fF | 1.320 |  |
| cc | sg13g2_dlhq_1 | typ | pin cap GATE rise | - | 3.39 fF | 2.58 fF | 1.315 |  |
| cc | sg13g2_dlhq_1 | typ | pin cap GATE fall | - | 3.10 fF | 1.69 fF | 1.836 |  |
| cc | sg13g2_inv_1 | typ | leakage A=0 | - | 40.7 pW | 43.5 pW | 0.934 |  |
| cc | sg13g2_inv_1 | typ | leakage A=1 | - | 54.1 pW | 82.5 pW | 0.656 |  |
| cc | sg13g2_inv_1 | typ | leakage mean (our states) | - | 47.4 pW | 63.0 pW | 0.752 |  |
| cc | sg13g2_nand2_1 | typ | leakage A=0,B=0 | - | 47.2 pW | 49.1 pW | 0.962 |  |
| cc | sg13g2_nand2_1 | typ | leakage A=0,B=1 | - | 40.7 pW | 67.8 pW | 0.600 |  |
| cc | sg13g2_nand2_1 | typ | leakage A=1,B=0 | - | 38.3 pW | 43.4 pW | 0.884 |  |
| cc | sg13g2_nand2_1 | typ | leakage A=1,B=1 | - | 108.2 pW | 164.8 pW | 0.657 |  |
| cc | sg13g2_nand2_1 | typ | leakage mean (our states) | - | 58.6 pW | 81.2 pW | 0.721 |  |
| cc | sg13g2_dfrbp_1 | typ | leakage CLK=0,D=0,Q=0 | - | 448.8 pW | 517.6 pW | 0.867 |  |
| cc | sg13g2_dfrbp_1 | typ | leakage CLK=0,D=0,Q=1 | - | 577.0 pW | 652.1 pW | 0.885 |  |
| cc | sg13g2_dfrbp_1 | typ | leakage CLK=0,D=1,Q=0 | - | 547.5 pW | 637.2 pW | 0.859 |  |
| cc | sg13g2_dfrbp_1 | typ | leakage CLK=0,D=1,Q=1 | - | 540.3 pW | 630.5 pW | 0.857 |  |
| cc | sg13g2_dfrbp_1 | typ | leakage CLK=1,D=0,Q=0 | - | 427.7 pW | 522.0 pW | 0.819 |  |
| cc | sg13g2_dfrbp_1 | typ | leakage CLK=1,D=0,Q=1 | - | 534.9 pW | 638.6 pW | 0.838 |  |
| cc | sg13g2_dfrbp_1 | typ | leakage CLK=1,D=1,Q=0 | - | 491.1 pW | 603.1 pW | 0.814 |  |
| cc | sg13g2_dfrbp_1 | typ | leakage CLK=1,D=1,Q=1 | - | 533.5 pW | 649.1 pW | 0.822 |  |
| cc | sg13g2_dfrbp_1 | typ | leakage mean (our states) | - | 512.6 pW | 606.3 pW | 0.845 |  |
| cc | sg13g2_dlhq_1 | typ | leakage GATE=0,D=0,Q=0 | - | 332.5 pW | 353.8 pW | 0.940 |  |
| cc | sg13g2_dlhq_1 | typ | leakage GATE=0,D=0,Q=1 | - | 317.4 pW | 339.7 pW | 0.934 |  |
| cc | sg13g2_dlhq_1 | typ | leakage GATE=0,D=1,Q=0 | - | 377.7 pW | 417.2 pW | 0.905 |  |
| cc | sg13g2_dlhq_1 | typ | leakage GATE=0,D=1,Q=1 | - | 311.4 pW | 350.0 pW | 0.890 |  |
| cc | sg13g2_dlhq_1 | typ | leakage GATE=1,D=0,Q=0 | - | 335.4 pW | 381.8 pW | 0.878 |  |
| cc | sg13g2_dlhq_1 | typ | leakage GATE=1,D=1,Q=1 | - | 304.9 pW | 368.7 pW | 0.827 |  |
| cc | sg13g2_dlhq_1 | typ | leakage mean (our states) | - | 329.9 pW | 368.5 pW | 0.895 |  |
| cc | sg13g2_inv_1 | slow | A->Y cell_rise | 0.0186/0.001 | 0.0310 ns | 0.0282 ns | 1.100 | +2.8 |
| cc | sg13g2_inv_1 | slow | A->Y cell_fall | 0.0186/0.001 | 0.0299 ns | 0.0276 ns | 1.083 | +2.3 |
| cc | sg13g2_inv_1 | slow | A->Y rise_transition | 0.0186/0.001 | 0.0199 ns | 0.0179 ns | 1.108 | +1.9 |
| cc | sg13g2_inv_1 | slow | A->Y fall_transition | 0.0186/0.001 | 0.0165 ns | 0.0149 ns | 1.112 | +1.7 |
| cc | sg13g2_inv_1 | slow | A->Y cell_rise | 0.0186/0.0234 | 0.1299 ns | 0.1281 ns | 1.014 | +1.7 |
| cc | sg13g2_inv_1 | slow | A->Y cell_fall | 0.0186/0.0234 | 0.1143 ns | 0.1127 ns | 1.014 | +1.6 |
| cc | sg13g2_inv_1 | slow | A->Y rise_transition | 0.0186/0.0234 | 0.1572 ns | 0.1562 ns | 1.006 | +1.0 |
| cc | sg13g2_inv_1 | slow | A->Y fall_transition | 0.0186/0.0234 | 0.1251 ns | 0.1243 ns | 1.007 | +0.9 |
| cc | sg13g2_inv_1 | slow | A->Y cell_rise | 0.0186/0.108 | 0.4950 ns | 0.4941 ns | 1.002 | +0.9 |
| cc | sg13g2_inv_1 | slow | A->Y cell_fall | 0.0186/0.108 | 0.4246 ns | 0.4241 ns | 1.001 | +0.5 |
| cc | sg13g2_inv_1 | slow | A->Y rise_transition | 0.0186/0.108 | 0.6798 ns | 0.6802 ns | 0.999 | -0.5 |
| cc | sg13g2_inv_1 | slow | A->Y fall_transition | 0.0186/0.108 | 0.5416 ns | 0.5431 ns | 0.997 | -1.4 |
| cc | sg13g2_inv_1 | slow | A->Y cell_rise | 0.0966/0.001 | 0.0592 ns | 0.0555 ns | 1.065 | +3.6 |
| cc | sg13g2_inv_1 | slow | A->Y cell_fall | 0.0966/0.001 | 0.0581 ns | 0.0547 ns | 1.062 | +3.4 |
| cc | sg13g2_inv_1 | slow | A->Y rise_transition | 0.0966/0.001 | 0.0367 ns | 0.0351 ns | 1.046 | +1.6 |
| cc | sg13g2_inv_1 | slow | A->Y fall_transition | 0.0966/0.001 | 0.0330 ns | 0.0316 ns | 1.047 | +1.5 |
| cc | sg13g2_inv_1 | slow | A->Y cell_rise | 0.0966/0.0234 | 0.1755 ns | 0.1722 ns | 1.019 | +3.3 |
| cc | sg13g2_inv_1 | slow | A->Y cell_fall | 0.0966/0.0234 | 0.1650 ns | 0.1622 ns | 1.017 | +2.8 |
| cc | sg13g2_inv_1 | slow | A->Y rise_transition | 0.0966/0.0234 | 0.1622 ns | 0.1593 ns | 1.018 | +2.9 |
| cc | sg13g2_inv_1 | slow | A->Y fall_transition | 0.0966/0.0234 | 0.1348 ns | 0.1316 ns | 1.025 | +3.3 |
| cc | sg13g2_inv_1 | slow | A->Y cell_rise | 0.0966/0.108 | 0.5415 ns | 0.5387 ns | 1.005 | +2.8 |
| cc | sg13g2_inv_1 | slow | A->Y cell_fall | 0.0966/0.108 | 0.4775 ns | 0.4744 ns | 1.006 | +3.1 |
| cc | sg13g2_inv_1 | slow | A->Y rise_transition | 0.0966/0.108 | 0.6798 ns | 0.6805 ns | 0.999 | -0.7 |
| cc | sg13g2_inv_1 | slow | A->Y fall_transition | 0.0966/0.108 | 0.5416 ns | 0.5440 ns | 0.996 | -2.4 |
| cc | sg13g2_nand2_1 | slow | A->Y cell_rise | 0.0186/0.001 | 0.0353 ns | 0.0314 ns | 1.123 | +3.9 |
| cc | sg13g2_nand2_1 | slow | A->Y cell_fall | 0.0186/0.001 | 0.0498 ns | 0.0446 ns | 1.118 | +5.3 |
| cc | sg13g2_nand2_1 | slow | A->Y rise_transition | 0.0186/0.001 | 0.0238 ns | 0.0209 ns | 1.137 | +2.9 |
| cc | sg13g2_nand2_1 | slow | A->Y fall_transition | 0.0186/0.001 | 0.0342 ns | 0.0302 ns | 1.133 | +4.0 |
| cc | sg13g2_nand2_1 | slow | A->Y cell_rise | 0.0186/0.0234 | 0.1340 ns | 0.1310 ns | 1.023 | +3.0 |
| cc | sg13g2_nand2_1 | slow | A->Y cell_fall | 0.0186/0.0234 | 0.2039 ns | 0.1994 ns | 1.023 | +4.5 |
| cc | sg13g2_nand2_1 | slow | A->Y rise_transition | 0.0186/0.0234 | 0.1615 ns | 0.1591 ns | 1.015 | +2.3 |
| cc | sg13g2_nand2_1 | slow | A->Y fall_transition | 0.0186/0.0234 | 0.2337 ns | 0.2304 ns | 1.014 | +3.3 |
| cc | sg13g2_nand2_1 | slow | A->Y cell_rise | 0.0186/0.108 | 0.4824 ns | 0.4970 ns | 0.971 | -14.6 |
| cc | sg13g2_nand2_1 | slow | A->Y cell_fall | 0.0186/0.108 | 0.7750 ns | 0.7718 ns | 1.004 | +3.2 |
| cc | sg13g2_nand2_1 | slow | A->Y rise_transition | 0.0186/0.108 | 0.6840 ns | 0.6834 ns | 1.001 | +0.6 |
| cc | sg13g2_nand2_1 | slow | A->Y fall_transition | 0.0186/0.108 | 0.9884 ns | 0.9888 ns | 1.000 | -0.4 |
| cc | sg13g2_nand2_1 | slow | A->Y cell_rise | 0.0966/0.001 | 0.0656 ns | 0.0604 ns | 1.085 | +5.2 |
| cc | sg13g2_nand2_1 | slow | A->Y cell_fall | 0.0966/0.001 | 0.0798 ns | 0.0735 ns | 1.086 | +6.3 |
| cc | sg13g2_nand2_1 | slow | A->Y rise_transition | 0.0966/0.001 | 0.0402 ns | 0.0377 ns | 1.065 | +2.4 |
| cc | sg13g2_nand2_1 | slow | A->Y fall_transition | 0.0966/0.001 | 0.0490 ns | 0.0453 ns | 1.080 | +3.6 |
| cc | sg13g2_nand2_1 | slow | A->Y cell_rise | 0.0966/0.0234 | 0.1798 ns | 0.1753 ns | 1.026 | +4.6 |
| cc | sg13g2_nand2_1 | slow | A->Y cell_fall | 0.0966/0.0234 | 0.2474 ns | 0.2409 ns | 1.027 | +6.5 |
| cc | sg13g2_nand2_1 | slow | A->Y rise_transition | 0.0966/0.0234 | 0.1660 ns | 0.1622 ns | 1.024 | +3.8 |
| cc | sg13g2_nand2_1 | slow | A->Y fall_transition | 0.0966/0.0234 | 0.2369 ns | 0.2321 ns | 1.021 | +4.8 |
| cc | sg13g2_nand2_1 | slow | A->Y cell_rise | 0.0966/0.108 | 0.5364 ns | 0.5420 ns | 0.990 | -5.6 |
| cc | sg13g2_nand2_1 | slow | A->Y cell_fall | 0.0966/0.108 | 0.8194 ns | 0.8144 ns | 1.006 | +5.0 |
| cc | sg13g2_nand2_1 | slow | A->Y rise_transition | 0.0966/0.108 | 0.6840 ns | 0.6840 ns | 1.000 | +0.0 |
| cc | sg13g2_nand2_1 | slow | A->Y fall_transition | 0.0966/0.108 | 0.9884 ns | 0.9890 ns | 0.999 | -0.6 |
| cc | sg13g2_nand2_1 | slow | B->Y cell_rise | 0.0186/0.001 | 0.0402 ns | 0.0368 ns | 1.093 | +3.4 |
| cc | sg13g2_nand2_1 | slow | B->Y cell_fall | 0.0186/0.001 | 0.0568 ns | 0.0522 ns | 1.088 | +4.6 |
| cc | sg13g2_nand2_1 | slow | B->Y rise_transition | 0.0186/0.001 | 0.0287 ns | 0.0260 ns | 1.103 | +2.7 |
| cc | sg13g2_nand2_1 | slow | B->Y fall_transition | 0.0186/0.001 | 0.0339 ns | 0.0299 ns | 1.135 | +4.0 |
| cc | sg13g2_nand2_1 | slow | B->Y cell_rise | 0.0186/0.0234 | 0.1388 ns | 0.1361 ns | 1.020 | +2.7 |
| cc | sg13g2_nand2_1 | slow | B->Y cell_fall | 0.0186/0.0234 | 0.2097 ns | 0.2058 ns | 1.019 | +3.9 |
| cc | sg13g2_nand2_1 | slow | B->Y rise_transition | 0.0186/0.0234 | 0.1670 ns | 0.1647 ns | 1.014 | +2.3 |
| cc | sg13g2_nand2_1 | slow | B->Y fall_transition | 0.0186/0.0234 | 0.2337 ns | 0.2306 ns | 1.014 | +3.1 |
| cc | sg13g2_nand2_1 | slow | B->Y cell_rise | 0.0186/0.108 | 0.4871 ns | 0.5025 ns | 0.969 | -15.4 |
| cc | sg13g2_nand2_1 | slow | B->Y cell_fall | 0.0186/0.108 | 0.7807 ns | 0.7780 ns | 1.003 | +2.7 |
| cc | sg13g2_nand2_1 | slow | B->Y rise_transition | 0.0186/0.108 | 0.6900 ns | 0.6894 ns | 1.001 | +0.5 |
| cc | sg13g2_nand2_1 | slow | B->Y fall_transition | 0.0186/0.108 | 0.9884 ns | 0.9888 ns | 1.000 | -0.4 |
| cc | sg13g2_nand2_1 | slow | B->Y cell_rise | 0.0966/0.001 | 0.0742 ns | 0.0701 ns | 1.059 | +4.1 |
| cc | sg13g2_nand2_1 | slow | B->Y cell_fall | 0.0966/0.001 | 0.0892 ns | 0.0840 ns | 1.061 | +5.1 |
| cc | sg13g2_nand2_1 | slow | B->Y rise_transition | 0.0966/0.001 | 0.0432 ns | 0.0409 ns | 1.057 | +2.3 |
| cc | sg13g2_nand2_1 | slow | B->Y fall_transition | 0.0966/0.001 | 0.0422 ns | 0.0384 ns | 1.100 | +3.8 |
| cc | sg13g2_nand2_1 | slow | B->Y cell_rise | 0.0966/0.0234 | 0.1849 ns | 0.1807 ns | 1.023 | +4.2 |
| cc | sg13g2_nand2_1 | slow | B->Y cell_fall | 0.0966/0.0234 | 0.2511 ns | 0.2460 ns | 1.021 | +5.1 |
| cc | sg13g2_nand2_1 | slow | B->Y rise_transition | 0.0966/0.0234 | 0.1713 ns | 0.1675 ns | 1.023 | +3.8 |
| cc | sg13g2_nand2_1 | slow | B->Y fall_transition | 0.0966/0.0234 | 0.2357 ns | 0.2315 ns | 1.018 | +4.1 |
| cc | sg13g2_nand2_1 | slow | B->Y cell_rise | 0.0966/0.108 | 0.5413 ns | 0.5474 ns | 0.989 | -6.1 |
| cc | sg13g2_nand2_1 | slow | B->Y cell_fall | 0.0966/0.108 | 0.8230 ns | 0.8192 ns | 1.005 | +3.8 |
| cc | sg13g2_nand2_1 | slow | B->Y rise_transition | 0.0966/0.108 | 0.6899 ns | 0.6895 ns | 1.001 | +0.5 |
| cc | sg13g2_nand2_1 | slow | B->Y fall_transition | 0.0966/0.108 | 0.9884 ns | 0.9888 ns | 1.000 | -0.4 |
| cc | sg13g2_dfrbp_1 | slow | CLK->Q cell_rise | 0.0966/0.0234 | 0.4666 ns | 0.4291 ns | 1.087 | +37.5 |
| cc | sg13g2_dfrbp_1 | slow | CLK->Q cell_fall | 0.0966/0.0234 | 0.4391 ns | 0.3983 ns | 1.102 | +40.8 |
| cc | sg13g2_dfrbp_1 | slow | CLK->Q rise_transition | 0.0966/0.0234 | 0.1617 ns | 0.1601 ns | 1.010 | +1.6 |
| cc | sg13g2_dfrbp_1 | slow | CLK->Q fall_transition | 0.0966/0.0234 | 0.1317 ns | 0.1301 ns | 1.013 | +1.7 |
| cc | sg13g2_dlhq_1 | slow | GATE->Q cell_rise | 0.0966/0.0234 | 0.4250 ns | 0.3773 ns | 1.126 | +47.7 |
| cc | sg13g2_dlhq_1 | slow | GATE->Q cell_fall | 0.0966/0.0234 | 0.4344 ns | 0.3845 ns | 1.130 | +50.0 |
| cc | sg13g2_dlhq_1 | slow | GATE->Q rise_transition | 0.0966/0.0234 | 0.1613 ns | 0.1590 ns | 1.014 | +2.3 |
| cc | sg13g2_dlhq_1 | slow | GATE->Q fall_transition | 0.0966/0.0234 | 0.1321 ns | 0.1292 ns | 1.022 | +2.9 |
| cc | sg13g2_inv_1 | slow | pin cap A rise | - | 2.96 fF | 2.76 fF | 1.073 |  |
| cc | sg13g2_inv_1 | slow | pin cap A fall | - | 2.90 fF | 2.65 fF | 1.094 |  |
| cc | sg13g2_nand2_1 | slow | pin cap A rise | - | 2.91 fF | 2.77 fF | 1.047 |  |
| cc | sg13g2_nand2_1 | slow | pin cap A fall | - | 2.98 fF | 2.67 fF | 1.114 |  |
| cc | sg13g2_nand2_1 | slow | pin cap B rise | - | 3.45 fF | 2.88 fF | 1.196 |  |
| cc | sg13g2_nand2_1 | slow | pin cap B fall | - | 2.95 fF | 2.69 fF | 1.094 |  |
| cc | sg13g2_dfrbp_1 | slow | pin cap CLK rise | - | 3.24 fF | 2.79 fF | 1.162 |  |
| cc | sg13g2_dfrbp_1 | slow | pin cap CLK fall | - | 3.12 fF | 2.36 fF | 1.326 |  |
| cc | sg13g2_dfrbp_1 | slow | pin cap D rise | - | 1.60 fF | 1.34 fF | 1.197 |  |
| cc | sg13g2_dfrbp_1 | slow | pin cap D fall | - | 1.64 fF | 1.59 fF | 1.032 |  |
| cc | sg13g2_dlhq_1 | slow | pin cap D rise | - | 2.63 fF | 2.17 fF | 1.212 |  |
| cc | sg13g2_dlhq_1 | slow | pin cap D fall | - | 2.55 fF | 2.10 fF | 1.213 |  |
| cc | sg13g2_dlhq_1 | slow | pin cap GATE rise | - | 2.87 fF | 2.42 fF | 1.186 |  |
| cc | sg13g2_dlhq_1 | slow | pin cap GATE fall | - | 2.72 fF | 1.55 fF | 1.749 |  |
| cc | sg13g2_inv_1 | slow | leakage A=0 | - | 133.0 pW | 135.3 pW | 0.983 |  |
| cc | sg13g2_inv_1 | slow | leakage A=1 | - | 470.8 pW | 477.8 pW | 0.985 |  |
| cc | sg13g2_inv_1 | slow | leakage mean (our states) | - | 301.9 pW | 306.5 pW | 0.985 |  |
| cc | sg13g2_nand2_1 | slow | leakage A=0,B=0 | - | 44.0 pW | 45.5 pW | 0.966 |  |
| cc | sg13g2_nand2_1 | slow | leakage A=0,B=1 | - | 133.0 pW | 139.4 pW | 0.954 |  |
| cc | sg13g2_nand2_1 | slow | leakage A=1,B=0 | - | 120.4 pW | 124.4 pW | 0.967 |  |
| cc | sg13g2_nand2_1 | slow | leakage A=1,B=1 | - | 941.5 pW | 955.4 pW | 0.985 |  |
| cc | sg13g2_nand2_1 | slow | leakage mean (our states) | - | 309.7 pW | 316.2 pW | 0.980 |  |
| cc | sg13g2_dfrbp_1 | slow | leakage CLK=0,D=0,Q=0 | - | 2358.7 pW | 2393.3 pW | 0.986 |  |
| cc | sg13g2_dfrbp_1 | slow | leakage CLK=0,D=0,Q=1 | - | 3137.5 pW | 3177.0 pW | 0.988 |  |
| cc | sg13g2_dfrbp_1 | slow | leakage CLK=0,D=1,Q=0 | - | 2991.9 pW | 3035.9 pW | 0.985 |  |
| cc | sg13g2_dfrbp_1 | slow | leakage CLK=0,D=1,Q=1 | - | 2893.5 pW | 2937.8 pW | 0.985 |  |
| cc | sg13g2_dfrbp_1 | slow | leakage CLK=1,D=0,Q=0 | - | 2258.3 pW | 2297.7 pW | 0.983 |  |
| cc | sg13g2_dfrbp_1 | slow | leakage CLK=1,D=0,Q=1 | - | 2854.6 pW | 2901.1 pW | 0.984 |  |
| cc | sg13g2_dfrbp_1 | slow | leakage CLK=1,D=1,Q=0 | - | 2754.0 pW | 2800.3 pW | 0.983 |  |
| cc | sg13g2_dfrbp_1 | slow | leakage CLK=1,D=1,Q=1 | - | 2989.5 pW | 3038.2 pW | 0.984 |  |
| cc | sg13g2_dfrbp_1 | slow | leakage mean (our states) | - | 2779.7 pW | 2822.7 pW | 0.985 |  |
| cc | sg13g2_dlhq_1 | slow | leakage GATE=0,D=0,Q=0 | - | 1631.6 pW | 1648.8 pW | 0.990 |  |
| cc | sg13g2_dlhq_1 | slow | leakage GATE=0,D=0,Q=1 | - | 1374.3 pW | 1392.4 pW | 0.987 |  |
| cc | sg13g2_dlhq_1 | slow | leakage GATE=0,D=1,Q=0 | - | 2103.7 pW | 2124.8 pW | 0.990 |  |
| cc | sg13g2_dlhq_1 | slow | leakage GATE=0,D=1,Q=1 | - | 1545.3 pW | 1565.7 pW | 0.987 |  |
| cc | sg13g2_dlhq_1 | slow | leakage GATE=1,D=0,Q=0 | - | 1835.3 pW | 1857.0 pW | 0.988 |  |
| cc | sg13g2_dlhq_1 | slow | leakage GATE=1,D=1,Q=1 | - | 1589.9 pW | 1614.8 pW | 0.985 |  |
| cc | sg13g2_dlhq_1 | slow | leakage mean (our states) | - | 1680.0 pW | 1700.6 pW | 0.988 |  |
| cc | sg13g2_inv_1 | fast | A->Y cell_rise | 0.0186/0.001 | 0.0162 ns | 0.0151 ns | 1.076 | +1.1 |
| cc | sg13g2_inv_1 | fast | A->Y cell_fall | 0.0186/0.001 | 0.0159 ns | 0.0149 ns | 1.069 | +1.0 |
| cc | sg13g2_inv_1 | fast | A->Y rise_transition | 0.0186/0.001 | 0.0107 ns | 0.0099 ns | 1.086 | +0.9 |
| cc | sg13g2_inv_1 | fast | A->Y fall_transition | 0.0186/0.001 | 0.0091 ns | 0.0084 ns | 1.080 | +0.7 |
| cc | sg13g2_inv_1 | fast | A->Y cell_rise | 0.0186/0.0234 | 0.0586 ns | 0.0574 ns | 1.022 | +1.3 |
| cc | sg13g2_inv_1 | fast | A->Y cell_fall | 0.0186/0.0234 | 0.0526 ns | 0.0516 ns | 1.019 | +1.0 |
| cc | sg13g2_inv_1 | fast | A->Y rise_transition | 0.0186/0.0234 | 0.0653 ns | 0.0648 ns | 1.008 | +0.5 |
| cc | sg13g2_inv_1 | fast | A->Y fall_transition | 0.0186/0.0234 | 0.0523 ns | 0.0519 ns | 1.007 | +0.4 |
| cc | sg13g2_inv_1 | fast | A->Y cell_rise | 0.0186/0.108 | 0.2066 ns | 0.2062 ns | 1.002 | +0.4 |
| cc | sg13g2_inv_1 | fast | A->Y cell_fall | 0.0186/0.108 | 0.1765 ns | 0.1766 ns | 0.999 | -0.2 |
| cc | sg13g2_inv_1 | fast | A->Y rise_transition | 0.0186/0.108 | 0.2817 ns | 0.2829 ns | 0.996 | -1.1 |
| cc | sg13g2_inv_1 | fast | A->Y fall_transition | 0.0186/0.108 | 0.2237 ns | 0.2255 ns | 0.992 | -1.8 |
| cc | sg13g2_inv_1 | fast | A->Y cell_rise | 0.0966/0.001 | 0.0287 ns | 0.0270 ns | 1.063 | +1.7 |
| cc | sg13g2_inv_1 | fast | A->Y cell_fall | 0.0966/0.001 | 0.0299 ns | 0.0281 ns | 1.064 | +1.8 |
| cc | sg13g2_inv_1 | fast | A->Y rise_transition | 0.0966/0.001 | 0.0246 ns | 0.0233 ns | 1.055 | +1.3 |
| cc | sg13g2_inv_1 | fast | A->Y fall_transition | 0.0966/0.001 | 0.0220 ns | 0.0213 ns | 1.033 | +0.7 |
| cc | sg13g2_inv_1 | fast | A->Y cell_rise | 0.0966/0.0234 | 0.0947 ns | 0.0938 ns | 1.010 | +0.9 |
| cc | sg13g2_inv_1 | fast | A->Y cell_fall | 0.0966/0.0234 | 0.0905 ns | 0.0893 ns | 1.013 | +1.1 |
| cc | sg13g2_inv_1 | fast | A->Y rise_transition | 0.0966/0.0234 | 0.0807 ns | 0.0804 ns | 1.004 | +0.3 |
| cc | sg13g2_inv_1 | fast | A->Y fall_transition | 0.0966/0.0234 | 0.0694 ns | 0.0692 ns | 1.003 | +0.2 |
| cc | sg13g2_inv_1 | fast | A->Y cell_rise | 0.0966/0.108 | 0.2503 ns | 0.2487 ns | 1.007 | +1.6 |
| cc | sg13g2_inv_1 | fast | A->Y cell_fall | 0.0966/0.108 | 0.2258 ns | 0.2233 ns | 1.011 | +2.5 |
| cc | sg13g2_inv_1 | fast | A->Y rise_transition | 0.0966/0.108 | 0.2847 ns | 0.2843 ns | 1.001 | +0.4 |
| cc | sg13g2_inv_1 | fast | A->Y fall_transition | 0.0966/0.108 | 0.2295 ns | 0.2289 ns | 1.002 | +0.5 |
| cc | sg13g2_nand2_1 | fast | A->Y cell_rise | 0.0186/0.001 | 0.0184 ns | 0.0167 ns | 1.105 | +1.8 |
| cc | sg13g2_nand2_1 | fast | A->Y cell_fall | 0.0186/0.001 | 0.0248 ns | 0.0225 ns | 1.104 | +2.3 |
| cc | sg13g2_nand2_1 | fast | A->Y rise_transition | 0.0186/0.001 | 0.0122 ns | 0.0109 ns | 1.116 | +1.3 |
| cc | sg13g2_nand2_1 | fast | A->Y fall_transition | 0.0186/0.001 | 0.0164 ns | 0.0146 ns | 1.122 | +1.8 |
| cc | sg13g2_nand2_1 | fast | A->Y cell_rise | 0.0186/0.0234 | 0.0604 ns | 0.0587 ns | 1.030 | +1.7 |
| cc | sg13g2_nand2_1 | fast | A->Y cell_fall | 0.0186/0.0234 | 0.0901 ns | 0.0879 ns | 1.025 | +2.2 |
| cc | sg13g2_nand2_1 | fast | A->Y rise_transition | 0.0186/0.0234 | 0.0671 ns | 0.0661 ns | 1.014 | +1.0 |
| cc | sg13g2_nand2_1 | fast | A->Y fall_transition | 0.0186/0.0234 | 0.0993 ns | 0.0982 ns | 1.011 | +1.1 |
| cc | sg13g2_nand2_1 | fast | A->Y cell_rise | 0.0186/0.108 | 0.2084 ns | 0.2075 ns | 1.004 | +0.9 |
| cc | sg13g2_nand2_1 | fast | A->Y cell_fall | 0.0186/0.108 | 0.3259 ns | 0.3249 ns | 1.003 | +1.0 |
| cc | sg13g2_nand2_1 | fast | A->Y rise_transition | 0.0186/0.108 | 0.2835 ns | 0.2842 ns | 0.997 | -0.7 |
| cc | sg13g2_nand2_1 | fast | A->Y fall_transition | 0.0186/0.108 | 0.4200 ns | 0.4212 ns | 0.997 | -1.2 |
| cc | sg13g2_nand2_1 | fast | A->Y cell_rise | 0.0966/0.001 | 0.0324 ns | 0.0296 ns | 1.093 | +2.7 |
| cc | sg13g2_nand2_1 | fast | A->Y cell_fall | 0.0966/0.001 | 0.0423 ns | 0.0388 ns | 1.090 | +3.5 |
| cc | sg13g2_nand2_1 | fast | A->Y rise_transition | 0.0966/0.001 | 0.0272 ns | 0.0255 ns | 1.066 | +1.7 |
| cc | sg13g2_nand2_1 | fast | A->Y fall_transition | 0.0966/0.001 | 0.0306 ns | 0.0283 ns | 1.080 | +2.3 |
| cc | sg13g2_nand2_1 | fast | A->Y cell_rise | 0.0966/0.0234 | 0.0968 ns | 0.0955 ns | 1.014 | +1.3 |
| cc | sg13g2_nand2_1 | fast | A->Y cell_fall | 0.0966/0.0234 | 0.1274 ns | 0.1248 ns | 1.021 | +2.6 |
| cc | sg13g2_nand2_1 | fast | A->Y rise_transition | 0.0966/0.0234 | 0.0820 ns | 0.0812 ns | 1.010 | +0.8 |
| cc | sg13g2_nand2_1 | fast | A->Y fall_transition | 0.0966/0.0234 | 0.1113 ns | 0.1093 ns | 1.019 | +2.0 |
| cc | sg13g2_nand2_1 | fast | A->Y cell_rise | 0.0966/0.108 | 0.2522 ns | 0.2501 ns | 1.008 | +2.1 |
| cc | sg13g2_nand2_1 | fast | A->Y cell_fall | 0.0966/0.108 | 0.3677 ns | 0.3644 ns | 1.009 | +3.2 |
| cc | sg13g2_nand2_1 | fast | A->Y rise_transition | 0.0966/0.108 | 0.2864 ns | 0.2856 ns | 1.003 | +0.8 |
| cc | sg13g2_nand2_1 | fast | A->Y fall_transition | 0.0966/0.108 | 0.4212 ns | 0.4229 ns | 0.996 | -1.7 |
| cc | sg13g2_nand2_1 | fast | B->Y cell_rise | 0.0186/0.001 | 0.0212 ns | 0.0196 ns | 1.080 | +1.6 |
| cc | sg13g2_nand2_1 | fast | B->Y cell_fall | 0.0186/0.001 | 0.0276 ns | 0.0256 ns | 1.077 | +2.0 |
| cc | sg13g2_nand2_1 | fast | B->Y rise_transition | 0.0186/0.001 | 0.0145 ns | 0.0131 ns | 1.099 | +1.3 |
| cc | sg13g2_nand2_1 | fast | B->Y fall_transition | 0.0186/0.001 | 0.0154 ns | 0.0136 ns | 1.133 | +1.8 |
| cc | sg13g2_nand2_1 | fast | B->Y cell_rise | 0.0186/0.0234 | 0.0625 ns | 0.0609 ns | 1.026 | +1.6 |
| cc | sg13g2_nand2_1 | fast | B->Y cell_fall | 0.0186/0.0234 | 0.0919 ns | 0.0902 ns | 1.019 | +1.7 |
| cc | sg13g2_nand2_1 | fast | B->Y rise_transition | 0.0186/0.0234 | 0.0699 ns | 0.0690 ns | 1.013 | +0.9 |
| cc | sg13g2_nand2_1 | fast | B->Y fall_transition | 0.0186/0.0234 | 0.0993 ns | 0.0982 ns | 1.011 | +1.1 |
| cc | sg13g2_nand2_1 | fast | B->Y cell_rise | 0.0186/0.108 | 0.2105 ns | 0.2099 ns | 1.003 | +0.6 |
| cc | sg13g2_nand2_1 | fast | B->Y cell_fall | 0.0186/0.108 | 0.3276 ns | 0.3271 ns | 1.001 | +0.4 |
| cc | sg13g2_nand2_1 | fast | B->Y rise_transition | 0.0186/0.108 | 0.2865 ns | 0.2872 ns | 0.997 | -0.7 |
| cc | sg13g2_nand2_1 | fast | B->Y fall_transition | 0.0186/0.108 | 0.4200 ns | 0.4212 ns | 0.997 | -1.2 |
| cc | sg13g2_nand2_1 | fast | B->Y cell_rise | 0.0966/0.001 | 0.0390 ns | 0.0366 ns | 1.066 | +2.4 |
| cc | sg13g2_nand2_1 | fast | B->Y cell_fall | 0.0966/0.001 | 0.0447 ns | 0.0418 ns | 1.070 | +2.9 |
| cc | sg13g2_nand2_1 | fast | B->Y rise_transition | 0.0966/0.001 | 0.0299 ns | 0.0284 ns | 1.053 | +1.5 |
| cc | sg13g2_nand2_1 | fast | B->Y fall_transition | 0.0966/0.001 | 0.0256 ns | 0.0235 ns | 1.089 | +2.1 |
| cc | sg13g2_nand2_1 | fast | B->Y cell_rise | 0.0966/0.0234 | 0.0996 ns | 0.0985 ns | 1.011 | +1.1 |
| cc | sg13g2_nand2_1 | fast | B->Y cell_fall | 0.0966/0.0234 | 0.1223 ns | 0.1202 ns | 1.017 | +2.0 |
| cc | sg13g2_nand2_1 | fast | B->Y rise_transition | 0.0966/0.0234 | 0.0845 ns | 0.0837 ns | 1.010 | +0.8 |
| cc | sg13g2_nand2_1 | fast | B->Y fall_transition | 0.0966/0.0234 | 0.1066 ns | 0.1050 ns | 1.015 | +1.5 |
| cc | sg13g2_nand2_1 | fast | B->Y cell_rise | 0.0966/0.108 | 0.2543 ns | 0.2524 ns | 1.007 | +1.9 |
| cc | sg13g2_nand2_1 | fast | B->Y cell_fall | 0.0966/0.108 | 0.3614 ns | 0.3596 ns | 1.005 | +1.8 |
| cc | sg13g2_nand2_1 | fast | B->Y rise_transition | 0.0966/0.108 | 0.2894 ns | 0.2886 ns | 1.003 | +0.8 |
| cc | sg13g2_nand2_1 | fast | B->Y fall_transition | 0.0966/0.108 | 0.4208 ns | 0.4214 ns | 0.999 | -0.6 |
| cc | sg13g2_dfrbp_1 | fast | CLK->Q cell_rise | 0.0966/0.0234 | 0.2099 ns | 0.1949 ns | 1.077 | +15.0 |
| cc | sg13g2_dfrbp_1 | fast | CLK->Q cell_fall | 0.0966/0.0234 | 0.1985 ns | 0.1824 ns | 1.088 | +16.0 |
| cc | sg13g2_dfrbp_1 | fast | CLK->Q rise_transition | 0.0966/0.0234 | 0.0675 ns | 0.0666 ns | 1.013 | +0.8 |
| cc | sg13g2_dfrbp_1 | fast | CLK->Q fall_transition | 0.0966/0.0234 | 0.0547 ns | 0.0542 ns | 1.009 | +0.5 |
| cc | sg13g2_dlhq_1 | fast | GATE->Q cell_rise | 0.0966/0.0234 | 0.1899 ns | 0.1704 ns | 1.115 | +19.6 |
| cc | sg13g2_dlhq_1 | fast | GATE->Q cell_fall | 0.0966/0.0234 | 0.1949 ns | 0.1741 ns | 1.119 | +20.7 |
| cc | sg13g2_dlhq_1 | fast | GATE->Q rise_transition | 0.0966/0.0234 | 0.0671 ns | 0.0663 ns | 1.012 | +0.8 |
| cc | sg13g2_dlhq_1 | fast | GATE->Q fall_transition | 0.0966/0.0234 | 0.0548 ns | 0.0537 ns | 1.020 | +1.1 |
| cc | sg13g2_inv_1 | fast | pin cap A rise | - | 3.64 fF | 3.10 fF | 1.174 |  |
| cc | sg13g2_inv_1 | fast | pin cap A fall | - | 3.54 fF | 3.01 fF | 1.174 |  |
| cc | sg13g2_nand2_1 | fast | pin cap A rise | - | 3.44 fF | 3.09 fF | 1.113 |  |
| cc | sg13g2_nand2_1 | fast | pin cap A fall | - | 3.63 fF | 3.06 fF | 1.188 |  |
| cc | sg13g2_nand2_1 | fast | pin cap B rise | - | 4.05 fF | 3.34 fF | 1.212 |  |
| cc | sg13g2_nand2_1 | fast | pin cap B fall | - | 3.57 fF | 3.05 fF | 1.167 |  |
| cc | sg13g2_dfrbp_1 | fast | pin cap CLK rise | - | 4.45 fF | 3.19 fF | 1.395 |  |
| cc | sg13g2_dfrbp_1 | fast | pin cap CLK fall | - | 4.28 fF | 2.76 fF | 1.548 |  |
| cc | sg13g2_dfrbp_1 | fast | pin cap D rise | - | 1.99 fF | 1.51 fF | 1.317 |  |
| cc | sg13g2_dfrbp_1 | fast | pin cap D fall | - | 2.02 fF | 1.80 fF | 1.128 |  |
| cc | sg13g2_dlhq_1 | fast | pin cap D rise | - | 3.72 fF | 2.49 fF | 1.495 |  |
| cc | sg13g2_dlhq_1 | fast | pin cap D fall | - | 3.61 fF | 2.45 fF | 1.476 |  |
| cc | sg13g2_dlhq_1 | fast | pin cap GATE rise | - | 4.03 fF | 2.79 fF | 1.442 |  |
| cc | sg13g2_dlhq_1 | fast | pin cap GATE fall | - | 3.66 fF | 1.84 fF | 1.992 |  |
| cc | sg13g2_inv_1 | fast | leakage A=0 | - | 75.6 pW | 79.0 pW | 0.956 |  |
| cc | sg13g2_inv_1 | fast | leakage A=1 | - | 29.1 pW | 157.9 pW | 0.184 |  |
| cc | sg13g2_inv_1 | fast | leakage mean (our states) | - | 52.3 pW | 118.5 pW | 0.441 |  |
| cc | sg13g2_nand2_1 | fast | leakage A=0,B=0 | - | 139.4 pW | 141.9 pW | 0.983 |  |
| cc | sg13g2_nand2_1 | fast | leakage A=0,B=1 | - | 75.6 pW | 201.2 pW | 0.376 |  |
| cc | sg13g2_nand2_1 | fast | leakage A=1,B=0 | - | 73.7 pW | 79.8 pW | 0.924 |  |
| cc | sg13g2_nand2_1 | fast | leakage A=1,B=1 | - | 58.1 pW | 315.7 pW | 0.184 |  |
| cc | sg13g2_nand2_1 | fast | leakage mean (our states) | - | 86.7 pW | 184.6 pW | 0.470 |  |
| cc | sg13g2_dfrbp_1 | fast | leakage CLK=0,D=0,Q=0 | - | 910.3 pW | 1113.7 pW | 0.817 |  |
| cc | sg13g2_dfrbp_1 | fast | leakage CLK=0,D=0,Q=1 | - | 1008.6 pW | 1220.1 pW | 0.827 |  |
| cc | sg13g2_dfrbp_1 | fast | leakage CLK=0,D=1,Q=0 | - | 952.0 pW | 1221.9 pW | 0.779 |  |
| cc | sg13g2_dfrbp_1 | fast | leakage CLK=0,D=1,Q=1 | - | 986.8 pW | 1258.0 pW | 0.784 |  |
| cc | sg13g2_dfrbp_1 | fast | leakage CLK=1,D=0,Q=0 | - | 842.3 pW | 1170.6 pW | 0.720 |  |
| cc | sg13g2_dfrbp_1 | fast | leakage CLK=1,D=0,Q=1 | - | 916.2 pW | 1257.6 pW | 0.729 |  |
| cc | sg13g2_dfrbp_1 | fast | leakage CLK=1,D=1,Q=0 | - | 871.6 pW | 1262.3 pW | 0.690 |  |
| cc | sg13g2_dfrbp_1 | fast | leakage CLK=1,D=1,Q=1 | - | 905.6 pW | 1302.5 pW | 0.695 |  |
| cc | sg13g2_dfrbp_1 | fast | leakage mean (our states) | - | 924.2 pW | 1225.8 pW | 0.754 |  |
| cc | sg13g2_dlhq_1 | fast | leakage GATE=0,D=0,Q=0 | - | 743.5 pW | 769.2 pW | 0.967 |  |
| cc | sg13g2_dlhq_1 | fast | leakage GATE=0,D=0,Q=1 | - | 666.3 pW | 693.3 pW | 0.961 |  |
| cc | sg13g2_dlhq_1 | fast | leakage GATE=0,D=1,Q=0 | - | 672.4 pW | 782.7 pW | 0.859 |  |
| cc | sg13g2_dlhq_1 | fast | leakage GATE=0,D=1,Q=1 | - | 570.0 pW | 679.4 pW | 0.839 |  |
| cc | sg13g2_dlhq_1 | fast | leakage GATE=1,D=0,Q=0 | - | 693.0 pW | 843.2 pW | 0.822 |  |
| cc | sg13g2_dlhq_1 | fast | leakage GATE=1,D=1,Q=1 | - | 485.4 pW | 719.5 pW | 0.675 |  |
| cc | sg13g2_dlhq_1 | fast | leakage mean (our states) | - | 638.4 pW | 747.9 pW | 0.854 |  |
