Design review findings
======================

Every finding against the Kadelo plan has a row here, with its fix and the
test or run that covers it. The findings come from the plan's design review
("Design review of the plan", in the project's shared documents) and its
later rounds, and each table follows one part of that review. The first table
holds the findings of the review itself. The second and third hold the cases
of its second reading and the findings on the changed delay cell (section
"Second reading, and the change of DLYP_X1"). The fourth holds the third
round, on the pre-emphasis path at ss (section "Third round: the
pre-emphasis path at ss"), after a record of the three structures that were
tried first, and the fifth holds the fourth round, on DFFR_X1 (section
"Fourth round: DFFR_X1"). A further table names where the project now checks
the facts that the review found to hold ("What held", in its opening). A
finding whose part is not built yet names the step that will cover it and its
open item in ``signoff/pending``. The last section records the bench run
that shows the planted B0 finger swapping two codes on the extracted chain.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 10 40 8 27 15

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1-1, R2-3
     - FILL1 is one site wide. Two 0.30 um posts leave a 0.18 um Activ notch
       (Act.b 0.21) and ptap pSD pieces 0.12 um apart (pSD.b 0.31), alone,
       beside any neighbour and wherever the router fills one site.
     - high
     - A ring hole is at least 0.21 um wide, and one-site cells draw solid
       ties. The stick reader refuses posts that leave a smaller hole.
     - signoff drc and abutment on FILL1 in ``make test``; template probe
       ``one_site_ring`` (Act.b, pSD.b and pSD.l fire); unit tests
       ``test_ring_hole_in_every_cell`` and ``test_posts``
   * - R1-2
     - The step-2 block has no buffer, so OpenROAD's repair and port
       buffering stop (RSZ-0022), and synthesis and clock-tree synthesis need
       one too.
     - high
     - BUF_X2 joins step 2 as minimum buffer, synthesis driver and clock-tree
       buffer.
     - BUF_X2 is the platform's minimum buffer and synthesis driver
       (block/platform/config.mk), and ``make block`` routes the block in CI
       with signoff's ``routed`` check passing it (reports/block.md). The
       block has no clock yet, so no clock tree is built until DFFR_X1 joins
       it (step 3).
   * - R1-3, R2-2, R3-3
     - With series code branches no B0 finger that fits its row makes code 01
       faster than code 10, so the planted fault dlyp_b0_finger can't be
       built, and one fault entry can't fail two checks.
     - medium
     - The code devices of DLYP_X1 sit in parallel (now as the footer and
       header of a code branch beside a base inverter, see S2-1), so the one
       B0 finger alone decides the order of codes 01 and 10. Units of 0.30 um
       (NMOS) and 0.45 um (PMOS) let a B0 finger widened to the full row
       outgrow both B1 fingers. Two fault entries, the first on the chain's
       order (D-2).
     - faults dlyp_b0_finger (spec row code_order_chain) and
       dlyp_b0_finger_liberty (``make codeorder``) in CI's signoff run, with
       the bench run below
   * - R1-4, R2-4
     - LVS does not see an open ring. With a post and a middle bar of a ring
       removed, the other bars still tie the well.
     - low
     - Only what LVS sees is claimed of it. A ring's shape is the rule deck's
       (rules/rings.drc). RING.n and RING.p want every NMOS and PMOS inside
       the hole of a closed ring of its own kind, and a ring with a post
       removed, or cut by a 0.005 um slit, has no hole.
     - faults ptap_ring_removed and ntap_ring_removed, each caught by the
       ring_lvs bench (``make ring-lvs``); RING.n and RING.p in
       ``make rings``, which runs in ``make test`` in place of the row
       ring_rules while signoff can't judge it (``kadelo:spec:ring_rules``, a
       ``tool:`` row); the cases ptap_post_removed and ptap_post_slit (RING.n
       must fire) and ntap_post_removed and ntap_post_slit (RING.p must fire)
       in tests/test_rings.py
   * - R3-1, R2-1
     - An X1 pulse gate driving 20 fF swallows pulses shorter than about
       175 ps at tt 27 C (235 ps at ss 125 C), and under a 6 Gb/s 101 pattern
       its pulse peaks at half of VDD or less.
     - high
     - Each pulse gate drives its port through a BUF_X2. The pulse bench
       prints ``pulse.window_min_ps``, and a 6 Gb/s run adds the row
       pulse_amplitude.
     - the pulse bench in CI's signoff run: pulse_width holds at every CI
       corner (123.8 ps at least, reports/pulse.md). Open:
       ``kadelo:spec:pulse_amplitude`` at ss, with the project rows
       pulse_first_peak and pulse_amplitude_not_ss holding the rest (S3-5);
       ``step:pulse_window``, because the bench does not print
       ``pulse.window_min_ps`` yet
   * - R3-2
     - 7 x 7 constraint tables for DFFR_X1 take about 59 minutes of CI on two
       cores.
     - high
     - Constraint tables are 3 x 3, each search starts from its neighbour's
       result, and reports/ci_time.md records each share.
     - reports/ci_time.md, today for the library of step 1; the constraint
       searches come with ``cell:DFFR_X1`` (step 3)
   * - R3-4
     - DFFR_X1 can't retime 6 Gb/s data (the kit's dfrbp_1 needs about
       300 ps of CLK to Q plus setup against a 167 ps period).
     - medium
     - DFFR_X1 retimes only the code bits on a control clock.
     - open: ``cell:DFFR_X1`` and ``step:dffr_block``, for the block's RTL
       and the DFFR_X1 datasheet (step 3)
   * - R3-5
     - Code 00 of a three-stage chain takes about 2.9 unit intervals at ss
       125 C, and no sizing fits one unit interval at every corner.
     - medium
     - The fixed device is near two units. pulse_width_max stays a stretch
       row, and the datasheet names the codes that fit. See S2-1 for the
       fastest code.
     - open: ``step:pulse_bench`` for the row pulse_width_max (step 2) and
       ``step:datasheets`` for the codes that fit (step 5)
   * - C-1
     - Signoff's per-cell LVS does not judge a cell's ties to its wells, so an
       INV_X1 with a whole ring removed passes it.
     - high
     - The ``ring_lvs`` bench runs the kit's KLayout LVS deck, which extracts
       every MOS with its bulk, on every cell, under the locked row ring_lvs.
       TAP and FILL1 hold no MOS, so the deck has no bulk to compare there. It
       extracts no circuit from a cell without devices, and the bench counts
       such a cell as matched only when neither side holds a device. The
       solid ties of TAP and FILL1 count as rings for the rule deck, and
       RING.tie wants a contact from each to its own rail.
     - ``make ring-lvs`` in ``make test`` (0 mismatches over the six drawn
       cells, and it fails on any), in place of the row ring_lvs, which
       signoff can't judge yet (``kadelo:spec:ring_lvs``, a ``tool:`` row);
       faults ptap_ring_removed and ntap_ring_removed, which the same bench
       catches; unit tests in tests/test_ringlvs.py. The ties of TAP and
       FILL1 are judged by RING.tie in ``make rings``, alone and beside and
       across every cell. The cases ptap_no_contact and fill_no_contact fire
       RING.tie on INV_X1 and on FILL1, whose solid ties TAP shares.
   * - C-2
     - The kit's KLayout LVS reads Hdl21's SPICE as subcircuit calls and fails
       even an intact cell.
     - medium
     - ``kadelo/netlist.py`` writes the CDL itself, with ``M`` lines, plain
       values and ``*.PININFO``, and refuses a bulk off its rail.
     - signoff lvs and the ring_lvs bench on every drawn cell in
       ``make test``; unit tests in tests/test_netlist.py
   * - template
     - The plan's template numbers must hold under the kit's rules.
     - high
     - No number had to change, and numbers the plan does not give were
       added (doc/template.rst).
     - signoff drc and abutment in ``make test``; ``make probe``, where each
       number moved one step past its rule fires that rule

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 10 40 8 27 15

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S2-1
     - No binding row asked that even the fastest code be usable at 6 Gb/s.
       A schematic run of three DLYP_X1 stages with the first review's sizes,
       a footer under the whole inverter, gave 239.9 ps (rising input) and
       255.7 ps (falling input) at code 11, ss 1.08 V 125 C, against the
       167 ps unit interval, while pulse_width, code_order and
       pulse_amplitude passed. That study, with its footer scheme, has been
       removed from the project.
     - high
     - A locked row, pulse_width_fastest, holds the wider code-11 pulse at
       167 ps at every corner. DLYP_X1 becomes a base inverter with a
       parallel code branch, whose NMOS reaches VSS through one B0 and two B1
       fingers and whose PMOS reaches VDD through the same fingers gated by
       B0N and B1N, with units of 0.30 and 0.45 um. The pre-emphasis path
       study (``make pulse-path``, doc/pulse_path.rst, the run recorded in
       reports/pulse_path.md) then sized the path as one circuit, and DLYP_X1
       again on its extracted netlist. At the shipped sizes the wider code-11
       port pulse is 229.3 ps at ss 1.08 V 27 C at schematic level and
       208.2 ps with every path cell extracted. No tried design within the
       architecture's levers meets the other targets with a shorter pulse on
       the drawn cell, and the shortest of any took 184.7 ps at schematic
       level. The row is not met at ss, and the third round of this review
       (below) kept the structure.
     - the pulse bench in CI's signoff run, with the wider code-11 pulse
       at 206.2 to 208.2 ps at the three ss corners (reports/pulse.md).
       Open: ``kadelo:spec:pulse_width_fastest``, ``study:pulse_width_150``
       and ``study:ss_structures`` in signoff/pending
   * - S2-2
     - The pulse rows assume a wire load per net that the routed block must
       not exceed, but nothing compared the two. A long don't-touch pulse net
       of 20 fF can swallow every pulse while DRC, LVS and the pulse rows
       pass.
     - high
     - A locked row, pulse_wire_load. The pulse bench reads the extracted
       capacitance of din, the chain nets and the pulse nets from the routed
       block, prints the largest excess over its assumed load and fails on a
       missing net.
     - the pulse bench's post script (``kadelo/wireload.py``) on the routed
       block's SPEF from ``make block``, with tests for a missing net, an
       excess just either side of zero and two nets over in both orders.
       Open: ``kadelo:spec:pulse_wire_load``, because fall, y3 and rise_n
       are routed 6.24, 4.14 and 0.53 fF over their loads (doc/block.rst)
   * - S2-3
     - CI runs only the six tt and ss corners up to 125 C, and nothing asked
       that the other fourteen corners of ``make corners`` pass before a
       release, so a resized cell could ship with stale Liberty at ff, sf, fs
       and 150 C.
     - medium
     - A release needs SIGNOFF PASS from ``make corners`` on its own sources,
       with those Liberty files under ``[[rebuilt]]``; an open item stands
       until that run has passed.
     - ``make corners`` with signoff/kadelo_corners.toml, whose run is
       recorded in reports/corners.md. Open: ``review:release_corners`` in
       signoff/pending until that run passes on a release's sources

