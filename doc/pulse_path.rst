The pre-emphasis path
=====================

The pre-emphasis path turns each data edge into a short pulse for the output
stage. The data (din) runs through three DLYP_X1 stages, and the chain's end
(y3) is the inverted, delayed data. A NAND2 of din and y3 gives a low pulse
after each rising edge, and a NOR2 of the two gives a high pulse after each
falling edge. Each pulse lasts about as long as the chain delay, which the
code on B1 and B0 sets, and each gate drives its port through a BUF_X2.

.. code-block:: text

   in --INV_X2--> din --DLYP_X1--> y1 --DLYP_X1--> y2 --DLYP_X1--> y3
                   |                                                |
                   +---------------- A  NAND2_X2  B ----------------+--> rise_g --BUF_X2--> rise_n (20 fF)
                   +---------------- A  NOR2_X2   B ----------------+--> fall_g --BUF_X2--> fall   (20 fF)

The cells load each other, so we size them together, on one deck that holds
the whole path with the block's loads. The study is ``make pulse-path``
(kadelo/pulsepath.py with studies/pulse_path/study.toml). It writes every
cell's CDL from its Hdl21 netlist through kadelo/netlist.py, the writer that
makes the library's own CDL views, so the study cannot drift from the cells.
It runs the path at schematic level, and then with every path cell (DLYP_X1,
NAND2_X2, NOR2_X2 and BUF_X2) as ``signoff extract`` writes it from the drawn
layout. The extracted path runs twice. The first run takes the netlists that
signoff signs off, with wire resistance (``parasitics = "rc"`` in
signoff/kadelo.toml, in build/extracted/), and the second takes capacitance
only (build/studies/extracted_c/, from a copy of signoff/kadelo.toml that
``make pulse-path`` writes with ``parasitics = "c"``). The first is the study's
extracted path. Its report, reports/pulse_path.md, lists the SHA-256 of every
input, the layouts' sources among them, and of every extracted netlist, and a
unit test fails when an input has changed since the report was written. Every figure below comes from the run recorded in that report, except
where a paragraph names an exploratory run.

The bench
---------

An X2-size inverter (studies/pulse_path/cells/INV_X2, two fingers of the
INV_X1 devices) stands in for the block's rail-to-rail stage. A 40 ps ramp
drives it, and it drives din. Each port carries 20 fF of output-stage gate.
These are the wire loads the study assumes, one per net. The routed block
must stay under them (the locked row pulse_wire_load).

.. list-table::
   :header-rows: 1

   * - Net
     - Wire load (fF)
   * - din
     - 4
   * - y1, y2
     - 2
   * - y3
     - 3
   * - rise_g, fall_g
     - 2
   * - rise_n, fall
     - 2, plus the 20 fF port
   * - each net inside a data delay, where a tried design has one
     - 2

One transient of 6.3 ns holds an isolated rising edge, an isolated falling
edge, a 010 pattern (din high for one unit interval of 166.7 ps) and a 101
pattern (din low for one unit interval), each in a window of 1.2 ns, which is
long enough for code 00 to settle at ss. There is one run for each
code at each of ten corners: the six CI corners, ff 1.32 V -40 C,
ss 1.08 V 150 C, sf 1.20 V -40 C and fs 1.20 V 125 C. Each run has its own
folder and a copy of the kit's ``.spiceinit`` with ``set num_threads=1``,
which kadelo/spice.py sets up for every ngspice run of the project. ngspice
writes the waveforms, and kadelo/pulsepath.py measures them with the crossing
and extreme measures of kadelo/spice.py.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured as
   * - chain delay
     - din at 50 % of VDD to y3 at 50 %, after each isolated din edge
   * - middle stage delay
     - y1 to y2 at 50 %, for the rising and the falling y2
   * - port pulse width
     - between the 50 % crossings of rise_n after the isolated rising edge,
       and of fall after the isolated falling edge; a pulse that never
       crosses 50 % is 0 ps wide
   * - first-pulse peak, or pattern peak
     - the deepest rise_n in the 010 window and the highest fall in the 101
       window, as a share of VDD; this is the pulse that the bit's own edge
       fires, which the bit's end cuts after one unit interval
   * - second-pulse peak
     - the other port's pulse in the same window, fired by the bit's end
   * - highest data rate, code 11
     - 1000 over the wider code-11 pulse in ps, in Gb/s: the rate at which
       both code-11 pulses fit one unit interval
   * - codes within one unit interval
     - the codes whose two isolated pulses are both wider than 0 ps and at
       most 166.7 ps, one unit interval at 6 Gb/s

