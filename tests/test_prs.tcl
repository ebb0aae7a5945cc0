source prs/read.tcl

proc weak_count {cell} {
    set count 0
    foreach rule [dict get $cell rules] {
        incr count [dict get $rule weak]
    }
    return $count
}

# LIBRARY CELLS
test prs_c2_1 {
    set cell [prs::read cells/rodup_c2_1/rodup_c2_1.prs]
    assert_equal [dict get $cell cell] rodup_c2_1
    assert_equal [dict get $cell inputs] {A B}
    assert_equal [dict get $cell outputs] Y
    assert_equal [llength [dict get $cell rules]] 6
    assert_equal [weak_count $cell] 2
}

test prs_wc2_1 {
    set cell [prs::read cells/rodup_wc2_1/rodup_wc2_1.prs]
    assert_equal [dict get $cell cell] rodup_wc2_1
    assert_equal [llength [dict get $cell rules]] 2
    assert_equal [weak_count $cell] 2
}

test prs_pchb4 {
    foreach cell {rodup_pchb4 rodup_pchb4t} {
        set read [prs::read cells/rodup_pchb4/$cell.prs]
        assert_equal [dict get $read cell] $cell
        assert_equal [dict get $read inputs] {L0 L1 L2 L3 Re RN}
        assert_equal [dict get $read outputs] {Le R0 R1 R2 R3}
        assert_equal [llength [dict get $read rules]] 36
        assert_equal [weak_count $read] 10
    }
}

test prs_every_cell {
    set paths [glob cells/*/*.prs]
    foreach path $paths {
        set cell [prs::read $path]
        assert_equal [dict get $cell cell] [file rootname [file tail $path]]
    }
}

# RULE SYNTAX
test prs_full_syntax {
    set cell [prs::read tests/cases/prs/full_syntax.prs]
    set rules [dict get $cell rules]
    assert_equal [llength $rules] 10
    assert_equal [weak_count $cell] 2

    set rule [lindex $rules 5]
    assert_equal [dict get $rule guard] "~(_Ya' | _Yb')"
    assert_equal [dict get $rule node] Ya
    assert_equal [dict get $rule sense] +
    assert_equal [dict get $rule line] 13

    set rule [lindex $rules 6]
    assert_equal [dict get $rule node] _Ya'
    assert_equal [dict get $rule sense] -
    assert_equal [dict get $rule weak] 1

    assert_equal [dict get [lindex $rules 8] guard] "(_Ya' & _Yb')"
    assert_equal [string trim [dict get $cell environment]] "Aa Ba Ab Bb"
    assert_equal [dict get $cell pairs] "Ya Yb"
    assert_equal [dict get $cell checkers] "Ya Yb"
}

# BAD FILES
expect_error prs_missing_file {
    prs::read tests/cases/prs/absent.prs
} {*absent.prs*}

expect_error prs_garbled_rule {
    prs::read tests/cases/prs/garbled_rule.prs
} {*garbled_rule.prs:7:*}

expect_error prs_unknown_command {
    prs::read tests/cases/prs/unknown_command.prs
} {*unknown_command.prs:4:*exec*}

expect_error prs_tcl_command {
    prs::read tests/cases/prs/tcl_command.prs
} {*tcl_command.prs:2:*set*}

expect_error prs_input_target {
    prs::read tests/cases/prs/input_target.prs
} {*input_target.prs:7:*B*}

expect_error prs_undeclared_guard {
    prs::read tests/cases/prs/undeclared_guard.prs
} {*undeclared_guard.prs:5:*C*}

expect_error prs_missing_cell {
    prs::read tests/cases/prs/missing_cell.prs
} {*missing_cell.prs:1:*cell*}

expect_error prs_duplicate_cell {
    prs::read tests/cases/prs/duplicate_cell.prs
} {*duplicate_cell.prs:4:*}

expect_error prs_unbalanced_guard {
    prs::read tests/cases/prs/unbalanced_guard.prs
} {*unbalanced_guard.prs:5:*}

expect_error prs_weak_attribute {
    prs::read tests/cases/prs/weak_attribute.prs
} {*weak_attribute.prs:7:*}
