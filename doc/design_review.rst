Design review
=============

We keep this table for the findings of the design review of the rodup architecture (R1 to R12), of a second review of the same document (S1 and S2), which was made by reading it with nothing simulated, of the review of its sections Routed block and Layout (B1 to B4), for a case found by a random strike run outside the project's lists (T1), for two cases found by simulation while the plain buffers were built (P1 and P2), for two cases found while rodup_ddpchb_1 was built (D1 and D2), and for a fault in the characterisation and two faults in its documents, found after they landed (C1 and C2). Each row gives a case that fails, its severity, the fix adopted in the architecture and the test or run that covers it. Where that test does not exist yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Finding and failing case
     - Severity
     - Fix adopted
     - Covered by
   * - R1
     - The inverting checker replaced an output inverter even where the plain gate had none, so every DD gate added an inversion. In rodup_ddpchb_1 the validity NORs become non-inverting and the enable loop has an even count. After reset Lea and Leb are both low with the stage empty, and the first handshake deadlocks.
     - high
     - A DD gate keeps the polarity of its plain gate. The checker is an inverting stack where it replaces an output inverter, and a full C-element after a single inverting stage. The PRS checker also searches for deadlock.
     - rodup_ddc2_1 follows the rule (its checkers replace the output inverter of the C-element, so Ya and Yb are non-inverting like Y of rodup_c2_1) and passes signoff's logic at four corners. rodup_ddpchb_1 follows it too. Its schematic matches its Verilog model through handshakes of both values and a reset at tt and ss (ddpchb_1_model_tt and ddpchb_1_model_ss in tests/test_ddpchb.tcl), and the reference runs of seu_ddpchb complete their handshakes at tt and ss. signoff's logic of rodup_ddpchb_1 waits for its layout, and the deadlock case for prs/check.tcl is not built yet, both listed in signoff/pending.
   * - R2
     - A middle tap column contacted along its length leaves room for 7 to 12 Metal1 wires. rodup_ddpchb_1 needs 16 nets across it, and the merge and split about 28.
     - high
     - Columns are contacted at their rail ends only. DD cells may cross the middle column on horizontal Metal2 under OBS. Each DD cell's crossing plan is drawn before its layout, and a change to the template goes through the design review.
     - signoff drc, abutment and lef pass on rodup_ddc2_1, whose four crossings run in Metal2 under OBS; the template document gives the crossing count. rodup_ddpchb_1 did not fit even with the column contacted at its ends only (rows D2 and M1 to M8), and is placed but not routed. The merge and split are not built yet. Both stand in signoff/pending.
   * - R3
     - The template as first planned broke the kit's rules in every cell. Both device bands sat 0.30 um from the rail tap strips where pSD.j (or pSD.i) plus the implant overhang needs 0.33 um, and NWell covered the VDD n+ strip by 0.16 um where NW.e needs 0.24 um.
     - high
     - The device bands were moved clear of the tap strips and NWell was extended past the top and side edges. The final values are given in the template document.
     - signoff drc and abutment on rodup_c2_1 and rodup_wc2_1.
   * - R4
     - With a 1.00 um p stack (two in series) against the three series 0.15 um nMOS of a keeper, the current ratio is 2.20 and the node settles 13.5 % below VDD at fs (1.08 V, -40 C). At tt the figures are 2.77 and 11.8 %. The plan asks for a ratio of 3 and at most 10 %.
     - high
     - Plain p stacks are 1.50 um wide, giving a ratio of about 3.3 and 8.6 % below VDD at fs. rodup_c2_1 uses this size.
     - Spec rows keeper_current_ratio and keeper_contention_pct at tt, ss, sf and fs, judged by signoff on the keeper bench (seu/keeper.tcl) over rodup_c2_1 and rodup_wc2_1. The least ratio is 3.28 and the largest distance 8.6 % of VDD, both at fs, in the keeper bench of this release's CI run.
   * - R5
     - The paper's 25 and 52 nodes compare an e1of4 PCHB carrying two bits with a duplicated dual-rail DDPCHB carrying one. A dual-rail rodup_pchb_1 has about 12 nodes, so a ratio against it would look far worse than the paper's 2.08 for reasons that have nothing to do with DD.
     - medium
     - rodup_pchb4 (e1of4, schematic and PRS) is the baseline against the paper, and rodup_pchb_1 gives the overhead per bit. Every ratio names its baseline.
     - Tests of prs/nodes.tcl and a line-by-line count of the rodup_pchb4 netlist. Not built yet, listed in signoff/pending.
   * - R6
     - With RNa and RNb on one net, a strike on its buffer (0.43 pC keeps it below VDD/2 for 0.28 ns at tt and 0.50 ns at ss) resets both halves of every DD cell. The ring reloads a token and ends with two tokens or deadlocks.
     - high
     - Each half has its own reset net and buffer. Every reset device is a series pair gated by both copies, so a reset acts only while both copies are asserted.
     - Every reset device of rodup_ddpchb_1 is such a pair. seu_ddpchb strikes RNa and RNb in each of its five phases, and in CI it runs on the schematic at tt and ss with no miss, because the cell's layout is not routed yet. The routed block does not hold rodup_ddpchb_1 yet, and the demonstrator with two reset nets is not built yet, both listed in signoff/pending.
   * - R7
     - A checker staticized from a checked-in node flips za when _za' is struck in the hold state. The keepers then disagree and never restore _za', so a clean cell behaves like the one-copy fault.
     - medium
     - Each checker is staticized from its own output through an inverter.
     - rodup_ddc2_1 staticizes each checker from its own output (Ya to Yai and back). seu_ddc2 strikes _Ya and _Yb in the hold phases and passes at tt and ss; the planted fault checker_one_copy must fail it. rodup_ddpchb_1 staticizes its five checkers the same way, and seu_ddpchb strikes its ten checked-in nodes in their hold phases with no miss on the schematic at tt and ss.
   * - R8
     - A PRS checker with no notion of weak rules sees interference and instability between every plain gate and its keeper, and a one-gate cycle through the keeper. It would reject every DD cell, and the two-gate ring fault could not pass on a clean copy.
     - medium
     - Keepers are declared as weak rules and left out of the interference, stability and cycle tests. The keeper bench judges them instead.
     - The rule files declare keepers and staticizers as weak (prs/read.tcl reads the flag), and the keeper bench checks that every weak rule of every cell has a row, the 32 of rodup_ddpchb_1 among them. The checker cases in tests/cases (a cell whose only short cycle is a keeper passes, the two-DD-gate ring fails) are not built yet, listed in signoff/pending.
   * - R9
     - The pair test struck the second copy 3 ns after the first. At ss a keeper needs about 2.6 to 3.2 ns to restore a node hit with 1 pC, so a clean cell could fail its own pair test.
     - medium
     - The two strikes were set 10 ns apart, and the keeper bench reports the restore time. A keeper of rodup_ddc2_1 then needed up to 3.36 ns at ss, so 10 ns was only 2.98 times the restore time. The gap is now 15 ns, given once in the pair list, which leaves room for the slower keepers of the PCHB family.
     - The keeper bench prints the restore time (restore_ns, until the node is back within 10 % of VDD of its rail) and pair_gap_ratio, the gap over the longest restore time of a keeper on the pair list's checked-in nodes. Our own spec row pair_gap_ratio holds it above 3 at every corner, and the bench stops when a gap is not more than three restore times. The pair test (seu_ddc2_pair at tt and ss) judges whether the cell recovers; with the keepers removed (the planted fault keeper_removed) it must fail.
   * - R10
     - A CI strike list of every node, phase and direction at three charges and two corners costs about 12,000 to 83,000 core-seconds for the central cells alone, 2.5 to 17 times its row in the budget table. Each strike fault would run the whole list again.
     - high
     - CI runs a fixed, counted list (checked-in and checked-out nodes and reset copies, in their holding phases, at 1 pC with a 10 ps step). The full list and the bisection move to ``make seu-study``, and the pair test has its own bench.
     - seu/lists/ddc2.txt states its run count (34 a corner) and the bench stops when it differs or passes a ceiling of 200; the pair bench has its own list of 4 runs. Each bench prints misses and runs, and CI prints every stage's wall time and core-minutes. The full list and bisection for the DD cells in ``make seu-study`` are not built yet, listed in signoff/pending.
   * - R11
     - Characterising every arc on 7 by 7 points takes about 11,200 transients, about 6,000 core-seconds for the central cells alone at a 10 ps step. That is more than the 12 minutes on eight cores set aside for it.
     - high
     - Tables are 5 by 5 with a 10 ps maximum step (smaller at light loads, row C1), small cells share one deck across several loads, counts are written per cell and the budget is in core-minutes.
     - Each cells/NAME/arcs.tcl states its run count, and char/char.tcl stops when its plan differs. CI prints the characterisation stage's wall time and core-minutes, and the characteriser prints its run count, whose figure for the library is given in the characterisation note.
   * - R12
     - The budget table added up to 58 minutes on eight cores and about 172 on two. OMP_NUM_THREADS=1 also makes ``nproc`` print 1, while this ngspice ignores the variable and runs two threads.
     - high
     - The budget is in core-minutes against two cores. Every ngspice deck contains ``set num_threads=1``, and the worker count comes from ``nproc --all`` or JOBS.
     - CI prints wall time, core-minutes and core count for every stage (.ci/run and scripts/stage). Every deck of the characteriser and the keeper bench sets ``num_threads=1``.
   * - S1
     - rodup_ddtinv_1 has no checkers and no reset, so its CI strike list is empty and seu_ddtinv_misses would pass for any circuit. A 1 pC strike on the nMOS drain at Z, with the driver off and an outside bus keeper holding Z high, would latch the wrong value.
     - high
     - The cell gets its own list: ENa, ENb, both enable-inverter outputs and Z, with the driver on and off, both values of A and a bus keeper attached. Every strike bench fails when its run count differs from the expected one.
     - seu_ddtinv_misses on that list, with its run count. Not built yet, listed in signoff/pending.
   * - S2
     - Every stage of a ring of three plain rodup_pchb_1 cells resets alike, so the ring holds no token (all empty) or deadlocks (all full). The plain comparison ring of the demonstrator never runs, and Table 1 cannot be measured.
     - high
     - rodup_pchbt_1, a plain buffer that resets holding a token of value 0, is added at build step 5. One is placed in the plain ring, and the rodup_pchb4 schematic ring is closed the same way.
     - The ring bench on the plain ring of the routed block, held by our spec rows ring_tokens, ring_cycles and ring_out_of_turn at tt and ss. In the spec run at commit 4cf6623 the extracted ring held one token and made 25 cycles at tt and 15 at ss, with no event out of turn.
   * - T1
     - A random strike run on the extracted rodup_ddc2_1, outside the project's lists, pulled _Yb up with 224 fC (4.9 ps rise, 56 ps fall) at tt while the outputs were rising. Yb rose, fell and rose again, where the run without the strike rises once. The CI list strikes only at phase midpoints, so it cannot see this.
     - high
     - None found yet. The struck checked-in node is a gate of both checkers, so the strike turns both checker stacks off while their outputs are between the rails, and the gate-to-drain coupling of the struck node kicks the outputs on. Each output is then held only by its staticizer, whose inverter has not switched yet, and the staticizer pulls the output back. Both copies can move together, and the environment may see a token that is withdrawn. A staticizer inverter of 0.74/1.12 um in place of 0.30/0.45 um was tried on a copy of the extracted netlist and did not close the window, so the cell is unchanged.
     - seu_ddc2_window (seu/lists/ddc2_window.txt, 130 runs a corner): each checked-in node is struck 50, 100, 200 and 400 ps after the trailing input edges and the output edges of a handshake, at 1 pC (10/250 ps) and 224 fC (4.9/56 ps), in both input orders, at tt and ss, and judged by the project's criterion. Our spec row seu_ddc2_window_misses holds it to none. In the CI run of this release it missed 16 of 128 strikes at tt (200 ps after the trailing input edge) and 6 of 128 at ss (400 ps after it), each while the outputs were in transition, and none after an output edge. These misses stand in signoff/pending.
   * - P1
     - A token buffer that resets with Le high, as rodup_pchb_1 does, loses its token in a ring of three. The next two stages both evaluate while the token stage still holds its output, so every stage holds a valid input and output, all three acknowledge and precharge together, and the ring is empty within its first lap (schematic run at tt, all rails neutral 2 ns after reset).
     - high
     - rodup_pchbt_1 resets with Le low, the state of a stage that has just evaluated, so the stage before it cannot evaluate until the token has moved on. Le is NOR(_en, rst) in place of NAND(_en, RN).
     - The ring bench on the block's plain ring at tt and ss (spec rows ring_tokens, ring_cycles and ring_out_of_turn), and the reset states of rodup_pchbt_1 against its Verilog model in tests/test_pchb.tcl.
   * - P2
     - One precharge stack of three 1.50 um pMOS in series (rst, Le, Re) on _R0 of rodup_pchbt_1 loses to the staticizer at fs: current ratio 2.17 and the node 13.6 % of VDD from the rail, in the keeper bench on the schematic.
     - medium
     - _R0 has two such stacks in parallel. The ratio on the schematic is then 4.3 at fs.
     - The keeper bench rows of rodup_pchbt_1 at tt, ss, sf and fs, held by keeper_current_ratio and keeper_contention_pct.
   * - D1
     - The keeper of _R0ia and _R1ia (two 0.15 um pMOS in series, gated by both checked-out copies) beat the evaluation stack of four 0.80 um nMOS (with the reset pair) at sf: current ratio 2.90, in the keeper bench on the schematic.
     - high
     - The ten evaluation nMOS of each precharged node of rodup_ddpchb_1 are 1.00 um wide. The ratio is 3.74 there, and the least over the cell 3.28 (fs) and 3.53 (sf).
     - The keeper bench rows of rodup_ddpchb_1 at tt, ss, sf and fs, held by keeper_current_ratio and keeper_contention_pct. The cell has no layout yet, so the bench measures its schematic.
   * - D2
     - rodup_ddpchb_1 could not be routed in the template. Its 18 nets that join the halves (the architecture's 16 and the two reset copies) cross the middle column in room enough, but beside it, over the device columns, a gate column joined in Metal1 leaves five Metal1 lanes and the risers few Metal2 rows. The best of 24 section orders put 20 nets over one x.
     - high
     - A review of its own (rows M1 to M8 below) let DD cells run horizontal Metal3 under OBS. With a cross section next to the middle column and the band rule of M1, the count still gives 17 routes for 18 copies at the keeper drain of _R0ia (and of _R0ib in half b). Not fixed: a supply wire between the Metal3 bands, two reset copies kept out of the crossing, or a taller row each need a review of their own.
     - The count in the template note's section on rodup_ddpchb_1, worked from the placement's coordinates and not a tested check. The placement is drawn by ``make layouts`` with its section and band checks, and stands in signoff/pending as the cell's row.
   * - B1
     - No step of the block flow placed rodup_tap_1, because every cell carries its own columns, and filler_placement fills gaps largest first, so a small fill size can drop out of the block after any placement change. signoff's routed check was planned to fail when a row cell is missing.
     - high
     - rodup_tap_1 is the end cap at both ends of every row. One fixed instance of each fill size is placed first, and the flow stops when a fill size is missing from its result.
     - The block holds every row cell (doc/block_figures.rst). The flow's fill check is tested with each size removed in turn (block_fill_each_size_missing). signoff's routed check only notes a missing cell that has no device, so the flow's check is the guard; this stands in signoff/pending as a tool row.
   * - B2
     - A one-site cell cannot carry the tap column. Two columns in neighbouring one-site cells leave pSD 0.17 um apart against pSD.b's 0.31 um, and a flipped neighbour leaves 0.08 um of Activ against Act.b's 0.21 um.
     - high
     - rodup_fill_1 has rails, strips and wells but no column, and rodup_tap_1 is two sites wide. The template note gives the least distance of a p+ tap from a cell edge. The kit's deck set it at 0.185 um (pSD.b with the 0.03 um pSD overhang of a tap), not the 0.18 um first planned, because two taps 0.18 um from facing right edges fail pSD.b.
     - signoff drc and abutment on the tap and fill cells in every pair and flip, and the routed block's DRC.
   * - B3
     - A chain procedure with two fixed gate pitches cannot place the PCHB family. rodup_c2_1 already uses five gaps, and a diffusion between a 0.60 um plain device and a 0.15 um keeper fails Cnt.c or Gat.d at the equal-width contacted gap.
     - medium
     - The procedure takes each gap from a rule table keyed by same or different net, contacted or not, and a step in width.
     - rodup::chain in layout/template.tcl, with its own tests in tests/test_chain.tcl on each gap case, both orders of each width step, a keeper with a step on both sides, the width limits and each garbled chain. rodup_pchb_1 and rodup_pchbt_1 are drawn with it and pass signoff drc, abutment, lvs and lef.
   * - B4
     - The CI budget line for drawn checks and routing had no measurement behind it. One kit DRC run costs 1.6 to 1.9 core-min, mostly fixed, and the finished library will have about 20 row cells.
     - medium
     - The line is set from a two-core measurement of the whole CI run at build step 4.
     - A two-core run of .ci/run on commit 892eb4c took 27.8 minutes in all, with at most 3.7 core-minutes for the drawn checks and the routed block. The CI budget note sets that line at 10 core-minutes from it, and CI prints every stage's core-minutes on each landing.
   * - C1
     - At 1 fF the 10 ps step lengthened rodup_c2_1's fastest edges by up to 1.8 ps, 0.88 of the bar.
     - low
     - Steps by load in arcs.tcl; edges under eight steps stop characterisation.
     - char_c2_fastest_rise_converged, char_edge_steps tests.
   * - C2
     - Documents omitted that a DD output's twin is unloaded in characterisation, and the ddc2 datasheet called one-copy strikes held off while outputs switch.
     - low
     - Both stated where readers look.
     - Documents only.

No requirement of the specification was eased in answer to a finding.

Review of Metal3 crossings in DD cells
--------------------------------------

Finding D2 proposed that DD cells may also run horizontal Metal3, on the kit's
Metal3 tracks, for the nets that join their halves, each wire covered by OBS and
the pins left on Metal1. One reviewer who had no part in the layout was given
the requirements, the rodup architecture, the template note, the first cells' LEF and the
failing case. The reviewer extracted wire pairs with Magic, ran slices through
the kit's KLayout deck and ran the block flow on copies of the LEF with Metal3
strips added.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Finding and failing case
     - Severity
     - Fix adopted
     - Covered by
   * - M1
     - A net on the track between the two copies of a pair couples into both, which no checker blocks. Over 30 um at the 0.42 um pitch Magic gives 6.28 fF to each neighbour in Metal3 (6.47 fF in Metal2). The router put a block net between two OBS strips of a DD cell.
     - high
     - Wherever both copies of a pair run at one x, the a copies and the b copies take separate bands of tracks in each layer, at least three pitches apart, with nothing in the gap. Each Metal3 band is covered by one OBS rectangle.
     - ddbuffer::check_bands, run whenever the placement of rodup_ddpchb_1 is drawn, and its tests in tests/test_ddbuffer.tcl (two and three pitches apart, both band orders, a net in the gap, a copy outside its band). No coupling is measured from an extracted netlist yet, because the cell is not routed (listed with the pair spacing in signoff/pending).
   * - M2
     - Track adjacency alone does not bound the coupling. Two tracks apart, Metal3 still couples 1.88 fF over 30 um, and one track aside of the other layer nearly as much as directly over it (0.37 against 0.40 fF).
     - high
     - The band rule of M1, stated as a gap in pitches.
     - As M1.
   * - M3
     - The block flow places via stacks at every crossing of a Metal4 strap with a rail, inside cells too. Metal2 on track 1 or 13 then lies 0.175 um from the stack's pad against M2.b (0.21 um), and the detailed router reports no violation, so only the routed DRC would see it.
     - high
     - Metal2 and Metal3 in cells, wires and via landings, keep to tracks 2 to 12, at least 0.355 um (Metal2) and 0.31 um (Metal3) from a rail centre, as template numbers. The block note states where the flow's stacks fall.
     - rodup::upper_clear and rodup::metal3_y with their tests in tests/test_chain.tcl (each rail and side, each layer).
   * - M4
     - A Metal3 terminal needs a drop through Metal2, which cuts every Metal2 row between its Metal3 track and its pad, so Metal3 tracks do not simply add to the Metal2 rows.
     - medium
     - The count of routes per x takes the drops into account.
     - The count in the template note's section on rodup_ddpchb_1, worked from the placement's coordinates and not a tested check.
   * - M5
     - With Metal3 blocked over DD cells the router reaches a pin only through Metal2 jogs. A trapped pin still routed in the reviewer's run, after 100 s of repair.
     - medium
     - Every pin keeps two Metal2 tracks that reach a free Metal3 track or the cell's top or bottom edge without crossing a Metal2 row or a Metal3 band.
     - Stated in the template note. Not checked yet, because no DD cell with Metal3 has pins.
   * - M6
     - The template note gave 13 Metal1 crossings and 13 Metal2 rows, where M1.b and M3 leave 11 of each, and the architecture counts 16 nets across rodup_ddpchb_1 without the two reset copies.
     - medium
     - The note gives 11 and 11, and lists 18 nets among its departures from the architecture.
     - The template note.
   * - M7
     - Metal3 ending 0.09 um from a side edge is 0.18 um from a mirrored neighbour's, and the kit's deck flags M3.b.
     - low
     - Metal2 and Metal3 stay at least 0.105 um from the side edges, a template number.
     - rodup::upper_clear and rodup::metal3_row with their tests (left and right edge, just inside and past).
   * - M8
     - Metal3 0.20 um wide needs 0.72 um of length (M3.d, 0.144 um2), and metal past a Via2 cut at a wire end.
     - low
     - Both are template numbers, used by rodup::metal3_row and rodup::via2.
     - template_metal3_row_least_area, template_metal3_row_too_short and the Via2 tests in tests/test_chain.tcl.

The reviewer found nothing wrong in signoff, and did not check antennas, the
kit's metal fill or a congestion run at the size of the demonstrator.
