The row template
================

Every Kadelo cell is drawn on one row template, and every number of it lives in
``kadelo/template.py``. The generator, the LEF writer and the template probe
read the numbers from there, so a change is made in one place.

A cell is a whole number of ``KadeloSite`` sites, each 0.48 um wide and 5.46 um
tall. The height is 13 Metal1 tracks of 0.42 um, which is 1.68 um more than the
kit's own 3.78 um rows. The extra height pays for the guard rings: every NMOS
sits inside a ptap ring and every PMOS inside an ntap ring, and each ring has a
bar under its rail, a middle bar and two posts on the cell's sides.

.. figure:: pictures/INV_X1.png
   :width: 45%

   INV_X1 (4 sites, 10.48 um2), drawn from ``build/gds/INV_X1.gds`` by
   ``make pictures`` with KLayout and the kit's layer colours. VSS is at the
   bottom, VDD at the top, and the input A and output Y straps cross both
   middle bars in the centre.

Rows are flipped in the usual way, so neighbouring rows share a rail and the
bar under it.

Site, rails and tracks
----------------------

================================  =====================================================
Item                              Value
================================  =====================================================
Site                              ``KadeloSite``, 0.48 x 5.46 um, symmetry Y
Height                            13 tracks of 0.42 um = 5.46 um
Width                             a whole number of 0.48 um sites
Rails                             Metal1, 0.44 um wide, centred on the bottom (VSS) and
                                  top (VDD) edge, full cell width
Metal1 tracks                     horizontal, pitch 0.42 um, offset 0, signal tracks
                                  y = 0.84 to 4.62 um
Metal2 tracks                     vertical, pitch 0.48 um, offset 0.24 um (site centres)
Signal pins                       Metal1, each covering a Metal2 track over 0.21 um
                                  (a Via1 of 0.19 um with 0.01 um of Metal1 each side)
NWell                             y = 2.46 to 5.85 um, from 0.39 um left of the cell to
                                  0.39 um right of it
Device rows                       NMOS Activ in y = 0.50 to 1.48 um, PMOS Activ in
                                  y = 3.44 to 4.96 um
Gate contacts                     NMOS pads in y = 1.55 to 1.85 um, PMOS pads in
                                  y = 3.07 to 3.37 um
================================  =====================================================

No kit rule sets the rail width, the track pitches or the site width. They are
routing choices: the rails match the kit's, Metal1 tracks fit 13 to the row,
and Metal2 tracks sit on the site centres.

The vertical stack
------------------

The table gives the stack from the VSS rail upwards with the rule that sets
each edge. The margin is what the edge has to spare against that rule, for the
widest finger each row allows (0.98 um NMOS, 1.52 um PMOS).

===============  ==================================  =================================  ========
y (um)           Shape                               Set by                             Margin
===============  ==================================  =================================  ========
-0.15 to 0.15    ptap bottom bar, under VSS          pSD.j to the NMOS gates            0.02
0.50             NMOS Activ starts                   pSD.j, 0.30 from the bar's pSD      0.02
1.48             NMOS Activ ends                     Gat.d and Cnt.e to the gate pads   0
1.55 to 1.85     NMOS gate pads                      Gat.d, Cnt.e on both sides         0
1.92 to 2.22     ptap middle bar                     Gat.d below, NW.f above            0
2.46             NWell lower edge                    NW.f (0.24 from the ptap)          0
2.70 to 3.00     ntap middle bar                     NW.e (0.24 inside NWell)           0
3.07 to 3.37     PMOS gate pads                      Gat.d, Cnt.e on both sides         0
3.44             PMOS Activ starts                   Cnt.e                              0
3.10             PMOS pSD starts                     pSD.d1 below, pSD.i above          0.07, 0.04
4.96             PMOS Activ ends                     pSD.i to the pSD top               0.01
5.27             PMOS pSD ends                       pSD.d1 to the top bar, pSD.i       0.01, 0.01
5.31 to 5.61     ntap top bar, under VDD             pSD.d1 to the PMOS pSD             0.01
5.85             NWell upper edge                    NW.e to the top bar                0
===============  ==================================  =================================  ========

The NMOS row starts 0.50 um above the VSS rail, so drains in two rows that share
that rail are at least 1.00 um apart. Each device is aligned to its gate pads:
an NMOS ends at 1.48 um and a PMOS starts at 3.44 um, whatever its width. A
narrow device therefore leaves more room towards its rail.

