cell pin_pair
inputs Aa Ab B
outputs Y
pairs {Aa Ab}
runs 31
settle 1
pause 0.5
arc Aa Y combinational positive_unate {
    rise {Aa=0 Ab=0 B=1} {Aa=1 Ab=1}
}
pin {Aa Ab} {Aa=0 Ab=1 B=0}
leakage {!Aa & !Ab & !B} {Aa=0 Ab=0 B=0}
