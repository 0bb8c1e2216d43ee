# Primitive sweep: kit DRC and LVS

Made by `make report-sweep` (`python -m lugate.reports.sweep`) on 8 cores. DRC: kit run_drc.py, full deck, `--no_density` only; LVS: kit run_lvs.py `--run_mode=deep`, verdict from the .lvsdb, against each instance's schematic (views/cdl.schematic, written from the family's gate table, not from the plan), every pin paired by name and the .SUBCKT port order held to the library's (flows/lvs.py).

| family | instances | DRC-dirty | LVS mismatches |
|---|---|---|---|
| lu_aoi21 | 11 | 0 | 0 |
| lu_cinv | 11 | 0 | 0 |
| lu_inv | 70 | 0 | 0 |
| lu_mos_stack | 68 | 0 | 0 |
| lu_nand2 | 11 | 0 | 0 |
| lu_nor2 | 11 | 0 | 0 |
| lu_oai21 | 11 | 0 | 0 |
| lu_tgate | 11 | 0 | 0 |
| **all** | 204 | 0 | 0 |

Unassigned DRC markers: 0.

| step | seconds |
|---|---|
| draw 204 instances | 1.2 |
| DRC (6 batches side by side) | 50.2 |
| LVS (one batch) | 30.8 |
