# Pre-emphasis path study

Written by kadelo/pulsepath.py (make pulse-path) from these inputs, at schematic level, with the kit's ngspice models and one ngspice thread for each run.

| Input | SHA-256, first 16 digits |
| --- | --- |
| cells/DLYP_X1/netlist.py | b205ee765b583e1c |
| cells/NAND2_X2/netlist.py | f8e7e8ba3ac42589 |
| cells/NOR2_X2/netlist.py | 6dd86e1f1216e2ed |
| cells/BUF_X2/netlist.py | 3067f9398ac16af7 |
| cells/INV_X1/netlist.py | 4d4437c61f949703 |
| studies/pulse_path/cells/INV_X2/netlist.py | 482bd6767a6b43e4 |
| studies/pulse_path/study.toml | 1f07e910318b4c6f |
| kadelo/devices.py | 75fc98552af104a9 |
| kadelo/netlist.py | 0dec9d3fb841e030 |
| kadelo/cdl.py | 153f0fa9bf7be783 |
| kadelo/pulsepath.py | 6b2acb74115ff20c |

## Shipped design

din drives pin A of NAND2_X2 and pin A of NOR2_X2, and the chain is DLYP_X1, DLYP_X1, DLYP_X1.

| Cell | Device | Gate | Drain | Source | W (um) |
| --- | --- | --- | --- | --- | --- |
| DLYP_X1 | mna1 | A | Y | VSS | 0.5 |
| DLYP_X1 | mpa1 | A | Y | VDD | 0.75 |
| DLYP_X1 | mnx1 | A | Y | nf | 0.4 |
| DLYP_X1 | mpx1 | A | Y | hf | 0.6 |
| DLYP_X1 | mna2 | A | Y | VSS | 0.5 |
| DLYP_X1 | mpa2 | A | Y | VDD | 0.75 |
| DLYP_X1 | mnx2 | A | Y | nf | 0.4 |
| DLYP_X1 | mpx2 | A | Y | hf | 0.6 |
| DLYP_X1 | mn0 | B0 | nf | VSS | 0.3 |
| DLYP_X1 | mp0 | B0N | hf | VDD | 0.45 |
| DLYP_X1 | mn1a | B1 | nf | VSS | 0.3 |
| DLYP_X1 | mp1a | B1N | hf | VDD | 0.45 |
| DLYP_X1 | mn1b | B1 | nf | VSS | 0.3 |
| DLYP_X1 | mp1b | B1N | hf | VDD | 0.45 |
| DLYP_X1 | mns0 | B0 | B0N | VSS | 0.3 |
| DLYP_X1 | mps0 | B0 | B0N | VDD | 0.45 |
| DLYP_X1 | mns1 | B1 | B1N | VSS | 0.3 |
| DLYP_X1 | mps1 | B1 | B1N | VDD | 0.45 |
| NAND2_X2 | mna1 | A | Y | x | 0.98 |
| NAND2_X2 | mnb1 | B | x | VSS | 0.98 |
| NAND2_X2 | mna2 | A | Y | x | 0.98 |
| NAND2_X2 | mnb2 | B | x | VSS | 0.98 |
| NAND2_X2 | mpa | A | Y | VDD | 1.52 |
| NAND2_X2 | mpb | B | Y | VDD | 1.52 |
| NOR2_X2 | mna | A | Y | VSS | 0.98 |
| NOR2_X2 | mnb | B | Y | VSS | 0.98 |
| NOR2_X2 | mpa1 | A | Y | x | 1.52 |
| NOR2_X2 | mpb1 | B | x | VDD | 1.52 |
| NOR2_X2 | mpa2 | A | Y | x | 1.52 |
| NOR2_X2 | mpb2 | B | x | VDD | 1.52 |
| BUF_X2 | mn1 | A | x | VSS | 0.98 |
| BUF_X2 | mp1 | A | x | VDD | 1.52 |
| BUF_X2 | mn2a | x | Y | VSS | 0.98 |
| BUF_X2 | mp2a | x | Y | VDD | 1.52 |
| BUF_X2 | mn2b | x | Y | VSS | 0.98 |
| BUF_X2 | mp2b | x | Y | VDD | 1.52 |
| INV_X2 | mn1 | A | Y | VSS | 0.74 |
| INV_X2 | mn2 | A | Y | VSS | 0.74 |
| INV_X2 | mp1 | A | Y | VDD | 1.12 |
| INV_X2 | mp2 | A | Y | VDD | 1.12 |

