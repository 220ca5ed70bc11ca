# CI time

One run of `.ci/run` on a clean clone of commit eff810c, with an empty HOME and a copy of the shared lock beside it, under `taskset -c 0,1` (two cores) on an otherwise idle 8-core machine. The step times are the ones `.ci/run` prints. A run on all eight cores was not repeated for this commit.

| Step | Two cores (s) | Share |
| --- | --- | --- |
| install (apt, nothing new to fetch) | 3 | 1 % |
| environments (two virtual environments from PyPI) | 37 | 6 % |
| views (CDL, GDS, LEF of five cells) | 7 | 1 % |
| unit tests (139) | 41 | 7 % |
| template probe (31 DRC runs of the kit's deck) | 357 | 61 % |
| ring LVS (the kit's LVS deck on five cells) | 17 | 3 % |
| `make test` (signoff run, with its ring_lvs bench at six corners and two ring faults) | 126 | 21 % |
| whole run | 588 | |

The template probe runs one kit DRC per core and takes most of the run. It took 357 s here against 184 s at commit 59fcc93. One of its DRC runs took 16.4 s alone on one core of this machine, where the earlier report counted about 12 s, and two at a time took longer still; the cause was not looked into. No step simulates yet, so the characterisation share of the plan is zero until the characteriser lands. The whole run on two cores takes under 10 minutes of the 60 allowed.
