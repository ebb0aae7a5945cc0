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

proc tech {args} {}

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

# BANDS
# a copies on 2 to 5 and b copies on 8 to 12 are three pitches apart
test ddbuffer_bands_three_apart {
    ddbuffer::check_bands {a {2 5} b {8 12}} {Ra 2 Sa 5 Rb 8 Sb 12}
}

test ddbuffer_bands_b_below {
    ddbuffer::check_bands {a {8 12} b {2 5}} {Ra 8 Rb 5}
}

expect_error ddbuffer_bands_two_apart {
    ddbuffer::check_bands {a {2 5} b {7 12}} {Ra 2 Rb 7}
} {bands a (2 to 5) and b (7 to 12) are 2 pitches apart, less than 3}

expect_error ddbuffer_bands_two_apart_b_below {
    ddbuffer::check_bands {a {7 12} b {2 5}} {Ra 7 Rb 2}
} {bands a (7 to 12) and b (2 to 5) are 2 pitches apart, less than 3}

expect_error ddbuffer_bands_overlap {
    ddbuffer::check_bands {a {2 6} b {5 12}} {}
} {bands a (2 to 6) and b (5 to 12) are -1 pitches apart*}

expect_error ddbuffer_bands_copy_outside {
    ddbuffer::check_bands {a {2 5} b {8 12}} {Ra 2 Rb 6}
} {Rb on track 6, outside band b (8 to 12)}

expect_error ddbuffer_bands_copy_in_other_band {
    ddbuffer::check_bands {a {2 5} b {8 12}} {Ra 9}
} {Ra on track 9, outside band a (2 to 5)}

expect_error ddbuffer_bands_no_copy {
    ddbuffer::check_bands {a {2 5} b {8 12}} {Rea 2 Lx 3}
} {Lx is no copy of a pair and has no band}

expect_error ddbuffer_bands_past_rail {
    ddbuffer::check_bands {a {1 4} b {8 12}} {}
} {no Metal3 track 1*}

expect_error ddbuffer_bands_empty {
    ddbuffer::check_bands {a {5 2} b {8 12}} {}
} {band from track 5 to 2 is empty}

# CROSSINGS
set bands {a {2 5} b {8 12}}

test ddbuffer_crossing_row {
    set ::painted {}
    placed {Xa 1.00} {} {} {Xa 1.00}
    ddbuffer::crossings $bands {Xa 2} 20.0
    set rows [lmap rect $::painted {expr {[lindex $rect 0] eq "metal3" ? [lrange $rect 1 end] : [continue]}}]
    assert_equal $rows {{1.055 0.740 19.105 0.940}}
}

# One obstruction a band, from its outer wire edge to the middle of the gap
test ddbuffer_crossing_band_obs {
    set ::painted {}
    placed {Xa 1.00 Ya 3.00 Xb 2.00} {} {} {Xa 1.00 Ya 1.00 Xb 9.00}
    ddbuffer::crossings $bands {Xa 2 Ya 3 Xb 9} 20.0
    set obs [lmap rect $::painted {expr {[lindex $rect 0] eq "obsm3" ? [lrange $rect 1 end] : [continue]}}]
    assert_equal [llength $obs] 2
    foreach value [lindex $obs 0] expected {1.055 0.74 19.105 2.73} {
        assert_near $value $expected 0 1e-6
    }
    foreach value [lindex $obs 1] expected {2.015 2.73 10.945 5.14} {
        assert_near $value $expected 0 1e-6
    }
}

# Rows that share a track: via centres two Metal2 pitches apart pass, one
# pitch leaves 0.19 um of Metal3 between the end caps and fails M3.b
test ddbuffer_crossing_shared_track {
    placed {Xa 1.00 Xa 4.96 Ya 5.92} {} {} {Ya 10.00}
    ddbuffer::crossings $bands {Xa 2 Ya 2} 20.0
}

expect_error ddbuffer_crossing_shared_track_too_close {
    placed {Xa 1.00 Xa 4.96 Ya 5.44} {} {} {Ya 10.00}
    ddbuffer::crossings $bands {Xa 2 Ya 2} 20.0
} {Metal3 track 2: Ya from 5.520 to 9.840 meets Xa}

expect_error ddbuffer_crossing_shared_track_too_close_other_order {
    placed {Xa 1.00 Xa 4.96 Ya 5.44} {} {} {Ya 10.00}
    ddbuffer::crossings $bands {Ya 2 Xa 2} 20.0
} {Metal3 track 2: Xa from 1.200 to 5.040 meets Ya}
