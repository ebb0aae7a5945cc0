Row template
============

Every rodup cell sits on one row template. It is taller than the kit's
sg13g2_stdcell rows because each cell carries its own well and substrate taps,
and because a DD cell needs a tap column between its two halves. The numbers
below are the ones that layout/template.tcl draws and that the kit's DRC passes
on every cell, alone and abutted in every flip. This page is the only place they
are given.

Site and rows
-------------

=============================  =========================================
item                           value
=============================  =========================================
height                         14 tracks of 0.42 um, 5.88 um
site                           rodup_core, 0.48 um by 5.88 um, SYMMETRY Y
cell width                     a whole number of sites
rows                           flipped in turn, sharing rails and NWell
=============================  =========================================

The site is defined in lef/rodup_site.lef. Cells are CLASS CORE with SYMMETRY X Y.

Rails and tracks
----------------

=============================  =========================================
item                           value
=============================  =========================================
Metal1 rails                   0.44 um wide, centred on the bottom (VSS)
                               and top (VDD) cell edges
Metal1 tracks                  horizontal, pitch 0.42 um, offset 0;
                               tracks 0 and 14 are the rails
Metal2 tracks                  vertical, pitch 0.48 um, offset 0.24 um
Metal3 tracks (DD cells)       horizontal, pitch 0.42 um, offset 0,
                               0.20 um wide
Via2                           0.20 um drawn, with 0.045 um of Metal2
                               and of Metal3 past it along each wire
rows inside a cell             horizontal Metal2 and Metal3, and their
                               vias, on tracks 2 to 12 only; Metal2 at
                               least 0.355 um and Metal3 at least
                               0.31 um from a rail centre
Metal2 and Metal3 at the sides at least 0.105 um from the cell edge
pins                           Metal1 bars at least 0.26 um tall, each
                               crossed by two Metal2 tracks with 0.145 um
                               of Metal1 on either side of the track centre
                               for a Via1 landing
Metal1 clearance at the sides  at least 0.09 um from the cell edge
=============================  =========================================

Pins are drawn as horizontal bars. A vertical wire in Metal1 is crossed by at
most one Metal2 track, so every input and output has a bar, in the middle region
between the two gate-contact rows or over a device band, where a router can drop
Via1 on two tracks.

Taps, strips and wells
----------------------

=============================  =========================================
item                           value (y from the bottom edge)
=============================  =========================================
VSS tap strip                  p+ active, 0.30 um, centred on y = 0,
                               one contact a site
VDD tap strip                  n+ active, 0.30 um, centred on y = 5.88,
                               one contact a site
middle p+ strip                y = 2.16 to 2.46 um
middle n+ strip                y = 2.94 to 3.24 um
tap column                     x = 0.19 to 0.44 um, p+ from the VSS strip
                               to the middle p+ strip, n+ from the middle
                               n+ strip to the VDD strip; no contacts of
                               its own
NWell                          y = 2.70 um to 0.39 um above the top edge,
                               0.24 um past each side edge
pSD                            as Magic writes it: 0.03 um around p+ taps,
                               0.18 um around p+ source and drain, 0.30 um
                               around pMOS gates, held 0.03 um off n+ taps
=============================  =========================================

The strips run the full width of every cell, so they join along a row. Every
cell but rodup_fill_1 has a tap column at its left edge. A DD cell adds one
between its halves and one at its right edge, so that the nMOS of each half sit
in a closed p+ ring and its pMOS in a closed n+ ring. In a plain cell the ring
closes on the column of the next cell in the row. No separate tap cells are
needed, and rodup_tap_1 serves as the end cap of every row.

The column is set 0.19 um in from the edge, not at the edge, because two cells
placed with their left edges together (one flipped) must keep their columns
0.21 um apart in Activ (Act.b) and their pSD 0.31 um apart (pSD.b).

Device bands and gate contacts
------------------------------

