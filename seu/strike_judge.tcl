namespace eval strike {}

# WAVEFORMS
proc strike::level_at {record probe time} {
    set value [spice::value_at [dict get $record times] [dict get $record values $probe] $time]
    return [expr {$value >= [dict get $record half]}]
}

# Events of the handshake from a waveform: crossings of every probe, the
# handshake boundaries and the received tokens.
proc strike::analyse {waves inputs half} {
    set times [spice::column $waves time]
    set record [dict create times $times values [dict remove $waves time] half $half inputs $inputs]
    set crossings [dict create]
    dict for {probe values} [dict get $record values] {
        dict set crossings $probe [spice::crossings $times $values $half]
    }
    dict set record crossings $crossings
    dict set record start [lindex $times 0]
    dict set record stop [lindex $times end]

    set input_events {}
    foreach input $inputs {
        foreach crossing [dict get $crossings $input] {
            lappend input_events [list {*}$crossing $input]
        }
    }
    set token_start [expr {[lindex [spice::column $waves v(token)] 0] >= $half}]
    dict set record boundaries [strike::boundaries $input_events \
        [dict get $crossings v(token)] $token_start]

    set tokens {}
    foreach crossing [dict get $crossings v(token)] {
        lassign $crossing time direction
        set label [lmap input $inputs {strike::level_at $record $input $time}]
        lappend tokens [list $time $direction $label]
    }
    dict set record tokens $tokens
    return $record
}

# A handshake begins when the first input rises after the outputs have
# fallen, or at the first input rise of a run that starts low. Events may
# come in any order.
proc strike::boundaries {input_events token_events token_start} {
    set events {}
    foreach event $input_events {
        lappend events [list [lindex $event 0] input [lindex $event 1]]
    }
    foreach event $token_events {
        lappend events [list [lindex $event 0] token [lindex $event 1]]
    }
    set armed [expr {!$token_start}]
    set result {}
    foreach event [lsort -real -index 0 $events] {
        lassign $event time kind direction
        if {$kind eq "token" && $direction eq "fall"} {
            set armed 1
        } elseif {$kind eq "input" && $direction eq "rise" && $armed} {
            lappend result $time
            set armed 0
        }
    }
    return $result
}

# Start of handshake $number (from 1), or the end of the run when the run
# never gets there
proc strike::boundary {record number} {
    set boundaries [dict get $record boundaries]
    if {$number < 1} {
        return [dict get $record start]
    }
    if {$number > [llength $boundaries]} {
        return [dict get $record stop]
    }
    return [lindex $boundaries $number-1]
}

proc strike::handshakes {record} {
    return [llength [dict get $record boundaries]]
}

proc strike::handshake_at {record time} {
    set count 0
    foreach boundary [dict get $record boundaries] {
        if {$boundary <= $time} {
            incr count
        }
    }
    return $count
}

proc strike::between {events from to} {
    return [lmap event $events {
        if {[lindex $event 0] < $from || [lindex $event 0] >= $to} continue
        set event
    }]
}

# Phase windows of one handshake of a clean run, checked against the order
# in which a four-phase handshake must move.
proc strike::phase_windows {record number} {
    variable phases
    if {$number < 1 || $number + 1 > [strike::handshakes $record]} {
        error "the reference has no complete handshake $number"
    }
    set from [strike::boundary $record $number]
    set to [strike::boundary $record [expr {$number + 1}]]
    set crossings [dict get $record crossings]
    set events {}
    foreach probe [concat [dict get $record inputs] v(token)] {
        foreach event [strike::between [dict get $crossings $probe] $from $to] {
            lappend events [list {*}$event [expr {$probe eq "v(token)" ? "token" : "input"}]]
        }
    }
    set pattern [lmap event [lsort -real -index 0 $events] {
        string cat [lindex $event 2] _ [lindex $event 1]
    }]
    if {$pattern ne {input_rise input_rise token_rise input_fall input_fall token_fall}} {
        error "handshake $number of the reference moves as \"[join $pattern {, }]\""
    }
    set times [concat [lmap event [lsort -real -index 0 $events] {lindex $event 0}] [list $to]]
    set windows [dict create]
    foreach phase $phases start [lrange $times 0 end-1] end [lrange $times 1 end] {
        dict set windows $phase [list $start $end]
    }
    return $windows
}

