set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] spice ngspice.tcl]
source [file join [file dirname $here] block block.tcl]
unset here

namespace eval ring {
    variable cells {rodup_pchbt_1 rodup_pchb_1}   ;# token stage first
    variable release 1e-9            ;# RN rises
    variable edge 20e-12             ;# RN ramp
    variable laps 12                 ;# the run lasts this many lap bounds after release
    variable lap 6e-9                ;# lap bound, also the longest wait for a hand-on
    variable step 10e-12
}

# RING FROM THE BLOCK NETLIST
# Stages of the ring in hand-on order, starting at the stage that holds the
# token in reset. Each stage's output channel is named after the stage.
proc ring::find {instances} {
    variable cells
    set stages {}
    foreach instance $instances {
        if {[dict get $instance cell] ni $cells} {
            continue
        }
        set pins [dict get $instance pins]
        foreach pin {L0 L1 Le R0 R1 Re RN} {
            if {![dict exists $pins $pin] || [dict get $pins $pin] eq ""} {
                error "ring stage [dict get $instance instance] has no net on $pin"
            }
        }
        lappend stages $instance
    }
    if {[llength $stages] == 0} {
        error "the netlist holds no ring stage ([join $cells {, }])"
    }

    set first {}
    foreach cell $cells {
        set index 0
        foreach stage $stages {
            if {$first eq "" && [dict get $stage cell] eq $cell} {
                set first $index
            }
            incr index
        }
    }
    set reset [dict get [lindex $stages $first] pins RN]

    # Each stage's output channel must be the next stage's input channel. The
    # loop closes within one pass over the stages, or stops on an error.
    set order [list [lindex $stages $first]]
    set left [lreplace $stages $first $first]
    foreach - $stages {
        set pins [dict get [lindex $order end] pins]
        set next {}
        foreach stage [concat [list [lindex $order 0]] $left] {
            set into [dict get $stage pins]
            if {[dict get $into L0] eq [dict get $pins R0]} {
                set next $stage
                break
            }
        }
        set name [dict get [lindex $order end] instance]
        if {$next eq ""} {
            error "the ring is open: nothing reads [dict get $pins R0], R0 of $name"
        }
        set into [dict get $next pins]
        foreach {input output} {L0 R0 L1 R1 Le Re} {
            if {[dict get $into $input] ne [dict get $pins $output]} {
                error "[dict get $next instance] $input is on [dict get $into $input],\
                    not on [dict get $pins $output], $output of $name"
            }
        }
        if {[dict get $into RN] ne $reset} {
            error "[dict get $next instance] RN is on [dict get $into RN], not on $reset"
        }
        if {$next eq [lindex $order 0]} {
            break
        }
        lappend order $next
        set left [lsearch -all -inline -not -exact $left $next]
    }
    if {[llength $left] > 0} {
        error "[join [lmap stage $left {dict get $stage instance}] {, }] outside the ring"
    }

    set channels [lmap stage $order {
        list [dict get $stage instance] v([string tolower [dict get $stage pins R0]]) \
            v([string tolower [dict get $stage pins R1]])
    }]
    return [dict create stages $order channels $channels reset $reset]
}

# DECK
# Subcircuit ports follow the netlist that signoff hands over, matched to the
# Verilog pins without case. VDD and VSS go to the supplies.
proc ring::deck {setup ring wave} {
    variable release
    variable edge
    variable step
    set cells [spice::read_netlist [dict get $setup netlist]]
    set lines [list "ring bench, [join [lmap stage [dict get $ring stages] {dict get $stage instance}] {, }]"]
    lappend lines ".include [dict get $setup header]"
    if {[dict get $setup header_seed] eq ""} {
        lappend lines ".option seed=[dict get $setup seed]"
    }
    lappend lines ".include [dict get $setup netlist]"
    lappend lines "Vsupply vdd 0 {vdd}"
    set reset [string tolower [dict get $ring reset]]
    lappend lines [format "Vreset %s 0 PWL(0 0 %.9g 0 %.9g {vdd})" $reset $release [expr {$release + $edge}]]

    foreach stage [dict get $ring stages] {
        set cell [dict get $stage cell]
        set found [lsearch -exact -nocase -inline [dict keys $cells] $cell]
        if {$found eq ""} {
            error "[dict get $setup netlist] has no subcircuit $cell"
        }
        set pins [dict get $stage pins]
        set nets {}
        foreach port [dict get $cells $found ports] {
            switch -- [string toupper $port] {
                VDD {lappend nets vdd}
                VSS {lappend nets 0}
                default {
                    set pin [lsearch -exact -nocase -inline [dict keys $pins] $port]
                    if {$pin eq ""} {
                        error "[dict get $stage instance] has no pin $port of $cell"
                    }
                    lappend nets [string tolower [dict get $pins $pin]]
                }
            }
        }
        lappend lines "x[dict get $stage instance] [join $nets] $found"
    }

    set probes {}
    foreach channel [dict get $ring channels] {
        lappend probes {*}[lrange $channel 1 2]
    }
    lappend probes v($reset)
    lappend lines {*}[spice::control_head [dict get $setup osdi]]
    lappend lines "set wr_singlescale" "set wr_vecnames"
    lappend lines [format "tran %.6g %.9g 0 %.6g" $step [ring::stop] $step]
    lappend lines "wrdata $wave [join $probes]" quit .endc .end
    return [dict create text [join $lines \n]\n probes $probes]
}

proc ring::stop {} {
    variable release
    variable laps
    variable lap
    return [expr {$release + $laps * $lap}]
}

