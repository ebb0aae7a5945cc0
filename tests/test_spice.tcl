source spice/ngspice.tcl

set cases tests/cases/spice
set work [file normalize build/tests/spice]
file delete -force $work
file mkdir $work

# NUMBERS
test spice_numbers {
    foreach text {0 1.5 -2e-3 .5 +7 1.20000000e+00 9.99e299 -9.99e299} {
        assert_equal [list $text [spice::is_number $text]] [list $text 1]
    }
    foreach text {{} x nan -nan inf -inf 0x10 1e300 -1e300 1e400 08 1.5x { 1.5} 1.2.3} {
        assert_equal [list $text [spice::is_number $text]] [list $text 0]
    }
}

# PICKS
test spice_greatest {
    assert_equal [spice::greatest {1.5 3.25}] 3.25
    assert_equal [spice::greatest {3.25 1.5}] 3.25
    assert_equal [spice::greatest {-2 -0.5 -1}] -0.5
    assert_equal [spice::greatest {-0.5 -1 -2}] -0.5
}

test spice_least {
    assert_equal [spice::least {1.5 3.25}] 1.5
    assert_equal [spice::least {3.25 1.5}] 1.5
    assert_equal [spice::least {-0.5 -2 -1}] -2
    assert_equal [spice::least {-2 -1 -0.5}] -2
}

foreach {pick values} {greatest {1.5 x 3.25} least {1.5 3.25 x}} {
    expect_error spice_${pick}_empty [list spice::$pick {}] {*nothing to pick*}
    expect_error spice_${pick}_not_a_number [list spice::$pick $values] {*"x" is not a number*}
}

# A nan would compare false with everything and never be picked
test spice_picks_nan {
    foreach values {{nan 1.5} {1.5 nan}} {
        foreach pick {least greatest} {
            if {![catch {spice::$pick $values} message]} {
                error "$pick of $values gave $message"
            }
            assert_equal $message {"nan" is not a number}
        }
    }
}

# CROSSINGS
test spice_cross_rise_fall {
    set times {0 1 2 3 4}
    set values {0 1.2 1.2 0 0}
    assert_near [spice::cross $times $values 0.6 rise] 0.5 1e-12
    assert_near [spice::cross $times $values 0.3 fall] 2.75 1e-12
}

test spice_cross_from {
    set times {0 1 2 3 4}
    set values {0 1.2 0 1.2 0}
    assert_near [spice::cross $times $values 0.6 rise 0.4] 0.5 1e-12
    assert_near [spice::cross $times $values 0.6 rise 0.6] 2.5 1e-12
    assert_near [spice::cross $times $values 0.6 fall 1.0] 1.5 1e-12
}

expect_error spice_cross_peak_below {
    spice::cross {0 1 2} {0 0.5999 0} 0.6 rise
} {*no rise crossing of 0.6*}

test spice_cross_peak_above {
    assert_near [spice::cross {0 1 2} {0 0.6001 0} 0.6 rise] [expr {0.6 / 0.6001}] 1e-12
}

expect_error spice_cross_after_end {
    spice::cross {0 1 2} {0 1.2 1.2} 0.6 rise 2.5
} {*no rise crossing*}

expect_error spice_cross_bad_sense {
    spice::cross {0 1 2} {0 1.2 1.2} 0.6 up
} {*rise or fall*}

# A sample at the level reads as above it, so touching the level from
# below is a rise and from above is nothing.
test spice_crossings_at_level {
    assert_equal [spice::crossings {0 1 2 3} {0 0.6 0.6 0} 0.6] {{1.0 rise} {2.0 fall}}
    assert_equal [spice::crossings {0 1 2 3} {1.2 0.6 0.6 1.2} 0.6] {}
    assert_equal [spice::crossings {0 1 2} {1.2 0.6 0.5999} 0.6] {{1.0 fall}}
}

test spice_crossings_from_and_most {
    set times {0 1 2 3 4 5}
    set values {0 1.2 0 1.2 0 1.2}
    assert_equal [llength [spice::crossings $times $values 0.6]] 5
    assert_equal [spice::crossings $times $values 0.6 1.5] {{1.5 fall} {2.5 rise} {3.5 fall} {4.5 rise}}
    assert_equal [spice::crossings $times $values 0.6 1.5 2] {{1.5 fall} {2.5 rise}}
    assert_equal [spice::crossings $times $values 0.6 1.5000001 1] {{2.5 rise}}
}

