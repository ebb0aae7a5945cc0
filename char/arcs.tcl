namespace eval char {}

# ARCS FILE READER
# cells/NAME/arcs.tcl is read in a safe interpreter that knows only the
# commands below, so a garbled file stops with an error.
proc char::read_arcs {path} {
    set text [spice::read_file $path "no arcs file $path"]

    variable spec
    set spec [dict create path $path arcs {} pins {} leakage {} liberty {} sequences {} \
        slews {0.01 0.05 0.2 0.5 1.0} loads {0.001 0.005 0.02 0.05 0.1} \
        settle 2.0 settle_per_pf 0 settle_by_corner {} pause_by_corner {} max_step_by_corner {} \
        window 4.0 pull 100e3 leakage_wait 2.0]

    set child [interp create -safe]
    foreach command [$child eval {info commands}] {
        $child hide $command
    }
    foreach command {cell inputs output outputs pairs settle pause max_step window slews loads runs
                     pull statetable function three_state sequence arc pin leakage leakage_wait
                     off_state} {
        $child alias $command char::arcs_$command
    }
    set status [catch {$child invokehidden eval $text} message]
    interp delete $child
    if {$status} {
        error "$path: $message"
    }
    foreach key {cell inputs outputs runs} {
        if {![dict exists $spec $key]} {
            error "$path: no $key given"
        }
    }
    foreach key {settle pause max_step} {
        set lists [expr {[dict exists $spec ${key}_by_corner] ? [dict get $spec ${key}_by_corner] : {}}]
        dict for {corner values} $lists {
            if {[llength $values] != [llength [dict get $spec loads]]} {
                error "$path: $key at $corner gives [llength $values] values for [llength [dict get $spec loads]] loads"
            }
        }
    }
    if {[llength [dict get $spec arcs]] == 0} {
        error "$path: no arc given"
    }
    return $spec
}

proc char::arcs_number {name value} {
    if {![spice::is_number $value] || $value <= 0} {
        error "$name must be a positive number, not \"$value\""
    }
}

proc char::arcs_cell {name} {
    variable spec
    if {[dict exists $spec cell]} {
        error "cell given twice"
    }
    dict set spec cell $name
}

proc char::arcs_inputs {args} {
    variable spec
    dict set spec inputs $args
}

proc char::arcs_output {name} {
    arcs_outputs $name
}

proc char::arcs_outputs {args} {
    variable spec
    dict set spec outputs $args
}

# Duplicated inputs that switch together, as signoff's legal pairs do
proc char::arcs_pairs {args} {
    variable spec
    foreach pair $args {
        if {[llength $pair] != 2} {
            error "a pair names two inputs, not \"$pair\""
        }
        foreach name $pair {
            if {$name ni [dict get $spec inputs]} {
                error "$name is not an input"
            }
        }
    }
    dict set spec pairs $args
}

foreach key {window pull leakage_wait} {
    proc char::arcs_$key {value} [string map [list KEY $key] {
        variable spec
        arcs_number KEY $value
        dict set spec KEY $value
    }]
}

# Waits after a vector (settle), and after a step of a sequence that nothing
# measures or an input pin's toggle (pause, settle unless given), in ns. Either
# a base and ns per pF of the run's load for every corner, or a corner's name
# and one wait for each table load.
foreach key {settle pause} {
    proc char::arcs_$key {first {second 0}} [string map [list KEY $key] {
        variable spec
        if {![spice::is_number $first]} {
            if {![regexp {^[a-z][a-z0-9_]*$} $first]} {
                error "\"$first\" is neither a wait nor a corner name"
            }
            foreach value $second {
                arcs_number KEY $value
            }
            if {[llength $second] == 0} {
                error "KEY at $first gives no waits"
            }
            dict set spec KEY_by_corner $first $second
            return
        }
        arcs_number KEY $first
        if {![spice::is_number $second] || $second < 0} {
            error "KEY per pF must be zero or a positive number, not \"$second\""
        }
        dict set spec KEY $first
        dict set spec KEY_per_pf $second
    }]
}

# Maximum time step of the runs that measure arcs, in ps: a corner's name and
# one step for each table load. A corner or a cell that gives none runs at
# char::max_step, which is also the largest step allowed.
proc char::arcs_max_step {corner values} {
    variable spec
    variable max_step
    if {![regexp {^[a-z][a-z0-9_]*$} $corner]} {
        error "\"$corner\" is not a corner name"
    }
    if {[llength $values] == 0} {
        error "max_step at $corner gives no steps"
    }
    foreach value $values {
        arcs_number max_step $value
        if {$value * 1e-12 > $max_step * (1 + 1e-9)} {
            error "max_step $value ps at $corner is over the largest, [format %g [expr {$max_step * 1e12}]] ps"
        }
    }
    if {[dict exists $spec max_step_by_corner $corner]} {
        error "max_step at $corner given twice"
    }
    dict set spec max_step_by_corner $corner $values
}

