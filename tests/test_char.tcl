source char/char.tcl

set cases tests/cases/char
set work [file normalize build/test-char]
file delete -force $work
file mkdir $work
set char::out $work/plan

set corners [char::read_corners signoff/rodup.limits.toml]
set tt [lindex $corners 0]

proc assert_rows {actual expected tolerance {floor 0}} {
    assert_equal [llength $actual] [llength $expected]
    foreach row $actual other $expected {
        assert_equal [llength $row] [llength $other]
        foreach value $row wanted $other {
            if {$wanted eq ""} {
                assert_equal $value ""
            } else {
                assert_near $value $wanted $tolerance $floor
            }
        }
    }
}

# DELAY AND SLEW
test char_delay {
    set times {0 1 2 3 4 5}
    set input {0 0 1.2 1.2 1.2 1.2}
    set output {1.2 1.2 1.2 1.2 0 0}
    assert_near [char::delay $times $input rise $output fall 1.2] 2.0 1e-12
}

# An output that crossed before the input moved must not count
test char_delay_early_output {
    set times {0 1 2 3 4 5}
    set input {0 0 1.2 1.2 1.2 1.2}
    set output {0 1.2 1.2 0 1.2 1.2}
    assert_near [char::delay $times $input rise $output rise 1.2] 2.0 1e-12
}

expect_error char_delay_output_short {
    char::delay {0 1 2 3 4} {0 0 1.2 1.2 1.2} rise {1.2 1.2 1.2 0.6001 0.6001} fall 1.2
} {*no fall crossing of 0.6*}

test char_delay_output_just_past {
    set delay [char::delay {0 1 2 3 4} {0 0 1.2 1.2 1.2} rise {1.2 1.2 1.2 0.5999 0.5999} fall 1.2]
    assert_near $delay [expr {0.5 + 0.6 / 0.6001}] 1e-12
}

test char_slew {
    set times {0 1 2 3 5 6}
    set values {0 0 1.2 1.2 0 0}
    assert_near [char::slew $times $values rise 1.2] 0.6 1e-12
    assert_near [char::slew $times $values fall 1.2] 1.2 1e-12
}

expect_error char_slew_peak_below {
    char::slew {0 1 2 3} {0 0 0.9599 0.9599} rise 1.2
} {*no rise crossing of 0.96*}

test char_slew_peak_above {
    assert_near [char::slew {0 1 2} {0 0 0.9601} rise 1.2] [expr {0.72 / 0.9601}] 1e-9
}

expect_error char_slew_fall_short {
    char::slew {0 1 2} {1.2 1.2 0.2401} fall 1.2
} {*no fall crossing of 0.24*}

test char_slew_fall_just_past {
    assert_near [char::slew {0 1 2} {1.2 1.2 0.2399} fall 1.2] [expr {0.72 / 0.9601}] 1e-9
}

# INTEGRALS
test char_integrate_ramp {
    set times {0 1 2}
    set values {0 1 2}
    assert_near [char::integrate $times $values 0 2] 2.0 1e-12
    assert_near [char::integrate $times $values 0.5 1.5] 1.0 1e-12
    assert_near [char::integrate $times $values 1.5 2] 0.875 1e-12
}

expect_error char_integrate_before_start {
    char::integrate {0 1 2} {0 1 2} -1e-6 2
} {*outside the waveform*}

expect_error char_integrate_past_end {
    char::integrate {0 1 2} {0 1 2} 0 2.000001
} {*outside the waveform*}

test char_integrate_whole_waveform {
    assert_near [char::integrate {0 1 2} {0 1 2} 0 2] 2.0 1e-12
    assert_near [char::integrate {0 1 2} {0 1 2} 1e-6 2] [expr {2.0 - 0.5e-12}] 1e-12
}

expect_error char_integrate_empty_window {
    char::integrate {0 1 2} {0 1 2} 1 1
} {*empty window*}

test char_mean {
    assert_near [char::mean {0 1 2} {0 1 2} 0 2] 1.0 1e-12
    assert_near [char::mean {0 1 2} {0 1 2} 1 2] 1.5 1e-12
}

test char_pwl_points {
    set sequence {{A 0 B 0} {A 0 B 1} {A 1 B 1}}
    assert_rows [list [char::pwl_points $sequence A 1.2 2e-9 1e-10]] {{0 0 4e-9 0 4.1e-9 1.2}} 1e-12
    assert_rows [list [char::pwl_points $sequence B 1.2 2e-9 1e-10]] {{0 0 2e-9 0 2.05e-9 1.2}} 1e-12
}

# ENERGY AND POWER
test char_supply_energy {
    set waves [dict create time {0 1e-9 2e-9} i(vvdd) {0 -1e-3 -2e-3}]
    assert_near [char::supply_energy $waves 1.2 0 2e-9] 2.4e-12 1e-12
    assert_near [char::supply_energy $waves 1.2 0 1e-9] 0.6e-12 1e-12
}

expect_error char_supply_energy_outside {
    char::supply_energy [dict create time {0 1e-9 2e-9} i(vvdd) {0 -1e-3 -2e-3}] 1.2 0 2.1e-9
} {*outside the waveform*}

# The B source takes power back, so its sign matters
test char_source_power {
    set waves [dict create time {0 1e-9 2e-9} i(vvdd) {-1e-6 -1e-6 -1e-6} \
        v(a) {0 0.6 1.2} i(va) {-1e-6 -1e-6 -1e-6} v(b) {1.2 1.2 1.2} i(vb) {1e-6 1e-6 1e-6}]
    set spec [dict create inputs {A B}]
    assert_near [char::source_power $waves $spec 1.2 0 2e-9] 0.6e-6 1e-12
    assert_near [char::source_power $waves $spec 1.2 1e-9 2e-9] 0.9e-6 1e-12
}

expect_error char_source_power_missing_input {
    set waves [dict create time {0 1e-9 2e-9} i(vvdd) {0 0 0} v(a) {0 0 0} i(va) {0 0 0}]
    char::source_power $waves [dict create inputs {A B}] 1.2 0 2e-9
} {*no vector v(b)*}

# MEASUREMENT FROM FILES
test char_arc_combinational {
    set arc [dict create related A pin Y type combinational sense positive_unate window 4]
    set job [dict create dir $cases arc $arc edge rise sequence {{A 0 B 1} {A 1 B 1}} \
        points {{0.01 0.001 arc_rise.txt 2e-9 1e-11}}]
    assert_rows [char::measure_arc $job $arc [dict get $job edge] [dict get $job sequence] $tt] {{0.01 0.001 0.25 0.12 0.00096}} 1e-9
}

test char_arc_disable {
    set arc [dict create related A pin Y type three_state_disable sense non_unate window 30]
    set job [dict create dir $cases arc $arc edge rise sequence {{A 1 B 1} {A 0 B 1}} \
        points {{0.01 0.001 arc_disable.txt 2e-9 1e-11}}]
    assert_rows [char::measure_arc $job $arc [dict get $job edge] [dict get $job sequence] $tt] {{0.01 0.001 0.25 0.6 {}}} 1e-9
}

expect_error char_arc_missing_wave {
    set arc [dict create related A pin Y type combinational sense positive_unate window 4]
    set job [dict create dir $cases arc $arc edge rise sequence {{A 0 B 1} {A 1 B 1}} \
        points {{0.01 0.001 arc_rise.txt 2e-9 1e-11} {0.05 0.001 absent.txt 2e-9 1e-11}}]
    char::measure_arc $job $arc [dict get $job edge] [dict get $job sequence] $tt
} {*absent.txt (slew 0.05 ns, load 0.001 pF): no waveform file*}

test char_pin_charge {
    set job [dict create dir $cases points {{A 0.01 2e-9 4e-9 pin_wave.txt}}]
    set pins [char::measure_pins $job $tt]
    assert_equal [dict keys $pins] A
    assert_rows [dict get $pins A] {{0.01 0.004 0.004 0.012 0}} 1e-9 1e-12
}

# Both copies of a pair toggle together, each charge from its own source,
# and they share the energy from VDD equally
test char_pin_pair_charge {
    set job [dict create dir $cases points {{{Aa Ab} 0.01 2e-9 4e-9 pin_pair_wave.txt}}]
    set pins [char::measure_pins $job $tt]
    assert_equal [dict keys $pins] {Aa Ab}
    assert_rows [dict get $pins Aa] {{0.01 0.004 0.004 0.006 0}} 1e-9 1e-12
    assert_rows [dict get $pins Ab] {{0.01 0.002 0.002 0.006 0}} 1e-9 1e-12
}

expect_error char_pin_pair_stranger {
    char::read_arcs $cases/pin_pair_stranger.tcl
} {*pin_pair_stranger.tcl: pins "Aa B" are not a legal pair}

expect_error char_pin_pair_starts_high {
    char::read_arcs $cases/pin_pair_high.tcl
} {*pin_pair_high.tcl: pin Ab must start low}

expect_error char_pin_pair_empty {
    char::read_arcs $cases/pin_pair_empty.tcl
} {*pin_pair_empty.tcl: pin names no input}

# The quiet supply is taken over the 0.5 ns before the rise
expect_error char_pin_quiet_window_outside {
    char::measure_pins [dict create dir $cases points {{A 0.01 0.49e-9 4e-9 pin_wave.txt}}] $tt
} {*outside the waveform*}

test char_pin_quiet_window_inside {
    set pins [char::measure_pins [dict create dir $cases points {{A 0.01 0.5e-9 4e-9 pin_wave.txt}}] $tt]
    assert_rows [dict get $pins A] {{0.01 0.004 0.004 0.012 0}} 1e-9 1e-12
}

test char_output_charge {
    set job [dict create dir $cases points {{2e-9 4e-9 output_wave.txt}}]
    assert_rows [list [char::measure_output $job $tt]] {{0.0016 0.0015}} 1e-9
}

expect_error char_leakage_negative {
    write_text $work/leak_negative.txt "time i(vvdd) v(a) i(va)\n0 1e-9 0 0\n1e-9 1e-9 0 0\n2e-9 1e-9 0 0\n"
    set job [dict create dir $work points {{{A} 0.5e-9 1.5e-9 leak_negative.txt}}]
    char::measure_leakage $job [dict create inputs {A}] $tt
} {*leak_negative.txt: leakage of A is -1.2 nW, so the state has not settled; lengthen leakage_wait*}

test char_leakage_zero {
    write_text $work/leak_zero.txt "time i(vvdd) v(a) i(va)\n0 0 0 0\n1e-9 0 0 0\n2e-9 0 0 0\n"
    set job [dict create dir $work points {{{A} 0.5e-9 1.5e-9 leak_zero.txt}}]
    assert_equal [lindex [char::measure_leakage $job [dict create inputs {A}] $tt] 0 1] 0.0
}

test char_leakage_wait {
    set spec [char::read_arcs cells/rodup_pchb_1/arcs.tcl]
    assert_equal [dict get $spec leakage_wait] 10
    set job [lindex [char::plan $spec $tt [file normalize cells/rodup_pchb_1/rodup_pchb_1.spice]] end]
    assert_equal [dict get $job kind] leakage
    lassign [lindex [dict get $job points] 0] when from to
    assert_near $to [expr {2 * 0.9e-9 + 10e-9 - 10e-12}] 1e-9
    assert_equal [dict get [char::read_arcs cells/rodup_c2_1/arcs.tcl] leakage_wait] 2.0
}

