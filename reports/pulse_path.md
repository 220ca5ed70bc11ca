# Pre-emphasis path study

Written by kadelo/pulsepath.py (make pulse-path) from these inputs, with the kit's ngspice models and one ngspice thread for each run. Every cell is at schematic level except where a section says it is extracted.

| Input | SHA-256, first 16 digits |
| --- | --- |
| kadelo/__init__.py | 46bf0fa4b01ab663 |
| cells/DLYP_X1/netlist.py | a157dd8cfb143089 |
| cells/NAND2_X2/netlist.py | f8e7e8ba3ac42589 |
| cells/NOR2_X2/netlist.py | 6dd86e1f1216e2ed |
| cells/BUF_X2/netlist.py | 3067f9398ac16af7 |
| cells/INV_X1/netlist.py | 4d4437c61f949703 |
| studies/pulse_path/cells/INV_X2/netlist.py | 482bd6767a6b43e4 |
| studies/pulse_path/study.toml | 3d3629b814c8b660 |
| kadelo/devices.py | 75fc98552af104a9 |
| kadelo/netlist.py | 0dec9d3fb841e030 |
| kadelo/cdl.py | 153f0fa9bf7be783 |
| kadelo/pulsepath.py | 85c1a835599baeb2 |
| kadelo/spice.py | bd408fe083f6f06f |
| cells/DLYP_X1/stick.yaml | 593efcf512416738 |
| kadelo/stick.py | ab6e9eb5573bc22a |
| kadelo/layout.py | c09197a249ca44a5 |
| kadelo/template.py | e36a5a2c5cdaff3c |

| Extracted netlist | SHA-256, first 16 digits |
| --- | --- |
| build/extracted/DLYP_X1.spice | 6fa77f2910146fbb |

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
| code-11 wider port pulse | at most 150 ps | 229.3 | ss_1p08V_27C | no |
| narrowest port pulse | at least 20 ps | 94.2 | ff_1p32V_m40C | yes |
| lowest pattern peak | at least 0.9 of VDD | 0.928 | ss_1p08V_27C | yes |
| middle-stage least step | at least 1.2 ps | 1.48 | ff_1p32V_m40C | yes |
| chain least step | above 0 ps | 4.69 | ff_1p32V_m40C | yes |

### Every corner