=============================  =========================================
item                           value
=============================  =========================================
nMOS band                      y = 0.48 to 1.68 um, devices drawn upward
                               from 0.48 um
pMOS band                      y = 3.72 to 5.40 um, devices drawn downward
                               from 5.40 um
nMOS gate contact row          contact centred on y = 1.90 um
pMOS gate contact row          contact centred on y = 3.48 um
poly                           never crosses a strip; n and p gates are
                               joined in Metal1
devices                        sg13_lv_nmos and sg13_lv_pmos, L = 0.13 um
=============================  =========================================

The bands sit 0.33 um from the rail strips. That is the pSD space to an nMOS gate
(pSD.j, 0.30 um) or the pSD enclosure of a pMOS gate (pSD.i, 0.30 um), plus the
0.03 um that pSD overhangs a p+ tap or stays off an n+ tap.

Lanes and risers
----------------

Cells drawn from diffusion chains (rodup_pchb_1 and rodup_pchbt_1) route in
Metal1 along named lanes and join the lanes and bands with Metal2 risers on
the vertical tracks. Lanes n1 and n2 pass over the nMOS band, so the nMOS
diffusions under them use short stacks of cuts at the rail (written ``:Nr`` in
a chain). Lanes p1 to p3 pass likewise over the pMOS band below its supply
cuts.

=============================  =========================================
lane                           y from the bottom edge (um)
=============================  =========================================
n1                             0.94 to 1.15
n2                             1.33 to 1.54
m1                             2.21 to 2.42
m2                             2.60 to 2.76
m3                             2.94 to 3.15
p1                             3.84 to 4.05
p2                             4.23 to 4.44
p3                             4.62 to 4.83
=============================  =========================================

Every lane but m2 is 0.21 um wide and takes a Via1 anywhere. m2 is 0.16 um
wide and takes a Via1 only where nothing runs on m1 or m3 beside it.

- A riser is Metal2 on a track with Via1 at each lane or pad it joins. Two
  risers on one track keep 0.21 um between their end caps (M2.b).
- A gate written ``NAME@`` in a chain has its gap grown so that its pad is
  centred on a track. Via1 then stacks on the n and p pads of the gate, and one
  riser joins them.
- A Metal1 landing for Via1 on a pad or a one-cut diffusion is at least
  0.09 um\ :sup:`2` (M1.d). Where it grows towards a rail it stays 0.22 um from
  the rail (M1.e, the rail being wider than 0.30 um).
- Pin bars lie on lanes and follow the pin rule above. A bar on a 0.21 um lane
  is grown to 0.26 um into the space beside it, or over the next lane where that
  lane carries the same net.
- The reset net of the buffers (RN or rst) passes under the C and staticizer
  columns in poly along m2, between the middle strips, because Metal1 there is
  taken by the columns. Poly still never crosses a strip.

Edge rules
----------

Cells abut in every flip, so what lies near each side edge must suit any
neighbour:

- On the left, nothing but the tap column comes closer than 0.65 um to the edge
  in Activ, and no gate closer than 0.77 um.
- On the right, n+ active stays at least 0.105 um from the edge.
- On the right, p+ source and drain stay at least 0.335 um from the edge and
  pMOS gates at least 0.455 um, so that the pSD of two cells placed right edge
  to right edge is 0.31 um apart.
- A DD cell has a column at its right edge too, the mirror of the left one, so
  its half b keeps the same distances from that edge as half a from the left.
- On the right, p+ tap active stays at least 0.185 um from the edge. pSD.b sets
  this figure once the pSD overhang of the tap is counted, because the tap's pSD
  must keep its space both from the column of the next cell and from a like tap
  in a flipped neighbour. 0.18 um is enough against a left edge only. Two taps
  at 0.18 um placed right edge to right edge leave their pSD 0.30 um apart,
  which the kit's deck flags.

Tap and fill cells
------------------