# JUDGE
# Figures of a ring waveform. channels are {name rail0 rail1} in hand-on
# order, and cycles are counted on the first. See the note on the ring bench
# for what counts as a token, a cycle and an event out of turn.
proc ring::judge {waves channels reset vdd stop lap} {
    set half [expr {$vdd / 2.0}]
    set times [spice::column $waves time]
    set release {}
    foreach crossing [spice::crossings $times [spice::column $waves $reset] $half] {
        if {[lindex $crossing 1] eq "rise"} {
            set release [lindex $crossing 0]
            break
        }
    }
    if {$release eq ""} {
        error "$reset never rises, so the ring is never released"
    }

    # State at release
    set count [llength $channels]
    set high {}
    set holds {}
    set tokens 0
    set events {}
    set out_of_turn 0
    foreach channel $channels {
        lassign $channel name rail0 rail1
        set levels {}
        foreach rail [list $rail0 $rail1] {
            lappend levels [expr {[spice::value_at $times [spice::column $waves $rail] $release] >= $half}]
        }
        lappend high $levels
        if {$levels eq {1 1}} {
            incr out_of_turn
            lappend events [list $release "$name holds both rails"]
        }
        set value [lsearch -exact $levels 1]
        lappend holds [expr {$value < 0 ? "" : $value}]
        if {$value >= 0} {
            incr tokens
        }
    }

    # Rail crossings after release, falls first where two meet
    set crossings {}
    set index 0
    foreach channel $channels {
        foreach rail {0 1} {
            set values [spice::column $waves [lindex $channel [expr {$rail + 1}]]]
            foreach crossing [spice::crossings $times $values $half] {
                lassign $crossing time direction
                if {$time > $release} {
                    lappend crossings [list $time [expr {$direction eq "fall" ? 0 : 1}] $index $rail]
                }
            }
        }
        incr index
    }
    set crossings [lsort -real -index 0 [lsort -integer -index 1 $crossings]]

    set hand_ons {}
    set cycle_ends {}
    foreach crossing $crossings {
        lassign $crossing time rising index rail
        set name [lindex $channels $index 0]
        set other [expr {1 - $rail}]
        set other_high [lindex $high $index $other]
        lset high $index $rail $rising
        if {$other_high} {
            if {$rising} {
                incr out_of_turn
                lappend events [list $time "$name holds both rails"]
            }
            continue
        }
        if {!$rising} {
            if {[lindex $holds $index] ne ""} {
                incr out_of_turn
                lappend events [list $time "$name drops its token before [lindex $channels [expr {($index + 1) % $count}] 0] takes it"]
                lset holds $index ""
            }
            continue
        }

        lappend hand_ons $time
        set previous [expr {($index + $count - 1) % $count}]
        set from [lindex $channels $previous 0]
        set held [lindex $holds $previous]
        if {$held eq ""} {
            incr out_of_turn
            lappend events [list $time "$name takes $rail while $from holds no token"]
        } elseif {$held != $rail} {
            incr out_of_turn
            lappend events [list $time "$name takes $rail while $from holds $held"]
        } elseif {$index == 0} {
            lappend cycle_ends $time
        }
        lset holds $previous ""
        lset holds $index $rail
    }

    # A hand-on is due at least once a lap bound
    set previous $release
    foreach time [concat $hand_ons [list $stop]] {
        if {$time - $previous > $lap} {
            incr out_of_turn
            lappend events [list $previous [format "no hand-on for %.3f ns" [expr {($time - $previous) * 1e9}]]]
        }
        set previous $time
    }

    set period {}
    if {[llength $cycle_ends] >= 2} {
        set laps [lmap from [lrange $cycle_ends 0 end-1] to [lrange $cycle_ends 1 end] {expr {$to - $from}}]
        set period [spice::greatest $laps]
    }
    return [dict create tokens $tokens cycles [llength $cycle_ends] period $period \
        out_of_turn $out_of_turn events [lsort -real -index 0 $events]]
}

proc ring::report {figures runs} {
    set lines {}
    foreach event [dict get $figures events] {
        lappend lines [format "# out of turn at %.3f ns: %s" [expr {[lindex $event 0] * 1e9}] [lindex $event 1]]
    }
    lappend lines "tokens = [dict get $figures tokens]" "cycles = [dict get $figures cycles]"
    if {[dict get $figures period] ne ""} {
        lappend lines [format "period_ns = %.4f" [expr {[dict get $figures period] * 1e9}]]
    }
    lappend lines "out_of_turn = [dict get $figures out_of_turn]" "runs = $runs"
    return $lines
}

# RUN
proc ring::run {verilog setup} {
    variable lap
    foreach key {header netlist dir} {
        dict set setup $key [file normalize [dict get $setup $key]]
    }
    set header [spice::read_header [dict get $setup header]]
    set vdd [dict get $header vdd]
    if {[dict exists $setup vdd] && abs([dict get $setup vdd] - $vdd) > 1e-9} {
        error "the header sets vdd=$vdd, the corner [dict get $setup vdd]"
    }
    dict set setup osdi [dict get $header osdi]
    dict set setup header_seed [dict get $header seed]

    set ring [ring::find [block::netlist_connections $verilog]]
    set dir [dict get $setup dir]
    file mkdir $dir
    set wave [file join $dir ring.txt]
    file delete $wave
    set deck [ring::deck $setup $ring $wave]
    spice::simulate [file join $dir ring.cir] [dict get $deck text]
    set waves [spice::read_waves $wave [dict get $deck probes] [ring::stop]]
    set figures [ring::judge $waves [dict get $ring channels] v([string tolower [dict get $ring reset]]) \
        $vdd [ring::stop] $lap]
    return [ring::report $figures 1]
}
