namespace eval char {}

# EDGES
# Delay from the input's 50 % point to the output's, in the waveform's time unit
proc char::delay {times input input_sense output output_sense vdd {from -1e99}} {
    set level [expr {0.5 * $vdd}]
    set start [spice::cross $times $input $level $input_sense $from]
    set end [spice::cross $times $output $level $output_sense $start]
    return [expr {$end - $start}]
}

# Output transition between 20 % and 80 % of the swing
proc char::slew {times output sense vdd {from -1e99}} {
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    if {$sense eq "rise"} {
        set first [spice::cross $times $output $low rise $from]
        set second [spice::cross $times $output $high rise $first]
    } else {
        set first [spice::cross $times $output $high fall $from]
        set second [spice::cross $times $output $low fall $first]
    }
    return [expr {$second - $first}]
}

# INTEGRALS
# Trapezoidal integral of values over [from, to], with the ends interpolated
proc char::integrate {times values from to} {
    if {$to <= $from} {
        error "empty window $from to $to"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$from < $first || $to > $last} {
        error "window $from to $to lies outside the waveform ($first to $last)"
    }
    set sum 0.0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $from || $t0 >= $to} {
            continue
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
    }
    return $sum
}

proc char::mean {times values from to} {
    return [expr {[integrate $times $values $from $to] / ($to - $from)}]
}
