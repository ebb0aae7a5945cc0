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

# Bands by layer and stretch; a supply wire may stand in for the gap
set shield {metal3 {{from 0 to 10 a {2 5} supply 6 b {7 12}}}}

test ddbuffer_bands_supply_between {
    ddbuffer::check_bands $shield {{Ra 5 0 6} {Rb 7 4 10} {VSS metal3 6 0 10}}
}

test ddbuffer_bands_supply_exactly_over_span {
    ddbuffer::check_bands $shield {{Ra 5 0 6} {Rb 7 4 10} {VSS metal3 6 4 6}}
}

expect_error ddbuffer_bands_supply_missing {
    ddbuffer::check_bands $shield {{Ra 5 0 6} {Rb 7 4 10}}
} {no supply wire on metal3 track 6 covers 4.000 to 6.000, where both copies of R run}

expect_error ddbuffer_bands_supply_short {
    ddbuffer::check_bands $shield {{Ra 5 0 6} {Rb 7 4 10} {VSS metal3 6 4.1 10}}
} {no supply wire on metal3 track 6 covers 4.000 to 6.000*}

test ddbuffer_bands_supply_in_two_rows {
    ddbuffer::check_bands $shield {{Ra 5 0 6} {Rb 7 4 10} {VSS metal3 6 5 10} {VSS metal3 6 0 5}}
}

expect_error ddbuffer_bands_supply_rows_apart {
    ddbuffer::check_bands $shield {{Ra 5 0 6} {Rb 7 4 10} {VSS metal3 6 0 4.9} {VSS metal3 6 5 10}}
} {no supply wire on metal3 track 6 covers*}

expect_error ddbuffer_bands_supply_rows_apart_other_order {
    ddbuffer::check_bands $shield {{VSS metal3 6 5 10} {Rb 7 4 10} {VSS metal3 6 0 4.9} {Ra 5 0 6}}
} {no supply wire on metal3 track 6 covers*}

expect_error ddbuffer_bands_supply_not_between {
    ddbuffer::check_bands {metal3 {{from 0 to 10 a {2 5} supply 9 b {7 12}}}} {}
} {supply track 9 is not between bands a (2 to 5) and b (7 to 12)}

expect_error ddbuffer_bands_supply_on_band_edge {
    ddbuffer::check_bands {metal3 {{from 0 to 10 a {2 5} supply 7 b {7 12}}}} {}
} {supply track 7 is not between*}

expect_error ddbuffer_bands_supply_off_its_track {
    ddbuffer::check_bands $shield {{Ra 5 0 6} {Rb 7 4 10} {VSS metal3 6 0 10} {VDD metal3 9 3 8}}
} {VDD on track 9, not the supply track "6", from 4.000 to 6.000*}

expect_error ddbuffer_bands_signal_on_supply_track {
    ddbuffer::check_bands $shield {{Ra 5 0 6} {Rb 7 4 10} {VSS metal3 6 0 4} {Sa 6 4 8}}
} {Sa on track 6, outside band a (2 to 5) from 4.000 to 6.000*}

# Stretches: the bands step at 5
set stepped {metal3 {{from 0 to 5 a {2 5} supply 6 b {7 12}} {from 5 to 10 a {2 6} supply 7 b {8 12}}}}

test ddbuffer_bands_stepped {
    ddbuffer::check_bands $stepped {{Ra 6 5 10} {Rb 9 0 8} {VSS metal3 6 0 5} {VSS metal3 7 5 10}}
}

expect_error ddbuffer_bands_stepped_just_past {
    ddbuffer::check_bands $stepped {{Ra 6 4.9 10} {Rb 9 0 8} {VSS metal3 6 0 5} {VSS metal3 7 5 10}}
} {Ra on track 6, outside band a (2 to 5) from 4.900 to 5.000*}

expect_error ddbuffer_bands_stepped_b_just_past {
    ddbuffer::check_bands $stepped {{Rb 7 0 5.1} {Ra 2 0 8} {VSS metal3 6 0 5} {VSS metal3 7 5 10}}
} {Rb on track 7, outside band b (8 to 12) from 5.000 to 5.100*}

expect_error ddbuffer_bands_stretches_apart {
    ddbuffer::check_bands {metal3 {{from 0 to 5 a {2 5} b {8 12}} {from 5.1 to 10 a {2 5} b {8 12}}}} {}
} {metal3 stretches leave a gap or overlap at 5.1}

expect_error ddbuffer_bands_stretch_without_b {
    ddbuffer::check_bands {metal3 {{from 0 to 5 a {2 5}}}} {}
} {metal3 stretch "from 0 to 5 a {2 5}" has no b}

expect_error ddbuffer_bands_past_stretches {
    ddbuffer::check_bands {metal3 {{from 0 to 5 a {2 5} b {8 12}}}} {{Ra 2 0 6} {Rb 8 4 10}}
} {Ra on metal3 track 2 has no bands from 4.000 to 6.000*}

# Metal1 lanes: m2 to p1 is 1.265 um, just over three pitches; m3 to p1 is not
test ddbuffer_bands_metal1 {
    ddbuffer::check_bands {metal1 {{from 0 to 10 a {n1 m2} b {p1 p3}}}} {{Ra metal1 n2 0 6} {Rb metal1 p1 4 10}}
}

expect_error ddbuffer_bands_metal1_close {
    ddbuffer::check_bands {metal1 {{from 0 to 10 a {n1 m3} b {p1 p3}}}} {}
} {bands a (n1 to m3) and b (p1 to p3) are 2.14 pitches apart, less than 3}

