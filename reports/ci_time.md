# CI time (issue 47)

CI's budget is 60 minutes on a 2-core machine. `make test` runs the tests one after another; a
test uses the cores through its ngspice pools, kit DRC/LVS workers and OpenROAD threads, so on two
cores the wall time follows the CPU time. Each test's CPU seconds (this process and its
waited-for children) are printed at the end of every run, the slowest 25 and the sum per file,
and all of them are written to `build/tests/cpu_seconds.tsv` (`tests/conftest.py`).

## Where the time went

`HOME=<empty> taskset -c 2-7 /usr/bin/time -v bash .ci/run` on clean clones, 6 cores, nothing
else running on them. The 2-core figures are in the last section.

| | 7e56e4a (before) | 98c1488 (pin access and glitch changed) |
|---|---:|---:|
| CPU-s over all tests (conftest sum) | 10 408 | 5 637 |
| of which OpenROAD pin access (`tests/test_views_lef.py`) | 3 618 | 88 |
| of which the glitch bench, extracted cells (`test_no_glitch_extracted`) | 1 597 | 533 |
| of which the glitch bench, planted thesis designs | 270 | 89 |
| of which Vmin (`tests/test_targets.py::test_vmin`) | 972 | 865 |
| `/usr/bin/time`: user + system CPU-s | 10 448 | 5 678 |
| wall | 50 min 12 s | 36 min 7 s |

The Vmin search changed after 98c1488 (in 4961020); the 2-core run below is of the search since.

## What was changed

