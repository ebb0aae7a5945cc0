source seu/ring_lib.tcl

set cases tests/cases/ring
set work [file normalize build/tests/ring]
file delete -force $work
file mkdir $work
source $cases/waves.tcl

proc assert_error {body pattern} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error raised"
    }
    if {![string match $pattern $message]} {
        error "error \"$message\" does not match \"$pattern\""
    }
}

# Figures of a written waveform, judged with a lap bound of 6 ns
proc judge_case {name initial edges stop} {
    global work ring_probes ring_channels
    set path [ring_wave $work/$name.txt $initial $edges $stop]
    set waves [spice::read_waves $path $ring_probes $stop]
    return [ring::judge $waves $ring_channels v(rn) 1.2 $stop 6e-9]
}

proc assert_figures {figures tokens cycles period out_of_turn} {
    assert_equal [dict get $figures tokens] $tokens
    assert_equal [dict get $figures cycles] $cycles
    assert_equal [dict get $figures out_of_turn] $out_of_turn
    if {$period eq ""} {
        assert_equal [dict get $figures period] ""
    } else {
        assert_near [dict get $figures period] $period 1e-6
    }
}

proc event_texts {figures} {
    return [lmap event [dict get $figures events] {lindex $event 1}]
}

set token {v(a0) 1}
set twelve [lrepeat 12 3e-9]

# ONE TOKEN
# Laps of 3 ns from a release at 1 ns: a takes the token back at 3.5 ns and
# every 3 ns after, so twelve laps end at 36.5 ns.
test ring_one_token {
    set figures [judge_case one_token $token [lap_edges $twelve] 38e-9]
    assert_figures $figures 1 12 3e-9 0
}

test ring_report {
    set figures [judge_case one_token $token [lap_edges $twelve] 38e-9]
    set lines [ring::report $figures 1]
    assert_equal [figure_value $lines tokens] 1
    assert_equal [figure_value $lines cycles] 12
    assert_equal [figure_value $lines period_ns] 3.0000
    assert_equal [figure_value $lines out_of_turn] 0
    assert_equal [figure_value $lines runs] 1
}

# LOST, EXTRA AND OUT-OF-TURN TOKENS
test ring_no_token {
    set figures [judge_case no_token {} {} 38e-9]
    assert_figures $figures 0 0 "" 1
    assert_equal [event_texts $figures] {{no hand-on for 36.990 ns}}
    assert_equal [string match "*period_ns*" [ring::report $figures 1]] 0
}

test ring_two_tokens {
    set figures [judge_case two_tokens {v(a0) 1 v(b1) 1} {} 38e-9]
    assert_figures $figures 2 0 "" 1
}

# The token stops on c, half way round the fifth lap
test ring_stall {
    set figures [judge_case stall $token [first_edges [lap_edges $twelve] 27] 38e-9]
    assert_figures $figures 1 4 3e-9 1
    assert_equal [event_texts $figures] {{no hand-on for 23.490 ns}}
}

test ring_dropped_token {
    set edges [lrange [lap_edges $twelve] 1 end]
    set figures [judge_case dropped $token [first_edges $edges 1] 38e-9]
    assert_figures $figures 1 0 "" 2
    assert_equal [event_texts $figures] {{no hand-on for 36.990 ns} {a drops its token before b takes it}}
}

# c takes a value for a moment while b is empty, after c has emptied in the
# first lap
test ring_fires_out_of_turn {
    set edges [lap_edges $twelve]
    lappend edges {4.1e-9 v(c1) 1} {4.3e-9 v(c1) 0}
    set figures [judge_case out_of_turn $token $edges 38e-9]
    assert_figures $figures 1 12 3e-9 2
    assert_equal [event_texts $figures] {{c takes 1 while b holds no token} {c drops its token before a takes it}}
}

test ring_value_changes {
    set figures [judge_case value $token [lap_edges $twelve {0 0 0 0 1}] 38e-9]
    assert_figures $figures 1 12 3e-9 1
    assert_equal [event_texts $figures] {{c takes 1 while b holds 0}}
}

test ring_both_rails {
    set edges [lap_edges $twelve]
    lappend edges {1.1e-9 v(a1) 1} {1.3e-9 v(a1) 0}
    set figures [judge_case both_rails $token $edges 38e-9]
    assert_figures $figures 1 12 3e-9 1
    assert_equal [event_texts $figures] {{a holds both rails}}
}

test ring_both_rails_at_release {
    set figures [judge_case both_at_release {v(a0) 1 v(a1) 1} {} 38e-9]
    assert_figures $figures 1 0 "" 2
}

