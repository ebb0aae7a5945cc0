# Magic stubs: every paint records the current box
set painted {}
set current {}
proc box {args} {
    global current
    set current [lmap value $args {string map {um {}} $value}]
}
proc paint {layer} {
    global painted current
    lappend painted [list $layer {*}$current]
}

source layout/template.tcl
source cells/rodup_ddpchb_1/ddbuffer.tcl

proc assert_equal {actual expected} {
    if {$actual ne $expected} {
        error "expected \"$expected\", got \"$actual\""
    }
}

# One section a half; half b is given in its own coordinates, as drawn
proc placed {a_gates a_cuts b_gates b_cuts} {
    set halves {}
    foreach own {a b} gates [list $a_gates $b_gates] cuts [list $a_cuts $b_cuts] {
        set row [dict create gates {} diffusions {}]
        foreach {net x} $gates {
            dict lappend row gates [dict create net $net pad $x]
        }
        foreach {net x} $cuts {
            dict lappend row diffusions [dict create net $net cut $x]
        }
        dict set halves $own [dict create s [dict create n $row]]
    }
    set ddbuffer::placed $halves
}

# TERMINALS
test ddbuffer_terminals_both_halves {
    placed {Xa 1.00} {Xa 2.00 Xb 3.00} {Xa 4.00} {Xb 5.00}
    assert_equal [ddbuffer::terminals Xa 20.0] {1.080 2.080 15.920}
}

test ddbuffer_terminals_bare_diffusion_skipped {
    placed {} {Xa 2.00 Xa {}} {} {}
    assert_equal [ddbuffer::terminals Xa 20.0] {2.080}
}

expect_error ddbuffer_terminals_none {
    placed {Xa 1.00} {} {} {}
    ddbuffer::terminals Xb 20.0
} {no terminal on Xb}

# PAIR RULE
# Copies two tracks apart pass, neighbours fail, in either order
test ddbuffer_pairs_two_apart {
    ddbuffer::check_pairs {Ra 3 Sa 4 Rb 5}
}

expect_error ddbuffer_pairs_neighbours {
    ddbuffer::check_pairs {Ra 3 Rb 4}
} {Ra and Rb on Metal3 tracks 3 and 4}

expect_error ddbuffer_pairs_neighbours_other_order {
    ddbuffer::check_pairs {Ra 5 Rb 4}
} {Ra and Rb on Metal3 tracks 5 and 4}

expect_error ddbuffer_pairs_same_track {
    ddbuffer::check_pairs {Ra 4 Rb 4}
} {Ra and Rb on Metal3 tracks 4 and 4}

test ddbuffer_pairs_single_copy {
    ddbuffer::check_pairs {Ra 4 Sb 5}
}

# CROSSINGS
test ddbuffer_crossing_row {
    set ::painted {}
    placed {Xa 1.00} {} {} {Xa 1.00}
    ddbuffer::crossings {Xa 2} 20.0
    set rows [lmap rect $::painted {expr {[lindex $rect 0] eq "metal3" ? [lrange $rect 1 end] : [continue]}}]
    assert_equal $rows {{1.055 0.74 19.105 0.94}}
}

# Rows that share a track: via centres two Metal2 pitches apart pass, one
# pitch leaves 0.19 um of Metal3 between the end caps and fails M3.b
test ddbuffer_crossing_shared_track {
    placed {Xa 1.00 Xa 4.96 Ya 5.92} {} {} {Ya 10.00}
    ddbuffer::crossings {Xa 2 Ya 2} 20.0
}

expect_error ddbuffer_crossing_shared_track_too_close {
    placed {Xa 1.00 Xa 4.96 Ya 5.44} {} {} {Ya 10.00}
    ddbuffer::crossings {Xa 2 Ya 2} 20.0
} {Metal3 track 2: Ya from 5.520 to 9.840 meets Xa}

expect_error ddbuffer_crossing_shared_track_too_close_other_order {
    placed {Xa 1.00 Xa 4.96 Ya 5.44} {} {} {Ya 10.00}
    ddbuffer::crossings {Ya 2 Xa 2} 20.0
} {Metal3 track 2: Xa from 1.200 to 5.040 meets Ya}

expect_error ddbuffer_crossing_unknown_track {
    placed {Xa 1.00} {} {} {Xa 1.00}
    ddbuffer::crossings {Xa 14} 20.0
} {no Metal3 track 14*}
