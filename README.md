# Kadelo

Kadelo is a guard-ringed standard cell library for the IHP SG13G2 130 nm process. It holds the cells for the CMOS edge of a space optical-link transmitter: a programmable delay cell (DLYP_X1) whose codes stay in order over temperature, pulse generators, a tapered inverter chain, a reset flop, ties, taps and fills. Every transistor sits inside a ptap or ntap ring, and the cells are characterised from -40 to 150 C.

Each cell is generated from two sources in `cells/CELL/`: an Hdl21 netlist (`netlist.py`) and a stick description (`stick.yaml`). The row template, with every layout number, is `kadelo/template.py`, and doc/template.rst explains it.

## Setting up

The machine needs GNU Make, Python 3.11 with its `venv` module, KLayout, Magic, Netgen, ngspice 45, Yosys, OpenROAD and OpenROAD-flow-scripts, the IHP SG13G2 kit under `$PDK_ROOT`, and the `signoff` tool on the PATH. Two commands set up and check a fresh clone:

    make          # builds every view of every cell into build/
    make test     # unit tests, the template probe, the ring LVS, the routed block, the rule deck, then signoff run signoff/kadelo.toml

`make` creates two virtual environments on its first run: `.venv` (requirements.txt) for everything but the netlists, and `.venv-hdl21` (requirements-hdl21.txt) for Hdl21 and ihp-hdl21. `.ci/run` installs the Debian packages it uses and then runs both commands.

`make pulse-path` reruns the pre-emphasis path study (doc/pulse_path.rst): the three DLYP_X1 stages, the pulse gates and their buffers as one circuit at ten corners, at schematic level and with every path cell as `signoff extract` writes it from the layout, once with wire resistance as signoff extracts it and once with capacitance only, written to reports/pulse_path.md. It runs 1080 ngspice transients, about two CPU hours (the committed report took 26 minutes of wall time and 119 minutes of CPU time with `PULSE_PATH_WORKERS=5` on eight cores, beside a characterisation run and the unit tests; the default is 2), so `make test` does not run it. Its ngspice runs, like every other of the project, go through `kadelo/spice.py`, which gives each run its own folder and the kit's `.spiceinit` with one thread; a unit test fails when a netlist, a path cell's stick, the layout generator, the study file or the study's code has changed since the committed report was written.