# Trajectory sample at the end of handshake $number. The outputs-low phase is
# too short for the staticizer inverters to settle (about 90 ps behind the
# outputs at tt), so the sample is taken in the middle of the next phase,
# where the leading input has risen and the gates hold.
proc strike::sample_time {record number} {
    if {$number + 1 > [strike::handshakes $record]} {
        error "the run never ends handshake $number"
    }
    set start [strike::boundary $record [expr {$number + 1}]]
    set next {}
    foreach input [dict get $record inputs] {
        foreach event [dict get $record crossings $input] {
            lassign $event time direction
            if {$direction eq "rise" && $time > $start && ($next eq "" || $time < $next)} {
                set next $time
            }
        }
    }
    if {$next eq ""} {
        error "the trailing input never rises after handshake $number"
    }
    return [expr {($start + $next) / 2.0}]
}

# COMPARISONS
# Tokens are the output transitions that the environment received, each with
# the levels of the inputs at that moment. The first $count must match.
proc strike::compare_tokens {expected received count} {
    set expected [lsort -real -index 0 $expected]
    set received [lsort -real -index 0 $received]
    if {[llength $expected] < $count} {
        error "the reference holds only [llength $expected] tokens, $count asked for"
    }
    for {set index 0} {$index < $count} {incr index} {
        if {$index >= [llength $received]} {
            return "received $index tokens of $count"
        }
        set want [lrange [lindex $expected $index] 1 2]
        set got [lrange [lindex $received $index] 1 2]
        if {$want ne $got} {
            return "token [expr {$index + 1}] is [strike::token_text $got],\
                expected [strike::token_text $want]"
        }
    }
    return {}
}

proc strike::token_text {token} {
    lassign $token direction levels
    return "$direction with inputs [join $levels {}]"
}

# Nets on the other side of VDD/2 from the reference, each run sampled at its
# own time
proc strike::compare_levels {reference reference_time run run_time probes} {
    set wrong {}
    foreach {net probe} $probes {
        set want [strike::level_at $reference $probe $reference_time]
        set got [strike::level_at $run $probe $run_time]
        if {$want != $got} {
            lappend wrong $net
        }
    }
    return $wrong
}

# A copy stays on the side of the reference when it makes the same crossings
# over the window, each at the same state of the environment (input levels
# and received token). A transition that comes a little early or late is
# then the same transition, while a copy that flips before the inputs allow
# it is not.
proc strike::compare_crossings {reference reference_window run run_window probe} {
    set want [strike::labelled_crossings $reference $reference_window $probe]
    set got [strike::labelled_crossings $run $run_window $probe]
    if {$want ne $got} {
        return "crosses VDD/2 as \"[join $got {, }]\", expected \"[join $want {, }]\""
    }
    return {}
}

# A channel run labels a crossing by the cell's inputs alone, because the
# sink's token moves within a few gate delays of the validity nodes.
proc strike::labelled_crossings {record window probe} {
    return [lmap event [strike::between [dict get $record crossings $probe] {*}$window] {
        lassign $event time direction
        set inputs [lmap input [dict get $record inputs] {strike::level_at $record $input $time}]
        set text "$direction with inputs [join $inputs {}]"
        if {![dict exists $record environment]} {
            append text " token " [strike::level_at $record v(token) $time]
        }
        set text
    }]
}

