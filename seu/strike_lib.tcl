namespace eval strike {
    variable rise 10e-12
    variable fall 250e-12
    variable charge 1e-12            ;# CI strike charge (C)
    variable step 10e-12             ;# largest transient step
    variable fine_step 1e-12         ;# largest step just after each strike
    variable fine_window 100e-12
    variable edge 20e-12             ;# input ramp
    variable load 5e-15              ;# on each output copy
    variable early 100e-12           ;# answer delay of the leading input
    variable late 400e-12            ;# answer delay of the trailing input
    variable go 50e-12               ;# environment released from reset
    variable struck 2                ;# handshake that takes the strike
    variable after 6                 ;# handshakes that must finish after it
    variable spare 2                 ;# handshakes simulated beyond those
    variable bound 2.5e-9            ;# simulated time per handshake in a reference run
    variable ceiling 200             ;# runs of one list at one corner
    variable pair_first 3e-9         ;# first pair strike, after the environment starts
    variable pair_gap 10e-9
    variable pair_hold 26e-9         ;# held input waits this long after the start
    variable pair_check 1e-9         ;# levels compared this long before the held input moves
    variable sweep_steps 12
    variable sweep_low 1e-6          ;# peak (A)
    variable sweep_high 10e-3
    variable phases {inputs_rising outputs_rising outputs_high inputs_falling outputs_falling outputs_low}
}

# NETLISTS, DECKS AND WAVEFORMS
source [file join [file dirname [file normalize [info script]]] spice_lib.tcl]
foreach name {control_head first_error is_number read_header simulate terminals read_netlist read_wave} {
    interp alias {} strike::$name {} seu::$name
}

# STRIKE LISTS
# A list names the cell, how the environment drives it, the stated run count
# and one row for each strike (or pair of strikes, or critical-charge sweep).
proc strike::read_list {path} {
    variable phases
    variable ceiling
    if {![file isfile $path]} {
        error "$path: no such list"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set list [dict create path $path inputs {} outputs {} checked_in {} rows {}]
    set kinds {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set where $path:$number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        set values [lrange $words 1 end]
        switch -- $key {
            cell - runs {
                if {[llength $values] != 1} {
                    error "$where: $key takes one value"
                }
                if {[dict exists $list $key]} {
                    error "$where: $key given twice"
                }
                if {$key eq "runs" && (![string is integer -strict $values] || $values < 1)} {
                    error "$where: run count \"$values\" is not a positive whole number"
                }
                dict set list $key [lindex $values 0]
            }
            input {
                if {[llength $values] < 2} {
                    error "$where: input takes a name and the ports it drives"
                }
                dict set list inputs [lindex $values 0] [lrange $values 1 end]
            }
            output - checked_in {
                if {[llength $values] < 1} {
                    error "$where: $key takes at least one net"
                }
                dict set list [expr {$key eq "output" ? "outputs" : $key}] $values
            }
            strike - sweep - pair {
                set fields [expr {$key eq "pair" ? 4 : 3}]
                if {[llength $values] != $fields} {
                    error "$where: $key takes [expr {$key eq "pair" ? "two nodes" : "a node"}],\
                        a phase and a direction"
                }
                set phase [lindex $values end-1]
                set direction [lindex $values end]
                if {$phase ni $phases} {
                    error "$where: unknown phase \"$phase\""
                }
                if {$direction ni {up down}} {
                    error "$where: unknown direction \"$direction\""
                }
                if {$key eq "pair" && $phase ni {inputs_rising inputs_falling}} {
                    error "$where: a pair is struck while the inputs disagree"
                }
                set nodes [lrange $values 0 end-2]
                foreach row [dict get $list rows] {
                    if {[dict get $row nodes] eq $nodes && [dict get $row phase] eq $phase
                            && [dict get $row direction] eq $direction} {
                        error "$where: row already given at [dict get $row where]"
                    }
                }
                lappend kinds $key
                dict lappend list rows [dict create nodes $nodes phase $phase \
                    direction $direction where $where]
            }
            default {
                error "$where: unknown keyword \"$key\""
            }
        }
    }

    foreach key {cell runs} {
        if {![dict exists $list $key]} {
            error "$path: no $key line"
        }
    }
    if {[dict size [dict get $list inputs]] != 2} {
        error "$path: the environment needs exactly two inputs"
    }
    if {[llength [dict get $list outputs]] == 0} {
        error "$path: no output line"
    }
    set kinds [lsort -unique $kinds]
    if {[llength $kinds] != 1} {
        error "$path: [expr {$kinds eq {} ? "no rows" : "rows of more than one kind ([join $kinds {, }])"}]"
    }
    dict set list kind $kinds
    foreach row [dict get $list rows] {
        if {$kinds eq "pair"} {
            foreach node [dict get $row nodes] {
                if {$node ni [dict get $list checked_in]} {
                    error "[dict get $row where]: $node is not a checked-in node"
                }
            }
        }
    }

    set runs [strike::count $list]
    if {$runs > $ceiling} {
        error "$path: $runs runs exceed the ceiling of $ceiling"
    }
    if {$runs != [dict get $list runs]} {
        error "$path: the rows make $runs runs, the list states [dict get $list runs]"
    }
    return $list
}

# Runs at one corner. Strikes and sweeps run in both input orders, each order
# with its own reference. A pair runs once against its own reference.
proc strike::count {list} {
    variable sweep_steps
    set rows [llength [dict get $list rows]]
    set orders [dict size [dict get $list inputs]]
    switch -- [dict get $list kind] {
        strike {return [expr {$rows * $orders + $orders}]}
        sweep {return [expr {$rows * $orders * $sweep_steps + $orders}]}
        pair {return [expr {2 * $rows}]}
    }
}

proc strike::orders {list} {
    set names [dict keys [dict get $list inputs]]
    return [list $names [lreverse $names]]
}

# Model name and channel type of a MOS device, or nothing for other devices
proc strike::mos_type {words} {
    set values {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] < 0} {
            lappend values $word
        }
    }
    switch -- [string tolower [string index [lindex $words 0] 0]] {
        x {set model [lindex $values end]}
        m {set model [lindex $values 4]}
        default {return {}}
    }
    if {[llength $values] < 5} {
        return {}
    }
    if {[regexp -nocase {nmos|nfet} $model]} {
        return n
    }
    if {[regexp -nocase {pmos|pfet} $model]} {
        return p
    }
    return {}
}

