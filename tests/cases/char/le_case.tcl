cell le_case
inputs A
outputs Le

runs 25
settle 1
pause 0.5

sequence swing {A=0} {
    up      A=1
    down    A=0
}

arc A Le combinational positive_unate {
    rise swing up
    fall swing down
}