Sideways
--------

The ring posts are 0.30 um wide and centred on the cell's sides, so two abutting
cells draw the same post in the same place and any cell abuts any other in every
flip. A post is exactly wide enough for a contact with 0.07 um of Activ on each
side (Cnt.c). Device Activ keeps 0.21 um from a post (Act.b), which also keeps
NMOS Activ 0.18 um from the post's pSD (pSD.d), so the first device column starts
0.36 um from the post's centre at the least. The PMOS pSD stops 0.18 um from a
post's centre, which is 0.03 um from the ntap (pSD.d1) and 0.18 um outside
Activ at its limit (pSD.c). The ptap pSD is the ring's Activ grown by 0.03 um
(pSD.c1), and NWell reaches 0.24 um past the ntap posts (NW.e).

A ring hole must be at least 0.21 um wide (Act.b), and a one-site ring leaves
only 0.18 um. One-site cells, FILL1 among them, therefore draw their ties solid,
with Activ from post to post. The middle bars are contacted only at the posts,
and the kit allows 6 um of tie Activ beyond a contact (LU.d, LU.d1), so posts may
stand at most 25 sites apart. The stick reader refuses more.

Rings and straps
----------------

The outer bars are contacted under their rails at every site centre. Each post
carries a column of contacts every 0.34 um, from its middle bar towards its
rail, stopping 0.18 um short of the bar contacts. A Metal1 strap of 0.16 um,
centred on the cell's side, joins those contacts to the rail, so both middle
bars are tied to their rails at every cell edge. The straps are part of the VDD
and VSS pins, and they reach 0.08 um past the cell's side, where a neighbour
draws the same strap.

The middle bars carry no Metal1 between the posts, because the gate and output
straps cross there. A signal strap keeps 0.18 um from the post straps (M1.b), so
it stands at least 0.26 um inside the cell.

Devices and straps
------------------

Poly never crosses a ring. A gate's poly runs from its endcap (0.18 um past the
Activ, Gat.c) to a pad in its row's gate band, and the pad's contact sits over
the diffusion column beside the gate. The contacts of the column under a pad
stop early enough to keep 0.18 um of Metal1 from the pad (M1.b): under an NMOS
pad no contact ends above 1.34 um, and under a PMOS pad none starts below
3.58 um. An NMOS narrower than 0.37 um would leave no room for a contact there,
so it sits at the bottom of its row instead of the top, and its poly runs up
past the Activ to the pad. Where such a device shares a column with one at the
top whose Activ it would not meet, every device of that diffusion strip sits
at the bottom, so that the column stays one piece. Where two devices share a diffusion column and one
adds Activ beside the other's poly (a wider device below a narrower one's
endcap, or a bottom device beside a top one), that gate stands 0.03 um further
off, so that its poly keeps 0.07 um from the other's Activ (Gat.d).

Each signal net gets one vertical Metal1 strap, in the column where it crosses
the middle bars (or, for a net in one row, its leftmost column). In INV_X1 the
gates of A and the drains of Y each line up in one column, so each net is a
single straight strap. A net whose metal stands in more than one column is
joined to its strap by a horizontal bar. The bar runs along the row's gate pad
band when the column is free there, and otherwise inside the device row, along
the ends of the contacts that face the middle bars. NAND2_X1 needs the second
kind: the pad of A sits over the NMOS output column, so that column joins the
output strap inside the NMOS row, under the pad. A stick can also give a net's
wiring itself, as DLYP_X1's does (below).

.. figure:: pictures/NAND2_X1.png
   :width: 55%

   NAND2_X1 (5 sites), drawn from ``build/gds/NAND2_X1.gds`` by
   ``make pictures``. B is on the left and A on the right, each a straight
   strap. Y leaves the NMOS stack on the right, turns left under the pad of A
   and crosses the middle bars in the centre, where it meets the drains of both
   PMOS.

TIEHL joins its nets along the pad bands. H leaves the PMOS row in the centre
and runs left along the PMOS pad band to the strap of its gates, and L does the
same to the right in the NMOS pad band.

