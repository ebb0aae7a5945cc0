namespace eval seu {}

proc seu::control_head {setup} {
    set lines [list .control]
    foreach module {mosvar psp103 psp103_nqs r3_cmc} {
        set path [file join [dict get $setup osdi] $module.osdi]
        if {[file isfile $path]} {
            lappend lines "pre_osdi $path"
        }
    }
    lappend lines "set num_threads=1"
    return $lines
}

proc seu::first_error {log fallback} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set pattern {(?i)^\s*error|fatal|checkvalid|timestep too small|aborted|interrupted}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            return [string trim $line]
        }
    }
    return $fallback
}

proc seu::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# HEADER
proc seu::read_header {path} {
    if {![file isfile $path]} {
        error "$path: no such header"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    if {![regexp -nocase -line {^\s*\.param\s+vdd\s*=\s*(\S+)\s*$} $text -> vdd]
            || ![seu::is_number $vdd] || $vdd <= 0} {
        error "$path: no .param vdd"
    }
    if {![regexp -nocase -line {^\s*\.lib\s+(\S+)/models/cornerMOSlv\.lib\s} $text -> models]} {
        error "$path: no cornerMOSlv.lib section"
    }
    set seed {}
    regexp -nocase -line {^\s*\.option.*\mseed\s*=\s*(\S+)} $text -> seed
    set osdi [file join $models osdi]
    foreach module {psp103 psp103_nqs} {
        if {![file isfile [file join $osdi $module.osdi]]} {
            error "$path: no $module.osdi under $osdi"
        }
    }
    return [dict create vdd $vdd osdi $osdi seed $seed]
}

# RUNNING NGSPICE
proc seu::simulate {path text} {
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
        error "ngspice failed on $path: [seu::first_error $log $message]"
    }
    set problem [seu::first_error $log {}]
    if {$problem ne ""} {
        error "ngspice reported on $path: $problem"
    }
}

proc seu::terminals {words} {
    set values {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] < 0} {
            lappend values $word
        }
    }
    switch -- [string tolower [string index [lindex $words 0] 0]] {
        x {return [lrange $values 0 end-1]}
        m {return [lrange $values 0 3]}
        default {return [lrange $values 0 1]}
    }
}

# NETLIST
proc seu::read_netlist {path} {
    if {![file isfile $path]} {
        error "$path: no such netlist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\s*\+} $text { } text

    set cells [dict create]
    set current {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {[;$].*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [string tolower [lindex $words 0]] {
            .subckt {
                if {$current ne ""} {
                    error "$path:$number: .subckt inside $current"
                }
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {
                        lappend ports $word
                    }
                }
                dict set cells $current [dict create ports $ports devices {}]
            }
            .ends {
                if {$current eq ""} {
                    error "$path:$number: .ends without .subckt"
                }
                set current {}
            }
            default {
                if {$current ne ""} {
                    if {[string index $line 0] ne "." && [llength [seu::terminals $words]] < 2} {
                        error "$path:$number: cannot read device \"$line\""
                    }
                    dict with cells $current {
                        lappend devices $words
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

# A wrdata file with one scale column and a header of vector names
proc seu::read_wave {path probes stop} {
    if {![file isfile $path]} {
        error "$path: no waveform written"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    set lines [split $text \n]
    if {[llength $lines] < 3} {
        error "$path: waveform empty or truncated"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] != [llength $probes] + 1} {
        error "$path: expected columns time $probes, found $names"
    }
    set times {}
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path:$number: expected [llength $names] columns"
        }
        foreach field $fields {
            if {![seu::is_number $field]} {
                error "$path:$number: \"$field\" is not a number"
            }
        }
        lappend times [lindex $fields 0]
        foreach probe $probes field [lrange $fields 1 end] {
            dict lappend values $probe $field
        }
    }
    if {[lindex $times end] < $stop * (1 - 1e-6)} {
        error "$path: waveform ends at [lindex $times end] s, before $stop s"
    }
    return [dict create times $times values $values]
}
