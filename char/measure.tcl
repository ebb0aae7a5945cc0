namespace eval char {}

# WAVEFORM FILES
# ngspice wrdata with wr_singlescale and wr_vecnames: one header line of
# vector names, then one row of numbers a time point.
proc char::read_waves {path} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "waveform file $path holds [llength $lines] lines, too few to measure"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "waveform file $path has no header line starting with time"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path:$number: [llength $values] values where the header names [llength $names]"
        }
        foreach name $names value $values {
            # Tcl takes nan and inf for doubles, and nan then compares false
            # with everything, so a diverged run would pass unnoticed.
            if {![string is double -strict $value] || !($value > -1e300 && $value < 1e300)} {
                error "$path:$number: \"$value\" is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc char::column {waves name} {
    if {![dict exists $waves $name]} {
        error "no vector $name among [dict keys $waves]"
    }
    return [dict get $waves $name]
}

# CROSSINGS
# First time at or after `from` that `values` passes `level` going `sense`
# (rise or fall), by linear interpolation between points.
proc char::cross {times values level sense {from -1e99}} {
    if {$sense ni {rise fall}} {
        error "sense must be rise or fall, not $sense"
    }
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 < $from} {
            continue
        }
        set t0 [lindex $times [expr {$i - 1}]]
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$sense eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$hit} {
            set time [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$time >= $from} {
                return $time
            }
        }
    }
    error "no $sense crossing of $level after $from"
}

# Delay from the input's 50 % point to the output's, in the waveform's time unit
proc char::delay {times input input_sense output output_sense vdd {from -1e99}} {
    set level [expr {0.5 * $vdd}]
    set start [cross $times $input $level $input_sense $from]
    set end [cross $times $output $level $output_sense $start]
    return [expr {$end - $start}]
}

# Output transition between 20 % and 80 % of the swing
proc char::slew {times output sense vdd {from -1e99}} {
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    if {$sense eq "rise"} {
        set first [cross $times $output $low rise $from]
        set second [cross $times $output $high rise $first]
    } else {
        set first [cross $times $output $high fall $from]
        set second [cross $times $output $low fall $first]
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

# PICKS
proc char::greatest {values} {
    if {[llength $values] == 0} {
        error "nothing to pick the greatest of"
    }
    set best [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "\"$value\" is not a number"
        }
        if {$value > $best} {
            set best $value
        }
    }
    return $best
}

proc char::least {values} {
    if {[llength $values] == 0} {
        error "nothing to pick the least of"
    }
    set best [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "\"$value\" is not a number"
        }
        if {$value < $best} {
            set best $value
        }
    }
    return $best
}
