Design review findings
======================

This table tracks every finding against the Kadelo plan, with its fix and the
test or run that covers it. The first part holds the findings of the plan's
design review ("Design review of the plan", in the project's shared
documents). The second holds the cases of its second reading, and the third
the findings of the review of the changed delay cell (the section "Second
reading, and the change of DLYP_X1" of the same document). A finding whose part
is not built yet names the step that will cover it, and its open item stands
in ``signoff/pending``.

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
     - the block's place and route in CI (step 2)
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
     - LVS does not see an open ring: with a post and a middle bar of a ring
       removed, the other bars still tie the well.
     - low
     - Only what LVS sees is claimed of it; a ring's shape is the rule deck's
       (RING.n, RING.p), and INV_X1 with one post removed is a rule-deck case.
     - faults ptap_ring_removed and ntap_ring_removed, caught by spec row
       ring_lvs in ``make test``; the open-post case of RING.n (step 1,
       part 7)
   * - R3-1, R2-1
     - An X1 pulse gate driving 20 fF swallows pulses shorter than about
       175 ps at tt 27 C (235 ps at ss 125 C), and under a 6 Gb/s 101 pattern
       its pulse peaks at half of VDD or less.
     - high
     - Each pulse gate drives its port through a BUF_X2. The pulse bench
       prints ``pulse.window_min_ps``, and a 6 Gb/s run adds the row
       pulse_amplitude.
     - spec rows pulse_width and pulse_amplitude (step 2)
   * - R3-2
     - 7 x 7 constraint tables for DFFR_X1 take about 59 minutes of CI on two
       cores.
     - high
     - Constraint tables are 3 x 3, each search starts from its neighbour's
       result, and reports/ci_time.md records each share.
     - reports/ci_time.md (steps 1 and 3)
   * - R3-4
     - DFFR_X1 can't retime 6 Gb/s data (the kit's dfrbp_1 needs about
       300 ps of CLK to Q plus setup against a 167 ps period).
     - medium
     - DFFR_X1 retimes only the code bits on a control clock.
     - the block's RTL and the DFFR_X1 datasheet (step 3)
   * - R3-5
     - Code 00 of a three-stage chain takes about 2.9 unit intervals at ss
       125 C, and no sizing fits one unit interval at every corner.
     - medium
     - The fixed device is near two units; pulse_width_max stays a stretch
       row, and the datasheet names the codes that fit. See S2-1 for the
       fastest code.
     - spec row pulse_width_max and the datasheet (steps 2 and 5)
   * - C-1
     - Signoff's per-cell LVS does not judge a cell's ties to its wells, so an
       INV_X1 with a whole ring removed passes it.
     - high
     - The ``ring_lvs`` bench runs the kit's KLayout LVS deck, which extracts
       every MOS with its bulk, on every cell, under the locked row ring_lvs.
       TAP and FILL1 hold no MOS, so the deck has no bulk to compare there. It
       extracts no circuit from a cell without devices, and the bench counts
       such a cell as matched only when neither side holds a device.
     - spec row ring_lvs in ``make test`` (0 mismatches over the six drawn
       cells); faults ptap_ring_removed and ntap_ring_removed, each of which
       fails it; unit tests in tests/test_ringlvs.py. The ties of TAP and
       FILL1 are left to the rule deck's RING.tie (step 1, part 7)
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
     - No number had to change; numbers the plan does not give were added
       (doc/template.rst).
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
       210.3 ps with the drawn DLYP_X1. No tried design within the
       architecture's levers meets the other targets with a shorter pulse on
       the drawn cell, and the shortest of any took 184.7 ps at schematic
       level. The row is not met, and the study names the change of structure
       that comes closest.
     - open: ``kadelo:spec:pulse_width_fastest``, ``study:pulse_width_150``
       and ``study:path_architecture`` in signoff/pending; the pulse bench
       (step 2)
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
     - open: ``kadelo:spec:pulse_wire_load`` until the block and the pulse
       bench exist (step 2)
   * - S2-3
     - CI runs only the six tt and ss corners up to 125 C, and nothing asked
       that the other fourteen corners of ``make corners`` pass before a
       release, so a resized cell could ship with stale Liberty at ff, sf, fs
       and 150 C.
     - medium
     - A release needs SIGNOFF PASS from ``make corners`` on its own sources,
       with those Liberty files under ``[[rebuilt]]``; an open item stands
       until that run has passed.
     - open: ``review:release_corners`` in signoff/pending until
       ``make corners`` exists (step 2) and passes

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
       0.928 of VDD or more at every study corner (0.917 with the drawn
       DLYP_X1), but the code-11 pulse stays at 227 to 229 ps at ss (208 to
       210 ps drawn).
     - open: ``study:pulse_width_150`` and ``study:path_architecture`` in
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
       spec row pulse_width_fastest at all six CI corners (step 2)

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
