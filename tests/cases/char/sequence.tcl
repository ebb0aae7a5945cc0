cell seq_case
inputs A B
outputs Y Z

runs 38
settle 1 10
pause 0.5

sequence cycle {A=0 B=0} {
    up      A=1
    -       B=1
    down    A=0
    -       B=0
}

arc A Y combinational positive_unate {
    rise cycle up
    fall cycle down
}
arc A Z combinational negative_unate {
    fall cycle up
    rise cycle down
}

pin A {A=0 B=0}
pin B {A=0 B=0}

leakage {!A & !B} {A=0 B=0}
leakage {A & !B} {A=0 B=0} {A=1}
leakage {A & B} {A=1 B=1}