The targets are the study's own, set below the locked rows to leave room for
the drawn cells and the routed wires.

.. list-table::
   :header-rows: 1

   * - Target
     - Limit
     - Locked row it serves
   * - wider port pulse at code 11
     - at most 150 ps
     - pulse_width_fastest (167 ps)
   * - narrowest port pulse, every code
     - at least 20 ps
     - pulse_width
   * - lowest first-pulse peak, every code
     - at least 0.90 of VDD
     - the project row that pulse_amplitude's pending entry must not hide
       (design review, S3-5)
   * - lowest peak of both pulses of each pattern, every code
     - at least 0.90 of VDD
     - pulse_amplitude, which takes the lower of both pulses
   * - least step of the middle stage between neighbouring codes, both edges
     - at least 1.2 ps
     - code_order (1.0 ps)
   * - least step of the whole chain, after each din edge
     - above 0 ps
     - code_order_chain

Two checks hold the measures to the waveforms. One test runs the path at
tt 1.20 V 27 C, code 11, and measures it with ngspice's own ``meas`` as well;
the chain delay, the middle stage delay, both widths and both peaks agree
within 0.2 ps and 0.005 of VDD. A second test simulates three DLYP_X1 alone,
in a deck of its own with an ideal ramp, and its middle stage delay at
tt 27 C, code 00, must come within 10 % of the path run's.

Shipped sizes
-------------

The sizes below are the defaults of each cell's ``sized()`` in
``cells/CELL/netlist.py``. All lengths are 0.13 um, and each finger is its own
device in the CDL.

.. list-table::
   :header-rows: 1

   * - Cell
     - NMOS (um)
     - PMOS (um)
   * - DLYP_X1 base pair
     - 0.86
     - 1.29
   * - DLYP_X1 branch pair
     - 0.80
     - 1.20
   * - DLYP_X1 B0 finger, B1 fingers
     - 0.30, 2 x 0.30
     - 0.45, 2 x 0.45
   * - DLYP_X1 select inverters
     - 0.30
     - 0.45
   * - NAND2_X2, each input
     - 2 x 0.98
     - 1.52
   * - NOR2_X2, each input
     - 0.98
     - 2 x 1.52
   * - BUF_X2 input inverter
     - 0.98
     - 1.52
   * - BUF_X2 output inverter
     - 2 x 0.98
     - 2 x 1.52

din goes to pin A of both gates, the input nearest the output in each stack.

The pulse gates use the widest fingers the rows allow, with two on the stacked
side, because the pattern peaks at ss decide them. With the plan's DLYP_X1, a NAND2 with one 0.98 um NMOS per
input (the widest single finger) gave a lowest pattern peak of 0.008 of VDD at
ss, and two fingers 0.554. The smaller DLYP_X1 then lifts it to 0.928 at the
shipped sizes. Two fingers on the stacked side of a NAND2 or NOR2 put one
input's fingers on both sides of the other's (B A A B), so the outer input
must cross the output's strap. The pulse gates are therefore cells of their
own, NAND2_X2 and NOR2_X2. B crosses Y in a poly jumper between the middle
bars, as B1 does in DLYP_X1 (doc/template.rst). Each pair of stacked fingers
has its own middle node, in the netlist as in the layout, because the two
stacks share no diffusion. NAND2_X1 keeps its drawn X1 sizes for logic, and
NOR2_X1 is its X1 partner.

DLYP_X1 is smaller than the plan's starting point (2 x 0.74 um base and
branch). The first stage is the largest load on din, which only an X2 inverter
drives, and din's edges grow with that load while a one-UI bit at ss has
little time to spare. A lighter first stage gives a faster din, and with it
higher pattern peaks at ss. The branch sets the code steps.

The schematic study first settled on two fingers each, a base of 2 x 0.50 um
and a branch of 2 x 0.40 um (NMOS). The drawn cell has one finger each, so
that Y takes a single diffusion column in each row and A and Y each cross the
middle bars once (doc/template.rst). The branch keeps its 0.80 um. The base
was first drawn at 0.98 um, the widest NMOS finger, and on its extracted
netlist it missed two targets. The drawn fingers share their diffusion, where
the schematic gives each one the model's full source and drain, so the drawn
chain is faster. A faster chain has smaller code steps, and at ss its y3
falls soon after the end of a one-UI bit and cuts that bit's pulse short, so
the pattern peak drops too. We sized the base
again on the extracted netlist. The table gives exploratory runs, each of the
drawn and extracted cell at one base size, made with kadelo/pulsepath.py's
``run_design`` at ss -40, 27 and 125 C, ff -40 C and fs 125 C, except the first
row, which ran at all ten corners. Their outputs are not kept.

