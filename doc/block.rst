The pe_edge block
=================

The block shows that the cells place and route in a real flow. It is the
pre-emphasis edge of the transmitter as far as the library draws it: din enters
through a BUF_X2, three DLYP_X1 stages delay it by the code on b1 and b0, and
the NAND2_X2 and NOR2_X2 pulse gates compare din with the chain's inverted
output. Each gate drives its port through a BUF_X2.

=======  =========  =====  ===============================================
Port     Direction  Load   Meaning
=======  =========  =====  ===============================================
din      in                data
b1, b0   in                delay code, 11 the fastest
rise_n   out        20 fF  rising-edge pulse, active low
fall     out        20 fF  falling-edge pulse, active high
=======  =========  =====  ===============================================

Each code bit passes an input stage that forces it high in reset, so that reset
selects code 11. b1 goes through an INV_X1 and a NAND2_X1 with the active-low
reset, and b0 through a NOR2_X1 with the active-high reset and an INV_X1. The
reset port comes with DFFR_X1 in step 3, and until then a TIEHL holds both
resets inactive. The stage gives INV_X1, NAND2_X1, NOR2_X1 and TIEHL a job in
the block, which signoff's ``routed`` check asks of every row cell.

``block/pe_edge.v`` instantiates every cell by name. Before the floorplan,
``block/dont_touch.tcl`` marks the path's cells and nets don't-touch, so that
neither buffer removal nor repair changes them. OpenROAD's ``global_connect``
skips a don't-touch cell, so the script joins the supplies first. Every port
already has its own stage, so the flow adds no port buffers.

The platform
------------

``make block`` assembles an OpenROAD-flow-scripts platform in
``build/block/platform`` from the kit's technology LEF and KLayout files and the
library's own LEF, Liberty and GDS views (``kadelo/platform.py``), and runs the
flow on it with ``OR_SEED`` 1 and one thread. The project keeps only its own
scripts in ``block/platform``: ``config.mk``, the PDN, the taps and the wire RC.

=====================  ============================================================
Item                   Choice
=====================  ============================================================
Site                   ``KadeloSite`` from the library's LEF
Liberty                ``kadelo_tt_1p20V_27C.lib``
Tie, buffer, fill      TIEHL (H and L), BUF_X2, FILL1
Taps                   TAP at both row ends, and tapcell's checkerboard at 20 um
PDN                    Metal1 followpins 0.44 um wide on the rails, tied by Metal4
                       straps 1.2 um wide, two of each supply 11.52 um apart, which
                       carry the block's VDD and VSS pins
Routing                Metal2 to Metal5
Wire RC                the technology LEF's own values for Metal2 and Metal3
=====================  ============================================================

Every cell ties its own wells through its rings, so the taps serve as row ends
rather than as well ties.

The tracks are written from the row template, not taken from the technology
LEF. The LEF puts Metal2 on x = 0, on the cell edges, while every signal pin of
the library is drawn across a site centre, 0.24 um further on, so the router
would reach most pins half a track off its grid. The platform puts Metal2 and Metal4
at a pitch of 0.48 um with an offset of 0.24 um, and Metal1, Metal3 and Metal5
at the template's 0.42 um from 0. The die and core corners sit on both grids.
``initialize_floorplan`` starts the rows on whole row heights, so the core starts
one row above the die's corner.

The assembly checks every pin of the merged LEF against the Metal2 tracks it
has just written, and stops when a pin has no place where a Via1 landing
(0.21 x 0.29 um) is centred on a track. ``tests/test_platform.py`` holds the
same check over the committed LEFs, with a NAND2_X1 whose pin A is moved half a
track that must fail. On the technology LEF's tracks 20 of the 22 signal pins
fail it.

The kit's rule M2.d asks 0.144 um2 of every Metal2 shape. The router's Via1 on
Via2 stacks are its hazard, because a stack with no Metal2 wire leaves only the
via's own landing. In the committed run OpenROAD 26Q2 extends each of them to
the area, and ``reports/block.md`` counts the Metal2 shapes below it (0 of 39).
The kit's DRC in signoff's ``routed`` check would fail any that remained.

