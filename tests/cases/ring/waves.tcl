# Written ring waveforms: three channels a, b and c with rails 0 and 1, and
# the reset rn, in the form that ngspice's wrdata gives the bench.
set ring_probes {v(a0) v(a1) v(b0) v(b1) v(c0) v(c1) v(rn)}
set ring_channels {{a v(a0) v(a1)} {b v(b0) v(b1)} {c v(c0) v(c1)}}
set ring_release 1e-9
set ring_ramp 20e-12

# Edges {time probe level} of a token that starts on a and is handed on every
# sixth of a lap: b takes it, a empties, c takes it, b empties, a takes it, c
# empties. Each hand-on takes the value that values gives for its number,
# or the last one given.
proc lap_edges {laps {values 0}} {
    global ring_release
    set order {{b rise} {a fall} {c rise} {b fall} {a rise} {c fall}}
    set rails [dict create a 0]
    set edges {}
    set time $ring_release
    set hand_on 0
    foreach lap $laps {
        set step [expr {$lap / 6.0}]
        foreach move $order {
            lassign $move channel direction
            set time [expr {$time + $step}]
            if {$direction eq "rise"} {
                set value [lindex $values [expr {min($hand_on, [llength $values] - 1)}]]
                dict set rails $channel $value
                incr hand_on
                lappend edges [list $time v($channel$value) 1]
            } else {
                lappend edges [list $time v($channel[dict get $rails $channel]) 0]
            }
        }
    }
    return $edges
}

# Edges up to and including the count-th
proc first_edges {edges count} {
    return [lrange $edges 0 [expr {$count - 1}]]
}

proc ring_wave {path initial edges stop {vdd 1.2}} {
    global ring_probes ring_release ring_ramp
    lappend edges [list $ring_release v(rn) 1]
    set times [list 0 $stop]
    foreach edge $edges {
        set time [lindex $edge 0]
        foreach point [list $time [expr {$time + $ring_ramp}]] {
            if {$point < $stop} {
                lappend times $point
            }
        }
    }
    set times [lsort -real -unique $times]

    set columns {}
    foreach probe $ring_probes {
        set level [expr {[dict exists $initial $probe] ? [dict get $initial $probe] : 0}]
        set mine [lsort -real -index 0 [lsearch -all -inline -index 1 -exact $edges $probe]]
        set values {}
        foreach time $times {
            set value $level
            foreach edge $mine {
                lassign $edge start - target
                if {$time >= $start + $ring_ramp} {
                    set value $target
                } elseif {$time > $start} {
                    set value [expr {$value + ($target - $value) * ($time - $start) / $ring_ramp}]
                }
            }
            lappend values [expr {$value * $vdd}]
        }
        lappend columns $values
    }

    set lines [list "time [join $ring_probes]"]
    set index 0
    foreach time $times {
        set row [format %.6e $time]
        foreach column $columns {
            append row [format " %.6e" [lindex $column $index]]
        }
        lappend lines $row
        incr index
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
