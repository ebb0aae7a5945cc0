cell rodup_wc2_1
inputs A B
output Y

# 8 edges of 25 points, 2 pins of 5 slews, the output off and 3 leakage
# states a corner
runs 214
settle 2
window 15
pull 100e3

# maximum steps in ps at the table loads, so that every measured output edge
# spans at least eight of them; in the characterisation at a 1 ps step Y's
# fastest driven edge took 59 ps at tt at 1 fF, and every other at least
# 100 ps
max_step tt {7 10 10 10 10}

function Y {!A}
three_state Y {(A & !B) | (!A & B)}

# the output starts off, held at the other rail until the edge
arc A Y three_state_enable non_unate {
    fall {A=0 B=1} {A=1}
    rise {A=1 B=0} {A=0}
}
arc B Y three_state_enable non_unate {
    fall {A=1 B=0} {B=1}
    rise {A=0 B=1} {B=0}
}

# a 100 kohm resistor to the other rail moves the released output
arc A Y three_state_disable non_unate -window 30 {
    rise {A=1 B=1} {A=0}
    fall {A=0 B=0} {A=1}
}
arc B Y three_state_disable non_unate -window 30 {
    rise {A=1 B=1} {B=0}
    fall {A=0 B=0} {B=1}
}

pin A {A=0 B=0}
pin B {A=0 B=0}
off_state {A=1 B=0}

leakage {!A & !B} {A=0 B=0}
leakage {A & B} {A=1 B=1}
leakage {A & !B} {A=1 B=1} {B=0}
