cell rodup_c2_1
inputs A B
output Y

# 4 edges of 25 points, 2 pins of 5 slews and 3 leakage states a corner
runs 113
settle 2
window 4

# maximum steps in ps at the table loads, so that every measured output edge
# spans at least eight of them; in the characterisation at a 1 ps step Y's
# fastest 20 % to 80 % edges took 29 ps at tt and 46 ps at ss at 1 fF, and 41
# and 65 ps at 5 fF
max_step tt {3.5 5 10 10 10}
max_step ss {5.5 8 10 10 10}

statetable {A B} IQ {
    {L L : - : L}
    {H H : - : H}
    {L H : - : N}
    {H L : - : N}
}
function Y IQ

arc A Y combinational positive_unate {
    rise {A=0 B=0} {B=1} {A=1}
    fall {A=1 B=1} {B=0} {A=0}
}
arc B Y combinational positive_unate {
    rise {A=0 B=0} {A=1} {B=1}
    fall {A=1 B=1} {A=0} {B=0}
}

# inputs toggle with the output held
pin A {A=0 B=0}
pin B {A=0 B=0}

leakage {!A & !B & !Y} {A=0 B=0}
leakage {A & B & Y} {A=1 B=1}
leakage {A & !B & Y} {A=1 B=1} {B=0}