proc strike::is_supply {net} {
    return [expr {[string toupper $net] in {VDD VSS}}]
}

# Ports and gate nets of a cell, supplies excluded, and the channel types
# whose drains or sources sit on each net
proc strike::cell_view {cells cell} {
    if {![dict exists $cells $cell]} {
        error "netlist has no subcircuit $cell"
    }
    set ports [dict get $cells $cell ports]
    foreach supply {VDD VSS} {
        if {$supply ni [string toupper $ports]} {
            error "$cell has no $supply port"
        }
    }
    set nets [lmap port $ports {
        if {[strike::is_supply $port]} continue
        set port
    }]
    set junctions [dict create]
    foreach words [dict get $cells $cell devices] {
        set type [strike::mos_type $words]
        if {$type eq ""} {
            continue
        }
        lassign [strike::terminals $words] drain gate source
        if {$gate ni $nets && ![strike::is_supply $gate]} {
            lappend nets $gate
        }
        foreach net [list $drain $source] {
            dict lappend junctions $net $type
        }
    }
    return [dict create cell $cell ports $ports nets $nets junctions $junctions \
        devices [dict get $cells $cell devices]]
}

# ngspice ignores case. Extraction moves a leading underscore to the end of
# the name (_Ya comes back as ya_), so that form is tried second.
proc strike::net_name {view node} {
    set names [dict keys [dict get $view junctions]]
    lappend names {*}[dict get $view nets]
    set forms [list [string tolower $node]]
    if {[regexp {^(_+)(.+)$} $node -> lead rest]} {
        lappend forms [string tolower $rest$lead]
    }
    foreach form $forms {
        foreach net $names {
            if {[string tolower $net] eq $form} {
                return $net
            }
        }
    }
    error "[dict get $view cell] has no net $node"
}

# A strike pulls a high node down through its nMOS junctions and a low node
# up through its pMOS junctions.
proc strike::check_junction {view node direction where} {
    set net [strike::net_name $view $node]
    set type [expr {$direction eq "down" ? "n" : "p"}]
    set found {}
    if {[dict exists $view junctions $net]} {
        set found [dict get $view junctions $net]
    }
    if {$type ni $found} {
        error "$where: $node has no ${type}MOS drain or source, so it cannot be struck $direction"
    }
    return $net
}

# Every name that the list uses must be in the netlist before any deck runs.
# Returns the struck nets.
proc strike::check_list {list view} {
    set ports [dict get $view ports]
    dict for {input names} [dict get $list inputs] {
        foreach port $names {
            if {$port ni $ports} {
                error "[dict get $list path]: $port is not a port of [dict get $list cell]"
            }
        }
    }
    foreach port [dict get $list outputs] {
        if {$port ni $ports} {
            error "[dict get $list path]: $port is not a port of [dict get $list cell]"
        }
    }
    set driven [concat {*}[dict values [dict get $list inputs]] [dict get $list outputs]]
    foreach port $ports {
        if {![strike::is_supply $port] && $port ni $driven} {
            error "[dict get $list path]: port $port of [dict get $list cell] is left open"
        }
    }
    foreach node [dict get $list checked_in] {
        if {[catch {strike::net_name $view $node} message]} {
            error "[dict get $list path]: $message"
        }
    }
    set struck {}
    foreach row [dict get $list rows] {
        foreach node [dict get $row nodes] {
            lappend struck [strike::check_junction $view $node [dict get $row direction] \
                [dict get $row where]]
        }
    }
    return [lsort -unique $struck]
}

