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
        start 2e-9 points {{0.01 0.001 arc_rise.txt}}]
    assert_rows [char::measure_arc $job $arc [dict get $job edge] [dict get $job sequence] $tt] {{0.01 0.001 0.25 0.12 0.00096}} 1e-9
}

test char_arc_disable {
    set arc [dict create related A pin Y type three_state_disable sense non_unate window 30]
    set job [dict create dir $cases arc $arc edge rise sequence {{A 1 B 1} {A 0 B 1}} \
        start 2e-9 points {{0.01 0.001 arc_disable.txt}}]
    assert_rows [char::measure_arc $job $arc [dict get $job edge] [dict get $job sequence] $tt] {{0.01 0.001 0.25 0.6 {}}} 1e-9
}

expect_error char_arc_missing_wave {
    set arc [dict create related A pin Y type combinational sense positive_unate window 4]
    set job [dict create dir $cases arc $arc edge rise sequence {{A 0 B 1} {A 1 B 1}} \
        start 2e-9 points {{0.01 0.001 arc_rise.txt} {0.05 0.001 absent.txt}}]
    char::measure_arc $job $arc [dict get $job edge] [dict get $job sequence] $tt
} {*absent.txt (slew 0.05 ns, load 0.001 pF): no waveform file*}

test char_pin_charge {
    set job [dict create dir $cases points {{A 0.01 2e-9 4e-9 pin_wave.txt}}]
    set pins [char::measure_pins $job $tt]
    assert_equal [dict keys $pins] A
    assert_rows [dict get $pins A] {{0.01 0.004 0.004 0.012 0}} 1e-9 1e-12
}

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

file delete -force $work
