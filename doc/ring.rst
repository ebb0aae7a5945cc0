Ring bench
==========

The plain ring of the routed block is three dual-rail PCHB stages closed in a
loop. ring_a is a rodup_pchbt_1 and resets holding a token of value 0, and
ring_b and ring_c are rodup_pchb_1 and reset empty. All three share one
active-low reset. Once the reset is released the token goes round the ring for
as long as the supply is on, and the time it takes for a lap is the plain ring's
rate in our version of the paper's Table 1.

The bench (seu/ring.tcl, run by signoff as the bench ``ring``) simulates the
ring at transistor level on the extracted cells that signoff hands it. It
takes the ring's instances and nets from block/ddjoin.v, so the ring that is
simulated is the one that is placed and routed. It starts from the stage whose cell resets with
a token and follows each stage's R0, R1 and Re to the next stage's L0, L1 and
Le until the loop closes. The bench stops when a stage's channel is read by no
other ring stage, when the stages share no single reset net, or when a ring
stage lies outside the loop.

Run
---

=======================  ===================================================
item                     value
=======================  ===================================================
corners                  tt and ss, one ngspice run each
reset                    low until 1 ns, then rising to VDD in 20 ps
lap bound                6 ns
simulated time           1 ns and 12 lap bounds, 73 ns
maximum step             10 ps
loads                    the ring's own inputs; the block's wires and pins
                         are not modelled
=======================  ===================================================

The run is fixed in length. A ring whose lap is longer than the lap bound
completes fewer than 12 laps, so the cycle count falls. The lap bound is 1.3
times the extracted lap at ss.

Tokens and cycles
-----------------

A channel is valid while one of its rails is above VDD/2 and neutral while both
are below. The channel of a stage is its output, R0 and R1.

- A hand-on is a channel going from neutral to valid. It is in turn when the
  channel before it holds a token of the same value. The token then moves on
  to the new channel.
- The tokens are the valid channels at the moment the reset rises through
  VDD/2. After that no token can appear or vanish without an event out of
  turn.
- A cycle is a hand-on in turn onto the channel of the stage that holds the
  token in reset (ring_a). The cycle count is the number of cycles in the run,
  and the period is the longest time between two cycles that follow each other.

An event out of turn is any of these:

- a hand-on onto a channel whose predecessor holds no token, or a token of the
  other value,
- a channel that returns to neutral while it still holds its token, that is,
  before the next channel has taken it,
- a channel with both rails above VDD/2,
- a wait of more than one lap bound for a hand-on, counted from the release,
  between hand-ons and up to the end of the run.

A lost token shows in two ways. A channel that drops its token is an event
out of turn, and a ring that stops waits more than a lap bound for its next
hand-on, which is another, while its cycle count falls short. A second token
shows as two tokens at release, or as a hand-on out of turn if it appears later.
A stage that fires without its predecessor's token is out of turn by
definition.

Figures and limits
------------------

=============  =====================================================  ========
figure         meaning                                                limit
=============  =====================================================  ========
tokens         tokens at release                                      exactly 1
cycles         cycles in the run                                      at least 10
period_ns      longest time between two cycles                        none
out_of_turn    events out of turn                                     0
runs           ngspice runs                                           none
=============  =====================================================  ========

The limits are our own spec rows ring_tokens, ring_cycles and
ring_out_of_turn, held at tt and ss. Each event out of turn is also printed as
a comment line with its time and what happened. The period is printed only when
the run has at least two cycles.

Results
-------

The figures below come from ``signoff run signoff/rodup.toml --only spec`` at
commit 4cf6623, on the cells extracted by signoff. The ring rows passed at both
corners. The wall time is the bench's own, taken while the other benches ran beside
it, and ngspice runs on one thread.

======  ======  ======  ==========  ===========  =========
corner  tokens  cycles  period      out of turn  wall time
======  ======  ======  ==========  ===========  =========
tt      1       25      2.8552 ns   0            103 s
ss      1       15      4.5911 ns   0            101 s
======  ======  ======  ==========  ===========  =========

Run alone on the same machine, the bench took 55 s at ss (51 s of processor
time), so it costs about one core-minute a corner. The same ring built from
the schematic netlists laps in 2.21 ns at tt and 3.48 ns at ss, so the wiring
of the extracted cells adds about 29 % at tt and 32 % at ss.

Tests
-----

tests/test_ring.tcl judges waveforms written by tests/cases/ring/waves.tcl
(one token, none, two, a stall, a dropped token, a stage that fires out of
turn, a value that changes, both rails high, the cycle count and the wait for a
hand-on just inside and just past their limits, and a long lap early and late
in the run) and a garbled, short or missing waveform. It reads the ring from
written netlists that are open, carry a stray stage, split the reset, swap an
enable or hold no ring stage, and it runs the schematic ring once at tt.