# JUDGE
# A strike that lands in handshake $number passes when the environment
# finishes $after more handshakes with the reference tokens, every net is
# back at the end of the next handshake, and, for a checked-in node, the
# checked-out copies keep to the reference until its own handshake ends.
# Extra checks are absolute times at which every net must match.
proc strike::judge {reference run number first checked_in probes copies {checks {}}} {
    variable after
    set reasons {}

    set last [expr {$number + $after + 1}]
    if {[strike::handshakes $run] < $last} {
        lappend reasons "the environment finished [expr {max(0, [strike::handshakes $run] - $number - 1)}]\
            of $after handshakes after the strike"
    }
    set count [llength [strike::between [dict get $reference tokens] 0 [strike::boundary $reference $last]]]
    set received [strike::between [dict get $run tokens] 0 [strike::boundary $run $last]]
    set problem [strike::compare_tokens [dict get $reference tokens] $received $count]
    if {$problem ne ""} {
        lappend reasons $problem
    }

    set next [expr {$number + 1}]
    set expected [strike::sample_time $reference $next]
    if {[catch {strike::sample_time $run $next} sampled]} {
        lappend reasons $sampled
    } else {
        set wrong [strike::compare_levels $reference $expected $run $sampled $probes]
        if {[llength $wrong] > 0} {
            lappend reasons "[join $wrong {, }] off the reference after handshake $next"
        }
    }

    foreach time $checks {
        set wrong [strike::compare_levels $reference $time $run $time $probes]
        if {[llength $wrong] > 0} {
            lappend reasons "[join $wrong {, }] off the reference at [format %.4g [expr {$time * 1e9}]] ns"
        }
    }

    if {$checked_in} {
        set reference_window [list $first [strike::boundary $reference $next]]
        set run_window [list $first [strike::boundary $run $next]]
        foreach {net probe} $copies {
            set problem [strike::compare_crossings $reference $reference_window $run $run_window $probe]
            if {$problem ne ""} {
                lappend reasons "checked-out $net $problem"
            }
        }
    }
    return $reasons
}

# CHANNEL HANDSHAKES
# Events of a run between a DD source and sink: the source's data rails
# (either rail), the sink's request, the source's view of both enable copies
# and the sink's view of both output copies, and the received tokens with
# their values.
proc strike::analyse_channel {waves half} {
    set times [spice::column $waves time]
    foreach probe {v(in_l0) v(in_l1) v(in_re) v(token) v(enable) v(got0) v(got1) v(done)} {
        spice::column $waves $probe
    }
    set record [dict create times $times values [dict remove $waves time] half $half \
        inputs {v(in_l0) v(in_l1) v(in_re)} environment channel]
    set crossings [dict create]
    dict for {probe values} [dict get $record values] {
        dict set crossings $probe [spice::crossings $times $values $half]
    }
    dict set record crossings $crossings
    dict set record start [lindex $times 0]
    dict set record stop [lindex $times end]

    set data [lsort -real -index 0 [concat [dict get $crossings v(in_l0)] [dict get $crossings v(in_l1)]]]
    set events [dict create data $data token [dict get $crossings v(token)] \
        enable [dict get $crossings v(enable)] request [dict get $crossings v(in_re)]]
    dict set record events $events
    dict set record boundaries [lmap event $data {
        if {[lindex $event 1] ne "rise"} continue
        lindex $event 0
    }]

    set tokens {}
    foreach value {0 1} {
        foreach crossing [dict get $crossings v(got$value)] {
            lassign $crossing time direction
            if {$direction eq "rise"} {
                lappend tokens [list $time rise [list $value]]
            }
        }
    }
    dict set record tokens [lsort -real -index 0 $tokens]
    return $record
}

