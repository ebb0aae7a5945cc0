cell rodup_ddpchb_1
inputs L0a L1a L0b L1b Rea Reb RNa RNb
outputs R0a R1a R0b R1b Lea Leb
pairs {L0a L0b} {L1a L1b} {Rea Reb} {RNa RNb}

# 25 points of the handshake sequence, 4 pin pairs of 5 slews and 4 leakage
# states a corner
runs 49

# waits in ns at the table loads, from the longest that each step needed on
# the schematic with 7 % to spare; the pause at 1 fF also serves the pin
# toggles, and at ss it has a little more because a step that nothing
# measures needed more than 0.71 ns there
settle tt {1.84 1.90 2.18 2.95 4.53}
settle ss {2.59 2.69 3.15 4.40 6.82}
pause tt {0.59 0.58 0.57 0.56 0.55}
pause ss {0.80 0.73 0.72 0.71 0.68}

# R0, R1 and Le once the production rules have settled, as for
# rodup_pchb_1 with both copies of every pair equal. A reset acts only while
# both copies are low. While the copies of L0, L1 or Re disagree out of
# reset, the next state hangs on checked-in nodes that the table does not
# hold, so every node is X.
statetable {L0a L0b L1a L1b Rea Reb RNa RNb} {IQ0 IQ1 IQE} {
    {- - - - - - L L : - - - : L L H}
    {L L L L L L H - : H H H : H H H}
    {L L L L L L L H : H H H : H H H}
    {L L L L H H H - : H H H : H H H}
    {L L L L H H L H : H H H : H H H}
    {L L L L H H H - : H H L : H H L}
    {L L L L H H L H : H H L : H H L}
    {L L H H H H H - : H H L : H H L}
    {L L H H H H L H : H H L : H H L}
    {H H L L H H H - : H H L : H H L}
    {H H L L H H L H : H H L : H H L}
    {H H H H H H H - : H H L : H H L}
    {H H H H H H L H : H H L : H H L}
    {L L H H H H H - : H H - : H H L}
    {L L H H H H L H : H H - : H H L}
    {H H H H H H H - : H H - : H H L}
    {H H H H H H L H : H H - : H H L}
    {H H L L H H H - : H H - : H H L}
    {H H L L H H L H : H H - : H H L}
    {H H H H H H H - : H H - : H H L}
    {H H H H H H L H : H H - : H H L}
    {H H H H H H H - : L L H : H H L}
    {H H H H H H L H : L L H : H H L}
    {L L L L L L H - : H L H : H L H}
    {L L L L L L L H : H L H : H L H}
    {L L L L H H H - : H L H : H L H}
    {L L L L H H L H : H L H : H L H}
    {L L L L H H H - : H L L : H L L}
    {L L L L H H L H : H L L : H L L}
    {L L H H H H H - : H L L : H L L}
    {L L H H H H L H : H L L : H L L}
    {H H L L H H H - : H L L : H L L}
    {H H L L H H L H : H L L : H L L}
    {H H H H H H H - : H L L : H L L}
    {H H H H H H L H : H L L : H L L}
    {H H L L H H H - : - L H : H L L}
    {H H L L H H L H : - L H : H L L}
    {L L H H H H H - : H L H : H X L}
    {L L H H H H L H : H L H : H X L}
    {H H H H H H H - : H L H : H X L}
    {H H H H H H L H : H L H : H X L}
    {L L L L L L H - : L H H : L H H}
    {L L L L L L L H : L H H : L H H}
    {L L L L H H H - : L H H : L H H}
    {L L L L H H L H : L H H : L H H}
    {L L L L H H H - : L H L : L H L}
    {L L L L H H L H : L H L : L H L}
    {L L H H H H H - : L H L : L H L}
    {L L H H H H L H : L H L : L H L}
    {H H L L H H H - : L H L : L H L}
    {H H L L H H L H : L H L : L H L}
    {H H H H H H H - : L H L : L H L}
    {H H H H H H L H : L H L : L H L}
    {L L H H H H H - : L - H : L H L}
    {L L H H H H L H : L - H : L H L}
    {L L L L L L - - : L L H : L L H}
    {L L H H L L - - : L L H : L L H}
    {H H L L L L - - : L L H : L L H}
    {H H H H L L - - : L L H : L L H}
    {L L L L L L - - : L L - : L L H}
    {L L L L H H - - : L L - : L L H}
    {L L L L L L - - : - - L : L L H}
    {L L H H L L H - : L L L : L L L}
    {L L H H L L L H : L L L : L L L}
    {L L H H H H H - : L L L : L L L}
    {L L H H H H L H : L L L : L L L}
    {H H H H L L H - : L L L : L L L}
    {H H H H L L L H : L L L : L L L}
    {H H H H H H H - : L L L : L L L}
    {H H H H H H L H : L L L : L L L}
    {L L H H L L H - : - H - : L L L}
    {L L H H L L L H : - H - : L L L}
    {H H H H L L H - : - H - : L L L}
    {H H H H L L L H : - H - : L L L}
    {L L H H L L H - : H - - : L L L}
    {L L H H L L L H : H - - : L L L}
    {H H H H L L H - : H - - : L L L}
    {H H H H L L L H : H - - : L L L}
    {H H L L L L H - : L L L : L L L}
    {H H L L L L L H : L L L : L L L}
    {H H L L H H H - : L L L : L L L}
    {H H L L H H L H : L L L : L L L}
    {H H H H L L H - : L L L : L L L}
    {H H H H L L L H : L L L : L L L}
    {H H H H H H H - : L L L : L L L}
    {H H H H H H L H : L L L : L L L}
    {H H L L L L H - : - - L : L L L}
    {H H L L L L L H : - - L : L L L}
    {H H H H L L H - : - - L : L L L}
    {H H H H L L L H : - - L : L L L}
    {H H L L L L H - : - H - : L L L}
    {H H L L L L L H : - H - : L L L}
    {H H H H L L H - : - H - : L L L}
    {H H H H L L L H : - H - : L L L}
    {H H L L L L H - : H - - : L L L}
    {H H L L L L L H : H - - : L L L}
    {H H H H L L H - : H - - : L L L}
    {H H H H L L L H : H - - : L L L}
    {H H L L H H H - : L H H : X H L}
    {H H L L H H L H : L H H : X H L}
    {H H H H H H H - : L H H : X H L}
    {H H H H H H L H : L H H : X H L}
    {H L - - - - H - : - - - : X X X}
    {H L - - - - L H : - - - : X X X}
    {L H - - - - H - : - - - : X X X}
    {L H - - - - L H : - - - : X X X}
    {- - H L - - H - : - - - : X X X}
    {- - H L - - L H : - - - : X X X}
    {- - L H - - H - : - - - : X X X}
    {- - L H - - L H : - - - : X X X}
    {- - - - H L H - : - - - : X X X}
    {- - - - H L L H : - - - : X X X}
    {- - - - L H H - : - - - : X X X}
    {- - - - L H L H : - - - : X X X}
}
function R0a IQ0
function R0b IQ0
function R1a IQ1
function R1b IQ1
function Lea IQE
function Leb IQE