The strap column is the leftmost one that holds the net in both rows, and
otherwise the leftmost column of the net that no other net's pad or contacts
occupy in either row. The generator stops the build, with the cell and the net
named, when no column qualifies (two nets that would have to cross), when a
bar would run into another net's metal, and when any two nets end up closer
than 0.18 um in Metal1. Each signal strap is widened, where needed, to cover
a Metal2 track with room for a Via1, and its label sits on that track. The
nearest track is taken unless the widened strap would come within 0.18 um of
another net, or leave a gap or notch under 0.18 um in its own net's Metal1,
and then the next nearest. A net with several vertical runs tries its longest
first. The build also stops where any net's own Metal1 leaves such a gap or
notch.

Routes and poly
---------------

DLYP_X1 has six nets that cross the middle bars (A, Y, B0, B1 and the select
outputs B0N and B1N) and two that join several columns of one row (the footer
node nf and the header node hf). In one layer of metal they would have to
cross, so its stick gives their wiring as routes, and two kinds of poly carry
the static code nets under the Metal1.

.. figure:: pictures/DLYP_X1.png
   :width: 90%

   DLYP_X1 (13 sites), drawn from ``build/gds/DLYP_X1.gds`` by
   ``make pictures``. From the left: the B1 select inverter, the B0 select
   inverter, the footer (NMOS) and header (PMOS) fingers, then the branch and
   base devices with the walls of Y and A. The B1 jumper runs between the
   middle bars, and B0N and B1N run in poly above the PMOS.

.. code-block:: yaml

   rows:
     n: B1N mns1> VSS | B0N mns0> VSS mn0< nf mn1a> VSS mn1b< nf mnx^ Y mna> VSS
     p: B1N mps1> VDD | B0N mps0> VDD mp0^ hf mp1a^ VDD mp1b^ hf mpx^ Y mpa> VDD
   routes:
     A: [16n 16p]
     B1: [2n 2p, 2t2 ~10t2 10n]
     B0N: [4n 4p 4hp1 ~7hp1]
     nf: [8n 8t3 12t3 12n]
     hf: [8p 8ppad 12ppad 12p]

A device written ``mnx^`` has no pad. Its poly joins, along the pad band, each
gate of the same net one diffusion column away, so mnx and mna share the pad of
mna, and the Metal1 of Y rises over their poly. Two gates with pads over the
same column (``mns0>`` and ``mn0<``) share one pad in the same way.

A route is a list of paths, each a string of points. A point is a column and a
level, and Metal1 joins neighbouring points in a straight run, up and down a
column or along a level. The levels are the net's contact or pad in a row
(``n``, ``p``), the pad bands (``npad``, ``ppad``), three Metal1 tracks between
the pad bands (``t1``, ``t2``, ``t3``) and two poly tracks above the PMOS
(``hp1``, ``hp2``). A point written ``~10t2`` is reached in poly. A poly run on
``t2`` lies between the middle bars and has a contact and a Metal1 landing at
each end, so other nets' Metal1 crosses it. A run on ``hp1`` or ``hp2`` lies
above PMOS of up to 0.45 um, under the VDD straps, and where it ends over a
pad-less gate, that gate's poly rises to meet it. A net with routes gets no
other wiring.

The footer node nf joins its two columns along ``t3``, over the pad of the B1
fingers between them. That pad reaches the jumper on ``t2`` below, which takes
B1 to its select inverter under nf, B0 and B0N. The header node hf joins its
columns along the PMOS pad band, where the B1N fingers have no pad, because
their poly rises to B1N's run on ``hp2``. A, Y and the footer and header
nodes stay in Metal1 and diffusion, and only the code nets, which are static
while the chain runs, pass through poly.

The pulse gates NAND2_X2 and NOR2_X2 need the same jumper. Each input of the
stacked side has two fingers, and they stand on both sides of the other
input's (B A A B), with the output between the two A fingers:

.. figure:: pictures/NAND2_X2.png
   :width: 60%

   NAND2_X2 (7 sites), drawn from ``build/gds/NAND2_X2.gds`` by
   ``make pictures``. The jumper of B runs across the cell between the middle
   bars, under the straps of A and Y, with a contact at each of B's three
   columns.

.. code-block:: yaml

   rows:
     n: VSS mnb1< ~x1 mna1< Y mna2^ ~x2 mnb2> VSS
     p: . . VDD mpa< Y mpb> VDD . .
   routes:
     B: [0n 0t2 ~6t2 ~8t2 8n, 6t2 6p]

A crosses the middle bars at column 2 and Y at column 4, so B runs from its
pad at column 0 in poly along ``t2`` under both straps, lands at column 6 to
rise to the PMOS pad, and goes on to its pad at column 8. NOR2_X2 is the same
with the rows exchanged. The two stacks share no diffusion, so each has its own
middle node (x1 and x2), in the netlist as in the layout.

