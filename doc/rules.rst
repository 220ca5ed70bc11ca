Project rule deck
=================

Every transistor of the library sits inside a guard ring: an NMOS inside a
ptap ring tied to VSS, a PMOS inside an ntap ring in NWell tied to VDD. The
rings collect the charge that an ion strike or a latch-up trigger puts into
the substrate and the well before it reaches a neighbouring device. The kit's
DRC deck knows nothing of rings, and LVS does not see a ring's shape, because a
ring cut open still ties its bulk. So we keep our own rule deck,
``rules/rings.drc``, in KLayout's DRC language. It holds five rules, and their
limits are the specification's, written once at the top of the deck.

.. list-table::
   :header-rows: 1

   * - Rule
     - Limit
     - Meaning
   * - RING.n
     -
     - every NMOS Activ lies inside the hole of a closed ptap ring
   * - RING.p
     -
     - every PMOS Activ lies inside the hole of a closed ntap ring in NWell
   * - RING.tie
     -
     - every ring touches a contact to its own rail
   * - RING.dist
     - 1.25 um
     - every point of a transistor's Activ lies within this distance of its ring
   * - DRAIN.space
     - 1.00 um
     - drain diffusions on different delay-chain nets are at least this far apart

How the deck sees a cell
------------------------

The deck sorts Activ (1/0) first. Activ under GatPoly belongs to a transistor,
because poly never crosses a ring, and all other Activ is a tie. A tie under
pSD and outside NWell is ptap, and a tie inside NWell without pSD is ntap.
Transistor Activ under pSD is PMOS, the rest NMOS. The source and drain
diffusions are the transistor Activ less its gates.

A ring is one merged ptap or ntap polygon, and it is closed when it has a hole.
Abutting cells draw their posts in the same place, so in a row their rings
merge into a ladder with one hole for each cell, and two rows that share a
rail share the outer bar. RING.n asks that every NMOS lie inside a ptap hole,
and RING.p that every PMOS lie inside an ntap hole that NWell covers. A ring
with one post removed, or cut by a slit of one grid step, has no hole, so its
transistors fail.

RING.tie finds each rail by its label. The Metal1 that carries the VSS text
(Metal1 8/25) is the VSS rail with everything drawn in one piece with it, such
as the post straps, and likewise for VDD. A ptap ring passes when a contact
lands on it under the VSS rail, and an ntap ring when one lands on it under the
VDD rail. The solid ties of TAP and FILL1 count as rings here, so this is the
rule that judges their ties, since they hold no transistor for the kit's LVS to
compare. A layout with no VSS or VDD label, or a label that lies on no Metal1,
stops the deck, because the rule can't be decided there.