.. list-table::
   :header-rows: 1

   * - Base NMOS, PMOS (um)
     - Wider code-11 pulse at ss 27 C (ps)
     - Middle least step at ff -40 C (ps)
     - Lowest pattern peak, at ss 125 C
   * - 0.98, 1.50
     - 200.2
     - 1.10
     - 0.893
   * - 0.94, 1.41
     - 203.5
     - 1.17
     - 0.902
   * - 0.90, 1.35
     - 206.9
     - 1.22
     - 0.910
   * - 0.86, 1.29
     - 210.3
     - 1.28
     - 0.917
   * - 0.82, 1.23
     - 214.5
     - 1.34
     - 0.925

Every 0.04 um of base buys about 0.06 ps of step and 0.008 of VDD of peak for
3.5 ps of code-11 pulse. The shipped base, 0.86 um, is the first that keeps
both targets with some margin, and its run in the report gives the same
figures as this table.

Figures at every corner
-----------------------

These are the shipped sizes at schematic level, as in the table "Every corner"
of reports/pulse_path.md, which also gives the lowest peak of both pulses, the
data rate and the codes within one unit interval. The chain
figures are after a rising din, the larger of the two edges. The report holds
every figure for every code and edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - Chain, code 11 (ps)
     - Chain, code 00 (ps)
     - Wider code-11 pulse (ps)
     - Narrowest pulse (ps)
     - Widest pulse (ps)
     - Lowest first-pulse peak
     - Middle least step (ps)
     - Chain least step (ps)
   * - tt_1p20V_m40C
     - 129.8
     - 188.9
     - 139.9
     - 139.4
     - 215.9
     - 1.042
     - 2.18
     - 6.83
   * - tt_1p20V_27C
     - 131.2
     - 192.2
     - 143.9
     - 141.9
     - 222.1
     - 1.035
     - 2.25
     - 6.98
   * - tt_1p20V_125C
     - 134.6
     - 199.3
     - 148.9
     - 148.1
     - 231.2
     - 1.025
     - 2.30
     - 7.35
   * - ss_1p08V_m40C
     - 213.1
     - 306.7
     - 226.6
     - 223.8
     - 348.0
     - 0.948
     - 3.62
     - 11.12
   * - ss_1p08V_27C
     - 211.6
     - 305.6
     - 229.3
     - 223.9
     - 351.0
     - 0.928
     - 3.63
     - 11.07
   * - ss_1p08V_125C
     - 208.2
     - 304.1
     - 228.7
     - 225.4
     - 352.1
     - 0.929
     - 3.57
     - 11.10
   * - ff_1p32V_m40C
     - 86.3
     - 127.0
     - 94.7
     - 94.2
     - 146.3
     - 1.028
     - 1.48
     - 4.69
   * - ss_1p08V_150C
     - 207.1
     - 303.5
     - 227.7
     - 225.7
     - 351.4
     - 0.931
     - 3.53
     - 11.12
   * - sf_1p20V_m40C
     - 129.6
     - 189.9
     - 141.8
     - 134.4
     - 213.3
     - 1.038
     - 2.04
     - 6.83
   * - fs_1p20V_125C
     - 134.0
     - 197.7
     - 155.8
     - 145.6
     - 238.0
     - 1.016
     - 2.35
     - 7.25

Peaks above 1.0 are the overshoot of the port past the rail, which the gate's
Miller charge makes. Two targets miss. The wider code-11 pulse is 227 to 229
ps at the four ss corners and 155.8 ps at fs 125 C, against 150 ps, and the ss
figures are also above the locked 167 ps. The second pulse of a 010 pattern is
lost at the four ss corners (see "One-UI bits at ss"), so the lowest peak of
both pulses is 0.000 there. The slowest code 11 is at ss 27 C, as finding D-3
says, although the four ss temperatures lie within 3 ps of each other.

The drawn path
--------------

