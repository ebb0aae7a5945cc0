Characterisation
================

Liberty for every cell comes from our own ngspice runs on the netlist that
``signoff extract`` writes (build/extracted/NAME.spice), with the same model
sections and OSDI modules that signoff loads. ``make characterise`` runs
char/char.tcl, which writes build/lib and the Verilog models with their specify
blocks into build/verilog. ``make views`` copies both into lib/ and verilog/,
and signoff compares the committed files with the rebuilt ones.

What each cell needs is stated in its cells/NAME/arcs.tcl: the arcs with the
input vectors that reach each starting state, the input pins, the leakage
states and, for a three-state output, the inputs that turn it off. The file also
states the number of transient runs a corner, and the characteriser stops if
its plan differs.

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
  setting the sources with ``alter``. Each deck has ``set num_threads=1``, loads
  the kit's OSDI modules itself with ``pre_osdi`` and has a 10 ps maximum
  step. The number of parallel processes is JOBS, or else ``nproc --all``.
- Where several starting states lead to the same edge, the slowest is kept,
  point by point.
- The output of a three-state enable arc is held at the other rail through
  1 mS until the measured edge starts, as signoff does when it simulates the
  arc again.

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

Both are compared once with a hand calculation or a second simulation in
tests/test_char.tcl.

Other figures
-------------

- Pin capacitance is the charge drawn from the input source over its swing,
  with the output held, averaged over the five slews.
- Leakage is the mean power from every source, supply and inputs, in each
  state that arcs.tcl lists, and cell_leakage_power is their mean.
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
core-minutes on every landing. In the CI run of this release the library was
1100 transient runs in 54 ngspice processes, for rodup_c2_1, rodup_wc2_1 and
rodup_ddc2_1 at tt and ss.
