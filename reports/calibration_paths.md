# Calibration against the kit Liberty: legacy and serial harness

Made by: `python -m lugate.char.calibrate --paths --report reports/calibration_paths.md` (52 s, 8 cores).  The same points, netlists and corners through both paths (issue 15: the serial decks must give the legacy figures within the calibration tolerances, tests/test_char_calibration.py).

| netlist | cell | corner | quantity | point | kit | legacy | serial | legacy/kit | serial/kit | serial - legacy |
|---|---|---|---|---|---|---|---|---|---|---|
| schematic | sg13g2_inv_1 | typ | A->Y cell_rise | 0.0186/0.001 | 0.0206 | 0.0211 | 0.0211 | 1.024 | 1.024 | +0.00 ps |
| schematic | sg13g2_inv_1 | typ | A->Y cell_fall | 0.0186/0.001 | 0.0199 | 0.0201 | 0.0201 | 1.012 | 1.013 | +0.01 ps |
| schematic | sg13g2_inv_1 | typ | A->Y rise_transition | 0.0186/0.001 | 0.0126 | 0.0129 | 0.0129 | 1.022 | 1.018 | -0.05 ps |
| schematic | sg13g2_inv_1 | typ | A->Y fall_transition | 0.0186/0.001 | 0.0104 | 0.0105 | 0.0104 | 1.010 | 1.005 | -0.05 ps |
| schematic | sg13g2_inv_1 | typ | A->Y cell_rise | 0.0186/0.0234 | 0.0849 | 0.0854 | 0.0854 | 1.005 | 1.005 | +0.01 ps |
| schematic | sg13g2_inv_1 | typ | A->Y cell_fall | 0.0186/0.0234 | 0.0721 | 0.0725 | 0.0725 | 1.005 | 1.005 | +0.01 ps |
| schematic | sg13g2_inv_1 | typ | A->Y rise_transition | 0.0186/0.0234 | 0.1009 | 0.1002 | 0.1002 | 0.994 | 0.994 | -0.01 ps |
| schematic | sg13g2_inv_1 | typ | A->Y fall_transition | 0.0186/0.0234 | 0.0751 | 0.0745 | 0.0745 | 0.992 | 0.992 | -0.00 ps |
| schematic | sg13g2_inv_1 | typ | A->Y cell_rise | 0.0186/0.108 | 0.3189 | 0.3185 | 0.3185 | 0.999 | 0.999 | +0.01 ps |
| schematic | sg13g2_inv_1 | typ | A->Y cell_fall | 0.0186/0.108 | 0.2588 | 0.2580 | 0.2580 | 0.997 | 0.997 | +0.01 ps |
| schematic | sg13g2_inv_1 | typ | A->Y rise_transition | 0.0186/0.108 | 0.4404 | 0.4383 | 0.4383 | 0.995 | 0.995 | -0.00 ps |
| schematic | sg13g2_inv_1 | typ | A->Y fall_transition | 0.0186/0.108 | 0.3282 | 0.3254 | 0.3254 | 0.992 | 0.992 | -0.00 ps |
| schematic | sg13g2_inv_1 | typ | A->Y cell_rise | 0.0966/0.001 | 0.0398 | 0.0397 | 0.0397 | 0.997 | 0.997 | -0.00 ps |
| schematic | sg13g2_inv_1 | typ | A->Y cell_fall | 0.0966/0.001 | 0.0397 | 0.0395 | 0.0394 | 0.994 | 0.994 | -0.00 ps |
| schematic | sg13g2_inv_1 | typ | A->Y rise_transition | 0.0966/0.001 | 0.0294 | 0.0290 | 0.0290 | 0.985 | 0.985 | +0.00 ps |
| schematic | sg13g2_inv_1 | typ | A->Y fall_transition | 0.0966/0.001 | 0.0251 | 0.0252 | 0.0252 | 1.005 | 1.005 | +0.00 ps |
| schematic | sg13g2_inv_1 | typ | A->Y cell_rise | 0.0966/0.0234 | 0.1274 | 0.1272 | 0.1272 | 0.998 | 0.998 | -0.00 ps |
| schematic | sg13g2_inv_1 | typ | A->Y cell_fall | 0.0966/0.0234 | 0.1178 | 0.1179 | 0.1179 | 1.001 | 1.001 | -0.01 ps |
| schematic | sg13g2_inv_1 | typ | A->Y rise_transition | 0.0966/0.0234 | 0.1102 | 0.1105 | 0.1105 | 1.003 | 1.003 | +0.03 ps |
| schematic | sg13g2_inv_1 | typ | A->Y fall_transition | 0.0966/0.0234 | 0.0889 | 0.0894 | 0.0894 | 1.005 | 1.006 | +0.02 ps |
| schematic | sg13g2_inv_1 | typ | A->Y cell_rise | 0.0966/0.108 | 0.3634 | 0.3634 | 0.3634 | 1.000 | 1.000 | -0.01 ps |
| schematic | sg13g2_inv_1 | typ | A->Y cell_fall | 0.0966/0.108 | 0.3090 | 0.3102 | 0.3102 | 1.004 | 1.004 | -0.01 ps |
| schematic | sg13g2_inv_1 | typ | A->Y rise_transition | 0.0966/0.108 | 0.4405 | 0.4386 | 0.4386 | 0.996 | 0.996 | +0.00 ps |
| schematic | sg13g2_inv_1 | typ | A->Y fall_transition | 0.0966/0.108 | 0.3291 | 0.3278 | 0.3278 | 0.996 | 0.996 | +0.00 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_rise | 0.0186/0.001 | 0.0227 | 0.0242 | 0.0242 | 1.066 | 1.066 | +0.00 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_fall | 0.0186/0.001 | 0.0301 | 0.0320 | 0.0320 | 1.062 | 1.063 | +0.00 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y rise_transition | 0.0186/0.001 | 0.0143 | 0.0159 | 0.0158 | 1.107 | 1.103 | -0.06 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y fall_transition | 0.0186/0.001 | 0.0190 | 0.0209 | 0.0209 | 1.098 | 1.098 | -0.01 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_rise | 0.0186/0.0234 | 0.0869 | 0.0881 | 0.0881 | 1.015 | 1.015 | -0.00 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_fall | 0.0186/0.0234 | 0.1241 | 0.1255 | 0.1255 | 1.011 | 1.011 | +0.01 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y rise_transition | 0.0186/0.0234 | 0.1030 | 0.1036 | 0.1036 | 1.006 | 1.006 | +0.00 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y fall_transition | 0.0186/0.0234 | 0.1398 | 0.1407 | 0.1407 | 1.006 | 1.006 | -0.01 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_rise | 0.0186/0.108 | 0.3208 | 0.3210 | 0.3210 | 1.000 | 1.000 | +0.00 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_fall | 0.0186/0.108 | 0.4694 | 0.4693 | 0.4693 | 1.000 | 1.000 | +0.01 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y rise_transition | 0.0186/0.108 | 0.4426 | 0.4417 | 0.4417 | 0.998 | 0.998 | -0.01 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y fall_transition | 0.0186/0.108 | 0.6005 | 0.5984 | 0.5984 | 0.996 | 0.996 | +0.00 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_rise | 0.0966/0.001 | 0.0437 | 0.0456 | 0.0456 | 1.044 | 1.044 | -0.00 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_fall | 0.0966/0.001 | 0.0529 | 0.0555 | 0.0555 | 1.048 | 1.048 | +0.00 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y rise_transition | 0.0966/0.001 | 0.0318 | 0.0328 | 0.0328 | 1.032 | 1.032 | -0.01 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y fall_transition | 0.0966/0.001 | 0.0343 | 0.0362 | 0.0362 | 1.053 | 1.053 | +0.00 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_rise | 0.0966/0.0234 | 0.1295 | 0.1302 | 0.1302 | 1.005 | 1.005 | -0.01 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_fall | 0.0966/0.0234 | 0.1656 | 0.1676 | 0.1676 | 1.012 | 1.012 | -0.01 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y rise_transition | 0.0966/0.0234 | 0.1118 | 0.1134 | 0.1134 | 1.014 | 1.014 | +0.03 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y fall_transition | 0.0966/0.0234 | 0.1464 | 0.1491 | 0.1491 | 1.018 | 1.018 | +0.02 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_rise | 0.0966/0.108 | 0.3655 | 0.3661 | 0.3661 | 1.002 | 1.002 | +0.00 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y cell_fall | 0.0966/0.108 | 0.5119 | 0.5135 | 0.5135 | 1.003 | 1.003 | -0.01 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y rise_transition | 0.0966/0.108 | 0.4427 | 0.4419 | 0.4419 | 0.998 | 0.998 | +0.00 ps |
| schematic | sg13g2_nand2_1 | typ | A->Y fall_transition | 0.0966/0.108 | 0.6005 | 0.5984 | 0.5984 | 0.996 | 0.997 | +0.01 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_rise | 0.0186/0.001 | 0.0265 | 0.0285 | 0.0285 | 1.077 | 1.077 | +0.00 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_fall | 0.0186/0.001 | 0.0351 | 0.0378 | 0.0378 | 1.077 | 1.077 | -0.00 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y rise_transition | 0.0186/0.001 | 0.0176 | 0.0195 | 0.0195 | 1.110 | 1.109 | -0.02 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y fall_transition | 0.0186/0.001 | 0.0183 | 0.0201 | 0.0200 | 1.094 | 1.093 | -0.02 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_rise | 0.0186/0.0234 | 0.0902 | 0.0921 | 0.0921 | 1.021 | 1.021 | +0.01 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_fall | 0.0186/0.0234 | 0.1282 | 0.1303 | 0.1304 | 1.017 | 1.017 | +0.00 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y rise_transition | 0.0186/0.0234 | 0.1069 | 0.1080 | 0.1080 | 1.011 | 1.011 | -0.00 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y fall_transition | 0.0186/0.0234 | 0.1399 | 0.1407 | 0.1407 | 1.006 | 1.006 | -0.00 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_rise | 0.0186/0.108 | 0.3244 | 0.3252 | 0.3252 | 1.002 | 1.002 | +0.01 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_fall | 0.0186/0.108 | 0.4734 | 0.4740 | 0.4740 | 1.001 | 1.001 | +0.00 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y rise_transition | 0.0186/0.108 | 0.4467 | 0.4464 | 0.4464 | 0.999 | 0.999 | +0.01 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y fall_transition | 0.0186/0.108 | 0.6001 | 0.5984 | 0.5984 | 0.997 | 0.997 | -0.00 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_rise | 0.0966/0.001 | 0.0522 | 0.0547 | 0.0547 | 1.047 | 1.047 | -0.00 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_fall | 0.0966/0.001 | 0.0597 | 0.0632 | 0.0632 | 1.059 | 1.059 | +0.00 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y rise_transition | 0.0966/0.001 | 0.0343 | 0.0354 | 0.0354 | 1.033 | 1.033 | +0.00 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y fall_transition | 0.0966/0.001 | 0.0280 | 0.0292 | 0.0292 | 1.042 | 1.042 | +0.00 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_rise | 0.0966/0.0234 | 0.1335 | 0.1348 | 0.1347 | 1.010 | 1.009 | -0.01 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_fall | 0.0966/0.0234 | 0.1651 | 0.1677 | 0.1677 | 1.016 | 1.016 | -0.01 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y rise_transition | 0.0966/0.0234 | 0.1154 | 0.1173 | 0.1173 | 1.017 | 1.017 | +0.02 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y fall_transition | 0.0966/0.0234 | 0.1438 | 0.1456 | 0.1457 | 1.013 | 1.013 | +0.03 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_rise | 0.0966/0.108 | 0.3691 | 0.3703 | 0.3703 | 1.003 | 1.003 | -0.01 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y cell_fall | 0.0966/0.108 | 0.5114 | 0.5132 | 0.5132 | 1.004 | 1.003 | -0.01 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y rise_transition | 0.0966/0.108 | 0.4482 | 0.4466 | 0.4466 | 0.996 | 0.996 | +0.00 ps |
| schematic | sg13g2_nand2_1 | typ | B->Y fall_transition | 0.0966/0.108 | 0.6001 | 0.5984 | 0.5984 | 0.997 | 0.997 | -0.00 ps |
| schematic | sg13g2_dfrbp_1 | typ | CLK->Q cell_rise | 0.0966/0.0234 | 0.2866 | 0.2871 | 0.2871 | 1.002 | 1.002 | +0.00 ps |
| schematic | sg13g2_dfrbp_1 | typ | CLK->Q cell_fall | 0.0966/0.0234 | 0.2616 | 0.2554 | 0.2554 | 0.976 | 0.976 | +0.00 ps |
| schematic | sg13g2_dfrbp_1 | typ | CLK->Q rise_transition | 0.0966/0.0234 | 0.1033 | 0.1026 | 0.1026 | 0.993 | 0.993 | +0.00 ps |
| schematic | sg13g2_dfrbp_1 | typ | CLK->Q fall_transition | 0.0966/0.0234 | 0.0790 | 0.0781 | 0.0781 | 0.988 | 0.988 | +0.00 ps |
| schematic | sg13g2_dfrbp_1 | typ | setup rise | 0.51636/0.51636 | 0.1859 | 0.1978 | 0.1962 | 1.064 | 1.055 | -1.65 ps |
| schematic | sg13g2_dfrbp_1 | typ | setup fall | 0.51636/0.51636 | 0.1706 | 0.1815 | 0.1797 | 1.064 | 1.054 | -1.75 ps |
| schematic | sg13g2_dfrbp_1 | typ | hold rise | 0.51636/0.51636 | -0.1375 | -0.1371 | -0.1390 | 0.997 | 1.011 | -1.89 ps |
| schematic | sg13g2_dfrbp_1 | typ | hold fall | 0.51636/0.51636 | -0.0942 | -0.0898 | -0.0900 | 0.953 | 0.955 | -0.24 ps |
| schematic | sg13g2_dlhq_1 | typ | GATE->Q cell_rise | 0.0966/0.0234 | 0.2509 | 0.2467 | 0.2467 | 0.983 | 0.983 | +0.00 ps |
| schematic | sg13g2_dlhq_1 | typ | GATE->Q cell_fall | 0.0966/0.0234 | 0.2516 | 0.2422 | 0.2422 | 0.963 | 0.963 | +0.00 ps |
| schematic | sg13g2_dlhq_1 | typ | GATE->Q rise_transition | 0.0966/0.0234 | 0.1028 | 0.1021 | 0.1021 | 0.994 | 0.994 | +0.00 ps |
| schematic | sg13g2_dlhq_1 | typ | GATE->Q fall_transition | 0.0966/0.0234 | 0.0785 | 0.0780 | 0.0780 | 0.994 | 0.994 | +0.00 ps |
| schematic | sg13g2_dlhq_1 | typ | setup rise | 0.51636/0.51636 | 0.1910 | 0.1930 | 0.1921 | 1.011 | 1.006 | -0.94 ps |
| schematic | sg13g2_dlhq_1 | typ | setup fall | 0.51636/0.51636 | 0.0331 | 0.0341 | 0.0344 | 1.029 | 1.038 | +0.30 ps |
| schematic | sg13g2_dlhq_1 | typ | hold rise | 0.51636/0.51636 | -0.1732 | -0.1669 | -0.1677 | 0.964 | 0.968 | -0.84 ps |
| schematic | sg13g2_dlhq_1 | typ | hold fall | 0.51636/0.51636 | -0.0255 | -0.0219 | -0.0205 | 0.858 | 0.805 | +1.35 ps |
| schematic | sg13g2_inv_1 | typ | pin cap A rise | - | 2.92 | 2.95 | 2.95 | 1.012 | 1.012 | +0 fF |
| schematic | sg13g2_inv_1 | typ | pin cap A fall | - | 2.82 | 2.87 | 2.87 | 1.018 | 1.018 | +0 fF |
| schematic | sg13g2_nand2_1 | typ | pin cap A rise | - | 2.93 | 2.77 | 2.77 | 0.946 | 0.946 | +0 fF |
| schematic | sg13g2_nand2_1 | typ | pin cap A fall | - | 2.84 | 2.87 | 2.87 | 1.007 | 1.007 | +0 fF |
| schematic | sg13g2_nand2_1 | typ | pin cap B rise | - | 3.10 | 3.36 | 3.36 | 1.084 | 1.084 | +0 fF |
| schematic | sg13g2_nand2_1 | typ | pin cap B fall | - | 2.86 | 2.84 | 2.84 | 0.994 | 0.994 | +0 fF |
| schematic | sg13g2_dfrbp_1 | typ | pin cap CLK rise | - | 2.97 | 3.49 | 3.49 | 1.175 | 1.175 | +0 fF |
| schematic | sg13g2_dfrbp_1 | typ | pin cap CLK fall | - | 2.54 | 3.29 | 3.29 | 1.297 | 1.297 | +0 fF |
| schematic | sg13g2_dfrbp_1 | typ | pin cap D rise | - | 1.42 | 1.37 | 1.37 | 0.969 | 0.969 | +0 fF |
| schematic | sg13g2_dfrbp_1 | typ | pin cap D fall | - | 1.68 | 1.39 | 1.39 | 0.824 | 0.824 | +0 fF |
| schematic | sg13g2_dlhq_1 | typ | pin cap D rise | - | 2.31 | 2.74 | 2.74 | 1.186 | 1.186 | +0 fF |
| schematic | sg13g2_dlhq_1 | typ | pin cap D fall | - | 2.25 | 2.61 | 2.61 | 1.160 | 1.160 | +0 fF |
| schematic | sg13g2_dlhq_1 | typ | pin cap GATE rise | - | 2.58 | 3.16 | 3.16 | 1.223 | 1.223 | +0 fF |
| schematic | sg13g2_dlhq_1 | typ | pin cap GATE fall | - | 1.69 | 2.84 | 2.84 | 1.685 | 1.685 | +0 fF |
| schematic | sg13g2_inv_1 | typ | leakage A=0 | - | 43.5 | 40.7 | 40.7 | 0.934 | 0.934 | +0 pW |
| schematic | sg13g2_inv_1 | typ | leakage A=1 | - | 82.5 | 54.1 | 54.1 | 0.656 | 0.656 | +0 pW |
| schematic | sg13g2_inv_1 | typ | leakage mean (our states) | - | 63.0 | 47.4 | 47.4 | 0.752 | 0.752 | +0 pW |
| schematic | sg13g2_nand2_1 | typ | leakage A=0,B=0 | - | 49.1 | 47.2 | 47.2 | 0.962 | 0.962 | +0 pW |
| schematic | sg13g2_nand2_1 | typ | leakage A=0,B=1 | - | 67.8 | 40.7 | 40.7 | 0.600 | 0.600 | +0 pW |
| schematic | sg13g2_nand2_1 | typ | leakage A=1,B=0 | - | 43.4 | 38.3 | 38.3 | 0.884 | 0.884 | +0 pW |
| schematic | sg13g2_nand2_1 | typ | leakage A=1,B=1 | - | 164.8 | 108.2 | 108.2 | 0.657 | 0.657 | +0 pW |
| schematic | sg13g2_nand2_1 | typ | leakage mean (our states) | - | 81.2 | 58.6 | 58.6 | 0.721 | 0.721 | +0 pW |
| schematic | sg13g2_dfrbp_1 | typ | leakage CLK=0,D=0,Q=0 | - | 517.6 | 448.8 | 448.8 | 0.867 | 0.867 | +0 pW |
| schematic | sg13g2_dfrbp_1 | typ | leakage CLK=0,D=0,Q=1 | - | 652.1 | 577.0 | 577.0 | 0.885 | 0.885 | +0 pW |
| schematic | sg13g2_dfrbp_1 | typ | leakage CLK=0,D=1,Q=0 | - | 637.2 | 547.5 | 547.5 | 0.859 | 0.859 | +0 pW |
| schematic | sg13g2_dfrbp_1 | typ | leakage CLK=0,D=1,Q=1 | - | 630.5 | 540.3 | 540.3 | 0.857 | 0.857 | +0 pW |
| schematic | sg13g2_dfrbp_1 | typ | leakage CLK=1,D=0,Q=0 | - | 522.0 | 427.7 | 427.7 | 0.819 | 0.819 | +0 pW |
| schematic | sg13g2_dfrbp_1 | typ | leakage CLK=1,D=0,Q=1 | - | 638.6 | 534.9 | 534.9 | 0.838 | 0.838 | +0 pW |
| schematic | sg13g2_dfrbp_1 | typ | leakage CLK=1,D=1,Q=0 | - | 603.1 | 491.1 | 491.1 | 0.814 | 0.814 | +0 pW |
| schematic | sg13g2_dfrbp_1 | typ | leakage CLK=1,D=1,Q=1 | - | 649.1 | 533.5 | 533.5 | 0.822 | 0.822 | +0 pW |
| schematic | sg13g2_dfrbp_1 | typ | leakage mean (our states) | - | 606.3 | 512.6 | 512.6 | 0.845 | 0.845 | +0 pW |
| schematic | sg13g2_dlhq_1 | typ | leakage GATE=0,D=0,Q=0 | - | 353.8 | 332.5 | 332.5 | 0.940 | 0.940 | +0 pW |
| schematic | sg13g2_dlhq_1 | typ | leakage GATE=0,D=0,Q=1 | - | 339.7 | 317.4 | 317.4 | 0.934 | 0.934 | +0 pW |
| schematic | sg13g2_dlhq_1 | typ | leakage GATE=0,D=1,Q=0 | - | 417.2 | 377.7 | 377.7 | 0.905 | 0.905 | +0 pW |
| schematic | sg13g2_dlhq_1 | typ | leakage GATE=0,D=1,Q=1 | - | 350.0 | 311.4 | 311.4 | 0.890 | 0.890 | +0 pW |
| schematic | sg13g2_dlhq_1 | typ | leakage GATE=1,D=0,Q=0 | - | 381.8 | 335.4 | 335.4 | 0.878 | 0.878 | +0 pW |
| schematic | sg13g2_dlhq_1 | typ | leakage GATE=1,D=1,Q=1 | - | 368.7 | 304.9 | 304.9 | 0.827 | 0.827 | +0 pW |
| schematic | sg13g2_dlhq_1 | typ | leakage mean (our states) | - | 368.5 | 329.9 | 329.9 | 0.895 | 0.895 | +0 pW |
| schematic | sg13g2_inv_1 | slow | A->Y cell_rise | 0.0186/0.001 | 0.0282 | 0.0290 | 0.0290 | 1.028 | 1.028 | -0.00 ps |
| schematic | sg13g2_inv_1 | slow | A->Y cell_fall | 0.0186/0.001 | 0.0276 | 0.0281 | 0.0281 | 1.017 | 1.017 | +0.00 ps |
| schematic | sg13g2_inv_1 | slow | A->Y rise_transition | 0.0186/0.001 | 0.0179 | 0.0180 | 0.0180 | 1.004 | 1.003 | -0.01 ps |
| schematic | sg13g2_inv_1 | slow | A->Y fall_transition | 0.0186/0.001 | 0.0149 | 0.0150 | 0.0149 | 1.008 | 1.005 | -0.05 ps |
| schematic | sg13g2_inv_1 | slow | A->Y cell_rise | 0.0186/0.0234 | 0.1281 | 0.1280 | 0.1280 | 0.999 | 0.999 | -0.00 ps |
| schematic | sg13g2_inv_1 | slow | A->Y cell_fall | 0.0186/0.0234 | 0.1127 | 0.1127 | 0.1127 | 1.000 | 1.000 | +0.01 ps |
| schematic | sg13g2_inv_1 | slow | A->Y rise_transition | 0.0186/0.0234 | 0.1562 | 0.1552 | 0.1552 | 0.993 | 0.993 | +0.00 ps |
| schematic | sg13g2_inv_1 | slow | A->Y fall_transition | 0.0186/0.0234 | 0.1243 | 0.1235 | 0.1235 | 0.994 | 0.994 | -0.00 ps |
| schematic | sg13g2_inv_1 | slow | A->Y cell_rise | 0.0186/0.108 | 0.4941 | 0.4931 | 0.4931 | 0.998 | 0.998 | +0.01 ps |
| schematic | sg13g2_inv_1 | slow | A->Y cell_fall | 0.0186/0.108 | 0.4241 | 0.4229 | 0.4230 | 0.997 | 0.997 | +0.01 ps |
| schematic | sg13g2_inv_1 | slow | A->Y rise_transition | 0.0186/0.108 | 0.6802 | 0.6777 | 0.6777 | 0.996 | 0.996 | +0.00 ps |
| schematic | sg13g2_inv_1 | slow | A->Y fall_transition | 0.0186/0.108 | 0.5431 | 0.5400 | 0.5400 | 0.994 | 0.994 | +0.00 ps |
| schematic | sg13g2_inv_1 | slow | A->Y cell_rise | 0.0966/0.001 | 0.0555 | 0.0558 | 0.0558 | 1.006 | 1.006 | -0.00 ps |
| schematic | sg13g2_inv_1 | slow | A->Y cell_fall | 0.0966/0.001 | 0.0547 | 0.0551 | 0.0551 | 1.006 | 1.006 | +0.00 ps |
| schematic | sg13g2_inv_1 | slow | A->Y rise_transition | 0.0966/0.001 | 0.0351 | 0.0349 | 0.0349 | 0.994 | 0.994 | -0.00 ps |
| schematic | sg13g2_inv_1 | slow | A->Y fall_transition | 0.0966/0.001 | 0.0316 | 0.0314 | 0.0313 | 0.994 | 0.993 | -0.02 ps |
| schematic | sg13g2_inv_1 | slow | A->Y cell_rise | 0.0966/0.0234 | 0.1722 | 0.1737 | 0.1737 | 1.009 | 1.009 | -0.01 ps |
| schematic | sg13g2_inv_1 | slow | A->Y cell_fall | 0.0966/0.0234 | 0.1622 | 0.1633 | 0.1633 | 1.007 | 1.007 | -0.01 ps |
| schematic | sg13g2_inv_1 | slow | A->Y rise_transition | 0.0966/0.0234 | 0.1593 | 0.1602 | 0.1603 | 1.006 | 1.006 | +0.03 ps |
| schematic | sg13g2_inv_1 | slow | A->Y fall_transition | 0.0966/0.0234 | 0.1316 | 0.1334 | 0.1334 | 1.014 | 1.014 | +0.02 ps |
| schematic | sg13g2_inv_1 | slow | A->Y cell_rise | 0.0966/0.108 | 0.5387 | 0.5397 | 0.5396 | 1.002 | 1.002 | -0.01 ps |
| schematic | sg13g2_inv_1 | slow | A->Y cell_fall | 0.0966/0.108 | 0.4744 | 0.4759 | 0.4758 | 1.003 | 1.003 | -0.01 ps |
| schematic | sg13g2_inv_1 | slow | A->Y rise_transition | 0.0966/0.108 | 0.6805 | 0.6777 | 0.6777 | 0.996 | 0.996 | +0.00 ps |
| schematic | sg13g2_inv_1 | slow | A->Y fall_transition | 0.0966/0.108 | 0.5440 | 0.5400 | 0.5400 | 0.993 | 0.993 | +0.00 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_rise | 0.0186/0.001 | 0.0314 | 0.0338 | 0.0338 | 1.073 | 1.074 | +0.00 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_fall | 0.0186/0.001 | 0.0446 | 0.0478 | 0.0478 | 1.072 | 1.072 | +0.01 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y rise_transition | 0.0186/0.001 | 0.0209 | 0.0230 | 0.0230 | 1.100 | 1.099 | -0.03 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y fall_transition | 0.0186/0.001 | 0.0302 | 0.0332 | 0.0332 | 1.098 | 1.098 | -0.01 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_rise | 0.0186/0.0234 | 0.1310 | 0.1323 | 0.1323 | 1.010 | 1.009 | -0.02 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_fall | 0.0186/0.0234 | 0.1994 | 0.2015 | 0.2015 | 1.011 | 1.011 | +0.01 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y rise_transition | 0.0186/0.0234 | 0.1591 | 0.1606 | 0.1606 | 1.009 | 1.009 | +0.00 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y fall_transition | 0.0186/0.0234 | 0.2304 | 0.2327 | 0.2327 | 1.010 | 1.010 | -0.00 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_rise | 0.0186/0.108 | 0.4970 | 0.4809 | 0.4809 | 0.968 | 0.968 | +0.01 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_fall | 0.0186/0.108 | 0.7718 | 0.7726 | 0.7726 | 1.001 | 1.001 | +0.01 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y rise_transition | 0.0186/0.108 | 0.6834 | 0.6832 | 0.6832 | 1.000 | 1.000 | +0.01 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y fall_transition | 0.0186/0.108 | 0.9888 | 0.9873 | 0.9873 | 0.998 | 0.998 | +0.00 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_rise | 0.0966/0.001 | 0.0604 | 0.0634 | 0.0634 | 1.050 | 1.050 | -0.00 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_fall | 0.0966/0.001 | 0.0735 | 0.0776 | 0.0776 | 1.056 | 1.056 | +0.00 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y rise_transition | 0.0966/0.001 | 0.0377 | 0.0397 | 0.0397 | 1.054 | 1.054 | +0.00 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y fall_transition | 0.0966/0.001 | 0.0453 | 0.0479 | 0.0479 | 1.057 | 1.057 | -0.00 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_rise | 0.0966/0.0234 | 0.1753 | 0.1782 | 0.1782 | 1.017 | 1.017 | -0.01 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_fall | 0.0966/0.0234 | 0.2409 | 0.2452 | 0.2452 | 1.018 | 1.018 | -0.01 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y rise_transition | 0.0966/0.0234 | 0.1622 | 0.1653 | 0.1653 | 1.019 | 1.019 | +0.01 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y fall_transition | 0.0966/0.0234 | 0.2321 | 0.2359 | 0.2359 | 1.017 | 1.017 | +0.01 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_rise | 0.0966/0.108 | 0.5420 | 0.5349 | 0.5349 | 0.987 | 0.987 | -0.01 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y cell_fall | 0.0966/0.108 | 0.8144 | 0.8170 | 0.8170 | 1.003 | 1.003 | -0.01 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y rise_transition | 0.0966/0.108 | 0.6840 | 0.6832 | 0.6832 | 0.999 | 0.999 | +0.00 ps |
| schematic | sg13g2_nand2_1 | slow | A->Y fall_transition | 0.0966/0.108 | 0.9890 | 0.9873 | 0.9873 | 0.998 | 0.998 | +0.01 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_rise | 0.0186/0.001 | 0.0368 | 0.0397 | 0.0397 | 1.081 | 1.081 | +0.01 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_fall | 0.0186/0.001 | 0.0522 | 0.0569 | 0.0569 | 1.091 | 1.091 | +0.00 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y rise_transition | 0.0186/0.001 | 0.0260 | 0.0287 | 0.0287 | 1.104 | 1.103 | -0.02 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y fall_transition | 0.0186/0.001 | 0.0299 | 0.0329 | 0.0328 | 1.098 | 1.097 | -0.03 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_rise | 0.0186/0.0234 | 0.1361 | 0.1386 | 0.1385 | 1.018 | 1.018 | -0.03 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_fall | 0.0186/0.0234 | 0.2058 | 0.2097 | 0.2097 | 1.019 | 1.019 | +0.01 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y rise_transition | 0.0186/0.0234 | 0.1647 | 0.1671 | 0.1671 | 1.014 | 1.014 | +0.00 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y fall_transition | 0.0186/0.0234 | 0.2306 | 0.2327 | 0.2327 | 1.009 | 1.009 | -0.00 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_rise | 0.0186/0.108 | 0.5025 | 0.4871 | 0.4871 | 0.969 | 0.969 | +0.01 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_fall | 0.0186/0.108 | 0.7780 | 0.7807 | 0.7807 | 1.003 | 1.003 | +0.01 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y rise_transition | 0.0186/0.108 | 0.6894 | 0.6901 | 0.6901 | 1.001 | 1.001 | +0.00 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y fall_transition | 0.0186/0.108 | 0.9888 | 0.9873 | 0.9873 | 0.999 | 0.999 | +0.00 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_rise | 0.0966/0.001 | 0.0701 | 0.0739 | 0.0739 | 1.054 | 1.054 | -0.00 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_fall | 0.0966/0.001 | 0.0840 | 0.0900 | 0.0900 | 1.071 | 1.071 | +0.00 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y rise_transition | 0.0966/0.001 | 0.0409 | 0.0431 | 0.0431 | 1.054 | 1.054 | -0.02 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y fall_transition | 0.0966/0.001 | 0.0384 | 0.0407 | 0.0407 | 1.062 | 1.062 | +0.01 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_rise | 0.0966/0.0234 | 0.1807 | 0.1847 | 0.1847 | 1.022 | 1.022 | -0.02 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_fall | 0.0966/0.0234 | 0.2460 | 0.2516 | 0.2516 | 1.023 | 1.023 | -0.01 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y rise_transition | 0.0966/0.0234 | 0.1675 | 0.1714 | 0.1714 | 1.023 | 1.023 | +0.03 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y fall_transition | 0.0966/0.0234 | 0.2315 | 0.2346 | 0.2346 | 1.013 | 1.013 | +0.01 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_rise | 0.0966/0.108 | 0.5474 | 0.5412 | 0.5412 | 0.989 | 0.989 | -0.02 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y cell_fall | 0.0966/0.108 | 0.8192 | 0.8233 | 0.8233 | 1.005 | 1.005 | -0.01 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y rise_transition | 0.0966/0.108 | 0.6895 | 0.6901 | 0.6901 | 1.001 | 1.001 | +0.00 ps |
| schematic | sg13g2_nand2_1 | slow | B->Y fall_transition | 0.0966/0.108 | 0.9888 | 0.9873 | 0.9873 | 0.999 | 0.999 | +0.01 ps |
| schematic | sg13g2_dfrbp_1 | slow | CLK->Q cell_rise | 0.0966/0.0234 | 0.4291 | 0.4322 | 0.4322 | 1.007 | 1.007 | +0.00 ps |
| schematic | sg13g2_dfrbp_1 | slow | CLK->Q cell_fall | 0.0966/0.0234 | 0.3983 | 0.3911 | 0.3911 | 0.982 | 0.982 | +0.00 ps |
| schematic | sg13g2_dfrbp_1 | slow | CLK->Q rise_transition | 0.0966/0.0234 | 0.1601 | 0.1588 | 0.1588 | 0.992 | 0.992 | +0.00 ps |
| schematic | sg13g2_dfrbp_1 | slow | CLK->Q fall_transition | 0.0966/0.0234 | 0.1301 | 0.1290 | 0.1290 | 0.992 | 0.992 | +0.00 ps |
| schematic | sg13g2_dlhq_1 | slow | GATE->Q cell_rise | 0.0966/0.0234 | 0.3773 | 0.3728 | 0.3728 | 0.988 | 0.988 | +0.00 ps |
| schematic | sg13g2_dlhq_1 | slow | GATE->Q cell_fall | 0.0966/0.0234 | 0.3845 | 0.3719 | 0.3719 | 0.967 | 0.967 | +0.00 ps |
| schematic | sg13g2_dlhq_1 | slow | GATE->Q rise_transition | 0.0966/0.0234 | 0.1590 | 0.1581 | 0.1581 | 0.995 | 0.995 | +0.00 ps |
| schematic | sg13g2_dlhq_1 | slow | GATE->Q fall_transition | 0.0966/0.0234 | 0.1292 | 0.1287 | 0.1287 | 0.996 | 0.996 | +0.00 ps |
| schematic | sg13g2_inv_1 | slow | pin cap A rise | - | 2.76 | 2.67 | 2.67 | 0.967 | 0.967 | +0 fF |
| schematic | sg13g2_inv_1 | slow | pin cap A fall | - | 2.65 | 2.60 | 2.60 | 0.984 | 0.984 | +0 fF |
| schematic | sg13g2_nand2_1 | slow | pin cap A rise | - | 2.77 | 2.54 | 2.54 | 0.915 | 0.915 | +0 fF |
| schematic | sg13g2_nand2_1 | slow | pin cap A fall | - | 2.67 | 2.61 | 2.61 | 0.976 | 0.976 | +0 fF |
| schematic | sg13g2_nand2_1 | slow | pin cap B rise | - | 2.88 | 3.08 | 3.08 | 1.067 | 1.067 | +0 fF |
| schematic | sg13g2_nand2_1 | slow | pin cap B fall | - | 2.69 | 2.59 | 2.59 | 0.963 | 0.963 | +0 fF |
| schematic | sg13g2_dfrbp_1 | slow | pin cap CLK rise | - | 2.79 | 2.94 | 2.94 | 1.054 | 1.054 | +0 fF |
| schematic | sg13g2_dfrbp_1 | slow | pin cap CLK fall | - | 2.36 | 2.82 | 2.82 | 1.199 | 1.199 | +0 fF |
| schematic | sg13g2_dfrbp_1 | slow | pin cap D rise | - | 1.34 | 1.21 | 1.21 | 0.902 | 0.902 | +0 fF |
| schematic | sg13g2_dfrbp_1 | slow | pin cap D fall | - | 1.59 | 1.24 | 1.24 | 0.780 | 0.780 | +0 fF |
| schematic | sg13g2_dlhq_1 | slow | pin cap D rise | - | 2.17 | 2.27 | 2.27 | 1.047 | 1.047 | +0 fF |
| schematic | sg13g2_dlhq_1 | slow | pin cap D fall | - | 2.10 | 2.19 | 2.19 | 1.042 | 1.042 | +0 fF |
| schematic | sg13g2_dlhq_1 | slow | pin cap GATE rise | - | 2.42 | 2.60 | 2.60 | 1.076 | 1.076 | +0 fF |
| schematic | sg13g2_dlhq_1 | slow | pin cap GATE fall | - | 1.55 | 2.43 | 2.43 | 1.567 | 1.567 | +0 fF |
| schematic | sg13g2_inv_1 | slow | leakage A=0 | - | 135.3 | 133.0 | 133.0 | 0.983 | 0.983 | +0 pW |
| schematic | sg13g2_inv_1 | slow | leakage A=1 | - | 477.8 | 470.8 | 470.8 | 0.985 | 0.985 | +0 pW |
| schematic | sg13g2_inv_1 | slow | leakage mean (our states) | - | 306.5 | 301.9 | 301.9 | 0.985 | 0.985 | +0 pW |
| schematic | sg13g2_nand2_1 | slow | leakage A=0,B=0 | - | 45.5 | 44.0 | 44.0 | 0.967 | 0.967 | +0 pW |
| schematic | sg13g2_nand2_1 | slow | leakage A=0,B=1 | - | 139.4 | 133.0 | 133.0 | 0.954 | 0.954 | +0 pW |
| schematic | sg13g2_nand2_1 | slow | leakage A=1,B=0 | - | 124.4 | 120.6 | 120.6 | 0.969 | 0.969 | +0 pW |
| schematic | sg13g2_nand2_1 | slow | leakage A=1,B=1 | - | 955.4 | 941.5 | 941.5 | 0.986 | 0.986 | +0 pW |
| schematic | sg13g2_nand2_1 | slow | leakage mean (our states) | - | 316.2 | 309.8 | 309.8 | 0.980 | 0.980 | +0 pW |
| schematic | sg13g2_dfrbp_1 | slow | leakage CLK=0,D=0,Q=0 | - | 2393.3 | 2358.9 | 2358.9 | 0.986 | 0.986 | +0 pW |
| schematic | sg13g2_dfrbp_1 | slow | leakage CLK=0,D=0,Q=1 | - | 3177.0 | 3137.8 | 3137.8 | 0.988 | 0.988 | +0 pW |
| schematic | sg13g2_dfrbp_1 | slow | leakage CLK=0,D=1,Q=0 | - | 3035.9 | 2991.8 | 2991.8 | 0.985 | 0.985 | +0 pW |
| schematic | sg13g2_dfrbp_1 | slow | leakage CLK=0,D=1,Q=1 | - | 2937.8 | 2893.6 | 2893.6 | 0.985 | 0.985 | +0 pW |
| schematic | sg13g2_dfrbp_1 | slow | leakage CLK=1,D=0,Q=0 | - | 2297.7 | 2258.5 | 2258.5 | 0.983 | 0.983 | +0 pW |
| schematic | sg13g2_dfrbp_1 | slow | leakage CLK=1,D=0,Q=1 | - | 2901.1 | 2854.7 | 2854.7 | 0.984 | 0.984 | +0 pW |
| schematic | sg13g2_dfrbp_1 | slow | leakage CLK=1,D=1,Q=0 | - | 2800.3 | 2754.1 | 2754.1 | 0.984 | 0.984 | +0 pW |
| schematic | sg13g2_dfrbp_1 | slow | leakage CLK=1,D=1,Q=1 | - | 3038.2 | 2989.6 | 2989.6 | 0.984 | 0.984 | +0 pW |
| schematic | sg13g2_dfrbp_1 | slow | leakage mean (our states) | - | 2822.7 | 2779.9 | 2779.9 | 0.985 | 0.985 | +0 pW |
| schematic | sg13g2_dlhq_1 | slow | leakage GATE=0,D=0,Q=0 | - | 1648.8 | 1631.6 | 1631.6 | 0.990 | 0.990 | +0 pW |
| schematic | sg13g2_dlhq_1 | slow | leakage GATE=0,D=0,Q=1 | - | 1392.4 | 1374.7 | 1374.7 | 0.987 | 0.987 | +0 pW |
| schematic | sg13g2_dlhq_1 | slow | leakage GATE=0,D=1,Q=0 | - | 2124.8 | 2103.7 | 2103.7 | 0.990 | 0.990 | +0 pW |
| schematic | sg13g2_dlhq_1 | slow | leakage GATE=0,D=1,Q=1 | - | 1565.7 | 1545.6 | 1545.6 | 0.987 | 0.987 | +0 pW |
| schematic | sg13g2_dlhq_1 | slow | leakage GATE=1,D=0,Q=0 | - | 1857.0 | 1835.3 | 1835.3 | 0.988 | 0.988 | +0 pW |
| schematic | sg13g2_dlhq_1 | slow | leakage GATE=1,D=1,Q=1 | - | 1614.8 | 1590.0 | 1590.0 | 0.985 | 0.985 | +0 pW |
| schematic | sg13g2_dlhq_1 | slow | leakage mean (our states) | - | 1700.6 | 1680.2 | 1680.2 | 0.988 | 0.988 | +0 pW |
| schematic | sg13g2_inv_1 | fast | A->Y cell_rise | 0.0186/0.001 | 0.0151 | 0.0152 | 0.0152 | 1.008 | 1.008 | +0.01 ps |
| schematic | sg13g2_inv_1 | fast | A->Y cell_fall | 0.0186/0.001 | 0.0149 | 0.0150 | 0.0150 | 1.007 | 1.007 | +0.01 ps |
| schematic | sg13g2_inv_1 | fast | A->Y rise_transition | 0.0186/0.001 | 0.0099 | 0.0100 | 0.0100 | 1.011 | 1.008 | -0.03 ps |
| schematic | sg13g2_inv_1 | fast | A->Y fall_transition | 0.0186/0.001 | 0.0084 | 0.0085 | 0.0084 | 1.009 | 0.999 | -0.08 ps |
| schematic | sg13g2_inv_1 | fast | A->Y cell_rise | 0.0186/0.0234 | 0.0574 | 0.0579 | 0.0579 | 1.009 | 1.009 | +0.01 ps |
| schematic | sg13g2_inv_1 | fast | A->Y cell_fall | 0.0186/0.0234 | 0.0516 | 0.0520 | 0.0520 | 1.007 | 1.007 | +0.00 ps |
| schematic | sg13g2_inv_1 | fast | A->Y rise_transition | 0.0186/0.0234 | 0.0648 | 0.0645 | 0.0645 | 0.996 | 0.996 | -0.01 ps |
| schematic | sg13g2_inv_1 | fast | A->Y fall_transition | 0.0186/0.0234 | 0.0519 | 0.0516 | 0.0516 | 0.994 | 0.994 | -0.01 ps |
| schematic | sg13g2_inv_1 | fast | A->Y cell_rise | 0.0186/0.108 | 0.2062 | 0.2059 | 0.2059 | 0.998 | 0.998 | +0.01 ps |
| schematic | sg13g2_inv_1 | fast | A->Y cell_fall | 0.0186/0.108 | 0.1766 | 0.1758 | 0.1758 | 0.995 | 0.996 | +0.01 ps |
| schematic | sg13g2_inv_1 | fast | A->Y rise_transition | 0.0186/0.108 | 0.2829 | 0.2809 | 0.2809 | 0.993 | 0.993 | +0.00 ps |
| schematic | sg13g2_inv_1 | fast | A->Y fall_transition | 0.0186/0.108 | 0.2255 | 0.2230 | 0.2230 | 0.989 | 0.989 | -0.00 ps |
| schematic | sg13g2_inv_1 | fast | A->Y cell_rise | 0.0966/0.001 | 0.0270 | 0.0268 | 0.0268 | 0.990 | 0.990 | -0.00 ps |
| schematic | sg13g2_inv_1 | fast | A->Y cell_fall | 0.0966/0.001 | 0.0281 | 0.0280 | 0.0280 | 0.999 | 0.999 | +0.00 ps |
| schematic | sg13g2_inv_1 | fast | A->Y rise_transition | 0.0966/0.001 | 0.0233 | 0.0233 | 0.0233 | 0.997 | 0.997 | +0.00 ps |
| schematic | sg13g2_inv_1 | fast | A->Y fall_transition | 0.0966/0.001 | 0.0213 | 0.0208 | 0.0208 | 0.978 | 0.978 | +0.00 ps |
| schematic | sg13g2_inv_1 | fast | A->Y cell_rise | 0.0966/0.0234 | 0.0938 | 0.0938 | 0.0938 | 1.000 | 1.000 | -0.00 ps |
| schematic | sg13g2_inv_1 | fast | A->Y cell_fall | 0.0966/0.0234 | 0.0893 | 0.0897 | 0.0897 | 1.004 | 1.004 | -0.01 ps |
| schematic | sg13g2_inv_1 | fast | A->Y rise_transition | 0.0966/0.0234 | 0.0804 | 0.0799 | 0.0800 | 0.995 | 0.995 | +0.01 ps |
| schematic | sg13g2_inv_1 | fast | A->Y fall_transition | 0.0966/0.0234 | 0.0692 | 0.0689 | 0.0689 | 0.995 | 0.995 | +0.02 ps |
| schematic | sg13g2_inv_1 | fast | A->Y cell_rise | 0.0966/0.108 | 0.2487 | 0.2496 | 0.2496 | 1.003 | 1.003 | +0.00 ps |
| schematic | sg13g2_inv_1 | fast | A->Y cell_fall | 0.0966/0.108 | 0.2233 | 0.2252 | 0.2252 | 1.008 | 1.008 | -0.01 ps |
| schematic | sg13g2_inv_1 | fast | A->Y rise_transition | 0.0966/0.108 | 0.2843 | 0.2839 | 0.2839 | 0.999 | 0.999 | +0.01 ps |
| schematic | sg13g2_inv_1 | fast | A->Y fall_transition | 0.0966/0.108 | 0.2289 | 0.2288 | 0.2288 | 0.999 | 1.000 | +0.01 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_rise | 0.0186/0.001 | 0.0167 | 0.0175 | 0.0175 | 1.052 | 1.052 | -0.00 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_fall | 0.0186/0.001 | 0.0225 | 0.0237 | 0.0237 | 1.053 | 1.053 | +0.00 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y rise_transition | 0.0186/0.001 | 0.0109 | 0.0117 | 0.0117 | 1.076 | 1.074 | -0.02 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y fall_transition | 0.0186/0.001 | 0.0146 | 0.0157 | 0.0156 | 1.074 | 1.070 | -0.05 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_rise | 0.0186/0.0234 | 0.0587 | 0.0597 | 0.0597 | 1.016 | 1.016 | -0.00 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_fall | 0.0186/0.0234 | 0.0879 | 0.0889 | 0.0889 | 1.011 | 1.011 | +0.01 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y rise_transition | 0.0186/0.0234 | 0.0661 | 0.0665 | 0.0665 | 1.006 | 1.006 | +0.01 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y fall_transition | 0.0186/0.0234 | 0.0982 | 0.0986 | 0.0985 | 1.004 | 1.003 | -0.01 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_rise | 0.0186/0.108 | 0.2075 | 0.2076 | 0.2076 | 1.000 | 1.000 | +0.01 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_fall | 0.0186/0.108 | 0.3249 | 0.3247 | 0.3247 | 0.999 | 0.999 | +0.01 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y rise_transition | 0.0186/0.108 | 0.2842 | 0.2830 | 0.2829 | 0.996 | 0.996 | -0.00 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y fall_transition | 0.0186/0.108 | 0.4212 | 0.4193 | 0.4193 | 0.995 | 0.995 | -0.00 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_rise | 0.0966/0.001 | 0.0296 | 0.0309 | 0.0308 | 1.042 | 1.042 | -0.00 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_fall | 0.0966/0.001 | 0.0388 | 0.0407 | 0.0407 | 1.049 | 1.049 | +0.00 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y rise_transition | 0.0966/0.001 | 0.0255 | 0.0265 | 0.0265 | 1.038 | 1.039 | +0.02 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y fall_transition | 0.0966/0.001 | 0.0283 | 0.0295 | 0.0295 | 1.043 | 1.043 | -0.01 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_rise | 0.0966/0.0234 | 0.0955 | 0.0959 | 0.0959 | 1.005 | 1.005 | -0.01 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_fall | 0.0966/0.0234 | 0.1248 | 0.1262 | 0.1262 | 1.011 | 1.011 | -0.01 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y rise_transition | 0.0966/0.0234 | 0.0812 | 0.0816 | 0.0816 | 1.005 | 1.005 | +0.03 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y fall_transition | 0.0966/0.0234 | 0.1093 | 0.1106 | 0.1107 | 1.013 | 1.013 | +0.03 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_rise | 0.0966/0.108 | 0.2501 | 0.2514 | 0.2514 | 1.005 | 1.005 | -0.01 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y cell_fall | 0.0966/0.108 | 0.3644 | 0.3665 | 0.3665 | 1.006 | 1.006 | -0.01 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y rise_transition | 0.0966/0.108 | 0.2856 | 0.2859 | 0.2859 | 1.001 | 1.001 | +0.01 ps |
| schematic | sg13g2_nand2_1 | fast | A->Y fall_transition | 0.0966/0.108 | 0.4229 | 0.4204 | 0.4204 | 0.994 | 0.994 | +0.00 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_rise | 0.0186/0.001 | 0.0196 | 0.0208 | 0.0208 | 1.059 | 1.060 | +0.00 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_fall | 0.0186/0.001 | 0.0256 | 0.0273 | 0.0273 | 1.067 | 1.067 | +0.00 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y rise_transition | 0.0186/0.001 | 0.0131 | 0.0142 | 0.0142 | 1.078 | 1.079 | +0.00 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y fall_transition | 0.0186/0.001 | 0.0136 | 0.0146 | 0.0145 | 1.076 | 1.072 | -0.05 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_rise | 0.0186/0.0234 | 0.0609 | 0.0622 | 0.0622 | 1.021 | 1.021 | +0.01 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_fall | 0.0186/0.0234 | 0.0902 | 0.0916 | 0.0916 | 1.015 | 1.015 | +0.01 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y rise_transition | 0.0186/0.0234 | 0.0690 | 0.0697 | 0.0697 | 1.010 | 1.010 | -0.01 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y fall_transition | 0.0186/0.0234 | 0.0982 | 0.0986 | 0.0985 | 1.004 | 1.004 | -0.01 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_rise | 0.0186/0.108 | 0.2099 | 0.2102 | 0.2102 | 1.002 | 1.002 | +0.01 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_fall | 0.0186/0.108 | 0.3271 | 0.3272 | 0.3272 | 1.000 | 1.000 | +0.01 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y rise_transition | 0.0186/0.108 | 0.2872 | 0.2863 | 0.2863 | 0.997 | 0.997 | -0.01 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y fall_transition | 0.0186/0.108 | 0.4212 | 0.4193 | 0.4193 | 0.995 | 0.995 | -0.00 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_rise | 0.0966/0.001 | 0.0366 | 0.0385 | 0.0385 | 1.051 | 1.052 | +0.02 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_fall | 0.0966/0.001 | 0.0418 | 0.0445 | 0.0445 | 1.065 | 1.065 | +0.00 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y rise_transition | 0.0966/0.001 | 0.0284 | 0.0294 | 0.0294 | 1.037 | 1.038 | +0.02 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y fall_transition | 0.0966/0.001 | 0.0235 | 0.0245 | 0.0245 | 1.044 | 1.044 | -0.01 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_rise | 0.0966/0.0234 | 0.0985 | 0.0993 | 0.0993 | 1.008 | 1.008 | -0.01 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_fall | 0.0966/0.0234 | 0.1202 | 0.1221 | 0.1221 | 1.015 | 1.015 | -0.00 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y rise_transition | 0.0966/0.0234 | 0.0837 | 0.0843 | 0.0844 | 1.007 | 1.008 | +0.05 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y fall_transition | 0.0966/0.0234 | 0.1050 | 0.1058 | 0.1058 | 1.007 | 1.007 | +0.03 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_rise | 0.0966/0.108 | 0.2524 | 0.2541 | 0.2541 | 1.006 | 1.006 | -0.01 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y cell_fall | 0.0966/0.108 | 0.3596 | 0.3611 | 0.3611 | 1.004 | 1.004 | -0.01 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y rise_transition | 0.0966/0.108 | 0.2886 | 0.2892 | 0.2892 | 1.002 | 1.002 | +0.02 ps |
| schematic | sg13g2_nand2_1 | fast | B->Y fall_transition | 0.0966/0.108 | 0.4214 | 0.4200 | 0.4200 | 0.997 | 0.997 | +0.01 ps |
| schematic | sg13g2_dfrbp_1 | fast | CLK->Q cell_rise | 0.0966/0.0234 | 0.1949 | 0.1942 | 0.1942 | 0.996 | 0.996 | +0.00 ps |
| schematic | sg13g2_dfrbp_1 | fast | CLK->Q cell_fall | 0.0966/0.0234 | 0.1824 | 0.1781 | 0.1781 | 0.976 | 0.976 | +0.00 ps |
| schematic | sg13g2_dfrbp_1 | fast | CLK->Q rise_transition | 0.0966/0.0234 | 0.0666 | 0.0659 | 0.0659 | 0.990 | 0.990 | +0.00 ps |
| schematic | sg13g2_dfrbp_1 | fast | CLK->Q fall_transition | 0.0966/0.0234 | 0.0542 | 0.0536 | 0.0536 | 0.990 | 0.990 | +0.00 ps |
| schematic | sg13g2_dlhq_1 | fast | GATE->Q cell_rise | 0.0966/0.0234 | 0.1704 | 0.1671 | 0.1671 | 0.981 | 0.981 | +0.00 ps |
| schematic | sg13g2_dlhq_1 | fast | GATE->Q cell_fall | 0.0966/0.0234 | 0.1741 | 0.1678 | 0.1678 | 0.964 | 0.964 | +0.00 ps |
| schematic | sg13g2_dlhq_1 | fast | GATE->Q rise_transition | 0.0966/0.0234 | 0.0663 | 0.0658 | 0.0658 | 0.991 | 0.991 | +0.00 ps |
| schematic | sg13g2_dlhq_1 | fast | GATE->Q fall_transition | 0.0966/0.0234 | 0.0537 | 0.0534 | 0.0534 | 0.994 | 0.994 | +0.00 ps |
| schematic | sg13g2_inv_1 | fast | pin cap A rise | - | 3.10 | 3.34 | 3.34 | 1.076 | 1.076 | +0 fF |
| schematic | sg13g2_inv_1 | fast | pin cap A fall | - | 3.01 | 3.24 | 3.24 | 1.073 | 1.073 | +0 fF |
| schematic | sg13g2_nand2_1 | fast | pin cap A rise | - | 3.09 | 3.05 | 3.05 | 0.988 | 0.988 | +0 fF |
| schematic | sg13g2_nand2_1 | fast | pin cap A fall | - | 3.06 | 3.23 | 3.23 | 1.058 | 1.058 | +0 fF |
| schematic | sg13g2_nand2_1 | fast | pin cap B rise | - | 3.34 | 3.67 | 3.67 | 1.100 | 1.100 | +0 fF |
| schematic | sg13g2_nand2_1 | fast | pin cap B fall | - | 3.05 | 3.20 | 3.20 | 1.046 | 1.046 | +0 fF |
| schematic | sg13g2_dfrbp_1 | fast | pin cap CLK rise | - | 3.19 | 4.15 | 4.15 | 1.299 | 1.299 | +0 fF |
| schematic | sg13g2_dfrbp_1 | fast | pin cap CLK fall | - | 2.76 | 3.96 | 3.96 | 1.432 | 1.432 | +0 fF |
| schematic | sg13g2_dfrbp_1 | fast | pin cap D rise | - | 1.51 | 1.59 | 1.59 | 1.057 | 1.057 | +0 fF |
| schematic | sg13g2_dfrbp_1 | fast | pin cap D fall | - | 1.80 | 1.62 | 1.62 | 0.901 | 0.901 | +0 fF |
| schematic | sg13g2_dlhq_1 | fast | pin cap D rise | - | 2.49 | 3.31 | 3.31 | 1.331 | 1.331 | +0 fF |
| schematic | sg13g2_dlhq_1 | fast | pin cap D fall | - | 2.45 | 3.22 | 3.22 | 1.314 | 1.314 | +0 fF |
| schematic | sg13g2_dlhq_1 | fast | pin cap GATE rise | - | 2.79 | 3.75 | 3.75 | 1.341 | 1.341 | +0 fF |
| schematic | sg13g2_dlhq_1 | fast | pin cap GATE fall | - | 1.84 | 3.41 | 3.41 | 1.854 | 1.854 | +0 fF |
| schematic | sg13g2_inv_1 | fast | leakage A=0 | - | 79.0 | 75.6 | 75.6 | 0.956 | 0.956 | +0 pW |
| schematic | sg13g2_inv_1 | fast | leakage A=1 | - | 157.9 | 29.1 | 29.1 | 0.184 | 0.184 | +0 pW |
| schematic | sg13g2_inv_1 | fast | leakage mean (our states) | - | 118.5 | 52.3 | 52.3 | 0.441 | 0.441 | +0 pW |
| schematic | sg13g2_nand2_1 | fast | leakage A=0,B=0 | - | 141.9 | 139.4 | 139.4 | 0.983 | 0.983 | +0 pW |
| schematic | sg13g2_nand2_1 | fast | leakage A=0,B=1 | - | 201.2 | 75.6 | 75.6 | 0.376 | 0.376 | +0 pW |
| schematic | sg13g2_nand2_1 | fast | leakage A=1,B=0 | - | 79.8 | 73.7 | 73.7 | 0.924 | 0.924 | +0 pW |
| schematic | sg13g2_nand2_1 | fast | leakage A=1,B=1 | - | 315.7 | 58.1 | 58.1 | 0.184 | 0.184 | +0 pW |
| schematic | sg13g2_nand2_1 | fast | leakage mean (our states) | - | 184.6 | 86.7 | 86.7 | 0.470 | 0.470 | +0 pW |
| schematic | sg13g2_dfrbp_1 | fast | leakage CLK=0,D=0,Q=0 | - | 1113.7 | 910.3 | 910.3 | 0.817 | 0.817 | +0 pW |
| schematic | sg13g2_dfrbp_1 | fast | leakage CLK=0,D=0,Q=1 | - | 1220.1 | 1008.6 | 1008.6 | 0.827 | 0.827 | +0 pW |
| schematic | sg13g2_dfrbp_1 | fast | leakage CLK=0,D=1,Q=0 | - | 1221.9 | 952.0 | 952.0 | 0.779 | 0.779 | +0 pW |
| schematic | sg13g2_dfrbp_1 | fast | leakage CLK=0,D=1,Q=1 | - | 1258.0 | 986.8 | 986.8 | 0.784 | 0.784 | +0 pW |
| schematic | sg13g2_dfrbp_1 | fast | leakage CLK=1,D=0,Q=0 | - | 1170.6 | 842.3 | 842.3 | 0.720 | 0.720 | +0 pW |
| schematic | sg13g2_dfrbp_1 | fast | leakage CLK=1,D=0,Q=1 | - | 1257.6 | 916.2 | 916.2 | 0.729 | 0.729 | +0 pW |
| schematic | sg13g2_dfrbp_1 | fast | leakage CLK=1,D=1,Q=0 | - | 1262.3 | 871.6 | 871.6 | 0.690 | 0.690 | +0 pW |
| schematic | sg13g2_dfrbp_1 | fast | leakage CLK=1,D=1,Q=1 | - | 1302.5 | 905.6 | 905.6 | 0.695 | 0.695 | +0 pW |
| schematic | sg13g2_dfrbp_1 | fast | leakage mean (our states) | - | 1225.8 | 924.2 | 924.2 | 0.754 | 0.754 | +0 pW |
| schematic | sg13g2_dlhq_1 | fast | leakage GATE=0,D=0,Q=0 | - | 769.2 | 743.5 | 743.5 | 0.967 | 0.967 | +0 pW |
| schematic | sg13g2_dlhq_1 | fast | leakage GATE=0,D=0,Q=1 | - | 693.3 | 666.3 | 666.3 | 0.961 | 0.961 | +0 pW |
| schematic | sg13g2_dlhq_1 | fast | leakage GATE=0,D=1,Q=0 | - | 782.7 | 672.4 | 672.4 | 0.859 | 0.859 | +0 pW |
| schematic | sg13g2_dlhq_1 | fast | leakage GATE=0,D=1,Q=1 | - | 679.4 | 570.0 | 570.0 | 0.839 | 0.839 | +0 pW |
| schematic | sg13g2_dlhq_1 | fast | leakage GATE=1,D=0,Q=0 | - | 843.2 | 693.0 | 693.0 | 0.822 | 0.822 | +0 pW |
| schematic | sg13g2_dlhq_1 | fast | leakage GATE=1,D=1,Q=1 | - | 719.5 | 485.4 | 485.4 | 0.675 | 0.675 | +0 pW |
| schematic | sg13g2_dlhq_1 | fast | leakage mean (our states) | - | 747.9 | 638.4 | 638.4 | 0.854 | 0.854 | +0 pW |
