Routed block
============

The routed block is a DD join with a plain PCHB ring beside it. A two-level
tree of rodup_ddc2_1 joins four duplicated acknowledges, a rodup_c2_1 joins two
plain ones, and a rodup_wc2_1 holds the plain join's output from the tree's
checked-out pair. The ring is three dual-rail PCHB stages closed in a loop, one
rodup_pchbt_1 and two rodup_pchb_1, and holds one token. The block carries every
row cell of the library, so that signoff can judge the cells as a router and
the kit's decks see them. The netlist is written instance by instance in
block/ddjoin.v, because QDI logic is not synthesised.

Ports
-----

===================  =========  ===============================================
port                 direction  meaning
===================  =========  ===============================================
ack0a to ack3a,      input      four duplicated acknowledges, copy a and copy b
ack0b to ack3b
enable0, enable1     input      two plain acknowledges, low while the
                                duplicated ones are high
ring_reset_n         input      active-low reset of the ring
acka, ackb           output     the tree's checked-out pair
enable               output     the plain join, held by the keeper
ring_a0, ring_a1     output     the ring's channel out of ring_a
VDD, VSS             inout      supply, on the Metal4 straps
===================  =========  ===============================================

Instances
---------

===========  =============  ==================================  ==================
instance     cell           inputs                              outputs
===========  =============  ==================================  ==================
tree0        rodup_ddc2_1   ack0a, ack0b, ack1a, ack1b          pair0a, pair0b
tree1        rodup_ddc2_1   ack2a, ack2b, ack3a, ack3b          pair1a, pair1b
tree_top     rodup_ddc2_1   pair0a, pair0b, pair1a, pair1b      acka, ackb
plain        rodup_c2_1     enable0, enable1                    enable
keeper       rodup_wc2_1    acka, ackb                          enable
ring_a       rodup_pchbt_1  ring_c0, ring_c1, ring_a_enable,    ring_a0, ring_a1,
                            ring_reset_n                        ring_c_enable
ring_b       rodup_pchb_1   ring_a0, ring_a1, ring_b_enable,    ring_b0, ring_b1,
                            ring_reset_n                        ring_a_enable
ring_c       rodup_pchb_1   ring_b0, ring_b1, ring_c_enable,    ring_c0, ring_c1,
                            ring_reset_n                        ring_b_enable
===========  =============  ==================================  ==================

The inputs of a ring stage are L0, L1, Re and RN and its outputs R0, R1 and Le,
in that order. The channel out of each stage is named after it, and its
enable is the Le of the stage that follows.

Every input of every instance is driven by a pin or by another instance, and
every output reaches a pin or an input. The flow stops when it finds an input
that is open or on a net with no driver, or an output that nothing reads.

The keeper
----------

rodup_wc2_1 is an inverting weak C-element, so it pulls enable low once acka and
ackb are both high and high once both are low. We put it on the output of the
plain join because the two agree there. The environment lowers enable0 and
enable1 in the same handshake phase in which it raises the duplicated
acknowledges, so once both joins have settled enable is the complement of the
tree's output, which is the value the keeper pulls towards. The keeper therefore
never holds enable against its driver in a steady state.

Between the moment one join switches and the moment the other follows, the
keeper fights the output inverter of rodup_c2_1 and loses. Its three 0.15 um
nMOS in series and two 0.15 um pMOS in series are far weaker than that inverter,
which is stronger than the p stack that the keeper bench already holds to a
current ratio of at least 3. A keeper on a node that only it drives, or on a
node of the same polarity as the tree, would either leave a weak output pin or
fight a strong driver for the whole of every phase.

The plain ring
--------------

ring_a resets holding a token of value 0, and ring_b and ring_c reset empty,
so the ring holds exactly one token once ring_reset_n is released. The token
then goes round for as long as the supply is on. The ring bench simulates this
ring from block/ddjoin.v on the extracted cells, and doc/ring.rst gives its
method and figures. The outputs ring_a0 and ring_a1 bring the token channel to
pins, so that the ring can be watched from outside. Inside the ring every output
already has a reader in the next or the previous stage.

Floorplan and flow
------------------

``make block`` runs block/flow.tcl in OpenROAD and then streams the GDS, draws
a picture and writes the figures below, all into build/block. The flow takes
its steps from the section Routed block of the rodup architecture. The points
that the architecture leaves open are these.

- The die and core are sized from the cells' area for a utilisation of about
  50 %. The core origin lies on whole sites and whole rows, with a margin of ten
  sites on the left and right and one row at the bottom and top for the pins.
- Metal1 and Metal2 tracks come from the template's numbers block. Metal1's
  cross tracks follow Metal2's grid, so that Via1 falls on a Metal2 track.
- The pins are placed after a first global placement, so that they face their
  cells, and a second global placement follows.
- rodup_tap_1 is the end cap of every row, from tapcell. The cells carry their
  own taps, so tapcell places no taps inside a row.
- One fill cell of each size is placed fixed at the right end of the top row
  before placement. filler_placement fills the rest, and the flow then stops
  when any fill size is missing from the placed design.
- pdngen runs before placement and puts a Via1 to Via3 stack on the rail at
  every crossing of a Metal4 strap, inside cells as well, where the
  architecture asked for stacks only where no cell has Metal2 or Metal3. The
  template now keeps Metal2 rows and Metal3 off the tracks next to the rails,
  and signoff's routed check judges every placed cell against the stacks in
  the block's DRC.
- The flow stops on any violation in the detailed router's report, and on a
  missing report.
- Results are written to a work folder and moved into place only after every
  check has passed. A run starts by removing the results of the previous one,
  so a failed run leaves no database, DEF, GDS, picture or figures behind.
- Global placement takes no seed in this OpenROAD, and pin placement uses one
  only when it places at random, which the flow does not ask for. The detailed
  router runs on one thread with a fixed seed. Two runs gave the same DEF.

block/merge.py reads the DEF with the kit's LEF/DEF layer map and takes every
cell from its own GDS in build/gds. A cell with no GDS stops the merge, so no
cell is ever drawn from its LEF. The kit's map puts block pins on the drawing
datatype as well as the pin datatype, so the kit's decks see them as metal.

Figures
-------

The figures are generated by block/figures.tcl from the routed DEF and the
cells' LEF, and ``make views`` copies them here. Utilisation counts the logic
cells against the core area. Wire length is the centre-line length of the
routed signal paths, without the power grid.

.. include:: block_figures.rst

Limits of this version
----------------------

- The cells' LEF pins are the labelled Metal1 bars alone (Magic's ``lef write
  -pinonly``). Every other shape of a pin's net, its gate poly and the Metal2
  crossings of rodup_ddc2_1 among them, is an obstruction, so the router reaches
  a pin only on its bar. A denser block may find the bars short of access
  points, which this block does not show.
- signoff's routed check judges DRC and LVS of the whole block. Timing,
  antennas and density are not judged here.