RING.dist shrinks each hole by 1.25 um, and any transistor Activ left inside
the shrunk hole is too far from its ring. For a rectangular hole, which every
cell and every row of cells draws, this is exactly the distance to the nearest
ring edge. Where a ring corner juts into a hole, the deck cuts the shrunk hole
at 45 degrees around that corner (KLayout's ``diamond_limit``), so no point
farther than the limit is missed, and a point down to 0.71 times the limit
from the corner can be reported. The default square corner would pass points
up to 1.41 times the limit away. No cell or row draws such a hole today. The
deck also reports the farthest Activ point from its ring for NMOS and PMOS,
found by shrinking the holes in the same way in a bisection to 1 nm.

DRAIN.space limits the charge that one ion track can share between two stages
of the delay chain. A delay-chain net is the output of a DLYP_X1 stage. The
deck finds the Y label of every DLYP_X1 instance, wherever it is placed in the
hierarchy, probes the net under it and follows that net through Cont, Metal1,
the vias and the upper metals down to every source and drain diffusion on it.
The drains of each chain net are then checked against those of every other
chain net, inside a cell, between abutting cells and across a shared rail. A
drain of another cell counts too when it is wired to a chain net, and drains on
other nets, such as an inverter's output, are not checked. A DLYP_X1 without
its Y label stops the deck.

The rings bench
---------------

``kadelo/rings.py`` is the ``rings`` bench. It places every drawn cell alone
and every ordered pair of cells beside each other and across a shared VSS and
a shared VDD rail, each cell as drawn and mirrored, in one layout. With the
ten cells of step 2 that is 1210 arrangements, 4 um apart on a grid, so the
deck runs once. Every marker is counted for the arrangement whose
box holds it. Pairs cover every row, because a third cell between two others
only moves them apart. A finished layout, such as the routed block of step 2, is given
with ``--layout GDS TOP`` and gets a run of its own.

The bench prints one line for each rule and arrangement that has violations,
then these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``arrangements``
     - cells, pairs and finished layouts that the deck ran on
   * - ``farthest_nmos_um``, ``farthest_pmos_um``
     - farthest transistor Activ point from its ring
   * - ``chain_nets``
     - delay-chain nets found
   * - ``violations``
     - markers of all five rules, which the locked row ring_rules holds at 0

A missing or unreadable GDS, a cell without its VSS or VDD label, a deck that
can't be read or stops before its last line, a report that does not hold
exactly the five rules, and a figure missing from the deck's log each make the
bench exit with a message. signoff can't judge ring_rules yet, for the reason
in its ``tool:`` row in ``signoff/pending``, so ``make rings`` runs the bench
with ``--strict`` in ``make test`` and fails on any violation. The planted
fault ring_edge_pull raises the inner edge of DLYP_X1's ntap top bar to
5.51 um, so that its widest PMOS lies 1.255 um from the ring, and the same
bench must report RING.dist.

The cases
---------

``tests/cases/rings/cases.py`` draws the deck's cases from the layout generator
and the template numbers when the tests run, and ``tests/test_rings.py`` runs
the deck once on all of them. Each rule has a case just inside its limit,
which must pass, and one just outside, which must fire that rule and no other.

.. list-table::
   :header-rows: 1

   * - Case
     - Change
     - Side
     - Must fire
   * - as_drawn_CELL
     - every library cell as drawn
     - inside
     - nothing
   * - ptap_post_removed
     - INV_X1 without one ptap post (LVS passes it)
     - outside
     - RING.n
   * - ptap_post_slit
     - INV_X1 with a 0.005 um slit across one ptap post
     - outside
     - RING.n
   * - ntap_post_removed, ntap_post_slit
     - the same on the ntap ring
     - outside
     - RING.p
   * - ptap_one_contact
     - INV_X1 with one contact left on its ptap ring, at the top of a post
     - inside
     - nothing
   * - ptap_no_contact
     - INV_X1 with no contact on its ptap ring
     - outside
     - RING.tie
   * - fill_no_contact
     - FILL1 with no contact on its solid ptap tie
     - outside
     - RING.tie
   * - ntap_hole_1p245, ptap_hole_1p245
     - DLYP_X1 with a hole 2.49 um high, its middle 1.245 um from the ring
     - inside
     - nothing
   * - ntap_hole_1p255, ptap_hole_1p255
     - DLYP_X1 with a hole 2.51 um high, its middle 1.255 um from the ring
     - outside
     - RING.dist
   * - chain_drains_1p00
     - two DLYP_X1 with full-row output drains across a shared VSS rail
     - inside
     - nothing
   * - chain_drains_0p99
     - the same pair 0.01 um closer
     - outside
     - DRAIN.space
   * - inverter_drains_0p99
     - the same with INV_X1, whose output is no chain net
     - outside
     - nothing
   * - wired_drains_0p99
     - that INV_X1 pair, each output wired in Metal2 to a DLYP_X1 output
     - outside
     - DRAIN.space

One more case is drawn by ``tests/test_rings.py`` alone: an ntap ring whose
hole is an L, with a PMOS at most 1.0 um from the ring corner that juts into
the hole along each axis but up to 1.41 um from it diagonally.
RING.dist must fire on it, and a run of the deck with the default square
corner passed it.

The hole cases move the outer bar with its contacts and stretch the posts to
meet it, so the ring stays closed and tied through the post contacts. Only
DLYP_X1 can show RING.dist, because it is the one cell wide enough. In a
narrower cell the posts bound the distance (0.810 um in INV_X1). The shipped
DLYP_X1 keeps its output drains at the top of the NMOS row, 1.24 um apart across
a shared rail, so the DRAIN.space cases widen both output NMOS to the full row,
whose drains then lie exactly 1.00 um apart. The deck knows a chain stage by
its cell name, so in the case layout only the widened stage is called DLYP_X1,
and the drawn one of as_drawn_DLYP_X1 is checked for its chain net by the
bench's own run on the library. The limits that the cases sit around are read
from the deck.

RING.dist against the template
------------------------------

The PMOS hole of every cell runs from the top of the ntap middle bar
(``NTAP_MIDDLE_BAR``, 3.00 um) to the bottom of the ntap top bar
(``NTAP_TOP_BAR``, 5.31 um), so it is 2.31 um high, and its middle line lies at
4.155 um. DLYP_X1's base and branch PMOS (1.29 and 1.20 um wide, from the
row's bottom at 3.44 um) span that line, and their Activ starts at x = 4.27 um,
1.82 um from the inner edge of the right post, so on that line a point of
them lies (5.31 - 3.00) / 2 = 1.155 um from the ring. Likewise the NMOS hole runs from 0.15 um to 1.92 um, and the farthest NMOS
point lies (1.92 - 0.15) / 2 = 0.885 um from the ring. The deck reports 1.155 um
and 0.885 um for DLYP_X1 alone, and for INV_X1, whose posts stand 1.92 um
apart, 0.810 um for both, half the width of its hole. ``tests/test_rings.py``
works the same figures from the template and holds the deck's to them.