proc char::arcs_slews {values} {
    variable spec
    foreach value $values {
        arcs_number slew $value
    }
    dict set spec slews $values
}

proc char::arcs_loads {values} {
    variable spec
    foreach value $values {
        arcs_number load $value
    }
    dict set spec loads $values
}

proc char::arcs_runs {count} {
    variable spec
    if {![string is integer -strict $count] || $count <= 0} {
        error "runs must be a positive whole number, not \"$count\""
    }
    dict set spec runs $count
}

# Rows are written as Liberty has them: inputs : nodes now : nodes next
proc char::arcs_statetable {inputs nodes rows} {
    variable spec
    if {[llength $inputs] == 0 || [llength $nodes] == 0} {
        error "a statetable names its inputs and at least one node"
    }
    foreach row $rows {
        set fields [split $row :]
        if {[llength $fields] != 3} {
            error "statetable row \"$row\" is not inputs : nodes : next nodes"
        }
        lassign $fields now current next
        foreach field [list $now $current $next] count [list [llength $inputs] [llength $nodes] [llength $nodes]] \
                allowed {{L H - R F ~R ~F} {L H - X} {L H - N X}} {
            if {[llength $field] != $count} {
                error "statetable row \"$row\" has [llength $field] values where $count are needed"
            }
            foreach value $field {
                if {$value ni $allowed} {
                    error "statetable row \"$row\": \"$value\" is not one of $allowed"
                }
            }
        }
    }
    dict set spec liberty statetable [list $inputs $nodes $rows]
}

proc char::arcs_output_pin {pin} {
    variable spec
    if {![dict exists $spec outputs] || $pin ni [dict get $spec outputs]} {
        error "$pin is not an output"
    }
}

proc char::arcs_function {pin expression} {
    variable spec
    arcs_output_pin $pin
    dict set spec liberty function $pin $expression
}

proc char::arcs_three_state {pin expression} {
    variable spec
    arcs_output_pin $pin
    dict set spec liberty three_state $pin $expression
}

# Vectors are written as NAME=0 or NAME=1 words. Each later vector repeats
# only what changes.
proc char::arcs_vectors {vectors} {
    variable spec
    set inputs [dict get $spec inputs]
    set state [dict create]
    set result {}
    foreach vector $vectors {
        foreach word $vector {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([01])$} $word -> name value]} {
                error "\"$word\" is not an input setting such as A=1"
            }
            if {$name ni $inputs} {
                error "$name is not an input"
            }
            dict set state $name $value
        }
        lappend result $state
    }
    foreach name $inputs {
        if {![dict exists [lindex $result 0] $name]} {
            error "the first vector does not set $name"
        }
    }
    return $result
}

# The related pin must be the only input that moves in the last vector, or
# move together with its pair
proc char::arcs_edge_pins {sequence} {
    if {[llength $sequence] < 2} {
        error "a sequence needs a start vector and the measured edge"
    }
    set before [lindex $sequence end-1]
    set after [lindex $sequence end]
    set moved {}
    dict for {name value} $after {
        if {[dict get $before $name] != $value} {
            lappend moved $name
        }
    }
    if {[llength $moved] == 0} {
        error "the last vector moves no input"
    }
    return $moved
}

proc char::arcs_moves_only {moved related} {
    variable spec
    if {$moved eq [list $related]} {
        return 1
    }
    set pairs [expr {[dict exists $spec pairs] ? [dict get $spec pairs] : {}}]
    foreach pair $pairs {
        if {$related in $pair && [lsort $moved] eq [lsort $pair]} {
            return 1
        }
    }
    return 0
}