# CYCLE COUNT AT THE LIMIT
# The tenth lap ends with a's crossing at 30.51 ns
test ring_cycles_just_under {
    set figures [judge_case nine_laps $token [lap_edges $twelve] 30.505e-9]
    assert_figures $figures 1 9 3e-9 0
}

test ring_cycles_at_limit {
    set figures [judge_case ten_laps $token [lap_edges $twelve] 30.515e-9]
    assert_figures $figures 1 10 3e-9 0
}

# The last hand-on, c's at 14.51 ns, is due within one lap bound of the end
test ring_wait_within_bound {
    set figures [judge_case wait_inside $token [first_edges [lap_edges $twelve] 27] 20.509e-9]
    assert_figures $figures 1 4 3e-9 0
}

test ring_wait_past_bound {
    set figures [judge_case wait_past $token [first_edges [lap_edges $twelve] 27] 20.511e-9]
    assert_figures $figures 1 4 3e-9 1
}

# PERIOD PICK
# A lap of 3.3 ns moves a's crossing by five sixths of the extra 0.3 ns, so
# the longest interval between cycles is 3.25 ns.
test ring_longest_lap_early {
    set laps [lreplace $twelve 2 2 3.3e-9]
    set figures [judge_case slow_early $token [lap_edges $laps] 39e-9]
    assert_figures $figures 1 12 3.25e-9 0
}

test ring_longest_lap_late {
    set laps [lreplace $twelve 10 10 3.3e-9]
    set figures [judge_case slow_late $token [lap_edges $laps] 39e-9]
    assert_figures $figures 1 12 3.25e-9 0
}

# BAD WAVEFORMS
expect_error ring_missing_wave {
    spice::read_waves $cases/absent.txt $ring_probes 38e-9
} {no waveform file*absent.txt}

expect_error ring_garbled_wave {
    spice::read_waves $cases/garbled.txt $ring_probes 1.52e-9
} {*garbled.txt:5: "0.0000O0e+00" is not a number}

expect_error ring_short_wave {
    set path [ring_wave $work/short.txt $token [lap_edges $twelve] 20e-9]
    spice::read_waves $path $ring_probes 38e-9
} {*short.txt: waveform ends at * s, before 38e-9 s}

expect_error ring_missing_column {
    set path [ring_wave $work/columns.txt $token [lap_edges $twelve] 38e-9]
    spice::read_waves $path [lrange $ring_probes 0 end-1] 38e-9
} {*expected columns time*}

expect_error ring_never_released {
    set path [ring_wave $work/held.txt $token {} 38e-9]
    set waves [spice::read_waves $path $ring_probes 38e-9]
    dict set waves v(rn) [lmap value [dict get $waves v(rn)] {expr 0.0}]
    ring::judge $waves $ring_channels v(rn) 1.2 38e-9 6e-9
} {v(rn) never rises, so the ring is never released}

expect_error ring_unknown_probe {
    set path [ring_wave $work/probe.txt $token [lap_edges $twelve] 38e-9]
    set waves [spice::read_waves $path $ring_probes 38e-9]
    ring::judge $waves {{a v(a0) v(a1)} {b v(b0) v(b1)} {d v(d0) v(d1)}} v(rn) 1.2 38e-9 6e-9
} {no vector v(d0) among *}

# RING FROM A NETLIST
test ring_find {
    set ring [ring::find [block::netlist_connections $cases/ring.v]]
    assert_equal [lmap stage [dict get $ring stages] {dict get $stage instance}] {stage_a stage_b stage_c}
    assert_equal [dict get $ring channels] \
        {{stage_a v(token0) v(token1)} {stage_b v(b0) v(b1)} {stage_c v(c0) v(c1)}}
    assert_equal [dict get $ring reset] reset_n
}

test ring_find_block {
    set ring [ring::find [block::netlist_connections block/ddjoin.v]]
    assert_equal [dict get $ring channels] \
        {{ring_a v(ring_a0) v(ring_a1)} {ring_b v(ring_b0) v(ring_b1)} {ring_c v(ring_c0) v(ring_c1)}}
    assert_equal [dict get $ring reset] ring_reset_n
}

# The token stage leads, wherever it is written
test ring_find_token_stage_first {
    set instances [block::netlist_connections $cases/ring.v]
    set ring [ring::find [concat [lrange $instances 1 end] [lrange $instances 0 0]]]
    assert_equal [lmap stage [dict get $ring stages] {dict get $stage instance}] {stage_a stage_b stage_c}
}

