namespace eval spice {
    variable osdi_modules {mosvar psp103 psp103_nqs r3_cmc}
    variable log_pattern {(?i)^\s*error|fatal|checkvalid|timestep too small|aborted|interrupted|could not find|unknown subckt|no such vector|syntax error}
}

# NUMBERS
# Tcl also takes nan, inf and hex for doubles, and nan then compares false
# with everything, so a diverged run would pass unnoticed. Only plain
# decimals below 1e300 pass.
proc spice::is_number {text} {
    expr {[string is double -strict $text] && [string trim $text 0123456789eE.+-] eq ""
        && $text > -1e300 && $text < 1e300}
}

# PICKS
proc spice::least {values} {
    return [spice::pick least $values]
}

proc spice::greatest {values} {
    return [spice::pick greatest $values]
}

proc spice::pick {which values} {
    if {[llength $values] == 0} {
        error "nothing to pick the $which of"
    }
    set best [lindex $values 0]
    foreach value $values {
        if {![spice::is_number $value]} {
            error "\"$value\" is not a number"
        }
        if {$which eq "least" ? $value < $best : $value > $best} {
            set best $value
        }
    }
    return $best
}

# OSDI MODULES
# The folder of the kit's OSDI modules, from its ngspice folder
proc spice::osdi_folder {kit} {
    variable osdi_modules
    set folder [file join $kit osdi]
    foreach module $osdi_modules {
        set path [file join $folder $module.osdi]
        if {![file isfile $path]} {
            error "no OSDI module $path"
        }
    }
    return $folder
}

# Every deck loads the OSDI modules itself with pre_osdi, which ngspice runs
# before it parses the netlist, so a deck needs nothing from its run folder.
# A .spiceinit there would hide the one that signoff hands the benches
# through SPICE_USERINIT_DIR, because ngspice reads only the first it finds.
proc spice::control_head {osdi} {
    variable osdi_modules
    set lines [list .control "set num_threads=1"]
    foreach module $osdi_modules {
        lappend lines "pre_osdi [file join $osdi $module.osdi]"
    }
    return $lines
}

# PROBES
# The control language takes some bare names for operators (le, gt, and, or,
# and so on), so a port named Le makes v(le) a syntax error. A quoted name is
# always a node, and wrdata still heads its column v(le).
proc spice::voltage_probe {node} {
    return "v(\"[string tolower $node]\")"
}

# FILES
proc spice::read_file {path missing} {
    if {![file isfile $path]} {
        error $missing
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# MODEL HEADERS
# A header as signoff writes it: vdd, the kit's model sections and maybe a seed
proc spice::read_header {path} {
    set text [spice::read_file $path "$path: no such header"]
    if {![regexp -nocase -line {^\s*\.param\s+vdd\s*=\s*(\S+)\s*$} $text -> vdd]
            || ![spice::is_number $vdd] || $vdd <= 0} {
        error "$path: no .param vdd"
    }
    if {![regexp -nocase -line {^\s*\.lib\s+(\S+)/models/cornerMOSlv\.lib\s} $text -> kit]} {
        error "$path: no cornerMOSlv.lib section"
    }
    set seed {}
    regexp -nocase -line {^\s*\.option.*\mseed\s*=\s*(\S+)} $text -> seed
    if {[catch {spice::osdi_folder $kit} osdi]} {
        error "$path: $osdi"
    }
    return [dict create vdd $vdd osdi $osdi seed $seed]
}

# NETLISTS
# Words of a device line after its name that are not name=value
proc spice::plain_words {words} {
    set values {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] < 0} {
            lappend values $word
        }
    }
    return $values
}

proc spice::terminals {words} {
    set values [spice::plain_words $words]
    switch -- [string tolower [string index [lindex $words 0] 0]] {
        x {return [lrange $values 0 end-1]}
        m {return [lrange $values 0 3]}
        default {return [lrange $values 0 1]}
    }
}

