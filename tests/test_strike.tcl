source seu/strike_lib.tcl

set cases tests/cases/strike
set work [file normalize build/tests/strike]
file delete -force $work
file mkdir $work

proc setup {name netlist} {
    global work
    return [dict create header [tt_header $work/tt.spice 1] netlist $netlist \
        dir $work/$name seed 1 corner tt]
}

set schematic cells/rodup_ddc2_1/rodup_ddc2_1.spice

# Made-up runs: handshakes of 1 ns from 0.1 ns, the leading input at the
# start of each, the trailing one 0.3 ns later, outputs 0.2 ns after that,
# inputs falling 0.1 ns and 0.4 ns after the outputs rise, outputs falling
# 0.2 ns later. delay shifts every event from handshake $from on.
proc made_up_events {count {delay 0} {from 99}} {
    set events {}
    for {set number 1} {$number <= $count} {incr number} {
        set base [expr {0.1e-9 + ($number - 1) * 1e-9 + ($number >= $from ? $delay : 0)}]
        lappend events v(in_a) [list $base rise] v(in_b) [list [expr {$base + 0.3e-9}] rise] \
            v(token) [list [expr {$base + 0.5e-9}] rise] \
            v(in_a) [list [expr {$base + 0.6e-9}] fall] v(in_b) [list [expr {$base + 0.9e-9}] fall] \
            v(token) [list [expr {$base + 0.95e-9}] fall]
    }
    return $events
}

proc made_up_record {events} {
    set crossings [dict create v(in_a) {} v(in_b) {} v(token) {}]
    foreach {probe event} $events {
        dict lappend crossings $probe $event
    }
    set input_events {}
    foreach input {v(in_a) v(in_b)} {
        foreach event [dict get $crossings $input] {
            lappend input_events [list {*}$event $input]
        }
    }
    set tokens [lmap event [dict get $crossings v(token)] {
        list [lindex $event 0] [lindex $event 1] [expr {[lindex $event 1] eq "rise" ? {1 1} : {0 0}}]
    }]
    return [dict create inputs {v(in_a) v(in_b)} crossings $crossings start 0 stop 20e-9 \
        boundaries [strike::boundaries $input_events [dict get $crossings v(token)] 0] \
        tokens $tokens]
}

# Two-point waves: every net holds one value over the run.
proc flat_record {levels} {
    set values [dict create]
    dict for {probe value} $levels {
        dict set values $probe [list $value $value]
    }
    return [dict create times {0 10e-9} values $values half 0.6]
}

# LISTS
test strike_ci_lists {
    set list [strike::read_list seu/lists/ddc2.txt]
    assert_equal [dict get $list kind] strike
    assert_equal [llength [dict get $list rows]] 16
    assert_equal [strike::count $list] 34
    set pair [strike::read_list seu/lists/ddc2_pair.txt]
    assert_equal [dict get $pair kind] pair
    assert_equal [strike::count $pair] 4
    assert_equal [strike::count [strike::read_list seu/lists/c2_study.txt]] 194
}

# Every checked-in and checked-out node in each phase where it holds, in
# the direction that flips it
test strike_ci_list_covers_holding_phases {
    set list [strike::read_list seu/lists/ddc2.txt]
    set rows [lmap row [dict get $list rows] {
        list [dict get $row nodes] [dict get $row phase] [dict get $row direction]
    }]
    set expected {}
    foreach node {_Ya _Yb Ya Yb} {
        set inner [string match _* $node]
        foreach phase {outputs_low inputs_rising outputs_high inputs_falling} {
            set high [expr {$phase in {outputs_low inputs_rising} ? $inner : !$inner}]
            lappend expected [list $node $phase [expr {$high ? "down" : "up"}]]
        }
    }
    assert_equal [lsort $rows] [lsort $expected]
}

test strike_window_list {
    set list [strike::read_list seu/lists/ddc2_window.txt]
    assert_equal [dict get $list kind] window
    assert_equal [strike::count $list] 130
    assert_equal [lmap pulse [dict get $list pulses] {lmap value $pulse {format %.3g $value}}] \
        {{1e-12 1e-11 2.5e-10} {2.24e-13 4.9e-12 5.6e-11}}
    set rows [lmap row [dict get $list rows] {
        list [dict get $row nodes] [dict get $row edge] [lmap delay [dict get $row delays] {format %.0f [expr {$delay * 1e12}]}]
    }]
    set expected {}
    foreach node {_Ya _Yb} {
        foreach edge {trailing_rise outputs_rise trailing_fall outputs_fall} {
            lappend expected [list $node $edge {50 100 200 400}]
        }
    }
    assert_equal [lsort $rows] [lsort $expected]
}

test strike_pair_gap_read {
    assert_near [dict get [strike::read_list seu/lists/ddc2_pair.txt] gap] 15e-9 1e-9
}

# Variants of the real lists, each with one line changed
proc list_variant {source name from to} {
    global work
    set text [read_text $source]
    if {[string first $from $text] < 0} {
        error "\"$from\" is not in $source"
    }
    set path $work/$name.txt
    write_text $path [string map [list $from $to] $text]
    return $path
}

expect_error strike_window_without_pulse {
    strike::read_list [list_variant seu/lists/ddc2_window.txt no_pulse "pulse 1000 10  250\npulse 224  4.9 56" ""]
} {*a window list needs a pulse line*}

expect_error strike_pulse_in_strike_list {
    strike::read_list [list_variant seu/lists/ddc2.txt pulse_in_strike "runs 34" "runs 34\npulse 224 4.9 56"]
} {*only a window list takes pulses*}

expect_error strike_pair_without_gap {
    strike::read_list [list_variant seu/lists/ddc2_pair.txt no_gap "gap 15" ""]
} {*a pair list needs a gap line*}