# The plain buffer's sequence with both copies of a pair moving together. A
# number after a step is its share of the wait, for a step that settles sooner
# than the slowest (the resets).
sequence handshake {L0a=1 L0b=1 L1a=0 L1b=0 Rea=1 Reb=1 RNa=0 RNb=0} {
    release_0           RNa=1 RNb=1      0.76
    precharge_0_early   Rea=0 Reb=0      0.57
    neutral_0           L0a=0 L0b=0      0.64
    -                   Rea=1 Reb=1      0.34
    token_1             L1a=1 L1b=1      0.74
    -                   L1a=0 L1b=0      0.81
    precharge_1         Rea=0 Reb=0      0.88
    -                   L0a=1 L0b=1      0.96
    enable_0            Rea=1 Reb=1      0.75
    -                   L0a=0 L0b=0      0.78
    precharge_0         Rea=0 Reb=0      0.88
    -                   L1a=1 L1b=1
    enable_1            Rea=1 Reb=1      0.74
    reset_1             RNa=0 RNb=0
    release_1           RNa=1 RNb=1      0.74
    precharge_1_early   Rea=0 Reb=0      0.57
    neutral_1           L1a=0 L1b=0      0.64
    -                   Rea=1 Reb=1      0.34
    token_0             L0a=1 L0b=1      0.74
    reset_0             RNa=0 RNb=0
}

