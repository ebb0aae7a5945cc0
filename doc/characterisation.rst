Characterisation
================

Liberty for every cell comes from our own ngspice runs on the netlist that
``signoff extract`` writes (build/extracted/NAME.spice), with the same model
sections and OSDI modules that signoff loads. ``make characterise`` runs
char/char.tcl, which writes build/lib and the Verilog models with their specify
blocks into build/verilog. ``make views`` copies both into lib/ and verilog/,
and signoff compares the committed files with the rebuilt ones.

What each cell needs is stated in its cells/NAME/arcs.tcl: the arcs with the
input vectors that reach each starting state (or the step of a named sequence
where each edge is measured), the input pins, the leakage states and, for a
three-state output, the inputs that turn it off. The file also states the
number of transient runs a corner, and the characteriser stops if its plan
differs.

Method
------

- Corners are the locked ones that name a Liberty file: tt (1.20 V, 25 C) and
  ss (1.08 V, 125 C).
- Tables are 5 by 5: input slew 0.01, 0.05, 0.2, 0.5 and 1 ns, load 1, 5, 20, 50
  and 100 fF.
- Inputs are straight ramps. A table slew s is a full ramp of s / 0.6, so that
  s is the 20 % to 80 % time. Delays are taken at 50 %, transitions from 20 % to
  80 %.
- One ngspice process runs every table point of one arc edge at one corner,
  setting the sources with ``alter``. Each deck has ``set num_threads=1`` and
  loads the kit's OSDI modules itself with ``pre_osdi``. The number of
  parallel processes is JOBS, or else ``nproc --all``.
- A run's maximum time step is 10 ps, or the smaller step that the cell's
  arcs.tcl gives for the run's table load at that corner (``max_step tt {3.5 5
  10 10 10}``, in ps). Every output edge that an arc measures must span at least
  eight maximum steps from 20 % to 80 %, or the characteriser stops and names
  the point and the step it needs. Three-state disable edges, which the pull
  resistor sets, are not held to this. rodup_c2_1, rodup_wc2_1 and both plain
  buffers give smaller steps at 1 fF and 5 fF; rodup_ddc2_1, whose fastest edge
  takes 123 ps, keeps 10 ps.
- Where several starting states lead to the same edge, the slowest is kept,
  point by point.
- An arc measured in a deck of its own has the table's load on the output that
  it names and none on the cell's other outputs, so each copy of rodup_ddc2_1
  is characterised with its twin unloaded. A DD consumer loads both copies
  alike, and then the delays at the heavier loads are longer than the tables.
  In a run of the tt decks for the falls from Aa and Ba to Ya with Yb loaded
  like Ya (2026-12-21), they were 6 to 8 % longer than the tables at 100 fF,
  over the 5 % bar, and under 1 % longer at 5 fF, the datasheet's load. The
  arcs measured through a named sequence load every output (see below).
- The output of a three-state enable arc is held at the other rail through
  1 mS until the measured edge starts, as signoff does when it simulates the
  arc again.
- Every voltage probe in a deck is quoted (``v("le")``), because the control
  language reads some bare names as operators and ``v(le)`` is a syntax error.
  A log line with a syntax error fails the run.

Time step
---------

The steps in the arcs files were checked against a characterisation of the
whole library with a 1 ps maximum step in every run (``tclsh char/char.tcl
-noextract`` on a copy of char/ whose decks carry that step, on commit 16e6d11,
2026-12-21). Over the 3150 delay and transition points of each corner, the
Liberty written with these steps is within 1.58 ps of it at tt and 1.64 ps at
ss, at most 0.30 (tt) and 0.54 (ss) of the specification's 5 % or 2 ps. The
largest gaps are three-state disable delays of rodup_wc2_1 at 1 fF. The
driven output transitions are within 1.07 % at tt and 0.97 % at ss.

``char_c2_fastest_rise_converged`` in tests/test_char.tcl holds the fastest
edge of the library to the bar in a deck of its own: rodup_c2_1 with A held
high, B rising at the 0.01 ns slew and Y at 1 fF, at tt, simulated at a 1 ps
and a 0.5 ps step, which must agree within 0.1 ps, and the typical Liberty's
B to Y delay and rise transition at that point against the 0.5 ps figures.

Handshake sequences
-------------------

