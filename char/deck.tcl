namespace eval char {
    variable fast_edge 50e-12   ;# full ramp of the vectors that lead up to the measured edge
    variable wait_from 0.75     ;# share of a measured step's ramp after which its wait starts
    variable max_step 10e-12    ;# maximum time step of a run, unless arcs.tcl gives a smaller one
    variable steps_per_edge 8   ;# least count of maximum steps in a measured 20 % to 80 % edge
}

# CORNERS
# Reads the [[corner]] tables of a signoff limits file. Only the keys that a
# corner needs are read; any other line inside a corner table is an error.
proc char::read_corners {path} {
    set lines [split [spice::read_file $path "no limits file $path"] \n]
    set corners {}
    set current {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set current [dict create]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: cannot read \"$line\""
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
            set value {}
            foreach item [split $items ,] {
                set item [string trim $item]
                if {![regexp {^"([^"]*)"$} $item -> text]} {
                    error "$path:$number: cannot read list item \"$item\""
                }
                lappend value $text
            }
        } elseif {![spice::is_number $value]} {
            error "$path:$number: cannot read value \"$value\""
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend corners $current
    }
    foreach corner $corners {
        foreach key {name process vdd temp res cap hbt} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
    }
    return $corners
}

# The kit's ngspice folder, with models/ and osdi/
proc char::kit_folder {} {
    global env
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
}

proc char::model_header {corner} {
    set models [file join [kit_folder] models]
    set process [dict get $corner process]
    set diode [expr {$process in {tt ss ff} ? $process : "tt"}]
    set lines [list "* models at [dict get $corner name]"]
    lappend lines ".lib $models/cornerMOSlv.lib mos_$process"
    lappend lines ".lib $models/cornerMOShv.lib mos_$process"
    lappend lines ".lib $models/cornerRES.lib res_[dict get $corner res]"
    lappend lines ".lib $models/cornerCAP.lib cap_[dict get $corner cap]"
    lappend lines ".lib $models/cornerHBT.lib hbt_[dict get $corner hbt]"
    lappend lines ".lib $models/cornerDIO.lib dio_$diode"
    lappend lines ".include $models/sg13g2_bondpad.lib"
    lappend lines ".option seed=1"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    return [join $lines \n]
}

# SOURCES
# Times of a sequence: vector k (k >= 1) starts moving at k * settle. Vectors
# from ramp_from on (by default the last, the measured edge) move with a full
# ramp of ramp seconds, the others with the fast edge.
proc char::pwl_points {sequence name vdd settle ramp {ramp_from ""}} {
    variable fast_edge
    set value [dict get [lindex $sequence 0] $name]
    set points [list 0 [expr {$value * $vdd}]]
    set last [expr {[llength $sequence] - 1}]
    if {$ramp_from eq ""} {
        set ramp_from $last
    }
    for {set k 1} {$k <= $last} {incr k} {
        set next [dict get [lindex $sequence $k] $name]
        if {$next != $value} {
            set start [expr {$k * $settle}]
            set edge [expr {$k >= $ramp_from ? $ramp : $fast_edge}]
            lappend points $start [expr {$value * $vdd}] [expr {$start + $edge}] [expr {$next * $vdd}]
            set value $next
        }
    }
    return $points
}

# Step times of one run through a named sequence, as {start edge end} for
# each vector after the first. A step that an arc measures moves with the
# full ramp and waits settle from three quarters of it, because its outputs
# follow the input's middle and a slow ramp needs less after its end; the
# next step never starts before the ramp ends. Any other step moves with the
# fast edge and then waits pause. Either wait is scaled by the step's factor.
# The run opens with a pause. Step ends fall on whole picoseconds, so that the
# deck's stop time is exactly the last of them.
proc char::step_times {count measured ramp settle pause {factors {}}} {
    variable fast_edge
    variable wait_from
    set time [expr {ceil($pause * 1e12 - 1e-6) / 1e12}]
    set steps {}
    for {set k 1} {$k < $count} {incr k} {
        set factor [expr {$k < [llength $factors] ? [lindex $factors $k] : 1}]
        if {$k in $measured} {
            set edge $ramp
            set length [expr {max($edge, $wait_from * $edge + $settle * $factor)}]
        } else {
            set edge $fast_edge
            set length [expr {$edge + $pause * $factor}]
        }
        set end [expr {ceil(($time + $length) * 1e12 - 1e-6) / 1e12}]
        lappend steps [list $time $edge $end]
        set time $end
    }
    return $steps
}

