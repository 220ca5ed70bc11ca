# CI time

One run of `.ci/run` on a clean clone of commit fec5cb5, with an empty HOME, CI=true and a copy of the shared lock beside it, under `taskset -c 0,1` (two cores) on an 8-core machine that ran nothing else. The step times are the ones `.ci/run` prints, and the whole run is their sum, because the run was not timed as one process.

| Step | Two cores (s) | Share |
| --- | --- | --- |
| install (apt, nothing new to fetch) | 3 | 1 % |
| environments (two virtual environments from PyPI) | 58 | 11 % |
| views (CDL, GDS, LEF of six cells) | 11 | 2 % |
| unit tests (302, two of them ngspice runs of the pulse path) | 112 | 21 % |
| template probe (one run of the kit's DRC over 31 probe cells) | 38 | 7 % |
| ring LVS (the kit's LVS deck on six cells) | 30 | 6 % |
| `make test` (signoff run, with its ring_lvs bench at six corners and two ring faults) | 277 | 52 % |
| whole run | 529 | |

The template probe alone (`python -m kadelo.probe`, three runs after one warm-up, pinned to the same two cores) took a median of 30.5 s of wall time (27.9 to 32.8 s). It took 455 s at commit 586ab05, when it ran the kit's DRC once for each of its 31 probes, and the deck's fixed cost of about 30 s now comes once. `make test` took 277 s here against 153 s at commit 586ab05, most of it in signoff's drc (99 s) and abutment (177 s) checks, and the cause was not looked into. The pre-emphasis path study (`make pulse-path`, about two CPU hours) is not part of CI, and no step characterises yet, so the characterisation share of the plan is zero until the characteriser lands. The whole run on two cores takes about 9 minutes of the 60 allowed.
