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
                               0.20 um wide; tracks 1 to 13
Via2                           0.20 um drawn, with 0.045 um of Metal2
                               and of Metal3 past it along each wire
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
crossings (tracks 2 to 12). Tracks 1 and 13 are not used, because a 0.16 um
wire there lies 0.12 um from the rail, short of M1.b (0.18 um). At the same
pitch it offers 13 horizontal Metal2 rows, 11 of which take Via1. Each Metal2
row is covered by OBS in the LEF, and no pin lies under one.

Where these are used up, a DD cell may join its halves on horizontal Metal3,
on Metal3 tracks 1 to 13, reached from Metal2 through Via2. Tracks 0 and 14
lie on the cell edges, where a flipped neighbour has its own. Every Metal3
wire is covered by OBS on Metal3 in the LEF, so the block's router loses the
track over the wire's length. We therefore use Metal3 only for nets that Metal1
lanes and Metal2 rows cannot carry. Pins stay on Metal1.

The two copies of a pair never run in neighbouring tracks or rows of one
layer, nor directly above each other in the next layer. With Ya and Yb of
rodup_ddc2_1 in neighbouring rows, 1.9 fF between them let a 1 pC strike on
Yb lift Ya past VDD/2 at ss while Ya was still settling, and the strike bench
counted four misses.

=================  ==========  ==============  ==============  ==============
cell               nets        Metal1          Metal2          Metal3
                   joining     crossings       crossings       crossings
                   the halves  used            used            used
=================  ==========  ==============  ==============  ==============
rodup_ddc2_1       4           0               4 (y = 1.92,    0
                                               2.43, 2.94 and
                                               3.45 um)
rodup_ddpchb_1     18          0               0               13 (tracks 1
                                                               to 13)
=================  ==========  ==============  ==============  ==============

rodup_ddc2_1 crosses in Metal2 because its four nets run between verticals of
both halves that span the middle region, where a Metal1 row would cut them.
The rows carry _Ya, Ya, _Yb and Yb from bottom to top. Its pins lie outside
the rows' span or above them, so Metal2 reaches every pin from above or below.

rodup_ddpchb_1 needs Metal3 because every one of its 18 nets has terminals in
both halves, so each runs over the device columns next to the middle column
unless its only terminals in that half lie in the column itself. A gate column
there, its n and p pads joined in Metal1, lets only the five lanes over the
bands (n1, n2, p1, p2 and p3) pass in Metal1, and Metal2 rows cannot pass the
risers. The placement of half a, in each of the 24 orders of its four
sections, puts at least 20 nets over one x. At x = 27.15 um, in the enable
section of half a, all 18 nets that join the halves pass.

Its Metal3 rows are drawn from the first terminal of each net to its last, on
the Metal2 tracks nearest those terminals, as below.

======  ======  =====  ======  ===============
net     layer   track  y (um)  x (um)
======  ======  =====  ======  ===============
R1a     Metal3  1      0.42    1.20 to 59.28
_R1ia   Metal3  2      0.84    2.64 to 59.76
R1b     Metal3  3      1.26    3.60 to 61.68
_R1ib   Metal3  4      1.68    3.12 to 60.24
R0a     Metal3  5      2.10    8.88 to 53.52
_R0ia   Metal3  6      2.52    6.48 to 53.04
R0b     Metal3  7      2.94    9.36 to 54.00
_R0ib   Metal3  8      3.36    9.84 to 56.88
_lvia   Metal3  9      3.78    18.00 to 44.40
_rvia   Metal3  10     4.20    20.40 to 41.52
_lvib   Metal3  11     4.62    18.48 to 44.88
_rvib   Metal3  12     5.04    21.36 to 42.48
RNa     Metal3  13     5.46    4.56 to 57.84
======  ======  =====  ======  ===============

The copies of each pair lie two tracks apart. Every track is taken at the
middle column, so RNb, Lea, Leb, _enia and _enib must cross in Metal1 or
Metal2, and RNb, Lea and Leb must also pass over a validity section in a
Metal1 lane. These five routes, the risers from the terminals to the Metal3
rows and the routing within each section are not drawn yet, so the cell has no
pins and does not pass LVS.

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
- The lanes of the chain-drawn cells are off the 0.42 um Metal1 grid. They are
  set by the cuts and the gate-contact rows instead, and a router reaches the
  pin bars on them from the Metal2 tracks, which they keep.