# Cards as {number text}, numbered by the line where each starts. Inline
# comments go before '+' lines are joined, and comment lines between a card
# and its continuations are skipped, as ngspice does, so a comment there does
# not swallow the parameters that follow.
proc spice::read_cards {path} {
    set text [spice::read_file $path "$path: no such netlist"]
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {[;$].*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "$path:$number: continuation with no card before it"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

# Subcircuits by name, each with its ports, its device lines split into words
# and the line number where each device starts
proc spice::read_netlist {path} {
    set cells [dict create]
    set current {}
    foreach card [spice::read_cards $path] {
        lassign $card number line
        set words [regexp -all -inline {\S+} $line]
        switch -- [string tolower [lindex $words 0]] {
            .subckt {
                if {$current ne ""} {
                    error "$path:$number: .subckt inside $current"
                }
                set current [lindex $words 1]
                if {$current eq ""} {
                    error "$path:$number: .subckt with no name"
                }
                if {[lsearch -exact -nocase [dict keys $cells] $current] >= 0} {
                    error "$path:$number: .subckt $current defined twice"
                }
                set ports [spice::plain_words [lrange $words 1 end]]
                dict set cells $current [dict create ports $ports devices {} lines {}]
            }
            .ends {
                if {$current eq ""} {
                    error "$path:$number: .ends without .subckt"
                }
                set current {}
            }
            default {
                if {$current ne ""} {
                    if {[string index $line 0] ne "." && [llength [spice::terminals $words]] < 2} {
                        error "$path:$number: cannot read device \"$line\""
                    }
                    dict with cells $current {
                        lappend devices $words
                        lappend lines $number
                    }
                }
            }
        }
    }
    if {$current ne ""} {
        error "$path: .subckt $current has no .ends"
    }
    if {[dict size $cells] == 0} {
        error "$path: no subcircuits"
    }
    return $cells
}

# ngspice ignores case. Extraction moves a leading underscore to the end of
# the name (_Y comes back as y_) where the bare name is taken, and drops it
# otherwise (_en comes back as en), so the forms are tried in that order. A
# bare name that is a port is never the inner node, because a port name is
# always taken.
proc spice::net_name {cell nets node {ports {}}} {
    set forms [list [string tolower $node]]
    if {[regexp {^(_+)(.+)$} $node -> lead rest]} {
        lappend forms [string tolower $rest$lead]
        if {[string tolower $rest] ni [string tolower $ports]} {
            lappend forms [string tolower $rest]
        }
    }
    foreach form $forms {
        foreach net $nets {
            if {[string tolower $net] eq $form} {
                return $net
            }
        }
    }
    error "$cell has no net $node"
}

# RUNNING NGSPICE
# Writes the deck, runs it in its own folder and leaves the log beside it
proc spice::simulate {path text {stops 0}} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel

    set log [file rootname $path].log
    set here [pwd]
    cd [file dirname $path]
    try {
        set failed [catch {exec ngspice -b [file tail $path] >& $log} message]
    } finally {
        cd $here
    }
    if {$failed} {
        if {![file isfile $log]} {
            error "ngspice did not run on $path: $message"
        }
        set problem [spice::log_problem $log $stops]
        error "ngspice failed on $path: [expr {$problem eq "" ? $message : $problem}]"
    }
    set problem [spice::log_problem $log $stops]
    if {$problem ne ""} {
        error "ngspice reported on $path: $problem"
    }
}

# First line of a log that reports an error or a run stopped early. With
# stops, a deck that ends its runs with "stop when" may be interrupted that
# many times: ngspice reports each such stop as a failed convergence and an
# interrupted run, so exactly those two lines after each "condition met" are
# passed over.
proc spice::log_problem {path {stops 0}} {
    variable log_pattern
    if {[catch {spice::read_file $path "no ngspice log"} text]} {
        return $text
    }
    set expected {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[llength $expected] > 0 && $line eq [lindex $expected 0]} {
            set expected [lrange $expected 1 end]
            continue
        }
        if {$line ne ""} {
            set expected {}
        }
        if {[regexp {condition met: stop} $line]} {
            if {[incr stops -1] < 0} {
                return $line
            }
            set expected {{doAnalyses: Too many iterations without convergence} {tran simulation interrupted}}
            continue
        }
        if {[regexp $log_pattern $line]} {
            return $line
        }
    }
    return ""
}

# WAVEFORMS
# ngspice wrdata with wr_singlescale and wr_vecnames: one header line of
# vector names, then one row of numbers a time point. Given probes must be
# the columns after time, and a given stop must be reached.
proc spice::read_waves {path {probes {}} {stop {}}} {
    set text [spice::read_file $path "no waveform file $path"]
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "waveform file $path holds [llength $lines] lines, too few to measure"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "waveform file $path has no header line starting with time"
    }
    if {[llength $probes] > 0 && $names ne [list time {*}$probes]} {
        error "$path: expected columns time $probes, found $names"
    }
    set columns [dict create]
    foreach name $names {
        if {[dict exists $columns $name]} {
            error "waveform file $path names $name twice"
        }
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
            if {![spice::is_number $value]} {
                error "$path:$number: \"$value\" is not a number"
            }
            dict lappend columns $name $value
        }
    }

    set end [lindex [dict get $columns time] end]
    if {$stop ne "" && $end < $stop * (1 - 1e-6)} {
        error "$path: waveform ends at $end s, before $stop s"
    }
    return $columns
}

proc spice::column {waves name} {
    if {![dict exists $waves $name]} {
        error "no vector $name among [dict keys $waves]"
    }
    return [dict get $waves $name]
}

# Linear between the samples on either side, found by bisection
proc spice::value_at {times values time} {
    set count [llength $times]
    if {$count == 0} {
        error "no samples to read time $time from"
    }
    if {$time < [lindex $times 0]} {
        error "time $time lies before the waveform"
    }
    if {$time > [lindex $times end]} {
        error "time $time lies past the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# CROSSINGS
# Crossings of level as {time rise|fall}, interpolated, at or after from and
# no more than most of them when most is above 0. A sample exactly at the
# level counts as above it.
proc spice::crossings {times values level {from -1e99} {most 0}} {
    set result {}
    set previous_time {}
    foreach time $times value $values {
        set high [expr {$value >= $level}]
        if {$previous_time ne "" && $high != $previous_high && $time >= $from} {
            set fraction [expr {($level - $previous_value) / ($value - $previous_value)}]
            set at [expr {$previous_time + $fraction * ($time - $previous_time)}]
            if {$at >= $from} {
                lappend result [list $at [expr {$high ? "rise" : "fall"}]]
                if {[llength $result] == $most} {
                    break
                }
            }
        }
        set previous_time $time
        set previous_value $value
        set previous_high $high
    }
    return $result
}

# First crossing in one sense at or after from. Crossings alternate, so it
# is one of the first two.
proc spice::cross {times values level sense {from -1e99}} {
    if {$sense ni {rise fall}} {
        error "sense must be rise or fall, not $sense"
    }
    foreach crossing [spice::crossings $times $values $level $from 2] {
        lassign $crossing time direction
        if {$direction eq $sense} {
            return $time
        }
    }
    error "no $sense crossing of $level after $from"
}
