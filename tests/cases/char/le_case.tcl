cell le_case
inputs A
outputs Le

# the 100 fF load alone: at lighter loads Le follows A's ramp, faster than
# eight of the characteriser's steps
loads {0.1}
runs 5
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
