# CI time

One run of `.ci/run` on a clean clone of commit 2916dcc, with an empty HOME, CI=true and a copy of the shared lock beside it, under `taskset -c 0,1` (two cores) on an 8-core machine. The step times are the ones `.ci/run` prints, and the whole run was timed from outside as one process. The other six cores ran short unit tests and one timing of the pulse bench during the run.

| Step | Two cores (s) | Share | At 9c657ef (s) |
| --- | --- | --- | --- |
| install (apt, nothing new to fetch) | 3 | 0 % | 3 |
| environments (two virtual environments from PyPI) | 32 | 1 % | 41 |
| views (CDL, GDS, LEF of ten cells) | 10 | 0 % | 16 |
| characterisation (extraction, 132 ngspice runs, Liberty at six corners, Verilog) | 562 | 24 % | 930 |
| block (platform assembly, the flow from Yosys to the merged GDS, OpenRCX) | 46 | 2 % | 56 |
| unit tests (847, some of them with ngspice, KLayout or Magic runs) | 195 | 8 % | 228 |
| template probe (one run of the kit's DRC over 31 probe cells) | 34 | 1 % | 36 |
| ring LVS (the kit's LVS deck on ten cells) | 34 | 1 % | 45 |
| rule deck (`make rings`, rules/rings.drc over 1210 arrangements and the routed block) | 15 | 1 % | 18 |
| `make test` (code order check, kit comparison, datasheet, block report, then the signoff run with its benches and seven faults) | 1409 | 60 % | 1611 |
| whole run | 2340 | | 2984 |

The characterisation, the probe and the ring LVS ran the same jobs as at 9c657ef and took 25 to 40 % less time, so the machine ran faster in this run than in that one, and about as fast as at 741cc72 (620 s of characterisation). The whole run took 39 of the 60 minutes allowed. On a machine as slow as the one of the 9c657ef run, with every step but `make test` at its time there and `make test` scaled by the ratio of the arcs check (763 against 587 s), it would take about 53 minutes. Scaled as a whole by the characterisation's ratio (930 against 562 s), it would take 65, so the cuts of the section "CI budget" of the Kadelo architecture are still needed before step 3 adds its searches.

In the signoff run the checks run side by side, and signoff gives each its own wall time: faults 811 s, arcs 587 s, spec 581 s and logic 240 s, against 833, 763, 753 and 326 s at 9c657ef. The spec check now holds the `pulse` bench, one ngspice run for each corner with the four codes in turn. Its run at ss 1.08 V 27 C took a median of 36.2 s of wall time on one pinned core (three runs under `farm-bench -n 3 --warmup 0 --pin 0`, 32.4 to 36.6 s), so its six runs and the three of the fault nor2_pmos_half at the tt corners take about 330 s of one core. The faults share is still the largest, because dlyp_b0_finger_liberty characterises the whole patched library again at all six corners.

Against the same section's budget for the library of step 3, extraction and characterisation take 9.4 of 12 minutes in this run, unit tests, template probe, ring LVS and rule deck 4.6 of 5.5, the block 0.8 of 2, and the signoff step 23.5 of 24. Every share is inside its budget in this run. DFFR_X1's arcs and constraint searches (7 minutes) are not in CI yet.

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
