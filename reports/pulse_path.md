# Pre-emphasis path study

Written by kadelo/pulsepath.py (make pulse-path) from these inputs, with the kit's ngspice models and one ngspice thread for each run. Every cell is at schematic level except where a section says it is extracted.

| Input | SHA-256, first 16 digits |
| --- | --- |
| kadelo/__init__.py | 46bf0fa4b01ab663 |
| cells/DLYP_X1/netlist.py | a157dd8cfb143089 |
| cells/NAND2_X2/netlist.py | b98424592f0d3afe |
| cells/NOR2_X2/netlist.py | 32e0f9889c8eccb1 |
| cells/BUF_X2/netlist.py | 3067f9398ac16af7 |
| cells/INV_X1/netlist.py | 4d4437c61f949703 |
| studies/pulse_path/cells/INV_X2/netlist.py | 482bd6767a6b43e4 |
| studies/pulse_path/study.toml | 1174277f1b9a9abb |
| kadelo/devices.py | 75fc98552af104a9 |
| kadelo/netlist.py | 0dec9d3fb841e030 |
| kadelo/cdl.py | 153f0fa9bf7be783 |
| kadelo/pulsepath.py | e1061301c6cf9161 |
| kadelo/spice.py | bd408fe083f6f06f |
| cells/DLYP_X1/stick.yaml | 593efcf512416738 |
| cells/NAND2_X2/stick.yaml | c38af92da9c22d53 |
| cells/NOR2_X2/stick.yaml | 80b202c3d7609681 |
| cells/BUF_X2/stick.yaml | a66db94939379343 |
| kadelo/stick.py | ab6e9eb5573bc22a |
| kadelo/layout.py | 5a04bb18cf0cc425 |
| kadelo/template.py | e36a5a2c5cdaff3c |

| Extracted netlist | SHA-256, first 16 digits |
| --- | --- |
| build/extracted/BUF_X2.spice | aa56285086951047 |
| build/extracted/DLYP_X1.spice | 42341347b14e9f6b |
| build/extracted/NAND2_X2.spice | 0acd92cfdf747f91 |
| build/extracted/NOR2_X2.spice | bbfe98704cb85cf5 |
| build/studies/extracted_c/BUF_X2.spice | 393b210dae8ccadc |
| build/studies/extracted_c/DLYP_X1.spice | 6fa77f2910146fbb |
| build/studies/extracted_c/NAND2_X2.spice | 08ceda6fba42760c |
| build/studies/extracted_c/NOR2_X2.spice | f8f0f3668690f470 |

## Shipped design

din drives pin A of NAND2_X2 and pin A of NOR2_X2, and the chain is DLYP_X1, DLYP_X1, DLYP_X1.

| Cell | Device | Gate | Drain | Source | W (um) |
| --- | --- | --- | --- | --- | --- |
| DLYP_X1 | mna | A | Y | VSS | 0.86 |
| DLYP_X1 | mpa | A | Y | VDD | 1.29 |
| DLYP_X1 | mnx | A | Y | nf | 0.8 |
| DLYP_X1 | mpx | A | Y | hf | 1.2 |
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
| NAND2_X2 | mna1 | A | Y | x1 | 0.98 |
| NAND2_X2 | mnb1 | B | x1 | VSS | 0.98 |
| NAND2_X2 | mna2 | A | Y | x2 | 0.98 |
| NAND2_X2 | mnb2 | B | x2 | VSS | 0.98 |
| NAND2_X2 | mpa | A | Y | VDD | 1.52 |
| NAND2_X2 | mpb | B | Y | VDD | 1.52 |
| NOR2_X2 | mna | A | Y | VSS | 0.98 |
| NOR2_X2 | mnb | B | Y | VSS | 0.98 |
| NOR2_X2 | mpa1 | A | Y | x1 | 1.52 |
| NOR2_X2 | mpb1 | B | x1 | VDD | 1.52 |
| NOR2_X2 | mpa2 | A | Y | x2 | 1.52 |
| NOR2_X2 | mpb2 | B | x2 | VDD | 1.52 |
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
| code-11 wider port pulse | at most 150 ps | 229.3 | ss_1p08V_27C | no |
| narrowest port pulse | at least 20 ps | 94.2 | ff_1p32V_m40C | yes |
| lowest first-pulse peak | at least 0.9 of VDD | 0.928 | ss_1p08V_27C | yes |
| lowest peak of both pulses | at least 0.9 of VDD | 0.000 | ss_1p08V_m40C | no |
| middle-stage least step | at least 1.2 ps | 1.48 | ff_1p32V_m40C | yes |
| chain least step | above 0 ps | 4.69 | ff_1p32V_m40C | yes |

### Every corner