| Target | Limit | Worst | Corner | Met |
| --- | --- | --- | --- | --- |
| code-11 wider port pulse | at most 150 ps | 230.1 | ss_1p08V_27C | no |
| narrowest port pulse | at least 20 ps | 89.9 | ff_1p32V_m40C | yes |
| lowest pattern peak | at least 0.9 of VDD | 0.918 | ss_1p08V_27C | yes |
| middle-stage least step | at least 1.2 ps | 1.29 | ff_1p32V_m40C | yes |
| chain least step | above 0 ps | 4.10 | ff_1p32V_m40C | yes |

### Every corner

| Corner | Chain, code 11 (ps) | Chain, code 00 (ps) | Wider code-11 pulse (ps) | Narrowest pulse (ps) | Widest pulse (ps) | Lowest pattern peak | Lowest return peak | Middle least step (ps) | Chain least step (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1p20V_m40C | 129.4 | 179.7 | 138.0 | 133.7 | 203.2 | 1.041 | 1.037 | 1.90 | 6.01 |
| tt_1p20V_27C | 130.6 | 182.4 | 141.9 | 135.6 | 208.7 | 1.032 | 1.027 | 1.95 | 6.12 |
| tt_1p20V_125C | 133.6 | 188.4 | 146.4 | 141.4 | 216.7 | 1.021 | 1.015 | 2.00 | 6.44 |
| ss_1p08V_m40C | 215.8 | 297.9 | 227.9 | 217.7 | 334.7 | 0.941 | 0.000 | 3.16 | 9.80 |
| ss_1p08V_27C | 213.8 | 294.6 | 230.1 | 216.7 | 335.1 | 0.918 | 0.000 | 3.16 | 9.74 |
| ss_1p08V_125C | 209.5 | 291.4 | 228.4 | 217.3 | 334.3 | 0.921 | 0.000 | 3.10 | 9.75 |
| ff_1p32V_m40C | 84.9 | 119.3 | 91.5 | 89.9 | 136.0 | 1.028 | 1.028 | 1.29 | 4.10 |
| ss_1p08V_150C | 208.2 | 290.3 | 227.1 | 217.5 | 333.2 | 0.924 | 0.000 | 3.07 | 9.76 |
| sf_1p20V_m40C | 129.5 | 181.1 | 136.8 | 133.1 | 199.3 | 1.038 | 1.035 | 1.78 | 5.95 |
| fs_1p20V_125C | 132.6 | 186.4 | 152.7 | 138.0 | 222.9 | 1.011 | 0.981 | 2.10 | 6.35 |

### tt_1p20V_m40C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 179.7 | 168.7 | 54.35 | 55.27 | 203.2 | 195.3 | 1.043 | 1.050 | 1.044 | 1.038 |
| 01 | 147.1 | 143.3 | 44.42 | 44.79 | 161.4 | 159.3 | 1.044 | 1.048 | 1.044 | 1.038 |
| 10 | 135.4 | 131.4 | 40.73 | 40.53 | 146.0 | 142.8 | 1.043 | 1.044 | 1.041 | 1.037 |
| 11 | 129.4 | 125.2 | 38.83 | 38.36 | 138.0 | 133.7 | 1.042 | 1.041 | 1.037 | 1.037 |

### tt_1p20V_27C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 182.4 | 173.2 | 55.71 | 55.91 | 208.7 | 199.7 | 1.039 | 1.043 | 1.034 | 1.033 |
| 01 | 148.8 | 146.1 | 45.46 | 44.99 | 165.8 | 162.0 | 1.039 | 1.040 | 1.035 | 1.033 |
| 10 | 136.8 | 133.9 | 41.68 | 40.71 | 150.1 | 145.0 | 1.038 | 1.037 | 1.032 | 1.032 |
| 11 | 130.6 | 127.5 | 39.73 | 38.55 | 141.9 | 135.6 | 1.037 | 1.032 | 1.027 | 1.032 |

### tt_1p20V_125C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 188.4 | 180.4 | 57.01 | 58.21 | 216.7 | 209.8 | 1.031 | 1.034 | 1.018 | 1.026 |
| 01 | 152.6 | 149.9 | 46.20 | 46.39 | 171.6 | 168.5 | 1.031 | 1.030 | 1.024 | 1.026 |
| 10 | 140.0 | 137.3 | 42.31 | 42.00 | 155.0 | 151.0 | 1.030 | 1.026 | 1.020 | 1.025 |
| 11 | 133.6 | 130.7 | 40.32 | 39.79 | 146.4 | 141.4 | 1.028 | 1.021 | 1.015 | 1.024 |

### ss_1p08V_m40C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 297.9 | 275.3 | 89.99 | 91.30 | 334.7 | 314.3 | 0.956 | 1.017 | 0.000 | 0.766 |
| 01 | 244.7 | 236.7 | 73.75 | 74.78 | 265.9 | 258.8 | 0.950 | 1.012 | 0.000 | 0.558 |
| 10 | 225.6 | 217.4 | 67.69 | 67.65 | 241.0 | 232.3 | 0.951 | 1.000 | 0.001 | 0.987 |
| 11 | 215.8 | 207.3 | 64.53 | 64.00 | 227.9 | 217.7 | 0.941 | 0.989 | 0.001 | 1.013 |

### ss_1p08V_27C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 294.6 | 275.8 | 90.01 | 90.33 | 335.1 | 314.7 | 0.934 | 1.004 | 0.000 | 0.795 |
| 01 | 242.6 | 236.3 | 73.97 | 73.63 | 267.9 | 258.3 | 0.926 | 0.998 | 0.000 | 0.633 |
| 10 | 223.6 | 216.9 | 67.89 | 66.60 | 243.1 | 231.5 | 0.928 | 0.985 | 0.000 | 0.985 |
| 11 | 213.8 | 206.8 | 64.72 | 63.02 | 230.1 | 216.7 | 0.918 | 0.973 | 0.001 | 1.009 |

### ss_1p08V_125C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 291.4 | 274.7 | 88.58 | 89.70 | 334.3 | 316.9 | 0.941 | 0.984 | 0.000 | 0.769 |
| 01 | 238.4 | 232.7 | 72.33 | 72.59 | 266.4 | 258.4 | 0.941 | 0.977 | 0.000 | 0.395 |
| 10 | 219.3 | 213.6 | 66.33 | 65.72 | 241.5 | 231.9 | 0.933 | 0.962 | 0.001 | 0.914 |
| 11 | 209.5 | 203.6 | 63.23 | 62.24 | 228.4 | 217.3 | 0.921 | 0.949 | 0.004 | 0.964 |

### ff_1p32V_m40C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 119.3 | 114.5 | 36.40 | 36.65 | 136.0 | 132.7 | 1.032 | 1.040 | 1.038 | 1.030 |
| 01 | 97.0 | 95.8 | 29.50 | 29.49 | 107.6 | 107.2 | 1.028 | 1.035 | 1.036 | 1.030 |
| 10 | 89.0 | 87.8 | 27.00 | 26.72 | 97.1 | 96.0 | 1.028 | 1.032 | 1.032 | 1.029 |
| 11 | 84.9 | 83.6 | 25.71 | 25.32 | 91.5 | 89.9 | 1.028 | 1.028 | 1.028 | 1.028 |

### ss_1p08V_150C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 290.3 | 274.0 | 87.81 | 89.68 | 333.2 | 317.5 | 0.946 | 0.978 | 0.000 | 0.749 |
| 01 | 237.1 | 231.2 | 71.56 | 72.41 | 265.3 | 258.3 | 0.946 | 0.971 | 0.000 | 0.321 |
| 10 | 217.9 | 212.2 | 65.61 | 65.57 | 240.3 | 232.0 | 0.936 | 0.956 | 0.001 | 0.884 |
| 11 | 208.2 | 202.3 | 62.54 | 62.11 | 227.1 | 217.5 | 0.924 | 0.944 | 0.008 | 0.945 |

### sf_1p20V_m40C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 181.1 | 164.3 | 50.78 | 57.44 | 199.3 | 196.8 | 1.040 | 1.053 | 1.048 | 1.036 |
| 01 | 147.8 | 139.1 | 41.28 | 46.66 | 157.1 | 161.3 | 1.041 | 1.052 | 1.048 | 1.036 |
| 10 | 135.7 | 127.6 | 37.79 | 42.21 | 141.3 | 145.4 | 1.039 | 1.050 | 1.046 | 1.035 |
| 11 | 129.5 | 121.7 | 36.01 | 39.97 | 133.1 | 136.8 | 1.038 | 1.048 | 1.044 | 1.035 |

### fs_1p20V_125C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 186.4 | 186.5 | 61.65 | 55.30 | 222.9 | 207.8 | 1.033 | 1.030 | 0.981 | 1.027 |
| 01 | 151.3 | 155.7 | 50.15 | 43.99 | 177.7 | 166.3 | 1.033 | 1.024 | 1.010 | 1.028 |
| 10 | 138.9 | 142.6 | 45.98 | 39.86 | 161.3 | 148.1 | 1.032 | 1.017 | 1.005 | 1.027 |
| 11 | 132.6 | 135.8 | 43.82 | 37.77 | 152.7 | 138.0 | 1.030 | 1.011 | 0.999 | 1.026 |

## B0 NMOS finger at 0.98 um

Delay of code 01 minus that of code 10, in ps. A negative chain figure means that the codes changed places in the whole chain after a rising din.

| Corner | Chain, shipped | Chain, planted | Codes 01 and 10 | Middle, out rise, planted | Middle, out fall, planted |
| --- | --- | --- | --- | --- | --- |
| tt_1p20V_m40C | 11.76 | 0.21 | closer | 1.13 | 0.73 |
| tt_1p20V_27C | 12.03 | 0.19 | closer | 1.23 | 0.63 |
| tt_1p20V_125C | 12.65 | -0.16 | swap | 1.31 | 0.38 |
| ss_1p08V_m40C | 19.04 | -0.37 | swap | 1.41 | 1.33 |
| ss_1p08V_27C | 19.02 | -0.17 | swap | 1.57 | 1.24 |
| ss_1p08V_125C | 19.11 | -0.54 | swap | 1.59 | 0.87 |
| ff_1p32V_m40C | 8.01 | 0.12 | closer | 0.88 | 0.33 |
| ss_1p08V_150C | 19.14 | -0.71 | swap | 1.58 | 0.74 |
| sf_1p20V_m40C | 12.12 | -0.50 | swap | 0.89 | 0.55 |
| fs_1p20V_125C | 12.40 | 0.22 | closer | 1.50 | 0.36 |

## Tried sizes

Each figure is the worst over the ten corners.

| Sizes | code-11 wider port pulse | narrowest port pulse | lowest pattern peak | middle-stage least step | chain least step | Change |
| --- | --- | --- | --- | --- | --- | --- |
| shipped | 230.1, miss at ss_1p08V_27C | 89.9 | 0.918 | 1.29 | 4.10 |  |
| X1 gates | 91.5 | 0.0, miss at ff_1p32V_m40C | 0.009, miss at ss_1p08V_m40C | 1.71 | 4.77 | the plan's starting sizes, X1 gates of INV_X1 strength, BUF_X2 of two INV_X1 |
| D-1 doubled | 211.3, miss at ss_1p08V_27C | 78.9 | 0.572, miss at ss_1p08V_27C | 1.70 | 5.00 | NAND2 NMOS and NOR2 PMOS doubled (design review D-1) |
| one NAND2 finger | 204.6, miss at ss_1p08V_150C | 50.9 | 0.008, miss at ss_1p08V_m40C | 1.72 | 5.03 | gates and buffers at the widest single fingers of the rows |
| strong gates | 221.7, miss at ss_1p08V_27C | 87.8 | 0.554, miss at ss_1p08V_27C | 1.71 | 5.21 | NAND2 NMOS in two fingers |
| strong gates, BUF_X2 of three fingers | 213.2, miss at ss_1p08V_m40C | 85.3 | 0.299, miss at ss_1p08V_27C | 1.71 | 5.21 | three output fingers in each pulse buffer |
| strong gates, NAND2 din on B | 204.9, miss at ss_1p08V_150C | 77.4 | 0.327, miss at ss_1p08V_27C | 1.65 | 5.17 | din on the NAND2 input nearest VSS |
| strong gates, NOR2 PMOS 2 x 1.12 | 218.5, miss at ss_1p08V_27C | 71.1 | 0.634, miss at ss_1p08V_27C | 1.72 | 5.12 | weaker NOR2 stack |
| strong gates, BUF_X2 in the data input | 0.0 | 0.0, miss at ff_1p32V_m40C | 0.002, miss at ss_1p08V_27C | 1.72 | 4.87 | a BUF_X2 between din and both gates' data pins |
| strong gates, BUF_X2 in the NAND2 data input | 211.2, miss at ss_1p08V_150C | 0.0, miss at ff_1p32V_m40C | 0.006, miss at ss_1p08V_m40C | 1.72 | 4.93 | a BUF_X2 between din and the NAND2 data pin only |
| strong gates, two INV_X1 in the data input | 0.0 | 0.0, miss at ff_1p32V_m40C | 0.001, miss at ss_1p08V_m40C | 1.72 | 5.08 | two INV_X1 between din and both gates' data pins |
| DLYP 0.98 / 0.50 | 184.7, miss at ss_1p08V_27C | 70.8 | 0.508, miss at ss_1p08V_27C | 0.81, miss at ff_1p32V_m40C | 2.52 | stronger base, weaker branch |
| DLYP 0.74 / 0.50 | 205.5, miss at ss_1p08V_27C | 79.9 | 0.765, miss at ss_1p08V_27C | 1.11, miss at ff_1p32V_m40C | 3.45 | weaker branch |
| DLYP 0.64 / 0.60 | 223.5, miss at ss_1p08V_27C | 88.0 | 0.780, miss at ss_1p08V_27C | 1.58 | 4.89 | smaller cell |
| DLYP 0.60 / 0.45 | 218.7, miss at ss_1p08V_27C | 85.3 | 0.865, miss at ss_1p08V_27C | 1.23 | 3.85 | smaller cell |
| DLYP 0.50 / 0.45 | 233.1, miss at ss_1p08V_27C | 91.4 | 0.909 | 1.48 | 4.65 | smaller cell |
| DLYP 0.40 / 0.40 | 247.5, miss at ss_1p08V_27C | 97.4 | 0.946 | 1.60 | 5.10 | smaller cell |
| shipped, NAND2 din on B | 209.9, miss at ss_1p08V_m40C | 78.2 | 0.890, miss at ss_1p08V_27C | 1.25 | 4.05 | the shipped sizes, din on the NAND2 input nearest VSS |
| shipped, both gates din on B | 189.4, miss at ss_1p08V_27C | 70.7 | 0.806, miss at ss_1p08V_27C | 1.24 | 3.98 | the shipped sizes, din on the stack input nearest the rail in both gates |
| INV_X1 first | 265.7, miss at ss_1p08V_27C | 109.2 | 0.986 | 1.10, miss at ff_1p32V_m40C | 2.77 | structure: INV_X1 as the chain's first stage, two DLYP_X1 after it |
| INV_X1 first, BUF_X2 data delay | 149.4 | 57.7 | 0.862, miss at fs_1p20V_125C | 1.26 | 2.78 | structure: as INV_X1 first, with a BUF_X2 in the data input |
| INV_X1 first, BUF_X2 data delay, NOR2 NMOS 0.86 | 158.0, miss at ss_1p08V_m40C | 57.9 | 0.907 | 1.26 | 2.78 | structure: as above, weaker NOR2 NMOS |
