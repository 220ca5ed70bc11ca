# CI time

One run of `.ci/run` on a clean clone of commit d7abd94, with an empty HOME, CI=true and a copy of the shared lock beside it, under `taskset -c 0,1` (two cores) on an 8-core machine. The step times are the ones `.ci/run` prints, and the whole run was timed from outside as one process.

| Step | Two cores (s) | Share |
| --- | --- | --- |
| install (apt, nothing new to fetch) | 3 | 0 % |
| environments (two virtual environments from PyPI) | 49 | 4 % |
| views (CDL, GDS, LEF of six cells) | 7 | 1 % |
| characterisation (extraction, 66 ngspice runs, Liberty at six corners, Verilog) | 368 | 27 % |
| unit tests (636, some of them with ngspice or KLayout runs) | 163 | 12 % |
| template probe (one run of the kit's DRC over 31 probe cells) | 23 | 2 % |
| ring LVS (the kit's LVS deck on six cells) | 18 | 1 % |
| rule deck (`make rings`, one run of rules/rings.drc over 438 arrangements) | 8 | 1 % |
| `make test` (code order check, kit comparison, datasheet, then the signoff run with its benches and six faults) | 707 | 53 % |
| whole run | 1346 | |

The same steps took 1599 s at 9d9699b, before the rule deck. The two runs differ by more than the rule deck adds, mostly in characterisation (428 s then) and in `make test` (932 s then), whose code did not change in between, so the machine's speed varied from run to run by about a fifth.

The rule deck adds three shares. `make rings` took a median of 6.0 s wall (5.6 to 7.7 s over three runs of `farm-bench -n 3 --pin 0,1` on `python -m kadelo.rings`). tests/test_rings.py runs the deck on its cases and the bench on its cases and error cases, 26 jobs in a pool of one worker for each core it may use, and took a median of 62.1 s wall (57.6 to 66.5 s over five runs of `farm-bench -n 5 --pin 0,1`). Signoff runs the rings bench once for each of the six corners, although it refuses its figure (signoff/pending), and the fault ring_edge_pull runs it twice on DLYP_X1 and its pairs.

## Characterisation

These figures come from commit a563306. The characteriser has not changed in a way that moves them since, and its step took 368 s in the run above (428 s at 9d9699b) against 447 s then. The characteriser runs one ngspice job for each cell, arc group and corner: 11 jobs at each of the six corners, 66 in all. The table gives their count and the median wall time of one job, from `build/characterise/times.tsv` of the last of three runs of `python -m kadelo.characterise --workers 2` under `farm-bench -n 3 --pin 0,1`. The three runs took 392, 448 and 484 s of wall time (median 448 s), against 410 s for count times median over two workers.

| Jobs | Count | Median (s) | Count times median (s) |
| --- | --- | --- | --- |
| DLYP_X1 arcs (four codes) | 24 | 27.2 | 653 |
| NAND2_X1 arcs (A and B) | 12 | 9.8 | 117 |
| INV_X1 arcs | 6 | 6.1 | 37 |
| pins of DLYP_X1 (leakage in 8 states, 3 inputs ramped) | 6 | 1.0 | 6 |
| pins of NAND2_X1, INV_X1 and TIEHL | 18 | 0.3 to 0.4 | 6 |
| all, on one core | 66 | | 819 |

The characterisation share is 7.5 minutes of the 18 the plan gives extraction and characterisation. The DLYP_X1 arcs take four fifths of it, because each table point holds both edges until a 64 fF load has settled, with the time step at most 4 ps.

In the signoff run, which `make test` starts after its own reports, the checks run side by side. Signoff gives each its own wall time. In the run above these were spec 314 s, because the dlyp_codes bench runs the four codes at six corners and in 30 mismatch samples at the typical corner, faults 383 s, because dlyp_b0_finger_liberty characterises the patched library again at all six corners, and arcs 161 s. At 9d9699b they were 435, 486 and 243 s. The pre-emphasis path study (`make pulse-path`, about two CPU hours) is not part of CI. The whole run on two cores takes about 22 to 27 minutes of the 60 allowed.