Findings of the review of the changed delay cell
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 10 40 8 27 15

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D-1
     - The schematic study of the changed cell measured pulses at unbuffered
       gate outputs with 2 fF. With BUF_X2 and the 20 fF port loads, X1 pulse
       gates pass no code-11 pulse at any corner. Doubling the NAND2 NMOS and
       the NOR2 PMOS passes every pulse, but the code-11 rising-edge pulse
       takes 171 to 176 ps at ss, and the falling-edge pulse peaks at 0.75 to
       0.80 of VDD under the 6 Gb/s patterns.
     - high
     - The pre-emphasis path study sized the chain, the pulse gates and their
       buffers as one circuit on the buffered path with the port loads and
       the patterns (doc/pulse_path.rst; ``make pulse-path``, the run
       recorded in reports/pulse_path.md). Its own run of the X1 gates left
       0 ps pulses (at ff 1.32 V -40 C) and a lowest pattern peak of 0.009 of
       VDD (at ss 1.08 V -40 C), and the doubled gates of the finding a lowest
       peak of 0.572 (at ss 1.08 V 27 C).
       The shipped sizes (NAND2_X2 and NOR2_X2 with two fingers on their
       stacked side, BUF_X2 of 0.98 and 1.52 um, a smaller DLYP_X1) peak at
       0.928 of VDD or more at every study corner (0.952 with every path
       cell extracted), but the code-11 pulse stays at 227 to 229 ps at ss
       (205 to 208 ps extracted).
     - open: ``study:pulse_width_150`` and ``study:ss_structures`` in
       signoff/pending, then the pulse bench in CI (step 2)
   * - D-2
     - Under the planted B0 fault the middle stage's step between codes 01 and
       10 never changes sign (+0.17 ps at worst), so spec:code_order catches
       the fault only through its 1.0 ps margin, and would still catch it
       after a resize that loses the swap.
     - medium
     - A locked row, code_order_chain, holds the whole chain's delay in strict
       order after each input edge, and dlyp_b0_finger must fail that row.
       The path study's planted run at the shipped sizes, at schematic level
       (reports/pulse_path.md, section "B0 NMOS finger at 0.98 um"), puts
       codes 01 and 10 out of order in the whole chain after a rising din at
       ss 1.08 V 125 C (0.30 ps), but at tt 1.20 V 125 C (0.03 ps) and
       fs 1.20 V 125 C (0.52 ps) they only come closer. On the extracted
       cell the dlyp_codes bench swaps them at tt 125 C and at every ss
       temperature (the run below).
     - spec row code_order_chain at the six CI corners and fault
       dlyp_b0_finger, which fails it, in CI's signoff run
   * - D-3
     - The slowest code 11 is at ss 27 C rather than at ss -40 C, so a sizing
       tuned at -40 C can pass there and fail at 27 C.
     - low
     - Sizing is checked at every ss temperature. The path study runs ss at
       -40, 27, 125 and 150 C, and at its shipped sizes the wider code-11
       port pulse is widest at ss 27 C (229.3 ps at schematic level, against
       226.6 ps at -40 C, 228.7 ps at 125 C and 227.7 ps at 150 C, and
       210.3 ps with the drawn DLYP_X1), as the finding says.
     - the pre-emphasis path study (``make pulse-path``, reports/pulse_path.md);
       spec row pulse_width_fastest at all six CI corners once the pulse
       bench runs (``kadelo:spec:pulse_width_fastest``, step 2)

