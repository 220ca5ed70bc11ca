# CI time

One run of `.ci/run` on a clean clone of commit 586ab05, with an empty HOME and a copy of the shared lock beside it, under `taskset -c 0,1` (two cores) on an 8-core machine that ran nothing else. The step times are the ones `.ci/run` prints.

| Step | Two cores (s) | Share |
| --- | --- | --- |
| install (apt, nothing new to fetch) | 4 | 1 % |
| environments (two virtual environments from PyPI) | 52 | 7 % |
| views (CDL, GDS, LEF of five cells) | 9 | 1 % |
| unit tests (208, two of them ngspice runs of the pulse path) | 94 | 12 % |
| template probe (31 DRC runs of the kit's deck) | 455 | 58 % |
| ring LVS (the kit's LVS deck on five cells) | 23 | 3 % |
| `make test` (signoff run, with its ring_lvs bench at six corners and two ring faults) | 153 | 19 % |
| whole run | 789 | |

The template probe runs one kit DRC per core and takes most of the run. It took 455 s here, 357 s at commit eff810c and 184 s at commit 59fcc93, with the same 31 cases; the cause was not looked into. The pre-emphasis path study (`make pulse-path`, about two CPU hours) is not part of CI, and no step characterises yet, so the characterisation share of the plan is zero until the characteriser lands. The whole run on two cores takes about 13 minutes of the 60 allowed.