These cells hold no device. They carry the rails, rail strips, middle strips
and NWell of the template, so that strips and wells run unbroken along a row.

=============  =====  ==================  =====================================
cell           sites  LEF class           contents besides rails, strips, well
=============  =====  ==================  =====================================
rodup_tap_1    2      CORE WELLTAP        one tap body across the cell,
                                          contacted along its length
rodup_fill_1   1      CORE SPACER         nothing
rodup_fill_2   2      CORE SPACER         the left tap column
rodup_fill_4   4      CORE SPACER         the left tap column
rodup_fill_8   8      CORE SPACER         the left tap column
=============  =====  ==================  =====================================

rodup_fill_1 has no column because a column in each of two neighbouring one-site
cells would break pSD.b, and Act.b where one of them is flipped. The body of
rodup_tap_1 spans the cell with the column's inset from both edges, so the cell
is the same when flipped and either edge meets a neighbour as a left edge does.
Its p+ and n+ halves are contacted from the rail strips to the middle strips and
strapped to VSS and VDD in Metal1.

Crossings between halves
------------------------

The middle column of a DD cell is centred on the cell's middle, 0.25 um of
active in each strip and no contact outside the rail strips, so wires can cross
it anywhere between the rails. On the 0.42 um track grid it offers 11 Metal1
crossings and 11 horizontal Metal2 rows, on tracks 2 to 12. A 0.16 um Metal1
wire on track 1 or 13 lies 0.12 um from the rail, short of M1.b (0.18 um). The
block's power grid puts via stacks on the rails inside cells, which Metal2 on
track 1 or 13 would meet closer than M2.b (0.21 um). Each Metal2 row is covered
by OBS in the LEF, and no pin lies under one.

Where these are used up, a DD cell may join its halves on horizontal Metal3,
on tracks 2 to 12, reached from Metal2 through Via2. Pins stay on Metal1. The
block's router loses every Metal3 track that a cell covers, so we use Metal3
only for nets that Metal1 lanes and Metal2 rows cannot carry.

A net between two copies of a pair couples into both: 6.3 fF over 30 um on the
next track in Metal2 or Metal3, and still 1.9 fF two tracks away. With Ya and
Yb of rodup_ddc2_1 in neighbouring rows, 1.9 fF between them let a 1 pC strike
on Yb lift Ya past VDD/2 at ss while Ya was still settling, and the strike
bench counted four misses. Wherever both copies of a pair run at the same x,
the following band rule therefore holds in every layer that crosses (Metal1,
Metal2 and Metal3):

- the a copies keep to one band of tracks and the b copies to another;
- the bands are at least three track pitches apart, and no wire of any kind
  lies in the gap, so no net runs between the two copies of a pair;
- a supply wire on a track between the bands may stand in for the gap, and
  then it is the only wire between them;
- every wire at that x is a copy and lies in its own band.

The bands of a layer may change along the cell in stretches, so that a band
can take a track more beside a crowded contact. Elsewhere a half's own nets
may use every track from 2 to 12 of Metal3, the Metal2 rows over columns
without risers, and the Metal1 lanes. Each Metal3 band is covered by one
obstruction, which reaches halfway from the highest track of the lower band
in any stretch to the lowest track of the upper band, so that the router puts
no wire beside or between the copies either.

Every pin keeps two Metal2 tracks that reach either a free Metal3 track or the
cell's top or bottom edge without crossing a Metal2 row or the obstruction of a
Metal3 band.

=================  ==========  ==============  ==============  ==============
cell               nets        Metal1          Metal2          Metal3
                   joining     crossings       crossings       crossings
                   the halves  used            used            used
=================  ==========  ==============  ==============  ==============
rodup_ddc2_1       4           0               4 (y = 1.92,    0
                                               2.43, 2.94 and
                                               3.45 um)
rodup_ddpchb_1     18          0               0               8 (tracks 2
                                                               to 5 and 9 to
                                                               12) and a VSS
                                                               wire (6, 7)