A PCHB stage moves several outputs after one input edge and holds its state
between edges, so its arcs are measured on one run through a named sequence of
steps (``sequence`` in arcs.tcl) at each table point, not one run per arc. Every
step that an arc names is measured in the same transient. Such a step moves
with the table's ramp and then waits the settle time, and every other step
moves with the 50 ps edge and waits the pause. Every output carries the table's
load, so an Le arc that follows R0 or R1 has that load on R0 or R1 as well.

A measured step waits its settle from three quarters of its ramp, since its
outputs follow the input's middle, and never ends before the ramp does. A step
has settled when every output ends it within 2 % of a rail, having crossed
mid-rail at most once, and the VDD and VSS currents stay below 2 uA over its
last 0.1 ns. A step that has not settled stops the characteriser with its name,
so a wait that is too short fails instead of cutting an edge or its energy
short (tests/test_char.tcl runs rodup_pchb_1 with 0.3 ns at 100 fF to show it).
A tail of 2 uA left at the end of a step carries about 1 fJ past it at the
heaviest load.

The settle and the pause are given in arcs.tcl for each corner and table load,
from the longest that any step of the sequence needed on the extracted netlist
with 7 % to spare. A step that settles sooner than the slowest carries its
share of the wait after its inputs in the sequence. The longest needs were
these (from the end of the ramp, at the fastest slew):

==============  ======  ==============  ==============
cell            corner  at 1 fF         at 100 fF
==============  ======  ==============  ==============
rodup_pchb_1    tt      0.79 ns         2.23 ns
rodup_pchb_1    ss      1.04 ns         3.35 ns
rodup_pchbt_1   tt      0.97 ns         2.96 ns
rodup_pchbt_1   ss      1.39 ns         4.29 ns
rodup_ddpchb_1  tt      1.57 ns         4.17 ns
rodup_ddpchb_1  ss      2.30 ns         6.30 ns
==============  ======  ==============  ==============

The rodup_ddpchb_1 figures come from its schematic, which stands in for the
extracted netlist until the cell's layout is built. The slowest step of that
cell is a reset at every load, because Le rises through the two series reset
pMOS of its checker and the weak keeper on the checked-in node. Every other
step waits its own share of the reset's wait, at most 0.96 of it.

Input pins of a cell whose arcs file gives a pause toggle with their ramp and
then wait the pause at 1 fF, because no output moves. The pin runs of every
cell pass the same settled check on their driven outputs, since a three-state
output floats while its inputs toggle.

The energy of a step is the energy from VDD over the step, less its leakage and
C x VDD^2 for every output that rose. The leakage is the mean power over the
quieter of the last 0.1 ns before the step and the last 0.1 ns of the step,
because a tail left in either window would count over the whole step. The
energy is taken once, by the first arc in arcs.tcl that the step serves,
because power tools add the internal power of every output that switches. The arcs files list the R0
and R1 arcs first, so the Le arcs that follow them carry no energy table, and
only the L0 and L1 arcs that raise Le alone carry one on Le.

Plain buffers
-------------

The statetable of rodup_pchb_1 and rodup_pchbt_1 gives R0, R1 and Le once the
production rules have settled after an input change, so every next state it
names is stable. Where that state depends on whether an output rail or Le
switches first (a token on one rail while the other rail is still high, which
no legal handshake reaches), the node is X. A statetable of single rule firings
instead makes signoff's liberty check read arcs of the passing states, such as
L0 rising to R1 falling, and report them missing.