| Corner | Chain, code 11 (ps) | Chain, code 00 (ps) | Wider code-11 pulse (ps) | Narrowest pulse (ps) | Widest pulse (ps) | Lowest first-pulse peak | Lowest peak of both pulses | Middle least step (ps) | Chain least step (ps) | Highest rate, code 11 (Gb/s) | Codes within one UI at 6 Gb/s |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1p20V_m40C | 129.8 | 188.9 | 139.9 | 139.4 | 215.9 | 1.042 | 1.037 | 2.18 | 6.83 | 7.15 | 11, 10 |
| tt_1p20V_27C | 131.2 | 192.2 | 143.9 | 141.9 | 222.1 | 1.035 | 1.031 | 2.25 | 6.98 | 6.95 | 11, 10 |
| tt_1p20V_125C | 134.6 | 199.3 | 148.9 | 148.1 | 231.2 | 1.025 | 1.014 | 2.30 | 7.35 | 6.72 | 11, 10 |
| ss_1p08V_m40C | 213.1 | 306.7 | 226.6 | 223.8 | 348.0 | 0.948 | 0.000 | 3.62 | 11.12 | 4.41 | none |
| ss_1p08V_27C | 211.6 | 305.6 | 229.3 | 223.9 | 351.0 | 0.928 | 0.000 | 3.63 | 11.07 | 4.36 | none |
| ss_1p08V_125C | 208.2 | 304.1 | 228.7 | 225.4 | 352.1 | 0.929 | 0.000 | 3.57 | 11.10 | 4.37 | none |
| ff_1p32V_m40C | 86.3 | 127.0 | 94.7 | 94.2 | 146.3 | 1.028 | 1.028 | 1.48 | 4.69 | 10.57 | 11, 10, 01, 00 |
| ss_1p08V_150C | 207.1 | 303.5 | 227.7 | 225.7 | 351.4 | 0.931 | 0.000 | 3.53 | 11.12 | 4.39 | none |
| sf_1p20V_m40C | 129.6 | 189.9 | 141.8 | 134.4 | 213.3 | 1.038 | 1.035 | 2.04 | 6.83 | 7.05 | 11, 10 |
| fs_1p20V_125C | 134.0 | 197.7 | 155.8 | 145.6 | 238.0 | 1.016 | 0.939 | 2.35 | 7.25 | 6.42 | 11, 10 |

### tt_1p20V_m40C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 | Both pulses at least 0.90 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 188.9 | 179.8 | 56.86 | 58.69 | 215.9 | 212.9 | 1.043 | 1.050 | 1.044 | 1.038 | yes |
| 01 | 150.2 | 148.5 | 45.26 | 45.92 | 166.7 | 168.9 | 1.043 | 1.049 | 1.045 | 1.038 | yes |
| 10 | 136.7 | 134.6 | 40.99 | 41.05 | 149.0 | 149.7 | 1.043 | 1.046 | 1.043 | 1.037 | yes |
| 11 | 129.8 | 127.4 | 38.81 | 38.63 | 139.9 | 139.4 | 1.042 | 1.043 | 1.040 | 1.037 | yes |

### tt_1p20V_27C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 | Both pulses at least 0.90 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 192.2 | 185.3 | 58.60 | 59.39 | 222.1 | 218.4 | 1.038 | 1.044 | 1.034 | 1.033 | yes |
| 01 | 152.1 | 151.8 | 46.53 | 46.09 | 171.3 | 172.2 | 1.039 | 1.042 | 1.037 | 1.033 | yes |
| 10 | 138.2 | 137.5 | 42.13 | 41.19 | 153.3 | 152.5 | 1.038 | 1.039 | 1.034 | 1.032 | yes |
| 11 | 131.2 | 130.1 | 39.89 | 38.76 | 143.9 | 141.9 | 1.037 | 1.035 | 1.031 | 1.032 | yes |

### tt_1p20V_125C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 | Both pulses at least 0.90 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 199.3 | 193.8 | 60.34 | 61.90 | 231.2 | 229.6 | 1.031 | 1.035 | 1.014 | 1.025 | yes |
| 01 | 156.6 | 156.2 | 47.52 | 47.49 | 177.7 | 179.3 | 1.031 | 1.032 | 1.026 | 1.026 | yes |
| 10 | 141.9 | 141.3 | 42.99 | 42.47 | 158.7 | 159.0 | 1.030 | 1.028 | 1.024 | 1.025 | yes |
| 11 | 134.6 | 133.7 | 40.69 | 39.98 | 148.9 | 148.1 | 1.029 | 1.025 | 1.020 | 1.024 | yes |

### ss_1p08V_m40C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 | Both pulses at least 0.90 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 306.7 | 289.0 | 92.51 | 95.33 | 348.0 | 338.4 | 0.966 | 1.017 | 0.000 | 0.896 | no, 010 and 101 |
| 01 | 246.1 | 242.3 | 74.22 | 75.64 | 270.0 | 271.3 | 0.963 | 1.016 | 0.000 | 0.193 | no, 010 and 101 |
| 10 | 224.3 | 219.9 | 67.22 | 67.56 | 241.5 | 240.5 | 0.961 | 1.005 | 0.001 | 0.864 | no, 010 and 101 |
| 11 | 213.1 | 208.3 | 63.60 | 63.47 | 226.6 | 223.8 | 0.948 | 0.995 | 0.005 | 0.972 | no, 010 |