=================  ==========  ==============  ==============  ==============

rodup_ddc2_1 crosses in Metal2 because its four nets run between verticals of
both halves that span the middle region, where a Metal1 row would cut them.
The rows carry _Ya, Ya, _Yb and Yb from bottom to top, off the track grid, and
predate the band rule. Its pins lie outside the rows' span or above them, so
Metal2 reaches every pin from above or below.

rodup_ddpchb_1
~~~~~~~~~~~~~~

Each half of rodup_ddpchb_1 is drawn from five sections of diffusion chains,
from its outer column to the middle column: valid (input and output validity
with their C-element inverters and keepers), enable (the NAND of _lv and _rv
and Le's inverter and staticizer), r0 and r1 (the evaluation and precharge
stacks of _R0 and _R1 with R0's and R1's inverters and staticizers), and the
cross section. The cross section holds every device whose gate is a copy of
the other half (the second device of each checker, the last device of each
keeper, and every reset device on the other reset copy), together with the
rest of its series stack. The reset devices in parallel with the evaluation
stacks move alone, and their two inner nets run to the cross section. A copy
of the other half therefore enters a half only as far as its cross section,
and the band rule applies only over the two cross sections and the middle
column between them.
`ddbuffer::check_sections` fails a build that puts such a gate in another
section.

The cross section starts with the two reset devices of the evaluation stacks,
so that their inner nets stop short of the middle column, and ends with Le's
pull-down stack, so that lna2 in the nMOS row and VDD in the pMOS row face
the middle column rather than the drain of a pair. The section order outside it was chosen from the 24
orders for the fewest nets over one x.

=============================  =========================================
item                           value
=============================  =========================================
width                          149 sites, 71.52 um
area                           420.54 um\ :sup:`2` (twice rodup_pchb_1
                               is 186.28 um\ :sup:`2`)
sections of half a, x (um)     valid 0.65 to 7.41, enable 7.62 to 11.12,
                               r0 11.33 to 15.85, r1 16.06 to 20.58,
                               cross 20.79 to 35.22
middle column                  active x = 35.635 to 35.885 um
nets over one x, half a        at most 15 outside the cross section, at
                               most 19 in it (the 18 copies and lna2)
=============================  =========================================

A net is counted over every x from its first terminal to its last, and the
pins are not counted. Outside the cross sections at most 15 nets pass one x,
against 11 Metal3 tracks and the Metal1 lanes. All 18 copies pass every x from
31.305 um (the first R0b gate in half a) to 40.215 um (the last R0a gate in
half b). With lna2 and lnb2 there are 19 wires from 34.05 to 35.07 um and from 36.45
to 37.47 um.

The least distance between drain diffusions of the two copies of a pair, taken
from the placement, is 5.02 um (Lea and Leb, nMOS). It is 6.12 um for _R0ia and
_R0ib and 10.74 um for R0a and R0b, and more for every other pair.

The Metal3 rows are drawn from the first terminal of each net to its last, on
the Metal2 tracks nearest those terminals. RNa and RNb take the outermost
tracks because every reset pair of both halves uses both.

======  ======  =====  ======  ===============
net     layer   track  y (um)  x (um)
======  ======  =====  ======  ===============
RNa     Metal3  2      0.84    12.24 to 50.16
_R1ia   Metal3  3      1.26    18.48 to 42.96
_R0ia   Metal3  4      1.68    13.68 to 40.56
Lea     Metal3  5      2.10    7.92 to 47.28
VSS     Metal3  6      2.52    20.43 to 35.76
VSS     Metal3  7      2.94    35.76 to 51.09
Leb     Metal3  9      3.78    24.24 to 63.60
_R0ib   Metal3  10     4.20    30.96 to 57.84
_R1ib   Metal3  11     4.62    28.56 to 53.04
RNb     Metal3  12     5.04    21.36 to 59.28
======  ======  =====  ======  ===============