expect_error ring_find_open {
    ring::find [block::netlist_connections $cases/open.v]
} {the ring is open: nothing reads c0_out, R0 of stage_c}

expect_error ring_find_stray_stage {
    ring::find [block::netlist_connections $cases/stray_stage.v]
} {stage_d outside the ring}

expect_error ring_find_two_resets {
    ring::find [block::netlist_connections $cases/two_resets.v]
} {stage_c RN is on other_reset_n, not on reset_n}

expect_error ring_find_swapped_enable {
    ring::find [block::netlist_connections $cases/swapped_enable.v]
} {stage_b Le is on b_enable, not on token_enable, Re of stage_a}

expect_error ring_find_no_stage {
    ring::find [block::netlist_connections $cases/no_stage.v]
} {the netlist holds no ring stage*}

expect_error ring_find_open_pin {
    set instances [block::netlist_connections $cases/ring.v]
    set stage [lindex $instances 1]
    dict set stage pins Re ""
    lset instances 1 $stage
    ring::find $instances
} {ring stage stage_b has no net on Re}

# DECK
proc schematics {path} {
    set channel [open $path w]
    foreach cell {rodup_pchb_1 rodup_pchbt_1} {
        set source [open cells/$cell/$cell.spice r]
        puts $channel [read $source]
        close $source
    }
    close $channel
    return $path
}

proc schematic_setup {name} {
    global work
    return [dict create header [tt_header $work/tt.spice] netlist [schematics $work/cells.spice] \
        dir $work/$name seed 1]
}

expect_error ring_deck_missing_cell {
    set setup [dict create header $work/tt.spice netlist $cases/ring.v header_seed 1 osdi /nowhere]
    set path [write_text $work/only_pchb.spice [read_text cells/rodup_pchb_1/rodup_pchb_1.spice]]
    dict set setup netlist $work/only_pchb.spice
    ring::deck $setup [ring::find [block::netlist_connections $cases/ring.v]] $work/wave.txt
} {*only_pchb.spice has no subcircuit rodup_pchbt_1}

test ring_deck_ports_in_netlist_order {
    set path $work/reordered.spice
    set text [read_text [schematics $work/cells.spice]]
    set text [string map {".subckt rodup_pchb_1 L0 L1 Le R0 R1 Re RN VDD VSS" ".subckt rodup_pchb_1 VSS VDD RN Re R1 R0 Le L1 L0"} $text]
    write_text $path $text
    set setup [dict create header $work/tt.spice netlist $path header_seed 1 seed 1 osdi /nowhere]
    set deck [ring::deck $setup [ring::find [block::netlist_connections $cases/ring.v]] $work/wave.txt]
    set line [lsearch -inline [split [dict get $deck text] \n] "xstage_b *"]
    assert_equal $line "xstage_b 0 vdd reset_n b_enable b1 b0 token_enable token1 token0 rodup_pchb_1"
}

# SCHEMATIC RUN AT TT
# The block's ring at about 2.2 ns a lap, so the 72 ns after release hold
# some thirty laps.
set schematic_lines {}
test ring_schematic_tt {
    set lines [ring::run block/ddjoin.v [schematic_setup schematic]]
    set schematic_lines $lines
    assert_equal [figure_value $lines tokens] 1
    assert_equal [figure_value $lines out_of_turn] 0
    assert_near [figure_value $lines period_ns] 2.21 0.05
    if {[figure_value $lines cycles] < 30} {
        error "[figure_value $lines cycles] cycles"
    }
}

# Second calculation of the period from the run above: the mean spacing of the
# rising edges of the first rail in the file, found sample by sample. The
# bench gives the longest lap, so it lies at or a little above the mean.
test ring_period_second_calculation {
    set rows [split [string trim [read_text $work/schematic/ring.txt]] \n]
    set rises {}
    set last {}
    foreach row [lrange $rows 1 end] {
        lassign $row time value
        if {$last ne "" && $last < 0.6 && $value >= 0.6} {
            lappend rises $time
        }
        set last $value
    }
    if {[llength $rises] < 10} {
        error "[llength $rises] rising edges in [lindex [lindex $rows 0] 1]"
    }
    set mean [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1) * 1e9}]
    set period [figure_value $schematic_lines period_ns]
    if {$period < $mean * 0.999 || $period > $mean * 1.05} {
        error "bench period $period ns against a mean lap of [format %.4f $mean] ns"
    }
}
