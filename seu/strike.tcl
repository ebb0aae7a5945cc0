set here [file dirname [file normalize [info script]]]
source [file join $here strike_lib.tcl]

proc setting {name {default {}}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "$name is not set"
    }
    return $default
}

# SIGNOFF BENCH
proc bench {path} {
    set list [strike::read_list $path]
    set setup [dict create \
        header [setting SIGNOFF_HEADER] \
        netlist [setting SIGNOFF_NETLIST] \
        dir [setting SIGNOFF_DIR] \
        seed [setting SIGNOFF_SEED 1] \
        corner [setting SIGNOFF_CORNER unnamed]]
    if {[info exists ::env(SIGNOFF_VDD)] && $::env(SIGNOFF_VDD) ne ""} {
        dict set setup vdd $::env(SIGNOFF_VDD)
    }
    if {[dict get $list environment] eq "channel"} {
        return [strike::channel_list $list $setup]
    }
    switch -- [dict get $list kind] {
        strike {return [strike::strike_list $list $setup]}
        pair {return [strike::pair_list $list $setup]}
        window {return [strike::window_list $list $setup]}
        default {error "$path: a [dict get $list kind] list runs as a study"}
    }
}

# CRITICAL-CHARGE STUDY
# Runs outside signoff, so it writes its own model headers for the corners of
# the limits file and reads the netlist that signoff extract leaves in
# build/extracted.
proc study {path output} {
    global here
    source [file join [file dirname $here] char deck.tcl]
    set list [strike::read_list $path]
    if {[dict get $list kind] ne "sweep"} {
        error "$path: only a sweep list runs as a study"
    }
    set cell [dict get $list cell]
    set netlist [file normalize build/extracted/$cell.spice]
    if {![file isfile $netlist]} {
        error "no extracted netlist $netlist; run signoff extract first"
    }

    set corners {}
    set results [dict create]
    foreach corner [char::read_corners signoff/rodup.limits.toml] {
        set name [dict get $corner name]
        if {$name ni {tt ss}} {
            continue
        }
        lappend corners $name
        set dir [file normalize build/seu/study/$name]
        file delete -force $dir
        file mkdir $dir
        set header $dir/header.spice
        set channel [open $header w]
        puts $channel [char::model_header $corner]
        close $channel

        set started [clock milliseconds]
        set setup [dict create header $header netlist $netlist dir $dir seed 1 corner $name \
            vdd [dict get $corner vdd]]
        set sweep [strike::sweep_list $list $setup]
        dict set results $name [dict get $sweep results]
        puts "$name: [dict get $sweep runs] runs in\
            [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    }
    if {$corners ne {tt ss}} {
        error "signoff/rodup.limits.toml does not give both tt and ss"
    }

    set command "tclsh seu/strike.tcl study $path $output"
    set text [strike::study_document $list $corners $results $command]
    set channel [strike::read_list [file join $here lists ddpchb.txt]]
    append text \n [join [strike::channel_section $channel] \n] \n
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote $output"
}

if {[catch {
    switch -- [llength $argv],[lindex $argv 0] {
        1,study - 2,study {
            error "usage: tclsh seu/strike.tcl study LIST OUTPUT"
        }
        3,study {
            study [lindex $argv 1] [lindex $argv 2]
            set lines {}
        }
        default {
            if {[llength $argv] != 1} {
                error "usage: tclsh seu/strike.tcl LIST, or tclsh seu/strike.tcl study LIST OUTPUT"
            }
            set lines [bench [lindex $argv 0]]
        }
    }
} message]} {
    puts stderr "strike: $message"
    exit 1
}
if {[llength $lines] > 0} {
    puts [join $lines \n]
}