The third round: the pre-emphasis path at ss
--------------------------------------------

The path study of step 1 (doc/pulse_path.rst) met every target at tt, ff, sf
and fs with the drawn DLYP_X1, and missed two at ss 1.08 V. The wider code-11
port pulse was 207.7 to 210.3 ps against 167 ps, and in a 010 pattern the
falling-edge pulse fired by the bit's end peaked at 0.000 to 0.303 of VDD.
Three structures were then tried against ss, at schematic level with the
study's own bench (kadelo/pulsepath.py). They are records of that round, not
findings. The project keeps none of these runs except the study's own tried
designs (doc/pulse_path.rst, section "Tried sizes").

.. list-table::
   :header-rows: 1
   :widths: 8 36 18 24 14

   * - Attempt
     - Structure
     - Code-11 pulse at ss 27 C
     - Other figures
     - Verdict
   * - A1
     - The step 1 path swept over base (0.50, 0.70 and 0.86 um), branch
       (0.80 and 1.00 um) and footer unit (0.30, 0.50 and 0.70 um), 18
       designs at ss 27 C, ff -40 C, fs 125 C and tt -40 C, beside the
       study's own tried designs.
     - 205 ps at best in the sweep, 185 ps among the study's designs
     - The 205 ps design peaked at 0.87 at ss. The 185 ps design had a
       0.81 ps middle step at ff -40 C and a 0.51 peak.
     - no sizing fits
   * - A2
     - A floor chain of three DLYP_X1 with a 1.48 um base and a 0.15 um
       branch and unit, with X2 pulse gates.
     - 167 and 173 ps
     - The rising-edge peak was 0.82 and the falling-edge return peak 0.48.
       With X1 gates no pulse passed at ss or at ff -40 C.
     - three near-plain stages already fill one unit interval
   * - A3
     - A lead, a non-inverting delay in the data input of the pulse gates,
       so that each pulse lasts the chain delay less the lead.
     - A whole BUF_X2 (129 ps at ss) leaves a runt at codes 10 and 11.
     - A lead taken two stages down a tapered INV_X1 to INV_X4 chain loaded
       by an INV_X16 is longer than the chain even at tt (see S3-1).
     - the lead can't be short and strong at once

