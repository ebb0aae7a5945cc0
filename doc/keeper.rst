Keeper bench
============

Every node that a keeper or staticizer holds is fought by a stack of its own
cell, and the stack must win. seu/keeper.tcl measures each fight on the
extracted netlist at every corner, from the rows of seu/keeper_nodes.txt. A row
gives the cell, the held node, the kind (keeper or staticizer), the sense of the
fight, and the levels of the ports and of any inner net for two states: the
stack asserted against the holding device, and the stack released. Before any
deck runs, the bench checks every row against the cell's production rules. The
weak rule must oppose the stack while asserted, its gates must keep their
levels in the release state, and no strong rule on the node may fire there.
Every weak rule of every cell must have a row in each sense.

Figures
-------

=================  =============================================================
figure             meaning
=================  =============================================================
current_ratio      least ratio of the stack's current to the holding device's,
                   with the node at VDD/2
contention_pct     largest distance of the free node from its rail while the
                   stack holds it against the keeper, in % of VDD
restore_ns         longest time a keeper needs to bring a checked-in node back
                   within 10 % of VDD of its rail after a 1 pC strike
pair_gap_ratio     gap of the pair test over restore_ns
runs               ngspice runs
=================  =============================================================

Our spec rows hold current_ratio at 3 or more, contention_pct at 10 or less and
pair_gap_ratio above 3, at tt, ss, sf and fs. pair_gap_ratio takes the longest
restore time of any keeper in the library, not only of the cell with the pair
test, so a cell without a pair test of its own (rodup_ddpchb_1) still restores
within a third of the gap.

Static fights
-------------

Each row is placed three times in one operating point: the node forced to VDD/2
with the stack asserted, the same with the stack released, and the node free
with the stack asserted. The stack's current is the difference of the first two
(superposition), the keeper's current is the second, and the free copy gives
the contention level. A keeper cell has no stack of its own, so its rows are
fought by a drawn copy of the rodup_c2_1 stack, measured directly, and the two
methods must agree within 1 %.

A fight is DC, so each copy holds only the devices whose channels reach the held
node, cut from the extracted cell. Every gate of those devices that no port or
forced net sets is tied to the level that the cell's rules settle to from the
row's levels, and a gate the rules leave open stops the bench. A full instance
of rodup_ddpchb_1 costs about 0.8 s of parameter expansion alone, and the three
copies of its 32 rows made one operating point run for minutes. The cut part
gives the same current as a full instance within 1 %
(keeper_part_against_full_cell in tests/test_keeper.tcl).

Restore time
------------

Keeper rows are struck once more on a full instance in the release state, with
1 pC (10 ps rise, 250 ps fall) towards the other rail, because the restore time
depends on every gate that the node drives. The run lasts 8 ns after the strike.
A node that is not back by then is reported as not restored, with 8 ns as its
restore time, which already fails pair_gap_ratio against the 15 ns gap.
