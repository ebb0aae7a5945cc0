cell rodup_pair
inputs Aa Ab Ba
outputs Y
pairs {Aa Ab}
runs 25
arc Aa Y combinational positive_unate {
    rise {Aa=0 Ab=1 Ba=0} {Aa=1 Ba=1}
}