### ss_1p08V_27C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 | Both pulses at least 0.90 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 305.6 | 291.1 | 93.50 | 94.53 | 351.0 | 340.5 | 0.946 | 1.004 | 0.000 | 0.927 | no, 010 |
| 01 | 244.5 | 242.9 | 74.87 | 74.50 | 272.7 | 271.9 | 0.941 | 1.003 | 0.000 | 0.226 | no, 010 and 101 |
| 10 | 222.7 | 220.3 | 67.82 | 66.53 | 244.2 | 240.8 | 0.940 | 0.991 | 0.001 | 0.859 | no, 010 and 101 |
| 11 | 211.6 | 208.6 | 64.19 | 62.53 | 229.3 | 223.9 | 0.928 | 0.980 | 0.002 | 0.966 | no, 010 |

### ss_1p08V_125C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 | Both pulses at least 0.90 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 304.1 | 291.8 | 92.80 | 94.19 | 352.1 | 344.2 | 0.949 | 0.983 | 0.000 | 0.915 | no, 010 |
| 01 | 241.4 | 240.3 | 73.72 | 73.50 | 272.3 | 272.8 | 0.950 | 0.982 | 0.000 | 0.211 | no, 010 and 101 |
| 10 | 219.3 | 217.9 | 66.73 | 65.70 | 243.6 | 242.0 | 0.942 | 0.969 | 0.001 | 0.717 | no, 010 and 101 |
| 11 | 208.2 | 206.3 | 63.17 | 61.81 | 228.7 | 225.4 | 0.929 | 0.958 | 0.010 | 0.887 | no, 010 and 101 |

### ff_1p32V_m40C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 | Both pulses at least 0.90 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 127.0 | 123.2 | 38.54 | 39.31 | 146.3 | 145.7 | 1.034 | 1.042 | 1.038 | 1.030 | yes |
| 01 | 100.3 | 100.2 | 30.38 | 30.50 | 112.5 | 114.4 | 1.028 | 1.036 | 1.037 | 1.030 | yes |
| 10 | 91.0 | 90.7 | 27.46 | 27.32 | 100.5 | 101.5 | 1.028 | 1.034 | 1.035 | 1.029 | yes |
| 11 | 86.3 | 85.8 | 25.98 | 25.73 | 94.2 | 94.7 | 1.028 | 1.031 | 1.031 | 1.028 | yes |

### ss_1p08V_150C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 | Both pulses at least 0.90 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 303.5 | 291.5 | 92.18 | 94.23 | 351.4 | 345.1 | 0.953 | 0.979 | 0.000 | 0.901 | no, 010 |
| 01 | 240.3 | 238.9 | 73.05 | 73.32 | 271.4 | 272.8 | 0.954 | 0.977 | 0.000 | 0.197 | no, 010 and 101 |
| 10 | 218.3 | 216.6 | 66.12 | 65.56 | 242.7 | 242.2 | 0.944 | 0.964 | 0.002 | 0.669 | no, 010 and 101 |
| 11 | 207.1 | 205.1 | 62.58 | 61.70 | 227.7 | 225.7 | 0.931 | 0.952 | 0.015 | 0.857 | no, 010 and 101 |

### sf_1p20V_m40C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 | Both pulses at least 0.90 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 189.9 | 174.4 | 53.08 | 60.67 | 211.3 | 213.3 | 1.040 | 1.053 | 1.048 | 1.035 | yes |
| 01 | 150.5 | 143.6 | 42.01 | 47.61 | 161.8 | 169.9 | 1.040 | 1.052 | 1.048 | 1.036 | yes |
| 10 | 136.6 | 130.2 | 37.97 | 42.55 | 143.8 | 151.6 | 1.039 | 1.051 | 1.047 | 1.035 | yes |
| 11 | 129.6 | 123.3 | 35.93 | 40.04 | 134.4 | 141.8 | 1.038 | 1.049 | 1.045 | 1.035 | yes |

### fs_1p20V_125C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 | Both pulses at least 0.90 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 197.7 | 201.3 | 65.34 | 59.03 | 238.0 | 228.8 | 1.033 | 1.031 | 0.939 | 1.027 | yes |
| 01 | 155.6 | 162.9 | 51.67 | 45.19 | 184.5 | 178.1 | 1.033 | 1.027 | 1.015 | 1.027 | yes |
| 10 | 141.2 | 147.4 | 46.80 | 40.45 | 165.6 | 157.0 | 1.032 | 1.021 | 1.012 | 1.027 | yes |
| 11 | 134.0 | 139.4 | 44.31 | 38.09 | 155.8 | 145.6 | 1.031 | 1.016 | 1.007 | 1.026 | yes |