Trials on the return pulse at code 11, ss 27 C, raised its peak from 0.002 to
0.37 with a restoring BUF_X2 on y3 and a matched BUF_X2 in the data input, to
0.81 with a din driver of twice the study's strength, and to 0.83 with that
driver and a 0.50 um footer unit. A plan with a lead then went to one more
review, and the findings below took the lead out again.

.. list-table::
   :header-rows: 1
   :widths: 10 40 8 27 15

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S3-1
     - The lead can't be 40 to 60 ps at ss. A pair of 0.30/0.45 um into
       1.48/2.24 um driving the data pins of the X2 pulse gates takes 208 to
       215 ps at ss 27 C, longer than the code-11 chain, and no pulse reaches
       either port at ss, at tt or at ff -40 C. The only pair that works, two
       inverters of 2.96/4.48 um, takes 100 to 108 ps and gives a 143 ps
       rising-edge and a 77 ps falling-edge pulse at ss (54 and 40 ps at
       ff -40 C), with pattern peaks of 0.56 at ss and 0.70 at tt 27 C.
     - high
     - No lead. The path keeps the pulse as long as the whole chain, at the
       sizes of the step 1 study, and at ss 1.08 V it serves 6 Gb/s at no
       code (4.80 to 4.87 Gb/s at code 11 with every path cell extracted).
       pulse_width_fastest and pulse_amplitude stay unmet at ss, and their
       limits stay.
     - the path study on the extracted path (``make pulse-path``), whose
       report gives the highest data rate for code 11 and the codes within
       one unit interval at every study corner (doc/pulse_path.rst, section
       "The drawn path"); in CI, the pulse bench at every CI corner, and the
       data rate and codes of all twenty corners in reports/pulse.md and the
       DLYP_X1 datasheet. Open:
       ``kadelo:spec:pulse_width_fastest``, ``kadelo:spec:pulse_amplitude``,
       ``study:ss_structures`` and ``study:both_pulses_090``
   * - S3-2
     - The planted B0 fault depends on the footer unit. At a 0.50 um unit the
       two B1 fingers are 1.00 um against the full-row B0 finger of 0.98 um,
       so code 01 is weaker on both edges, the codes can't swap at any
       corner, and dlyp_b0_finger would stop doing what its name says. The
       plan's swap figures (1.3 ps at ss, 0.5 ps at tt) were also out of
       date.
     - high
     - The footer unit stays at 0.30 um (``unit_n`` in
       cells/DLYP_X1/netlist.py), and the plan gives today's swap figures:
       0.30 ps at ss 125 C at schematic level and 0.14 to 0.67 ps extracted.
     - fault dlyp_b0_finger against spec row code_order_chain in CI's
       signoff run, so a unit that loses the swap shows as a fault no longer
       caught; the bench run below. Open: ``study:planted_b0_125C``, because
       at fs 125 C the codes only come closer.
   * - S3-3
     - pulse_wire_load is one-sided. A net whose load enters the pulse with
       the opposite sign (the lead nets) widens the pulse when it is routed
       lighter than assumed (103.5 against 108.4 ps of lead, and a
       falling-edge pulse from 77 to 107 ps), and the row passes.
     - medium
     - Void with the lead gone. Every net of the path now enters the pulse
       with the same sign, so a lighter route only shortens the chain.
     - nothing more to cover; ``kadelo:spec:pulse_wire_load`` is open for
       the heavier routed nets (S2-2)
   * - S3-4
     - Skewed pulse gates stretch the pattern pulses. With the NAND2 data
       PMOS cut to 0.45 um and the NOR2 data NMOS to 0.30 um, isolated widths
       hardly moved (229.4 to 230.6 ps), but at ss the 010 rising-edge pulse
       ended 52 ps later at code 11 and 152 ps later at code 00 (377 ps after
       the bit's end), and no row sees it.
     - medium
     - The pulse gates stay unskewed. cells/NAND2_X2/netlist.py and
       cells/NOR2_X2/netlist.py give both inputs the same widths (0.98 um
       NMOS and 1.52 um PMOS fingers).
     - the two netlists and the two sticks, which the path study's report
       names among its inputs, so a changed gate fails
       ``test_committed_report_matches_its_inputs`` until ``make pulse-path``
       runs again; signoff's lvs check holds each drawn gate to its netlist's
       widths. No row or test measures when a pattern pulse ends.
   * - S3-5
     - A pending locked row hides failures at the corners where it holds,
       because signoff keeps one pending entry for a row over every corner.
       With pulse_amplitude pending for ss, a drop to 0.70 at tt 27 C would
       pass CI.
     - medium
     - Project rows in signoff/kadelo.toml that are never pending: the
       code-11 pulse at most 167 ps at the tt corners, the pulse of each
       pattern's first edge at least 0.90 of VDD at every corner, and both
       pulses of each pattern at least 0.90 at the tt corners.
     - the project rows pulse_width_fastest_not_ss and
       pulse_amplitude_not_ss (the tt corners) and pulse_first_peak (every
       corner) in signoff/kadelo.toml, and the same rows at every corner but
       ss 1.08 V 150 C in signoff/kadelo_corners.toml. The planted fault
       nor2_pmos_half draws NOR2_X2's PMOS stack at half width and must fail
       pulse_amplitude_not_ss in CI's signoff run, while the locked
       pulse_amplitude stays pending.

The fourth round: DFFR_X1
-------------------------

The plan's section on DFFR_X1 was written out in full before step 3 and given
a review of its own. The review worked the circuit through every clock and
reset level and found no fault there. Its two time figures were measured on
the kit's sg13g2_dfrbp_1 as a stand-in, because no DFFR_X1 netlist exists yet.
Every finding belongs to a later step.

.. list-table::
   :header-rows: 1
   :widths: 10 40 8 27 15

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D4-1
     - The budget can't hold steps 3 and 4. Six 3 x 3 constraint tables and
       three pulse widths are 57 searches a corner, about 475 transients of
       0.42 to 0.9 s with plain bisection to 0.5 ps, so 10 to 21 minutes on
       two cores for six corners. The planned rows already added up to 56
       minutes, and ``make seu`` was to run in CI too.
     - high
     - A secant search on push-out and glitch size, about four runs a point.
       The block is routed before the constraint searches run. ``make seu``
       stays out of CI, guarded by a test on its inputs. A fault rebuilds
       only the cell that its patch touches. The budget table gives measured
       and planned shares.
     - reports/ci_time.md on two cores at the landing of step 3; today it
       holds the run of step 1 at 9d9699b (1599 s). Open: ``cell:DFFR_X1``
       and ``step:dffr_block`` (step 3), ``step:charge_injection`` (step 4)
   * - D4-2
     - The charge-injection criterion can't fail on a flop node. A strike
       that flips s1 of the b0 flop changes B0, and a code change never
       pulses the block outputs, so the search finds no critical charge at
       any charge.
     - high
     - A flop node fails when Q flips and is still wrong 2 ns later. m1 and
       m2 are struck with CLK high, s1 and g with CLK low, at both stored
       values, with RN high.
     - reports/seu.md; open: ``step:charge_injection`` (step 4)
   * - D4-3
     - CI has no fast corner for the clocked block's hold. CI characterises
       tt and ss only, and ff 1.32 V -40 C comes from ``make corners``, so
       hold would be timed against a stale committed ff file or not at all.
     - high
     - The block's hold is timed at tt 1.20 V -40 C in CI and at
       ff 1.32 V -40 C in ``make corners``. The block's timing is the
       project's own report, because signoff's routed check judges DRC and
       LVS only.
     - reports/block.md at the landing of step 3; open: ``step:dffr_block``
       (step 3) and ``step:corners`` (step 2)
   * - D4-4
     - The area estimate was wrong. 24 to 30 sites of 0.48 um at 5.46 um are
       63 to 79 um2, not 35 to 44, and from 23 sites the rings need an inner
       post.
     - low
     - Estimate corrected, inner post included.
     - reports/area.md once DFFR_X1 is drawn (``cell:DFFR_X1``, step 3). The
       stick reader already refuses posts that leave a middle-bar point more
       than 6.0 um from a contact (``test_posts_too_far_apart_for_the_ties``),
       and the template probe ``tie_reach_past`` fires LU.d and LU.d1.
   * - D4-5
     - Reset selects code 00, the longest pulse, which no row requires to
       fit one unit interval, so after every rst_n the driver runs at an
       unchecked width until the code is written.
     - low
     - The block stores the code inverted, with an INV_X1 before each D and
       after each Q, so reset selects code 11.
     - the block's reset test in reports/block.md (step 3); open:
       ``step:dffr_block``

What held, and where it is checked
----------------------------------

The review also found a set of facts to hold that the design rests on. The
table gives each with the check that holds it today, or the step that will.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Fact
     - Checked by
   * - The 13-track vertical stack is legal under the kit's rules, with the
       tightest edges at NW.e, NW.f, Gat.d and Cnt.e and 0.02 um to spare at
       the PMOS pSD top.
     - signoff drc and abutment on every drawn cell in ``make test``;
       ``make probe``, whose probes at those edges fire NW.e, NW.f, Gat.d,
       Cnt.e, pSD.d1 and pSD.i (reports/template_probe.md). The shipped
       template leaves 0.01 um, not 0.02 um, at the PMOS pSD top
       (doc/template.rst), and its probes fire 0.015 um past it either way.
   * - The farthest Activ point from its ring is 0.885 um (NMOS) and
       1.155 um (PMOS), inside RING.dist (1.25 um).
     - RING.dist in ``make rings``. A run of the rings bench on the six
       drawn cells of this step (438 arrangements, 0 violations) printed
       ``farthest_nmos_um = 0.885`` and ``farthest_pmos_um = 1.155``, and
       so does the run on the ten cells of step 2 (1210 arrangements), and
       ``test_library_passes`` and ``test_farthest_point_of_dlyp_from_the_template``
       hold the bench's figures to the template's hole heights. The cases
       ptap_hole_1p245 and ntap_hole_1p245 (holes 2.49 um high) must pass,
       and ptap_hole_1p255 and ntap_hole_1p255 (2.51 um) must fire
       RING.dist. The fault ring_edge_pull must fail the same bench.
   * - Drains across a shared rail are exactly 1.00 um apart, so DRAIN.space
       holds with no margin.
     - DRAIN.space in ``make rings``, on every pair of cells across a shared
       rail. The output drains of the shipped DLYP_X1 stop short of the
       NMOS row's bottom, so across a shared VSS rail they lie 1.24 um
       apart. The cases widen both output NMOS of DLYP_X1 to the full row.
       chain_drains_1p00 (1.00 um) must pass and chain_drains_0p99 (0.99 um)
       must fire DRAIN.space. inverter_drains_0p99 must pass, because an
       INV_X1 output is no chain net, and wired_drains_0p99, the same INV_X1
       pair wired in Metal2 to DLYP_X1 outputs, must fire.
   * - INV_X16 at about 9.6 um keeps every ring point within 4.8 um of a
       contact.
     - the stick reader's 6.0 um reach and the probes ``tie_reach_limit``
       and ``tie_reach_past`` (LU.d and LU.d1) today; INV_X16 itself is
       drawn in step 5 (``cell:INV_X16``)
   * - INV_X1 with the kit's 0.74/1.12 um sizes keeps its threshold between
       0.477 and 0.534 of VDD at all five process corners and four
       temperatures.
     - the inverter bench under the row inv_threshold (0.45 to 0.55) at the
       six CI corners; the other fourteen wait for ``make corners``
       (``step:corners``, step 2)
   * - The least code step of a rough stage model stays above 2 ps even at
       slow input slews (2.2 ps at ff -40 C with 1 fF).
     - the row code_order (1.0 ps) in the dlyp_codes bench at the six CI
       corners, and ``make codeorder`` over every Liberty file. The shipped
       path's least middle step over the study's ten corners is 1.48 ps at
       schematic level and 1.28 ps with the drawn DLYP_X1
       (reports/pulse_path.md), so the rough model's 2 ps is not the
       shipped figure.
   * - The patched dlyp_a_b1_swap cell gives Y = !B1, which signoff's logic
       check catches.
     - fault dlyp_a_b1_swap (fails ``logic``) in CI's signoff run
   * - The pulse polarities are right.
     - measured, not checked, by the path study, which takes a low-going
       pulse on rise_n after each rising din and a high-going one on fall
       after each falling din (doc/pulse_path.rst); checked in CI once the
       pulse bench runs (``kadelo:spec:pulse_width``, step 2)
   * - The kit's DRC takes about 19 s a cell.
     - not measured per cell; reports/ci_time.md gives 23 s for the template
       probe's one DRC run over 31 probe cells, at d7abd94 on two cores
   * - A change of B1 or B0 during operation can't glitch Y, so it can't
       make a false pulse.
     - nothing yet; no bench changes a code while the chain runs

The planted B0 finger on the extracted chain
--------------------------------------------

Before the fault entries landed, the dlyp_codes bench was run on a copy of the
project with tests/faults/dlyp_b0_finger.patch applied and DLYP_X1's CDL, GDS
and LEF built again (``signoff sim signoff/kadelo.toml dlyp_codes --samples 0``
on commit 9d9699b). The shipped figures come from the same bench in the signoff
run of ``make test`` on that commit. The chain is extracted by signoff from the
drawn cell. The table
gives the whole chain's delay of code 01 less that of code 10 after a rising
input, so a negative figure means that the two codes changed places.

.. list-table::
   :header-rows: 1

   * - Corner
     - Shipped (ps)
     - Planted (ps)
     - Codes 01 and 10
   * - tt_1p20V_m40C
     - 11.74
     - 0.23
     - closer
   * - tt_1p20V_27C
     - 12.01
     - 0.19
     - closer
   * - tt_1p20V_125C
     - 12.62
     - -0.17
     - swap
   * - ss_1p08V_m40C
     - 19.10
     - -0.33
     - swap
   * - ss_1p08V_27C
     - 19.09
     - -0.14
     - swap
   * - ss_1p08V_125C
     - 19.15
     - -0.51
     - swap

The codes swap at both 125 C corners and at every ss temperature, and at
tt -40 C and tt 27 C they only come closer, so the fault fails
code_order_chain at four of the six CI corners. After a falling input they
stay 5.9 to 9.4 ps apart, and the middle stage's least step falls to 0.39 ps
(tt 125 C) without changing sign.