proc char::pwl_steps {sequence name vdd steps} {
    if {[llength $steps] != [llength $sequence] - 1} {
        error "[llength $steps] step times for [llength $sequence] vectors"
    }
    set value [dict get [lindex $sequence 0] $name]
    set points [list 0 [expr {$value * $vdd}]]
    foreach vector [lrange $sequence 1 end] step $steps {
        lassign $step start edge
        set next [dict get $vector $name]
        if {$next != $value} {
            lappend points $start [expr {$value * $vdd}] [expr {$start + $edge}] [expr {$next * $vdd}]
            set value $next
        }
    }
    return $points
}

# The value that a corner's list of key gives for a table load in pF
proc char::load_value {spec key load corner} {
    set index [lsearch -real [dict get $spec loads] $load]
    if {$index < 0} {
        error "$load pF is not a table load, so it has no $key at $corner"
    }
    return [lindex [dict get $spec ${key}_by_corner $corner] $index]
}

# Settle and pause in seconds for a table load in pF at a corner. A pause
# that the arcs file does not give is the settle.
proc char::wait_time {spec key load corner} {
    if {[dict exists $spec ${key}_by_corner $corner]} {
        return [expr {[load_value $spec $key $load $corner] * 1e-9}]
    }
    if {![dict exists $spec $key]} {
        error "no $key at $corner"
    }
    return [expr {([dict get $spec $key] + [dict get $spec ${key}_per_pf] * $load) * 1e-9}]
}

proc char::settle_time {spec load {corner ""}} {
    return [wait_time $spec settle $load $corner]
}

proc char::pause_time {spec load {corner ""}} {
    if {[dict exists $spec pause] || [dict exists $spec pause_by_corner $corner]} {
        return [wait_time $spec pause $load $corner]
    }
    return [settle_time $spec $load $corner]
}

# Maximum time step in seconds of a run at a table load in pF and a corner
proc char::step_time {spec load corner} {
    variable max_step
    if {![dict exists $spec max_step_by_corner $corner]} {
        return $max_step
    }
    return [expr {[load_value $spec max_step $load $corner] * 1e-12}]
}

# A measured output edge must span steps_per_edge maximum steps of its run
# from 20 % to 80 %, so that the step does not lengthen it
proc char::check_edge_steps {transition step} {
    variable steps_per_edge
    foreach value [list $transition $step] {
        if {![string is double -strict $value] || $value <= 0} {
            error "\"$value\" is not a positive time"
        }
    }
    if {$transition < $steps_per_edge * $step * (1 - 1e-9)} {
        error [format "the output's 20 %% to 80 %% edge takes %.2f ps, under %d steps of %g ps; give a max_step of at most %.2f ps at this load in arcs.tcl" \
            [expr {$transition * 1e12}] $steps_per_edge [expr {$step * 1e12}] [expr {$transition / $steps_per_edge * 1e12}]]
    }
}

proc char::format_points {points} {
    set words {}
    foreach value $points {
        lappend words [format %.9g $value]
    }
    return [join $words " "]
}

proc char::subckt_ports {netlist cell} {
    set cells [spice::read_netlist $netlist]
    if {![dict exists $cells $cell]} {
        error "$netlist holds no subcircuit $cell"
    }
    return [string tolower [dict get $cells $cell ports]]
}

proc char::run_ramp_from {run} {
    return [expr {[dict exists $run ramp_from] ? [dict get $run ramp_from] : ""}]
}

proc char::run_points {run name vdd} {
    if {[dict exists $run steps]} {
        return [pwl_steps [dict get $run sequence] $name $vdd [dict get $run steps]]
    }
    return [pwl_points [dict get $run sequence] $name $vdd [dict get $run settle] [dict get $run ramp] [run_ramp_from $run]]
}

