Design review findings
======================

This table tracks every finding against the Kadelo plan, with its fix and the
test or run that covers it. The first part holds the findings of the plan's
design review ("Design review of the plan", in the project's shared
documents). The second holds cases from a second reading of the plan, which
arrived as an issue and were checked here. A finding whose part is not built
yet names the step that will cover it, and its open item stands in
``signoff/pending``.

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
     - DLYP_X1 has parallel footer and header code devices, so the one B0
       finger alone decides the order of codes 01 and 10. Unit fingers stay at
       or below 0.44 um (NMOS) and 0.69 um (PMOS). Two fault entries.
     - faults dlyp_b0_finger and dlyp_b0_finger_liberty with their bench run
       (step 1, part 4)
   * - R1-4, R2-4
     - LVS does not see an open ring: with a post and a middle bar of a ring
       removed, the other bars still tie the well.
     - low
     - Only what LVS sees is claimed of it; a ring's shape is the rule deck's
       (RING.n, RING.p), and INV_X1 with one post removed is a rule-deck case.
     - faults ptap_ring_removed and ntap_ring_removed (step 1, part 2); the
       open-post case of RING.n (step 1, part 5)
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
     - spec row ring_lvs and faults ptap_ring_removed and ntap_ring_removed
       (step 1, part 2)
   * - C-2
     - The kit's KLayout LVS reads Hdl21's SPICE as subcircuit calls and fails
       even an intact cell.
     - medium
     - ``kadelo/netlist.py`` writes the CDL itself, with ``M`` lines, plain
       values and ``*.PININFO``, and refuses a bulk off its rail.
     - signoff lvs on INV_X1, TAP and FILL1 in ``make test``; unit tests in
       tests/test_netlist.py; the kit's LVS reads it in the ring_lvs bench
       (step 1, part 2)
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
     - No binding row asks that even the fastest code be usable at 6 Gb/s.
       If the code-11 chain is longer than one unit interval (167 ps) at the
       slow corner, every pulse starts late and no code works, yet
       pulse_width, code_order and pulse_amplitude pass and only the stretch
       row pulse_width_max misses. It held: a schematic-level run of three
       DLYP_X1 stages with the review's sizes (``studies/dlyp_chain/run.sh``)
       gave 239.9 ps (rising input) and 255.7 ps (falling input) at code 11,
       ss 1.08 V 125 C, and 153.0 and 164.4 ps at tt 1.20 V 27 C.
     - high
     - The pulse bench will fail unless both pulses at code 11 are at most
       167 ps wide at every corner, as a binding row of the project's own; the
       four-code row stays a stretch row. DLYP_X1 (step 1, part 2) must be
       sized so that code 11 meets it, which the review's sizes do not.
     - open: ``review:fastest_code_window`` in signoff/pending until the pulse
       bench (step 2) passes it
   * - S2-2
     - The pulse rows assume a wire load per net that the routed block must
       not exceed, but nothing compares the two. A long routed net on a
       don't-touch pulse net can swallow every pulse while DRC, LVS and the
       pulse rows pass.
     - high
     - After routing, the wire capacitance of din, the chain nets and the
       pulse nets is extracted from the block, and the pulse bench fails if
       any net exceeds the load it assumes or is missing.
     - open: ``review:routed_wire_loads`` in signoff/pending until the block
       and the pulse bench (step 2) exist
   * - S2-3
     - CI runs only the six tt and ss corners up to 125 C, and nothing asks
       that the other fourteen corners of ``make corners`` pass before a
       release, so a resized cell could ship with stale Liberty at ff, sf, fs
       and 150 C.
     - medium
     - A release needs SIGNOFF PASS from ``make corners`` on its own sources,
       with those Liberty files under ``[[rebuilt]]``; an open item stands
       until that run has passed.
     - open: ``review:release_corners`` in signoff/pending until
       ``make corners`` exists (step 2) and passes
