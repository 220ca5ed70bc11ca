Written by `make codeorder` (python -m kadelo.codeorder); rebuilt, not edited.

# DLYP_X1 code order

The check reads the DLYP_X1 tables of each Liberty file below through liberty-parser. At every point of the cell_rise and cell_fall tables the delay of code 00 must be above that of 01, 01 above 10 and 10 above 11, and every step between neighbouring codes must be above 0 ps. The table gives the least step in each file and where it lies.

| Liberty file | Least step (ps) | Edge | Codes | Slew (ns) | Load (pF) |
| --- | ---: | --- | --- | ---: | ---: |
| build/lib/kadelo_ss_1p08V_125C.lib | 0.82 | cell_fall | 10 > 11 | 0.04 | 0.001 |
| build/lib/kadelo_ss_1p08V_27C.lib | 0.71 | cell_fall | 10 > 11 | 0.04 | 0.001 |
| build/lib/kadelo_ss_1p08V_m40C.lib | 0.72 | cell_fall | 10 > 11 | 0.04 | 0.001 |
| build/lib/kadelo_tt_1p20V_125C.lib | 0.52 | cell_fall | 10 > 11 | 0.02 | 0.001 |
| build/lib/kadelo_tt_1p20V_27C.lib | 0.47 | cell_fall | 10 > 11 | 0.02 | 0.001 |
| build/lib/kadelo_tt_1p20V_m40C.lib | 0.45 | cell_fall | 10 > 11 | 0.02 | 0.001 |

Every least step lies at the smallest load of its table, where the cell's own capacitance is a large share of the load and squeezes the steps between codes. The 1.0 ps step limit belongs to the dlyp_codes bench, which measures the chain at its real load. This check asks only for a step above 0 ps.

The Verilog model build/verilog/DLYP_X1.v gives each of the four codes, for both edges, the cell_rise and cell_fall of build/lib/kadelo_tt_1p20V_27C.lib at 0.08 ns input slew and 0.008 pF load, to the digits it prints.