# Every arc runs from each copy of its related pair to each output copy. The
# energy of a step goes to the first arc below that measures it.
arc L0a R0a combinational positive_unate {
    rise handshake token_0
}
arc L0b R0a combinational positive_unate {
    rise handshake token_0
}
arc L0a R0b combinational positive_unate {
    rise handshake token_0
}
arc L0b R0b combinational positive_unate {
    rise handshake token_0
}
arc Rea R0a combinational positive_unate {
    rise handshake enable_0
    fall handshake precharge_0_early
    fall handshake precharge_0
}
arc Reb R0a combinational positive_unate {
    rise handshake enable_0
    fall handshake precharge_0_early
    fall handshake precharge_0
}
arc Rea R0b combinational positive_unate {
    rise handshake enable_0
    fall handshake precharge_0_early
    fall handshake precharge_0
}
arc Reb R0b combinational positive_unate {
    rise handshake enable_0
    fall handshake precharge_0_early
    fall handshake precharge_0
}
arc RNa R0a combinational positive_unate {
    rise handshake release_0
    fall handshake reset_0
}
arc RNb R0a combinational positive_unate {
    rise handshake release_0
    fall handshake reset_0
}
arc RNa R0b combinational positive_unate {
    rise handshake release_0
    fall handshake reset_0
}
arc RNb R0b combinational positive_unate {
    rise handshake release_0
    fall handshake reset_0
}
arc L1a R1a combinational positive_unate {
    rise handshake token_1
}
arc L1b R1a combinational positive_unate {
    rise handshake token_1
}
arc L1a R1b combinational positive_unate {
    rise handshake token_1
}
arc L1b R1b combinational positive_unate {
    rise handshake token_1
}
arc Rea R1a combinational positive_unate {
    rise handshake enable_1
    fall handshake precharge_1_early
    fall handshake precharge_1
}
arc Reb R1a combinational positive_unate {
    rise handshake enable_1
    fall handshake precharge_1_early
    fall handshake precharge_1
}
arc Rea R1b combinational positive_unate {
    rise handshake enable_1
    fall handshake precharge_1_early
    fall handshake precharge_1
}
arc Reb R1b combinational positive_unate {
    rise handshake enable_1
    fall handshake precharge_1_early
    fall handshake precharge_1
}
arc RNa R1a combinational positive_unate {
    rise handshake release_1
    fall handshake reset_1
}
arc RNb R1a combinational positive_unate {
    rise handshake release_1
    fall handshake reset_1
}
arc RNa R1b combinational positive_unate {
    rise handshake release_1
    fall handshake reset_1
}
arc RNb R1b combinational positive_unate {
    rise handshake release_1
    fall handshake reset_1
}
arc L0a Lea combinational negative_unate {
    fall handshake token_0
    rise handshake neutral_0
}
arc L0b Lea combinational negative_unate {
    fall handshake token_0
    rise handshake neutral_0
}
arc L0a Leb combinational negative_unate {
    fall handshake token_0
    rise handshake neutral_0
}
arc L0b Leb combinational negative_unate {
    fall handshake token_0
    rise handshake neutral_0
}
arc L1a Lea combinational negative_unate {
    fall handshake token_1
    rise handshake neutral_1
}
arc L1b Lea combinational negative_unate {
    fall handshake token_1
    rise handshake neutral_1
}
arc L1a Leb combinational negative_unate {
    fall handshake token_1
    rise handshake neutral_1
}
arc L1b Leb combinational negative_unate {
    fall handshake token_1
    rise handshake neutral_1
}
arc Rea Lea combinational negative_unate {
    fall handshake enable_0
    fall handshake enable_1
    rise handshake precharge_1
    rise handshake precharge_0
}
arc Reb Lea combinational negative_unate {
    fall handshake enable_0
    fall handshake enable_1
    rise handshake precharge_1
    rise handshake precharge_0
}
arc Rea Leb combinational negative_unate {
    fall handshake enable_0
    fall handshake enable_1
    rise handshake precharge_1
    rise handshake precharge_0
}
arc Reb Leb combinational negative_unate {
    fall handshake enable_0
    fall handshake enable_1
    rise handshake precharge_1
    rise handshake precharge_0
}
arc RNa Lea combinational negative_unate {
    fall handshake release_0
    fall handshake release_1
    rise handshake reset_1
    rise handshake reset_0
}
arc RNb Lea combinational negative_unate {
    fall handshake release_0
    fall handshake release_1
    rise handshake reset_1
    rise handshake reset_0
}
arc RNa Leb combinational negative_unate {
    fall handshake release_0
    fall handshake release_1
    rise handshake reset_1
    rise handshake reset_0
}
arc RNb Leb combinational negative_unate {
    fall handshake release_0
    fall handshake release_1
    rise handshake reset_1
    rise handshake reset_0
}

# both copies of a pair toggle together, each charge from its own source
pin {L0a L0b} {L0a=0 L0b=0 L1a=0 L1b=0 Rea=0 Reb=0 RNa=0 RNb=0} {RNa=1 RNb=1}
pin {L1a L1b} {L0a=0 L0b=0 L1a=0 L1b=0 Rea=0 Reb=0 RNa=0 RNb=0} {RNa=1 RNb=1}
pin {Rea Reb} {L0a=0 L0b=0 L1a=0 L1b=0 Rea=0 Reb=0 RNa=0 RNb=0} {RNa=1 RNb=1}
pin {RNa RNb} {L0a=0 L0b=0 L1a=0 L1b=0 Rea=1 Reb=1 RNa=0 RNb=0}

leakage_wait 10
leakage {!L0a & !L0b & !L1a & !L1b & Rea & Reb & RNa & RNb & Lea & Leb & !R0a & !R0b & !R1a & !R1b} {L0a=0 L0b=0 L1a=0 L1b=0 Rea=1 Reb=1 RNa=0 RNb=0} {RNa=1 RNb=1}
leakage {L0a & L0b & !L1a & !L1b & Rea & Reb & RNa & RNb & !Lea & !Leb & R0a & R0b & !R1a & !R1b} {L0a=1 L0b=1 L1a=0 L1b=0 Rea=1 Reb=1 RNa=0 RNb=0} {RNa=1 RNb=1}
leakage {!L0a & !L0b & L1a & L1b & Rea & Reb & RNa & RNb & !Lea & !Leb & !R0a & !R0b & R1a & R1b} {L0a=0 L0b=0 L1a=1 L1b=1 Rea=1 Reb=1 RNa=0 RNb=0} {RNa=1 RNb=1}
leakage {!L0a & !L0b & !L1a & !L1b & Rea & Reb & !RNa & !RNb & Lea & Leb & !R0a & !R0b & !R1a & !R1b} {L0a=0 L0b=0 L1a=0 L1b=0 Rea=1 Reb=1 RNa=0 RNb=0}
