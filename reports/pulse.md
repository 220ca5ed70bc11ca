# Pulse bench at every corner

Written by kadelo/pulsereport.py (make pulse-report) from the run.log of each corner of `signoff sim signoff/kadelo.toml pulse --samples 0` and `signoff sim signoff/kadelo_corners.toml pulse --samples 0`, which ran the pulse bench (benches/pulse.sp) on the netlists that signoff extracts, wire resistance included. The report is held to these inputs by a unit test.

| Input | SHA-256, first 16 digits |
| --- | --- |
| benches/pulse.sp | e9b7528030cfefaf |
| signoff/kadelo.toml | 22a6ed4c15b59a2b |
| signoff/kadelo_corners.toml | 31e64c8a27cab5c0 |
| signoff/kadelo.limits.toml | 4d24e2544e7253ea |
| signoff/kadelo_corners.limits.toml | 89820c461bc3810d |
| cells/DLYP_X1/netlist.py | a157dd8cfb143089 |
| cells/NAND2_X2/netlist.py | b98424592f0d3afe |
| cells/NOR2_X2/netlist.py | 32e0f9889c8eccb1 |
| cells/BUF_X2/netlist.py | 3067f9398ac16af7 |
| cells/DLYP_X1/stick.yaml | 593efcf512416738 |
| cells/NAND2_X2/stick.yaml | c38af92da9c22d53 |
| cells/NOR2_X2/stick.yaml | 80b202c3d7609681 |
| cells/BUF_X2/stick.yaml | a66db94939379343 |
| studies/pulse_path/cells/INV_X2/netlist.py | 482bd6767a6b43e4 |
| kadelo/devices.py | 75fc98552af104a9 |
| kadelo/netlist.py | 0dec9d3fb841e030 |
| kadelo/cdl.py | 153f0fa9bf7be783 |
| kadelo/benchcells.py | 1cf97c2298c4ffd6 |
| kadelo/stick.py | ab6e9eb5573bc22a |
| kadelo/layout.py | 5a04bb18cf0cc425 |
| kadelo/template.py | e36a5a2c5cdaff3c |
| kadelo/pulsereport.py | d4779f92ca4dbab0 |

## Data rate

The highest rate is 1000 over the wider code-11 pulse, in Gb/s. A code serves 6 Gb/s when both of its pulses fit one unit interval (166.7 ps).

| Corner | Wider pulse, 00 (ps) | 01 (ps) | 10 (ps) | 11 (ps) | Lowest first peak | Lowest peak of both | Highest rate, code 11 (Gb/s) | Codes within one UI at 6 Gb/s |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1p20V_m40C | 192.1 | 149.5 | 134.0 | 126.0 | 1.024 | 1.022 | 7.94 | 11, 10, 01 |
| tt_1p20V_27C | 197.1 | 153.3 | 137.6 | 129.4 | 1.017 | 1.014 | 7.73 | 11, 10, 01 |
| tt_1p20V_125C | 203.9 | 158.2 | 141.8 | 133.2 | 1.008 | 1.004 | 7.51 | 11, 10, 01 |
| ss_1p08V_m40C | 314.2 | 244.5 | 219.4 | 206.2 | 0.986 | 0.000 | 4.85 | none |
| ss_1p08V_27C | 315.7 | 246.4 | 221.3 | 208.2 | 0.972 | 0.000 | 4.80 | none |
| ss_1p08V_125C | 314.7 | 245.0 | 219.8 | 206.6 | 0.956 | 0.000 | 4.84 | none |
| ff_1p32V_m40C | 128.7 | 100.0 | 89.6 | 84.2 | 1.013 | 1.013 | 11.88 | 11, 10, 01, 00 |
| ff_1p32V_27C | 134.1 | 104.2 | 93.4 | 87.6 | 1.007 | 1.006 | 11.41 | 11, 10, 01, 00 |
| ff_1p32V_125C | 142.8 | 110.7 | 98.8 | 92.5 | 0.999 | 0.999 | 10.81 | 11, 10, 01, 00 |
| ff_1p32V_150C | 145.6 | 112.8 | 100.3 | 93.6 | 0.998 | 0.997 | 10.68 | 11, 10, 01, 00 |
| sf_1p20V_m40C | 189.5 | 150.0 | 134.1 | 125.6 | 1.027 | 1.025 | 7.96 | 11, 10, 01 |
| sf_1p20V_27C | 193.7 | 152.8 | 136.5 | 127.8 | 1.023 | 1.021 | 7.82 | 11, 10, 01 |
| sf_1p20V_125C | 202.0 | 158.6 | 141.8 | 132.9 | 1.015 | 1.012 | 7.52 | 11, 10, 01 |
| sf_1p20V_150C | 204.3 | 160.1 | 143.3 | 134.3 | 1.012 | 1.009 | 7.45 | 11, 10, 01 |
| fs_1p20V_m40C | 196.4 | 153.8 | 138.8 | 130.9 | 1.017 | 1.013 | 7.64 | 11, 10, 01 |
| fs_1p20V_27C | 202.6 | 158.8 | 143.3 | 135.2 | 1.008 | 1.003 | 7.40 | 11, 10, 01 |
| fs_1p20V_125C | 210.5 | 164.5 | 148.2 | 139.6 | 0.998 | 0.992 | 7.16 | 11, 10, 01 |
| fs_1p20V_150C | 212.0 | 165.6 | 149.0 | 140.3 | 0.995 | 0.989 | 7.13 | 11, 10, 01 |
| tt_1p20V_150C | 205.2 | 159.2 | 142.6 | 133.8 | 1.005 | 1.001 | 7.47 | 11, 10, 01 |
| ss_1p08V_150C | 313.3 | 243.8 | 218.6 | 205.4 | 0.952 | 0.000 | 4.87 | none |

## Against the path study

At the 10 corners that the path study's extracted run (reports/pulse_path.md, wire resistance included) shares with the bench, every figure below agrees with it to 0.5 ps or 0.005 of VDD, or the report is not written. The study measures its waveforms in Python and the bench in ngspice's meas.

| Figure | Largest difference | Corner | Code |
| --- | --- | --- | --- |
| width_rise_n | +0.050 ps | tt_1p20V_27C | 00 |
| width_fall | +0.049 ps | ss_1p08V_m40C | 11 |
| first_010 | +0.0005 | fs_1p20V_125C | 11 |
| second_010 | +0.0005 | ss_1p08V_27C | 10 |
| first_101 | -0.0005 | ss_1p08V_150C | 10 |
| second_101 | +0.0005 | ss_1p08V_27C | 01 |
