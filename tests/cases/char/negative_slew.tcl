cell rodup_c2_1
inputs A B
output Y
runs 113
slews {0.01 -0.05 0.2 0.5 1.0}
arc A Y combinational positive_unate {
    rise {A=0 B=0} {B=1} {A=1}
}