| Corner | Chain, code 11 (ps) | Chain, code 00 (ps) | Wider code-11 pulse (ps) | Narrowest pulse (ps) | Widest pulse (ps) | Lowest pattern peak | Lowest return peak | Middle least step (ps) | Chain least step (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1p20V_m40C | 129.8 | 188.9 | 139.9 | 139.4 | 215.9 | 1.042 | 1.037 | 2.18 | 6.83 |
| tt_1p20V_27C | 131.2 | 192.2 | 143.9 | 141.9 | 222.1 | 1.035 | 1.031 | 2.25 | 6.98 |
| tt_1p20V_125C | 134.6 | 199.3 | 148.9 | 148.1 | 231.2 | 1.025 | 1.014 | 2.30 | 7.35 |
| ss_1p08V_m40C | 213.1 | 306.7 | 226.6 | 223.8 | 348.0 | 0.948 | 0.000 | 3.62 | 11.12 |
| ss_1p08V_27C | 211.6 | 305.6 | 229.3 | 223.9 | 351.0 | 0.928 | 0.000 | 3.63 | 11.07 |
| ss_1p08V_125C | 208.2 | 304.1 | 228.7 | 225.4 | 352.1 | 0.929 | 0.000 | 3.57 | 11.10 |
| ff_1p32V_m40C | 86.3 | 127.0 | 94.7 | 94.2 | 146.3 | 1.028 | 1.028 | 1.48 | 4.69 |
| ss_1p08V_150C | 207.1 | 303.5 | 227.7 | 225.7 | 351.4 | 0.931 | 0.000 | 3.53 | 11.12 |
| sf_1p20V_m40C | 129.6 | 189.9 | 141.8 | 134.4 | 213.3 | 1.038 | 1.035 | 2.04 | 6.83 |
| fs_1p20V_125C | 134.0 | 197.7 | 155.8 | 145.6 | 238.0 | 1.016 | 0.939 | 2.35 | 7.25 |

### tt_1p20V_m40C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 188.9 | 179.8 | 56.86 | 58.69 | 215.9 | 212.9 | 1.043 | 1.050 | 1.044 | 1.038 |
| 01 | 150.2 | 148.5 | 45.26 | 45.92 | 166.7 | 168.9 | 1.043 | 1.049 | 1.045 | 1.038 |
| 10 | 136.7 | 134.6 | 40.99 | 41.05 | 149.0 | 149.7 | 1.043 | 1.046 | 1.043 | 1.037 |
| 11 | 129.8 | 127.4 | 38.81 | 38.63 | 139.9 | 139.4 | 1.042 | 1.043 | 1.040 | 1.037 |

### tt_1p20V_27C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 192.2 | 185.3 | 58.60 | 59.39 | 222.1 | 218.4 | 1.038 | 1.044 | 1.034 | 1.033 |
| 01 | 152.1 | 151.8 | 46.53 | 46.09 | 171.3 | 172.2 | 1.039 | 1.042 | 1.037 | 1.033 |
| 10 | 138.2 | 137.5 | 42.13 | 41.19 | 153.3 | 152.5 | 1.038 | 1.039 | 1.034 | 1.032 |
| 11 | 131.2 | 130.1 | 39.89 | 38.76 | 143.9 | 141.9 | 1.037 | 1.035 | 1.031 | 1.032 |

### tt_1p20V_125C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 199.3 | 193.8 | 60.34 | 61.90 | 231.2 | 229.6 | 1.031 | 1.035 | 1.014 | 1.025 |
| 01 | 156.6 | 156.2 | 47.52 | 47.49 | 177.7 | 179.3 | 1.031 | 1.032 | 1.026 | 1.026 |
| 10 | 141.9 | 141.3 | 42.99 | 42.47 | 158.7 | 159.0 | 1.030 | 1.028 | 1.024 | 1.025 |
| 11 | 134.6 | 133.7 | 40.69 | 39.98 | 148.9 | 148.1 | 1.029 | 1.025 | 1.020 | 1.024 |

### ss_1p08V_m40C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 306.7 | 289.0 | 92.51 | 95.33 | 348.0 | 338.4 | 0.966 | 1.017 | 0.000 | 0.896 |
| 01 | 246.1 | 242.3 | 74.22 | 75.64 | 270.0 | 271.3 | 0.963 | 1.016 | 0.000 | 0.193 |
| 10 | 224.3 | 219.9 | 67.22 | 67.56 | 241.5 | 240.5 | 0.961 | 1.005 | 0.001 | 0.864 |
| 11 | 213.1 | 208.3 | 63.60 | 63.47 | 226.6 | 223.8 | 0.948 | 0.995 | 0.005 | 0.972 |

### ss_1p08V_27C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 305.6 | 291.1 | 93.50 | 94.53 | 351.0 | 340.5 | 0.946 | 1.004 | 0.000 | 0.927 |
| 01 | 244.5 | 242.9 | 74.87 | 74.50 | 272.7 | 271.9 | 0.941 | 1.003 | 0.000 | 0.226 |
| 10 | 222.7 | 220.3 | 67.82 | 66.53 | 244.2 | 240.8 | 0.940 | 0.991 | 0.001 | 0.859 |
| 11 | 211.6 | 208.6 | 64.19 | 62.53 | 229.3 | 223.9 | 0.928 | 0.980 | 0.002 | 0.966 |

### ss_1p08V_125C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 304.1 | 291.8 | 92.80 | 94.19 | 352.1 | 344.2 | 0.949 | 0.983 | 0.000 | 0.915 |
| 01 | 241.4 | 240.3 | 73.72 | 73.50 | 272.3 | 272.8 | 0.950 | 0.982 | 0.000 | 0.211 |
| 10 | 219.3 | 217.9 | 66.73 | 65.70 | 243.6 | 242.0 | 0.942 | 0.969 | 0.001 | 0.717 |
| 11 | 208.2 | 206.3 | 63.17 | 61.81 | 228.7 | 225.4 | 0.929 | 0.958 | 0.010 | 0.887 |

### ff_1p32V_m40C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 127.0 | 123.2 | 38.54 | 39.31 | 146.3 | 145.7 | 1.034 | 1.042 | 1.038 | 1.030 |
| 01 | 100.3 | 100.2 | 30.38 | 30.50 | 112.5 | 114.4 | 1.028 | 1.036 | 1.037 | 1.030 |
| 10 | 91.0 | 90.7 | 27.46 | 27.32 | 100.5 | 101.5 | 1.028 | 1.034 | 1.035 | 1.029 |
| 11 | 86.3 | 85.8 | 25.98 | 25.73 | 94.2 | 94.7 | 1.028 | 1.031 | 1.031 | 1.028 |

### ss_1p08V_150C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 303.5 | 291.5 | 92.18 | 94.23 | 351.4 | 345.1 | 0.953 | 0.979 | 0.000 | 0.901 |
| 01 | 240.3 | 238.9 | 73.05 | 73.32 | 271.4 | 272.8 | 0.954 | 0.977 | 0.000 | 0.197 |
| 10 | 218.3 | 216.6 | 66.12 | 65.56 | 242.7 | 242.2 | 0.944 | 0.964 | 0.002 | 0.669 |
| 11 | 207.1 | 205.1 | 62.58 | 61.70 | 227.7 | 225.7 | 0.931 | 0.952 | 0.015 | 0.857 |

### sf_1p20V_m40C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 189.9 | 174.4 | 53.08 | 60.67 | 211.3 | 213.3 | 1.040 | 1.053 | 1.048 | 1.035 |
| 01 | 150.5 | 143.6 | 42.01 | 47.61 | 161.8 | 169.9 | 1.040 | 1.052 | 1.048 | 1.036 |
| 10 | 136.6 | 130.2 | 37.97 | 42.55 | 143.8 | 151.6 | 1.039 | 1.051 | 1.047 | 1.035 |
| 11 | 129.6 | 123.3 | 35.93 | 40.04 | 134.4 | 141.8 | 1.038 | 1.049 | 1.045 | 1.035 |

### fs_1p20V_125C

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 197.7 | 201.3 | 65.34 | 59.03 | 238.0 | 228.8 | 1.033 | 1.031 | 0.939 | 1.027 |
| 01 | 155.6 | 162.9 | 51.67 | 45.19 | 184.5 | 178.1 | 1.033 | 1.027 | 1.015 | 1.027 |
| 10 | 141.2 | 147.4 | 46.80 | 40.45 | 165.6 | 157.0 | 1.032 | 1.021 | 1.012 | 1.027 |
| 11 | 134.0 | 139.4 | 44.31 | 38.09 | 155.8 | 145.6 | 1.031 | 1.016 | 1.007 | 1.026 |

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

## Extracted cells

The shipped design with DLYP_X1 from its extracted netlist (shipped, DLYP_X1 extracted). NAND2_X2, NOR2_X2 and BUF_X2 stand in at schematic level, because none of them is drawn yet.

| Target | Limit | Worst | Corner | Met |
| --- | --- | --- | --- | --- |
| code-11 wider port pulse | at most 150 ps | 210.3 | ss_1p08V_27C | no |
| narrowest port pulse | at least 20 ps | 84.8 | ff_1p32V_m40C | yes |
| lowest pattern peak | at least 0.9 of VDD | 0.917 | ss_1p08V_125C | yes |
| middle-stage least step | at least 1.2 ps | 1.28 | ff_1p32V_m40C | yes |
| chain least step | above 0 ps | 4.05 | ff_1p32V_m40C | yes |

### Every corner, extracted

| Corner | Chain, code 11 (ps) | Chain, code 00 (ps) | Wider code-11 pulse (ps) | Narrowest pulse (ps) | Widest pulse (ps) | Lowest pattern peak | Lowest return peak | Middle least step (ps) | Chain least step (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1p20V_m40C | 118.1 | 169.8 | 127.1 | 126.0 | 196.4 | 1.036 | 1.032 | 1.90 | 5.95 |
| tt_1p20V_27C | 119.3 | 172.3 | 130.8 | 128.0 | 201.4 | 1.027 | 1.022 | 1.96 | 6.07 |
| tt_1p20V_125C | 122.0 | 177.8 | 134.9 | 133.4 | 209.6 | 1.016 | 1.009 | 2.00 | 6.37 |
| ss_1p08V_m40C | 195.8 | 279.6 | 207.7 | 204.1 | 319.4 | 0.942 | 0.000 | 3.19 | 9.78 |
| ss_1p08V_27C | 194.2 | 277.7 | 210.3 | 203.7 | 321.6 | 0.922 | 0.000 | 3.20 | 9.72 |
| ss_1p08V_125C | 190.6 | 274.8 | 209.1 | 204.7 | 321.3 | 0.917 | 0.000 | 3.12 | 9.70 |
| ff_1p32V_m40C | 77.8 | 112.8 | 84.9 | 84.8 | 132.9 | 1.022 | 1.022 | 1.28 | 4.05 |
| ss_1p08V_150C | 189.4 | 273.6 | 208.0 | 204.9 | 320.1 | 0.918 | 0.000 | 3.09 | 9.71 |
| sf_1p20V_m40C | 117.8 | 170.3 | 128.9 | 121.6 | 196.6 | 1.035 | 1.032 | 1.78 | 6.00 |
| fs_1p20V_125C | 121.5 | 176.7 | 141.7 | 130.4 | 215.8 | 1.003 | 0.994 | 1.96 | 6.30 |

### Schematic and extracted

| Corner | code-11 wider port pulse, schematic | extracted | narrowest port pulse, schematic | extracted | lowest pattern peak, schematic | extracted | middle-stage least step, schematic | extracted | chain least step, schematic | extracted |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1p20V_m40C | 139.9 | 127.1 | 139.4 | 126.0 | 1.042 | 1.036 | 2.18 | 1.90 | 6.83 | 5.95 |
| tt_1p20V_27C | 143.9 | 130.8 | 141.9 | 128.0 | 1.035 | 1.027 | 2.25 | 1.96 | 6.98 | 6.07 |
| tt_1p20V_125C | 148.9 | 134.9 | 148.1 | 133.4 | 1.025 | 1.016 | 2.30 | 2.00 | 7.35 | 6.37 |
| ss_1p08V_m40C | 226.6 | 207.7 | 223.8 | 204.1 | 0.948 | 0.942 | 3.62 | 3.19 | 11.12 | 9.78 |
| ss_1p08V_27C | 229.3 | 210.3 | 223.9 | 203.7 | 0.928 | 0.922 | 3.63 | 3.20 | 11.07 | 9.72 |
| ss_1p08V_125C | 228.7 | 209.1 | 225.4 | 204.7 | 0.929 | 0.917 | 3.57 | 3.12 | 11.10 | 9.70 |
| ff_1p32V_m40C | 94.7 | 84.9 | 94.2 | 84.8 | 1.028 | 1.022 | 1.48 | 1.28 | 4.69 | 4.05 |
| ss_1p08V_150C | 227.7 | 208.0 | 225.7 | 204.9 | 0.931 | 0.918 | 3.53 | 3.09 | 11.12 | 9.71 |
| sf_1p20V_m40C | 141.8 | 128.9 | 134.4 | 121.6 | 1.038 | 1.035 | 2.04 | 1.78 | 6.83 | 6.00 |
| fs_1p20V_125C | 155.8 | 141.7 | 145.6 | 130.4 | 1.016 | 1.003 | 2.35 | 1.96 | 7.25 | 6.30 |

### tt_1p20V_m40C, extracted

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 169.8 | 165.0 | 50.79 | 51.72 | 196.0 | 196.4 | 1.043 | 1.050 | 1.045 | 1.038 |
| 01 | 135.8 | 134.6 | 40.21 | 40.41 | 151.8 | 153.6 | 1.043 | 1.047 | 1.043 | 1.037 |
| 10 | 124.1 | 122.5 | 36.48 | 36.36 | 135.6 | 135.8 | 1.041 | 1.042 | 1.038 | 1.036 |
| 11 | 118.1 | 116.2 | 34.58 | 34.32 | 127.1 | 126.0 | 1.040 | 1.036 | 1.032 | 1.035 |

### tt_1p20V_27C, extracted

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 172.3 | 169.3 | 52.26 | 52.00 | 201.4 | 200.6 | 1.039 | 1.043 | 1.037 | 1.033 |
| 01 | 137.3 | 137.6 | 41.33 | 40.47 | 156.0 | 156.4 | 1.038 | 1.039 | 1.035 | 1.032 |
| 10 | 125.3 | 125.1 | 37.51 | 36.43 | 139.5 | 138.1 | 1.037 | 1.033 | 1.029 | 1.031 |
| 11 | 119.3 | 118.6 | 35.55 | 34.40 | 130.8 | 128.0 | 1.035 | 1.027 | 1.022 | 1.030 |

### tt_1p20V_125C, extracted

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 177.8 | 175.6 | 53.57 | 53.57 | 208.9 | 209.6 | 1.031 | 1.034 | 1.025 | 1.025 |
| 01 | 141.0 | 141.3 | 42.15 | 41.55 | 161.5 | 162.6 | 1.030 | 1.029 | 1.025 | 1.025 |
| 10 | 128.4 | 128.3 | 38.21 | 37.42 | 144.1 | 143.8 | 1.028 | 1.022 | 1.018 | 1.023 |
| 11 | 122.0 | 121.7 | 36.22 | 35.37 | 134.9 | 133.4 | 1.025 | 1.016 | 1.009 | 1.020 |

### ss_1p08V_m40C, extracted

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 279.6 | 269.2 | 83.66 | 85.77 | 319.4 | 315.7 | 0.982 | 1.020 | 0.000 | 0.616 |
| 01 | 224.7 | 221.6 | 66.60 | 67.49 | 247.9 | 248.6 | 0.981 | 1.010 | 0.001 | 0.633 |
| 10 | 205.6 | 201.8 | 60.40 | 60.63 | 221.7 | 219.9 | 0.960 | 0.994 | 0.012 | 0.967 |
| 11 | 195.8 | 191.5 | 57.20 | 57.14 | 207.7 | 204.1 | 0.942 | 0.980 | 0.117 | 0.996 |

### ss_1p08V_27C, extracted

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 277.7 | 270.4 | 84.50 | 84.63 | 321.6 | 316.8 | 0.965 | 1.007 | 0.000 | 0.657 |
| 01 | 223.0 | 222.0 | 67.16 | 66.35 | 250.4 | 248.7 | 0.964 | 0.995 | 0.001 | 0.644 |
| 10 | 203.9 | 202.1 | 60.93 | 59.62 | 224.2 | 219.7 | 0.942 | 0.977 | 0.010 | 0.962 |
| 11 | 194.2 | 191.7 | 57.73 | 56.22 | 210.3 | 203.7 | 0.922 | 0.962 | 0.049 | 0.991 |

### ss_1p08V_125C, extracted

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 274.8 | 268.6 | 83.45 | 83.31 | 321.3 | 317.9 | 0.965 | 0.988 | 0.000 | 0.642 |
| 01 | 219.4 | 219.1 | 65.99 | 65.16 | 249.4 | 249.1 | 0.959 | 0.974 | 0.001 | 0.474 |
| 10 | 200.3 | 199.4 | 59.85 | 58.64 | 223.0 | 220.4 | 0.937 | 0.955 | 0.030 | 0.891 |
| 11 | 190.6 | 189.2 | 56.72 | 55.37 | 209.1 | 204.7 | 0.917 | 0.939 | 0.217 | 0.941 |

### ff_1p32V_m40C, extracted

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 112.8 | 111.6 | 33.98 | 33.96 | 131.5 | 132.9 | 1.031 | 1.039 | 1.038 | 1.030 |
| 01 | 89.8 | 90.1 | 26.73 | 26.51 | 101.7 | 103.4 | 1.028 | 1.034 | 1.035 | 1.029 |
| 10 | 81.8 | 81.9 | 24.22 | 23.91 | 90.7 | 91.5 | 1.027 | 1.029 | 1.029 | 1.027 |
| 11 | 77.8 | 77.7 | 22.95 | 22.60 | 84.8 | 84.9 | 1.025 | 1.022 | 1.022 | 1.025 |

### ss_1p08V_150C, extracted

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 273.6 | 267.5 | 82.73 | 83.03 | 320.1 | 318.0 | 0.967 | 0.983 | 0.000 | 0.622 |
| 01 | 218.2 | 217.6 | 65.33 | 64.90 | 248.3 | 249.0 | 0.959 | 0.969 | 0.001 | 0.429 |
| 10 | 199.1 | 198.0 | 59.24 | 58.43 | 221.9 | 220.5 | 0.937 | 0.949 | 0.075 | 0.866 |
| 11 | 189.4 | 187.9 | 56.15 | 55.19 | 208.0 | 204.9 | 0.918 | 0.934 | 0.303 | 0.922 |

### sf_1p20V_m40C, extracted

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 170.3 | 159.5 | 47.32 | 53.40 | 191.2 | 196.6 | 1.040 | 1.053 | 1.048 | 1.035 |
| 01 | 135.9 | 129.9 | 37.29 | 41.81 | 146.9 | 155.0 | 1.040 | 1.051 | 1.047 | 1.035 |
| 10 | 123.9 | 118.3 | 33.77 | 37.63 | 130.3 | 138.1 | 1.037 | 1.048 | 1.044 | 1.034 |
| 11 | 117.8 | 112.3 | 31.98 | 35.54 | 121.6 | 128.9 | 1.035 | 1.044 | 1.040 | 1.032 |

### fs_1p20V_125C, extracted

| Code | Chain, din rise (ps) | Chain, din fall (ps) | Middle, out rise (ps) | Middle, out fall (ps) | rise_n width (ps) | fall width (ps) | rise_n peak, 010 | fall peak, 101 | fall return, 010 | rise_n return, 101 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 00 | 176.7 | 183.1 | 58.14 | 51.06 | 215.8 | 208.8 | 1.033 | 1.030 | 1.008 | 1.027 |
| 01 | 140.2 | 147.7 | 45.87 | 39.61 | 168.1 | 161.0 | 1.033 | 1.023 | 1.014 | 1.027 |
| 10 | 127.8 | 134.1 | 41.64 | 35.70 | 150.8 | 141.3 | 1.031 | 1.013 | 1.005 | 1.025 |
| 11 | 121.5 | 127.1 | 39.47 | 33.74 | 141.7 | 130.4 | 1.028 | 1.003 | 0.994 | 1.023 |

## Tried sizes

Each figure is the worst over the ten corners.

| Sizes | code-11 wider port pulse | narrowest port pulse | lowest pattern peak | middle-stage least step | chain least step | Change |
| --- | --- | --- | --- | --- | --- | --- |
| shipped | 229.3, miss at ss_1p08V_27C | 94.2 | 0.928 | 1.48 | 4.69 |  |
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
| shipped, NAND2 din on B | 216.9, miss at ss_1p08V_150C | 80.6 | 0.903 | 1.43 | 4.61 | the shipped sizes, din on the NAND2 input nearest VSS |
| shipped, both gates din on B | 187.5, miss at ss_1p08V_27C | 74.8 | 0.842, miss at ss_1p08V_27C | 1.42 | 4.53 | the shipped sizes, din on the stack input nearest the rail in both gates |
| INV_X1 first | 265.7, miss at ss_1p08V_27C | 109.2 | 0.986 | 1.10, miss at ff_1p32V_m40C | 2.77 | structure: INV_X1 as the chain's first stage, two DLYP_X1 after it |
| INV_X1 first, BUF_X2 data delay | 149.4 | 57.7 | 0.862, miss at fs_1p20V_125C | 1.26 | 2.78 | structure: as INV_X1 first, with a BUF_X2 in the data input |
| INV_X1 first, BUF_X2 data delay, NOR2 NMOS 0.86 | 158.0, miss at ss_1p08V_m40C | 57.9 | 0.907 | 1.26 | 2.78 | structure: as above, weaker NOR2 NMOS |