Results
-------

``reports/block.md`` is written by ``make block`` from the flow's results and is
held equal to a fresh run by signoff's ``rebuilt`` check. Two runs of the flow
gave the same DEF. The report takes its counts and areas from the DEF and the
library's LEF, and stops when they stray from the flow's own figures for the
die, the core and the placed cells, or when the router's wire length strays by
more than 1 um and 1 % from the sum of the DEF's wire segments (183 um against
183.36 um in the committed run). In the committed run the block holds 107 instances in a core
of 23.04 x 21.84 um at 57.3 % utilisation, fill left out, with 183 um of routed
wire and no violation left by the detailed router. Signoff's ``routed`` check
passes it: every row cell is used as now drawn, and the GDS is clean in the
kit's DRC and matches in LVS (92 devices). The project rule deck also runs on
the block's GDS in ``make rings`` and finds no violation, DRAIN.space between
the three stages included.

Wire loads
----------

The pulse bench assumes a wire load on each net of the pre-emphasis path, and
the locked row pulse_wire_load holds the routed block under them. ``make
block`` extracts the routed wires with OpenRCX (``block/extract.tcl``) into
``build/block/6_final.spef``, and the bench's post script
(``kadelo/wireload.py``) compares each net's total capacitance there with the
``Cw_`` capacitor of the same net in ``benches/pulse.sp``. The bench's din is
the block's din_b, the output of din_buf. The script prints the largest excess
as ``wire_excess_ff`` and stops when a net of the deck is missing from the SPEF.

The PDK ships four OpenRCX decks, and on this block they disagree by more
than a factor of two: over all nets 23.0 fF from ``IHP_rcx_patterns.rules``,
43.3 fF from the minimum Magic deck, 49.2 fF from the nominal one and 54.9 fF
from the maximum one. The platform extracts with the maximum deck, read from
the PDK at run time, so that the bench never assumes less than the worst of
them. In the committed run the routed nets compare with the bench's loads as
follows.

========  =========  ==============  ============  ===========
Bench     Block      Routed (fF)     Assumed (fF)  Excess (fF)
========  =========  ==============  ============  ===========
din       din_b      3.78            4             -0.22
y1        y1         1.59            2             -0.41
y2        y2         1.64            2             -0.36
y3        y3         7.14            3             +4.14
rise_g    rise_g     1.76            2             -0.24
fall_g    fall_g     0.69            2             -1.31
rise_n    rise_n     2.53            2             +0.53
fall      fall       8.24            2             +6.24
========  =========  ==============  ============  ===========

Three nets are over their loads, so pulse_wire_load fails at 6.24 fF and
stands in ``signoff/pending`` with its nets. The placer put fall_buf at the
left of the core's third row (x = 8.64 um) and the pin fall on the die's top
edge at x = 19.44 um, so the port net crosses about half the block. y3 runs
beside it in Metal3 for 5.76 um at 0.22 um spacing, where the maximum deck
puts 2.86 fF of their 3.64 fF of coupling.

One net is checked against a second extractor. ``tests/test_wireload.py``
labels y3 on the routed GDS, extracts it with Magic's maximum capacitance
style and takes off the pin wiring that the cells' own extracted netlists
already hold (DLYP_X1 Y 1.007 fF, NAND2_X2 B 1.396 fF and NOR2_X2 B 1.408 fF).
Magic gives 4.36 fF of wire on y3, against OpenRCX's 7.14 fF, a ratio of 1.64.
Most of the difference is the coupling between y3 and fall, 3.64 fF in OpenRCX
against 1.87 fF in Magic. The test asks for a ratio between 0.7 and 1.4,
which a factor of two would leave, and it stands as an expected failure with
these figures until the two extractions agree.