The generator stops the build, with the cell and the net named, when a route
reaches a column where the net has no contact or pad, when a poly run ends on
another net's gate, comes within 0.07 um of Activ or within 0.18 um of another
net's poly, when the Metal1 landing of a jumper's contact comes within 0.18 um
of another net (the jumper has no room), and when a net's Metal1 and poly,
joined at their contacts, are in more than one piece.

Sticks
------

A stick (``cells/CELL/stick.yaml``) places the devices, and the netlist sizes
them. INV_X1's stick is:

.. code-block:: yaml

   sites: 4
   posts: [0, 4]
   origin: 0.54
   rows:
     n: VSS mn Y
     p: VDD mp Y

Each row is a string of columns, from left to right: a diffusion net, a device
(standing for its gate), ``|`` where the diffusion breaks, or ``.`` where the row
has nothing. A row that starts with ``|`` must be quoted in YAML. Column i of one
row stands above column i of the other, so the gates of one input and the
drains of one output line up for their straps. A net written ``~net`` gets no
contact, and a device written ``mn>`` puts its pad over the column on its right
instead of its left. ``origin`` is the left Activ edge of the first column in um
(default 0.36, the post limit). ``posts`` are site positions from 0 to the
width.

The reader compares the stick with the cell's CDL and stops the build with the
cell and the device named when a device or net is missing or extra, a device's
diffusions are not its drain and source, a finger is wider than its row, a gate
column holds no device, the width is not a whole number of sites, or posts leave
a ring hole under 0.21 um.

Confirmation with the kit's DRC
-------------------------------

Signoff runs the kit's DRC on every cell and on abutted pairs in every flip.
The template probe (``make probe``, ``kadelo/probe.py``) checks the numbers one
at a time. It draws a probe inverter whose devices fill both rows and stand at
the left post's limit, and moves a single template number just past the rule
that sets it. Every probe cell is placed in one flat layout, in a row with
25 um between neighbours, because the longest reach of a kit rule on our layers
is 20 um (LU.a and LU.b). The kit's KLayout DRC runs once on that layout, and
each violation counts for the probe whose box (its cell grown by 1 um) holds it.
A violation in no box or across a box's edge stops the probe, because it would
mean that one probe reached into another. Every probe made its rule fire, and
the unchanged probe cell and a 25-site tap were clean; reports/template_probe.md
lists each probe with the rules it fired. Each probe moved its number by the
margin in the stack table plus one grid step of 0.005 um.

Changes from the plan
---------------------

No number of the plan's template table had to change. The kit's DRC and
signoff's drawn checks passed on INV_X1, NAND2_X1, DLYP_X1, TIEHL, TAP and
FILL1 as drawn to it. The generator needed a few numbers that the table does not give,
and they were added to the template module:

==========================  ========  ==================================================
Number                      Value     Reason
==========================  ========  ==================================================
``PMOS_PSD``                3.10,     pSD.d1 (0.03) to both ntap bars and pSD.i (0.30)
                            5.27 um   to the widest PMOS gate
``PMOS_PSD_INSET``          0.18 um   pSD.d1 to the ntap posts, pSD.c to Activ at its limit
``PTAP_PSD_ENCLOSURE``      0.03 um   pSD.c1
``NWELL_TOP``               5.85 um   NW.e above the ntap top bar
``NWELL_TIE_ENCLOSURE``     0.24 um   NW.e beside the ntap posts
``TIE_REACH``               6.0 um    LU.d and LU.d1, for the spacing of posts
``POLY_TO_ACTIV``           0.07 um   Gat.d, for a gate beside a neighbour's Activ
``NMOS_TOP_MIN``            0.37 um   a contact under an NMOS gate pad's strap (M1.b)
``CHANNEL_TRACKS``          2.01,     M1.b from the pad metal and from each other, with
                            2.38,     t2 (0.16 um) centred between the middle bars
                            2.72 um
``JUMPER_POLY``             2.31 to   Gat.d to both middle bars, Cnt.d around a contact
                            2.61 um   on t2
``HIGH_POLY``               4.25,     Gat.b above the gate ends of 0.45 um PMOS and
                            4.73 um   between the two runs, each 0.30 um tall
==========================  ========  ==================================================
