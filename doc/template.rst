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

The two copies of a pair are kept apart in every layer that crosses. The a
copies run in one band of tracks and the b copies in another, with at least
three track pitches (or a supply wire) between the bands and no wire of any
kind in that gap, so no net runs between two copies of one pair. A net between
two copies couples into both: 6.3 fF over 30 um on the next track in Metal2 or
Metal3, and still 1.9 fF two tracks away. With Ya and Yb of rodup_ddc2_1 in
neighbouring rows, 1.9 fF between them let a 1 pC strike on Yb lift Ya past
VDD/2 at ss while Ya was still settling, and the strike bench counted four
misses. Each Metal3 band is covered by one obstruction, which reaches to the
middle of the gap, so that the router puts no wire beside or between the
copies either.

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
rodup_ddpchb_1     18          0               0               9 (tracks 2
                                                               to 5 and 8 to
                                                               12)
=================  ==========  ==============  ==============  ==============

rodup_ddc2_1 crosses in Metal2 because its four nets run between verticals of
both halves that span the middle region, where a Metal1 row would cut them.
The rows carry _Ya, Ya, _Yb and Yb from bottom to top, off the track grid, and
predate the band rule. Its pins lie outside the rows' span or above them, so
Metal2 reaches every pin from above or below.

Every one of the 18 nets of rodup_ddpchb_1 has terminals in both halves, so
each runs over the device columns next to the middle column unless its only
terminals in that half lie in the column itself. The placement of half a, in
each of the 24 orders of its four sections, puts at least 20 nets over one x.
At x = 27.15 um, in the enable section of half a, all 18 nets that join the
halves pass. Metal3 takes at most nine of them, on tracks 2 to 12 less the
gap between the bands. The other nine must pass that section in Metal1 or
Metal2, where a gate column with its n and p pads joined in Metal1 leaves only
the five lanes over the bands (n1, n2, p1, p2 and p3) and a Metal2 row leaves
no room for a riser along its length.

Its Metal3 rows are drawn from the first terminal of each net to its last, on
the Metal2 tracks nearest those terminals, as below. Band a takes tracks 2 to
5 and band b tracks 8 to 12.

======  ======  =====  ======  ===============
net     layer   track  y (um)  x (um)
======  ======  =====  ======  ===============
R1a     Metal3  2      0.84    1.20 to 59.28
_R1ia   Metal3  3      1.26    2.64 to 59.76
R0a     Metal3  4      1.68    8.88 to 53.52
_R0ia   Metal3  5      2.10    6.48 to 53.04
R1b     Metal3  8      3.36    3.60 to 61.68
_R1ib   Metal3  9      3.78    3.12 to 60.24
R0b     Metal3  10     4.20    9.36 to 54.00
_R0ib   Metal3  11     4.62    9.84 to 56.88
RNb     Metal3  12     5.04    5.04 to 58.32
======  ======  =====  ======  ===============

RNa, Lea, Leb, _enia, _enib, _lvia, _lvib, _rvia and _rvib have no route
yet. These nine routes, the risers from the terminals to the Metal3 rows and
the routing within each section are not drawn, so the cell has no pins and
does not pass DRC or LVS.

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
