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
    variable pair_settle 8e-9        ;# held input waits this long after the second strike
    variable pair_check 1e-9         ;# levels compared this long before the held input moves
    variable sweep_steps 12
    variable sweep_low 1e-6          ;# peak (A)
    variable sweep_high 10e-3
    variable phases {inputs_rising outputs_rising outputs_high inputs_falling outputs_falling outputs_low}
    variable edges {leading_rise trailing_rise outputs_rise leading_fall trailing_fall outputs_fall}   ;# each starts the phase of the same place
    variable channel_phases {evaluate valid acknowledged neutral idle}
    variable channel_struck 1        ;# handshake of a channel list that takes the strike
    variable channel_spare 2         ;# handshakes that a struck run may fall behind the reference
    variable channel_bound 2.5e-9    ;# simulated time per token in a channel reference run
    variable driver {0.74e-6 1.12e-6}   ;# nMOS and pMOS width of each reset copy's driver
    # A channel run steps 2 ps over the first 50 ps of a pulse, past its peak
    # at 34 ps. On the schematic at tt this kept every net within 15 mV of a
    # run at 1 ps over 100 ps, with 37 % fewer time points.
    variable channel_fine_step 2e-12
    variable channel_fine_window 50e-12
}

source [file join [file dirname [file dirname [file normalize [info script]]]] spice ngspice.tcl]
foreach part {strike_lists strike_decks strike_judge strike_study} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