## B0 NMOS finger at 0.98 um

Delay of code 01 minus that of code 10, in ps. A negative chain figure means that the codes changed places in the whole chain after a rising din.

| Corner | Chain, shipped | Chain, planted | Codes 01 and 10 | Middle, out rise, planted | Middle, out fall, planted |
| --- | --- | --- | --- | --- | --- |
| tt_1p20V_m40C | 13.58 | 0.47 | closer | 1.44 | 0.89 |
| tt_1p20V_27C | 13.91 | 0.44 | closer | 1.56 | 0.77 |
| tt_1p20V_125C | 14.67 | 0.03 | closer | 1.64 | 0.46 |
| ss_1p08V_m40C | 21.82 | -0.08 | swap | 1.85 | 1.58 |
| ss_1p08V_27C | 21.86 | 0.14 | closer | 2.04 | 1.46 |
| ss_1p08V_125C | 22.04 | -0.30 | swap | 2.06 | 1.02 |
| ff_1p32V_m40C | 9.29 | 0.30 | closer | 1.09 | 0.43 |
| ss_1p08V_150C | 22.09 | -0.49 | swap | 2.05 | 0.88 |
| sf_1p20V_m40C | 13.96 | -0.38 | swap | 1.13 | 0.69 |
| fs_1p20V_125C | 14.39 | 0.52 | closer | 1.89 | 0.45 |

## Extracted path

The shipped design with DLYP_X1, NAND2_X2, NOR2_X2, BUF_X2 taken from the netlists in build/extracted (R and C). Every path cell is extracted with parasitics = "rc", as signoff extracts it. Only the study's INV_X2 driver is at schematic level.

| Target | Limit | Worst | Corner | Met |
| --- | --- | --- | --- | --- |
| code-11 wider port pulse | at most 150 ps | 208.2 | ss_1p08V_27C | no |
| narrowest port pulse | at least 20 ps | 82.9 | ff_1p32V_m40C | yes |
| lowest first-pulse peak | at least 0.9 of VDD | 0.952 | ss_1p08V_150C | yes |
| lowest peak of both pulses | at least 0.9 of VDD | 0.000 | ss_1p08V_m40C | no |
| middle-stage least step | at least 1.2 ps | 1.28 | ff_1p32V_m40C | yes |
| chain least step | above 0 ps | 4.02 | ff_1p32V_m40C | yes |

### Every corner, extracted

| Corner | Chain, code 11 (ps) | Chain, code 00 (ps) | Wider code-11 pulse (ps) | Narrowest pulse (ps) | Widest pulse (ps) | Lowest first-pulse peak | Lowest peak of both pulses | Middle least step (ps) | Chain least step (ps) | Highest rate, code 11 (Gb/s) | Codes within one UI at 6 Gb/s |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1p20V_m40C | 117.9 | 169.4 | 126.0 | 123.8 | 192.1 | 1.024 | 1.022 | 1.90 | 5.93 | 7.94 | 11, 10, 01 |
| tt_1p20V_27C | 119.1 | 171.9 | 129.4 | 125.5 | 197.0 | 1.017 | 1.014 | 1.95 | 6.05 | 7.73 | 11, 10, 01 |
| tt_1p20V_125C | 121.7 | 177.2 | 133.2 | 130.2 | 203.9 | 1.008 | 1.004 | 2.01 | 6.35 | 7.51 | 11, 10, 01 |
| ss_1p08V_m40C | 195.7 | 279.2 | 206.2 | 201.8 | 314.2 | 0.986 | 0.000 | 3.19 | 9.78 | 4.85 | none |
| ss_1p08V_27C | 194.1 | 277.2 | 208.2 | 201.3 | 315.7 | 0.972 | 0.000 | 3.20 | 9.71 | 4.80 | none |
| ss_1p08V_125C | 190.4 | 274.2 | 206.6 | 201.0 | 314.7 | 0.956 | 0.000 | 3.13 | 9.70 | 4.84 | none |
| ff_1p32V_m40C | 77.7 | 112.4 | 84.2 | 82.9 | 128.7 | 1.013 | 1.013 | 1.28 | 4.02 | 11.88 | 11, 10, 01, 00 |
| ss_1p08V_150C | 189.1 | 273.1 | 205.4 | 200.8 | 313.3 | 0.952 | 0.000 | 3.10 | 9.70 | 4.87 | none |
| sf_1p20V_m40C | 117.6 | 169.8 | 125.6 | 120.9 | 189.5 | 1.027 | 1.025 | 1.78 | 5.91 | 7.96 | 11, 10, 01 |
| fs_1p20V_125C | 121.3 | 176.2 | 139.6 | 128.0 | 210.5 | 0.998 | 0.992 | 1.96 | 6.28 | 7.16 | 11, 10, 01 |