test char_leakage_power {
    set job [dict create dir $cases points {{{A & !B} 0.5e-9 1.5e-9 leakage_wave.txt}}]
    set leakage [char::measure_leakage $job [dict create inputs {A B}] $tt]
    assert_equal [lindex $leakage 0 0] {A & !B}
    assert_near [lindex $leakage 0 1] 0.0036 1e-9
}

# WORST OF TABLES
test char_worst_tables {
    set first {{0.01 0.001 0.2 0.1 0.003} {0.01 0.005 0.3 0.2 0.004}}
    set second {{0.01 0.001 0.25 0.08 0.005} {0.01 0.005 0.28 0.25 0.002}}
    set worst {{0.01 0.001 0.25 0.1 0.005} {0.01 0.005 0.3 0.25 0.004}}
    assert_equal [char::worst_tables [list $first $second]] $worst
    assert_equal [char::worst_tables [list $second $first]] $worst
}

test char_worst_tables_no_energy {
    set first {{0.01 0.001 0.2 0.1 {}}}
    set second {{0.01 0.001 0.25 0.08 {}}}
    assert_equal [char::worst_tables [list $first $second]] {{0.01 0.001 0.25 0.1 {}}}
}

expect_error char_worst_tables_empty {
    char::worst_tables {}
} {*no tables*}

