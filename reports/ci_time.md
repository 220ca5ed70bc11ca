# CI time

Two runs of `.ci/run` on clean clones of commit 59fcc93, each with an empty HOME and a copy of the shared lock beside it, one after the other on an otherwise idle 8-core machine. The first ran under `taskset -c 0,1` (two cores), the second on all eight. The step times are the ones `.ci/run` prints.

| Step | Two cores (s) | Share | Eight cores (s) | Share |
| --- | --- | --- | --- | --- |
| install (apt, nothing new to fetch) | 1 | 0 % | 1 | 1 % |
| environments (two virtual environments from PyPI) | 20 | 9 % | 19 | 24 % |
| views (CDL, GDS, LEF of three cells) | 2 | 1 % | 2 | 3 % |
| unit tests (84) | 5 | 2 % | 6 | 8 % |
| template probe (31 DRC runs of the kit's deck) | 184 | 82 % | 44 | 56 % |
| signoff run (`make test`) | 12 | 5 % | 6 | 8 % |
| whole run | 224 | | 78 | |

The template probe runs one kit DRC per core, about 12 s each, so it takes most of the run and shrinks with the cores. No step simulates yet, so the characterisation share of the plan is zero until the characteriser lands. The whole run on two cores takes under 4 minutes of the 60 allowed.