**OpenROAD pin access.** `lugate.flows.pin_access` places every cell at the platform's 8 x 7
track phases and runs OpenROAD `pin_access`. Its cost is the access-pattern search, which grows
with the access points of a pin; the composite cells' pins carry their in-cell Metal2/Metal3 (the
LEF's PIN, so the block router may land there, views/lef.py), and those cells take many minutes
each. Every cell at all 56 phases: 3 857 CPU-s (the record run below). The 28 cells other than
lu_gfmux2_x1, lu_gfmux2_x2 and lu_dgff_x1: 860 CPU-s, 2 min 24 s on 6 cores (`taskset -c 2-7
/usr/bin/time python -m lugate.flows.pin_access --lef lib/lugate.lef --cells <the 28>
--threads 6`); so the three composite cells take 2 997 CPU-s, 78 % (of the second record run
below, 2 616 CPU-s, 75 %). lu_dgff_x1 alone on one
thread: 500 s (`taskset -c 0 python -m lugate.flows.pin_access --lef lib/lugate.lef --cells
lu_dgff_x1 --threads 1`, the log's `cpu time = 00:08:20`).

The check is kept whole; it is not rerun in CI on inputs that did not change. `make pin-access`
runs every cell and writes `lib/pin_access.json`: the verdict per cell and pin, a digest of each
MACRO, of the LEF outside its MACROs, of the platform's tech and cell LEFs and of the module, and
OpenROAD's version. On the committed LEF: 3 857 CPU-s, 10 min 52 s on 6 cores, and again after
this module's docstring changed, 3 476 CPU-s, 9 min 47 s (`taskset -c 2-7 /usr/bin/time -v python
-m lugate.flows.pin_access --lef lib/lugate.lef --write-record ... --threads 6`; the second run
shared the machine with a 2-core CI run); no pin without access either time. CI (`tests/test_views_lef.py`):

- the committed LEF is the one written afresh (as before), and the record is of it: any MACRO,
  the rest of the LEF, either platform LEF, the module or OpenROAD's version changed fails and
  is named (damaged copies for each);
- the verdict is read from the record (no pin without access at any phase);
- OpenROAD runs on four fixed cells (lu_dff_tg_x1 and lu_dlat_tg_x1, the two the router once
  failed, lu_aoi21_x1, lu_inv_x1) at all 56 phases and must give the record's verdict (82 CPU-s);
- a copy of the LEF with a Metal2 plate over lu_inv_x1 must name lu_inv_x1/A at all 56 phases
  and nothing of lu_nand2_x1 in the same run;
- the run's log is read strictly: a run cut short, another error, a non-zero exit, an error with
  nothing named, a name without the error, or a garbled line fails.

**Not run in CI:** OpenROAD on the other 27 cells. A changed cell fails CI until `make pin-access`
is run again.

**Glitch bench.** A run's largest time step was 10 ps at both loads. The max_capacitance runs
(0.3 pF) are the long ones (each phase holds 18 ns for Q to settle) and, at 10 ps, 83 % of the
bench's steps; V(Q) at 0.3 pF moves no faster than that load lets it. A run now steps at most
max(10 ps, load x 1/3 ps per fF) (`glitch.max_step`): the lightest-load runs, where every
worst excursion is found, are unchanged; the 0.3 pF runs step at most 100 ps.

`python -m lugate.char.glitch lu_dff_sg_x1 lu_dff_sgb_x1 lu_dff_tg_x1 lu_dlat_sg_x1
lu_dlat_sg_x2 lu_dlatn_sg_x1 lu_dlatr_sg_x1 lu_dlat_tg_x1 lu_dgff_x1 --against-step-per-f 0`
(every run both ways; 2 023 CPU-s, 17 min 58 s on 2 cores): the largest difference of any run's
excursion is 0.18 % of VDD (lu_dlat_sg_x2; per cell 0.00–0.18 %), all of it at 0.3 pF, whose
runs stay under 0.9 % of VDD either way; every cell's worst (5.9, 0.5, 1.0, 4.5, 7.5, 6.6, 5.9,
0.5, 4.4 % in that order) is the same. Not checked: how far the 10 ps step itself is from a
finer one.

**Vmin.** `bench.vmin` tried 8 supplies in each of 3 rounds (24 runs) and keeps the supplies that
pass counted down from the top. It now runs only what decides that: supplies from the top down,
`parallel.jobs()` at a time, until one fails; a later round's two ends are known from the round
before. The answer is the same by construction (`tests/test_vmin_search.py` checks it against
the every-supply search on pass/fail oracles, at 1, 2 and 5 jobs, and that fewer supplies run).
bench.py is in the Liberty's inputs record, so lib/*.lib were regenerated (`make
liberty` on a clean clone of 4961020: 5 min 6 s on 6 cores, 1 686 CPU-s); no entry differs from
the former files past 1e-4 / 1e-5.

## On two cores

On clean clones, venv creation and the tool check included: ce7837e with the issue's command,
`HOME=<empty> env -u PYENV_ROOT CI=true taskset -c 0,1 /usr/bin/time -v bash .ci/run`; 3560f87
(the session before) with `HOME=<empty> taskset -c 0,1 /usr/bin/time -v bash .ci/run`; the
rows after c80b7b8 with the issue's command (sections below). Oldest first; `tests/test_ci_time.py`
reads the newest row's wall time against the 60-minute budget through NOT_MET.toml
(`ci.two_core.wall`):

| commit | wall | user + system CPU-s | tests |
|---|---:|---:|---:|
| 3560f87 (before) | 1 h 55 min 20 s | 12 523 | 651 passed |
| ce7837e (after) | 45 min 23 s | 4 661 | 690 passed |
| c80b7b8 (after; since ce7837e a docstring, its record and docs) | 50 min 8 s | 5 129 | 689 passed, 1 failed |
| 7867d53 (issue 48's Liberty checks) | 1 h 5 min 22 s | 6 696 | 785 passed |
| 125295b (issue 49: the block with every cell) | 46 min 28 s | 4 753 | 794 passed |
| 827477a (issue 49, rail-band checks) | 1 h 3 min 56 s | 6 539 | 805 passed |
| 59513e8 (issue 49, the budget through NOT_MET.toml) | 1 h 1 min 23 s | 6 391 | 819 passed |
| 45ae6f4 (issue 49, a review mend of test_ci_time) | 1 h 24 min 11 s | 8 626 | 819 passed |
| 83fe228 (issue 50: planted faults as patches, the search for fault switches) | 1 h 22 min 24 s | 8 428 | 838 passed |
| 2a0fdd5 (issue 51: the XOR with the kit's cells) | 1 h 25 min 4 s | 8 726 | 873 passed |
| a7c7e7d (issue 51, a review mend of kit_xor) | 1 h 17 min 4 s | 7 899 | 873 passed |

In the ce7837e run pytest took 44 min 46 s; the tests' own sum is 4 624 CPU-s, the largest
`test_vmin` 634 (35 tests; 972 before), the glitch bench on the extracted cells 482, `test_energy`
382, `test_liberty_arcs` 329. During its first ten minutes a 6-thread OpenROAD run (the second
record run) used the machine's other cores; the 3560f87 run shared the machine with other work
too. The c80b7b8 run had the machine to itself; its tests' sum is 5 093 CPU-s, 10 % more than
ce7837e's for the same tests (`test_targets.py` 1 331 against 1 164), so the figures vary by about
that much from run to run. Its one failure was a test bug: a damaged record input was made by
writing a 0 over the digest's first character, and the module's new digest starts with 0
(fixed in 5aeaf97).

## Issue 48: over the budget again

The Liberty files moved to the grid full (7 slews × 9 loads, 7×7 setup/hold; reports/liberty.md),
and CI gained the checks of issue 48. On a clean clone of 7867d53 with
`HOME=<empty> env -u PYENV_ROOT CI=true taskset -c 0,1 /usr/bin/time -v bash .ci/run`:
**1 h 5 min 22 s wall, 6 696 CPU-s (user 6 424 + system 271), 785 passed**, pytest 1 h 4 min 38 s.
That is **past the 60-minute budget** (under the 120 minutes past which a CI does not land).
Per file, against the c80b7b8 run (sums of `build/tests/cpu_seconds.tsv`; the tests' total
6 651 against 6 090 CPU-s):

| file | c80b7b8 CPU-s | 7867d53 CPU-s | |
|---|---:|---:|---|
| test_liberty_arcs.py | 394 | 737 | every table at its corners (0.0186/2.5074 ns × 0.001/0.3 pF, before 0.0186/0.3294 × 0.001/0.0648) and two cells off the grid |
| test_liberty_constraints.py | – | 319 | new: setup/hold of four cells against searches of the test's own |
| test_liberty_regen.py | 109 | 154 | three cell-corners on a 2×2 cut of the grid full |
| test_targets.py | 1 600 | 1 714 | no change to it: run-to-run |
| test_physical_cells.py | 476 | 230 | no change to it: run-to-run |

The Liberty checks of issue 48 add about 700 CPU-s, about 6 minutes on two cores; the rest is
the run-to-run spread (about 10 %, above). Not done: a cut that brings the two-core run back
under 60 minutes.

## Issue 49: the block with every cell

The CI block (`tests/test_block.py`, variant small) now holds all 35 library cells and
simulates with SDF at three corners instead of one; `tests/test_sequential_signoff.py` gained
the rail-band checks (one more small kit DRC run). On a clean clone of 125295b with
`HOME=<empty> env -u PYENV_ROOT CI=true taskset -c 0,1 /usr/bin/time -v bash .ci/run`, the
machine's other cores busy with this session's block flows and the in-cell router:
**46 min 28 s wall, 4 753 CPU-s (user 4 553 + system 201), 794 passed**, pytest 45 min 52 s.
Sums per file from that run's `build/tests/cpu_seconds.tsv` (the tests' total 4 716 CPU-s):
test_targets.py 1 010, test_liberty_arcs.py 477, test_seq_glitch.py 470, test_block.py 360
(small and kit-small: two ORFS flows, sign-off, GLS), test_clockgates.py 273,
test_liberty_constraints.py 224. That is under the 60-minute budget, where 7867d53's run was
over it (1 h 5 min, 6 696 CPU-s); the tests differ little between the two (issue 49 added to
test_block.py), so most of the 1 943 CPU-s between them is the run-to-run spread measured above
(test_targets.py alone: 1 714 then, 1 010 now). Neither figure is a bound: one run each.

A second run, of 827477a (since 125295b: the rail-band checks, 11 more tests, and docs), the
same command, on a machine with nothing else running: **1 h 3 min 56 s wall, 6 539 CPU-s
(user 6 268 + system 271), 805 passed**, pytest 1 h 3 min 2 s; **past the 60-minute budget**.
Sums per file from its `build/tests/cpu_seconds.tsv` (the tests' total 6 486 CPU-s), against
the 125295b run: test_targets.py 1 191 (1 010), test_liberty_arcs.py 721 (477),
test_seq_glitch.py 609 (470), test_block.py 541 (360), test_liberty_constraints.py 383 (224),
test_clockgates.py 370 (273), test_sequential_signoff.py 313 (its rail-band tests, new since
125295b, 105 of it). Each of the six other files named, none changed between the two commits,
took 18 to 71 % more CPU than in the 125295b run; so the spread between runs on these machines
is larger than the 10 % measured above, and 125295b's 46 minutes is not the figure to expect.
The newest run is the one `tests/test_ci_time.py` judges: the budget is not met
(NOT_MET.toml `ci.two_core.wall`). Not done: a cut that brings the two-core run under 60 minutes.

Two more runs, the same command on clean clones: 59513e8 (the budget judged through
NOT_MET.toml; 14 more tests) **1 h 1 min 23 s wall, 6 391 CPU-s (user 6 147 + system 244), 819
passed**, pytest 1 h 0 min 50 s; then 45ae6f4 (a docstring, a constant and a blank line since
59513e8, no test changed) **1 h 24 min 11 s wall, 8 626 CPU-s (user 8 301 + system 326), 819
passed**, pytest 1 h 23 min 25 s. The same 819 tests took a third more CPU in the second run;
per-file sums of these two runs were not kept.

## Issue 50: planted faults as patches

On a clean clone of 83fe228 (since 45ae6f4: `tests/test_no_fault_switch.py`, 19 tests, 9.7
CPU-s; the two doubled push-out cases run by a patched copy of src/ in its own process; the
release test on a copy), the same command: **1 h 22 min 24 s wall, 8 428 CPU-s (user 8 099 +
system 329), 838 passed**, pytest 1 h 21 min 29 s; past the 60-minute budget, under the 120
minutes past which a CI does not land. Sums per file from its `build/tests/cpu_seconds.tsv`:
test_targets.py 1 928, test_seq_glitch.py 967, test_liberty_arcs.py 899, test_block.py 637,
test_sequential_signoff.py 408, test_clockgates.py 389, test_liberty_constraints.py 348,
test_char_serial.py 332. Not done: a cut that brings the two-core run under 60 minutes.

## Issue 51: the XOR with the kit's cells

On a clean clone of 2a0fdd5 (since 862b6f7: `tests/test_kit_xor.py`, 35 tests, 24.6 CPU-s; the
rest of the change is the check `make` runs, which `make test` does not call), the same command:
**1 h 25 min 4 s wall, 8 726 CPU-s (user 8 388 + system 338), 873 passed**, pytest 1 h 24 min
9 s; past the 60-minute budget, under the 120 minutes past which a CI does not land. The tests'
own sum is 8 674 CPU-s; sums per file from its `build/tests/cpu_seconds.tsv`: test_targets.py
1 969, test_seq_glitch.py 974, test_liberty_arcs.py 896, test_block.py 527,
test_clockgates.py 477, test_sequential_signoff.py 393, test_char_serial.py 392,
test_liberty_constraints.py 382. Not done: a cut that brings the two-core run under 60 minutes.

After the review mend (a7c7e7d: each cell turned once, not once per kit cell), the same command
on a clean clone: **1 h 17 min 4 s wall, 7 899 CPU-s (user 7 589 + system 310), 873 passed**,
pytest 1 h 16 min 11 s; the tests' sum 7 844 CPU-s, `tests/test_kit_xor.py` 19.3 of them. The
8 % less than the 2a0fdd5 run is run-to-run spread (kit_xor.py and its test file alone changed,
5 CPU-s less). Still past the budget.