The same design with every path cell from its extracted netlist, wire
resistance included (the section "Extracted path" of reports/pulse_path.md),
gives the figures below. Each netlist holds the drawn devices with their own
diffusion areas, and the wiring capacitance and resistance of the cell as
signoff extracts it. Only the study's INV_X2 driver is at schematic level, and
the wire loads between the cells are the assumed ones above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Chain, code 11 (ps)
     - Chain, code 00 (ps)
     - Wider code-11 pulse (ps)
     - Narrowest pulse (ps)
     - Widest pulse (ps)
     - Lowest first-pulse peak
     - Lowest peak of both pulses
     - Middle least step (ps)
     - Chain least step (ps)
     - Highest rate, code 11 (Gb/s)
     - Codes within one UI at 6 Gb/s
   * - tt_1p20V_m40C
     - 117.9
     - 169.4
     - 126.0
     - 123.8
     - 192.1
     - 1.024
     - 1.022
     - 1.90
     - 5.93
     - 7.94
     - 11, 10, 01
   * - tt_1p20V_27C
     - 119.1
     - 171.9
     - 129.4
     - 125.5
     - 197.0
     - 1.017
     - 1.014
     - 1.95
     - 6.05
     - 7.73
     - 11, 10, 01
   * - tt_1p20V_125C
     - 121.7
     - 177.2
     - 133.2
     - 130.2
     - 203.9
     - 1.008
     - 1.004
     - 2.01
     - 6.35
     - 7.51
     - 11, 10, 01
   * - ss_1p08V_m40C
     - 195.7
     - 279.2
     - 206.2
     - 201.8
     - 314.2
     - 0.986
     - 0.000
     - 3.19
     - 9.78
     - 4.85
     - none
   * - ss_1p08V_27C
     - 194.1
     - 277.2
     - 208.2
     - 201.3
     - 315.7
     - 0.972
     - 0.000
     - 3.20
     - 9.71
     - 4.80
     - none
   * - ss_1p08V_125C
     - 190.4
     - 274.2
     - 206.6
     - 201.0
     - 314.7
     - 0.956
     - 0.000
     - 3.13
     - 9.70
     - 4.84
     - none
   * - ff_1p32V_m40C
     - 77.7
     - 112.4
     - 84.2
     - 82.9
     - 128.7
     - 1.013
     - 1.013
     - 1.28
     - 4.02
     - 11.88
     - 11, 10, 01, 00
   * - ss_1p08V_150C
     - 189.1
     - 273.1
     - 205.4
     - 200.8
     - 313.3
     - 0.952
     - 0.000
     - 3.10
     - 9.70
     - 4.87
     - none
   * - sf_1p20V_m40C
     - 117.6
     - 169.8
     - 125.6
     - 120.9
     - 189.5
     - 1.027
     - 1.025
     - 1.78
     - 5.91
     - 7.96
     - 11, 10, 01
   * - fs_1p20V_125C
     - 121.3
     - 176.2
     - 139.6
     - 128.0
     - 210.5
     - 0.998
     - 0.992
     - 1.96
     - 6.28
     - 7.16
     - 11, 10, 01

Every target holds at the six corners other than ss, and two miss at the four
ss corners. The wider code-11 pulse is 205.4 to 208.2 ps there, against the
study's 150 ps and the locked 167 ps, so at ss 1.08 V the path serves
6 Gb/s at no code, and its code-11 pulse fits one unit interval up to 4.80 to
4.87 Gb/s. At tt, sf and fs codes 11, 10 and 01 fit one unit interval at
6 Gb/s, and at ff -40 C all four do. The other miss is the second pulse of a
pattern (see "One-UI bits at ss" below). The table "Pattern peaks under 0.90
of VDD, extracted" of the report lists every corner, code and pattern where
either pulse peaks under 0.90 of VDD. All 22 entries are at the four ss
corners.

The drawn cells make the path 8 to 10 % faster than the schematic one. The
fingers of a drawn cell share their diffusion, where the schematic gives each
finger the model's full source and drain. The wire resistance adds little,
because the cells are small. At ss 27 C it lengthens the code-11 pulse by
1.6 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - C only
     - R and C
   * - Chain, code 11, din rise (ps)
     - 211.6
     - 193.0
     - 194.1
   * - Chain, code 00, din rise (ps)
     - 305.6
     - 275.9
     - 277.2
   * - Wider code-11 pulse (ps)
     - 229.3
     - 206.6
     - 208.2
   * - Narrowest pulse (ps)
     - 223.9
     - 199.7
     - 201.3
   * - Widest pulse (ps)
     - 351.0
     - 313.7
     - 315.7
   * - Lowest first-pulse peak
     - 0.928
     - 0.977
     - 0.972
   * - Lowest peak of both pulses
     - 0.000
     - 0.000
     - 0.000
   * - Middle least step (ps)
     - 3.63
     - 3.19
     - 3.20
   * - Chain least step (ps)
     - 11.07
     - 9.69
     - 9.71
   * - Highest rate, code 11 (Gb/s)
     - 4.36
     - 4.84
     - 4.80

What pulls against what
-----------------------

