# pe_edge block

Written by `make block` (kadelo/block.py) from the flow's run in build/block/flow: OpenROAD-flow-scripts with OpenROAD 26Q2 and Yosys 0.69+post, on the platform that make block assembles, with OR_SEED 1 and one thread.

| Cell | Instances | Area (um2) |
| --- | ---: | ---: |
| BUF_X2 | 3 | 47.17 |
| DLYP_X1 | 3 | 102.21 |
| INV_X1 | 2 | 20.97 |
| NAND2_X1 | 1 | 13.10 |
| NAND2_X2 | 1 | 18.35 |
| NOR2_X1 | 1 | 13.10 |
| NOR2_X2 | 1 | 18.35 |
| TIEHL | 2 | 26.21 |
| FILL1 | 82 | 214.91 |
| TAP | 11 | 28.83 |
| all | 107 | 503.19 |

| Figure | Value |
| --- | ---: |
| die | 36.48 x 32.76 um, 1195.08 um2 |
| core | 23.04 x 21.84 um, 503.19 um2 |
| rows | 4 of 48 sites |
| utilisation, fill left out | 57.3 % |
| routed wire length | 183 um |
| detailed router's violations | 0 |
| Metal2 shapes under M2.d's 0.144 um2 | 0 of 39 |
