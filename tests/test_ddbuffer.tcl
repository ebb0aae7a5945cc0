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
# Rows are {net track x1 x2}. Ra and Rb both run from 4 to 6.
test ddbuffer_bands_three_apart {
    ddbuffer::check_bands {a {2 5} b {8 12}} {{Ra 2 0 6} {Sa 5 0 6} {Rb 8 4 10} {Sb 12 4 10}}
}

test ddbuffer_bands_b_below {
    ddbuffer::check_bands {a {8 12} b {2 5}} {{Ra 8 0 6} {Rb 5 4 10}}
}

expect_error ddbuffer_bands_two_apart {
    ddbuffer::check_bands {a {2 5} b {7 12}} {{Ra 2 0 6} {Rb 7 4 10}}
} {bands a (2 to 5) and b (7 to 12) are 2 pitches apart, less than 3}

expect_error ddbuffer_bands_two_apart_b_below {
    ddbuffer::check_bands {a {7 12} b {2 5}} {{Ra 7 0 6} {Rb 2 4 10}}
} {bands a (7 to 12) and b (2 to 5) are 2 pitches apart, less than 3}

expect_error ddbuffer_bands_overlap {
    ddbuffer::check_bands {a {2 6} b {5 12}} {}
} {bands a (2 to 6) and b (5 to 12) are -1 pitches apart*}

expect_error ddbuffer_bands_past_rail {
    ddbuffer::check_bands {a {1 4} b {8 12}} {}
} {no Metal3 track 1*}

expect_error ddbuffer_bands_empty {
    ddbuffer::check_bands {a {5 2} b {8 12}} {}
} {band from track 5 to 2 is empty}

# A copy outside its band fails only where both copies of some pair run
expect_error ddbuffer_bands_copy_outside {
    ddbuffer::check_bands {a {2 5} b {8 12}} {{Ra 2 0 6} {Rb 6 4 10}}
} {Rb on track 6, outside band b (8 to 12) from 4.000 to 6.000, where both copies of R run}

expect_error ddbuffer_bands_copy_outside_rows_swapped {
    ddbuffer::check_bands {a {2 5} b {8 12}} {{Rb 6 4 10} {Ra 2 0 6}}
} {Rb on track 6, outside band b (8 to 12) from 4.000 to 6.000, where both copies of R run}

expect_error ddbuffer_bands_copy_in_other_band {
    ddbuffer::check_bands {a {2 5} b {8 12}} {{Ra 9 0 6} {Rb 10 4 10}}
} {Ra on track 9, outside band a (2 to 5) from 4.000 to 6.000*}

test ddbuffer_bands_copy_anywhere_alone {
    ddbuffer::check_bands {a {2 5} b {8 12}} {{Ra 10 0 3.9} {Rb 8 4 10} {Sa 6 0 3} {Sb 2 7 10}}
}

# Rows that only touch end to end share no x
test ddbuffer_bands_copies_touching {
    ddbuffer::check_bands {a {2 5} b {8 12}} {{Ra 10 0 4} {Rb 8 4 10}}
}

# A net in the gap, over a span where both copies of another pair run and
# just past it
expect_error ddbuffer_bands_net_in_gap {
    ddbuffer::check_bands {a {2 5} b {8 12}} {{Ra 2 0 6} {Rb 8 4 10} {Sa 6 5.9 12}}
} {Sa on track 6, outside band a (2 to 5) from 5.900 to 6.000*}

expect_error ddbuffer_bands_net_in_gap_b_below {
    ddbuffer::check_bands {a {8 12} b {2 5}} {{Sb 7 5.9 12} {Ra 8 0 6} {Rb 2 4 10}}
} {Sb on track 7, outside band b (2 to 5) from 5.900 to 6.000*}

test ddbuffer_bands_net_in_gap_past_span {
    ddbuffer::check_bands {a {2 5} b {8 12}} {{Ra 2 0 6} {Rb 8 4 10} {Sa 6 6.0 12}}
}

expect_error ddbuffer_bands_no_copy {
    ddbuffer::check_bands {a {2 5} b {8 12}} {{Ra 2 0 6} {Rb 8 4 10} {lna2 3 5 7}}
} {lna2 on track 3 is no copy of a pair and has no band from 5.000 to 6.000*}

test ddbuffer_bands_no_copy_alone {
    ddbuffer::check_bands {a {2 5} b {8 12}} {{Ra 2 0 6} {Rb 8 4 10} {lna2 3 6 7}}
}

expect_error ddbuffer_bands_garbled_row {
    ddbuffer::check_bands {a {2 5} b {8 12}} {{Ra 2 0}}
} {crossing row "Ra 2 0" is not {net track x1 x2} or {net layer track x1 x2}}

expect_error ddbuffer_bands_no_span {
    ddbuffer::check_bands {a {2 5} b {8 12}} {{Ra 2 6 6}}
} {Ra on track 2: no span from "6" to "6"}

expect_error ddbuffer_bands_row_past_rail {
    ddbuffer::check_bands {a {2 5} b {8 12}} {{Ra 13 0 6}}
} {no Metal3 track 13*}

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

# SECTIONS
test ddbuffer_sections_as_drawn {
    ddbuffer::check_sections $ddbuffer::sections
}

test ddbuffer_sections_other_half_in_cross {
    ddbuffer::check_sections {own {n {A:1 -BX- C:1} p {A:1 -BX- C:1}} cross {n {A:1 -BY- C:1} p {A:1 -BY- C:1}}}
}

expect_error ddbuffer_sections_other_half_outside {
    ddbuffer::check_sections {own {n {A:1 -BX-CY- C:1} p {A:1 -BX- C:1}} cross {n {A:1 -BY- C:1} p {A:1 -BY- C:1}}}
} {section own, n chain: -BX-CY- gates on the other half outside the cross section}

expect_error ddbuffer_sections_other_half_outside_p_first {
    ddbuffer::check_sections {own {n {A:1 -BX- C:1} p {A:1 -CY@-BX- C:1}} cross {n {A:1 -BY- C:1} p {A:1 -BY- C:1}}}
} {section own, p chain: -CY@-BX- gates on the other half outside the cross section}

test ddbuffer_sections_other_half_diffusion {
    ddbuffer::check_sections {own {n {AY:1 -BX- C:1} p {A:1 -BX- C:1}} cross {n {A:1 -BY- C:1} p {A:1 -BY- C:1}}}
}

expect_error ddbuffer_sections_cross_not_last {
    ddbuffer::check_sections {cross {n {A:1 -BY- C:1} p {A:1 -BY- C:1}} own {n {A:1 -BX- C:1} p {A:1 -BX- C:1}}}
} {sections cross own do not end with the cross section}

expect_error ddbuffer_sections_missing_chain {
    ddbuffer::check_sections {own {n {A:1 -BX- C:1}} cross {n {A:1 -BY- C:1} p {A:1 -BY- C:1}}}
} {section own has no p chain}