At ss a pulse is only as short as the chain delay, because gates strong
enough to give a full pulse pass the whole window that din and y3 open. The
chain at code 11 takes 207 to 213 ps at ss at schematic level (189 to 196 ps
with the path extracted), so the shipped pulse is about 229 ps (208 ps
extracted). Three things
could make it shorter, and each one costs a target.

* A weaker leading edge in a gate (din on the input nearest the rail, or a
  weaker stack) shortens the pulse at every corner, but at ss it also cuts the
  pulse of a one-UI bit. With din on pin B of NAND2_X2 the code-11 pulse at ss
  falls from 229.3 to 216.9 ps, and the lowest peak from 0.928 to 0.903. With
  DLYP_X1 extracted and the gates still at schematic level, the same change
  gave 195.6 ps and a lowest peak of 0.885 (an exploratory run at all ten
  corners, not kept), so din stays on pin A.
  With din on pin B of both gates the pulse falls to 187.5 ps, and the peak to
  0.842.
* A delay in the gates' data input shortens every pulse by the same time. The
  smallest the library has, a BUF_X2 or two INV_X1, is two stages, which takes
  more than the code-11 window leaves at tt and ff, and no code-11 pulse
  reaches the ports at any corner. A BUF_X2 in the NAND2 data input alone, as
  the plan words this lever, removes the rising-edge pulses in the same way and
  leaves the falling-edge pulse at 211.2 ps.
