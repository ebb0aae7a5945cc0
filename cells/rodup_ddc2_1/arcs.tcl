cell rodup_ddc2_1
inputs Aa Ab Ba Bb
outputs Ya Yb
pairs {Aa Ab} {Ba Bb}

# 8 edges of 25 points (the two inputs of a pair share a deck), 4 pins of 5
# slews and 3 leakage states a corner
runs 223
settle 2
window 4

# both copies of an input must agree before the outputs move
statetable {Aa Ab Ba Bb} IQ {
    {L L L L : - : L}
    {L L L H : - : N}
    {L L H L : - : N}
    {L L H H : - : N}
    {L H L L : - : N}
    {L H L H : - : N}
    {L H H L : - : N}
    {L H H H : - : N}
    {H L L L : - : N}
    {H L L H : - : N}
    {H L H L : - : N}
    {H L H H : - : N}
    {H H L L : - : N}
    {H H L H : - : N}
    {H H H L : - : N}
    {H H H H : - : H}
}
function Ya IQ
function Yb IQ

arc Aa Ya combinational positive_unate {
    rise {Aa=0 Ab=0 Ba=0 Bb=0} {Ba=1 Bb=1} {Aa=1 Ab=1}
    fall {Aa=1 Ab=1 Ba=1 Bb=1} {Ba=0 Bb=0} {Aa=0 Ab=0}
}
arc Ab Ya combinational positive_unate {
    rise {Aa=0 Ab=0 Ba=0 Bb=0} {Ba=1 Bb=1} {Aa=1 Ab=1}
    fall {Aa=1 Ab=1 Ba=1 Bb=1} {Ba=0 Bb=0} {Aa=0 Ab=0}
}
arc Ba Ya combinational positive_unate {
    rise {Aa=0 Ab=0 Ba=0 Bb=0} {Aa=1 Ab=1} {Ba=1 Bb=1}
    fall {Aa=1 Ab=1 Ba=1 Bb=1} {Aa=0 Ab=0} {Ba=0 Bb=0}
}
arc Bb Ya combinational positive_unate {
    rise {Aa=0 Ab=0 Ba=0 Bb=0} {Aa=1 Ab=1} {Ba=1 Bb=1}
    fall {Aa=1 Ab=1 Ba=1 Bb=1} {Aa=0 Ab=0} {Ba=0 Bb=0}
}
arc Aa Yb combinational positive_unate {
    rise {Aa=0 Ab=0 Ba=0 Bb=0} {Ba=1 Bb=1} {Aa=1 Ab=1}
    fall {Aa=1 Ab=1 Ba=1 Bb=1} {Ba=0 Bb=0} {Aa=0 Ab=0}
}
arc Ab Yb combinational positive_unate {
    rise {Aa=0 Ab=0 Ba=0 Bb=0} {Ba=1 Bb=1} {Aa=1 Ab=1}
    fall {Aa=1 Ab=1 Ba=1 Bb=1} {Ba=0 Bb=0} {Aa=0 Ab=0}
}
arc Ba Yb combinational positive_unate {
    rise {Aa=0 Ab=0 Ba=0 Bb=0} {Aa=1 Ab=1} {Ba=1 Bb=1}
    fall {Aa=1 Ab=1 Ba=1 Bb=1} {Aa=0 Ab=0} {Ba=0 Bb=0}
}
arc Bb Yb combinational positive_unate {
    rise {Aa=0 Ab=0 Ba=0 Bb=0} {Aa=1 Ab=1} {Ba=1 Bb=1}
    fall {Aa=1 Ab=1 Ba=1 Bb=1} {Aa=0 Ab=0} {Ba=0 Bb=0}
}

# inputs toggle with the outputs held
pin Aa {Aa=0 Ab=0 Ba=0 Bb=0}
pin Ab {Aa=0 Ab=0 Ba=0 Bb=0}
pin Ba {Aa=0 Ab=0 Ba=0 Bb=0}
pin Bb {Aa=0 Ab=0 Ba=0 Bb=0}

leakage {!Aa & !Ab & !Ba & !Bb & !Ya & !Yb} {Aa=0 Ab=0 Ba=0 Bb=0}
leakage {Aa & Ab & Ba & Bb & Ya & Yb} {Aa=1 Ab=1 Ba=1 Bb=1}
leakage {Aa & Ab & !Ba & !Bb & Ya & Yb} {Aa=1 Ab=1 Ba=1 Bb=1} {Ba=0 Bb=0}