# A named sequence of steps, one a line: a label (- for none), the inputs
# that change and, where the step settles sooner than the slowest, its share
# of the wait. Arcs measure their edges at labelled steps, and one run of the
# whole sequence serves every arc that it names.
proc char::arcs_sequence {name start steps} {
    variable spec
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "\"$name\" is not a sequence name"
    }
    if {[dict exists $spec sequences $name]} {
        error "sequence $name given twice"
    }
    set vectors [list $start]
    set labels [list -]
    set factors [list 1]
    foreach line [split $steps \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set label [lindex $line 0]
        if {$label ne "-" && ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $label]} {
            error "sequence $name: \"$label\" is not a step label"
        }
        if {$label ne "-" && $label in $labels} {
            error "sequence $name: step $label given twice"
        }
        set words [lrange $line 1 end]
        set factor 1
        if {[spice::is_number [lindex $words end]]} {
            set factor [lindex $words end]
            set words [lrange $words 0 end-1]
            arcs_number "step $label's share of the wait" $factor
        }
        if {[llength $words] == 0} {
            error "sequence $name: step $label changes no input"
        }
        lappend labels $label
        lappend vectors $words
        lappend factors $factor
    }
    if {[llength $vectors] < 2} {
        error "sequence $name has no steps"
    }
    set states [arcs_vectors $vectors]
    for {set k 1} {$k < [llength $states]} {incr k} {
        if {[catch {arcs_edge_pins [lrange $states [expr {$k - 1}] $k]}]} {
            error "sequence $name: step [lindex $labels $k] moves no input"
        }
    }
    dict set spec sequences $name [dict create states $states labels $labels factors $factors]
}

# An edge measured at a step of a sequence: {edge states name index}, where
# states run up to the step
proc char::arcs_step_edge {related edge name label} {
    variable spec
    if {![dict exists $spec sequences $name]} {
        error "no sequence $name before the arc that names it"
    }
    set labels [dict get $spec sequences $name labels]
    set index [lsearch -exact $labels $label]
    if {$label eq "-" || $index < 0} {
        error "sequence $name has no step $label"
    }
    set states [lrange [dict get $spec sequences $name states] 0 $index]
    set moved [arcs_edge_pins [lrange $states end-1 end]]
    if {![arcs_moves_only $moved $related]} {
        error "step $label of $name must move $related alone or with its pair, not \"$moved\""
    }
    return [list $edge $states $name $index]
}

proc char::arcs_arc {related pin type sense args} {
    variable spec
    arcs_output_pin $pin
    if {$type ni {combinational three_state_enable three_state_disable}} {
        error "unknown timing type $type"
    }
    if {$sense ni {positive_unate negative_unate non_unate}} {
        error "unknown timing sense $sense"
    }
    set window [dict get $spec window]
    if {[lindex $args 0] eq "-window"} {
        arcs_number window [lindex $args 1]
        set window [lindex $args 1]
        set args [lrange $args 2 end]
    }
    if {[llength $args] != 1} {
        error "arc $related $pin: expected one body of edges"
    }
    set body [lindex $args 0]
    set edges {}
    foreach line [split $body \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set edge [lindex $line 0]
        if {$edge ni {rise fall}} {
            error "arc $related $pin: output edge must be rise or fall, not \"$edge\""
        }
        set words [lrange $line 1 end]
        if {[llength $words] == 2 && [string first = [lindex $words 0]] < 0} {
            if {$type ne "combinational"} {
                error "arc $related $pin: only a combinational arc can be measured on a sequence"
            }
            if {[catch {arcs_step_edge $related $edge {*}$words} entry]} {
                error "arc $related $pin: $entry"
            }
            lappend edges $entry
            continue
        }
        set sequence [arcs_vectors $words]
        set moved [arcs_edge_pins $sequence]
        if {![arcs_moves_only $moved $related]} {
            error "arc $related $pin: the measured edge must move $related alone or with its pair, not \"$moved\""
        }
        lappend edges [list $edge $sequence]
    }
    if {[llength $edges] == 0} {
        error "arc $related $pin: no edges"
    }
    dict lappend spec arcs [dict create related $related pin $pin type $type \
        sense $sense window $window edges $edges]
}

# One input, or both copies of a legal pair that toggle together
proc char::arcs_pin {names args} {
    variable spec
    set sequence [arcs_vectors $args]
    if {[llength $names] == 0} {
        error "pin names no input"
    }
    if {[llength $names] > 1 && ![arcs_moves_only $names [lindex $names 0]]} {
        error "pins \"$names\" are not a legal pair"
    }
    foreach name $names {
        if {[dict get [lindex $sequence end] $name] != 0} {
            error "pin $name must start low"
        }
    }
    dict lappend spec pins [dict create pin $names sequence $sequence]
}

proc char::arcs_leakage {when args} {
    variable spec
    dict lappend spec leakage [dict create when $when sequence [arcs_vectors $args]]
}

# Inputs that turn a three-state output off, for its capacitance
proc char::arcs_off_state {args} {
    variable spec
    dict set spec off_state [arcs_vectors $args]
}
