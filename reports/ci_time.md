# CI time

One run of `.ci/run` on a clean clone of commit 741cc72, with an empty HOME, CI=true and a copy of the shared lock beside it, under `taskset -c 0,1` (two cores) on an 8-core machine. The step times are the ones `.ci/run` prints, and the whole run was timed from outside as one process.

| Step | Two cores (s) | Share |
| --- | --- | --- |
| install (apt, nothing new to fetch) | 3 | 0 % |
| environments (two virtual environments from PyPI) | 39 | 2 % |
| views (CDL, GDS, LEF of ten cells) | 16 | 1 % |
| characterisation (extraction, 132 ngspice runs, Liberty at six corners, Verilog) | 620 | 27 % |
| unit tests (680, some of them with ngspice or KLayout runs) | 162 | 7 % |
| template probe (one run of the kit's DRC over 31 probe cells) | 27 | 1 % |
| ring LVS (the kit's LVS deck on ten cells) | 34 | 1 % |
| rule deck (`make rings`, one run of rules/rings.drc over 1210 arrangements) | 11 | 0 % |
| `make test` (code order check, kit comparison, datasheet, then the signoff run with its benches and six faults) | 1359 | 60 % |
| whole run | 2271 | |

The same steps took 1346 s at d7abd94, with six drawn cells. The four cells of step 2, part 1 (NOR2_X1, NAND2_X2, NOR2_X2 and BUF_X2) take the run from 22 to 38 minutes of the 60 allowed. In the signoff run the checks run side by side, and signoff gives each its own wall time: faults 759 s, arcs 590 s, spec 582 s and logic 276 s, against 383, 161 and 314 s for the first three at d7abd94. The faults share grows most, because dlyp_b0_finger_liberty characterises the whole patched library again at all six corners, now ten cells. The section "CI budget" of the Kadelo architecture asks that a fault rebuild only the cell that its patch touches. This fault does not yet, so that is the first cut to take when a share outgrows its budget.

Against the same section's budget for the library of step 3, extraction and characterisation take 10.3 of 11 minutes, unit tests, template probe, ring LVS and rule deck 3.9 of 4, and the signoff step 22.7 of 24. The block's flow (6 minutes) and DFFR_X1's arcs and constraint searches (7 minutes) are not in CI yet.

## Characterisation

The characteriser runs one ngspice job for each cell, arc group and corner: 22 jobs at each of the six corners, 132 in all. The table gives their count and the median wall time of one job, from `build/characterise/times.tsv` of one run of `python -m kadelo.characterise --workers 2` under `farm-bench -n 1 --warmup 0 --pin 0,1` at 741cc72. The run took 722 s of wall time and 1435 s of CPU time, against 730 s for count times median over two workers. Its Liberty files equal the committed ones.

| Jobs | Count | Median (s) | Count times median (s) |
| --- | --- | --- | --- |
| DLYP_X1 arcs (four codes) | 24 | 31.2 | 750 |
| NAND2_X2 arcs (A and B) | 12 | 15.0 | 180 |
| NOR2_X2 arcs (A and B) | 12 | 13.2 | 158 |
| NOR2_X1 arcs (A and B) | 12 | 9.9 | 119 |
| NAND2_X1 arcs (A and B) | 12 | 9.5 | 114 |
| BUF_X2 arcs | 6 | 14.2 | 85 |
| INV_X1 arcs | 6 | 5.4 | 32 |
| pins of DLYP_X1 (leakage in 8 states, 3 inputs ramped) | 6 | 1.1 | 6 |
| pins of the other cells with logic | 42 | 0.2 to 0.5 | 16 |
| all, on one core | 132 | | 1460 |

DLYP_X1's arcs take half of it, because each table point holds both edges until a 64 fF load has settled, with the time step at most 4 ps. The X2 cells' tables run to 128 fF, and DLYP_X1, NAND2_X2, NOR2_X2 and BUF_X2 carry their wire resistance, so their jobs take longer than those of the X1 cells. The pre-emphasis path study (`make pulse-path`, about two CPU hours) is not part of CI.
