cell rodup_pchb_1
inputs L0 L1 Re RN
outputs R0 R1 Le

# 25 points of the handshake sequence, 4 pins of 5 slews and 4 leakage
# states a corner
runs 49

# waits in ns at the table loads, from the longest that a step needed on the
# extracted netlist with 7 % to spare; the pause at 1 fF also serves the pin
# toggles and has a little more
settle tt {0.90 0.95 1.10 1.60 2.40}
settle ss {1.20 1.25 1.55 2.35 3.60}
pause tt {0.35 0.35 0.35 0.40 0.50}
pause ss {0.45 0.45 0.45 0.50 0.55}

# maximum steps in ps at the table loads, so that every measured output edge
# spans at least eight of them; in the characterisation at a 1 ps step the
# fastest edges took 52 ps at tt and 82 ps at ss at 1 fF, and 64 ps at tt at
# 5 fF
max_step tt {6 7.5 10 10 10}
max_step ss {9.5 10 10 10 10}

# R0, R1 and Le once the production rules have settled, for every input and
# state. Where the result hangs on whether an output rail or Le switches
# first, that node is X.
statetable {L0 L1 Re RN} {IQ0 IQ1 IQE} {
    {- - - L : - - - : L L H}
    {L L - H : H H H : H H H}
    {- - H H : H H L : H H L}
    {- H H H : H H - : H H L}
    {H - H H : H H - : H H L}
    {H H H H : L L H : H H L}
    {L L - H : H L H : H L H}
    {- - H H : H L L : H L L}
    {H L H H : - L H : H L L}
    {- H H H : H L H : H X L}
    {L L - H : L H H : L H H}
    {- - H H : L H L : L H L}
    {L H H H : L - H : L H L}
    {- - L - : L L H : L L H}
    {L L - - : L L - : L L H}
    {L L L - : - - L : L L H}
    {- H - H : L L L : L L L}
    {- H L H : - H - : L L L}
    {- H L H : H - - : L L L}
    {H - - H : L L L : L L L}
    {H - L H : - - L : L L L}
    {H - L H : - H - : L L L}
    {H - L H : H - - : L L L}
    {H - H H : L H H : X H L}
}
function R0 IQ0
function R1 IQ1
function Le IQE

# Every arc is measured on one run through this sequence, which passes each
# edge once or in two side states. A step that nothing measures only sets up
# the next one. A number after a step is its share of the wait, for
# a step that settles sooner than the slowest.
sequence handshake {L0=1 L1=0 Re=1 RN=0} {
    release_0           RN=1
    precharge_0_early   Re=0      0.65
    neutral_0           L0=0      0.8
    -                   Re=1
    token_1             L1=1
    -                   L1=0
    precharge_1         Re=0
    -                   L0=1
    enable_0            Re=1
    -                   L0=0
    precharge_0         Re=0
    -                   L1=1
    enable_1            Re=1
    reset_1             RN=0
    release_1           RN=1
    precharge_1_early   Re=0      0.65
    neutral_1           L1=0      0.8
    -                   Re=1
    token_0             L0=1
    reset_0             RN=0
}

# The energy of a step goes to the first arc below that measures it, so the
# R0 and R1 arcs carry it wherever Le moves after them.
arc L0 R0 combinational positive_unate {
    rise handshake token_0
}
arc Re R0 combinational positive_unate {
    rise handshake enable_0
    fall handshake precharge_0_early
    fall handshake precharge_0
}
arc RN R0 combinational positive_unate {
    rise handshake release_0
    fall handshake reset_0
}
arc L1 R1 combinational positive_unate {
    rise handshake token_1
}
arc Re R1 combinational positive_unate {
    rise handshake enable_1
    fall handshake precharge_1_early
    fall handshake precharge_1
}
arc RN R1 combinational positive_unate {
    rise handshake release_1
    fall handshake reset_1
}
arc L0 Le combinational negative_unate {
    fall handshake token_0
    rise handshake neutral_0
}
arc L1 Le combinational negative_unate {
    fall handshake token_1
    rise handshake neutral_1
}
arc Re Le combinational negative_unate {
    fall handshake enable_0
    fall handshake enable_1
    rise handshake precharge_1
    rise handshake precharge_0
}
arc RN Le combinational negative_unate {
    fall handshake release_0
    fall handshake release_1
    rise handshake reset_1
    rise handshake reset_0
}

# inputs toggle with every output held: Re low keeps a valid L from passing
pin L0 {L0=0 L1=0 Re=0 RN=0} {RN=1}
pin L1 {L0=0 L1=0 Re=0 RN=0} {RN=1}
pin Re {L0=0 L1=0 Re=0 RN=0} {RN=1}
pin RN {L0=0 L1=0 Re=1 RN=0}

# a state reached through an output edge draws a tail for tens of ns after
# it, and one of rodup_pchbt_1 still read below zero 3 ns after it at ss
leakage_wait 10
leakage {!L0 & !L1 & Re & RN & Le & !R0 & !R1} {L0=0 L1=0 Re=1 RN=0} {RN=1}
leakage {L0 & !L1 & Re & RN & !Le & R0 & !R1} {L0=1 L1=0 Re=1 RN=0} {RN=1}
leakage {!L0 & L1 & Re & RN & !Le & !R0 & R1} {L0=0 L1=1 Re=1 RN=0} {RN=1}
leakage {!L0 & !L1 & Re & !RN & Le & !R0 & !R1} {L0=0 L1=0 Re=1 RN=0}
