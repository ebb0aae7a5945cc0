Node counts
===========

The soft-error-tolerant QDI paper sizes its DD buffer by the number of nodes,
25 for an e1of4 PCHB and 52 for the DD PCHB in its Table 1. The two do not carry
the same data. The e1of4 PCHB moves two bits on four rails, and the DD PCHB one
bit on a duplicated dual-rail channel, also four rails. We therefore count our
own netlists against two baselines. rodup_pchb4, the plain e1of4 PCHB, is the
baseline for a comparison with the paper. rodup_pchb_1, the plain dual-rail
PCHB, gives the overhead per bit.

What we count
-------------

- A node is a net that is a port of the cell or reaches a transistor gate.
- Nets are all the nets of the subcircuit, so they add the inner nets of the
  series stacks, which reach only drains and sources.
- VDD and VSS are left out of both.
- Names compare without case, as in SPICE.

The counts come from the schematic netlists in cells/, never from extraction.
Each figure below is the output of ``tclsh prs/nodes.tcl NETLIST CELL``, written
into the table. For rodup_pchb4 that is::

    tclsh prs/nodes.tcl cells/rodup_pchb4/rodup_pchb4.spice rodup_pchb4

The unit tests compare the count of rodup_pchb4 with a second count, made by
reading the netlist one line at a time.

Counts
------

==================  ========  ======  =====  ===========  ================================
circuit             data      nodes   nets   transistors  source
==================  ========  ======  =====  ===========  ================================
e1of4 PCHB          2 bits    25      --     --           the paper, Table 1
e1of4 DD PCHB       1 bit     52      --     --           the paper, Table 1
rodup_pchb4         2 bits    19      59     87           our schematic
rodup_pchb4t        2 bits    19      59     87           our schematic, resets with a token
rodup_pchb_1        1 bit     12      36     51           our schematic
rodup_pchbt_1       1 bit     13      40     57           our schematic, resets with a token
rodup_ddpchb_1      1 bit     38      138    208          our schematic
==================  ========  ======  =====  ===========  ================================

The 12 nodes of rodup_pchb_1 are its 7 signal ports, the precharged nodes _R0
and _R1, the validity nodes _lv and _rv and the acknowledge node _en. Its reset
acts through RN directly, so it has no rst node. rodup_pchbt_1 adds rst, which
pulls _R0 low in reset, and a second precharge stack on _R0.

The 19 nodes of rodup_pchb4 are its 11 signal ports (L0 to L3, Le, R0 to R3,
Re and RN), the four precharged nodes _R0 to _R3, the two validity nodes _lv
and _rv, the inner node _Le of the acknowledge C-element, and rst, the inverted
reset. Without the reset it would have 17.

Ratios
------

==============================================  ==========================  =====
ratio                                           baseline                    value
==============================================  ==========================  =====
rodup_pchb4 nodes over the paper's              the paper's e1of4 PCHB      0.76
the paper's DD PCHB nodes over its PCHB         the paper's e1of4 PCHB      2.08
rodup_ddpchb_1 nodes over rodup_pchb4           rodup_pchb4                 2.00
rodup_pchb4 nodes over rodup_pchb_1             rodup_pchb_1, one bit       1.58
rodup_ddpchb_1 nodes over rodup_pchb_1          rodup_pchb_1, per bit       3.17
==============================================  ==========================  =====

Our plain e1of4 buffer has 6 fewer nodes than the paper's. The paper's circuit
figure did not survive the text conversion, so we cannot tell which of its nets
make up the 25. Its validity may be a gate tree rather than our single 4-input
NOR on each side, and its count may or may not include a reset.

The 38 nodes of rodup_ddpchb_1 are its 14 signal ports and 24 inner nodes. Each
half has the checked-in nodes _lvi, _rvi, _eni, _R0i and _R1i, the checked-out
validity nodes _lv and _rv (Le, R0 and R1 are ports), the inner nodes lvc and
rvc of the two full C-element checkers, and the outputs Lei, R0i and R1i of the
inverters that staticize the checkers Le, R0 and R1 from their own outputs.
Without those inverters it would have 32 nodes, and without the checkers'
inner nodes as well 28, a ratio of 1.47 over rodup_pchb4. The paper's 52 over
25 (2.08) and our 38 over 19 (2.00) are close, but since the paper's netlist is
not available the agreement may be partly chance. Per bit, against the plain
dual-rail buffer, the overhead is 3.17 in nodes and 4.08 in transistors.

Ring rate
---------

Our version of the paper's Table 1 also gives the cycle rate of a ring of three
buffers holding one token. The first figure is that of the plain ring of the
routed block, one rodup_pchbt_1 and two rodup_pchb_1, simulated at transistor
level on the extracted cells by the ring bench (doc/ring.rst). The period is
the time the token takes for one lap of the three stages.

==========  ======  ==========  =======  ==============================================
ring        corner  period      rate     source
==========  ======  ==========  =======  ==============================================
plain       tt      2.8552 ns   350 MHz  ring bench, signoff spec run at commit 4cf6623 and the CI run of fde1709
plain       ss      4.5911 ns   218 MHz  ring bench, signoff spec run at commit 4cf6623 and the CI run of fde1709
DD          tt, ss  --          --       not built yet
==========  ======  ==========  =======  ==============================================

The same plain ring on the schematic netlists laps in 2.21 ns at tt.
