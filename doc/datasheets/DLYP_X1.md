Written by `make datasheets` (python -m kadelo.datasheet DLYP_X1) from build/lib/kadelo_tt_1p20V_m40C.lib, build/lib/kadelo_tt_1p20V_27C.lib, build/lib/kadelo_tt_1p20V_125C.lib, build/lib/kadelo_ss_1p08V_m40C.lib, build/lib/kadelo_ss_1p08V_27C.lib, build/lib/kadelo_ss_1p08V_125C.lib and build/lef/DLYP_X1.lef, with the pulse bench's data rates from reports/pulse.md; rebuilt, not edited.

# DLYP_X1

DLYP_X1 is a programmable delay inverter (Y = !A). The code pins B1 and B0 set the delay from A to Y. The codes are binary weighted, with B0 switching one unit of the cell's code branch and B1 two, so code 00 (B1 B0) is the slowest and code 11 the fastest. The code pins are static. They are set between frames and never switch Y. Liberty therefore gives them no timing arc, only their capacitance.

| Pin | Direction | Capacitance (fF) | Function |
| --- | --- | ---: | --- |
| A | input | 7.14 | data input |
| B0 | input | 2.60 | code bit, weight 1, static |
| B1 | input | 3.88 | code bit, weight 2, static |
| Y | output | | Y = !A, delayed by the code |
| VDD | inout | | power supply |
| VSS | inout | | ground |

Capacitances are those of the typical corner (tt_1p20V_27C). The cell is 6.24 um wide and 5.46 um tall, 13 sites of 0.48 um, with an area of 34.07 um2.

## Delay

The table gives the cell_rise and cell_fall from A to Y of each code in ps, at 0.08 ns input slew and 8 fF load, as `make lib` (python -m kadelo.characterise) wrote them into the Liberty file of each corner. The least step is the smallest difference between neighbouring codes at that point, over both edges.

| Corner | 00 rise | 01 rise | 10 rise | 11 rise | 00 fall | 01 fall | 10 fall | 11 fall | Least step |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| tt_1p20V_m40C | 66.8 | 59.4 | 56.4 | 54.9 | 63.9 | 55.9 | 53.4 | 52.1 | 1.25 (fall, 10 > 11) |
| tt_1p20V_27C | 67.0 | 59.1 | 56.0 | 54.3 | 62.3 | 53.9 | 51.3 | 49.9 | 1.35 (fall, 10 > 11) |
| tt_1p20V_125C | 65.5 | 56.9 | 53.6 | 51.9 | 61.7 | 52.9 | 50.0 | 48.5 | 1.46 (fall, 10 > 11) |
| ss_1p08V_m40C | 89.8 | 81.1 | 77.3 | 75.2 | 85.0 | 75.2 | 72.0 | 70.4 | 1.64 (fall, 10 > 11) |
| ss_1p08V_27C | 89.8 | 80.7 | 76.8 | 74.7 | 82.5 | 72.9 | 69.7 | 68.1 | 1.61 (fall, 10 > 11) |
| ss_1p08V_125C | 86.5 | 77.1 | 73.2 | 71.2 | 80.9 | 71.0 | 67.7 | 65.9 | 1.73 (fall, 10 > 11) |

## Data rate

In the block's pre-emphasis path, three DLYP_X1 stages feed the NAND2_X2 and NOR2_X2 pulse gates, whose BUF_X2 buffers drive 20 fF each, and each pulse lasts about as long as the whole chain. The table gives the highest data rate at which the code-11 pulse still fits one unit interval, and the codes whose two pulses both fit one unit interval at 6 Gb/s, from the pulse bench's run at every corner.

| Corner | Highest rate, code 11 (Gb/s) | Codes within one UI at 6 Gb/s |
| --- | ---: | --- |
| tt_1p20V_m40C | 7.94 | 11, 10, 01 |
| tt_1p20V_27C | 7.73 | 11, 10, 01 |
| tt_1p20V_125C | 7.51 | 11, 10, 01 |
| ss_1p08V_m40C | 4.85 | none |
| ss_1p08V_27C | 4.80 | none |
| ss_1p08V_125C | 4.84 | none |
| ff_1p32V_m40C | 11.88 | 11, 10, 01, 00 |
| ff_1p32V_27C | 11.41 | 11, 10, 01, 00 |
| ff_1p32V_125C | 10.81 | 11, 10, 01, 00 |
| ff_1p32V_150C | 10.68 | 11, 10, 01, 00 |
| sf_1p20V_m40C | 7.96 | 11, 10, 01 |
| sf_1p20V_27C | 7.82 | 11, 10, 01 |
| sf_1p20V_125C | 7.52 | 11, 10, 01 |
| sf_1p20V_150C | 7.45 | 11, 10, 01 |
| fs_1p20V_m40C | 7.64 | 11, 10, 01 |
| fs_1p20V_27C | 7.40 | 11, 10, 01 |
| fs_1p20V_125C | 7.16 | 11, 10, 01 |
| fs_1p20V_150C | 7.13 | 11, 10, 01 |
| tt_1p20V_150C | 7.47 | 11, 10, 01 |
| ss_1p08V_150C | 4.87 | none |

The reference paper (Fu et al., "Monolithic Low-Power 6-Gb/s Optical Transmitter for a Silicon HBT-Based Carrier Injection Electroabsorption Modulator") gives these figures for its own delay cell and pulses.

| Reference figure | Value (ps) | Section |
| --- | --- | --- |
| Delay settings | 27, 30 and 38 | III-B |
| Peaking durations | 80 and 115 | IV |

They come from another design, in a 130 nm SiGe BiCMOS process, and from another load. They are shown for comparison only and are no pass marks for DLYP_X1.