* A faster chain shrinks the code steps. A stronger base with a weaker branch
  (2 x 0.98 and 2 x 0.50 um) takes the code-11 pulse at ss from 221.7 ps (the
  plan's cell with the same gates) to 184.7 ps, but the least step at
  ff -40 C to 0.81 ps, below the 1.2 ps target, and the lowest peak to
  0.508.

Tried sizes
-----------

Each row is one design at all ten corners, and each figure is its worst over
them, with the corner where a target is missed. The first row is the shipped
design. The next ten keep the plan's DLYP_X1 (base and branch of 2 x 0.74 um
NMOS and 2 x 1.11 um PMOS) and change the gates, the buffers or the data
input. "Strong gates" are the shipped gates and buffers. The DLYP rows pair the
shipped gates with the named base and branch NMOS fingers, two of each (the
PMOS are 1.5 times as wide). The two rows named "shipped, ..." move only din, and the last
three change the structure (see below). studies/pulse_path/study.toml gives every size. A code-11 pulse of
0 ps means that no pulse reached the port. The lowest peak is that of each
pattern's first pulse, and the report's table also gives the lowest peak of
both pulses, which every design misses at ss.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 14 9 8 19

   * - Sizes
     - Code-11 pulse (ps)
     - Narrowest pulse (ps)
     - Lowest first-pulse peak
     - Middle step (ps)
     - Chain step (ps)
     - Change
   * - shipped
     - 229.3 at ss_1p08V_27C
     - 94.2
     - 0.928
     - 1.48
     - 4.69
     -
   * - X1 gates
     - 91.5
     - 0.0 at ff_1p32V_m40C
     - 0.009 at ss_1p08V_m40C
     - 1.71
     - 4.77
     - the plan's starting sizes, X1 gates of INV_X1 strength, BUF_X2 of two INV_X1
   * - D-1 doubled
     - 211.3 at ss_1p08V_27C
     - 78.9
     - 0.572 at ss_1p08V_27C
     - 1.70
     - 5.00
     - NAND2 NMOS and NOR2 PMOS doubled (design review D-1)
   * - one NAND2 finger
     - 204.6 at ss_1p08V_150C
     - 50.9
     - 0.008 at ss_1p08V_m40C
     - 1.72
     - 5.03
     - gates and buffers at the widest single fingers of the rows
   * - strong gates
     - 221.7 at ss_1p08V_27C
     - 87.8
     - 0.554 at ss_1p08V_27C
     - 1.71
     - 5.21
     - NAND2 NMOS in two fingers
   * - strong gates, BUF_X2 of three fingers
     - 213.2 at ss_1p08V_m40C
     - 85.3
     - 0.299 at ss_1p08V_27C
     - 1.71
     - 5.21
     - three output fingers in each pulse buffer
   * - strong gates, NAND2 din on B
     - 204.9 at ss_1p08V_150C
     - 77.4
     - 0.327 at ss_1p08V_27C
     - 1.65
     - 5.17
     - din on the NAND2 input nearest VSS
   * - strong gates, NOR2 PMOS 2 x 1.12
     - 218.5 at ss_1p08V_27C
     - 71.1
     - 0.634 at ss_1p08V_27C
     - 1.72
     - 5.12
     - weaker NOR2 stack
   * - strong gates, BUF_X2 in the data input
     - 0.0
     - 0.0 at ff_1p32V_m40C
     - 0.002 at ss_1p08V_27C
     - 1.72
     - 4.87
     - a BUF_X2 between din and both gates' data pins
   * - strong gates, BUF_X2 in the NAND2 data input
     - 211.2 at ss_1p08V_150C
     - 0.0 at ff_1p32V_m40C
     - 0.006 at ss_1p08V_m40C
     - 1.72
     - 4.93
     - a BUF_X2 between din and the NAND2 data pin only
   * - strong gates, two INV_X1 in the data input
     - 0.0
     - 0.0 at ff_1p32V_m40C
     - 0.001 at ss_1p08V_m40C
     - 1.72
     - 5.08
     - two INV_X1 between din and both gates' data pins
   * - DLYP 0.98 / 0.50
     - 184.7 at ss_1p08V_27C
     - 70.8
     - 0.508 at ss_1p08V_27C
     - 0.81 at ff_1p32V_m40C
     - 2.52
     - stronger base, weaker branch
   * - DLYP 0.74 / 0.50
     - 205.5 at ss_1p08V_27C
     - 79.9
     - 0.765 at ss_1p08V_27C
     - 1.11 at ff_1p32V_m40C
     - 3.45
     - weaker branch
   * - DLYP 0.64 / 0.60
     - 223.5 at ss_1p08V_27C
     - 88.0
     - 0.780 at ss_1p08V_27C
     - 1.58
     - 4.89
     - smaller cell
   * - DLYP 0.60 / 0.45
     - 218.7 at ss_1p08V_27C
     - 85.3
     - 0.865 at ss_1p08V_27C
     - 1.23
     - 3.85
     - smaller cell
   * - DLYP 0.50 / 0.45
     - 233.1 at ss_1p08V_27C
     - 91.4
     - 0.909
     - 1.48
     - 4.65
     - smaller cell
   * - DLYP 0.40 / 0.40
     - 247.5 at ss_1p08V_27C
     - 97.4
     - 0.946
     - 1.60
     - 5.10
     - smaller cell
   * - shipped, NAND2 din on B
     - 216.9 at ss_1p08V_150C
     - 80.6
     - 0.903
     - 1.43
     - 4.61
     - the shipped sizes, din on the NAND2 input nearest VSS
   * - shipped, both gates din on B
     - 187.5 at ss_1p08V_27C
     - 74.8
     - 0.842 at ss_1p08V_27C
     - 1.42
     - 4.53
     - the shipped sizes, din on the stack input nearest the rail in both gates
   * - INV_X1 first
     - 265.7 at ss_1p08V_27C
     - 109.2
     - 0.986
     - 1.10 at ff_1p32V_m40C
     - 2.77
     - structure: INV_X1 as the chain's first stage, two DLYP_X1 after it
   * - INV_X1 first, BUF_X2 data delay
     - 149.4
     - 57.7
     - 0.862 at fs_1p20V_125C
     - 1.26
     - 2.78
     - structure: as INV_X1 first, with a BUF_X2 in the data input
   * - INV_X1 first, BUF_X2 data delay, NOR2 NMOS 0.86
     - 158.0 at ss_1p08V_m40C
     - 57.9
     - 0.907
     - 1.26
     - 2.78
     - structure: as above, weaker NOR2 NMOS

The trade inside the architecture's levers runs along the DLYP_X1 size.
From 2 x 0.50 to 2 x 0.60 um of base (branch 2 x 0.45 um) the code-11 pulse at
ss falls by 14.4 ps and the lowest peak there by 0.044, about 7 ps for each
0.02 of VDD. The shortest code-11 pulse of any tried design, 184.7 ps, is
still 35 ps over the 150 ps target, and it misses the pattern peak and the
code step. At schematic level, din on pin B of NAND2_X2 meets every other
target with a 216.9 ps pulse, but with only 0.003 of VDD to spare, and the
drawn cell takes its peak under the target (above). The shipped design is the
shortest that meets every other target on the drawn cell.

A change of structure
---------------------