# PULSE
# Peak of I0 (exp(-t/tf) - exp(-t/tr)) over I0, reached at
# t = tr tf ln(tf/tr) / (tf - tr)
proc strike::peak_factor {rise fall} {
    set ratio [expr {double($rise) / $fall}]
    return [expr {pow($ratio, $rise / ($fall - $rise)) - pow($ratio, $fall / ($fall - $rise))}]
}

proc strike::amplitude_of_charge {charge} {
    variable rise
    variable fall
    return [expr {$charge / ($fall - $rise)}]
}

proc strike::amplitude_of_peak {peak} {
    variable rise
    variable fall
    return [expr {$peak / [strike::peak_factor $rise $fall]}]
}

proc strike::charge_of_amplitude {amplitude} {
    variable rise
    variable fall
    return [expr {$amplitude * ($fall - $rise)}]
}

proc strike::source_line {name net direction amplitude time} {
    variable rise
    variable fall
    set terminals [expr {$direction eq "up" ? "0 $net" : "$net 0"}]
    return [format "%s %s EXP(0 %.9g %.9g %.9g %.9g %.9g)" \
        $name $terminals $amplitude $time $rise $time $fall]
}

# DECKS
# A copy of the cell whose inner nets come out as extra ports, so that the
# deck can strike and probe them.
proc strike::probe_subckt {view name extras} {
    set lines [list ".subckt $name [join [dict get $view ports]] [join $extras]"]
    foreach words [dict get $view devices] {
        lappend lines [join $words]
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# Top-level nets of the instance: inputs on their environment nets, outputs
# on their own loaded nets and inner nets brought out.
proc strike::wiring {list view} {
    set ports [dict get $view ports]
    set top [dict create]
    dict for {input names} [dict get $list inputs] {
        foreach port $names {
            dict set top $port in_[string tolower $input]
        }
    }
    set index 0
    foreach port [dict get $list outputs] {
        dict set top $port out[incr index]
    }
    foreach port $ports {
        if {[strike::is_supply $port]} {
            dict set top $port [expr {[string toupper $port] eq "VDD" ? "vdd" : "0"}]
        }
    }
    set extras {}
    set index 0
    set inner [dict get $view nets]
    if {[dict exists $view struck]} {
        lappend inner {*}[dict get $view struck]
    }
    foreach net $inner {
        if {$net ni $ports && $net ni $extras} {
            lappend extras $net
            dict set top $net inner[incr index]
        }
    }
    return [dict create top $top extras $extras]
}

proc strike::pwl_windows {windows vdd} {
    if {[llength $windows] == 0} {
        return 0
    }
    set windows [lsort -real -index 0 $windows]
    set points [list 0 [expr {[lindex $windows 0 0] <= 0 ? $vdd : 0}]]
    foreach window $windows {
        lassign $window from to
        if {$from > 0} {
            lappend points $from 0 [expr {$from + 1e-12}] $vdd
        }
        lappend points $to $vdd [expr {$to + 1e-12}] 0
    }
    return "PWL([join [lmap value $points {format %.9g $value}]])"
}

proc strike::fine_pwl {times} {
    variable fine_step
    variable fine_window
    set points {0 0}
    set count [expr {int(round($fine_window / $fine_step))}]
    set level 0
    foreach time [lsort -real $times] {
        for {set index 0} {$index <= $count} {incr index} {
            set level [expr {1 - $level}]
            lappend points [format %.9g [expr {$time + $index * $fine_step}]] $level
        }
    }
    return "PWL([join $points])"
}

# One run: the order of the inputs (leading first), hold windows for each
# input ({input {low {windows} high {windows}}}), strikes ({net direction
# amplitude time}) and the stop time.
proc strike::deck {setup list view run wave} {
    variable load
    variable early
    variable late
    variable edge
    variable step

    set vdd [dict get $setup vdd]
    set half [expr {$vdd / 2.0}]
    set wiring [strike::wiring $list $view]
    set top [dict get $wiring top]
    set name strike_[dict get $list cell]
    set inputs [dict get $run order]

    set lines [list "strike bench [dict get $list cell] [dict get $run title]"]
    lappend lines ".include [dict get $setup header]"
    if {[dict get $setup header_seed] eq ""} {
        lappend lines ".option seed=[dict get $setup seed]"
    }
    lappend lines [strike::probe_subckt $view $name [dict get $wiring extras]]
    lappend lines "Vsupply vdd 0 {vdd}"
    set nets [lmap port [concat [dict get $view ports] [dict get $wiring extras]] {dict get $top $port}]
    lappend lines "xcell [join $nets] $name"
    set index 0
    foreach port [dict get $list outputs] {
        lappend lines [format "cload%d %s 0 %.6g" [incr index] [dict get $top $port] $load]
    }

    # Strikes
    set index 0
    set fine {}
    foreach strike [dict get $run strikes] {
        lassign $strike net direction amplitude time
        lappend lines [strike::source_line istrike[incr index] [dict get $top $net] \
            $direction $amplitude $time]
        lappend fine $time
    }

    # Each corner of this idle source is a breakpoint, which holds the step
    # to fine_step over the steep start of every pulse. At the 10 ps step the
    # coupled bump on the other output copy reads about 40 mV too high.
    if {[llength $fine] > 0} {
        lappend lines "vfine fine 0 [strike::fine_pwl $fine]"
    }

    # Holds
    set analog {}
    set digital {}
    foreach input $inputs {
        set lower [string tolower $input]
        foreach kind {low high} {
            set windows {}
            if {[dict exists $run holds $input $kind]} {
                set windows [dict get $run holds $input $kind]
            }
            lappend lines "vhold_${lower}_$kind hold_${lower}_$kind 0 [strike::pwl_windows $windows $vdd]"
            lappend analog hold_${lower}_$kind
            lappend digital d_hold_${lower}_$kind
        }
    }

    # C-element over the output copies
    set copies {}
    set index 0
    foreach port [dict get $list outputs] {
        lappend analog [dict get $top $port]
        lappend copies d_out[incr index]
        lappend digital d_out$index
    }
    if {[llength $copies] == 1} {
        lappend copies [lindex $copies 0]
    }
    lappend lines "aadc \[[join $analog]\] \[[join $digital]\] strike_adc"
    lappend lines "aall \[[join $copies]\] d_all strike_and"
    lappend lines "aany \[[join $copies]\] d_any strike_or"
    lappend lines "akeep \[d_c d_any\] d_keep strike_and"
    lappend lines "aset \[d_all d_keep\] d_c strike_or"

    # Answers
    set ramps {}
    foreach input $inputs delay [list $early $late] {
        set lower [string tolower $input]
        lappend lines "afree_$lower \[d_c d_hold_${lower}_low\] d_free_$lower strike_nor"
        lappend lines "aanswer_$lower \[d_free_$lower d_hold_${lower}_high\] d_in_$lower strike_answer_$lower"
        lappend lines [format ".model strike_answer_%s d_or(rise_delay=%.6g fall_delay=%.6g)" \
            $lower $delay $delay]
        lappend ramps d_in_$lower in_$lower
    }
    lappend ramps d_c token
    lappend lines "adac \[[join [lmap {from to} $ramps {set from}]]\] \[[join [lmap {from to} $ramps {set to}]]\] strike_dac"

    # The adc bridge reads both thresholds at VDD/2. Its default 1 ns delay
    # would add to every answer, so it is set to nearly nothing, like the
    # gates inside the C-element.
    lappend lines [format ".model strike_adc adc_bridge(in_low=%.6g in_high=%.6g rise_delay=1e-15 fall_delay=1e-15)" $half $half]
    lappend lines ".model strike_and d_and(rise_delay=1e-15 fall_delay=1e-15)"
    lappend lines ".model strike_or d_or(rise_delay=1e-15 fall_delay=1e-15)"
    lappend lines ".model strike_nor d_nor(rise_delay=1e-15 fall_delay=1e-15)"
    lappend lines [format ".model strike_dac dac_bridge(out_low=0 out_high=%.6g t_rise=%.6g t_fall=%.6g)" \
        $vdd $edge $edge]

    # Probes
    set probes [list v(token)]
    foreach input $inputs {
        lappend probes v(in_[string tolower $input])
    }
    foreach net [dict get $view nets] {
        set probe v([dict get $top $net])
        if {$probe ni $probes} {
            lappend probes $probe
        }
    }

    lappend lines {*}[strike::control_head $setup]
    lappend lines "set wr_singlescale" "set wr_vecnames"
    lappend lines [format "tran %.6g %.9g 0 %.6g" $step [dict get $run stop] $step]
    lappend lines "wrdata $wave [join $probes]" quit .endc .end
    return [dict create text [join $lines \n]\n probes $probes top $top]
}

# WAVEFORMS
# Crossings of $level as {time rise|fall}, interpolated
proc strike::crossings {times values level} {
    set result {}
    set previous_time {}
    foreach time $times value $values {
        set high [expr {$value >= $level}]
        if {$previous_time ne "" && $high != $previous_high} {
            set fraction [expr {($level - $previous_value) / ($value - $previous_value)}]
            set at [expr {$previous_time + $fraction * ($time - $previous_time)}]
            lappend result [list $at [expr {$high ? "rise" : "fall"}]]
        }
        set previous_time $time
        set previous_value $value
        set previous_high $high
    }
    return $result
}

proc strike::value_at {times values time} {
    set count [llength $times]
    if {$count == 0 || $time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time s is outside the waveform"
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

proc strike::level_at {record probe time} {
    set value [strike::value_at [dict get $record times] [dict get $record values $probe] $time]
    return [expr {$value >= [dict get $record half]}]
}

# Events of the handshake from a waveform: crossings of every probe, the
# handshake boundaries and the received tokens.
proc strike::analyse {wave inputs half} {
    set record [dict merge $wave [dict create half $half inputs $inputs]]
    set times [dict get $wave times]
    set crossings [dict create]
    dict for {probe values} [dict get $wave values] {
        dict set crossings $probe [strike::crossings $times $values $half]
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
    set token_start [expr {[lindex [dict get $wave values v(token)] 0] >= $half}]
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

proc strike::labelled_crossings {record window probe} {
    return [lmap event [strike::between [dict get $record crossings $probe] {*}$window] {
        lassign $event time direction
        set inputs [lmap input [dict get $record inputs] {strike::level_at $record $input $time}]
        string cat $direction " with inputs " [join $inputs {}] " token " \
            [strike::level_at $record v(token) $time]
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

# BENCH
# setup holds header, netlist, dir, seed and corner, and vdd to check the
# header by.
proc strike::prepare {list setup} {
    foreach key {header netlist dir} {
        dict set setup $key [file normalize [dict get $setup $key]]
    }
    set header [strike::read_header [dict get $setup header]]
    set vdd [dict get $header vdd]
    if {[dict exists $setup vdd] && abs([dict get $setup vdd] - $vdd) > 1e-9} {
        error "the header sets vdd=$vdd, the corner [dict get $setup vdd]"
    }
    dict set setup vdd $vdd
    dict set setup osdi [dict get $header osdi]
    dict set setup header_seed [dict get $header seed]

    set cells [strike::read_netlist [dict get $setup netlist]]
    set view [strike::cell_view $cells [dict get $list cell]]
    dict set view struck [strike::check_list $list $view]
    file mkdir [dict get $setup dir]
    dict set setup view $view
    dict set setup runs 0
    return $setup
}

# One ngspice run, counted
proc strike::run {setupName list name run} {
    upvar 1 $setupName setup
    set dir [dict get $setup dir]
    set wave [file join $dir $name.txt]
    file delete $wave
    set deck [strike::deck $setup $list [dict get $setup view] $run $wave]
    dict incr setup runs
    strike::simulate [file join $dir $name.cir] [dict get $deck text]
    set record [strike::read_wave $wave [dict get $deck probes] [dict get $run stop]]
    set inputs [lmap input [dict get $run order] {string cat v(in_ [string tolower $input] )}]
    set record [strike::analyse $record $inputs [expr {[dict get $setup vdd] / 2.0}]]
    dict set record top [dict get $deck top]
    return $record
}

# Net and probe pairs of every net of the cell, and of the output copies
proc strike::probes {setup list record} {
    set top [dict get $record top]
    set probes {}
    foreach net [dict get $setup view nets] {
        lappend probes $net v([dict get $top $net])
    }
    set copies {}
    foreach port [dict get $list outputs] {
        lappend copies $port v([dict get $top $port])
    }
    return [list $probes $copies]
}

proc strike::is_checked_in {list view node} {
    set net [strike::net_name $view $node]
    foreach name [dict get $list checked_in] {
        if {[strike::net_name $view $name] eq $net} {
            return 1
        }
    }
    return 0
}

proc strike::order_text {order} {
    return "[lindex $order 0]-first"
}

proc strike::reference_run {setupName list name order stop holds} {
    upvar 1 $setupName setup
    set run [dict create title "reference, [strike::order_text $order]" order $order \
        holds $holds strikes {} stop $stop]
    return [strike::run setup $list $name $run]
}

proc strike::normal_holds {order} {
    variable go
    set holds [dict create]
    foreach input $order {
        dict set holds $input low [list [list 0 $go]]
    }
    return $holds
}

# Net and time of a row's strike, the middle of its phase in the reference
proc strike::place {setup list reference row} {
    variable struck
    set windows [strike::phase_windows $reference $struck]
    set phase [dict get $row phase]
    lassign [dict get $windows $phase] from to
    set time [expr {($from + $to) / 2.0}]
    set node [lindex [dict get $row nodes] 0]
    set net [strike::net_name [dict get $setup view] $node]
    set probe v([dict get $reference top $net])
    strike::check_holds $reference $probe $from $to $row $node
    return [list $net $time]
}

# The struck node must hold its value over the window, at the level that the
# row's direction flips.
proc strike::check_holds {reference probe from to row node} {
    set where [dict get $row where]
    if {[llength [strike::between [dict get $reference crossings $probe] $from $to]] > 0} {
        error "$where: $node switches during [dict get $row phase] in the reference"
    }
    set level [strike::level_at $reference $probe [expr {($from + $to) / 2.0}]]
    if {$level != ([dict get $row direction] eq "down")} {
        error "$where: $node is [expr {$level ? "high" : "low"}] during [dict get $row phase],\
            so it cannot be struck [dict get $row direction]"
    }
}

proc strike::reference_stop {extra} {
    variable go
    variable struck
    variable after
    variable spare
    variable bound
    return [expr {$go + $extra + ($struck + $after + $spare + 1) * $bound}]
}

proc strike::check_reference {reference number what} {
    variable after
    variable spare
    set needed [expr {$number + $after + $spare + 1}]
    if {[strike::handshakes $reference] < $needed} {
        error "the $what reference began [strike::handshakes $reference] handshakes, $needed needed"
    }
}

# Runs every row of a strike list in both input orders at one charge.
proc strike::strike_list {list setup} {
    variable charge
    variable struck
    variable after
    variable spare
    set setup [strike::prepare $list $setup]
    set view [dict get $setup view]
    set amplitude [strike::amplitude_of_charge $charge]
    set lines {}
    set misses 0
    set strikes 0

    foreach order [strike::orders $list] {
        set holds [strike::normal_holds $order]
        set reference [strike::reference_run setup $list reference_[join $order {}] $order \
            [strike::reference_stop 0] $holds]
        strike::check_reference $reference $struck [strike::order_text $order]
        lassign [strike::probes $setup $list $reference] probes copies
        set stop [strike::boundary $reference [expr {$struck + $after + $spare + 1}]]

        set index 0
        foreach row [dict get $list rows] {
            incr index
            lassign [strike::place $setup $list $reference $row] net time
            set direction [dict get $row direction]
            set node [lindex [dict get $row nodes] 0]
            set run [dict create title "$node [dict get $row phase] $direction, [strike::order_text $order]" \
                order $order holds $holds stop $stop \
                strikes [list [list $net $direction $amplitude $time]]]
            set record [strike::run setup $list strike_[join $order {}]_$index $run]
            incr strikes
            set reasons [strike::judge $reference $record $struck $time \
                [strike::is_checked_in $list $view $node] $probes $copies]
            set text "$node [dict get $row phase] $direction [strike::charge_text $charge]\
                [dict get $setup corner] [strike::order_text $order]\
                at [format %.4g [expr {$time * 1e9}]] ns"
            if {[llength $reasons] > 0} {
                incr misses
                lappend lines "# miss $text: [join $reasons {; }]"
            } else {
                lappend lines "# pass $text"
            }
        }
    }
    strike::check_runs $list $setup
    lappend lines "misses = $misses" "runs = [dict get $setup runs]" "strikes = $strikes"
    return $lines
}

proc strike::charge_text {charge} {
    return "[format %.4g [expr {$charge * 1e15}]] fC"
}

proc strike::check_runs {list setup} {
    if {[dict get $setup runs] != [dict get $list runs]} {
        error "[dict get $list path]: made [dict get $setup runs] runs, the list states [dict get $list runs]"
    }
}

# Pairs: the leading input moves at the release and the trailing one is held
# for pair_hold, while both checked-in copies are struck pair_gap apart.
proc strike::pair_list {list setup} {
    variable charge
    variable go
    variable pair_first
    variable pair_gap
    variable pair_hold
    variable pair_check
    variable after
    variable spare
    set setup [strike::prepare $list $setup]
    set view [dict get $setup view]
    set amplitude [strike::amplitude_of_charge $charge]
    set order [lindex [strike::orders $list] 0]
    lassign $order leading trailing
    set release [expr {$go + $pair_hold}]
    set lines {}
    set misses 0

    set index 0
    foreach row [dict get $list rows] {
        incr index
        set phase [dict get $row phase]
        set kind [expr {$phase eq "inputs_rising" ? "low" : "high"}]
        set holds [dict create]
        dict set holds $leading $kind [list [list 0 $go]]
        dict set holds $trailing $kind [list [list 0 $release]]

        set reference [strike::reference_run setup $list reference_$index $order \
            [strike::reference_stop $pair_hold] $holds]
        set first [expr {$go + $pair_first}]
        set times [list $first [expr {$first + $pair_gap}]]
        set number [strike::handshake_at $reference $first]
        strike::check_reference $reference $number "pair"
        lassign [strike::probes $setup $list $reference] probes copies

        # The inputs must disagree, and both nodes hold, from the first strike to the check.
        set check [expr {$release - $pair_check}]
        set want [expr {$phase eq "inputs_rising" ? {1 0} : {0 1}}]
        set levels [lmap input [dict get $reference inputs] {strike::level_at $reference $input $first}]
        set moves 0
        foreach input [dict get $reference inputs] {
            incr moves [llength [strike::between [dict get $reference crossings $input] $first $check]]
        }
        if {$levels ne $want || $moves > 0} {
            error "[dict get $row where]: the reference inputs do not hold at [join $want {}]\
                from [format %.4g [expr {$first * 1e9}]] ns to [format %.4g [expr {$check * 1e9}]] ns"
        }
        set strikes {}
        foreach node [dict get $row nodes] time $times {
            set net [strike::net_name $view $node]
            strike::check_holds $reference v([dict get $reference top $net]) $first $check $row $node
            lappend strikes [list $net [dict get $row direction] $amplitude $time]
        }

        set stop [strike::boundary $reference [expr {$number + $after + $spare + 1}]]
        set run [dict create title "[join [dict get $row nodes] { then }] $phase" order $order \
            holds $holds stop $stop strikes $strikes]
        set record [strike::run setup $list pair_$index $run]
        set reasons [strike::judge $reference $record $number $first 1 $probes $copies [list $check]]
        set text "[join [dict get $row nodes] { then }] $phase [dict get $row direction]\
            [strike::charge_text $charge] [dict get $setup corner]\
            at [join [lmap time $times {format %.4g [expr {$time * 1e9}]}] { and }] ns"
        if {[llength $reasons] > 0} {
            incr misses
            lappend lines "# miss $text: [join $reasons {; }]"
        } else {
            lappend lines "# pass $text"
        }
    }
    strike::check_runs $list $setup
    lappend lines "misses = $misses" "runs = [dict get $setup runs]"
    return $lines
}

# CRITICAL CHARGE
# Geometric bisection of the peak between sweep_low, taken to pass, and
# sweep_high, taken to miss. The body runs in the caller with the peak set
# and returns 1 for a miss. Returns the least peak seen to miss, or nothing
# when every step passed.
proc strike::bisect {peakName body} {
    variable sweep_steps
    variable sweep_low
    variable sweep_high
    upvar 1 $peakName peak
    set low $sweep_low
    set high $sweep_high
    set failing {}
    for {set step 0} {$step < $sweep_steps} {incr step} {
        set peak [expr {sqrt($low * $high)}]
        if {[uplevel 1 $body]} {
            set high $peak
            set failing $peak
        } else {
            set low $peak
        }
    }
    return [dict create failing $failing low $low high $high]
}

# Least critical peak over the input orders. An order in which nothing
# missed gives no value, and a row with no value at all reads as above the
# sweep.
proc strike::least_critical {results} {
    set values [lmap result $results {
        if {[dict get $result failing] eq ""} continue
        dict get $result failing
    }]
    if {[llength $values] == 0} {
        return {}
    }
    return [tcl::mathfunc::min {*}$values]
}

proc strike::sweep_list {list setup} {
    variable struck
    variable after
    variable spare
    set setup [strike::prepare $list $setup]
    set view [dict get $setup view]
    set results [dict create]

    foreach order [strike::orders $list] {
        set holds [strike::normal_holds $order]
        set reference [strike::reference_run setup $list reference_[join $order {}] $order \
            [strike::reference_stop 0] $holds]
        strike::check_reference $reference $struck [strike::order_text $order]
        lassign [strike::probes $setup $list $reference] probes copies
        set stop [strike::boundary $reference [expr {$struck + $after + $spare + 1}]]

        set index 0
        foreach row [dict get $list rows] {
            incr index
            lassign [strike::place $setup $list $reference $row] net time
            set node [lindex [dict get $row nodes] 0]
            set checked_in [strike::is_checked_in $list $view $node]
            set step 0
            set result [strike::bisect peak {
                set amplitude [strike::amplitude_of_peak $peak]
                set run [dict create title "$node [dict get $row phase] [dict get $row direction],\
                    [strike::order_text $order], peak [format %.4g $peak] A" \
                    order $order holds $holds stop $stop \
                    strikes [list [list $net [dict get $row direction] $amplitude $time]]]
                set record [strike::run setup $list sweep_[join $order {}]_${index}_[incr step] $run]
                set reasons [strike::judge $reference $record $struck $time $checked_in $probes $copies]
                expr {[llength $reasons] > 0}
            }]
            dict lappend results $index $result
        }
    }
    strike::check_runs $list $setup
    return [dict create results $results runs [dict get $setup runs]]
}

# STUDY DOCUMENT
proc strike::study_document {list corners results command} {
    variable rise
    variable fall
    variable step
    variable fine_step
    variable fine_window
    variable sweep_steps
    variable sweep_low
    variable sweep_high
    variable early
    variable late
    variable load
    variable after
    set cell [dict get $list cell]
    set factor [strike::peak_factor $rise $fall]
    set nodes {}
    foreach row [dict get $list rows] {
        set node [lindex [dict get $row nodes] 0]
        if {$node ni $nodes} {
            lappend nodes $node
        }
    }
    set resolution [expr {100 * (pow($sweep_high / $sweep_low, 1.0 / (1 << $sweep_steps)) - 1)}]

    set lines [list ".. Generated by seu/strike.tcl from [dict get $list path] ($command). Do not edit." ""]
    lappend lines "Strike study" "============" ""
    lappend lines "$cell is the unhardened C-element with staticizer. Its critical charges are\
        the reference that the DD cells are compared with. We strike [join $nodes { and }] on the\
        netlist that signoff extract writes, at the typical and slow corners." ""
    lappend lines "Method" "------" ""
    lappend lines "- The cell runs in a closed four-phase handshake. Ideal sources answer each\
        change of the output after [strike::picoseconds $early] ps on one input and\
        [strike::picoseconds $late] ps on the other, and every strike is run once with each\
        input leading. The output carries [format %g [expr {$load * 1e15}]] fF."
    lappend lines "- A strike is the current I0 (exp(-t/tf) - exp(-t/tr)) with tr =\
        [strike::picoseconds $rise] ps and tf = [strike::picoseconds $fall] ps. Its charge is\
        I0 (tf - tr) and its peak [format %.4f $factor] I0. It lands in the middle of a phase in\
        which the node holds its value, and pulls a high node down and a low node up."
    lappend lines "- A strike passes when the environment completes $after more handshakes with\
        the tokens of the undisturbed run and every net is back on the undisturbed trajectory\
        at the end of the next handshake. Transients use a [strike::picoseconds $step] ps\
        maximum step, and [strike::picoseconds $fine_step] ps over the first\
        [strike::picoseconds $fine_window] ps of each pulse."
    lappend lines "- The peak is bisected $sweep_steps times, geometrically, between\
        [format %g [expr {$sweep_low * 1e6}]] uA and [format %g [expr {$sweep_high * 1e3}]] mA,\
        which resolves it to [format %.2f $resolution] %. The table gives the least peak seen to\
        fail over both input orders, and its charge." ""
    lappend lines "The phases are those of one handshake: inputs rising (the inputs disagree and\
        the gate holds), outputs rising, outputs high, inputs falling, outputs falling and\
        outputs low." ""
    lappend lines "Results" "-------" ""

    set header {node phase direction corner {critical charge (fC)} {peak (uA)}}
    set rows {}
    foreach corner $corners {
        set index 0
        foreach row [dict get $list rows] {
            incr index
            set peak [strike::least_critical [dict get $results $corner $index]]
            if {$peak eq ""} {
                set charge "above [strike::charge_figure [strike::charge_of_amplitude [strike::amplitude_of_peak $sweep_high]]]"
                set current "above [format %.0f [expr {$sweep_high * 1e6}]]"
            } else {
                set charge [strike::charge_figure [strike::charge_of_amplitude [strike::amplitude_of_peak $peak]]]
                set current [format %.1f [expr {$peak * 1e6}]]
            }
            lappend rows [list [lindex [dict get $row nodes] 0] [string map {_ { }} [dict get $row phase]] \
                [dict get $row direction] $corner $charge $current]
        }
    }
    lappend lines {*}[strike::rst_table $header $rows]
    return [join $lines \n]\n
}

proc strike::picoseconds {time} {
    return [format %g [expr {$time * 1e12}]]
}

proc strike::charge_figure {charge} {
    return [format %.1f [expr {$charge * 1e15}]]
}

# A simple reStructuredText table; a leading underscore would read as a
# reference, so cells are escaped.
proc strike::rst_table {header rows} {
    set all [concat [list $header] $rows]
    set all [lmap row $all {lmap cell $row {regsub {^_} $cell {\\_}}}]
    set widths {}
    foreach column [lindex $all 0] {
        lappend widths 0
    }
    foreach row $all {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    set index 0
    foreach row $all {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
        if {[incr index] == 1} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return $lines
}