test ddbuffer_bands_metal1_supply {
    ddbuffer::check_bands {metal1 {{from 0 to 10 a {n1 m2} supply m3 b {p1 p3}}}} \
        {{Ra metal1 m2 0 6} {Rb metal1 p1 4 10} {VSS metal1 m3 0 10}}
}

expect_error ddbuffer_bands_metal1_outside {
    ddbuffer::check_bands {metal1 {{from 0 to 10 a {n1 m2} b {p1 p3}}}} {{Ra metal1 n2 0 6} {Rb metal1 m3 4 10}}
} {Rb on track m3, outside band b (p1 to p3) from 4.000 to 6.000*}

expect_error ddbuffer_bands_metal1_unknown_lane {
    ddbuffer::check_bands {metal1 {{from 0 to 10 a {n1 m2} b {p1 p3}}}} {{Ra metal1 m4 0 6}}
} {no lane m4*}

# Metal2 rows, and pairs that cross on two layers
test ddbuffer_bands_metal2 {
    ddbuffer::check_bands {metal2 {{from 0 to 10 a {2 4} b {10 12}}}} {{Ra metal2 3 0 6} {Rb metal2 11 4 10}}
}

expect_error ddbuffer_bands_metal2_outside {
    ddbuffer::check_bands {metal2 {{from 0 to 10 a {2 4} b {10 12}}}} {{Ra metal2 5 0 6} {Rb metal2 11 4 10}}
} {Ra on track 5, outside band a (2 to 4)*}

expect_error ddbuffer_bands_metal2_without_bands {
    ddbuffer::check_bands {metal3 {{from 0 to 10 a {2 5} b {8 12}}}} {{Ra 2 0 6} {Rb metal2 11 4 10}}
} {Rb on metal2 track 11 has no bands from 4.000 to 6.000*}

test ddbuffer_bands_two_layers {
    ddbuffer::check_bands {metal1 {{from 0 to 10 a {n1 m2} b {p1 p3}}} metal3 {{from 0 to 10 a {2 5} b {8 12}}}} \
        {{Ra 2 0 6} {Rb metal1 p2 4 10}}
}

expect_error ddbuffer_bands_two_layers_wrong_lane {
    ddbuffer::check_bands {metal1 {{from 0 to 10 a {n1 m2} b {p1 p3}}} metal3 {{from 0 to 10 a {2 5} b {8 12}}}} \
        {{Ra 2 0 6} {Rb metal1 n2 4 10}}
} {Rb on track n2, outside band b (p1 to p3)*}

expect_error ddbuffer_bands_unknown_layer {
    ddbuffer::check_bands {metal3 {{from 0 to 10 a {2 5} b {8 12}}}} {{Ra metal4 2 0 6}}
} {no crossing layer metal4*}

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

# Supply wire from the VSS contact next outside the pair's span to its
# mirror, stepping a track at 10, with a riser at each end
test ddbuffer_crossing_supply {
    set ::painted {}
    placed {Xa 2.00 Xb 8.00} {VSS 1.00} {Xb 2.00 Xa 8.00} {VSS 1.00}
    ddbuffer::crossings {metal3 {{from 0 to 10 a {2 5} supply 6 b {7 12}}
        {from 10 to 20 a {2 6} supply 7 b {8 12}}}} {Xa 2 Xb 9} 20.0
    set expected {
        metal3 {2.015 0.740 11.905 0.940}
        metal3 {7.775 3.680 18.145 3.880}
        metal3 {0.935 2.420 10.145 2.620}
        metal3 {9.855 2.840 19.065 3.040}
        metal3 {9.900 2.420 10.100 3.040}
        via1 {0.98 0.74 1.18 0.94}
        via1 {18.82 0.74 19.02 0.94}
        via2 {0.98 2.42 1.18 2.62}
        via2 {18.82 2.84 19.02 3.04}
    }
    foreach {layer box} $expected {
        set found 0
        foreach rect $::painted {
            if {[lindex $rect 0] ne $layer} {
                continue
            }
            set same 1
            foreach value [lrange $rect 1 end] bound $box {
                if {abs($value - $bound) > 1e-6} {
                    set same 0
                }
            }
            incr found $same
        }
        if {!$found} {
            error "no $layer $box"
        }
    }
}

expect_error ddbuffer_crossing_supply_no_contact {
    placed {Xa 2.00 Xb 8.00} {VSS 9.00} {Xb 2.00 Xa 8.00} {VSS 9.00}
    ddbuffer::crossings {metal3 {{from 0 to 20 a {2 5} supply 6 b {7 12}}}} {Xa 2 Xb 9} 20.0
} {no VSS contact in the nMOS row of half a below 8.08}

expect_error ddbuffer_crossing_supply_meets_row {
    placed {Xa 2.00 Xb 8.00 Ya 3.00} {VSS 1.00} {Xb 2.00 Xa 8.00 Ya 19.00} {VSS 1.00}
    ddbuffer::crossings {metal3 {{from 0 to 10 a {2 5} supply 6 b {7 12}}
        {from 10 to 20 a {2 6} supply 7 b {8 12}}}} {Xa 2 Xb 9 Ya 6} 20.0
} {Metal3 track 6: supply wire from 1.08 to 10 meets Ya}

expect_error ddbuffer_crossing_supply_no_pair {
    placed {Xa 2.00} {VSS 1.00} {Xa 8.00} {VSS 1.00}
    ddbuffer::crossings {metal3 {{from 0 to 20 a {2 5} supply 6 b {7 12}}}} {Xa 2} 20.0
} {no pair has terminals in both halves at one x}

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