# Phase windows of one handshake. The source answers the enable and the sink
# the outputs, so the data and the outputs rise first, then the enable and
# the request fall in either order, then the data and the outputs fall in
# either order, then the enable and the request rise in either order. Each
# phase ends when the last move of its group is made. The idle phase of the
# last handshake ends when the source would have answered.
proc strike::channel_windows {record number} {
    variable channel_phases
    variable early
    set boundaries [dict get $record boundaries]
    if {$number < 1 || $number > [llength $boundaries]} {
        error "the run has no handshake $number"
    }
    set from [lindex $boundaries $number-1]
    set to [expr {$number < [llength $boundaries] ? [lindex $boundaries $number] : [dict get $record stop]}]
    set events {}
    dict for {name list} [dict get $record events] {
        foreach event [strike::between $list $from $to] {
            lappend events [list [lindex $event 0] ${name}_[lindex $event 1]]
        }
    }
    set events [lsort -real -index 0 $events]
    set groups {{data_rise} {token_rise} {enable_fall request_fall} {data_fall token_fall}
        {enable_rise request_rise}}
    set pattern [lmap event $events {lindex $event 1}]
    set times {}
    set index 0
    foreach group $groups {
        set size [llength $group]
        if {[lsort [lrange $pattern $index [expr {$index + $size - 1}]]] ne [lsort $group]} {
            error "handshake $number moves as \"[join $pattern {, }]\""
        }
        incr index $size
        lappend times [lindex $events [expr {$index - 1}] 0]
    }
    if {$index != [llength $pattern]} {
        error "handshake $number moves as \"[join $pattern {, }]\""
    }
    if {$number == [llength $boundaries]} {
        set to [expr {[lindex $times end] + $early}]
        if {$to > [dict get $record stop]} {
            error "the run stops before handshake $number ends"
        }
    }
    set windows [dict create]
    foreach phase $channel_phases start [concat $from [lrange $times 1 end]] end [concat [lrange $times 1 end] $to] {
        dict set windows $phase [list $start $end]
    }
    return $windows
}

# Trajectory sample at the end of handshake $number: the middle of its idle
# phase, where both channels are empty and both enables high
proc strike::channel_sample_time {record number} {
    lassign [dict get [strike::channel_windows $record $number] idle] from to
    return [expr {($from + $to) / 2.0}]
}

proc strike::channel_end {record number} {
    return [lindex [dict get [strike::channel_windows $record $number] idle] 1]
}

# Every token that the sink took, in order and with its value
proc strike::compare_channel_tokens {expected received} {
    set want [lmap token $expected {lindex $token 2}]
    set got [lmap token $received {lindex $token 2}]
    if {[llength $got] != [llength $want]} {
        return "received [llength $got] tokens ([join $got { }]), expected [llength $want] ([join $want { }])"
    }
    for {set index 0} {$index < [llength $want]} {incr index} {
        if {[lindex $got $index] ne [lindex $want $index]} {
            return "token [expr {$index + 1}] is [lindex $got $index], expected [lindex $want $index]"
        }
    }
    return {}
}

# A strike in handshake $number passes when every handshake of the token
# sequence completes, the sink takes the reference's tokens, every net is
# back at the end of the next handshake, and, for a checked-in node, both
# checked-out copies of its gate keep to the reference until its own
# handshake ends.
proc strike::judge_channel {reference run number first probes copies} {
    set reasons {}
    set count [llength [dict get $reference boundaries]]
    for {set index 1} {$index <= $count} {incr index} {
        if {[catch {strike::channel_windows $run $index} message]} {
            lappend reasons "the environment finished [expr {$index - 1}] of $count handshakes: $message"
            break
        }
    }
    set problem [strike::compare_channel_tokens [dict get $reference tokens] [dict get $run tokens]]
    if {$problem ne ""} {
        lappend reasons $problem
    }

    set next [expr {$number + 1}]
    set expected [strike::channel_sample_time $reference $next]
    if {[catch {strike::channel_sample_time $run $next} sampled]} {
        lappend reasons "no end of handshake $next to sample: $sampled"
    } else {
        set wrong [strike::compare_levels $reference $expected $run $sampled $probes]
        if {[llength $wrong] > 0} {
            lappend reasons "[join $wrong {, }] off the reference after handshake $next"
        }
    }

    if {[llength $copies] > 0} {
        set reference_window [list $first [strike::channel_end $reference $number]]
        if {[catch {strike::channel_end $run $number} end]} {
            set end [dict get $run stop]
        }
        set run_window [list $first $end]
        foreach {net probe} $copies {
            set problem [strike::compare_crossings $reference $reference_window $run $run_window $probe]
            if {$problem ne ""} {
                lappend reasons "checked-out $net $problem"
            }
        }
    }
    return $reasons
}