# BENCH
# setup holds header, netlist, dir, seed and corner, and vdd to check the
# header by.
proc strike::prepare {list setup} {
    foreach key {header netlist dir} {
        dict set setup $key [file normalize [dict get $setup $key]]
    }
    set header [spice::read_header [dict get $setup header]]
    set vdd [dict get $header vdd]
    if {[dict exists $setup vdd] && abs([dict get $setup vdd] - $vdd) > 1e-9} {
        error "the header sets vdd=$vdd, the corner [dict get $setup vdd]"
    }
    dict set setup vdd $vdd
    dict set setup osdi [dict get $header osdi]
    dict set setup header_seed [dict get $header seed]

    set cells [spice::read_netlist [dict get $setup netlist]]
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
    spice::simulate [file join $dir $name.cir] [dict get $deck text]
    set waves [spice::read_waves $wave [dict get $deck probes] [dict get $run stop]]
    set inputs [lmap input [dict get $run order] {string cat v(in_ [string tolower $input] )}]
    set record [strike::analyse $waves $inputs [expr {[dict get $setup vdd] / 2.0}]]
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

# Reference run of one input order, its probes, and the stop time of the
# struck runs, which take handshakes up to $last and the ones after it
proc strike::order_reference {setupName list order last} {
    upvar 1 $setupName setup
    variable after
    variable spare
    set holds [strike::normal_holds $order]
    set reference [strike::reference_run setup $list reference_[join $order {}] $order \
        [strike::reference_stop 0] $holds]
    strike::check_reference $reference $last [strike::order_text $order]
    lassign [strike::probes $setup $list $reference] probes copies
    set stop [strike::boundary $reference [expr {$last + $after + $spare + 1}]]
    return [dict create holds $holds reference $reference probes $probes copies $copies stop $stop]
}

# One line for each struck run, counting the misses
proc strike::verdict {linesName missesName text reasons} {
    upvar 1 $linesName lines $missesName misses
    if {[llength $reasons] > 0} {
        incr misses
        lappend lines "# miss $text: [join $reasons {; }]"
    } else {
        lappend lines "# pass $text"
    }
}

# Runs every row of a strike list in both input orders at one charge.
proc strike::strike_list {list setup} {
    variable charge
    variable struck
    set setup [strike::prepare $list $setup]
    set view [dict get $setup view]
    set amplitude [strike::amplitude_of_charge $charge]
    set lines {}
    set misses 0
    set strikes 0

    foreach order [strike::orders $list] {
        set ordered [strike::order_reference setup $list $order $struck]
        dict with ordered {}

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
            strike::verdict lines misses $text $reasons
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
# until pair_settle after the second strike, while both checked-in copies are
# struck the list's gap apart.
proc strike::pair_list {list setup} {
    variable charge
    variable go
    variable pair_first
    variable pair_settle
    variable pair_check
    variable after
    variable spare
    set setup [strike::prepare $list $setup]
    set view [dict get $setup view]
    set amplitude [strike::amplitude_of_charge $charge]
    set order [lindex [strike::orders $list] 0]
    lassign $order leading trailing
    set gap [dict get $list gap]
    set hold [expr {$pair_first + $gap + $pair_settle}]
    set release [expr {$go + $hold}]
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
            [strike::reference_stop $hold] $holds]
        set first [expr {$go + $pair_first}]
        set times [list $first [expr {$first + $gap}]]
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
        strike::verdict lines misses $text $reasons
    }
    strike::check_runs $list $setup
    lappend lines "misses = $misses" "runs = [dict get $setup runs]"
    return $lines
}

# WINDOWS
# Each row strikes a checked-in node at its delays after one edge of the
# handshake, with every pulse of the list, in both input orders. A node may
# be in the middle of its own transition there, so the direction follows its
# level in the reference at the strike time.
proc strike::window_list {list setup} {
    variable struck
    set setup [strike::prepare $list $setup]
    set view [dict get $setup view]
    set lines {}
    set misses 0
    set strikes 0

    foreach order [strike::orders $list] {
        set ordered [strike::order_reference setup $list $order [expr {$struck + 1}]]
        dict with ordered {}
        set starts [strike::edge_times $reference $struck]

        set index 0
        foreach row [dict get $list rows] {
            set node [lindex [dict get $row nodes] 0]
            set net [strike::net_name $view $node]
            set probe v([dict get $reference top $net])
            foreach delay [dict get $row delays] {
                set time [expr {[dict get $starts [dict get $row edge]] + $delay}]
                set direction [expr {[strike::level_at $reference $probe $time] ? "down" : "up"}]
                strike::check_junction $view $node $direction [dict get $row where]
                set number [strike::handshake_at $reference $time]
                foreach pulse [dict get $list pulses] {
                    lassign $pulse charge rise fall
                    set amplitude [strike::amplitude_of_charge $charge $rise $fall]
                    set what "$node [dict get $row edge] +[strike::picoseconds $delay] ps $direction\
                        [strike::pulse_text $pulse]"
                    set run [dict create title "$what, [strike::order_text $order]" order $order \
                        holds $holds stop $stop strikes [list [list $net $direction $amplitude $time $rise $fall]]]
                    set record [strike::run setup $list window_[join $order {}]_[incr index] $run]
                    incr strikes
                    set reasons [strike::judge $reference $record $number $time 1 $probes $copies]
                    set text "$what [dict get $setup corner] [strike::order_text $order]\
                        at [format %.4g [expr {$time * 1e9}]] ns"
                    strike::verdict lines misses $text $reasons
                }
            }
        }
    }
    strike::check_runs $list $setup
    lappend lines "misses = $misses" "runs = [dict get $setup runs]" "strikes = $strikes"
    return $lines
}

# Times of the edges of handshake $number in a clean run, each the start of
# a phase window
proc strike::edge_times {record number} {
    variable phases
    variable edges
    set windows [strike::phase_windows $record $number]
    set times [dict create]
    foreach edge $edges phase $phases {
        dict set times $edge [lindex [dict get $windows $phase] 0]
    }
    return $times
}

proc strike::pulse_text {pulse} {
    lassign $pulse charge rise fall
    return "[strike::charge_text $charge] [format %.3g [expr {$rise * 1e12}]]/[format %.3g [expr {$fall * 1e12}]] ps"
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

proc strike::sweep_list {list setup} {
    variable struck
    set setup [strike::prepare $list $setup]
    set view [dict get $setup view]
    set results [dict create]

    foreach order [strike::orders $list] {
        set ordered [strike::order_reference setup $list $order $struck]
        dict with ordered {}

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

# CHANNEL STRIKES
# Every row of a channel list is struck in the same handshake, in one deck
# after the reference run. Each run stops once the environment is done, or
# at the returned time, which leaves it channel_spare handshakes behind the
# reference.
proc strike::channel_reference {setupName list} {
    upvar 1 $setupName setup
    variable go
    variable channel_bound
    variable channel_spare
    set dir [dict get $setup dir]
    set tokens [dict get $list tokens]
    set stop [expr {$go + ([llength $tokens] + 1) * $channel_bound}]
    set wave [file join $dir reference.txt]
    set run [dict create title reference strikes {} stop $stop wave $wave]
    set records [strike::channel_runs setup $list [list $run] reference]
    set reference [lindex $records 0]

    set count [llength [dict get $reference boundaries]]
    if {$count != [llength $tokens]} {
        error "the reference began $count handshakes, [llength $tokens] expected"
    }
    set received [lmap token [dict get $reference tokens] {lindex $token 2}]
    if {$received ne $tokens} {
        error "the reference sink took \"[join $received { }]\", the source sent \"[join $tokens { }]\""
    }
    set last [strike::channel_end $reference $count]
    set length [expr {[lindex [dict get $reference boundaries] 1] - [lindex [dict get $reference boundaries] 0]}]
    return [list $reference [expr {$last + $channel_spare * $length}]]
}

# Runs one deck and reads every run's waves, counting the runs
proc strike::channel_runs {setupName list runs name} {
    upvar 1 $setupName setup
    set view [dict get $setup view]
    foreach run $runs {
        file delete [dict get $run wave]
    }
    set deck [strike::channel_deck $setup $list $view $runs]
    dict incr setup runs [llength $runs]
    spice::simulate [file join [dict get $setup dir] $name.cir] [dict get $deck text] [llength $runs]
    set half [expr {[dict get $setup vdd] / 2.0}]
    set records {}
    foreach run $runs {
        set waves [spice::read_waves [dict get $run wave] [dict get $deck probes]]
        set record [strike::analyse_channel $waves $half]
        if {[dict get $record stop] < [dict get $run stop] * (1 - 1e-6)
                && ![strike::level_at $record v(done) [dict get $record stop]]} {
            error "[dict get $run wave]: the run ends at [dict get $record stop] s, before it is done\
                or reaches [dict get $run stop] s"
        }
        dict set record top [dict get $deck top]
        lappend records $record
    }
    return $records
}

proc strike::channel_list {list setup} {
    variable charge
    variable channel_struck
    set setup [strike::prepare $list $setup]
    set view [dict get $setup view]
    set amplitude [strike::amplitude_of_charge $charge]
    lassign [strike::channel_reference setup $list] reference stop
    set top [dict get $reference top]
    set probes {}
    foreach net [dict get $view nets] {
        lappend probes $net v([dict get $top $net])
    }
    set windows [strike::channel_windows $reference $channel_struck]

    set runs {}
    set rows {}
    set index 0
    foreach row [dict get $list rows] {
        incr index
        set node [lindex [dict get $row nodes] 0]
        set net [strike::net_name $view $node]
        lassign [dict get $windows [dict get $row phase]] from to
        set time [expr {($from + $to) / 2.0}]
        strike::check_holds $reference v([dict get $top $net]) $from $to $row $node
        set direction [dict get $row direction]
        lappend runs [dict create title "$node [dict get $row phase] $direction" stop $stop \
            wave [file join [dict get $setup dir] strike_$index.txt] \
            strikes [list [list $net $direction $amplitude $time]]]
        lappend rows [list $row $node $time]
    }
    set records [strike::channel_runs setup $list $runs strikes]

    set lines {}
    set misses 0
    foreach record $records item $rows {
        lassign $item row node time
        set copies {}
        foreach checker [dict get $list checkers] {
            if {[strike::net_name $view $node] in [lmap name [lrange $checker 0 1] {strike::net_name $view $name}]} {
                foreach copy [lrange $checker 2 3] {
                    lappend copies $copy v([dict get $top [strike::net_name $view $copy]])
                }
            }
        }
        set reasons [strike::judge_channel $reference $record $channel_struck $time $probes $copies]
        set text "$node [dict get $row phase] [dict get $row direction] [strike::charge_text $charge]\
            [dict get $setup corner] at [format %.4g [expr {$time * 1e9}]] ns"
        strike::verdict lines misses $text $reasons
    }
    strike::check_runs $list $setup
    lappend lines "misses = $misses" "runs = [dict get $setup runs]" "strikes = [llength $runs]"
    return $lines
}
