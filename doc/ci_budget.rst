CI budget
=========

CI must end within 60 minutes on a machine with two cores, so the budget is
kept in core-minutes of parallel work and minutes of serial work. Every stage of
``make check`` prints its wall time and core-minutes, so each landing measures
it again.

Measured run
------------

The figures below come from ``bash .ci/run`` on a clean clone of commit 892eb4c
(build step 4: rodup_c2_1, rodup_wc2_1, rodup_ddc2_1, the tap and fill cells and
the routed DD join), with an empty HOME and CI=true. The two-core run was held to
two cores with ``taskset -c 0,1`` and JOBS=2, and the other run to six cores
with ``taskset -c 2-7``. Other work ran on the same machine at the time, so both
are upper figures. The stage lines print ``nproc --all`` (8) as the core count
in both runs.

=================  =====================  =====================  ==============
stage              two cores, wall        six cores, wall        core-minutes
=================  =====================  =====================  ==============
layouts            4 s                    4 s                    0.06
characterisation   472 s                  277 s                  11.9
block              13 s                   16 s                   0.2 to 0.3
unit tests         99 s                   112 s                  1.6 to 1.9
signoff            1081 s                 833 s                  29.7 to 30.0
total              1669 s (27.8 min)      1242 s (20.7 min)
=================  =====================  =====================  ==============

Within signoff on two cores, the drawn checks and the routed block (drc,
abutment, lvs, pex, lef, original and routed) took 55, 82, 5, 5, 1, 1 and 73 s
of check time, at most 3.7 core-minutes for eight row cells. The spec check,
whose longest bench is seu_ddc2_window (130 runs a corner), took 850 s, and the
faults 229 s.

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
total                                                       10 min serial + 85 core-min
==========================================================  ===============

The line for drawn checks and routing is set from the two-core run above. It
took at most 3.7 core-minutes for eight row cells. The kit's DRC costs a few
seconds a cell and the abutment check is bounded at 500 junctions, so about
twenty row cells and a larger block are expected to stay near 8 core-minutes.
The benches' line is 20 core-minutes, not 15, because seu_ddc2_window alone
takes about 10 core-minutes at tt and ss. The ring bench adds about one
core-minute at each of the two corners. The total stays at 85 core-minutes,
about 53 minutes on two cores.