expect_error strike_gap_in_strike_list {
    strike::read_list [list_variant seu/lists/ddc2.txt gap_in_strike "runs 34" "runs 34\ngap 15"]
} {*only a pair list takes a gap*}

expect_error strike_gap_garbled {
    strike::read_list [list_variant seu/lists/ddc2_pair.txt gap_garbled "gap 15" "gap 15ns"]
} {*gap takes one time in ns above zero*}

expect_error strike_window_unknown_edge {
    strike::read_list [list_variant seu/lists/ddc2_window.txt unknown_edge "_Yb outputs_fall" "_Yb outputs_drop"]
} {*unknown edge "outputs_drop"*}

expect_error strike_pulse_rise_past_fall {
    strike::read_list [list_variant seu/lists/ddc2_window.txt rise_past_fall "pulse 224  4.9 56" "pulse 224 56 4.9"]
} {*rise time must be shorter than the fall time*}

expect_error strike_pulse_not_a_number {
    strike::read_list [list_variant seu/lists/ddc2_window.txt pulse_garbled "pulse 224  4.9 56" "pulse 224fC 4.9 56"]
} {*"224fC" is not a number above zero*}

expect_error strike_window_delay_garbled {
    strike::read_list [list_variant seu/lists/ddc2_window.txt delay_garbled "_Ya trailing_rise  50" "_Ya trailing_rise  -50"]
} {*delay "-50" is not a number of ps above zero*}

expect_error strike_window_on_checked_out_node {
    strike::read_list [list_variant seu/lists/ddc2_window.txt checked_out "window _Yb outputs_fall" "window Yb outputs_fall"]
} {*Yb is not a checked-in node*}

expect_error strike_window_count_differs {
    strike::read_list [list_variant seu/lists/ddc2_window.txt window_count "runs 130" "runs 128"]
} {*the rows make 130 runs, the list states 128*}

# PAIR GAP
test strike_gap_just_over {
    assert_near [strike::check_gap 15e-9 4.999e-9] 3.0006 1e-4
}

expect_error strike_gap_just_under {
    strike::check_gap 15e-9 5.001e-9
} {*not more than three*}

expect_error strike_gap_exactly_three {
    strike::check_gap 15e-9 5e-9
} {*not more than three*}

expect_error strike_gap_no_restore {
    strike::check_gap 15e-9 {}
} {*no restore time*}

expect_error strike_gap_garbled_restore {
    strike::check_gap 15e-9 3.4ns
} {*no restore time*}

expect_error strike_list_past_ceiling {
    strike::read_list $cases/ceiling.txt
} {*202 runs exceed the ceiling of 200*}

expect_error strike_list_count_differs {
    strike::read_list $cases/wrong_count.txt
} {*the rows make 34 runs, the list states 32*}

expect_error strike_runs_made_differ {
    strike::check_runs [strike::read_list seu/lists/ddc2.txt] [dict create runs 33]
} {*made 33 runs, the list states 34*}

expect_error strike_node_not_in_netlist {
    set list [strike::read_list $cases/unknown_node.txt]
    set view [strike::cell_view [spice::read_netlist $schematic] rodup_ddc2_1]
    strike::check_list $list $view
} {*rodup_ddc2_1 has no net _Yc*}