# INTERPOLATION
test spice_value_at {
    set times {0 1 2}
    set values {0 1.2 0}
    assert_near [spice::value_at $times $values 0.5] 0.6 1e-12
    assert_near [spice::value_at $times $values 1.5] 0.6 1e-12
    assert_equal [spice::value_at $times $values 0] 0.0
    assert_near [spice::value_at $times $values 2] 0.0 0 1e-15
}

expect_error spice_value_at_past_end {
    spice::value_at {0 1 2} {0 1.2 0} 2.000001
} {*past the waveform*}

expect_error spice_value_at_before_start {
    spice::value_at {0 1 2} {0 1.2 0} -1e-6
} {*before the waveform*}

expect_error spice_value_at_no_samples {
    spice::value_at {} {} 0
} {*no samples*}

# WAVEFORM FILES
expect_error spice_waves_missing_file {
    spice::read_waves $cases/absent.txt
} {*no waveform file*absent.txt*}

expect_error spice_waves_empty {
    spice::read_waves $cases/empty.txt
} {*empty.txt holds 0 lines*}

expect_error spice_waves_header_only {
    spice::read_waves $cases/header_only.txt
} {*header_only.txt holds 1 lines*}

expect_error spice_waves_truncated_row {
    spice::read_waves $cases/truncated_row.txt
} {*truncated_row.txt:4: 2 values where the header names 3*}

expect_error spice_waves_not_a_number {
    spice::read_waves $cases/not_a_number.txt
} {*not_a_number.txt:4: "1.2000000x+00" is not a number*}

expect_error spice_waves_nan {
    spice::read_waves $cases/nan_value.txt
} {*nan_value.txt:3: "nan" is not a number*}

expect_error spice_waves_no_header {
    spice::read_waves $cases/no_header.txt
} {*no_header.txt has no header line*}

expect_error spice_waves_duplicate_name {
    spice::read_waves $cases/duplicate_name.txt
} {*duplicate_name.txt names v(y) twice*}

expect_error spice_waves_other_probes {
    spice::read_waves $cases/truncated_wave.txt {v(t4) v(t3)}
} {*expected columns time v(t4) v(t3), found time v(t3) v(t4)*}

expect_error spice_waves_end_early {
    spice::read_waves $cases/truncated_wave.txt {v(t3) v(t4)} 20.1e-9
} {*waveform ends at*before*}

# The last sample is at 0.9128 ns, and the end may fall short of the stop
# by one part in a million.
test spice_waves_end_near_stop {
    set waves [spice::read_waves $cases/truncated_wave.txt {v(t3) v(t4)} 0.9128009e-9]
    assert_equal [llength [spice::column $waves v(t4)]] 4
}

expect_error spice_waves_end_just_short {
    spice::read_waves $cases/truncated_wave.txt {v(t3) v(t4)} 0.912801e-9
} {*waveform ends at*before*}

# LOGS
test spice_log_clean {
    assert_equal [spice::log_problem $cases/clean_log.txt] ""
}

test spice_log_missing {
    assert_equal [spice::log_problem $cases/absent.log] "no ngspice log"
}

test spice_log_problems {
    set clean [read_text $cases/clean_log.txt]
    set index 0
    foreach line [split [string trim [read_text $cases/problems.txt]] \n] {
        set path $work/problem[incr index].log
        write_text $path [string map [list "No. of Data Rows" "$line\nNo. of Data Rows"] $clean]
        assert_equal [spice::log_problem $path] $line
    }
    assert_equal $index 10
}

test spice_voltage_probe_quoted {
    assert_equal [spice::voltage_probe Le] {v("le")}
    assert_equal [spice::voltage_probe y] {v("y")}
}

# NETLISTS
# A comment line among the continuations and an inline comment before them
# must not cut off the sizes, and a device keeps the number of its first line.
test spice_netlist_continued {
    set cells [spice::read_netlist $cases/continued.spice]
    assert_equal [dict keys $cells] {first second}
    assert_equal [dict get $cells first lines] 2
    assert_equal [dict get $cells second ports] {A Y VDD VSS}
    assert_equal [dict get $cells second lines] {6 10}
    assert_equal [lindex [dict get $cells second devices] 0] \
        {XN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1}
    assert_equal [spice::terminals [lindex [dict get $cells second devices] 1]] {Y A VDD VDD}
}

expect_error spice_netlist_missing {
    spice::read_netlist $cases/absent.spice
} {*absent.spice: no such netlist}

expect_error spice_netlist_stray_continuation {
    spice::read_netlist $cases/stray_continuation.spice
} {*stray_continuation.spice:2: continuation with no card before it}

