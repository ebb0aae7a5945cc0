cell rodup_pair
inputs Aa Ab B
outputs Y
pairs {Aa Ab}
runs 50
arc Aa Y combinational positive_unate {
    rise {Aa=0 Ab=0 B=1} {Aa=1 Ab=1}
}
arc Ab Y combinational positive_unate {
    rise {Aa=0 Ab=0 B=1} {Aa=1 Ab=1}
}