expect_error char_worst_tables_short_first {
    char::worst_tables {{{0.01 0.001 0.2 0.1 0.003}} {{0.01 0.001 0.25 0.08 0.005} {0.01 0.005 0.28 0.25 0.002}}}
} {*point count 2 differs from the first table's 1*}

expect_error char_worst_tables_short_second {
    char::worst_tables {{{0.01 0.001 0.25 0.08 0.005} {0.01 0.005 0.28 0.25 0.002}} {{0.01 0.001 0.2 0.1 0.003}}}
} {*point count 1 differs from the first table's 2*}

test char_nearest_point {
    set table {{0.04 0.005 1.0} {0.07 0.005 2.0}}
    assert_equal [char::nearest_point $table 0.05 0.005] {0.04 0.005 1.0}
    assert_equal [char::nearest_point [lreverse $table] 0.05 0.005] {0.04 0.005 1.0}
    set table {{0.05 0.02 3.0} {0.05 0.001 4.0}}
    assert_equal [char::nearest_point $table 0.05 0.005] {0.05 0.02 3.0}
    assert_equal [char::nearest_point [lreverse $table] 0.05 0.005] {0.05 0.02 3.0}
}

expect_error char_nearest_point_empty {
    char::nearest_point {} 0.05 0.005
} {*empty table*}

# WAVEFORM FILES
test char_waves_read {
    set waves [spice::read_waves $cases/arc_rise.txt]
    assert_equal [dict keys $waves] {time v(y) v(a) v(b) i(vvdd) i(va) i(vb)}
    assert_equal [llength [spice::column $waves time]] 7
    assert_equal [lindex [spice::column $waves v(y)] 4] 6.00000000e-01
}

expect_error char_waves_missing_vector {
    spice::column [spice::read_waves $cases/arc_rise.txt] i(vout)
} {*no vector i(vout)*}

# ARCS FILES
expect_error char_arcs_missing_file {
    char::read_arcs $cases/absent.tcl
} {*no arcs file*}

expect_error char_arcs_unknown_command {
    char::read_arcs $cases/unknown_command.tcl
} {*unknown_command.tcl: invalid command name "drive_strength"*}

expect_error char_arcs_exec {
    char::read_arcs $cases/exec_command.tcl
} {*exec_command.tcl: invalid command name "exec"*}

expect_error char_arcs_set {
    char::read_arcs $cases/set_command.tcl
} {*set_command.tcl: invalid command name "set"*}

expect_error char_arcs_two_inputs_move {
    char::read_arcs $cases/two_inputs_move.tcl
} {*two_inputs_move.tcl: arc A Y: the measured edge must move A alone or with its pair, not "A B"*}

test char_arcs_pair_moves_together {
    set spec [char::read_arcs $cases/pair_moves.tcl]
    assert_equal [llength [dict get $spec arcs]] 2
}

expect_error char_arcs_pair_with_stranger {
    char::read_arcs $cases/pair_with_stranger.tcl
} {*pair_with_stranger.tcl: arc Aa Y: the measured edge must move Aa alone or with its pair, not "Aa Ba"*}

expect_error char_arcs_pair_unknown_input {
    char::read_arcs $cases/pair_unknown_input.tcl
} {*pair_unknown_input.tcl: Ac is not an input*}

expect_error char_arcs_unknown_timing_type {
    char::read_arcs $cases/unknown_timing_type.tcl
} {*unknown_timing_type.tcl: unknown timing type setup_rising*}

expect_error char_arcs_negative_slew {
    char::read_arcs $cases/negative_slew.tcl
} {*negative_slew.tcl: slew must be a positive number, not "-0.05"*}

expect_error char_arcs_no_runs {
    char::read_arcs $cases/no_runs.tcl
} {*no_runs.tcl: no runs given*}

expect_error char_arcs_unknown_input {
    char::read_arcs $cases/unknown_input.tcl
} {*unknown_input.tcl: C is not an input*}

# A copy of the real file with one run too many stated
expect_error char_arcs_runs_differ {
    set text [read_text cells/rodup_c2_1/arcs.tcl]
    if {[regsub -line {^runs 113$} $text {runs 114} text] != 1} {
        error "no runs line to change"
    }
    file mkdir $work/runs
    write_text $work/runs/arcs.tcl $text
    set spec [char::read_arcs $work/runs/arcs.tcl]
    char::plan $spec $tt [file normalize cells/rodup_c2_1/rodup_c2_1.spice]
} {*rodup_c2_1 plans 113 runs a corner, but its arcs file states 114*}

# LIMITS FILES
expect_error char_limits_missing_file {
    char::read_corners $cases/absent.toml
} {*no limits file*}

expect_error char_limits_unreadable_line {
    char::read_corners $cases/unreadable_line.toml
} {*unreadable_line.toml:6: cannot read "vdd 1.20"*}

expect_error char_limits_corner_without_key {
    char::read_corners $cases/corner_without_hbt.toml
} {*corner_without_hbt.toml: a corner has no hbt*}

# NGSPICE RUNNER
proc run_case {name} {
    global cases work
    set dir $work/$name
    file mkdir $dir
    file copy -force $cases/$name.sp $dir/deck.sp
    char::run_jobs [list [dict create dir $dir deck deck.sp]] 1
    return [read_text $dir/ngspice.log]
}

test char_run_good_deck {
    set log [run_case good]
    if {![regexp {v\(b\) = 6\.0+e-01} $log]} {
        error "no divider voltage in the log:\n$log"
    }
}

# A .spiceinit in the run folder or in SPICE_USERINIT_DIR must not reach the run
test char_run_ignores_spiceinit {
    set dir $work/spiceinit
    file mkdir $dir/user
    write_text $dir/.spiceinit "echo run folder init\n"
    write_text $dir/user/.spiceinit "echo user init\n"
    file copy -force $cases/good.sp $dir/deck.sp
    set env(SPICE_USERINIT_DIR) $dir/user
    try {
        char::run_jobs [list [dict create dir $dir deck deck.sp]] 1
    } finally {
        unset env(SPICE_USERINIT_DIR)
    }
    set log [read_text $dir/ngspice.log]
    if {[regexp {run folder init|user init} $log found]} {
        error "ngspice read a .spiceinit: \"$found\""
    }
    if {![regexp {v\(b\) = 6\.0+e-01} $log]} {
        error "no divider voltage in the log:\n$log"
    }
}

expect_error char_run_garbled_deck {
    run_case garbled
} {*ngspice failed in 1 of 1 jobs*}

expect_error char_run_failed_analysis {
    run_case failed_analysis
} {*ngspice failed in 1 of 1 jobs*}

# LIBERTY AND SPECIFY WRITERS
# Synthetic tables whose values tell the slew, the load and the arc apart
proc synthetic_table {spec base} {
    set table {}
    foreach slew [dict get $spec slews] {
        foreach load [dict get $spec loads] {
            lappend table [list $slew $load [expr {$base + $slew + $load}] [expr {$base + 2 * $slew}] 0.001]
        }
    }
    return $table
}

proc synthetic_result {spec} {
    set arcs {}
    set base 0.1
    foreach arc [dict get $spec arcs] {
        foreach entry [dict get $arc edges] {
            lappend arcs [list [dict get $arc related] [dict get $arc pin] [dict get $arc type] \
                [dict get $arc sense] [lindex $entry 0] [synthetic_table $spec $base]]
            set base [expr {$base + 0.1}]
        }
    }
    set pins [dict create]
    foreach name [dict get $spec inputs] {
        dict set pins $name [lmap slew [dict get $spec slews] {list $slew 0.002 0.002 0.0005 0.0005}]
    }
    set leakage [lmap state [dict get $spec leakage] {list [dict get $state when] 0.003}]
    return [dict create arcs $arcs pins $pins leakage $leakage output {0.0016 0.0015}]
}

set wc2 [char::read_arcs cells/rodup_wc2_1/arcs.tcl]
set wc2_result [synthetic_result $wc2]

proc write_wc2 {name result} {
    global work tt wc2
    set path $work/$name.lib
    char::write_liberty $path $tt [dict create rodup_wc2_1 $wc2] [dict create rodup_wc2_1 $result]
    return $path
}

# Liberty reading for the checks below
proc liberty_cell {path cell} {
    set text [read_text $path]
    set start [string first "  cell ($cell) \{" $text]
    if {$start < 0} {
        error "$path has no cell $cell"
    }
    set end [string first "\n  cell (" $text [expr {$start + 1}]]
    if {$end < 0} {
        set end [string length $text]
    }
    return [string range $text $start $end]
}

proc liberty_tables {text related type kind} {
    set tables {}
    foreach group [lrange [split [string map [list "timing () \{" \x01] $text] \x01] 1 end] {
        if {![regexp {related_pin : "([^"]*)"} $group -> pin] || $pin ne $related} {
            continue
        }
        if {![regexp {timing_type : (\w+);} $group -> found] || $found ne $type} {
            continue
        }
        set pattern [string map [list KIND $kind] {KIND \(delay_template\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^)]*)\);}]
        if {![regexp $pattern $group -> slews loads values]} {
            error "no $kind table for $related $type"
        }
        set rows {}
        foreach row [regexp -all -inline {"[^"]*"} $values] {
            lappend rows [split [string map {{"} {} { } {}} $row] ,]
        }
        lappend tables [list [split [string map {{ } {}} $slews] ,] [split [string map {{ } {}} $loads] ,] $rows]
    }
    if {[llength $tables] == 0} {
        error "no $type timing related to $related"
    }
    return $tables
}

proc liberty_pin_capacitance {text pin} {
    set start [string first "pin ($pin) \{" $text]
    if {$start < 0 || ![regexp -start $start {\n\s+capacitance : ([^;]+);} $text -> value]} {
        error "no capacitance for pin $pin"
    }
    return $value
}

test char_liberty_written {
    set text [liberty_cell [write_wc2 good $wc2_result] rodup_wc2_1]
    assert_equal [regexp -all {timing \(\) \{} $text] 4
    assert_equal [liberty_pin_capacitance $text Y] 0.00155
    assert_equal [liberty_pin_capacitance $text A] 0.002
    lassign [lindex [liberty_tables $text A three_state_enable cell_rise] 0] slews loads rows
    assert_equal $slews {0.01 0.05 0.2 0.5 1}
    assert_equal $loads {0.001 0.005 0.02 0.05 0.1}
    assert_rows [lindex $rows 0] {0.211 0.215 0.23 0.26 0.31} 1e-9
}

expect_error char_liberty_missing_point {
    set result $wc2_result
    set arc [lindex [dict get $result arcs] 0]
    lset arc 5 [lrange [lindex $arc 5] 1 end]
    dict set result arcs [lreplace [dict get $result arcs] 0 0 $arc]
    write_wc2 missing_point $result
} {*no value for slew 0.01 and load 0.001 in cell_fall*}

expect_error char_liberty_not_a_number {
    set result $wc2_result
    set arc [lindex [dict get $result arcs] 0]
    lset arc 5 7 2 x
    dict set result arcs [lreplace [dict get $result arcs] 0 0 $arc]
    write_wc2 not_a_number $result
} {*"x" is not a number*}

expect_error char_liberty_two_leakage_states {
    set result $wc2_result
    dict set result leakage [lrange [dict get $result leakage] 0 1]
    write_wc2 two_states $result
} {*rodup_wc2_1 has 2 leakage states*}

expect_error char_liberty_no_driver_off {
    set result $wc2_result
    dict unset result output
    write_wc2 no_output $result
} {*rodup_wc2_1 has a three-state output but no measurement of it with the driver off*}

test char_specify_written {
    char::write_specify $work/rodup_wc2_1.v cells/rodup_wc2_1/rodup_wc2_1.v $wc2 $wc2_result test.lib
    set text [read_text $work/rodup_wc2_1.v]
    if {[string first "(A => Y) = (0.2550, 0.1550, 0.5550, 0.2550, 0.6550, 0.1550);" $text] < 0} {
        error "no A => Y delays of the nearest point in\n$text"
    }
    if {[string first "(B => Y) = (0.4550, 0.3550, 0.7550, 0.4550, 0.8550, 0.3550);" $text] < 0} {
        error "no B => Y delays of the nearest point in\n$text"
    }
}

expect_error char_specify_no_module {
    char::write_specify $work/no_module.v $cases/no_module.v $wc2 $wc2_result test.lib
} {*no_module.v must hold exactly one module*}

expect_error char_specify_two_modules {
    char::write_specify $work/two_modules.v $cases/two_modules.v $wc2 $wc2_result test.lib
} {*two_modules.v must hold exactly one module*}

# CELLS WITH NO LOGIC
test char_bare_capacitors {
    char::check_bare fill_case $cases/bare_capacitors.spice
}

expect_error char_bare_resistor {
    char::check_bare fill_case $cases/bare_resistor.spice
} {*bare_resistor.spice:4: fill_case has no arcs file, so it may hold capacitors alone, not "R1 VDD VSS 1e9"*}

expect_error char_bare_transistor {
    char::check_bare fill_case $cases/bare_transistor.spice
} {*bare_transistor.spice:3: fill_case has no arcs file*not "X0 VSS*}

expect_error char_bare_missing_netlist {
    char::check_bare fill_case $cases/absent.spice
} {*no extracted netlist*absent.spice*}

expect_error char_bare_other_cell {
    char::check_bare fill_case $cases/bare_other_cell.spice
} {*bare_other_cell.spice:2: .subckt tap_case, not fill_case*}

expect_error char_bare_unended {
    char::check_bare fill_case $cases/bare_unended.spice
} {*bare_unended.spice holds no whole .subckt fill_case*}

expect_error char_bare_line_outside {
    char::check_bare fill_case $cases/bare_outside.spice
} {*bare_outside.spice:2: "Cw0 VDD VSS 7.443e-17" lies outside the .subckt*}

expect_error char_bare_empty_netlist {
    char::check_bare fill_case tests/cases/spice/empty.txt
} {*empty.txt holds no whole .subckt fill_case*}

proc write_with_bare {name bare} {
    global work tt wc2 wc2_result cases
    set path $work/$name.lib
    set saved $char::lef_folders
    set char::lef_folders [concat [list $cases/lef] $saved]
    set status [catch {
        char::write_liberty $path $tt [dict create rodup_wc2_1 $wc2] [dict create rodup_wc2_1 $wc2_result] $bare
    } message options]
    set char::lef_folders $saved
    return -options $options $message
}

test char_bare_liberty {
    set path $work/bare.lib
    write_with_bare bare {tap_case fill_case}
    set text [read_text $path]
    set fill [liberty_cell $path fill_case]
    set tap [liberty_cell $path tap_case]
    assert_equal [regexp -all {\n  cell \(} $text] 3
    if {[string first "  cell (fill_case)" $text] > [string first "  cell (rodup_wc2_1)" $text]} {
        error "cells are not in name order"
    }
    foreach {cell group} [list fill_case $fill tap_case $tap] {
        if {![regexp {area : 5.6448;} $group] || ![regexp {cell_leakage_power : 0;} $group]} {
            error "no area or leakage in $cell:\n$group"
        }
        if {[regexp {\s pin \(} $group] || [regexp -all {pg_pin \(} $group] != 2} {
            error "$cell should have the two supply pins alone"
        }
    }
    assert_equal [regexp {is_filler_cell : true;} $fill] 1
    assert_equal [regexp {is_filler_cell} $tap] 0
}

expect_error char_bare_core_class {
    write_with_bare core core_case
} {*core_case has no arcs file, and its LEF class is CORE, not CORE SPACER or CORE WELLTAP*}

expect_error char_bare_no_class {
    write_with_bare classless classless_case
} {*classless_case.lef has no CLASS*}

expect_error char_bare_no_size {
    write_with_bare sizeless sizeless_case
} {*sizeless_case.lef has no SIZE*}

expect_error char_bare_no_lef {
    write_with_bare lefless absent_case
} {*no LEF of absent_case in*}

expect_error char_liberty_only_bare {
    char::write_liberty $work/only_bare.lib $tt [dict create] [dict create] fill_case
} {*no characterised cell gives the table indices*}

test char_bare_model {
    char::write_specify $work/rodup_fill_1.v cells/rodup_fill_1/rodup_fill_1.v \
        [dict create inputs {} outputs {}] [dict create arcs {}] test.lib
    set text [read_text $work/rodup_fill_1.v]
    assert_equal [regexp {specify} $text] 0
    assert_equal [string first "// Generated by char/char.tcl from rodup_fill_1.v and test.lib." $text] 0
    assert_equal [regexp {module rodup_fill_1 \(\);} $text] 1
}

# REAL INPUTS
proc edge_count {spec} {
    return [tcl::mathop::+ {*}[lmap arc [dict get $spec arcs] {llength [dict get $arc edges]}]]
}

# Transient runs as ngspice will see them, one tran line each
proc deck_runs {jobs} {
    set count 0
    foreach job $jobs {
        set deck [read_text [file join [dict get $job dir] [dict get $job deck]]]
        if {![regexp {\n\.control\nset num_threads=1\n} $deck]} {
            error "[dict get $job dir]: no single-thread setting in the control block"
        }
        foreach module $spice::osdi_modules {
            if {![regexp -line "^pre_osdi \\S+/$module\\.osdi\$" $deck]} {
                error "[dict get $job dir]: no pre_osdi line for $module"
            }
        }
        incr count [regexp -all -line {^tran } $deck]
    }
    return $count
}

# SETTLE AND PAUSE
# A copy of a case file with one change, read as an arcs file
proc arcs_variant {source name args} {
    global work
    set text [read_text $source]
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "no \"$from\" in $source"
        }
    }
    set text [string map $args $text]
    file mkdir $work/variants
    write_text $work/variants/$name.tcl $text
    return [char::read_arcs $work/variants/$name.tcl]
}

test char_settle_per_load {
    set spec [char::read_arcs $cases/sequence.tcl]
    assert_near [char::settle_time $spec 0.001] 1.01e-9 1e-12
    assert_near [char::settle_time $spec 0.1] 2.0e-9 1e-12
    assert_equal [dict get $spec pause] 0.5
}

test char_settle_flat {
    set spec [char::read_arcs cells/rodup_c2_1/arcs.tcl]
    assert_equal [dict get $spec settle_per_pf] 0
    assert_near [char::settle_time $spec 0.1] 2.0e-9 1e-12
}

expect_error char_settle_negative_slope {
    arcs_variant $cases/sequence.tcl negative_slope "settle 1 10" "settle 1 -10"
} {*settle per pF must be zero or a positive number, not "-10"*}

expect_error char_settle_garbled_slope {
    arcs_variant $cases/sequence.tcl garbled_slope "settle 1 10" "settle 1 fast"
} {*settle per pF must be zero or a positive number, not "fast"*}

expect_error char_pause_zero {
    arcs_variant $cases/sequence.tcl pause_zero "pause 0.5" "pause 0"
} {*pause must be a positive number, not "0"*}

test char_pause_per_load {
    set spec [arcs_variant $cases/sequence.tcl pause_slope "pause 0.5" "pause 0.5 4"]
    assert_near [char::pause_time $spec 0.1] 0.9e-9 1e-12
    assert_near [char::pause_time [char::read_arcs $cases/sequence.tcl] 0.1] 0.5e-9 1e-12
}

expect_error char_pause_negative_slope {
    arcs_variant $cases/sequence.tcl pause_negative "pause 0.5" "pause 0.5 -1"
} {*pause per pF must be zero or a positive number, not "-1"*}

test char_waits_by_corner {
    set spec [arcs_variant $cases/sequence.tcl by_corner "pause 0.5" \
        "pause 0.5\nsettle ss {1.1 1.2 1.3 1.4 1.5}\npause ss {0.2 0.3 0.4 0.5 0.6}"]
    assert_near [char::settle_time $spec 0.02 ss] 1.3e-9 1e-12
    assert_near [char::pause_time $spec 0.1 ss] 0.6e-9 1e-12
    assert_near [char::settle_time $spec 0.02 tt] 1.2e-9 1e-12
    assert_near [char::pause_time $spec 0.1 tt] 0.5e-9 1e-12
}

expect_error char_waits_by_corner_short {
    arcs_variant $cases/sequence.tcl by_corner_short "pause 0.5" "pause 0.5\nsettle ss {1.1 1.2 1.3 1.4}"
} {*settle at ss gives 4 values for 5 loads*}

expect_error char_waits_by_corner_empty {
    arcs_variant $cases/sequence.tcl by_corner_empty "pause 0.5" "pause 0.5\npause ss {}"
} {*pause at ss gives no waits*}

expect_error char_waits_by_corner_garbled {
    arcs_variant $cases/sequence.tcl by_corner_garbled "pause 0.5" "pause 0.5\nsettle ss {1.1 1.2 x 1.4 1.5}"
} {*settle must be a positive number, not "x"*}

expect_error char_waits_by_corner_not_a_load {
    set spec [arcs_variant $cases/sequence.tcl by_corner_load "pause 0.5" "pause 0.5\nsettle ss {1.1 1.2 1.3 1.4 1.5}"]
    char::settle_time $spec 0.03 ss
} {*0.03 pF is not a table load, so it has no settle at ss*}

# MAXIMUM STEP
test char_step_by_corner {
    set spec [arcs_variant $cases/sequence.tcl step_tt "pause 0.5" "pause 0.5\nmax_step tt {3 5 10 10 10}"]
    assert_near [char::step_time $spec 0.001 tt] 3e-12 1e-9
    assert_near [char::step_time $spec 0.005 tt] 5e-12 1e-9
    assert_near [char::step_time $spec 0.1 tt] 10e-12 1e-9
    assert_near [char::step_time $spec 0.001 ss] 10e-12 1e-9
}

test char_step_default {
    set spec [char::read_arcs $cases/sequence.tcl]
    assert_near [char::step_time $spec 0.001 tt] 10e-12 1e-9
}

test char_step_at_largest {
    set spec [arcs_variant $cases/sequence.tcl step_largest "pause 0.5" "pause 0.5\nmax_step tt {10 10 10 10 10}"]
    assert_near [char::step_time $spec 0.02 tt] 10e-12 1e-9
}

expect_error char_step_over_largest {
    arcs_variant $cases/sequence.tcl step_over "pause 0.5" "pause 0.5\nmax_step tt {3 5 10.01 10 10}"
} {*max_step 10.01 ps at tt is over the largest, 10 ps*}

expect_error char_step_short {
    arcs_variant $cases/sequence.tcl step_count "pause 0.5" "pause 0.5\nmax_step tt {3 5 10 10}"
} {*max_step at tt gives 4 values for 5 loads*}

expect_error char_step_garbled {
    arcs_variant $cases/sequence.tcl step_garbled "pause 0.5" "pause 0.5\nmax_step tt {3 x 10 10 10}"
} {*max_step must be a positive number, not "x"*}

expect_error char_step_corner_garbled {
    arcs_variant $cases/sequence.tcl step_corner "pause 0.5" "pause 0.5\nmax_step 3.5 {3 5 10 10 10}"
} {*"3.5" is not a corner name*}

expect_error char_step_empty {
    arcs_variant $cases/sequence.tcl step_empty "pause 0.5" "pause 0.5\nmax_step tt {}"
} {*max_step at tt gives no steps*}

expect_error char_step_twice {
    arcs_variant $cases/sequence.tcl step_twice "pause 0.5" "pause 0.5\nmax_step tt {3 5 10 10 10}\nmax_step tt {3 5 10 10 10}"
} {*max_step at tt given twice*}

expect_error char_step_not_a_load {
    set spec [arcs_variant $cases/sequence.tcl step_load "pause 0.5" "pause 0.5\nmax_step tt {3 5 10 10 10}"]
    char::step_time $spec 0.03 tt
} {*0.03 pF is not a table load, so it has no max_step at tt*}

# Eight steps of 5 ps are 40 ps: an edge of 40 ps passes and one just
# under it fails
test char_edge_steps_enough {
    char::check_edge_steps 40e-12 5e-12
    char::check_edge_steps 80.1e-12 10e-12
}

expect_error char_edge_steps_just_under {
    char::check_edge_steps 39.9e-12 5e-12
} {*edge takes 39.90 ps, under 8 steps of 5 ps; give a max_step of at most 4.99 ps*}

expect_error char_edge_steps_missing {
    char::check_edge_steps 40e-12 ""
} {*"" is not a positive time*}

expect_error char_edge_steps_garbled {
    char::check_edge_steps 4x0e-12 5e-12
} {*"4x0e-12" is not a positive time*}

# Each run's tran line carries its load's step, and the edge check names the
# point
test char_plan_steps_by_load {
    set spec [arcs_variant $cases/sequence.tcl step_plan "pause 0.5" "pause 0.5\nmax_step tt {3 5 10 10 10}"]
    set job [lindex [char::plan $spec $tt [file normalize $cases/seq_case.spice]] 0]
    set deck [read_text [file join [dict get $job dir] [dict get $job deck]]]
    set steps [lmap {-> step} [regexp -all -line -inline {^tran 10p \S+ 0 (\S+)$} $deck] {set step}]
    assert_equal [llength $steps] 25
    assert_equal [lrange $steps 0 4] {3e-12 5e-12 1e-11 1e-11 1e-11}
    assert_equal [lmap point [lrange [dict get $job points] 0 1] {lindex $point 4}] {3e-12 5e-12}
}

expect_error char_arc_edge_too_fast {
    set arc [dict create related A pin Y type combinational sense positive_unate window 4]
    set job [dict create dir $cases arc $arc edge rise sequence {{A 0 B 1} {A 1 B 1}} \
        points {{0.01 0.001 arc_rise.txt 2e-9 20e-12}}]
    char::measure_arc $job $arc [dict get $job edge] [dict get $job sequence] $tt
} {*arc_rise.txt (slew 0.01 ns, load 0.001 pF): the output's 20 % to 80 % edge takes 120.00 ps, under 8 steps of 20 ps*}

expect_error char_arc_point_without_step {
    set arc [dict create related A pin Y type combinational sense positive_unate window 4]
    set job [dict create dir $cases arc $arc edge rise sequence {{A 0 B 1} {A 1 B 1}} \
        points {{0.01 0.001 arc_rise.txt 2e-9}}]
    char::measure_arc $job $arc [dict get $job edge] [dict get $job sequence] $tt
} {*"" is not a positive time*}

# A cell that gives no pause waits its settle instead
test char_pause_defaults_to_settle {
    set spec [char::read_arcs cells/rodup_c2_1/arcs.tcl]
    assert_near [char::pause_time $spec 0.1 tt] 2e-9 1e-12
}

test char_sequence_step_share {
    set spec [arcs_variant $cases/sequence.tcl step_share "down    A=0" "down    A=0    0.4"]
    assert_equal [dict get $spec sequences cycle factors] {1 1 1 0.4 1}
    assert_equal [lindex [dict get $spec sequences cycle states] 3] {A 0 B 1}
}

expect_error char_sequence_step_share_zero {
    arcs_variant $cases/sequence.tcl step_share_zero "down    A=0" "down    A=0    0"
} {*step down's share of the wait must be a positive number, not "0"*}

expect_error char_sequence_step_share_alone {
    arcs_variant $cases/sequence.tcl step_share_alone "down    A=0" "down    0.4"
} {*sequence cycle: step down changes no input*}

# SEQUENCES
test char_sequence_read {
    set spec [char::read_arcs $cases/sequence.tcl]
    assert_equal [dict get $spec sequences cycle labels] {- up - down -}
    assert_equal [lindex [dict get $spec sequences cycle states] 3] {A 0 B 1}
    set edges [dict get [lindex [dict get $spec arcs] 0] edges]
    assert_equal [lmap edge $edges {lindex $edge 0}] {rise fall}
    assert_equal [lmap edge $edges {lrange $edge 2 3}] {{cycle 1} {cycle 3}}
    assert_equal [lindex $edges 1 1] {{A 0 B 0} {A 1 B 0} {A 1 B 1} {A 0 B 1}}
}

expect_error char_sequence_unknown_step {
    arcs_variant $cases/sequence.tcl unknown_step "rise cycle up" "rise cycle upward"
} {*arc A Y: sequence cycle has no step upward*}

expect_error char_sequence_unlabelled_step {
    arcs_variant $cases/sequence.tcl unlabelled_step "rise cycle up" "rise cycle -"
} {*arc A Y: sequence cycle has no step -*}

expect_error char_sequence_unknown_name {
    arcs_variant $cases/sequence.tcl unknown_name "rise cycle up" "rise loop up"
} {*arc A Y: no sequence loop before the arc that names it*}

expect_error char_sequence_two_inputs {
    arcs_variant $cases/sequence.tcl two_inputs "up      A=1" "up      A=1 B=1" \
        "-       B=1" "-       B=0" "-       B=0" "-       B=1"
} {*arc A Y: step up of cycle must move A alone or with its pair, not "A B"*}

expect_error char_sequence_other_input {
    arcs_variant $cases/sequence.tcl other_input "    -       B=1" "    both    B=1" \
        "rise cycle down" "rise cycle both"
} {*arc A Z: step both of cycle must move A alone or with its pair, not "B"*}

expect_error char_sequence_still_step {
    arcs_variant $cases/sequence.tcl still_step "down    A=0" "down    A=1"
} {*sequence cycle: step down moves no input*}

expect_error char_sequence_label_twice {
    arcs_variant $cases/sequence.tcl label_twice "down    A=0" "up      A=0"
} {*sequence cycle: step up given twice*}

expect_error char_sequence_twice {
    arcs_variant $cases/sequence.tcl twice "arc A Y" "sequence cycle {A=0 B=0} {\n    again A=1\n}\narc A Y"
} {*sequence cycle given twice*}

expect_error char_sequence_three_state {
    arcs_variant $cases/sequence.tcl three_state "arc A Y combinational" "arc A Y three_state_enable"
} {*arc A Y: only a combinational arc can be measured on a sequence*}

expect_error char_sequence_unknown_input {
    arcs_variant $cases/sequence.tcl unknown_input "up      A=1" "up      C=1"
} {*C is not an input*}

expect_error char_sequence_no_steps {
    arcs_variant $cases/sequence.tcl no_steps "    up      A=1\n    -       B=1\n    down    A=0\n    -       B=0\n" ""
} {*sequence cycle has no steps*}

# STATETABLE ROWS
expect_error char_statetable_short_row {
    arcs_variant cells/rodup_c2_1/arcs.tcl short_row "{L L : - : L}" "{L : - : L}"
} {*statetable row "L : - : L" has 1 values where 2 are needed*}

expect_error char_statetable_bad_symbol {
    arcs_variant cells/rodup_c2_1/arcs.tcl bad_symbol "{L L : - : L}" "{L Q : - : L}"
} {*"Q" is not one of L H - R F ~R ~F*}

expect_error char_statetable_no_colons {
    arcs_variant cells/rodup_c2_1/arcs.tcl no_colons "{L L : - : L}" "{L L - L}"
} {*statetable row "L L - L" is not inputs : nodes : next nodes*}

expect_error char_statetable_next_too_long {
    arcs_variant cells/rodup_c2_1/arcs.tcl next_too_long "{L L : - : L}" "{L L : - : L L}"
} {*has 2 values where 1 are needed*}

# Next state of R0, R1 and Le after one pass of the production rules, for a
# buffer that resets to the given levels
proc pchb_next {reset L0 L1 Re RN R0 R1 Le} {
    if {!$RN} {
        return $reset
    }
    set next {}
    foreach L [list $L0 $L1] R [list $R0 $R1] {
        if {$Le && $Re && $L} {
            lappend next H
        } elseif {!$Le && !$Re} {
            lappend next L
        } else {
            lappend next [expr {$R ? "H" : "L"}]
        }
    }
    if {($L0 || $L1) && ($R0 || $R1)} {
        lappend next L
    } elseif {!$L0 && !$L1 && !$R0 && !$R1} {
        lappend next H
    } else {
        lappend next [expr {$Le ? "H" : "L"}]
    }
    return $next
}

# State once the rules have settled, with the output rails or Le switching
# first. A node that ends differently in the two orders is X.
proc pchb_settled {reset bits} {
    set inputs [lrange $bits 0 3]
    set ends {}
    foreach order {rails enable} {
        set state [lrange $bits 4 6]
        for {set round 0} {$round < 20} {incr round} {
            set before $state
            foreach part [expr {$order eq "rails" ? {rails enable} : {enable rails}}] {
                set next [lmap level [pchb_next $reset {*}$inputs {*}$state] {expr {$level eq "H"}}]
                if {$part eq "rails"} {
                    set state [list {*}[lrange $next 0 1] [lindex $state 2]]
                } else {
                    lset state 2 [lindex $next 2]
                }
            }
            if {$state eq $before} {
                break
            }
        }
        if {$state ne $before} {
            error "no settled state from $bits"
        }
        lappend ends $state
    }
    return [lmap first [lindex $ends 0] second [lindex $ends 1] {
        expr {$first != $second ? "X" : ($first ? "H" : "L")}
    }]
}

# Every input and state must match a row, and every row that matches must
# give the settled state
proc check_pchb_statetable {path reset} {
    set spec [char::read_arcs $path]
    lassign [dict get $spec liberty statetable] inputs nodes rows
    assert_equal $inputs {L0 L1 Re RN}
    assert_equal $nodes {IQ0 IQ1 IQE}
    set parsed [lmap row $rows {lmap field [split $row :] {string trim $field}}]
    for {set code 0} {$code < 128} {incr code} {
        set bits [lmap shift {6 5 4 3 2 1 0} {expr {($code >> $shift) & 1}}]
        set levels [lmap bit $bits {expr {$bit ? "H" : "L"}}]
        set wanted [pchb_settled $reset $bits]
        set matched 0
        foreach row $parsed {
            set pattern [concat [lindex $row 0] [lindex $row 1]]
            set hit 1
            foreach symbol $pattern level $levels {
                if {$symbol ne "-" && $symbol ne $level} {
                    set hit 0
                    break
                }
            }
            if {!$hit} {
                continue
            }
            incr matched
            set next [lmap symbol [lindex $row 2] now [lrange $levels 4 6] {
                expr {$symbol eq "N" ? $now : $symbol}
            }]
            if {$next ne $wanted} {
                error "inputs and state $levels: row \"[join $row { : }]\" gives $next, the rules $wanted"
            }
        }
        if {$matched == 0} {
            error "no row for inputs and state $levels"
        }
    }
}

# A token on L1 meeting R0 already high with Le high: R1 may evaluate before
# Le falls, or not
test char_pchb_settled_race {
    assert_equal [pchb_settled {L L H} {0 1 1 1 1 0 1}] {H X L}
    assert_equal [pchb_settled {L L H} {1 0 1 1 0 0 1}] {H L L}
}

test char_statetable_pchb {
    check_pchb_statetable cells/rodup_pchb_1/arcs.tcl {L L H}
}

test char_statetable_pchbt {
    check_pchb_statetable cells/rodup_pchbt_1/arcs.tcl {H L L}
}

expect_error char_statetable_pchb_wrong_reset {
    check_pchb_statetable cells/rodup_pchb_1/arcs.tcl {H L L}
} {*gives L L H, the rules H L L*}

# DD buffer: a reset acts while both copies are low, the copies of every
# other pair agree and give the plain buffer's settled state, and every node
# is unknown while the copies of L0, L1 or Re disagree out of reset
proc ddpchb_settled {bits} {
    lassign $bits L0a L0b L1a L1b Rea Reb RNa RNb R0 R1 Le
    set RN [expr {$RNa || $RNb}]
    if {$RN && ($L0a != $L0b || $L1a != $L1b || $Rea != $Reb)} {
        return {X X X}
    }
    return [pchb_settled {L L H} [list $L0a $L1a $Rea $RN $R0 $R1 $Le]]
}

proc check_ddpchb_statetable {spec} {
    lassign [dict get $spec liberty statetable] inputs nodes rows
    assert_equal $inputs {L0a L0b L1a L1b Rea Reb RNa RNb}
    assert_equal $nodes {IQ0 IQ1 IQE}
    set parsed [lmap row $rows {lmap field [split $row :] {string trim $field}}]
    for {set code 0} {$code < 2048} {incr code} {
        set bits [lmap shift {10 9 8 7 6 5 4 3 2 1 0} {expr {($code >> $shift) & 1}}]
        set levels [lmap bit $bits {expr {$bit ? "H" : "L"}}]
        set wanted [ddpchb_settled $bits]
        set matched 0
        foreach row $parsed {
            set hit 1
            foreach symbol [concat [lindex $row 0] [lindex $row 1]] level $levels {
                if {$symbol ne "-" && $symbol ne $level} {
                    set hit 0
                    break
                }
            }
            if {!$hit} {
                continue
            }
            incr matched
            set next [lmap symbol [lindex $row 2] now [lrange $levels 8 10] {
                expr {$symbol eq "N" ? $now : $symbol}
            }]
            if {$next ne $wanted} {
                error "inputs and state $levels: row \"[join $row { : }]\" gives $next, the rules $wanted"
            }
        }
        if {$matched == 0} {
            error "no row for inputs and state $levels"
        }
    }
}

test char_ddpchb_settled_one_reset_copy {
    assert_equal [ddpchb_settled {1 1 0 0 1 1 0 1 0 0 1}] {H L L}
    assert_equal [ddpchb_settled {1 1 0 0 1 1 0 0 1 0 0}] {L L H}
    assert_equal [ddpchb_settled {1 0 0 0 1 1 1 1 0 0 1}] {X X X}
}

test char_statetable_ddpchb {
    check_ddpchb_statetable [char::read_arcs cells/rodup_ddpchb_1/arcs.tcl]
}

# A disagreeing Re pair with one reset copy high left out, and a reset that
# needs only one copy low
expect_error char_statetable_ddpchb_no_row {
    check_ddpchb_statetable [arcs_variant cells/rodup_ddpchb_1/arcs.tcl no_row \
        "    {- - - - H L L H : - - - : X X X}\n" ""]
} {no row for inputs and state L L L L H L L H L L L}

expect_error char_statetable_ddpchb_one_copy_resets {
    check_ddpchb_statetable [arcs_variant cells/rodup_ddpchb_1/arcs.tcl one_copy \
        "{- - - - - - L L : - - - : L L H}" "{- - - - - - L - : - - - : L L H}"]
} {*gives L L H, the rules*}

# STEP TIMES
test char_step_times {
    set steps [char::step_times 4 {1 3} 1e-10 2e-9 5e-10]
    assert_rows $steps {{0.5e-9 1e-10 2.575e-9} {2.575e-9 5e-11 3.125e-9} {3.125e-9 1e-10 5.2e-9}} 1e-9
}

# A wait shorter than the last quarter of the ramp still lets the ramp end
test char_step_times_ramp_longer {
    set steps [char::step_times 2 {1} 2e-9 0.2e-9 5e-10]
    assert_rows $steps {{0.5e-9 2e-9 2.5e-9}} 1e-9
    set steps [char::step_times 2 {1} 2e-9 0.51e-9 5e-10]
    assert_rows $steps {{0.5e-9 2e-9 2.51e-9}} 1e-9
}

test char_step_times_shares {
    set steps [char::step_times 4 {1 3} 1e-10 2e-9 5e-10 {1 1 0.5 0.25}]
    assert_rows $steps {{0.5e-9 1e-10 2.575e-9} {2.575e-9 5e-11 2.875e-9} {2.875e-9 1e-10 3.45e-9}} 1e-9
}

# The deck's stop time is printed with nine digits, which must be the
# waveform's last time exactly
test char_step_times_whole_picoseconds {
    set steps [char::step_times 3 {1} [expr {0.01e-9 / 0.6}] 1.01e-9 0.55e-9]
    foreach step $steps {
        set end [lindex $step 2]
        assert_equal [expr {[format %.9g $end] == $end}] 1
        assert_near [expr {$end * 1e12}] [expr {round($end * 1e12)}] 0 1e-6
    }
    assert_near [lindex $steps 0 2] 1.573e-9 1e-12
}

test char_pwl_steps {
    set sequence {{A 0 B 0} {A 1 B 0} {A 1 B 1}}
    set steps {{1e-9 1e-10 3e-9} {3e-9 5e-11 4e-9}}
    assert_rows [list [char::pwl_steps $sequence A 1.2 $steps]] {{0 0 1e-9 0 1.1e-9 1.2}} 1e-12
    assert_rows [list [char::pwl_steps $sequence B 1.2 $steps]] {{0 0 3e-9 0 3.05e-9 1.2}} 1e-12
}

expect_error char_pwl_steps_count {
    char::pwl_steps {{A 0} {A 1} {A 0}} A 1.2 {{1e-9 1e-10 3e-9}}
} {*1 step times for 3 vectors*}

# SETTLED STEPS
# One step from 0 to 2 ns: y rises, and the supplies carry current at 1.95 ns
proc settled_waves {y current {vss 1e-8}} {
    return [dict create time {0 1e-9 1.85e-9 1.9e-9 1.95e-9 2e-9} \
        v(y) [list 0 0.6 $y $y $y $y] \
        i(vvdd) [list -1e-8 -1e-4 -1e-4 -1e-8 $current -1e-8] \
        i(vvss) [list 1e-8 1e-8 1e-8 1e-8 $vss 1e-8]]
}

test char_settled_inside {
    char::check_settled [settled_waves 1.1761 -1.999e-6] y 1.2 {{one 0 2e-9}}
}

expect_error char_settled_output_off_rail {
    char::check_settled [settled_waves 1.1759 -1e-8] y 1.2 {{one 0 2e-9}}
} {*step one: y is at 1.176 V when the step ends, not within 2 % of a rail*}

test char_settled_low_inside {
    set waves [dict create time {0 1e-9 2e-9} v(y) {1.2 0.6 0.0239} i(vvdd) {0 0 0} i(vvss) {0 0 0}]
    char::check_settled $waves y 1.2 {{one 0 2e-9}}
}

expect_error char_settled_low_outside {
    set waves [dict create time {0 1e-9 2e-9} v(y) {1.2 0.6 0.0241} i(vvdd) {0 0 0} i(vvss) {0 0 0}]
    char::check_settled $waves y 1.2 {{one 0 2e-9}}
} {*step one: y is at 0.024 V*}

expect_error char_settled_vdd_current {
    char::check_settled [settled_waves 1.2 -2.001e-6] y 1.2 {{one 0 2e-9}}
} {*step one: vvdd still carries 2e-06 A when the step ends, not below 2e-06 A*}

expect_error char_settled_vss_current {
    char::check_settled [settled_waves 1.2 -1e-8 2.001e-6] y 1.2 {{one 0 2e-9}}
} {*step one: vvss still carries*}

# Current before the last 0.1 ns of the step does not count
test char_settled_current_before_window {
    char::check_settled [settled_waves 1.2 -1e-8] y 1.2 {{one 0 2e-9}}
}

expect_error char_settled_twice {
    set waves [dict create time {0 0.5e-9 1e-9 1.5e-9 2e-9} v(y) {0 1.2 0 1.2 1.2} i(vvdd) {0 0 0 0 0} i(vvss) {0 0 0 0 0}]
    char::check_settled $waves y 1.2 {{one 0 2e-9}}
} {*step one: y crosses mid-rail 3 times*}

expect_error char_settled_no_vss {
    set waves [settled_waves 1.2 -1e-8]
    dict unset waves i(vvss)
    char::check_settled $waves y 1.2 {{one 0 2e-9}}
} {*no vector i(vvss)*}

# SEQUENCE MEASUREMENT
# steps_wave.txt: A rises from 1.0 to 1.1 ns, Y rises and Z falls after it,
# VDD carries 100 uA from 1.2 to 1.4 ns over 10 nA of leakage, and B rises at
# 3 ns in a step that nothing measures
proc steps_job {served} {
    global cases
    return [dict create dir $cases states {{A 0 B 0} {A 1 B 0} {A 1 B 1}} labels {- up -} \
        served $served outputs {y z}]
}

set steps_arc_y [dict create related A pin Y type combinational sense positive_unate]
set steps_arc_z [dict create related A pin Z type combinational sense negative_unate]
set steps_times {{1e-9 1e-10 3e-9} {3e-9 5e-11 4e-9}}

# Energy: 1.2 V x 30.017 fC from VDD over 1 to 3 ns, less 24 aJ of leakage
# and the 1 fF load that Y charges
test char_steps_measure {
    set job [steps_job [list [list $steps_arc_y rise 1 1] [list $steps_arc_z fall 1 0]]]
    set rows [char::measure_steps_point $job 1.2 0.001 steps_wave.txt $steps_times 1e-11]
    set energy [expr {(1.2 * 3.0017e-14 - 2.4e-17 - 1e-15 * 1.44) * 1e12}]
    assert_rows $rows [list [list 0.25 0.12 $energy] {0.35 0.12 {}}] 1e-6
}

# The quieter of the windows before and at the end of the step, either way
test char_quiet_power {
    set waves [dict create time {0 0.9e-9 1e-9 1.9e-9 2e-9} i(vvdd) {-1e-6 -1e-6 -1e-6 -1e-8 -1e-8}]
    assert_near [char::quiet_power $waves 1.2 1e-9 2e-9] 1.2e-8 1e-9
    set waves [dict create time {0 0.9e-9 1e-9 1.9e-9 2e-9} i(vvdd) {-1e-8 -1e-8 -1e-8 1e-6 1e-6}]
    assert_near [char::quiet_power $waves 1.2 1e-9 2e-9] 1.2e-8 1e-9
}

expect_error char_steps_edge_too_fast {
    set job [steps_job [list [list $steps_arc_y rise 1 1]]]
    char::measure_steps_point $job 1.2 0.001 steps_wave.txt $steps_times 20e-12
} {*step up: Y rise: the output's 20 % to 80 % edge takes 120.00 ps, under 8 steps of 20 ps*}

expect_error char_steps_wrong_edge {
    set job [steps_job [list [list $steps_arc_y fall 1 1]]]
    char::measure_steps_point $job 1.2 0.001 steps_wave.txt $steps_times 1e-11
} {*step up: Y does not fall*}

expect_error char_steps_step_short {
    set job [steps_job [list [list $steps_arc_y rise 1 1]]]
    char::measure_steps_point $job 1.2 0.001 steps_wave.txt {{1e-9 1e-10 1.45e-9} {1.45e-9 5e-11 4e-9}} 1e-11
} {*step up: z is at 0.300 V when the step ends*}

expect_error char_steps_missing_wave {
    set job [steps_job [list [list $steps_arc_y rise 1 1]]]
    dict set job points [list [list 0.01 0.001 absent.txt $steps_times 1e-11]]
    char::measure_steps $job $tt
} {*absent.txt (slew 0.01 ns, load 0.001 pF): no waveform file*}

expect_error char_worst_tables_energy_first_only {
    char::worst_tables {{{0.01 0.001 0.2 0.1 0.003}} {{0.01 0.001 0.25 0.08 {}}}}
} {*energy at slew 0.01 ns, load 0.001 pF is taken in some side states and not in others*}

expect_error char_worst_tables_energy_second_only {
    char::worst_tables {{{0.01 0.001 0.25 0.08 {}}} {{0.01 0.001 0.2 0.1 0.003}}}
} {*taken in some side states and not in others*}

# PLAN OF A SEQUENCE
test char_plan_sequence {
    set spec [char::read_arcs $cases/sequence.tcl]
    set jobs [char::plan $spec $tt [file normalize $cases/seq_case.spice]]
    assert_equal [lmap job $jobs {dict get $job kind}] {steps pins leakage}
    set job [lindex $jobs 0]

    # the first arc in the file takes the energy of each step it measures
    assert_equal [lmap measure [dict get $job served] {lrange $measure 1 3}] {{rise 1 1} {fall 3 1} {fall 1 0} {rise 3 0}}
    assert_equal [lmap measure [dict get $job served] {dict get [lindex $measure 0] pin}] {Y Y Z Z}

    set points [dict get $job points]
    assert_equal [llength $points] 25
    assert_equal [lrange [lindex $points 6] 0 2] {0.05 0.005 p6.txt}
    set wanted [char::step_times 5 {1 3} [expr {0.05e-9 / 0.6}] [char::settle_time $spec 0.005] 0.5e-9]
    assert_rows [lindex $points 6 3] $wanted 1e-12

    set deck [read_text [file join [dict get $job dir] deck.sp]]
    assert_equal [regexp -all -line {^alter cload_y = } $deck] 25
    assert_equal [regexp -all -line {^alter cload_z = } $deck] 25
    assert_equal [regexp -line {^cload_z z 0 } $deck] 1
    if {[string first {v("y") v("z") v("a") v("b") i(vvdd) i(vvss) i(va) i(vb)} $deck] < 0} {
        error "no quoted probes in\n$deck"
    }
    assert_equal [deck_runs $jobs] 38
}

# With a pause given, each pin toggle moves with its ramp and waits the pause
test char_plan_pin_toggles {
    set spec [char::read_arcs $cases/sequence.tcl]
    set jobs [char::plan $spec $tt [file normalize $cases/seq_case.spice]]
    set job [lindex $jobs 1]
    assert_equal [dict get $job kind] pins
    assert_equal [dict get $job outputs] {y z}
    lassign [lindex [dict get $job points] 4] name slew rise fall file
    assert_equal [list $name $slew] {A 1.0}
    assert_near $rise 1.01e-9 1e-9
    assert_near $fall [expr {1.01e-9 + 1e-9 / 0.6 + 0.5e-9}] 1e-9
}

# Without one, the toggles start a settle apart as before
test char_plan_pin_toggles_unpaused {
    set spec [char::read_arcs cells/rodup_c2_1/arcs.tcl]
    set job [lindex [char::plan $spec $tt [file normalize cells/rodup_c2_1/rodup_c2_1.spice]] end-1]
    assert_equal [dict get $job kind] pins
    lassign [lindex [dict get $job points] 4] name slew rise fall file
    assert_near $rise 2e-9 1e-9
    assert_near $fall 4e-9 1e-9
    assert_equal [dict get $job outputs] y
}

# A pin pair toggles both of its copies in one run a slew
test char_pin_pair_plan {
    set spec [char::read_arcs $cases/pin_pair.tcl]
    set jobs [char::plan $spec $tt [file normalize $cases/pin_pair.spice]]
    set job [lindex $jobs 1]
    assert_equal [dict get $job kind] pins
    assert_equal [lmap point [dict get $job points] {lrange $point 0 1}] {{{Aa Ab} 0.01} {{Aa Ab} 0.05} {{Aa Ab} 0.2} {{Aa Ab} 0.5} {{Aa Ab} 1.0}}
    set deck [read_text [file join [dict get $job dir] deck.sp]]
    if {![regexp -line {^vaa aa 0 pwl\((.*)\)$} $deck -> first] || ![regexp -line {^vab ab 0 pwl\((.*)\)$} $deck -> second]} {
        error "no sources of Aa and Ab in\n$deck"
    }
    assert_equal $first $second
    if {[llength $first] != 10} {
        error "Aa does not rise and fall once: $first"
    }
    assert_equal [deck_runs $jobs] 31
}

# a three-state output floats while its inputs toggle, so it is left out
test char_plan_pin_three_state_left_out {
    set spec [char::read_arcs cells/rodup_wc2_1/arcs.tcl]
    set jobs [char::plan $spec $tt [file normalize cells/rodup_wc2_1/rodup_wc2_1.spice]]
    set found 0
    foreach job $jobs {
        if {[dict get $job kind] eq "pins"} {
            assert_equal [dict get $job outputs] {}
            incr found
        }
    }
    assert_equal $found 1
}

expect_error char_pins_unsettled {
    write_text $work/pin_unsettled.txt "time v(y) i(vvdd) i(vvss) i(va)\n0 0 0 0 0\n1e-9 0 0 0 -1e-6\n2e-9 0.6 -3e-6 0 0\n"
    set job [dict create dir $work points {{A 0.01 1e-9 1.5e-9 pin_unsettled.txt}} outputs y]
    char::measure_pins $job $tt
} {*pin_unsettled.txt (slew 0.01 ns): step A rise: y is at 0.300 V when the step ends*}

expect_error char_plan_sequence_runs_differ {
    set spec [arcs_variant $cases/sequence.tcl runs_differ "runs 38" "runs 37"]
    char::plan $spec $tt [file normalize $cases/seq_case.spice]
} {*seq_case plans 38 runs a corner, but its arcs file states 37*}

# LIBERTY OF SEVERAL NODES
# Side states merged as the characteriser does, and no energy on the Le arcs
# that follow R0 or R1, as the energy rule of the arcs file gives
proc pchb_result {spec} {
    set arcs {}
    set seen {}
    set base 0.1
    foreach arc [dict get $spec arcs] {
        foreach entry [dict get $arc edges] {
            set edge [lindex $entry 0]
            set key [list [dict get $arc related] [dict get $arc pin] [dict get $arc type] [dict get $arc sense] $edge]
            if {$key in $seen} {
                continue
            }
            lappend seen $key
            set table [synthetic_table $spec $base]
            if {[dict get $arc pin] eq "Le" && !([dict get $arc related] in {L0 L1} && $edge eq "rise")} {
                set table [lmap row $table {lreplace $row 4 4 {}}]
            }
            lappend arcs [list {*}$key $table]
            set base [expr {$base + 0.1}]
        }
    }
    set result [synthetic_result $spec]
    dict set result arcs $arcs
    return $result
}

set pchb [char::read_arcs cells/rodup_pchb_1/arcs.tcl]

proc write_pchb {name spec result} {
    global work tt
    set path $work/$name.lib
    set saved $char::lef_folders
    set char::lef_folders [list tests/cases/char/lef]
    set status [catch {
        char::write_liberty $path $tt [dict create pchb_case $spec] [dict create pchb_case $result]
    } message options]
    set char::lef_folders $saved
    if {$status} {
        return -options $options $message
    }
    return [liberty_cell $path pchb_case]
}

proc liberty_pin {text pin} {
    set start [string first "    pin ($pin) \{" $text]
    if {$start < 0} {
        error "no pin $pin"
    }
    set end [string first "\n    pin (" $text [expr {$start + 1}]]
    if {$end < 0} {
        set end [string length $text]
    }
    return [string range $text $start $end]
}

# Internal power groups of one output pin as related pin and the kinds of
# table that each holds
proc liberty_energy_groups {text} {
    set groups {}
    foreach group [lrange [split [string map [list "internal_power () \{" \x01] $text] \x01] 1 end] {
        if {[regexp {related_pin : "([^"]*)"} $group -> related]} {
            lappend groups $related [regexp -all -inline {(?:rise|fall)_power} $group]
        }
    }
    return $groups
}

test char_liberty_statetable_nodes {
    set text [write_pchb nodes $pchb [pchb_result $pchb]]
    if {[string first {statetable ("L0 L1 Re RN", "IQ0 IQ1 IQE")} $text] < 0} {
        error "no statetable of three nodes in\n$text"
    }
    foreach {pin node} {R0 IQ0 R1 IQ1 Le IQE} {
        set group [liberty_pin $text $pin]
        if {![regexp "function : \"$node\";\\s+internal_node : \"$node\";" $group]} {
            error "$pin does not follow $node"
        }
    }
    set r0 [liberty_pin $text R0]
    assert_equal [llength [liberty_tables $r0 L0 combinational cell_rise]] 1
    if {![catch {liberty_tables $r0 L0 combinational cell_fall}]} {
        error "L0 to R0 has a cell_fall table"
    }
    assert_equal [liberty_energy_groups [liberty_pin $text Le]] {L0 rise_power L1 rise_power}
    assert_equal [liberty_energy_groups $r0] {L0 rise_power Re {fall_power rise_power} RN {fall_power rise_power}}
}

expect_error char_liberty_function_not_node {
    set spec $pchb
    dict set spec liberty function Le IQ9
    write_pchb not_node $spec [pchb_result $spec]
} {*pchb_case: the function of Le must be one of the statetable's nodes IQ0 IQ1 IQE, not "IQ9"*}

expect_error char_liberty_no_node_function {
    set spec $pchb
    dict unset spec liberty function Le
    write_pchb no_function $spec [pchb_result $spec]
} {*pchb_case gives no function for Le among the statetable's nodes IQ0 IQ1 IQE*}

expect_error char_liberty_energy_some_points {
    set result [pchb_result $pchb]
    set arc [lindex [dict get $result arcs] 0]
    lset arc 5 3 4 {}
    dict set result arcs [lreplace [dict get $result arcs] 0 0 $arc]
    write_pchb some_points $pchb $result
} {*pchb_case: L0 to R0 rise has energy at some table points and not at others*}

test char_specify_one_edge {
    char::write_specify $work/rodup_pchb_1.v cells/rodup_pchb_1/rodup_pchb_1.v $pchb [pchb_result $pchb] test.lib
    set text [read_text $work/rodup_pchb_1.v]
    if {![regexp {\n        \(L0 => R0\) = 0\.1550;\n} $text]} {
        error "no single delay for L0 => R0 in\n$text"
    }
    if {![regexp {\n        \(Re => R0\) = \(0\.\d{4}, 0\.\d{4}\);\n} $text]} {
        error "no rise and fall delays for Re => R0 in\n$text"
    }
    assert_equal [regexp -all {=>} $text] 10
}

test char_arcs_c2 {
    set spec [char::read_arcs cells/rodup_c2_1/arcs.tcl]
    assert_equal [dict get $spec cell] rodup_c2_1
    assert_equal [llength [dict get $spec arcs]] 2
    assert_equal [edge_count $spec] 4
    assert_equal [llength [dict get $spec pins]] 2
    assert_equal [llength [dict get $spec leakage]] 3
    assert_equal [dict exists $spec off_state] 0
    assert_equal [dict get $spec runs] 113

    set jobs [char::plan $spec $tt [file normalize cells/rodup_c2_1/rodup_c2_1.spice]]
    assert_equal [llength $jobs] 6
    assert_equal [deck_runs $jobs] 113
}

test char_arcs_wc2 {
    set spec [char::read_arcs cells/rodup_wc2_1/arcs.tcl]
    assert_equal [dict get $spec cell] rodup_wc2_1
    assert_equal [llength [dict get $spec arcs]] 4
    assert_equal [edge_count $spec] 8
    assert_equal [llength [dict get $spec pins]] 2
    assert_equal [llength [dict get $spec leakage]] 3
    assert_equal [dict get $spec off_state] {{A 1 B 0}}
    assert_equal [dict get $spec runs] 214

    set jobs [char::plan $spec $tt [file normalize cells/rodup_wc2_1/rodup_wc2_1.spice]]
    assert_equal [llength $jobs] 11
    assert_equal [deck_runs $jobs] 214
}

# Every labelled step of a buffer's sequence is measured by some arc
foreach cell {rodup_pchb_1 rodup_pchbt_1} {
    test char_arcs_$cell [string map [list CELL $cell] {
        set spec [char::read_arcs cells/CELL/arcs.tcl]
        assert_equal [llength [dict get $spec arcs]] 10
        assert_equal [dict get $spec runs] 49
        set named {}
        foreach arc [dict get $spec arcs] {
            foreach edge [dict get $arc edges] {
                lappend named [lindex [dict get $spec sequences handshake labels] [lindex $edge 3]]
            }
        }
        foreach label [dict get $spec sequences handshake labels] {
            if {$label ne "-" && $label ni $named} {
                error "step $label is labelled but no arc measures it"
            }
        }
        foreach corner [lrange $corners 0 1] {
            set jobs [char::plan $spec $corner [file normalize cells/CELL/CELL.spice]]
            assert_equal [lmap job $jobs {dict get $job kind}] {steps pins leakage}
            assert_equal [deck_runs $jobs] 49
        }
    }]
}

# Every plain arc from each copy of its related pair to each output copy,
# every labelled step measured, and 49 runs a corner
test char_arcs_rodup_ddpchb_1 {
    set spec [char::read_arcs cells/rodup_ddpchb_1/arcs.tcl]
    assert_equal [llength [dict get $spec arcs]] 40
    assert_equal [dict get $spec runs] 49
    set plain [char::read_arcs cells/rodup_pchb_1/arcs.tcl]
    foreach arc [dict get $plain arcs] {
        foreach related {a b} {
            foreach pin {a b} {
                set found [lsearch -all -inline -regexp [lmap copy [dict get $spec arcs] {
                    list [dict get $copy related] [dict get $copy pin] [dict get $copy sense] \
                        [lmap edge [dict get $copy edges] {list [lindex $edge 0] [lindex $edge 3]}]
                }] "^[dict get $arc related]$related [dict get $arc pin]$pin "]
                set wanted [list [dict get $arc related]$related [dict get $arc pin]$pin [dict get $arc sense] \
                    [lmap edge [dict get $arc edges] {list [lindex $edge 0] [lindex $edge 3]}]]
                assert_equal $found [list $wanted]
            }
        }
    }
    assert_equal [dict get $spec sequences handshake labels] [dict get $plain sequences handshake labels]
    foreach corner [lrange $corners 0 1] {
        set jobs [char::plan $spec $corner [file normalize cells/rodup_ddpchb_1/rodup_ddpchb_1.spice]]
        assert_equal [lmap job $jobs {dict get $job kind}] {steps pins leakage}
        assert_equal [deck_runs $jobs] 49
    }
}

test char_limits_locked {
    assert_equal [lmap corner $corners {dict get $corner name}] {tt ss sf fs}
    set libs {}
    foreach corner $corners {
        if {[dict exists $corner lib]} {
            lappend libs [dict get $corner name]
        }
    }
    assert_equal $libs {tt ss}
    assert_equal [dict get $tt vdd] 1.20
    assert_equal [dict get $tt temp] 25
}

# SECOND CHECKS
# Once released, Y is moved only by the pull resistor, so its 20 % to 80 %
# transition is ln(4) R (C_load + C_Y).
set wc2_typical [liberty_cell lib/rodup_typ_1p20V_25C.lib rodup_wc2_1]

test char_wc2_disable_transition_hand {
    set capacitance [liberty_pin_capacitance $wc2_typical Y]
    set hand [expr {log(4) * [dict get $wc2 pull] * (0.1 + $capacitance) * 1e-12 * 1e9}]
    set checked 0
    foreach related {A B} {
        foreach kind {rise_transition fall_transition} {
            foreach table [liberty_tables $wc2_typical $related three_state_disable $kind] {
                lassign $table slews loads rows
                set column [lsearch -real $loads 0.1]
                if {$column < 0} {
                    error "no 0.1 pF load in $loads"
                }
                foreach row $rows {
                    assert_near [lindex $row $column] $hand 0.05
                    incr checked
                }
            }
        }
    }
    assert_equal $checked 20
}

test char_wc2_disable_delay_sense {
    foreach related {A B} {
        foreach kind {cell_rise cell_fall} {
            lassign [lindex [liberty_tables $wc2_typical $related three_state_disable $kind] 0] slews loads rows
            foreach slew $slews row $rows {
                if {[lindex $row end] <= [lindex $row 0]} {
                    error "$related $kind at $slew ns: [lindex $row end] ns at the largest load, [lindex $row 0] ns at the smallest"
                }
            }
        }
    }
}

# Small-signal capacitance of Y with the driver off, at mid-rail, on the
# netlist that the characteriser used. The schematic lacks the wiring
# capacitance that the Liberty figure includes, so it cannot stand in; make
# check characterises before it runs the tests.
set off_netlist [file normalize build/extracted/rodup_wc2_1.spice]

proc off_capacitance {netlist} {
    global work tt
    set dir $work/off
    file mkdir $dir
    set ports [char::subckt_ports $netlist rodup_wc2_1]
    set lines [list "* rodup_wc2_1 Y with the driver off" [char::model_header $tt] ".include $netlist"]
    lappend lines "xdut $ports rodup_wc2_1" "vvdd vdd 0 1.2" "vvss vss 0 0"
    lappend lines "va a 0 1.2" "vb b 0 0" "vy y 0 dc 0.6 ac 1"
    lappend lines {*}[spice::control_head [spice::osdi_folder [char::kit_folder]]] "ac lin 1 1meg 1meg"
    lappend lines "let cap = -imag(i(vy)) / (2 * pi * frequency)" "print cap" "quit" ".endc" ".end"
    write_text $dir/deck.sp [join $lines \n]\n
    char::run_jobs [list [dict create dir $dir deck deck.sp]] 1
    if {![regexp {cap = ([-+0-9.eE]+)} [read_text $dir/ngspice.log] -> value]} {
        error "no capacitance in $dir/ngspice.log"
    }
    return [expr {$value * 1e12}]
}

test char_wc2_y_off_capacitance {
    if {![file exists $off_netlist]} {
        error "no extracted netlist $off_netlist; run make first"
    }
    set simulated [off_capacitance $off_netlist]
    set table [liberty_pin_capacitance $wc2_typical Y]
    assert_near $simulated $table 0.3
}


# SEQUENCE RUNS IN NGSPICE
proc table_row {table slew load} {
    foreach row $table {
        if {[lindex $row 0] == $slew && [lindex $row 1] == $load} {
            return $row
        }
    }
    error "no row at slew $slew ns, load $load pF"
}

# Le reaches A through 1 kohm, so with the 100 fF load its 20 % to 80 %
# transition is ln(4) R C
test char_le_port_runs {
    set spec [char::read_arcs $cases/le_case.tcl]
    set job [lindex [char::plan $spec $tt [file normalize $cases/le_case.spice]] 0]
    assert_equal [dict get $job kind] steps
    char::run_jobs [list $job] 1
    lassign [char::collect_job $job $spec $tt] kind measured
    assert_equal [lmap entry $measured {lindex $entry 0 4}] {rise fall}
    foreach entry $measured {
        set row [table_row [lindex $entry 1] 0.01 0.1]
        assert_near [lindex $row 3] [expr {log(4) * 1e3 * 0.1e-12 * 1e9}] 0.05
    }
}

expect_error char_le_port_unquoted {
    set spec [char::read_arcs $cases/le_case.tcl]
    set saved $char::out
    set char::out $work/unquoted
    try {
        set job [lindex [char::plan $spec $tt [file normalize $cases/le_case.spice]] 0]
    } finally {
        set char::out $saved
    }
    set path [file join [dict get $job dir] deck.sp]
    write_text $path [string map [list {v("le")} v(le)] [read_text $path]]
    char::run_jobs [list $job] 1
} {*syntax error*}

# A settle far below what the heaviest load needs must stop the run at the
# first step that has not settled
expect_error char_pchb_settle_too_short {
    set spec [char::read_arcs cells/rodup_pchb_1/arcs.tcl]
    dict set spec slews {0.01}
    dict set spec loads {0.1}
    dict set spec settle_by_corner {}
    dict set spec pause_by_corner {}
    dict set spec settle 0.3
    dict set spec settle_per_pf 0
    dict set spec pause 0.7
    dict set spec pause_per_pf 0
    dict set spec runs 9
    set job [lindex [char::plan $spec $tt [file normalize cells/rodup_pchb_1/rodup_pchb_1.spice]] 0]
    char::run_jobs [list $job] 1
    char::collect_job $job $spec $tt
} {*p0.txt (slew 0.01 ns, load 0.1 pF): step release_0: *}

# SECOND SIMULATION OF RODUP_PCHB_1
# L0 rises into an empty buffer at 3 ns, with the 50 ps slew and 5 fF on
# every output of the table point, in a deck written here. Le is wired to a
# node named ack, so this deck needs none of the characteriser's probe
# quoting.
set pchb_netlist [file normalize build/extracted/rodup_pchb_1.spice]

proc liberty_energy {text related kind} {
    foreach group [lrange [split [string map [list "internal_power () \{" \x01] $text] \x01] 1 end] {
        if {![regexp {related_pin : "([^"]*)"} $group -> pin] || $pin ne $related} {
            continue
        }
        set pattern [string map [list KIND $kind] {KIND \(energy_template\) \{[^\}]*values \(([^)]*)\);}]
        if {[regexp $pattern $group -> values]} {
            return [lmap row [regexp -all -inline {"[^"]*"} $values] {split [string map {{"} {} { } {}} $row] ,}]
        }
    }
    error "no $kind related to $related"
}

# The figures that ngspice's meas lines print in a log; each name must be there
proc meas_figures {log names} {
    set figures [dict create]
    foreach {-> name value} [regexp -all -line -inline {^(\w+)\s+=\s+(\S+)} [read_text $log]] {
        if {[spice::is_number $value]} {
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no $name in $log"
        }
    }
    return $figures
}

proc second_simulation {netlist} {
    global work
    set dir $work/second
    file mkdir $dir
    set nodes [dict create L0 l0 L1 l1 LE ack R0 r0 R1 r1 RE re RN rn VDD vdd VSS vss]
    set ports [dict get [spice::read_netlist $netlist] rodup_pchb_1 ports]
    set wiring [lmap port $ports {dict get $nodes [string toupper $port]}]
    set ramp [expr {0.05 / 0.6}]
    set lines [list "* rodup_pchb_1 L0 to R0 and Le, second simulation" \
        [string trim [read_text [tt_header $dir/header.sp]]] ".include $netlist" \
        "xdut $wiring rodup_pchb_1" "vdd vdd 0 1.2" "vss vss 0 0" \
        "vrn rn 0 pwl(0 0 1n 0 1.05n 1.2)" "vre re 0 1.2" "vl1 l1 0 0" \
        "vl0 l0 0 pwl(0 0 3n 0 [expr {3 + $ramp}]n 1.2)" \
        "cr0 r0 0 5f" "cr1 r1 0 5f" "cack ack 0 5f" ".option method=gear reltol=1e-4"]
    lappend lines {*}[spice::control_head [spice::osdi_folder [char::kit_folder]]]
    lappend lines "tran 10p 7n 0 10p" \
        "meas tran t_in when v(l0)=0.6 rise=1" \
        "meas tran t_r0 when v(r0)=0.6 rise=1" \
        "meas tran r0_low when v(r0)=0.24 rise=1" \
        "meas tran r0_high when v(r0)=0.96 rise=1" \
        "meas tran t_ack when v(ack)=0.6 fall=1" \
        "meas tran ack_high when v(ack)=0.96 fall=1" \
        "meas tran ack_low when v(ack)=0.24 fall=1" \
        "meas tran quiet avg i(vdd) from=2.8n to=2.95n" \
        "meas tran charge integ i(vdd) from=3n to=7n" \
        "quit" ".endc" ".end"
    spice::simulate $dir/second.sp [join $lines \n]\n
    return [meas_figures $dir/second.log {t_in t_r0 r0_low r0_high t_ack ack_high ack_low quiet charge}]
}

test char_pchb_second_simulation {
    if {![file exists $pchb_netlist]} {
        error "no extracted netlist $pchb_netlist; run make first"
    }
    set figures [second_simulation $pchb_netlist]
    dict with figures {}
    set typical [liberty_cell lib/rodup_typ_1p20V_25C.lib rodup_pchb_1]
    set r0 [liberty_pin $typical R0]
    set le [liberty_pin $typical Le]

    # table point of slew 0.05 ns and load 0.005 pF: second row, second column
    set point {lindex [lindex $rows 1] 1}
    lassign [lindex [liberty_tables $r0 L0 combinational cell_rise] 0] slews loads rows
    assert_equal [list [lindex $slews 1] [lindex $loads 1]] {0.05 0.005}
    assert_near [expr {($t_r0 - $t_in) * 1e9}] [eval $point] 0.05
    lassign [lindex [liberty_tables $r0 L0 combinational rise_transition] 0] slews loads rows
    assert_near [expr {($r0_high - $r0_low) * 1e9}] [eval $point] 0.05
    lassign [lindex [liberty_tables $le L0 combinational cell_fall] 0] slews loads rows
    assert_near [expr {($t_ack - $t_in) * 1e9}] [eval $point] 0.05
    lassign [lindex [liberty_tables $le L0 combinational fall_transition] 0] slews loads rows
    assert_near [expr {($ack_low - $ack_high) * 1e9}] [eval $point] 0.05

    # energy from VDD over 4 ns, less leakage and the charge of R0's load
    set energy [expr {(-1.2 * $charge + 1.2 * $quiet * 4e-9 - 5e-15 * 1.44) * 1e12}]
    set rows [liberty_energy $r0 L0 rise_power]
    assert_near $energy [eval $point] 0.1
}

# VERILOG MODELS
# The bench runs each model through the characteriser's handshake sequence,
# reset and unknown inputs, on the source models and on the written ones
test char_pchb_models {
    set sources [dict create \
        cells {cells/rodup_pchb_1/rodup_pchb_1.v cells/rodup_pchbt_1/rodup_pchbt_1.v} \
        written {verilog/rodup_pchb_1.v verilog/rodup_pchbt_1.v}]
    dict for {name files} $sources {
        exec iverilog -o $work/$name.vvp $cases/pchb_models_tb.v {*}$files 2>@1
        set output [exec vvp -n $work/$name.vvp 2>@1]
        if {![regexp {models: (\d+) checks, (\d+) failed} $output -> checks failed] || $checks != 50 || $failed != 0} {
            error "$name models:\n$output"
        }
    }
}

# The DD buffer's model through the same handshakes with both copies, reset
# copies, copies that disagree and unknown inputs, as written and as built
proc ddpchb_model_bench {file} {
    global work cases
    exec iverilog -o $work/ddpchb.vvp $cases/ddpchb_model_tb.v $file 2>@1
    set output [exec vvp -n $work/ddpchb.vvp 2>@1]
    if {![regexp {model: (\d+) checks, (\d+) failed} $output -> checks failed] || $checks != 45 || $failed != 0} {
        error "$file:\n$output"
    }
}

test char_ddpchb_model {
    ddpchb_model_bench cells/rodup_ddpchb_1/rodup_ddpchb_1.v
}

test char_ddpchb_model_written {
    ddpchb_model_bench verilog/rodup_ddpchb_1.v
}

file delete -force $work

# CONVERGED STEP AT THE FASTEST EDGE
# The Liberty bar of the specification: a table value within 5 % or 2 ps of
# ngspice, in ns
proc within_liberty_bar {table simulated} {
    foreach value [list $table $simulated] {
        if {![string is double -strict $value]} {
            error "\"$value\" is not a number"
        }
    }
    return [expr {abs($table - $simulated) <= max(0.05 * abs($simulated), 0.002)}]
}

proc assert_liberty_bar {what table simulated} {
    if {![within_liberty_bar $table $simulated]} {
        error [format "%s: the table gives %.2f ps, ngspice %.2f ps, over 5 %% and over 2 ps" \
            $what [expr {$table * 1e3}] [expr {$simulated * 1e3}]]
    }
}

test char_liberty_bar_inside {
    # 5 % of 0.1 ns is 5 ps; 2 ps rules below 0.04 ns
    foreach {table simulated} {0.1049 0.1 0.0951 0.1 0.0219 0.02 0.0181 0.02} {
        assert_equal [within_liberty_bar $table $simulated] 1
    }
}

test char_liberty_bar_just_past {
    foreach {table simulated} {0.10501 0.1 0.09499 0.1 0.02201 0.02 0.01799 0.02} {
        assert_equal [within_liberty_bar $table $simulated] 0
    }
}

expect_error char_liberty_bar_garbled {
    within_liberty_bar 0.03x 0.03
} {*is not a number*}

expect_error char_liberty_bar_missing {
    within_liberty_bar "" 0.03
} {*is not a number*}

# rodup_c2_1 with A held high and Y low; B rises with a straight ramp of the
# table's fastest slew (0.01 ns, a full ramp of 0.01 / 0.6 ns), and Y carries
# the lightest load, 1 fF. The deck is written here, with a maximum step of
# max_step seconds; ngspice's meas takes the crossings.
set c2_netlist [file normalize build/extracted/rodup_c2_1.spice]

proc c2_fastest_rise {netlist max_step} {
    global work
    set dir $work/fastest
    file mkdir $dir
    set nodes [dict create A a B b Y y VDD vdd VSS vss]
    set ports [dict get [spice::read_netlist $netlist] rodup_c2_1 ports]
    set wiring [lmap port $ports {dict get $nodes [string toupper $port]}]
    set ramp [expr {0.01 / 0.6}]
    set name rise_[string map {. _} $max_step]
    set lines [list "* rodup_c2_1 B to Y rise at 0.01 ns and 1 fF, maximum step $max_step" \
        [string trim [read_text [tt_header $dir/header.sp]]] ".include $netlist" \
        "xdut $wiring rodup_c2_1" "vdd vdd 0 1.2" "vss vss 0 0" "va a 0 1.2" \
        "vb b 0 pwl(0 0 1n 0 [expr {1 + $ramp}]n 1.2)" "cy y 0 1f" \
        ".option method=gear reltol=1e-4"]
    lappend lines {*}[spice::control_head [spice::osdi_folder [char::kit_folder]]]
    lappend lines "tran 0.1p 2.5n 0 $max_step" \
        "meas tran t_in when v(b)=0.6 rise=1" \
        "meas tran t_out when v(y)=0.6 rise=1" \
        "meas tran y_low when v(y)=0.24 rise=1" \
        "meas tran y_high when v(y)=0.96 rise=1" \
        "quit" ".endc" ".end"
    spice::simulate $dir/$name.sp [join $lines \n]\n
    set figures [meas_figures $dir/$name.log {t_in t_out y_low y_high}]
    dict with figures {}
    return [list [expr {($t_out - $t_in) * 1e9}] [expr {($y_high - $y_low) * 1e9}]]
}

# The transition at 1 ps and at 0.5 ps agree within 0.1 ps, so the step has
# converged, and the typical Liberty is held to the 0.5 ps figures
test char_c2_fastest_rise_converged {
    if {![file exists $c2_netlist]} {
        error "no extracted netlist $c2_netlist; run make first"
    }
    lassign [c2_fastest_rise $c2_netlist 1p] coarse_delay coarse_transition
    lassign [c2_fastest_rise $c2_netlist 0.5p] delay transition
    assert_near $coarse_transition $transition 0 1e-4
    assert_near $coarse_delay $delay 0 1e-4

    set typical [liberty_cell lib/rodup_typ_1p20V_25C.lib rodup_c2_1]
    set y [liberty_pin $typical Y]
    foreach {kind figure} [list cell_rise $delay rise_transition $transition] {
        lassign [lindex [liberty_tables $y B combinational $kind] 0] slews loads rows
        assert_equal [list [lindex $slews 0] [lindex $loads 0]] {0.01 0.001}
        assert_liberty_bar "B to Y $kind at 0.01 ns and 1 fF" [lindex $rows 0 0] $figure
    }
}