The x values are via centres, and each row ends 0.145 um past them.

A VSS wire runs between the Metal3 bands in place of the empty gap. Its bands
are drawn in two stretches that meet at the middle of the cell:

==============  ========  ==========  ========
x (um)          a band    VSS track   b band
==============  ========  ==========  ========
0 to 35.76      2 to 5    6           7 to 12
35.76 to 71.52  2 to 6    7           8 to 12
==============  ========  ==========  ========

The wire steps from track 6 to 7 by a 0.20 um Metal3 jog at x = 35.76 um, over
the middle column. It reaches from the last VSS contact of the r1 section's
nMOS row in half a (x = 20.43 um), the nearest one outside the span where both
copies of a pair have terminals (21.195 to 50.325 um), to its mirror in half b
(x = 51.09 um). At each end a riser joins it to that contact: Via1 on track 2
(y = 0.84 um) on the contact's Metal1, Metal2 up to the VSS track, and Via2.
The two risers take the Metal2 column at their x from track 2 to the VSS
track, outside the cross sections.

Routes beside the middle column
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The middle of rodup_ddpchb_1 does not fit the template under the band rule. We
counted the routes that each layer offers where all 18 copies pass, with the a
bands below the b bands in every layer, so that no a wire runs over or under a
b wire. The other way round fails in the same way, with the halves exchanged.

===========  ======================  ======================  ===============
layer        a band                  b band                  routes
===========  ======================  ======================  ===============
Metal3       tracks 2 to k           tracks k + 3 to 12      9
Metal1       n1, n2, m1 and m2       p1, p2 and p3           7
             (or n1 and n2)          (or m3, p1, p2, p3)     (6)
Metal2 rows  tracks 2 to 4           tracks 10 to 12         where no riser
                                                             crosses
===========  ======================  ======================  ===============

The centres of m2 and p1 are 1.265 um apart, just over three pitches. A riser
up from an n pad ends 1.755 um above the bottom edge, so it leaves Metal2 rows
2 and 3 free, and a riser down from a p pad leaves rows 10 to 12 free. A riser
from a one-cut contact by the rail to the far band crosses every Metal2 row of
the near band.

At the fullest x, 34.05 to 35.07 um in half a, the 19 wires meet 9 Metal3
tracks, 7 Metal1 lanes (lna2 on n1) and four Metal2 rows (2, 3, 11 and 12)
beside the risers of the RNb and _enib pads, where these end on p1, so the
count fits there. It fails at the keeper drain _R0ia, which has a one-cut
contact in each row, at x = 32.07 um (p) and 32.55 um (n):

- The p contact reaches the a band only by a riser from y = 5.25 um. The pad
  contacts of R0a and RNa lie 0.125 and 0.095 um beside it, too close for
  Metal1 to pass down between them (M1.b, 0.18 um), and p1 to p3 carry b
  copies. The riser crosses every b row.
- The nine b copies then need six Metal3 tracks besides three lanes (five
  besides four), which leaves the a copies three (four) Metal3 tracks. They
  need every a lane and two (three) Metal2 rows that the riser must not cross,
  so the riser ends on the highest of those rows or above it.
- The n contact, one Metal2 pitch away, must join _R0ia from y = 0.63 um.
  Every way up crosses n1 or a Metal2 row that carries another a copy, or
  gives _R0ia a second route. The Metal3 split cannot change between the
  contacts either. A b copy would have to leave its Metal3 track and an a copy
  take the track freed on the one Metal2 track between them, two pitches apart
  at one x.

At x = 32.55 um there are therefore 17 routes for 18 copies, whichever way the
Metal1 lanes are split. Half b fails the same way at _R0ib, at x = 38.97 um (n)
and 39.45 um (p), where the riser of the n contact crosses every a row. lnb2
makes half b tighter still. It is a net of half b with both contacts in the n
row, under the a band, so each contact needs a riser through the a band.