Two tried designs leave the plan's structure. With INV_X1 as the chain's first
stage, din carries one small inverter instead of a DLYP_X1, and the lowest
pattern peak is 0.986 although the chain is slower. A BUF_X2 in both gates'
data input then shortens every pulse by the buffer's delay, which din, now
sharp, keeps short enough at tt and ff. With a DLYP_X1 of 2 x 0.84 um (base
and branch) the code-11 pulse is at most 149.4 ps, and the lowest peak is
0.862 at fs 125 C. With the NOR2 NMOS at 0.86 um every peak reaches 0.907, and
the wider code-11 pulse grows to 158.0 ps at ss -40 C. A weaker NOR2 NMOS
slows the trailing edge of the falling-edge pulse, which lifts its peak at fs
125 C and widens it at ss, so the two pull against each other by about 9 ps
for 0.045 of VDD.

The structure has two programmable stages instead of three, so its code span
shrinks. After a rising din only the last stage's output falls through the
B0 NMOS finger, while the middle stage's rising output keeps its full step,
so the planted B0 fault can no longer swap codes 01 and 10 in the whole chain
after a rising din. These designs were not run with the planted finger. The
third round of the design review tried three more structures against ss and
kept the plan's (``study:ss_structures`` in signoff/pending).

The planted B0 finger
---------------------

The planted fault dlyp_b0_finger widens the one B0 NMOS footer finger of
every DLYP_X1 to a full device row (0.98 um), past the two B1 fingers
(2 x 0.30 um). The study runs it at the shipped sizes. The table gives the
delay of code 01 less that of code 10, so a negative chain figure means that
the two codes changed places in the whole chain after a rising din.

.. list-table::
   :header-rows: 1

   * - Corner
     - Chain, shipped (ps)
     - Chain, planted (ps)
     - Codes 01 and 10
     - Middle, out rise, planted (ps)
     - Middle, out fall, planted (ps)
   * - tt_1p20V_m40C
     - 13.58
     - 0.47
     - closer
     - 1.44
     - 0.89
   * - tt_1p20V_27C
     - 13.91
     - 0.44
     - closer
     - 1.56
     - 0.77
   * - tt_1p20V_125C
     - 14.67
     - 0.03
     - closer
     - 1.64
     - 0.46
   * - ss_1p08V_m40C
     - 21.82
     - -0.08
     - swap
     - 1.85
     - 1.58
   * - ss_1p08V_27C
     - 21.86
     - 0.14
     - closer
     - 2.04
     - 1.46
   * - ss_1p08V_125C
     - 22.04
     - -0.30
     - swap
     - 2.06
     - 1.02
   * - ff_1p32V_m40C
     - 9.29
     - 0.30
     - closer
     - 1.09
     - 0.43
   * - ss_1p08V_150C
     - 22.09
     - -0.49
     - swap
     - 2.05
     - 0.88
   * - sf_1p20V_m40C
     - 13.96
     - -0.38
     - swap
     - 1.13
     - 0.69
   * - fs_1p20V_125C
     - 14.39
     - 0.52
     - closer
     - 1.89
     - 0.45

At schematic level the codes change places at ss -40 C, 125 C and 150 C (by
0.08 to 0.49 ps) and at sf -40 C (0.38 ps). At ss 27 C, at every tt
temperature, at ff -40 C and at fs 125 C they only come closer, from 9 to
22 ps apart down to 0.03 to 0.52 ps. After a rising din the first and last
stages' outputs fall through the widened NMOS finger, and the middle stage's
rising output keeps its full step, so the middle stage never changes sign
(0.43 ps at least) and the fault shows only in the whole chain, as finding D-2
expects. At fs 125 C, where the PMOS are slow and the NMOS fast, the swap of
the first and last stages does not outweigh the middle stage's step.