# An unlabelled net comes out of extraction under a made-up name. The bench
# must stop before any deck runs.
expect_error strike_unlabelled_node {
    set channel [open $schematic r]
    set text [string map {_Ya a_186_120#} [read $channel]]
    close $channel
    set netlist $work/unlabelled.spice
    set channel [open $netlist w]
    puts $channel $text
    close $channel
    try {
        strike::strike_list [strike::read_list seu/lists/ddc2.txt] [setup unlabelled $netlist]
    } finally {
        if {[llength [glob -nocomplain $work/unlabelled/*.cir]] > 0} {
            error "a deck was written"
        }
    }
} {*rodup_ddc2_1 has no net _Ya*}

expect_error strike_input_has_no_junction {
    set list [strike::read_list $cases/input_struck.txt]
    set view [strike::cell_view [spice::read_netlist $schematic] rodup_ddc2_1]
    strike::check_list $list $view
} {*input_struck.txt:7: Aa has no nMOS drain or source*}

expect_error strike_garbled_netlist {
    spice::read_netlist $cases/garbled.spice
} {*.subckt rodup_ddc2_1 has no .ends*}

expect_error strike_garbled_device {
    set path $work/device.spice
    set channel [open $path w]
    puts $channel ".subckt broken A Y VDD VSS\nXN1 Y\n.ends"
    close $channel
    spice::read_netlist $path
} {*cannot read device "XN1 Y"*}

# The deck ngspice rejects: the same cell on models that the kit lacks
test strike_ngspice_failure_exit {
    set failed [catch {
        exec env SIGNOFF_HEADER=[tt_header $work/tt.spice 1] \
            SIGNOFF_NETLIST=[file normalize $cases/rejected.spice] SIGNOFF_DIR=$work/rejected \
            tclsh seu/strike.tcl seu/lists/ddc2.txt 2>@1
    } output]
    assert_equal $failed 1
    if {![string match "*ngspice*" $output]} {
        error "no ngspice failure reported: $output"
    }
    if {[regexp -line {^\S+ = } $output]} {
        error "figures printed on failure: $output"
    }
}

# PULSE
test strike_peak_factor {
    set factor [strike::peak_factor 10e-12 250e-12]
    assert_near $factor 0.839507 1e-5
    set time [expr {10e-12 * 250e-12 * log(25.0) / 240e-12}]
    assert_near [expr {exp(-$time / 250e-12) - exp(-$time / 10e-12)}] $factor 1e-9
    assert_near [strike::charge_of_amplitude [strike::amplitude_of_charge 1e-12]] 1e-12 1e-12
}

# Hand check: the bench's own source into a 0 V source, integrated and
# searched for its peak, for the CI pulse and the short window pulse
proc pulse_hand_check {name charge rise fall} {
    global work
    set amplitude [strike::amplitude_of_charge $charge $rise $fall]
    set start 0.2e-9
    set stop [expr {$start + 12 * $fall}]
    set wave $work/$name/pulse.txt
    file mkdir $work/$name
    set lines [list "strike pulse hand check" \
        [strike::source_line istrike node down $amplitude $start $rise $fall] \
        "vmeter 0 node 0" "vfine fine 0 [strike::fine_pwl [list $start]]" \
        .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        [format "tran %g %g 0 %g" $strike::step $stop $strike::step] \
        "wrdata $wave i(vmeter)" quit .endc .end]
    spice::simulate $work/$name/pulse.cir [join $lines \n]\n
    set waves [spice::read_waves $wave {i(vmeter)} $stop]
    set total 0.0
    set peak 0.0
    set previous {}
    foreach time [spice::column $waves time] current [spice::column $waves i(vmeter)] {
        if {$previous ne ""} {
            lassign $previous before value
            set total [expr {$total + 0.5 * ($time - $before) * ($current + $value)}]
        }
        set peak [expr {max($peak, abs($current))}]
        set previous [list $time $current]
    }
    assert_near [expr {abs($total)}] $charge 0.01
    assert_near $peak [expr {[strike::peak_factor $rise $fall] * $amplitude}] 0.01
}

test strike_pulse_hand_check {
    assert_near [strike::peak_factor $strike::rise $strike::fall] 0.839507 1e-5
    pulse_hand_check pulse 1e-12 $strike::rise $strike::fall
}

# 224 fC over 4.9/56 ps: I0 = 224 fC / 51.1 ps = 4.384 mA, peak factor 0.7224
# by the formula above, so a peak of 3.167 mA
test strike_window_pulse_hand_check {
    assert_near [strike::amplitude_of_charge 224e-15 4.9e-12 56e-12] 4.3836e-3 1e-3
    assert_near [strike::peak_factor 4.9e-12 56e-12] 0.7224 1e-3
    pulse_hand_check window_pulse 224e-15 4.9e-12 56e-12
}

# PICKS
test strike_least_critical {
    set low [dict create failing 1.2e-3]
    set high [dict create failing 3.4e-3]
    set none [dict create failing {}]
    assert_equal [strike::least_critical [list $low $high]] 1.2e-3
    assert_equal [strike::least_critical [list $high $low]] 1.2e-3
    assert_equal [strike::least_critical [list $none $high]] 3.4e-3
    assert_equal [strike::least_critical [list $high $none]] 3.4e-3
    assert_equal [strike::least_critical [list $none $none]] {}
}

test strike_boundaries_any_order {
    set inputs {{0.1e-9 rise A} {0.4e-9 rise B} {0.7e-9 fall A} {1.0e-9 fall B}
        {1.2e-9 rise B} {1.5e-9 rise A} {1.8e-9 fall B} {2.1e-9 fall A}}
    set tokens {{0.6e-9 rise} {1.1e-9 fall} {1.7e-9 rise} {2.2e-9 fall}}
    assert_equal [strike::boundaries $inputs $tokens 0] {0.1e-9 1.2e-9}
    assert_equal [strike::boundaries [lreverse $inputs] [lreverse $tokens] 0] {0.1e-9 1.2e-9}

    # A run that starts with its outputs high begins its first handshake
    # after they fall.
    assert_equal [strike::boundaries [lrange $inputs 2 end] [lrange $tokens 1 end] 1] {1.2e-9}
}

# A delayed run is compared at the same handshake count, not at the same time.
test strike_alignment_by_count {
    set reference [made_up_record [made_up_events 10]]
    set delayed [made_up_record [made_up_events 10 0.25e-9 3]]
    assert_near [strike::sample_time $reference 3] 3.25e-9 1e-9
    assert_near [strike::sample_time $delayed 3] 3.5e-9 1e-9
    assert_equal [strike::handshake_at $reference 2.2e-9] 3
    assert_equal [strike::handshake_at $delayed 2.2e-9] 2
    assert_equal [strike::compare_tokens [dict get $reference tokens] [dict get $delayed tokens] 20] {}
}

test strike_phase_windows {
    set windows [strike::phase_windows [made_up_record [made_up_events 4]] 2]
    assert_equal [dict keys $windows] $strike::phases
    assert_equal [lmap window [dict values $windows] {format %.2f [expr {[lindex $window 0] * 1e9}]}] \
        {1.10 1.40 1.60 1.70 2.00 2.05}
    assert_equal [format %.2f [expr {[lindex [dict get $windows outputs_low] 1] * 1e9}]] 2.10
}

test strike_edge_times {
    set times [strike::edge_times [made_up_record [made_up_events 4]] 2]
    assert_equal [dict keys $times] $strike::edges
    assert_equal [lmap time [dict values $times] {format %.2f [expr {$time * 1e9}]}] \
        {1.10 1.40 1.60 1.70 2.00 2.05}
}

expect_error strike_phase_out_of_order {
    set events [made_up_events 4]
    lappend events v(token) {1.35e-9 rise} v(token) {1.38e-9 fall}
    strike::phase_windows [made_up_record $events] 2
} {*handshake 2 of the reference moves as "input_rise, token_rise, token_fall"*}

# TOKENS
test strike_tokens_equal {
    set tokens [dict get [made_up_record [made_up_events 8]] tokens]
    assert_equal [strike::compare_tokens $tokens [lreverse $tokens] 16] {}
}

test strike_tokens_one_missing {
    set tokens [dict get [made_up_record [made_up_events 8]] tokens]
    assert_equal [strike::compare_tokens $tokens [lrange $tokens 0 end-1] 16] "received 15 tokens of 16"
    assert_equal [strike::compare_tokens $tokens [lrange $tokens 0 end-1] 15] {}
}

test strike_tokens_one_extra {
    set tokens [dict get [made_up_record [made_up_events 8]] tokens]
    set extra [linsert $tokens end {2.9e-9 rise {1 0}}]
    assert_equal [strike::compare_tokens $tokens $extra 16] \
        "token 6 is rise with inputs 10, expected fall with inputs 00"
}

test strike_tokens_wrong_inputs {
    set tokens [dict get [made_up_record [made_up_events 8]] tokens]
    lset tokens 4 2 {1 0}
    set expected [dict get [made_up_record [made_up_events 8]] tokens]
    assert_equal [strike::compare_tokens $expected $tokens 16] \
        "token 5 is rise with inputs 10, expected rise with inputs 11"
}

# TRAJECTORY
test strike_levels_just_past_half {
    set reference [flat_record {v(a) 0.61 v(b) 0.2}]
    set run [flat_record {v(a) 0.59 v(b) 0.2}]
    assert_equal [strike::compare_levels $reference 1e-9 $run 2e-9 {a v(a) b v(b)}] a
    set run [flat_record {v(a) 0.61 v(b) 0.2}]
    assert_equal [strike::compare_levels $reference 1e-9 $run 2e-9 {a v(a) b v(b)}] {}
}

# Waves from levels held between the given times, 1 ps edges
proc stepped_record {changes} {
    set times {0}
    set values [dict create]
    dict for {probe steps} $changes {
        dict set values $probe [list [lindex $steps 0]]
    }
    set edges [lsort -real -unique [concat {*}[lmap {probe steps} $changes {
        lmap {time level} [lrange $steps 1 end] {set time}
    }]]]
    foreach edge $edges {
        foreach moment [list $edge [expr {$edge + 1e-12}]] {
            lappend times $moment
            dict for {probe steps} $changes {
                set level [lindex $steps 0]
                foreach {time next} [lrange $steps 1 end] {
                    if {$time < $moment} {
                        set level $next
                    }
                }
                dict lappend values $probe $level
            }
        }
    }
    lappend times 5e-9
    dict for {probe steps} $changes {
        dict lappend values $probe [lindex [dict get $values $probe] end]
    }
    set record [dict create times $times values $values half 0.6 inputs {v(in_a) v(in_b)}]
    set crossings [dict create]
    dict for {probe list} $values {
        dict set crossings $probe [spice::crossings $times $list 0.6]
    }
    dict set record crossings $crossings
    return $record
}

# One handshake: A rises at 0.1 ns, B at 0.4 ns, the token at 0.7 ns, A
# falls at 0.8 ns, B at 1.1 ns and the token at 1.4 ns.
proc handshake_record {out1} {
    return [stepped_record [dict create v(in_a) {0 0.1e-9 1.2 0.8e-9 0} \
        v(in_b) {0 0.4e-9 1.2 1.1e-9 0} v(token) {0 0.7e-9 1.2 1.4e-9 0} v(out1) $out1]]
}

test strike_checked_out_same_transitions {
    set reference [handshake_record {0 0.6e-9 1.2 1.3e-9 0}]
    set late [handshake_record {0 0.65e-9 1.2 1.35e-9 0}]
    assert_equal [strike::compare_crossings $reference {0.2e-9 2e-9} $late {0.2e-9 2e-9} v(out1)] {}
}

test strike_checked_out_glitch {
    set reference [handshake_record {0 0.6e-9 1.2 1.3e-9 0}]
    set glitch [handshake_record {0 0.25e-9 1.2 0.26e-9 0 0.6e-9 1.2 1.3e-9 0}]
    assert_equal [strike::compare_crossings $reference {0.2e-9 2e-9} $glitch {0.2e-9 2e-9} v(out1)] \
        {crosses VDD/2 as "rise with inputs 10 token 0, fall with inputs 10 token 0,\
rise with inputs 11 token 0, fall with inputs 00 token 1", expected "rise with inputs 11 token 0,\
fall with inputs 00 token 1"}
}

# A copy that flips while the inputs still disagree and stays there makes
# the same crossings as the reference, but at the wrong state.
test strike_checked_out_early_flip {
    set reference [handshake_record {0 0.6e-9 1.2 1.3e-9 0}]
    set early [handshake_record {0 0.25e-9 1.2 1.3e-9 0}]
    assert_equal [strike::compare_crossings $reference {0.2e-9 2e-9} $early {0.2e-9 2e-9} v(out1)] \
        {crosses VDD/2 as "rise with inputs 10 token 0, fall with inputs 00 token 1",\
expected "rise with inputs 11 token 0, fall with inputs 00 token 1"}
}

test strike_judge_counts_handshakes {
    set reference [made_up_record [made_up_events 12]]
    dict set reference values [dict create v(n) {1.0 1.0}]
    dict set reference times {0 20e-9}
    dict set reference half 0.6
    set short [made_up_record [made_up_events 8]]
    dict set short values [dict create v(n) {1.0 1.0}]
    dict set short times {0 20e-9}
    dict set short half 0.6
    set reasons [strike::judge $reference $short 2 1.7e-9 0 {n v(n)} {}]
    if {![string match "the environment finished 5 of 6 handshakes*" [lindex $reasons 0]]} {
        error "unexpected reasons: $reasons"
    }
    assert_equal [strike::judge $reference $reference 2 1.7e-9 0 {n v(n)} {}] {}
}

expect_error strike_node_at_wrong_level {
    set record [flat_record {v(n) 0.1}]
    dict set record crossings [dict create v(n) {}]
    strike::check_holds $record v(n) 1e-9 2e-9 [dict create phase outputs_high direction down \
        where list:3] _Ya
} {*list:3: _Ya is low during outputs_high, so it cannot be struck down*}

# DECKS
test strike_deck_contents {
    set list [strike::read_list seu/lists/ddc2.txt]
    set view [strike::cell_view [spice::read_netlist $schematic] rodup_ddc2_1]
    set setup [dict create header /h.spice header_seed 1 vdd 1.2 osdi /osdi]
    set run [dict create title test order {A B} holds [strike::normal_holds {A B}] stop 5e-9 \
        strikes [list [list _Ya down 1e-3 2e-9]]]
    set deck [strike::deck $setup $list $view $run /w.txt]
    set text [dict get $deck text]
    foreach line [list ".subckt strike_rodup_ddc2_1 Aa Ab Ba Bb Ya Yb VDD VSS _Ya _Yb Yai Ybi" \
            "set num_threads=1" "tran 1e-11 5e-09 0 1e-11" \
            "istrike1 inner1 0 EXP(0 0.001 2e-09 1e-11 2e-09 2.5e-10)"] {
        if {[string first $line $text] < 0} {
            error "no \"$line\" in the deck"
        }
    }
    assert_equal [lrange [dict get $deck probes] 0 2] {v(token) v(in_a) v(in_b)}
}

# STUDY DOCUMENT
test strike_study_document {
    set list [strike::read_list seu/lists/c2_study.txt]
    set results [dict create]
    foreach corner {tt ss} {
        set index 0
        foreach row [dict get $list rows] {
            incr index
            dict set results $corner $index [list [dict create failing 2e-3] [dict create failing 1e-3]]
        }
    }
    dict set results ss 1 [list [dict create failing {}] [dict create failing {}]]
    set text [strike::study_document $list {tt ss} $results "tclsh seu/strike.tcl study x y"]
    set lines [split $text \n]
    if {![string match ".. Generated by seu/strike.tcl*tclsh seu/strike.tcl study x y*" [lindex $lines 0]]} {
        error "first line: [lindex $lines 0]"
    }
    set charge [format %.1f [expr {1e-3 / 0.839507 * 240e-12 * 1e15}]]
    if {![regexp "\\\\_Y +outputs low +down +tt +$charge +1000.0" $text]} {
        error "no tt row for _Y with $charge fC in\n$text"
    }
    if {![regexp {\\_Y +outputs low +down +ss +above 2858.8 +above 10000} $text]} {
        error "no row above the sweep in\n$text"
    }
}

test strike_bisection_steps {
    set count 0
    set result [strike::bisect peak {
        incr count
        expr {$peak > 1e-4}
    }]
    assert_equal $count 12
    assert_near [dict get $result failing] 1e-4 0.003
    if {[dict get $result low] > 1e-4 || [dict get $result high] < 1e-4} {
        error "1e-4 A is outside [dict get $result low] to [dict get $result high]"
    }
    set result [strike::bisect peak {expr 0}]
    assert_equal [dict get $result failing] {}
}

# SHORT RUN ON THE SCHEMATIC
test strike_one_row_schematic {
    set list [strike::read_list $cases/one_row.txt]
    set lines [strike::strike_list $list [setup one_row $schematic]]
    assert_equal [figure_value $lines misses] 0
    assert_equal [figure_value $lines runs] 4
    assert_equal [figure_value $lines strikes] 2
    foreach line $lines {
        if {[string index $line 0] eq "#"} {
            if {[string first = $line] >= 0} {
                error "comment reads as a figure: $line"
            }
        } elseif {![regexp {^[a-z_]+ = [0-9]+$} $line]} {
            error "unexpected line: $line"
        }
    }
}

expect_error strike_direction_against_level {
    strike::strike_list [strike::read_list $cases/wrong_level.txt] [setup wrong_level $schematic]
} {*wrong_level.txt:7: _Ya is low during outputs_high, so it cannot be struck down*}

# CHANNEL LISTS
set pchb_schematic cells/rodup_ddpchb_1/rodup_ddpchb_1.spice

test strike_channel_list {
    set list [strike::read_list seu/lists/ddpchb.txt]
    assert_equal [dict get $list environment] channel
    assert_equal [dict get $list tokens] {0 1}
    assert_equal [llength [dict get $list rows]] 76
    assert_equal [strike::count $list] 77
    assert_equal [dict get $list checked_in] {_lvia _lvib _rvia _rvib _enia _enib _R0ia _R0ib _R1ia _R1ib}
    assert_equal [dict get [strike::read_list seu/lists/ddc2.txt] environment] inputs
}

# Every checked-in and checked-out node, and both reset copies, in each
# phase where it holds its value in the first handshake at tt and ss, in the
# direction that flips it
test strike_channel_list_covers_holding_phases {
    set list [strike::read_list seu/lists/ddpchb.txt]
    set rows [lmap row [dict get $list rows] {
        list [dict get $row nodes] [dict get $row phase] [dict get $row direction]
    }]
    set holds {
        _lvi {valid up neutral down idle down}
        _lv {valid up idle down}
        _rvi {evaluate down acknowledged up idle down}
        _rv {evaluate down acknowledged up idle down}
        _eni {evaluate up acknowledged down idle up}
        Le {evaluate down acknowledged up idle down}
        _R0i {valid up neutral down idle down}
        R0 {valid down neutral up idle up}
        _R1i {evaluate down valid down acknowledged down neutral down idle down}
        R1 {evaluate up valid up acknowledged up neutral up idle up}
        RN {evaluate down valid down acknowledged down neutral down idle down}
    }
    set expected {}
    dict for {stem phases} $holds {
        foreach copy {a b} {
            foreach {phase direction} $phases {
                lappend expected [list $stem$copy $phase $direction]
            }
        }
    }
    assert_equal [lsort $rows] [lsort $expected]
}

expect_error strike_channel_count_one_under {
    strike::read_list [list_variant seu/lists/ddpchb.txt channel_under "runs 77" "runs 76"]
} {*the rows make 77 runs, the list states 76*}

expect_error strike_channel_count_one_over {
    strike::read_list [list_variant seu/lists/ddpchb.txt channel_over "runs 77" "runs 78"]
} {*the rows make 77 runs, the list states 78*}

expect_error strike_channel_unknown_phase {
    strike::read_list [list_variant seu/lists/ddpchb.txt channel_phase "_lva  idle" "_lva  idling"]
} {*unknown phase "idling"*}

expect_error strike_channel_phase_of_inputs {
    strike::read_list [list_variant seu/lists/ddpchb.txt channel_input_phase "_lva  idle" "_lva  outputs_low"]
} {*outputs_low is not a phase of the channel handshake*}

expect_error strike_input_list_channel_phase {
    strike::read_list [list_variant seu/lists/ddc2.txt input_channel_phase "_Ya outputs_low" "_Ya idle"]
} {*idle is not a phase of the input handshake*}

expect_error strike_channel_token_garbled {
    strike::read_list [list_variant seu/lists/ddpchb.txt token_garbled "tokens 0 1" "tokens 0 2"]
} {*token "2" is neither 0 nor 1*}

expect_error strike_channel_tokens_one_value {
    strike::read_list [list_variant seu/lists/ddpchb.txt token_one_value "tokens 0 1" "tokens 0 0"]
} {*the tokens must hold both values*}

expect_error strike_channel_tokens_missing {
    strike::read_list [list_variant seu/lists/ddpchb.txt token_missing "tokens 0 1" ""]
} {*the tokens must cover the struck handshake and the one after it*}

expect_error strike_channel_source_short {
    strike::read_list [list_variant seu/lists/ddpchb.txt source_short "source L0a L1a L0b L1b Lea Leb" "source L0a L1a L0b L1b Lea"]
} {*source takes rails 0 and 1 of copy a, of copy b, and the enables a and b*}

expect_error strike_channel_no_sink {
    strike::read_list [list_variant seu/lists/ddpchb.txt no_sink "sink R0a R1a R0b R1b Rea Reb" ""]
} {*no sink line*}

expect_error strike_channel_no_reset {
    strike::read_list [list_variant seu/lists/ddpchb.txt no_reset "reset RNa RNb" ""]
} {*no reset line*}

expect_error strike_channel_checker_short {
    strike::read_list [list_variant seu/lists/ddpchb.txt checker_short "checker _rvia _rvib _rva _rvb" "checker _rvia _rvib _rva"]
} {*checker takes two checked-in and two checked-out nodes*}

expect_error strike_channel_with_input_line {
    strike::read_list [list_variant seu/lists/ddpchb.txt channel_input "tokens 0 1" "tokens 0 1\ninput A L0a L0b"]
} {*input and output lines do not go with a channel environment*}

expect_error strike_channel_pair_row {
    strike::read_list tests/cases/strike/ddpchb_pair.txt
} {*a channel environment runs strike rows only*}

expect_error strike_channel_reset_twice {
    strike::read_list tests/cases/strike/ddpchb_reset_twice.txt
} {*RNa is named twice*}

expect_error strike_channel_node_not_in_netlist {
    set list [strike::read_list tests/cases/strike/ddpchb_unknown_node.txt]
    set view [strike::cell_view [spice::read_netlist $pchb_schematic] rodup_ddpchb_1]
    strike::check_list $list $view
} {*rodup_ddpchb_1 has no net _R2ia*}

expect_error strike_channel_port_not_in_cell {
    set path [list_variant seu/lists/ddpchb.txt port_not_in_cell "sink R0a R1a R0b R1b Rea Reb" "sink R0a R1a R0b R1b Rea Rex"]
    set view [strike::cell_view [spice::read_netlist $pchb_schematic] rodup_ddpchb_1]
    strike::check_list [strike::read_list $path] $view
} {*Rex is not a port of rodup_ddpchb_1*}

test strike_channel_list_in_netlist {
    set view [strike::cell_view [spice::read_netlist $pchb_schematic] rodup_ddpchb_1]
    set struck [strike::check_list [strike::read_list seu/lists/ddpchb.txt] $view]
    assert_equal [llength $struck] 22
}

# CHANNEL WAVEFORMS
# Made-up runs with one handshake a nanosecond from 0.1 ns: data at 0, the
# token at 0.2, the request falling at 0.3 and the enable at 0.4, data
# falling at 0.5, the token at 0.6, the request rising at 0.7 and the
# enable at 0.8 ns. Output copies c1 and c2 follow rail 0, n1 holds.
proc channel_changes {tokens {edits {}}} {
    set changes [dict create v(in_l0) {0} v(in_l1) {0} v(in_re) {1.2} v(token) {0} v(enable) {1.2} \
        v(got0) {0} v(got1) {0} v(done) {0} v(c1) {0} v(c2) {0} v(n1) {1.2}]
    set base 0.1e-9
    foreach value $tokens {
        set at [lmap offset {0 0.2 0.3 0.4 0.5 0.6 0.7 0.8} {expr {$base + $offset * 1e-9}}]
        lassign $at a b d c e f h g
        dict lappend changes v(in_l$value) $a 1.2 $e 0
        dict lappend changes v(token) $b 1.2 $f 0
        dict lappend changes v(got$value) $b 1.2 $f 0
        dict lappend changes v(in_re) $d 0 $h 1.2
        dict lappend changes v(enable) $c 0 $g 1.2
        if {$value == 0} {
            foreach copy {c1 c2} {
                dict lappend changes v($copy) [expr {$b - 0.05e-9}] 1.2 [expr {$f - 0.05e-9}] 0
            }
        }
        set base [expr {$base + 1e-9}]
    }
    foreach {probe steps} $edits {
        dict set changes $probe $steps
    }
    return $changes
}

proc channel_record {changes {stop 3e-9}} {
    set edges {}
    dict for {probe steps} $changes {
        foreach {time level} [lrange $steps 1 end] {
            lappend edges [format %.6e $time]
        }
    }
    set times {0}
    foreach edge [lsort -real -unique $edges] {
        lappend times $edge [expr {$edge + 1e-12}]
    }
    lappend times $stop
    set waves [dict create time $times]
    dict for {probe steps} $changes {
        set values {}
        foreach moment $times {
            set level [lindex $steps 0]
            foreach {time next} [lrange $steps 1 end] {
                if {$time < $moment} {
                    set level $next
                }
            }
            lappend values $level
        }
        dict set waves $probe $values
    }
    return [strike::analyse_channel $waves 0.6]
}

proc window_text {windows} {
    return [lmap {phase window} $windows {
        format "%s %.2f %.2f" $phase {*}[lmap time $window {expr {$time * 1e9}}]
    }]
}

test strike_channel_windows {
    set record [channel_record [channel_changes {0 1}]]
    assert_equal [window_text [strike::channel_windows $record 1]] \
        {{evaluate 0.10 0.30} {valid 0.30 0.50} {acknowledged 0.50 0.70} {neutral 0.70 0.90} {idle 0.90 1.10}}
    assert_equal [window_text [strike::channel_windows $record 2]] \
        {{evaluate 1.10 1.30} {valid 1.30 1.50} {acknowledged 1.50 1.70} {neutral 1.70 1.90} {idle 1.90 2.00}}
    assert_near [strike::channel_sample_time $record 2] 1.95e-9 1e-3
    assert_equal [lmap token [dict get $record tokens] {lindex $token 2}] {0 1}
}

# The later move of each pair ends the phase, whichever it is.
test strike_channel_windows_either_order {
    set edits {v(in_re) {1.2 0.5e-9 0 0.95e-9 1.2 1.3e-9 0 1.8e-9 1.2}
        v(enable) {1.2 0.42e-9 0 0.85e-9 1.2 1.42e-9 0 1.9e-9 1.2}}
    set record [channel_record [channel_changes {0 1} $edits]]
    assert_equal [window_text [strike::channel_windows $record 1]] \
        {{evaluate 0.10 0.30} {valid 0.30 0.50} {acknowledged 0.50 0.70} {neutral 0.70 0.95} {idle 0.95 1.10}}
    assert_equal [window_text [strike::channel_windows $record 2]] \
        {{evaluate 1.10 1.30} {valid 1.30 1.42} {acknowledged 1.42 1.70} {neutral 1.70 1.90} {idle 1.90 2.00}}
}

expect_error strike_channel_enable_before_outputs {
    set edits {v(enable) {1.2 0.25e-9 0 0.9e-9 1.2 1.5e-9 0 1.9e-9 1.2}}
    strike::channel_windows [channel_record [channel_changes {0 1} $edits]] 1
} {*handshake 1 moves as "data_rise, enable_fall, token_rise,*}

expect_error strike_channel_no_such_handshake {
    strike::channel_windows [channel_record [channel_changes {0 1}]] 3
} {*the run has no handshake 3*}

expect_error strike_channel_stops_early {
    strike::channel_windows [channel_record [channel_changes {0 1}] 1.95e-9] 2
} {*the run stops before handshake 2 ends*}

expect_error strike_channel_wave_missing_column {
    set changes [channel_changes {0 1}]
    dict unset changes v(got1)
    channel_record $changes
} {*no vector v(got1)*}

test strike_channel_tokens_compared {
    set zero {{1e-9 rise 0}}
    set one {{2e-9 rise 1}}
    assert_equal [strike::compare_channel_tokens [concat $zero $one] [concat $zero $one]] {}
    assert_equal [strike::compare_channel_tokens [concat $zero $one] [concat $one $zero]] "token 1 is 1, expected 0"
    assert_equal [strike::compare_channel_tokens [concat $one $zero] [concat $zero $one]] "token 1 is 0, expected 1"
    assert_equal [strike::compare_channel_tokens [concat $zero $one] $zero] "received 1 tokens (0), expected 2 (0 1)"
    assert_equal [strike::compare_channel_tokens $zero [concat $zero $one]] "received 2 tokens (0 1), expected 1 (0)"
}

# JUDGE ON CHANNEL WAVEFORMS
set channel_probes {n1 v(n1) c1 v(c1) c2 v(c2)}
set channel_copies {c1 v(c1) c2 v(c2)}

test strike_channel_judge_pass {
    set reference [channel_record [channel_changes {0 1}]]
    set late [channel_record [channel_changes {0 1} {v(c2) {0 0.27e-9 1.2 0.67e-9 0}}]]
    assert_equal [strike::judge_channel $reference $reference 1 0.2e-9 $channel_probes $channel_copies] {}
    assert_equal [strike::judge_channel $reference $late 1 0.2e-9 $channel_probes $channel_copies] {}
}

test strike_channel_judge_token_dropped {
    set reference [channel_record [channel_changes {0 1}]]
    set changes [channel_changes {0}]
    dict lappend changes v(in_l1) 1.1e-9 1.2
    set reasons [strike::judge_channel $reference [channel_record $changes] 1 0.2e-9 $channel_probes $channel_copies]
    if {![string match "the environment finished 1 of 2 handshakes: handshake 2 moves as \"data_rise\"" [lindex $reasons 0]]} {
        error "unexpected reasons: $reasons"
    }
    assert_equal [lindex $reasons 1] "received 1 tokens (0), expected 2 (0 1)"
}

test strike_channel_judge_token_doubled {
    set reference [channel_record [channel_changes {0 1}]]
    set changes [channel_changes {0 1}]
    dict lappend changes v(got0) 2.2e-9 1.2
    set reasons [strike::judge_channel $reference [channel_record $changes] 1 0.2e-9 $channel_probes $channel_copies]
    assert_equal $reasons [list "received 3 tokens (0 1 0), expected 2 (0 1)"]
}

test strike_channel_judge_copy_moved {
    set reference [channel_record [channel_changes {0 1}]]
    set run [channel_record [channel_changes {0 1} {v(c2) {0 0.22e-9 1.2 0.23e-9 0 0.25e-9 1.2 0.65e-9 0}}]]
    set reasons [strike::judge_channel $reference $run 1 0.2e-9 $channel_probes $channel_copies]
    assert_equal [llength $reasons] 1
    if {[lindex $reasons 0] ne "checked-out c2 crosses VDD/2 as \"rise with inputs 101, fall with inputs 101,\
rise with inputs 101, fall with inputs 000\", expected \"rise with inputs 101, fall with inputs 000\""} {
        error "unexpected reasons: $reasons"
    }
    # a checked-out node has no copies to hold
    assert_equal [strike::judge_channel $reference $run 1 0.2e-9 {n1 v(n1)} {}] {}
}

test strike_channel_judge_off_trajectory {
    set reference [channel_record [channel_changes {0 1}]]
    set run [channel_record [channel_changes {0 1} {v(n1) {1.2 0.6e-9 0}}]]
    set reasons [strike::judge_channel $reference $run 1 0.2e-9 $channel_probes {}]
    assert_equal $reasons [list "n1 off the reference after handshake 2"]
}

# CHANNEL DECK
test strike_channel_deck_contents {
    set list [strike::read_list seu/lists/ddpchb.txt]
    set view [strike::cell_view [spice::read_netlist $pchb_schematic] rodup_ddpchb_1]
    dict set view struck [strike::check_list $list $view]
    set setup [dict create header /h.spice header_seed 1 vdd 1.2 osdi /osdi]
    set runs [list [dict create strikes {} stop 4e-9 wave /w0.txt] \
        [dict create strikes [list [list RNb down 1e-3 2e-9]] stop 4e-9 wave /w1.txt]]
    set deck [strike::channel_deck $setup $list $view $runs]
    set text [dict get $deck text]
    set index [expr {[lsearch -exact [dict get $view struck] RNb] + 1}]
    foreach line [list "xcell in_l0 in_l1 in_l0 in_l1 out1 out2 out3 out4 out5 out6 in_re in_re rn_a rn_b vdd 0" \
            "avalue0 d_value1 d_shift null null d_value0 d_nvalue0 strike_register0" \
            "avalue1 d_low d_shift null null d_value1 d_nvalue1 strike_register1" \
            ".model strike_answer d_and(rise_delay=1e-10 fall_delay=1e-10)" \
            "istrike$index 0 rn_b EXP(0 0 1e-09 1e-11 1e-09 2.5e-10)" \
            "alter @istrike$index\[exp\] = \[ 0 -0.001 2e-09 1e-11 2e-09 2.5e-10 \]" \
            "alter @istrike$index\[exp\] = \[ 0 0 1e-9 1e-11 1e-9 2.5e-10 \]" \
            "alter @vfine\[pwl\] = \[ 0 0 2e-09 1 2.002e-09 0" \
            "set num_threads=1" "stop when v(done) > 0.6\ntran 1e-11 4e-09 0 1e-11\ndelete all"] {
        if {[string first $line $text] < 0} {
            error "no \"$line\" in the deck"
        }
    }
    assert_equal [regexp -all -line {^tran } $text] 2
    assert_equal [lrange [dict get $deck probes] 0 7] {v(in_l0) v(in_l1) v(in_re) v(token) v(enable) v(got0) v(got1) v(done)}
}

# SHORT CHANNEL RUN ON THE SCHEMATIC
test strike_channel_short_schematic {
    set list [strike::read_list tests/cases/strike/ddpchb_short.txt]
    set lines [strike::channel_list $list [setup ddpchb_short $pchb_schematic]]
    assert_equal [figure_value $lines misses] 0
    assert_equal [figure_value $lines runs] 4
    assert_equal [figure_value $lines strikes] 3
    assert_equal [llength [lsearch -all $lines "# pass *"]] 3
}

expect_error strike_channel_direction_against_level {
    strike::channel_list [strike::read_list tests/cases/strike/ddpchb_wrong_level.txt] \
        [setup ddpchb_wrong_level $pchb_schematic]
} {*ddpchb_wrong_level.txt:8: _R0ia is low during valid, so it cannot be struck down*}

# The study document carries the channel bench's section as its generator
# writes it.
test strike_channel_section_in_study_document {
    set section [join [strike::channel_section [strike::read_list seu/lists/ddpchb.txt]] \n]
    set text [read_text doc/seu_study.rst]
    if {[string first "\n\n$section\n" $text] < 0} {
        error "doc/seu_study.rst does not end with the channel section that seu/strike_study.tcl writes"
    }
}
