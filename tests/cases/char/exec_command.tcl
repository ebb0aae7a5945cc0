cell rodup_c2_1
inputs A B
output Y
runs 113
exec ls
arc A Y combinational positive_unate {
    rise {A=0 B=0} {B=1} {A=1}
}
