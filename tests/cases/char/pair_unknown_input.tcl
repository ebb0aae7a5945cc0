cell rodup_pair
inputs Aa Ab
outputs Y
pairs {Aa Ac}
runs 25
arc Aa Y combinational positive_unate {
    rise {Aa=0 Ab=0} {Aa=1 Ab=1}
}