Both cells have these arcs, all of type combinational and each measured in
every side state that the sequence passes (listed in the cell's arcs.tcl).
Where side states differ, the slowest is kept.

=======  ======  ========================  ========================
related  pin     rodup_pchb_1              rodup_pchbt_1
=======  ======  ========================  ========================
L0, L1   R0, R1  positive, rise            positive, rise
Re       R0, R1  positive, rise and fall   positive, rise and fall
RN       R0      positive, rise and fall   negative, rise and fall
RN       R1      positive, rise and fall   positive, fall
L0, L1   Le      negative, rise and fall   negative, rise and fall
Re       Le      negative, rise and fall   negative, rise and fall
RN       Le      negative, rise and fall   positive, rise and fall
=======  ======  ========================  ========================

A rise of R0 or R1 after Re is a token that waited for Re. Le rises after L0 or
L1 once the output is already neutral, and after Re once the input is. RN
rising is measured with a token already waiting on L (rodup_pchb_1) or with Re
low (rodup_pchbt_1), and RN falling enters reset from a held token.

These are left out, because no input edge of a legal handshake gives them:

- L0 to R1 and L1 to R0, and a falling L0 or L1 to R0 or R1 (an output rail falls
  only by precharge or reset).
- RN rising to a rising Le of rodup_pchb_1, whose Le is already high in reset,
  and RN rising to a rising R1 of rodup_pchbt_1, which leaves reset holding
  R0 with Le low.
- Both rails of L high together.

The characteriser states delays alone, so no recovery or removal of RN against
L0, L1 and Re is in the Liberty. RN must rise while L0, L1 and Re are steady, and
the environment must hold that.

DD buffer
---------

rodup_ddpchb_1 is measured through the plain buffer's handshake sequence with
both copies of every pair moving together, as signoff's legal pairs do. Each
plain arc becomes four, from each copy of its related pair to each output copy
(L0a and L0b to R0a and R0b, and so on), all measured in the same step of the
same run. The energy of a step goes to the first of them in arcs.tcl, as for
the plain buffers.

The statetable is the plain buffer's with both copies of L0, L1 and Re equal,
and with RN taken as RNa | RNb, because a reset acts only while both copies
are low. While the copies of L0, L1 or Re disagree out of reset, the next
state depends on checked-in nodes that the table does not hold, so the table
gives X there. The Verilog model is more definite: the plain buffer inside it
sees a pair move once both of its copies have moved (a C-element on each
pair), so a copy that moves alone changes no output, as the checkers make it.
The circuit differs from this in some illegal states. When the two copies of
L carry a token on different rails, for one, its input validity checker sees
both copies valid, while the model sees neither rail move. tests/test_ddpchb.tcl compares the model with the
extracted cell at tt and ss over handshakes of both values, one reset copy
low with a token held, and a token on one copy of L0 only.

Both copies of an input pair toggle together in one pin run, and each copy's
charge is taken from its own source. They share the energy from VDD equally,
since a legal input moves both, and the checker on that pair switches only
when both have moved.

Figures signoff does not simulate again
---------------------------------------

- Three-state disable arcs have a 100 kohm resistor from the output to the
  other rail. The delay runs from the input's 50 % point until the output has
  moved 10 % of the way from its starting level to that rail. The transition is
  the 20 % to 80 % time of the same movement, which is close to
  ln(4) x 100 kohm x (load + output capacitance).
- The capacitance of a three-state output is taken with the driver off, as the
  charge from a source that swings the output over the supply, divided by the
  swing.
- signoff's logic and arcs checks probe a port as ``v(le)`` unquoted, so they
  cannot run on rodup_pchb_1 or rodup_pchbt_1. tests/test_pchb.tcl compares the
  extracted buffers with their Verilog models instead, and tests/test_char.tcl
  simulates one table point of rodup_pchb_1 at tt in its own deck (L0 rising
  with the 50 ps slew into an empty buffer, 5 fF on every output). Its L0 to R0
  and L0 to Le delays and transitions must agree with the typical Liberty
  within 5 %, and the energy within 10 %.

Each is compared once with a hand calculation or a second simulation in
tests/test_char.tcl.

Other figures
-------------

- Pin capacitance is the charge drawn from the input source over its swing,
  with the output held, averaged over the five slews.
- Leakage is the mean power from every source, supply and inputs, in each
  state that arcs.tcl lists, and cell_leakage_power is their mean. It is taken
  over the last ns of a wait after the state's last vector, 2 ns unless
  arcs.tcl gives ``leakage_wait``. The plain buffers wait 10 ns, because a
  state reached through an output edge keeps a tail of a few nA for tens of ns.
  One state of rodup_pchbt_1 at ss read -4.1 nW 3 ns after its last vector,
  4.0 nW after 8 ns (the Liberty figure) and 3.2 nW after 60 ns, so that
  figure is still about a quarter above its value at 60 ns. A negative figure
  stops the run.
- rodup_ddpchb_1 holding a token on R0 or R1 has a longer tail. On its
  schematic at tt the R0 state read 450, 206, 137, 103 and 76 nW over the last
  ns before 2, 4, 6, 8 and 10 ns after its last vector, while the empty and
  reset states read about 2 nW throughout. Its Liberty figures for those two
  states (the 10 ns ones) and its cell_leakage_power are therefore far above
  the static leakage.
- Internal energy is the energy from VDD over the edge, less the quiescent
  power over the same time and, for a rising output, the load's C x VDD^2.

Cells with no logic
-------------------

A cell with no arcs.tcl is taken for a tap or fill cell. Its extracted netlist
must hold capacitors alone and its LEF class must be CORE SPACER or CORE
WELLTAP, or the characteriser stops. Its Liberty entry gives the area from the
LEF, zero leakage, since nothing in the netlist conducts at DC, dont_touch and
dont_use, is_filler_cell for a fill cell, and the two supply pins. Its Verilog
model is the module of cells/NAME/NAME.v with no specify block. signoff's
liberty check compares the area and pins, and no check simulates the leakage
again.

Run count
---------

Each cells/NAME/arcs.tcl states its runs a corner, and the characteriser prints
the whole plan as it starts (cells, corners, ngspice processes, transient runs
and workers). CI's log gives that line and the stage's wall time and
core-minutes on every landing. The library is 1394 transient runs in 72
ngspice processes at tt and ss: 1100 in 54 for rodup_c2_1, rodup_wc2_1 and
rodup_ddc2_1, and 49 a corner in 3 processes for each plain buffer and for
rodup_ddpchb_1.

On this machine, shared with other work (load average 1 to 4), with JOBS=2
and the extracted netlists, ``make characterise`` took 769 s wall and 22.7
core-minutes (user and system) for the whole library, and ``tclsh
char/char.tcl -noextract rodup_pchb_1 rodup_pchbt_1`` took 472 s wall and 13.4
core-minutes.

With the steps of the arcs files, ``tclsh char/char.tcl -noextract`` on the
library took 667 s wall and 25.1 core-minutes with JOBS=3. The same command on
commit 16e6d11, with a 10 ps step in every run, took 635 s and 23.7
core-minutes. The two ran at the same time on this machine (2026-12-21).

With rodup_ddpchb_1 on its schematic, ``tclsh char/char.tcl -noextract`` on
every cell took 2043 s wall and 59.8 core-minutes with JOBS=2 (load average
2 to 6). It measured every cell and then stopped at the Liberty writer, because
rodup_ddpchb_1 has no LEF yet to give its area.

DD buffer cost
--------------

rodup_ddpchb_1 alone takes about 35 core-minutes at tt and ss, against a
share of 10 that the library's 30 would allow, and we have not found a way to
bring it under that within this method (5 by 5 tables from 0.01 to 1 ns and
1 to 100 fF, a 10 ps maximum step at every load, one thread a run and the
settled check).
On its schematic, ``tclsh char/char.tcl -noextract rodup_ddpchb_1`` took
1179 s wall and 35.2 core-minutes with JOBS=2 (load average 1 to 2). It
measured every point and then stopped at the Liberty writer for want of a LEF.
Collecting the figures from the waveforms takes about one core-minute of that.

The time goes into the transients of the handshake sequence, and each of them
costs about four times what the plain buffer's does:

- A run is 2621 ns of simulated time over both corners: 950 and 1303 ns for the
  25 points of the sequence at tt and ss, 111 and 146 ns for the pin runs, and
  53 and 58 ns for the leakage states. The plain buffer needs 1812 ns.
- The 10 ps step gives about 100 time points to the ns, 270,000 in all.
- ngspice spends about 90 % of a point in device evaluation. In a run at tt it
  took 3.2 Newton iterations a point and about 2.2 ms an iteration for the 208
  devices (775 equations). The KLU solver took as long as the default one.
- Of the 950 ns of the sequence at tt, 154 ns are the ramps of the measured
  steps and the rest are the waits.

What has been done to shorten it:

- Every arc of a table point is measured in one run of the handshake sequence.
- Both copies of a pin pair toggle together in one run, so 20 pin runs a corner
  serve 8 inputs.
- Each step waits its own share of the slowest step's wait, from the longest
  need of that step over both corners, the five slews and the five loads, with
  7 % to spare. This took the sequence from 1032 to 950 ns at tt.

Loads side by side in one deck would cost more here, because every instance
is evaluated at every point for as long as the heaviest load needs. Chaining
the four pin pairs into one run a slew would save about 50 ns a corner, and
chaining the leakage states about 3 ns, which would not change the outcome.