The smallest change is a supply wire between the Metal3 bands, which the band
rule allows in place of the gap. It frees one track, so the a band can have
four tracks beside _R0ia and five beside _R0ib. The count at all four contacts
then comes to 18 routes for 18 copies, with _R0ia on Metal2 row 2 and _R0ib on
row 12. The supply wire must step by one track over the middle column and
needs its own riser where the count has room. Nothing is spare at these
contacts, so only a drawing can show that the rest of the middle fits.
Leaving the two reset copies out of the crossing (16 nets, a change of the
circuit) gives one spare route at each contact without the supply wire. Each
track added to the row height adds one Metal3 track and one Metal2 row, but a
taller row changes every cell.

cells/rodup_ddpchb_1/placement.tcl draws what exists, and ``make layouts``
writes it to build/rodup_ddpchb_1_placement, apart from the library's views.
What is drawn is the placement of both halves, the eight Metal3 rows and the
VSS wire of the tables above, with the wire's jog and its two risers.
`ddbuffer::check_bands` checks the bands of every layer by stretch, the VSS
wire over every span where the bands are closer than three pitches, and that
no other wire lies on its track there.

As drawn, the four contacts at the _R0 keeper drains carry 8 of the 18 copies
on Metal3 and the VSS wire between the bands:

=============  ===========  ===============  ===================
contact        x (um)       copies routed    Metal3 tracks free
=============  ===========  ===============  ===================
_R0ia, p       32.07        8 of 18          7 and 8 (b band)
_R0ia, n       32.55        8 of 18          7 and 8 (b band)
_R0ib, n       38.97        8 of 18          6 (a), 8 (b)
_R0ib, p       39.45        8 of 18          6 (a), 8 (b)
=============  ===========  ===============  ===================

The other ten copies (R0, R1, _lvi, _rvi and _eni of each half) have no route
at these contacts. Beside the two free Metal3 tracks, the seven Metal1 lanes
and the Metal2 rows are still unused there. The count above, 18 routes for
18 copies, assumes _R0ia on Metal2 row 2 and _R0ib on row 12, whereas the
drawn rows put them on Metal3 tracks 4 and 10, so the Metal3 rows may have to
change when the middle is drawn.

No riser, Via1 or Via2 of a crossing net is drawn, nor any Metal1 lane or
Metal2 row in the middle, nor the stubs at the outer edges of the cross
sections. The other ten crossing nets, the routing within each section, the
pins and the OBS over Metal2 rows are not drawn either. The cell therefore has
no pins and fails LVS. Its DRC through the scratch configuration
(`signoff run --only drc`) flags M1.c1 (172 markers) and M1.d (284 markers),
all at the gate pads and one-cut contacts that the routing would land on, and
no other rule, so the VSS wire, its jog and its risers add none. It is not in
the library's sign-off list, and the cell has no layout.tcl, so the keeper
bench measures it on its schematic.

Departures from the architecture
--------------------------------

- The tap column lies at x = 0.19 to 0.44 um rather than filling the first site,
  for the Act.b and pSD.b spacing given above.
- NWell reaches 0.39 um above the top edge and 0.24 um past the sides, and the
  device bands are as corrected by the design review (finding R3).
- A p+ tap stays at least 0.185 um from the right edge rather than 0.18 um, for
  the flipped neighbour given under the edge rules.
- DD cells may cross between their halves on Metal3 as well as on Metal1 and
  Metal2, where the architecture allows Metal2 only. rodup_ddpchb_1 has more
  nets over one x than Metal1 and Metal2 can carry beside its middle column.
- rodup_ddpchb_1 has 18 nets joining its halves, not 16: the 16 of the
  architecture and the two reset copies.
- The lanes of the chain-drawn cells are off the 0.42 um Metal1 grid. They are
  set by the cuts and the gate-contact rows instead, and a router reaches the
  pin bars on them from the Metal2 tracks, which they keep.