# One deck, many runs. Each run is a dict of: sequence, settle, ramp, stop,
# load, file (and ramp_from), or of sequence, steps, stop, load and file for
# a run through a named sequence, and may give its maximum time step as step
# (max_step if not). The sources are set for every run with
# alter. Options: pull {ohms rail} puts a resistor from the output to a rail;
# hold {rail release} holds the output at a rail through 1 mS until release;
# drive {rise fall} drives the output from a source instead of a load;
# load names the output that these apply to (the first by default);
# every_output loads each output with the run's load.
proc char::write_deck {path title corner netlist cell spec runs {options {}}} {
    variable max_step
    set vdd [dict get $corner vdd]
    set ports [subckt_ports $netlist $cell]
    set outputs [lmap name [dict get $spec outputs] {string tolower $name}]
    set output [lindex $outputs 0]
    if {[dict exists $options load]} {
        set output [string tolower [dict get $options load]]
    }
    set inputs [dict get $spec inputs]
    set probes [lmap name $outputs {spice::voltage_probe $name}]
    foreach name $inputs {
        lappend probes [spice::voltage_probe $name]
    }
    lappend probes i(vvdd) i(vvss)
    foreach name $inputs {
        lappend probes i(v[string tolower $name])
    }

    set lines [list "* $title" [model_header $corner] ".include $netlist"]
    lappend lines "xdut $ports $cell"
    lappend lines "vvdd vdd 0 $vdd" "vvss vss 0 0"
    set first [lindex $runs 0]
    foreach name $inputs {
        set points [run_points $first $name $vdd]
        lappend lines "v[string tolower $name] [string tolower $name] 0 pwl([format_points $points])"
    }
    set every [expr {[dict exists $options every_output] && [dict get $options every_output]}]
    if {$every} {
        foreach name $outputs {
            lappend lines "cload_$name $name 0 [dict get $first load]"
        }
    } elseif {[dict exists $options drive]} {
        lassign [dict get $options drive] rise fall
        set edge 50e-12
        set points [list 0 0 $rise 0 [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}] 0]
        lappend lines "vout $output 0 pwl([format_points $points])"
        lappend probes i(vout)
    } else {
        lappend lines "cload $output 0 [dict get $first load]"
    }
    if {[dict exists $options pull]} {
        lassign [dict get $options pull] resistance rail
        lappend lines "rpull $output [expr {$rail ? "vdd" : "0"}] $resistance"
    }
    if {[dict exists $options hold]} {
        lassign [dict get $options hold] rail release
        set points [list 0 1e-3 [expr {$release - 50e-12}] 1e-3 $release 0]
        lappend lines "vhold hold 0 pwl([format_points $points])"
        lappend lines "bhold $output 0 i=v(hold)*(v($output)-[expr {$rail * $vdd}])"
    }
    lappend lines ".option method=gear reltol=1e-4"
    lappend lines {*}[spice::control_head [spice::osdi_folder [kit_folder]]] "set wr_singlescale" "set wr_vecnames"
    foreach run $runs {
        foreach name $inputs {
            set points [run_points $run $name $vdd]
            lappend lines "alter @v[string tolower $name]\[pwl\] = \[ [format_points $points] \]"
        }
        if {$every} {
            foreach name $outputs {
                lappend lines "alter cload_$name = [dict get $run load]"
            }
        } elseif {![dict exists $options drive]} {
            lappend lines "alter cload = [dict get $run load]"
        }
        set step [expr {[dict exists $run step] ? [dict get $run step] : $max_step}]
        lappend lines "tran 10p [format %.9g [dict get $run stop]] 0 [format %.9g $step]"
        lappend lines "wrdata [dict get $run file] [join $probes " "]"
        lappend lines "destroy all"
    }
    lappend lines "quit" ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# RUNNER
# Runs ngspice on every job with at most `workers` at once. A job is a dict of
# dir and deck. Any job whose ngspice fails or reports an error fails the lot.
proc char::run_jobs {jobs workers} {
    variable queue $jobs
    variable running 0
    variable failures {}
    variable done 0
    if {$workers < 1} {
        error "worker count must be at least 1"
    }
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $workers && [llength $queue] > 0} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            launch $job
        }
        vwait char::done
    }
    if {[llength $failures] > 0} {
        error "ngspice failed in [llength $failures] of [llength $jobs] jobs:\n[join $failures \n]"
    }
}

proc char::launch {job} {
    variable running
    set dir [dict get $job dir]
    set here [pwd]
    cd $dir

    # No .spiceinit is read (-n), neither the user's nor the one signoff names
    # in SPICE_USERINIT_DIR, because a numdgt there changes the precision of
    # the waveform files.
    set pipe [open "|ngspice -n -b [dict get $job deck] 2>@1" r]
    cd $here
    set log [open [file join $dir ngspice.log] w]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list char::finished $pipe $log $dir]
    incr running
}

proc char::finished {pipe log dir} {
    variable running
    variable failures
    variable done
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    close $log
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        lappend failures "$dir: $message"
    } elseif {[set problem [spice::log_problem [file join $dir ngspice.log]]] ne ""} {
        lappend failures "$dir: $problem"
    }
    incr running -1
    incr done
}