### Pattern peaks under 0.90 of VDD, extracted

| Corner | Code | Pattern | First pulse | Second pulse |
| --- | --- | --- | --- | --- |
| ss_1p08V_m40C | 00 | 010 | 1.012 | 0.000 |
| ss_1p08V_m40C | 00 | 101 | 1.020 | 0.434 |
| ss_1p08V_m40C | 01 | 010 | 1.010 | 0.002 |
| ss_1p08V_m40C | 10 | 010 | 0.998 | 0.308 |
| ss_1p08V_m40C | 11 | 010 | 0.986 | 0.646 |
| ss_1p08V_27C | 00 | 010 | 1.001 | 0.000 |
| ss_1p08V_27C | 00 | 101 | 1.010 | 0.471 |
| ss_1p08V_27C | 01 | 010 | 0.999 | 0.002 |
| ss_1p08V_27C | 10 | 010 | 0.986 | 0.164 |
| ss_1p08V_27C | 11 | 010 | 0.972 | 0.525 |
| ss_1p08V_125C | 00 | 010 | 0.994 | 0.000 |
| ss_1p08V_125C | 00 | 101 | 0.995 | 0.446 |
| ss_1p08V_125C | 01 | 010 | 0.989 | 0.004 |
| ss_1p08V_125C | 01 | 101 | 0.984 | 0.864 |
| ss_1p08V_125C | 10 | 010 | 0.975 | 0.455 |
| ss_1p08V_125C | 11 | 010 | 0.961 | 0.678 |
| ss_1p08V_150C | 00 | 010 | 0.993 | 0.000 |
| ss_1p08V_150C | 00 | 101 | 0.992 | 0.422 |
| ss_1p08V_150C | 01 | 010 | 0.987 | 0.008 |
| ss_1p08V_150C | 01 | 101 | 0.980 | 0.839 |
| ss_1p08V_150C | 10 | 010 | 0.972 | 0.560 |
| ss_1p08V_150C | 11 | 010 | 0.959 | 0.729 |

### Schematic and extracted at ss_1p08V_27C

| Figure | Schematic | C only | R and C |
| --- | --- | --- | --- |
| Chain, code 11, din rise (ps) | 211.6 | 193.0 | 194.1 |
| Chain, code 00, din rise (ps) | 305.6 | 275.9 | 277.2 |
| Wider code-11 pulse (ps) | 229.3 | 206.6 | 208.2 |
| Narrowest pulse (ps) | 223.9 | 199.7 | 201.3 |
| Widest pulse (ps) | 351.0 | 313.7 | 315.7 |
| Lowest first-pulse peak | 0.928 | 0.977 | 0.972 |
| Lowest peak of both pulses | 0.000 | 0.000 | 0.000 |
| Middle least step (ps) | 3.63 | 3.19 | 3.20 |
| Chain least step (ps) | 11.07 | 9.69 | 9.71 |
| Highest rate, code 11 (Gb/s) | 4.36 | 4.84 | 4.80 |
| Codes within one UI at 6 Gb/s | none | none | none |

### Schematic and extracted at every corner

| Corner | code-11 wider port pulse, schematic | extracted | narrowest port pulse, schematic | extracted | lowest first-pulse peak, schematic | extracted | lowest peak of both pulses, schematic | extracted | middle-stage least step, schematic | extracted | chain least step, schematic | extracted |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1p20V_m40C | 139.9 | 126.0 | 139.4 | 123.8 | 1.042 | 1.024 | 1.037 | 1.022 | 2.18 | 1.90 | 6.83 | 5.93 |
| tt_1p20V_27C | 143.9 | 129.4 | 141.9 | 125.5 | 1.035 | 1.017 | 1.031 | 1.014 | 2.25 | 1.95 | 6.98 | 6.05 |
| tt_1p20V_125C | 148.9 | 133.2 | 148.1 | 130.2 | 1.025 | 1.008 | 1.014 | 1.004 | 2.30 | 2.01 | 7.35 | 6.35 |
| ss_1p08V_m40C | 226.6 | 206.2 | 223.8 | 201.8 | 0.948 | 0.986 | 0.000 | 0.000 | 3.62 | 3.19 | 11.12 | 9.78 |
| ss_1p08V_27C | 229.3 | 208.2 | 223.9 | 201.3 | 0.928 | 0.972 | 0.000 | 0.000 | 3.63 | 3.20 | 11.07 | 9.71 |
| ss_1p08V_125C | 228.7 | 206.6 | 225.4 | 201.0 | 0.929 | 0.956 | 0.000 | 0.000 | 3.57 | 3.13 | 11.10 | 9.70 |
| ff_1p32V_m40C | 94.7 | 84.2 | 94.2 | 82.9 | 1.028 | 1.013 | 1.028 | 1.013 | 1.48 | 1.28 | 4.69 | 4.02 |
| ss_1p08V_150C | 227.7 | 205.4 | 225.7 | 200.8 | 0.931 | 0.952 | 0.000 | 0.000 | 3.53 | 3.10 | 11.12 | 9.70 |
| sf_1p20V_m40C | 141.8 | 125.6 | 134.4 | 120.9 | 1.038 | 1.027 | 1.035 | 1.025 | 2.04 | 1.78 | 6.83 | 5.91 |
| fs_1p20V_125C | 155.8 | 139.6 | 145.6 | 128.0 | 1.016 | 0.998 | 0.939 | 0.992 | 2.35 | 1.96 | 7.25 | 6.28 |