The template probe (`make probe`) moves each template number just past the kit rule that sets it and checks that the kit's DRC catches it (reports/template_probe.md). Every probe cell is drawn into one layout, far enough apart that no rule reaches across, so the kit's DRC runs once. `make area` sets every drawn cell beside the kit cell of the same function and gives the least width the rings allow it (reports/area.md). `make pictures` draws the layout pictures of the documents.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/kadelo.toml` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every figure not yet met and every cell, step and fault not built yet.

## Views

| View | Made by | Built | Committed |
| --- | --- | --- | --- |
| CDL | `kadelo/netlist.py` from `cells/CELL/netlist.py` | `build/cdl/CELL.cdl` | `views/cdl/CELL.cdl` |
| GDS | `kadelo/layout.py` from the stick and the CDL | `build/gds/CELL.gds` | no |
| LEF | `kadelo/lef.py` from the GDS and the CDL | `build/lef/CELL.lef`, `build/lef/kadelo_site.lef` | `views/lef/` |
| Liberty | `kadelo/characterise.py` and `kadelo/liberty.py` from the netlists of `signoff extract` | `build/lib/kadelo_CORNER.lib` | `views/lib/` |
| Verilog | `kadelo/verilog.py` from the typical Liberty | `build/verilog/CELL.v` | `views/verilog/` |
| Datasheet | `kadelo/datasheet.py` from the Liberty files, the LEF and the pulse bench's data rates in reports/pulse.md (DLYP_X1 only so far) | `build/datasheets/CELL.md` | `doc/datasheets/` |

Signoff judges the views in `build/`, and its `rebuilt` check holds the committed copies equal to them. After a change, `make views` copies the built views over the committed ones.

Hdl21 7.0.0 has no CDL writer, and its SPICE netlister calls each device as a subcircuit with quoted values (`xmn ... sg13_lv_nmos w='0.74u'`), which the kit's KLayout LVS does not read as a device. `kadelo/netlist.py` therefore compiles the Hdl21 module with ihp-hdl21 and walks its instances itself. It writes one `M` line for each device with plain values (`Mmn Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u`), and a `*.PININFO` line with each port's direction. It refuses an NMOS whose bulk is not on VSS, a PMOS whose bulk is not on VDD, and any device that is not `sg13_lv_nmos` or `sg13_lv_pmos`.

## Characterisation

`make lib` extracts every drawn cell with `signoff extract` and characterises the netlists it writes (build/extracted/) in ngspice at the six corners of signoff/kadelo.limits.toml. Each job is one cell, one arc and one corner, and it sweeps its whole 7 x 7 table in one ngspice process. Jobs run in a pool of workers (`CHARACTERISE_WORKERS`, by default one for each core), each with its own run folder under build/characterise/ and one ngspice thread. A job whose simulation fails, or whose log lacks a measure, stops the run with the cell, arc and corner named, and no Liberty file is written.

| Figure | How it is taken |
| --- | --- |
| delay, slew | a straight ramp on the input, delays at 50 % of VDD, slews from 20 % to 80 % with a derate of 1 |
| table axes | input slews 0.01 to 0.64 ns, loads 1 to 64 fF times the drive in `cells/CELL/logic.yaml` |
| pin capacitance | charge into the pin over the swing, for the rising and the falling ramp, at 0.08 ns and 8 fF |
| leakage | power from VDD and from the sources of the high inputs, whose gates leak into them, in every input state (`when` in Liberty), and their mean for the cell |
| internal energy | VDD energy from an edge until the next one, less VDD's leakage and, where the output rises, the load's C V^2 |

The energy of a falling output can be negative. INV_X1's fall_power at 0.08 ns and 8 fF is -0.587 fJ at the typical corner, because the rising input pushes charge back into VDD through the gate and wiring capacitance between them. A unit test takes rise_power and fall_power at that point again from a plain transient of one rising and one falling input, integrated from its waveforms, and holds them to 5 % and 0.1 fJ (4.365 against 4.372 fJ, and -0.587 against -0.587 fJ, with the Liberty of commit a563306).

Each cell's logic is given in `cells/CELL/logic.yaml`: the function of each output, the drive, and for DLYP_X1 the code pins B1 and B0, which switch no output. DLYP_X1 therefore has four arcs from A to Y, one for each code, and its code pins carry a capacitance and an energy of their own. `make verilog` writes a model for each cell with logic, whose `specify` delays are the typical corner's cell_rise and cell_fall at the fourth slew and the fourth load of its tables (0.08 ns and 8 fF for an X1 cell).

TAP and FILL1 hold no transistor and have no logic, so they have no Verilog model and no arcs, and Liberty gives them an area only. Signoff's logic and arcs checks take the `rails` bench in their place (benches/rails.sp), whose rows tap_rails and fill_rails hold the DC current between VDD and VSS of each cell under 1 pA at every corner. Note that a short between the rails never reaches the bench, because signoff refuses to extract a cell whose VDD and VSS are one net, and its lvs check fails it. A TAP drawn with its rails joined on a copy of the project gave exactly that, so the rows have no planted case yet (signoff/pending).

## Code order

DLYP_X1's four codes must keep their delays in order, code 00 slowest and code 11 fastest, for both output edges at every corner. Three independent checks hold them there.

The `dlyp_codes` bench (benches/dlyp_codes.sp) runs three extracted DLYP_X1 in a chain, driven and loaded as in the pre-emphasis path study: the study's INV_X2 drives din, the chain output drives the B inputs of NAND2_X2 and NOR2_X2 beside din on their A inputs, each gate drives its 20 fF port through a BUF_X2, and every net carries the study's wire load. Signoff supplies the extracted netlists of the drawn cells, and `make bench-cells` writes the study's driver, which is no library cell, to build/benches/cells.sp, which the bench includes. A path cell that is not drawn would stand in that file at schematic level until it is. The bench runs the four codes one after another in the same mismatch sample and prints the least step between neighbouring codes of the middle stage over both output edges (`step_min_ps`, rows code_order and code_order_mismatch, at least 1.0 ps) and of the whole chain after each input edge (`chain_step_min_ps`, row code_order_chain, above 0). In a run of `signoff sim signoff/kadelo.toml dlyp_codes` at the six CI corners, its code-00 and code-11 chain delays after a rising input and both least steps agree with the path study's extracted run, in which every path cell is extracted with wire resistance (reports/pulse_path.md), to 0.05 ps, and over the 30 mismatch samples at tt 27 C the least middle step was 1.81 ps.

`make codeorder` (kadelo/codeorder.py) reads every Liberty file through liberty-parser and checks that at every table point the four code delays are strictly ordered for both edges, and that each delay of the DLYP_X1 Verilog model equals the typical Liberty's at its stated point. It writes reports/codeorder.md with the least step of each file. At the smallest load of a table the cell's own capacitance squeezes the steps, so the check asks only for a step above 0 ps, and the 1.0 ps limit belongs to the bench at the chain's real load. doc/datasheets/DLYP_X1.md (`make datasheets`) gives each code's delay at every corner beside the reference paper's figures.

Three planted faults prove the checks. dlyp_a_b1_swap trades A and B1 in DLYP_X1's netlist and stick, and signoff's logic check must fail it. dlyp_b0_finger widens the B0 NMOS footer finger to 0.98 um, past both B1 fingers, so that codes 01 and 10 change places in the chain after a rising input, and the row code_order_chain must fail. dlyp_b0_finger_liberty characterises the same cell again, and `make codeorder` must fail. doc/design_review.rst records the bench run on the patched cell that shows the swap.

The `inverter` bench (benches/inverter.sp) sweeps INV_X1's input and prints the switching threshold as a share of VDD (`vm_ratio`, row inv_threshold, 0.45 to 0.55).

`make kit-comparison` sets INV_X1 and NAND2_X1 beside the kit's sg13g2_inv_1 and sg13g2_nand2_1 at the typical corner, in area, delay and slew at the kit's table points, input capacitance and leakage (reports/kit_comparison.md). It runs ngspice itself at one point of each kind of figure that signoff does not simulate again, and fails when a figure strays from its second simulation.

## Pre-emphasis pulses

The `pulse` bench (benches/pulse.sp) runs the block's pre-emphasis path on the extracted cells: the study's INV_X2 drives din into three DLYP_X1 stages, NAND2_X2 and NOR2_X2 compare din with the chain's output, and each gate drives its 20 fF port through a BUF_X2, with the same wire loads as the `dlyp_codes` bench. din rises and falls once on its own, and then carries a one-UI high bit (010) and a one-UI low bit (101) at 6 Gb/s. For each code the bench measures the width of the rise_n pulse after the rising din and of the fall pulse after the falling one, at half of VDD (a pulse that never crosses half of VDD is 0 ps wide), and the peak of each pulse of both bits as a share of VDD. The bit's first edge fires the first pulse, and its end fires the second one a unit interval later.

| Figure | Meaning | Rows |
| --- | --- | --- |
| `width_min_ps` | narrowest pulse over the four codes and both ports | pulse_width, at least 20 ps |
| `width_fastest_max_ps` | wider of the two code-11 pulses | pulse_width_fastest, and pulse_width_fastest_not_ss at the tt corners, at most 167 ps |
| `width_max_ps` | widest pulse over the four codes | pulse_width_max, at most 167 ps, stretch |
| `peak_min_ratio` | lowest peak of both pulses of both bits, at every code | pulse_amplitude, and pulse_amplitude_not_ss at the tt corners, at least 0.90 |
| `first_peak_min_ratio` | lowest peak of each bit's first pulse, at every code | pulse_first_peak, at least 0.90 at every corner |
| `wire_excess_ff` | largest excess of a routed net's wire capacitance over the bench's load | pulse_wire_load, at most 0 fF |

At ss 1.08 V the path is too slow for one 6 Gb/s unit interval (design review, third round), so the locked rows pulse_width_fastest and pulse_amplitude stay in signoff/pending with the ss figures. Signoff keeps one pending entry for a row over all its corners, so the project rows pulse_width_fastest_not_ss, pulse_amplitude_not_ss and pulse_first_peak hold the same limits where the path meets them, and they are never pending. The planted fault nor2_pmos_half draws NOR2_X2's PMOS stack at half width, and the row pulse_amplitude_not_ss must fail it at tt.

The bench's post script (kadelo/wireload.py) reads the routed block's SPEF, which `make block` writes with OpenRCX and the PDK's maximum deck, and compares the capacitance of din (din_b in the block), y1, y2, y3, rise_g, fall_g, rise_n and fall with the bench's `Cw_` capacitors. It stops when a net is missing. doc/block.rst gives the routed loads and a second extraction of y3 with Magic.

`make pulse-report` runs the bench with `signoff sim` at the six CI corners and the fourteen of `make corners`, and writes reports/pulse.md: the wider pulse of each code, the lowest peaks, the highest data rate at which the code-11 pulse fits one unit interval, and the codes that serve 6 Gb/s, at every corner. The report stops when a figure strays from the path study's extracted run (reports/pulse_path.md) at a shared corner by more than 0.5 ps or 0.005 of VDD, and in its committed run every width agrees to 0.05 ps and every peak to 0.0005 of VDD at all ten study corners, the rounding of the study's tables. The DLYP_X1 datasheet takes its data rates from this report, and a unit test fails when an input of the report has changed since it was written.

## Corners

CI characterises and signs off the six tt and ss corners of signoff/kadelo.limits.toml. `make corners` characterises the other fourteen of signoff/kadelo_corners.limits.toml (ff 1.32 V, sf and fs 1.20 V at -40, 27, 125 and 150 C, and tt 1.20 V and ss 1.08 V at 150 C) into build/lib, and runs `signoff run signoff/kadelo_corners.toml`, a second configuration with the same cells, benches and project rows, whose `[[rebuilt]]` holds the committed Liberty files of those corners in views/lib. It writes build/reports/corners.md from the run (kadelo/corners.py), which is committed as reports/corners.md. It takes far longer than CI, so neither `make test` nor CI runs it. A release needs SIGNOFF PASS from it on the release's own sources.

## Cells

| Cell | Sites | Area (um2) | Function |
| --- | --- | --- | --- |
| INV_X1 | 4 | 10.48 | Y = !A |
| NAND2_X1 | 5 | 13.10 | Y = !(A & B) |
| NOR2_X1 | 5 | 13.10 | Y = !(A \| B) |
| DLYP_X1 | 13 | 34.07 | Y = !A, delay set by B1 B0 |
| NAND2_X2 | 7 | 18.35 | Y = !(A & B), the rising-edge pulse gate |
| NOR2_X2 | 7 | 18.35 | Y = !(A \| B), the falling-edge pulse gate |
| BUF_X2 | 6 | 15.72 | Y = A |
| TIEHL | 5 | 13.10 | H = 1, L = 0, from devices |
| TAP | 1 | 2.62 | solid ties and rails, the library's tap and end cap |
| FILL1 | 1 | 2.62 | solid ties and rails |

The areas are those that `signoff run signoff/kadelo.toml` reports (figures `CELL.area_um2`), and reports/area.md sets them beside the kit's cells. The other cells of the plan stand in `signoff/pending` until they are drawn. NAND2_X2, NOR2_X2 and BUF_X2 are drawn at the sizes of the path study, and NOR2_X1 at X1 sizes. The pulse gates put the two fingers of each stacked input on both sides of the other input's (B A A B), and B crosses the output in a poly jumper between the middle bars (doc/template.rst). DLYP_X1 is drawn at the sizes that the path study settled on its extracted netlist (doc/pulse_path.rst). It is one site wider than its devices need, because at 12 sites its A pin has no Metal2 track that a Via1 can land on (reports/area.md). Signoff extracts DLYP_X1, NAND2_X2, NOR2_X2 and BUF_X2 with wire resistance (`parasitics = "rc"`), because the pulse width is a sum of their delays, and the other cells with capacitance only. A cell is drawn, and built by `make`, once it has a `stick.yaml`.

## Ring LVS

Signoff's LVS does not judge a cell's ties to its wells, so `make ring-lvs` runs the kit's own KLayout LVS deck (run_lvs.py, under `$PYTHON_EXE`), which extracts every MOS with its bulk, on every cell against its CDL. It prints `mismatches = N`, and the locked row ring_lvs holds N at 0. Signoff runs it as the bench `ring_lvs` but does not accept its figure yet (the `tool:` row in signoff/pending), so `make test` runs `make ring-lvs`, which fails on any mismatch. The planted faults ptap_ring_removed and ntap_ring_removed (tests/faults/) each delete one ring of INV_X1, and the same bench catches both as own tests of signoff's faults check.

The two stacks of NAND2_X2 and of NOR2_X2 are alike, so the deck can pair their middle nodes either way round, and KLayout logs the pair it chose from an ambiguous group as a warning. The bench takes a net pair as matched when KLayout's own note names it so, and counts every other warning as a mismatch.

TAP and FILL1 hold no MOS, so the deck has no bulk to compare in them. It extracts no circuit from a cell without devices, and the bench counts such a cell as matched only when neither its layout nor its CDL holds a device.

## Rule deck

`rules/rings.drc` is the project's own KLayout rule deck for what the kit's deck does not check: RING.n and RING.p (every transistor inside the hole of a closed ring of its kind), RING.tie (every ring contacted under its own rail), RING.dist (every transistor point within 1.25 um of its ring) and DRAIN.space (drains of different delay-chain nets at least 1.00 um apart, found by connectivity from each DLYP_X1 output). doc/rules.rst explains each rule and its cases. `make rings` runs the `rings` bench (kadelo/rings.py), which places every cell alone and every ordered pair of cells beside each other and across a shared VSS and VDD rail, in every flip, in one layout, runs the deck once on it and once on the routed block's GDS, and prints `violations = N` for the locked row ring_rules. Signoff runs the bench but does not accept its figure yet (the `tool:` row in signoff/pending), so `make test` runs `make rings`, which fails on any violation. The planted fault ring_edge_pull raises DLYP_X1's ntap top bar until its PMOS lie 1.255 um from the ring, and the same bench catches it. The deck's test cases are drawn from the template when the tests run (tests/cases/rings/cases.py), and no case GDS is committed.

## The block

`make block` places and routes the pe_edge block (block/pe_edge.v) with OpenROAD-flow-scripts from `$FLOW_HOME` (by default /opt/orfs/flow): three DLYP_X1 stages, the NAND2_X2 and NOR2_X2 pulse gates and their BUF_X2 buffers, with the code bits' input stage of INV_X1, NAND2_X1, NOR2_X1 and TIEHL. It assembles the flow's platform in build/block/platform from the kit's technology LEF and the library's views, with the tracks of the row template, runs the flow in build/block/flow with one seed and one thread, and copies 6_final.odb and 6_final.gds to build/block/. The project's own flow files are block/config.mk, block/pe_edge.sdc, block/dont_touch.tcl and the platform scripts in block/platform. Signoff's `routed` check (the `[routed]` section of signoff/kadelo.toml) judges the routed GDS in the kit's DRC and LVS, and reports/block.md gives its instances, area, utilisation, wire length and the detailed router's violations. doc/block.rst explains the block and the platform.
