# CI time

One run of `.ci/run` on a clean clone of commit 9c657ef, with an empty HOME, CI=true and a copy of the shared lock beside it, under `taskset -c 0,1` (two cores) on an 8-core machine. The step times are the ones `.ci/run` prints, and the whole run was timed from outside as one process.

| Step | Two cores (s) | Share | At 741cc72 (s) |
| --- | --- | --- | --- |
| install (apt, nothing new to fetch) | 3 | 0 % | 3 |
| environments (two virtual environments from PyPI) | 41 | 1 % | 39 |
| views (CDL, GDS, LEF of ten cells) | 16 | 1 % | 16 |
| characterisation (extraction, 132 ngspice runs, Liberty at six corners, Verilog) | 930 | 31 % | 620 |
| block (platform assembly, then the flow from Yosys to the merged GDS) | 56 | 2 % | |
| unit tests (721, some of them with ngspice or KLayout runs) | 228 | 8 % | 162 |
| template probe (one run of the kit's DRC over 31 probe cells) | 36 | 1 % | 27 |
| ring LVS (the kit's LVS deck on ten cells) | 45 | 2 % | 34 |
| rule deck (`make rings`, rules/rings.drc over 1210 arrangements and the routed block) | 18 | 1 % | 11 |
| `make test` (code order check, kit comparison, datasheet, block report, then the signoff run with its benches and six faults) | 1611 | 54 % | 1359 |
| whole run | 2984 | | 2271 |

The characterisation, the probe and the ring LVS ran the same jobs as at 741cc72, and each took 30 to 50 % longer, so the machine ran slower in this run than in that one. The block's own share is small beside that. `make block` took 56 s in CI, and three runs of the flow alone (`make block` after removing 6_final.odb, under `farm-bench -n 3 --warmup 0 --pin 0,1`) took 51.5, 52.6 and 54.1 s of wall time, with the platform already assembled. Inside the signoff run, the `routed` check (the kit's DRC and LVS on the routed GDS) took 58 s beside the other checks, and the rule deck's extra run on the block takes a few seconds. Against the 6 minutes that the section "CI budget" of the Kadelo architecture gives the block, the flow and its checks take about 2.

In the signoff run the checks run side by side, and signoff gives each its own wall time: faults 833 s, arcs 763 s, spec 753 s and logic 326 s, against 759, 590, 582 and 276 s at 741cc72. The whole run took 50 of the 60 minutes allowed. The faults share is the largest, because dlyp_b0_finger_liberty characterises the whole patched library again at all six corners, and the same section asks that a fault rebuild only the cell that its patch touches. This fault does not yet, so that is the first cut to take when a share outgrows its budget.

Against the same section's budget for the library of step 3, extraction and characterisation take 15.5 of 11 minutes in this run (10.3 at 741cc72), unit tests, template probe, ring LVS and rule deck 5.5 of 4 (3.9), the block 1 of 6, and the signoff step 26.9 of 24 (22.7). DFFR_X1's arcs and constraint searches (7 minutes) are not in CI yet. Three shares lie past their budgets in this run, and none did at 741cc72, so signoff/pending carries them until a run on two cores is inside again. The section's order of cuts applies: first the fault rebuild of dlyp_b0_finger_liberty down to DLYP_X1 alone, then smaller tables and fewer mismatch samples, and no corner leaves CI.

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