### tt_1p20V_m40C, extracted

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 | Both pulses at least 0.90 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 169.4 | 163.0 | 50.92 | 51.93 | 192.1 | 190.0 | 1.033 | 1.036 | 1.033 | 1.029 | yes |
| 01 | 135.6 | 133.1 | 40.39 | 40.65 | 149.4 | 149.5 | 1.033 | 1.033 | 1.031 | 1.029 | yes |
| 10 | 123.9 | 121.1 | 36.66 | 36.58 | 134.0 | 132.8 | 1.032 | 1.029 | 1.027 | 1.028 | yes |
| 11 | 117.9 | 114.9 | 34.76 | 34.54 | 126.0 | 123.8 | 1.030 | 1.024 | 1.022 | 1.027 | yes |

### tt_1p20V_27C, extracted

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 | Both pulses at least 0.90 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 171.9 | 167.3 | 52.38 | 52.19 | 197.0 | 193.7 | 1.029 | 1.031 | 1.027 | 1.025 | yes |
| 01 | 137.1 | 136.0 | 41.50 | 40.69 | 153.3 | 151.9 | 1.029 | 1.028 | 1.025 | 1.025 | yes |
| 10 | 125.1 | 123.7 | 37.67 | 36.63 | 137.6 | 134.8 | 1.028 | 1.022 | 1.020 | 1.024 | yes |
| 11 | 119.1 | 117.3 | 35.72 | 34.60 | 129.4 | 125.5 | 1.026 | 1.017 | 1.014 | 1.023 | yes |

### tt_1p20V_125C, extracted

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 | Both pulses at least 0.90 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 177.2 | 173.6 | 53.70 | 53.74 | 203.9 | 201.5 | 1.023 | 1.024 | 1.019 | 1.019 | yes |
| 01 | 140.7 | 139.7 | 42.31 | 41.74 | 158.2 | 157.2 | 1.023 | 1.019 | 1.017 | 1.019 | yes |
| 10 | 128.1 | 127.0 | 38.37 | 37.59 | 141.8 | 139.7 | 1.021 | 1.014 | 1.010 | 1.017 | yes |
| 11 | 121.7 | 120.4 | 36.36 | 35.54 | 133.2 | 130.2 | 1.019 | 1.008 | 1.004 | 1.015 | yes |

### ss_1p08V_m40C, extracted

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 | Both pulses at least 0.90 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 279.2 | 266.3 | 83.63 | 85.88 | 314.2 | 308.2 | 1.012 | 1.020 | 0.000 | 0.434 | no, 010 and 101 |
| 01 | 224.6 | 219.4 | 66.74 | 67.70 | 244.5 | 243.8 | 1.010 | 1.013 | 0.002 | 0.947 | no, 010 |
| 10 | 205.5 | 199.8 | 60.55 | 60.85 | 219.4 | 216.7 | 0.998 | 1.000 | 0.308 | 1.015 | no, 010 |
| 11 | 195.7 | 189.5 | 57.36 | 57.36 | 206.2 | 201.8 | 0.986 | 0.990 | 0.646 | 1.021 | no, 010 |

### ss_1p08V_27C, extracted

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 | Both pulses at least 0.90 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 277.2 | 267.4 | 84.46 | 84.74 | 315.7 | 308.6 | 1.001 | 1.010 | 0.000 | 0.471 | no, 010 and 101 |
| 01 | 222.9 | 219.8 | 67.29 | 66.55 | 246.4 | 243.6 | 0.999 | 1.001 | 0.002 | 0.942 | no, 010 |
| 10 | 203.8 | 200.0 | 61.07 | 59.82 | 221.3 | 216.2 | 0.986 | 0.987 | 0.164 | 1.010 | no, 010 |
| 11 | 194.1 | 189.7 | 57.87 | 56.42 | 208.2 | 201.3 | 0.972 | 0.975 | 0.525 | 1.016 | no, 010 |

### ss_1p08V_125C, extracted

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 | Both pulses at least 0.90 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 274.2 | 265.7 | 83.45 | 83.39 | 314.7 | 308.1 | 0.994 | 0.995 | 0.000 | 0.446 | no, 010 and 101 |
| 01 | 219.2 | 216.9 | 66.11 | 65.32 | 245.0 | 242.6 | 0.989 | 0.984 | 0.004 | 0.864 | no, 010 and 101 |
| 10 | 200.1 | 197.4 | 59.98 | 58.80 | 219.8 | 215.6 | 0.975 | 0.969 | 0.455 | 0.982 | no, 010 |
| 11 | 190.4 | 187.3 | 56.85 | 55.52 | 206.6 | 201.0 | 0.961 | 0.956 | 0.678 | 0.992 | no, 010 |