The weaker base of the drawn sizes leaves the swap smaller than it was with
the two-finger schematic cell, which swapped at tt 125 C as well. On the drawn
cell it is larger again: an exploratory run of the extracted cell with the
widened finger (drawn by the generator, extracted by ``signoff extract``, at
all ten corners, not kept) put codes 01 and 10 out of order at tt 125 C
(0.16 ps), at every ss temperature (0.14 to 0.67 ps) and at sf -40 C, and
brought them to 0.13 to 0.26 ps at tt -40 C, tt 27 C, ff -40 C and fs 125 C.
The fault's own run, the dlyp_codes bench on the extracted cell at the six CI
corners, swaps them at tt 125 C and at every ss temperature (section "The
planted B0 finger on the extracted chain" of doc/design_review.rst).

One-UI bits at ss
-----------------

At ss the chain does not pass a one-UI high bit at any code. Each stage takes
55 to 86 ps there on the extracted path (62 to 95 ps at schematic level), and
each output turns back before it has settled, so the bit fades on its way to
y3. The falling-edge pulse at the end of a 010 bit then peaks at 0.000 to
0.729 of VDD (0.000 to 0.015 at schematic level), and at code 01 at no more
than 0.008. A one-UI low bit passes only in part. The rising-edge pulse at its
end peaks at 0.42 to 0.47 of VDD at code 00 and at 0.84 to 0.95 at code 01,
and at 0.97 or more at codes 10 and 11. At schematic level code 01 was the
weakest (0.19 to 0.23), and code 00 reached 0.90 to 0.93. The second pulse of
each pattern is the study's target "lowest peak of both pulses", and the
report's corner tables give it for every code and corner, with a column that
says whether both pulses of each pattern reach 0.90 of VDD. It stands in
signoff/pending as ``study:both_pulses_090``, and the locked row
pulse_amplitude, which takes the lower of both pulses, is unmet at ss for the
same reason.

The pulse bench
---------------

CI measures the path's own figures with the ``pulse`` bench
(``benches/pulse.sp``), which builds the study's path from the netlists that
signoff extracts, with the same driver, wire loads, port loads and din
waveform, and measures it with ngspice's ``meas`` rather than in Python. Its
rows are listed in the README (section "Pre-emphasis pulses"). ``make
pulse-report`` runs it through ``signoff sim`` at all twenty corners and
writes reports/pulse.md, which also holds the bench to this study: at the ten
study corners every pulse width of the bench agrees with the study's run with
wire resistance to 0.05 ps and every peak to 0.0005 of VDD, and the report
stops at 0.5 ps or 0.005. The table gives the highest data rate at which the
code-11 pulse fits one unit interval, and the codes whose two pulses both fit
one unit interval at 6 Gb/s, from the committed run of that report.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wider code-11 pulse (ps)
     - Highest rate, code 11 (Gb/s)
     - Codes within one UI at 6 Gb/s
   * - tt_1p20V_m40C
     - 126.0
     - 7.94
     - 11, 10, 01
   * - tt_1p20V_27C
     - 129.4
     - 7.73
     - 11, 10, 01
   * - tt_1p20V_125C
     - 133.2
     - 7.51
     - 11, 10, 01
   * - ss_1p08V_m40C
     - 206.2
     - 4.85
     - none
   * - ss_1p08V_27C
     - 208.2
     - 4.80
     - none
   * - ss_1p08V_125C
     - 206.6
     - 4.84
     - none
   * - ff_1p32V_m40C
     - 84.2
     - 11.88
     - 11, 10, 01, 00
   * - ff_1p32V_27C
     - 87.6
     - 11.41
     - 11, 10, 01, 00
   * - ff_1p32V_125C
     - 92.5
     - 10.81
     - 11, 10, 01, 00
   * - ff_1p32V_150C
     - 93.6
     - 10.68
     - 11, 10, 01, 00
   * - sf_1p20V_m40C
     - 125.6
     - 7.96
     - 11, 10, 01
   * - sf_1p20V_27C
     - 127.8
     - 7.82
     - 11, 10, 01
   * - sf_1p20V_125C
     - 132.9
     - 7.52
     - 11, 10, 01
   * - sf_1p20V_150C
     - 134.3
     - 7.45
     - 11, 10, 01
   * - fs_1p20V_m40C
     - 130.9
     - 7.64
     - 11, 10, 01
   * - fs_1p20V_27C
     - 135.2
     - 7.40
     - 11, 10, 01
   * - fs_1p20V_125C
     - 139.6
     - 7.16
     - 11, 10, 01
   * - fs_1p20V_150C
     - 140.3
     - 7.13
     - 11, 10, 01
   * - tt_1p20V_150C
     - 133.8
     - 7.47
     - 11, 10, 01
   * - ss_1p08V_150C
     - 205.4
     - 4.87
     - none

At ss 1.08 V no code serves 6 Gb/s, and code 11 fits one unit interval up to
4.80 to 4.87 Gb/s. At ff 1.32 V every code fits, and at tt, sf and fs codes
11, 10 and 01 do, down to 7.13 Gb/s for code 11 at fs 1.20 V 150 C. The
DLYP_X1 datasheet gives the same two columns.

What the study leaves out
-------------------------

The wire loads between the cells are assumed, not extracted. The pulse bench
compares the routed block's loads with them (row pulse_wire_load), and three
routed nets are heavier than the study assumes: fall by 6.24 fF, y3 by
4.14 fF and rise_n by 0.53 fF (doc/block.rst). The study has not been run at
the routed loads. The driver is the study's
own INV_X2 at schematic level, in place of the block's BUF_X2. The extracted
netlists come from Magic through ``signoff extract``, and no second extractor
was run on them.
