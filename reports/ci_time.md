# CI time

One run of `.ci/run` on a clean clone of commit a563306, with an empty HOME, CI=true and a copy of the shared lock beside it, under `taskset -c 0,1` (two cores) on an 8-core machine. The step times are the ones `.ci/run` prints, and the whole run was timed from outside as one process.

| Step | Two cores (s) | Share |
| --- | --- | --- |
| install (apt, nothing new to fetch) | 3 | 0 % |
| environments (two virtual environments from PyPI) | 51 | 5 % |
| views (CDL, GDS, LEF of six cells) | 10 | 1 % |
| characterisation (extraction, 66 ngspice runs, Liberty at six corners, Verilog) | 447 | 47 % |
| unit tests (416, three of them with ngspice runs) | 120 | 13 % |
| template probe (one run of the kit's DRC over 31 probe cells) | 32 | 3 % |
| ring LVS (the kit's LVS deck on six cells) | 26 | 3 % |
| `make test` (signoff run, with its benches at six corners and two ring faults) | 262 | 28 % |
| whole run | 951 | |

## Characterisation

The characteriser runs one ngspice job for each cell, arc group and corner: 11 jobs at each of the six corners, 66 in all. The table gives their count and the median wall time of one job, from `build/characterise/times.tsv` of the last of three runs of `python -m kadelo.characterise --workers 2` under `farm-bench -n 3 --pin 0,1`. The three runs took 392, 448 and 484 s of wall time (median 448 s), against 410 s for count times median over two workers.

| Jobs | Count | Median (s) | Count times median (s) |
| --- | --- | --- | --- |
| DLYP_X1 arcs (four codes) | 24 | 27.2 | 653 |
| NAND2_X1 arcs (A and B) | 12 | 9.8 | 117 |
| INV_X1 arcs | 6 | 6.1 | 37 |
| pins of DLYP_X1 (leakage in 8 states, 3 inputs ramped) | 6 | 1.0 | 6 |
| pins of NAND2_X1, INV_X1 and TIEHL | 18 | 0.3 to 0.4 | 6 |
| all, on one core | 66 | | 819 |

The characterisation share is 7.5 minutes of the 18 the plan gives extraction and characterisation. The DLYP_X1 arcs take four fifths of it, because each table point holds both edges until a 64 fF load has settled, with the time step at most 4 ps.

`make test` took 262 s. Signoff's logic and arcs checks, which simulate the cells again in ngspice, ran beside its drc, abutment and spec checks, and the slowest of them (arcs) ended 245 s into the run. The pre-emphasis path study (`make pulse-path`, about two CPU hours) is not part of CI. The whole run on two cores takes about 16 minutes of the 60 allowed.