### ff_1p32V_m40C, extracted

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 | Both pulses at least 0.90 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 112.4 | 110.2 | 34.20 | 34.19 | 128.7 | 127.7 | 1.022 | 1.026 | 1.027 | 1.022 | yes |
| 01 | 89.6 | 89.1 | 26.94 | 26.73 | 100.0 | 100.0 | 1.022 | 1.024 | 1.024 | 1.022 | yes |
| 10 | 81.7 | 81.0 | 24.42 | 24.12 | 89.6 | 88.9 | 1.020 | 1.018 | 1.018 | 1.020 | yes |
| 11 | 77.7 | 76.8 | 23.14 | 22.80 | 84.2 | 82.9 | 1.019 | 1.013 | 1.013 | 1.019 | yes |

### ss_1p08V_150C, extracted

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 | Both pulses at least 0.90 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 273.1 | 264.6 | 82.75 | 83.10 | 313.3 | 307.7 | 0.993 | 0.992 | 0.000 | 0.422 | no, 010 and 101 |
| 01 | 218.0 | 215.5 | 65.46 | 65.05 | 243.8 | 242.0 | 0.987 | 0.980 | 0.008 | 0.839 | no, 010 and 101 |
| 10 | 198.8 | 196.1 | 59.37 | 58.58 | 218.6 | 215.3 | 0.972 | 0.965 | 0.560 | 0.971 | no, 010 |
| 11 | 189.1 | 186.1 | 56.28 | 55.33 | 205.4 | 200.8 | 0.959 | 0.952 | 0.729 | 0.984 | no, 010 |

### sf_1p20V_m40C, extracted

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 | Both pulses at least 0.90 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 169.8 | 157.6 | 47.46 | 53.57 | 187.6 | 189.5 | 1.031 | 1.038 | 1.035 | 1.027 | yes |
| 01 | 135.6 | 128.5 | 37.48 | 42.02 | 144.8 | 150.0 | 1.030 | 1.037 | 1.034 | 1.027 | yes |
| 10 | 123.7 | 117.0 | 33.95 | 37.83 | 129.1 | 134.1 | 1.029 | 1.034 | 1.032 | 1.026 | yes |
| 11 | 117.6 | 111.0 | 32.18 | 35.73 | 120.9 | 125.6 | 1.027 | 1.031 | 1.029 | 1.025 | yes |

### fs_1p20V_125C, extracted

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 | Both pulses at least 0.90 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 176.2 | 180.9 | 58.24 | 51.25 | 210.5 | 201.3 | 1.025 | 1.020 | 1.010 | 1.021 | yes |
| 01 | 140.0 | 146.0 | 46.02 | 39.82 | 164.5 | 156.3 | 1.025 | 1.014 | 1.010 | 1.021 | yes |
| 10 | 127.6 | 132.6 | 41.78 | 35.89 | 148.2 | 138.0 | 1.023 | 1.006 | 1.001 | 1.019 | yes |
| 11 | 121.3 | 125.7 | 39.61 | 33.93 | 139.6 | 128.0 | 1.021 | 0.998 | 0.992 | 1.018 | yes |

## Tried sizes

Each figure is the worst over the ten corners.