expect_error spice_netlist_defined_twice {
    spice::read_netlist $cases/defined_twice.spice
} {*defined_twice.spice:6: .subckt inv defined twice}

expect_error spice_netlist_defined_twice_other_case {
    spice::read_netlist $cases/defined_twice_case.spice
} {*defined_twice_case.spice:6: .subckt INV defined twice}

expect_error spice_netlist_no_name {
    spice::read_netlist $cases/no_name.spice
} {*no_name.spice:1: .subckt with no name}

# OSDI MODULES
test spice_control_head {
    set lines [spice::control_head /osdi]
    assert_equal [lrange $lines 0 1] {.control {set num_threads=1}}
    assert_equal [lrange $lines 2 end] [lmap module {mosvar psp103 psp103_nqs r3_cmc} {
        string cat "pre_osdi /osdi/" $module .osdi
    }]
}

expect_error spice_osdi_missing {
    file mkdir $work/nokit/osdi
    spice::osdi_folder $work/nokit
} {*no OSDI module*nokit/osdi/mosvar.osdi*}

expect_error spice_header_without_osdi {
    file mkdir $work/nokit/models
    write_text $work/nokit.spice ".lib $work/nokit/models/cornerMOSlv.lib mos_tt\n.param vdd=1.2\n"
    spice::read_header $work/nokit.spice
} {*nokit.spice: no OSDI module*}

test spice_header_of_the_kit {
    set header [spice::read_header [tt_header $work/tt.spice 1]]
    assert_equal [dict get $header vdd] 1.2
    assert_equal [dict get $header seed] 1
    assert_equal [file tail [dict get $header osdi]] osdi
}

# A deck that ends its runs with "stop when"
proc stopped_log {name stop_lines} {
    global work cases
    set clean [read_text $cases/clean_log.txt]
    set path $work/$name.log
    write_text $path [string map [list "No. of Data Rows" "[join $stop_lines \n]\nNo. of Data Rows"] $clean]
    return $path
}

set stop_lines {"Reference value :  3.33583e-091 : condition met: stop  when v(done) > 0.6"
    "doAnalyses: Too many iterations without convergence" "" "tran simulation interrupted"}

test spice_log_stops_allowed {
    assert_equal [spice::log_problem [stopped_log stopped_once $stop_lines] 1] ""
    assert_equal [spice::log_problem [stopped_log stopped_twice [concat $stop_lines $stop_lines]] 2] ""
}

test spice_log_stop_not_allowed {
    assert_equal [spice::log_problem [stopped_log stopped_unasked $stop_lines]] \
        "Reference value :  3.33583e-091 : condition met: stop  when v(done) > 0.6"
    assert_equal [spice::log_problem [stopped_log stopped_one_too_many [concat $stop_lines $stop_lines]] 1] \
        "Reference value :  3.33583e-091 : condition met: stop  when v(done) > 0.6"
}

# Only the two lines right after a stop are passed over.
test spice_log_stop_then_failure {
    set lines [list [lindex $stop_lines 0] "doAnalyses: TRAN:  Timestep too small; time = 1e-09"]
    assert_equal [spice::log_problem [stopped_log stopped_failure $lines] 1] \
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09"
    set lines [concat $stop_lines [list "Reference value :  4.1e-09" "tran simulation interrupted"]]
    assert_equal [spice::log_problem [stopped_log stopped_later $lines] 1] "tran simulation interrupted"
}

file delete -force $work

# NET NAMES AFTER EXTRACTION
test spice_net_name_forms {
    set nets {L0 R0 r0_ en VDD}
    assert_equal [spice::net_name cell $nets _R0] r0_
    assert_equal [spice::net_name cell $nets _en] en
    assert_equal [spice::net_name cell $nets l0] L0
    assert_equal [spice::net_name cell {R0 _R0} _R0] _R0
}

# The underscore form wins over the bare name in either order of the nets
test spice_net_name_underscore_first {
    assert_equal [spice::net_name cell {r0 r0_} _R0] r0_
    assert_equal [spice::net_name cell {r0_ r0} _R0] r0_
}

expect_error spice_net_name_missing {
    spice::net_name cell {L0 R0} _en
} {cell has no net _en}

# An inner node whose name extraction lost is never taken for the port of
# the same bare name
expect_error spice_net_name_not_a_port {
    spice::net_name cell {Ya Yb a_186_120#} _Ya {Ya Yb}
} {cell has no net _Ya}

test spice_net_name_bare_inner {
    assert_equal [spice::net_name cell {Le en} _en {Le}] en
}

