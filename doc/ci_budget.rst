CI budget
=========

CI must end within 60 minutes on a machine with two cores, so the budget is
kept in core-minutes of parallel work and minutes of serial work. Every stage of
``make check`` prints its wall time and core-minutes, so each landing measures
it again.

Measured run
------------

The figures below come from ``bash .ci/run`` on two clean clones of commit
f45ea4f (build step 5 in part: the plain buffers, and rodup_ddpchb_1 with its
keeper rows and strike bench on the schematic, its layout placed but not
routed), with an empty HOME and CI=true, run at the same time. The two-core run
was held to two cores with ``taskset -c 0,1`` and JOBS=2, and the other run to
six cores with ``taskset -c 2-7``. The two runs shared the machine, so both are
upper figures.

==================  ===================  ===================  ==============
stage               two cores, wall      six cores, wall      core-minutes
==================  ===================  ===================  ==============
layouts             9 s                  8 s                  0.1
characterisation    948 s                539 s                26.8 to 28.1
block               132 s                106 s                1.8 to 2.2
unit tests          277 s                289 s                4.6 to 4.8
schematic benches   410 s                437 s                12.5 to 13.5
signoff             1484 s               754 s                45.8 to 47.1
total               3260 s (54.3 min)    2133 s (35.6 min)
==================  ===================  ===================  ==============

Within signoff on two cores the spec check, with the keeper, strike and ring
benches, took 1174 s. The keeper bench took about 11 core-minutes over its four
corners, most of it in the restore strikes on the full instances of
rodup_ddpchb_1, and seu_ddc2_window about 17. The logic and arcs checks (1225
and 1258 s) include the decks on the two plain buffers that fail at once,
because signoff probes their port Le as v(le); those stand in the pending list.
The faults took 223 s. The two-core run leaves less than six minutes of CI's 60,
so the next cell needs a cheaper bench or characterisation method, or a budget
that moves work out of CI, before it lands.

The run before, on commit fde1709 with the plain buffers and without
rodup_ddpchb_1, took 37.6 minutes on two cores (signoff 1084 s, of which the
spec check 779 s) and 26.1 on six.

The earlier two-core run, on commit 892eb4c at build step 4, took 27.8 minutes:
characterisation 472 s (11.9 core-minutes) and signoff 1081 s.

Budget
------

==========================================================  ===============
step                                                        budget
==========================================================  ===============
unit tests, Magic layouts, GDS and LEF, signoff extract     5 min serial
routed block, place and route and merge                     5 min serial
characterisation, two corners, whole library                30 core-min
signoff run: drawn checks and routing                       10 core-min
signoff run: logic at four corners, liberty, arcs           15 core-min
signoff run: strike, keeper and ring benches                20 core-min
signoff run: faults                                         10 core-min
schematic benches (signoff sim on unrouted cells)           15 core-min
total                                                       10 min serial + 100 core-min
==========================================================  ===============

The line for drawn checks and routing was set from the build-step-4 run, where
it took at most 3.7 core-minutes for eight row cells. In the run above it took
at most 4.8 core-minutes (drc, routed and abutment) for ten. The kit's DRC costs a few
seconds a cell and the abutment check is bounded at 500 junctions, so about
twenty row cells and a larger block are expected to stay near 8 core-minutes.
The benches' line is 20 core-minutes, not 15, because seu_ddc2_window alone
takes about 10 core-minutes at tt and ss. The ring bench adds about one
core-minute at each of the two corners. Characterisation of the library took
25.2 to 28.1 core-minutes of its 30 in the CI runs of commits f45ea4f and
16e6d11, of which the two plain buffers take about 13. The smaller time steps
at light loads that the arcs files now give (characterisation note, Method)
add about 6 %: 25.1 against 23.7 core-minutes in two runs side by side with
JOBS=3 (2026-12-21), which would leave this line 0.2 to 3.3 core-minutes. The
total is 10 minutes serial and 100 core-minutes, 60 minutes on two cores.

rodup_ddpchb_1 is not characterised in CI yet, because it has no routed
layout and so no extracted netlist or LEF. Characterising it on its schematic
took about 35 core-minutes alone, and 59.8 with every other cell, with JOBS=2.
Its transients cost about four times the plain buffer's for the same
handshakes, and the characterisation note gives where that time goes. Once the
cell is routed, the characterisation line of 30 core-minutes will not hold it:
with that stage as measured, the total above would become about 115
core-minutes, about 68 minutes on two cores, over CI's 60. The method or the
budget must change before the cell joins the library's views.

The strike bench of rodup_ddpchb_1 runs on the cell's schematic through
``signoff sim`` in a stage of its own (``make schematic-benches``), because the
cell has no routed layout. Its 76 strikes and one reference run took 13.9
core-minutes at tt and ss together, on commit e88599d with a load average of
3.5 to 6 on this machine, which is the reason for its 15 core-minutes. The
keeper bench now measures the static fights on the devices that reach each
held node (keeper note) and runs its restore strikes for 8 ns rather than 20,
because three full copies of rodup_ddpchb_1 for each of its 32 rows made one
operating point run for minutes. By the lines the total is 100 core-minutes,
about 60 minutes on two cores, and CI prints what each stage takes.