| Sizes | code-11 wider port pulse | narrowest port pulse | lowest first-pulse peak | lowest peak of both pulses | middle-stage least step | chain least step | Change |
| --- | --- | --- | --- | --- | --- | --- | --- |
| shipped | 229.3, miss at ss_1p08V_27C | 94.2 | 0.928 | 0.000, miss at ss_1p08V_m40C | 1.48 | 4.69 |  |
| X1 gates | 91.5 | 0.0, miss at ff_1p32V_m40C | 0.009, miss at ss_1p08V_m40C | 0.000, miss at ss_1p08V_m40C | 1.71 | 4.77 | the plan's starting sizes, X1 gates of INV_X1 strength, BUF_X2 of two INV_X1 |
| D-1 doubled | 211.3, miss at ss_1p08V_27C | 78.9 | 0.572, miss at ss_1p08V_27C | 0.000, miss at ss_1p08V_m40C | 1.70 | 5.00 | NAND2 NMOS and NOR2 PMOS doubled (design review D-1) |
| one NAND2 finger | 204.6, miss at ss_1p08V_150C | 50.9 | 0.008, miss at ss_1p08V_m40C | 0.000, miss at ss_1p08V_m40C | 1.72 | 5.03 | gates and buffers at the widest single fingers of the rows |
| strong gates | 221.7, miss at ss_1p08V_27C | 87.8 | 0.554, miss at ss_1p08V_27C | 0.000, miss at ss_1p08V_m40C | 1.71 | 5.21 | NAND2 NMOS in two fingers |
| strong gates, BUF_X2 of three fingers | 213.2, miss at ss_1p08V_m40C | 85.3 | 0.299, miss at ss_1p08V_27C | 0.000, miss at ss_1p08V_m40C | 1.71 | 5.21 | three output fingers in each pulse buffer |
| strong gates, NAND2 din on B | 204.9, miss at ss_1p08V_150C | 77.4 | 0.327, miss at ss_1p08V_27C | 0.000, miss at ss_1p08V_m40C | 1.65 | 5.17 | din on the NAND2 input nearest VSS |
| strong gates, NOR2 PMOS 2 x 1.12 | 218.5, miss at ss_1p08V_27C | 71.1 | 0.634, miss at ss_1p08V_27C | 0.000, miss at ss_1p08V_m40C | 1.72 | 5.12 | weaker NOR2 stack |
| strong gates, BUF_X2 in the data input | 0.0 | 0.0, miss at ff_1p32V_m40C | 0.002, miss at ss_1p08V_27C | 0.000, miss at ss_1p08V_m40C | 1.72 | 4.87 | a BUF_X2 between din and both gates' data pins |
| strong gates, BUF_X2 in the NAND2 data input | 211.2, miss at ss_1p08V_150C | 0.0, miss at ff_1p32V_m40C | 0.006, miss at ss_1p08V_m40C | 0.000, miss at ss_1p08V_m40C | 1.72 | 4.93 | a BUF_X2 between din and the NAND2 data pin only |
| strong gates, two INV_X1 in the data input | 0.0 | 0.0, miss at ff_1p32V_m40C | 0.001, miss at ss_1p08V_m40C | 0.000, miss at ss_1p08V_27C | 1.72 | 5.08 | two INV_X1 between din and both gates' data pins |
| DLYP 0.98 / 0.50 | 184.7, miss at ss_1p08V_27C | 70.8 | 0.508, miss at ss_1p08V_27C | 0.000, miss at ss_1p08V_m40C | 0.81, miss at ff_1p32V_m40C | 2.52 | stronger base, weaker branch |
| DLYP 0.74 / 0.50 | 205.5, miss at ss_1p08V_27C | 79.9 | 0.765, miss at ss_1p08V_27C | 0.000, miss at ss_1p08V_m40C | 1.11, miss at ff_1p32V_m40C | 3.45 | weaker branch |
| DLYP 0.64 / 0.60 | 223.5, miss at ss_1p08V_27C | 88.0 | 0.780, miss at ss_1p08V_27C | 0.000, miss at ss_1p08V_m40C | 1.58 | 4.89 | smaller cell |
| DLYP 0.60 / 0.45 | 218.7, miss at ss_1p08V_27C | 85.3 | 0.865, miss at ss_1p08V_27C | 0.000, miss at ss_1p08V_m40C | 1.23 | 3.85 | smaller cell |
| DLYP 0.50 / 0.45 | 233.1, miss at ss_1p08V_27C | 91.4 | 0.909 | 0.000, miss at ss_1p08V_m40C | 1.48 | 4.65 | smaller cell |
| DLYP 0.40 / 0.40 | 247.5, miss at ss_1p08V_27C | 97.4 | 0.946 | 0.000, miss at ss_1p08V_m40C | 1.60 | 5.10 | smaller cell |
| shipped, NAND2 din on B | 216.9, miss at ss_1p08V_150C | 80.6 | 0.903 | 0.000, miss at ss_1p08V_m40C | 1.43 | 4.61 | the shipped sizes, din on the NAND2 input nearest VSS |
| shipped, both gates din on B | 187.5, miss at ss_1p08V_27C | 74.8 | 0.842, miss at ss_1p08V_27C | 0.000, miss at ss_1p08V_m40C | 1.42 | 4.53 | the shipped sizes, din on the stack input nearest the rail in both gates |
| INV_X1 first | 265.7, miss at ss_1p08V_27C | 109.2 | 0.986 | 0.000, miss at ss_1p08V_m40C | 1.10, miss at ff_1p32V_m40C | 2.77 | structure: INV_X1 as the chain's first stage, two DLYP_X1 after it |
| INV_X1 first, BUF_X2 data delay | 149.4 | 57.7 | 0.862, miss at fs_1p20V_125C | 0.000, miss at ss_1p08V_m40C | 1.26 | 2.78 | structure: as INV_X1 first, with a BUF_X2 in the data input |
| INV_X1 first, BUF_X2 data delay, NOR2 NMOS 0.86 | 158.0, miss at ss_1p08V_m40C | 57.9 | 0.907 | 0.000, miss at ss_1p08V_m40C | 1.26 | 2.78 | structure: as above, weaker NOR2 NMOS |
