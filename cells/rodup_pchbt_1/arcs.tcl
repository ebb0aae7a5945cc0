cell rodup_pchbt_1
inputs L0 L1 Re RN
outputs R0 R1 Le

# 25 points of the handshake sequence, 4 pins of 5 slews and 4 leakage
# states a corner
runs 49

# waits in ns at the table loads, from the longest that a step needed on the
# extracted netlist with 7 % to spare; the pause at 1 fF also serves the pin
# toggles and has a little more
settle tt {1.05 1.10 1.35 2.05 3.20}
settle ss {1.55 1.60 2.00 3.00 4.65}
pause tt {0.50 0.50 0.50 0.55 0.65}
pause ss {0.55 0.55 0.55 0.65 0.75}

# maximum steps in ps at the table loads, so that every measured output edge
# spans at least eight of them; in the characterisation at a 1 ps step the
# fastest edges took 51 ps at tt and 80 ps at ss at 1 fF, and 62 ps at tt at
# 5 fF
max_step tt {6 7.5 10 10 10}
max_step ss {9.5 10 10 10 10}

# R0, R1 and Le once the production rules have settled, for every input and
# state. Where the result hangs on whether an output rail or Le switches
# first, that node is X.
statetable {L0 L1 Re RN} {IQ0 IQ1 IQE} {
    {- - - L : - - - : H L L}
    {L L - H : H H H : H H H}
    {- - H H : H H L : H H L}
    {- H H H : H H - : H H L}
    {H - H H : H H - : H H L}
    {H H H H : L L H : H H L}
    {L L - H : H L H : H L H}
    {- - H - : H L L : H L L}
    {H L H - : - L H : H L L}
    {- H H H : H L H : H X L}
    {L L - H : L H H : L H H}
    {- - H H : L H L : L H L}
    {L H H H : L - H : L H L}
    {- - L H : L L H : L L H}
    {L L - H : L L - : L L H}
    {L L L H : - - L : L L H}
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
# edge once or in several side states. A step that nothing measures only
# sets up the next one. A number after a step is its share of the wait, for
# a step that settles sooner than the slowest.
sequence handshake {L0=0 L1=0 Re=0 RN=0} {
    release             RN=1
    -                   L1=1
    enable_1            Re=1
    -                   L1=0
    precharge_1         Re=0
    -                   L0=1
    enable_0            Re=1      0.75
    -                   L0=0
    precharge_0         Re=0
    -                   Re=1
    token_0             L0=1      0.75
    precharge_0_early   Re=0      0.55
    neutral_0           L0=0      0.85
    -                   Re=1
    token_1             L1=1
    reset_1             RN=0      0.6
    -                   RN=1
    precharge_0_held    Re=0      0.55
    neutral_1           L1=0      0.85
    reset_0             RN=0
}

# The energy of a step goes to the first arc below that measures it, so the
# R0 and R1 arcs carry it wherever Le moves after them, and RN to R0 carries
# it where reset also clears R1.
arc L0 R0 combinational positive_unate {
    rise handshake token_0
}
arc Re R0 combinational positive_unate {
    rise handshake enable_0
    fall handshake precharge_0
    fall handshake precharge_0_early
    fall handshake precharge_0_held
}
arc RN R0 combinational negative_unate {
    rise handshake reset_1
    rise handshake reset_0
    fall handshake release
}
arc L1 R1 combinational positive_unate {
    rise handshake token_1
}
arc Re R1 combinational positive_unate {
    rise handshake enable_1
    fall handshake precharge_1
}
arc RN R1 combinational positive_unate {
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
    fall handshake enable_1
    fall handshake enable_0
    rise handshake precharge_1
    rise handshake precharge_0
}
arc RN Le combinational positive_unate {
    rise handshake release
    fall handshake reset_0
}

# inputs toggle with every output held: out of reset the cell holds its
# token with Le low, and once empty Le high keeps Re from moving R0 or R1
pin L0 {L0=0 L1=0 Re=1 RN=0} {RN=1}
pin L1 {L0=0 L1=0 Re=1 RN=0} {RN=1}
pin Re {L0=0 L1=0 Re=0 RN=0} {RN=1}
pin RN {L0=0 L1=0 Re=1 RN=0}

# a state reached through an output edge draws a tail for tens of ns after
# it, and one of them still read below zero 3 ns after it at ss
leakage_wait 10
leakage {!L0 & !L1 & Re & !RN & !Le & R0 & !R1} {L0=0 L1=0 Re=1 RN=0}
leakage {!L0 & !L1 & Re & RN & !Le & R0 & !R1} {L0=0 L1=0 Re=1 RN=0} {RN=1}
leakage {!L0 & !L1 & !Re & RN & Le & !R0 & !R1} {L0=0 L1=0 Re=0 RN=0} {RN=1}
leakage {!L0 & L1 & Re & RN & !Le & !R0 & R1} {L0=0 L1=1 Re=0 RN=0} {RN=1} {Re=1}
