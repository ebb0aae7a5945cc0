set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root spice ngspice.tcl]
source [file join $root char measure.tcl]
source [file join $root char arcs.tcl]
source [file join $root char deck.tcl]
source [file join $root char liberty.tcl]

namespace eval char {
    variable rail_band 0.02        ;# of VDD, outputs at the end of a step
    variable quiet_current 2e-6    ;# A, VDD and VSS over the last quiet_span of a step
    variable quiet_span 0.1e-9
    variable out build/char
    variable config signoff/rodup.toml
    variable limits signoff/rodup.limits.toml
    variable lef_folders {build/lef lef}
}

# PLAN
# Jobs of one cell at one corner: one deck for each measured edge of each
# arc and one for each named sequence (every table point in it), one for the
# input pins and one for the leakage states.
proc char::plan {spec corner netlist} {
    variable out
    variable fast_edge
    set cell [dict get $spec cell]
    set corner_name [dict get $corner name]
    set lightest [lindex [dict get $spec loads] 0]
    set settle [settle_time $spec $lightest $corner_name]
    set base [file join $out $cell $corner_name]
    set jobs {}
    set runs 0

    # arcs that share type, output, edge and vectors (the two inputs of a
    # legal pair) share one deck
    set index 0
    set decks [dict create]
    set sequences [dict create]
    foreach arc [dict get $spec arcs] {
        set window [expr {[dict get $arc window] * 1e-9}]
        foreach entry [dict get $arc edges] {
            if {[llength $entry] == 4} {
                lassign $entry edge states name step
                dict lappend sequences $name [list $arc $edge $step]
                continue
            }
            lassign $entry edge sequence
            set key [list [dict get $arc type] [dict get $arc pin] $edge $sequence [dict get $arc window]]
            if {[dict exists $decks $key]} {
                set position [dict get $decks $key]
                set job [lindex $jobs $position]
                dict lappend job served [list $arc $edge $sequence]
                lset jobs $position $job
                continue
            }
            incr index
            set dir [file join $base arc$index]
            file mkdir $dir
            set points {}
            set deck_runs {}
            foreach slew [dict get $spec slews] {
                foreach load [dict get $spec loads] {
                    set wait [settle_time $spec $load $corner_name]
                    set start [expr {([llength $sequence] - 1) * $wait}]
                    set ramp [expr {$slew * 1e-9 / 0.6}]
                    set step [step_time $spec $load $corner_name]
                    set file p[llength $points].txt
                    lappend points [list $slew $load $file $start $step]
                    lappend deck_runs [dict create sequence $sequence settle $wait ramp $ramp \
                        stop [expr {$start + $ramp + $window}] load [expr {$load * 1e-12}] file $file step $step]
                }
            }
            set options [dict create load [dict get $arc pin]]
            switch [dict get $arc type] {
                three_state_disable {
                    dict set options pull [list [dict get $spec pull] [expr {$edge eq "rise"}]]
                }
                three_state_enable {
                    dict set options hold [list [expr {$edge eq "fall"}] $start]
                }
            }
            set title "$cell [dict get $arc related] to [dict get $arc pin] $edge, [dict get $arc type], at [dict get $corner name]"
            write_deck [file join $dir deck.sp] $title $corner $netlist $cell $spec $deck_runs $options
            dict set decks $key [llength $jobs]
            lappend jobs [dict create dir $dir deck deck.sp kind arc points $points \
                served [list [list $arc $edge $sequence]]]
            incr runs [llength $deck_runs]
        }
    }

    # one deck for each named sequence; every output carries the run's load
    dict for {name served} $sequences {
        set states [dict get $spec sequences $name states]
        set labels [dict get $spec sequences $name labels]
        set factors [dict get $spec sequences $name factors]
        set measured [lsort -integer -unique [lmap item $served {lindex $item 2}]]

        # the energy of a step is taken once, by the first arc in the file
        # that the step serves, so that power tools do not add it twice
        set owners {}
        set measures {}
        foreach item $served {
            lassign $item arc edge step
            lappend measures [list $arc $edge $step [expr {$step ni $owners}]]
            lappend owners $step
        }

        set dir [file join $base sequence_$name]
        file mkdir $dir
        set points {}
        set deck_runs {}
        foreach slew [dict get $spec slews] {
            foreach load [dict get $spec loads] {
                set ramp [expr {$slew * 1e-9 / 0.6}]
                set steps [step_times [llength $states] $measured $ramp [settle_time $spec $load $corner_name] \
                    [pause_time $spec $load $corner_name] $factors]
                set step [step_time $spec $load $corner_name]
                set file p[llength $points].txt
                lappend points [list $slew $load $file $steps $step]
                lappend deck_runs [dict create sequence $states steps $steps \
                    stop [lindex $steps end 2] load [expr {$load * 1e-12}] file $file step $step]
            }
        }
        write_deck [file join $dir deck.sp] "$cell sequence $name at [dict get $corner name]" \
            $corner $netlist $cell $spec $deck_runs [dict create every_output 1]
        lappend jobs [dict create dir $dir deck deck.sp kind steps points $points \
            states $states labels $labels served $measures \
            outputs [lmap output [dict get $spec outputs] {string tolower $output}]]
        incr runs [llength $deck_runs]
    }

    # where the arcs file gives a pause, each toggle moves with its ramp and
    # then waits the pause, since it moves no output; else the two toggles
    # start a settle apart
    set dir [file join $base pins]
    set deck_runs {}
    set points {}
    set paused [expr {[dict exists $spec pause] || [dict size [dict get $spec pause_by_corner]] > 0}]
    set pause [pause_time $spec $lightest $corner_name]
    foreach pin [dict get $spec pins] {
        set sequence [dict get $pin sequence]
        set name [dict get $pin pin]
        set rise [lindex $sequence end]
        foreach copy $name {
            dict set rise $copy 1
        }
        set fall $rise
        foreach copy $name {
            dict set fall $copy 0
        }
        set toggled [concat $sequence [list $rise $fall]]
        set first [expr {[llength $sequence] * $settle}]
        foreach slew [dict get $spec slews] {
            set file p[llength $points].txt
            set ramp [expr {$slew * 1e-9 / 0.6}]
            if {$paused} {
                set steps {}
                for {set k 1} {$k < [llength $sequence]} {incr k} {
                    lappend steps [list [expr {$k * $settle}] $fast_edge [expr {($k + 1) * $settle}]]
                }
                set middle [expr {$first + $ramp + $pause}]
                set stop [expr {$middle + $ramp + $pause}]
                lappend steps [list $first $ramp $middle] [list $middle $ramp $stop]
                set run [dict create sequence $toggled steps $steps stop $stop load 1e-15 file $file]
            } else {
                set middle [expr {$first + $settle}]
                set stop [expr {$first + 2 * $settle}]
                set run [dict create sequence $toggled settle $settle ramp $ramp \
                    ramp_from [llength $sequence] stop $stop load 1e-15 file $file]
            }
            lappend points [list $name $slew $first $middle $file]
            lappend deck_runs $run
        }
    }
    if {[llength $deck_runs]} {
        file mkdir $dir
        write_deck [file join $dir deck.sp] "$cell input pins at [dict get $corner name]" $corner $netlist $cell $spec $deck_runs
        # a three-state output floats while its inputs toggle, so only the
        # driven outputs must settle on a rail
        set driven {}
        foreach output [dict get $spec outputs] {
            if {![dict exists $spec liberty three_state $output]} {
                lappend driven [string tolower $output]
            }
        }
        lappend jobs [dict create dir $dir deck deck.sp kind pins points $points outputs $driven]
        incr runs [llength $deck_runs]
    }

    if {[dict exists $spec off_state]} {
        set dir [file join $base output]
        file mkdir $dir
        set sequence [dict get $spec off_state]
        set rise [expr {[llength $sequence] * $settle}]
        set fall [expr {$rise + $settle}]
        set file p0.txt
        set deck_runs [list [dict create sequence [concat $sequence [list [lindex $sequence end]]] \
            settle $settle ramp 50e-12 stop [expr {$fall + $settle}] load 1e-15 file $file]]
        write_deck [file join $dir deck.sp] "$cell output with the driver off at [dict get $corner name]" \
            $corner $netlist $cell $spec $deck_runs [dict create drive [list $rise $fall]]
        lappend jobs [dict create dir $dir deck deck.sp kind output points [list [list $rise $fall $file]]]
        incr runs
    }

    set dir [file join $base leakage]
    set deck_runs {}
    set points {}
    foreach state [dict get $spec leakage] {
        set sequence [dict get $state sequence]
        set file p[llength $points].txt
        set stop [expr {[llength $sequence] * $settle + [dict get $spec leakage_wait] * 1e-9}]
        lappend points [list [dict get $state when] [expr {$stop - 1e-9}] [expr {$stop - 10e-12}] $file]
        lappend deck_runs [dict create sequence [concat $sequence [list [lindex $sequence end]]] \
            settle $settle ramp 50e-12 stop $stop load 1e-15 file $file]
    }
    if {[llength $deck_runs]} {
        file mkdir $dir
        write_deck [file join $dir deck.sp] "$cell leakage at [dict get $corner name]" $corner $netlist $cell $spec $deck_runs
        lappend jobs [dict create dir $dir deck deck.sp kind leakage points $points]
        incr runs [llength $deck_runs]
    }

    if {$runs != [dict get $spec runs]} {
        error "$cell plans $runs runs a corner, but its arcs file states [dict get $spec runs]"
    }
    return $jobs
}

# MEASURE
proc char::input_vector {name} {
    return v([string tolower $name])
}

proc char::supply_energy {waves vdd from to} {
    set times [spice::column $waves time]
    set current [spice::column $waves i(vvdd)]
    set power {}
    foreach value $current {
        lappend power [expr {-$vdd * $value}]
    }
    return [integrate $times $power $from $to]
}

# Mean power drawn from every source, supply and inputs alike
proc char::source_power {waves spec vdd from to} {
    set times [spice::column $waves time]
    set total [lmap value [spice::column $waves i(vvdd)] {expr {-$vdd * $value}}]
    foreach name [dict get $spec inputs] {
        set lower [string tolower $name]
        set voltage [spice::column $waves v($lower)]
        set current [spice::column $waves i(v$lower)]
        set total [lmap sum $total v $voltage i $current {expr {$sum - $v * $i}}]
    }
    return [mean $times $total $from $to]
}

proc char::measure_arc {job arc edge sequence corner} {
    set vdd [dict get $corner vdd]
    set related [dict get $arc related]
    set input_sense [expr {[dict get [lindex $sequence end] $related] ? "rise" : "fall"}]
    set output v([string tolower [dict get $arc pin]])
    set results {}
    foreach point [dict get $job points] {
        lassign $point slew load file start step
        if {[catch {measure_arc_point $job $arc $edge $related $input_sense $output $start $vdd $slew $load $file $step} row]} {
            error "$file (slew $slew ns, load $load pF): $row"
        }
        lappend results $row
    }
    return $results
}

proc char::measure_arc_point {job arc edge related input_sense output start vdd slew load file step} {
    set waves [spice::read_waves [file join [dict get $job dir] $file]]
    set times [spice::column $waves time]
    set in [spice::column $waves [input_vector $related]]
    set out [spice::column $waves $output]
    set stop [lindex $times end]
    if {[dict get $arc type] eq "three_state_disable"} {
        set t50 [spice::cross $times $in [expr {0.5 * $vdd}] $input_sense $start]
        set level [spice::value_at $times $out $start]
        set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
        set swing [expr {$rail - $level}]
        set moved [spice::cross $times $out [expr {$level + 0.1 * $swing}] $edge $start]
        set low [spice::cross $times $out [expr {$level + 0.2 * $swing}] $edge $start]
        set high [spice::cross $times $out [expr {$level + 0.8 * $swing}] $edge $low]
        set delay [expr {$moved - $t50}]
        set transition [expr {$high - $low}]
        set energy ""
    } else {
        set delay [char::delay $times $in $input_sense $out $edge $vdd $start]
        set transition [slew $times $out $edge $vdd $start]
        check_edge_steps $transition $step
        set quiet [expr {[supply_energy $waves $vdd [expr {$start - 0.5e-9}] [expr {$start - 0.05e-9}]] / 0.45e-9}]
        set energy [expr {[supply_energy $waves $vdd $start $stop] - $quiet * ($stop - $start)}]
        if {$edge eq "rise"} {
            set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
        }
        set energy [expr {$energy * 1e12}]
    }
    return [list $slew $load [expr {$delay * 1e9}] [expr {$transition * 1e9}] $energy]
}

# SEQUENCE RUNS
# A step is settled when every output ends it within rail_band of a rail,
# having crossed mid-rail at most once, and the VDD and VSS currents stay
# below quiet_current over its last quiet_span. A settle or pause too short
# for the cell fails here instead of cutting an edge or its energy short.
proc char::check_settled {waves outputs vdd slots} {
    variable rail_band
    variable quiet_current
    variable quiet_span
    set times [spice::column $waves time]
    set crossings [dict create]
    foreach name $outputs {
        dict set crossings $name [lmap crossing [spice::crossings $times [spice::column $waves v($name)] [expr {0.5 * $vdd}]] {
            lindex $crossing 0
        }]
    }
    foreach slot $slots {
        lassign $slot label start end
        foreach name $outputs {
            set value [spice::value_at $times [spice::column $waves v($name)] $end]
            if {min(abs($value), abs($vdd - $value)) > $rail_band * $vdd} {
                error [format "step %s: %s is at %.3f V when the step ends, not within %g %% of a rail" \
                    $label $name $value [expr {100 * $rail_band}]]
            }
            set count 0
            foreach time [dict get $crossings $name] {
                if {$time > $start && $time <= $end} {
                    incr count
                }
            }
            if {$count > 1} {
                error "step $label: $name crosses mid-rail $count times"
            }
        }
        foreach supply {vvdd vvss} {
            set current [spice::column $waves i($supply)]
            set peak [expr {abs([spice::value_at $times $current [expr {$end - $quiet_span}]])}]
            foreach time $times value $current {
                if {$time > $end - $quiet_span && $time <= $end} {
                    set peak [expr {max($peak, abs($value))}]
                }
            }
            if {$peak >= $quiet_current} {
                error [format "step %s: %s still carries %.3g A when the step ends, not below %g A" \
                    $label $supply $peak $quiet_current]
            }
        }
    }
}

proc char::measure_steps {job corner} {
    set vdd [dict get $corner vdd]
    set served [dict get $job served]
    set tables [lrepeat [llength $served] {}]
    foreach point [dict get $job points] {
        lassign $point slew load file steps step
        if {[catch {measure_steps_point $job $vdd $load $file $steps $step} rows]} {
            error "$file (slew $slew ns, load $load pF): $rows"
        }
        set index 0
        foreach row $rows {
            lset tables $index end+1 [list $slew $load {*}$row]
            incr index
        }
    }
    set results {}
    foreach measure $served table $tables {
        lassign $measure arc edge
        lappend results [list [list [dict get $arc related] [dict get $arc pin] [dict get $arc type] \
            [dict get $arc sense] $edge] $table]
    }
    return $results
}

# Leakage over a step, from the quieter of the last quiet_span before it and
# the last of the step itself. Either window may still hold the tail of an
# edge, up to quiet_current, and that tail over the whole step would weigh
# more than the leakage does.
proc char::quiet_power {waves vdd start end} {
    variable quiet_span
    set before [expr {[supply_energy $waves $vdd [expr {$start - $quiet_span}] $start] / $quiet_span}]
    set after [expr {[supply_energy $waves $vdd [expr {$end - $quiet_span}] $end] / $quiet_span}]
    return [expr {abs($before) < abs($after) ? $before : $after}]
}

# Delay, transition and energy (or "" where another arc takes the step's
# energy) of every measure that the job serves, at one table point
proc char::measure_steps_point {job vdd load file steps run_step} {
    set waves [spice::read_waves [file join [dict get $job dir] $file]]
    set times [spice::column $waves time]
    set states [dict get $job states]
    set labels [dict get $job labels]
    set outputs [dict get $job outputs]

    # unlabelled steps are named by their number
    set slots [list [list start 0 [lindex $steps 0 0]]]
    set number 1
    foreach step $steps {
        set label [lindex $labels $number]
        lappend slots [list [expr {$label eq "-" ? $number : $label}] [lindex $step 0] [lindex $step 2]]
        incr number
    }
    check_settled $waves $outputs $vdd $slots

    set rows {}
    foreach measure [dict get $job served] {
        lassign $measure arc edge index energy_taken
        lassign [lindex $steps [expr {$index - 1}]] start ramp end
        set related [dict get $arc related]
        set pin [string tolower [dict get $arc pin]]
        set input_sense [expr {[dict get [lindex $states $index] $related] ? "rise" : "fall"}]
        set in [spice::column $waves [input_vector $related]]
        set out [spice::column $waves v($pin)]
        set final [spice::value_at $times $out $end]
        if {($edge eq "rise") != ($final > 0.5 * $vdd)} {
            error "step [lindex $labels $index]: [dict get $arc pin] does not $edge"
        }
        set delay [char::delay $times $in $input_sense $out $edge $vdd $start]
        set transition [slew $times $out $edge $vdd $start]
        if {[catch {check_edge_steps $transition $run_step} message]} {
            error "step [lindex $labels $index]: [dict get $arc pin] $edge: $message"
        }
        set energy ""
        if {$energy_taken} {
            set energy [expr {[supply_energy $waves $vdd $start $end] - [quiet_power $waves $vdd $start $end] * ($end - $start)}]
            foreach name $outputs {
                set column [spice::column $waves v($name)]
                if {[spice::value_at $times $column $start] < 0.5 * $vdd && [spice::value_at $times $column $end] > 0.5 * $vdd} {
                    set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
                }
            }
            set energy [expr {$energy * 1e12}]
        }
        lappend rows [list [expr {$delay * 1e9}] [expr {$transition * 1e9}] $energy]
    }
    return $rows
}

proc char::measure_pins {job corner} {
    set vdd [dict get $corner vdd]
    set results [dict create]
    foreach point [dict get $job points] {
        lassign $point name slew rise fall file
        set waves [spice::read_waves [file join [dict get $job dir] $file]]
        set times [spice::column $waves time]
        if {[dict exists $job outputs]} {
            set slots [list [list "before $name rises" 0 $rise] [list "$name rise" $rise $fall] \
                [list "$name fall" $fall [lindex $times end]]]
            if {[catch {check_settled $waves [dict get $job outputs] $vdd $slots} message]} {
                error "$file (slew $slew ns): $message"
            }
        }
        set stop [lindex $times end]
        set quiet [expr {[supply_energy $waves $vdd [expr {$rise - 0.5e-9}] [expr {$rise - 0.05e-9}]] / 0.45e-9}]
        set energy_rise [expr {([supply_energy $waves $vdd $rise $fall] - $quiet * ($fall - $rise)) * 1e12}]
        set energy_fall [expr {([supply_energy $waves $vdd $fall $stop] - $quiet * ($stop - $fall)) * 1e12}]

        # copies that toggle together share the energy equally
        set share [llength $name]
        foreach copy $name {
            set current [spice::column $waves i(v[string tolower $copy])]
            set charge_rise [expr {-[integrate $times $current $rise $fall]}]
            set charge_fall [integrate $times $current $fall $stop]
            dict lappend results $copy [list $slew [expr {$charge_rise / $vdd * 1e12}] \
                [expr {$charge_fall / $vdd * 1e12}] [expr {$energy_rise / $share}] [expr {$energy_fall / $share}]]
        }
    }
    return $results
}

# A state that is still settling can draw less than nothing, as a node left
# above a rail by the last edge leaks back into a source, so a negative
# figure stops the run.
proc char::measure_leakage {job spec corner} {
    set vdd [dict get $corner vdd]
    set results {}
    foreach point [dict get $job points] {
        lassign $point when from to file
        set waves [spice::read_waves [file join [dict get $job dir] $file]]
        set power [expr {[source_power $waves $spec $vdd $from $to] * 1e9}]
        if {$power < 0} {
            error [format "%s: leakage of %s is %.3g nW, so the state has not settled; lengthen leakage_wait" $file $when $power]
        }
        lappend results [list $when $power]
    }
    return $results
}

# Worst over the side states of one edge, point by point
proc char::worst_tables {tables} {
    if {[llength $tables] == 0} {
        error "no tables to pick the worst of"
    }
    set result {}
    set count [llength [lindex $tables 0]]
    foreach table $tables {
        if {[llength $table] != $count} {
            error "point count [llength $table] differs from the first table's $count"
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        set rows [lmap table $tables {lindex $table $i}]
        lassign [lindex $rows 0] slew load
        set delay [spice::greatest [lmap row $rows {lindex $row 2}]]
        set transition [spice::greatest [lmap row $rows {lindex $row 3}]]
        set energies [lmap row $rows {lindex $row 4}]
        set taken [lsearch -all -not -exact $energies ""]
        if {[llength $taken] == 0} {
            set energy ""
        } elseif {[llength $taken] < [llength $energies]} {
            error "energy at slew $slew ns, load $load pF is taken in some side states and not in others"
        } else {
            set energy [spice::greatest $energies]
        }
        lappend result [list $slew $load $delay $transition $energy]
    }
    return $result
}

proc char::collect {spec corner jobs} {
    set arcs {}
    set pins {}
    set leakage {}
    set tables [dict create]
    foreach job $jobs {
        if {[catch {collect_job $job $spec $corner} found]} {
            error "[dict get $job dir]: $found"
        }
        lassign $found kind value
        switch $kind {
            arc {
                foreach measured $value {
                    dict lappend tables [lindex $measured 0] [lindex $measured 1]
                }
            }
            pins { set pins $value }
            leakage { set leakage $value }
            output { set output $value }
        }
    }
    dict for {key list} $tables {
        lappend arcs [list {*}$key [worst_tables $list]]
    }
    set result [dict create arcs $arcs pins $pins leakage $leakage]
    if {[info exists output]} {
        dict set result output $output
    }
    return $result
}

proc char::collect_job {job spec corner} {
    switch [dict get $job kind] {
        arc {
            set measured {}
            foreach served [dict get $job served] {
                lassign $served arc edge sequence
                set key [list [dict get $arc related] [dict get $arc pin] [dict get $arc type] [dict get $arc sense] $edge]
                lappend measured [list $key [measure_arc $job $arc $edge $sequence $corner]]
            }
            return [list arc $measured]
        }
        pins {
            return [list pins [measure_pins $job $corner]]
        }
        leakage {
            return [list leakage [measure_leakage $job $spec $corner]]
        }
        output {
            return [list output [measure_output $job $corner]]
        }
        steps {
            return [list arc [measure_steps $job $corner]]
        }
    }
}

# Output capacitance with the driver off: charge from the source that drives it
proc char::measure_output {job corner} {
    set vdd [dict get $corner vdd]
    lassign [lindex [dict get $job points] 0] rise fall file
    set waves [spice::read_waves [file join [dict get $job dir] $file]]
    set times [spice::column $waves time]
    set current [spice::column $waves i(vout)]
    set stop [lindex $times end]
    set charge_rise [expr {-[integrate $times $current $rise $fall]}]
    set charge_fall [integrate $times $current $fall $stop]
    return [list [expr {$charge_rise / $vdd * 1e12}] [expr {$charge_fall / $vdd * 1e12}]]
}

# LEF
# The rebuilt LEF comes first, the committed one after it
proc char::lef_text {cell} {
    variable lef_folders
    foreach folder $lef_folders {
        set path [file join $folder $cell.lef]
        if {[file exists $path]} {
            set channel [open $path r]
            set text [read $channel]
            close $channel
            return [list $path $text]
        }
    }
    error "no LEF of $cell in [join $lef_folders { or }]"
}

proc char::cell_area {cell} {
    lassign [lef_text $cell] path text
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "$path has no SIZE"
    }
    return [format %.4f [expr {$width * $height}]]
}

proc char::lef_class {cell} {
    lassign [lef_text $cell] path text
    if {![regexp {\n\s*CLASS\s+([A-Z ]+?)\s*;} $text -> class]} {
        error "$path has no CLASS"
    }
    return $class
}

# CELLS WITH NO LOGIC
# A cell with no arcs file is taken as a tap or fill cell. Its extracted
# netlist must hold capacitors alone, which also makes its leakage zero.
proc char::check_bare {cell netlist} {
    if {![file exists $netlist]} {
        error "no extracted netlist $netlist; run signoff extract first"
    }
    set channel [open $netlist r]
    set lines [split [read $channel] \n]
    close $channel
    set inside 0
    set found 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        set word [string tolower [lindex [split $line] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {$word eq ".subckt"} {
            if {$inside || $found} {
                error "$netlist:$number: a second .subckt"
            }
            if {[lindex [split $line] 1] ne $cell} {
                error "$netlist:$number: .subckt [lindex [split $line] 1], not $cell"
            }
            set inside 1
            set found 1
        } elseif {$word eq ".ends"} {
            if {!$inside} {
                error "$netlist:$number: .ends outside a .subckt"
            }
            set inside 0
        } elseif {!$inside} {
            error "$netlist:$number: \"$line\" lies outside the .subckt"
        } elseif {![string match c* $word]} {
            error "$netlist:$number: $cell has no arcs file, so it may hold capacitors alone, not \"$line\""
        }
    }
    if {!$found || $inside} {
        error "$netlist holds no whole .subckt $cell"
    }
}

# MAIN
proc char::main {argv} {
    variable out
    variable config
    variable limits
    global env

    set workers ""
    set extract 1
    set cells {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set word [lindex $argv $i]
        switch -- $word {
            -jobs { set workers [lindex $argv [incr i]] }
            -noextract { set extract 0 }
            default {
                if {[string match -* $word]} {
                    error "unknown option $word; usage: tclsh char/char.tcl ?-jobs N? ?-noextract? ?CELL ...?"
                }
                lappend cells $word
            }
        }
    }
    if {$workers eq ""} {
        set workers [expr {[info exists env(JOBS)] ? $env(JOBS) : [exec nproc --all]}]
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "worker count \"$workers\" is not a positive whole number; usage: tclsh char/char.tcl ?-jobs N? ?-noextract? ?CELL ...?"
    }
    if {[llength $cells] == 0} {
        foreach path [lsort [glob cells/*/layout.tcl]] {
            lappend cells [file tail [file dirname $path]]
        }
    }

    if {$extract} {
        exec signoff extract $config {*}$cells >@ stdout 2>@ stderr
    }
    set corners {}
    foreach corner [read_corners $limits] {
        if {[dict exists $corner lib]} {
            lappend corners $corner
        }
    }
    if {[llength $corners] == 0} {
        error "$limits names no corner with a Liberty file"
    }

    set started [clock milliseconds]
    set specs [dict create]
    set bare {}
    set all {}
    set runs 0
    foreach cell $cells {
        if {![file exists cells/$cell/arcs.tcl]} {
            check_bare $cell [file normalize build/extracted/$cell.spice]
            lappend bare $cell
            continue
        }
        set spec [read_arcs cells/$cell/arcs.tcl]
        if {[dict get $spec cell] ne $cell} {
            error "cells/$cell/arcs.tcl describes [dict get $spec cell]"
        }
        dict set specs $cell $spec
        set netlist [file normalize build/extracted/$cell.spice]
        if {![file exists $netlist]} {
            error "no extracted netlist $netlist; run signoff extract first"
        }
        foreach corner $corners {
            file delete -force [file join $out $cell [dict get $corner name]]
            set jobs [plan $spec $corner $netlist]
            lappend all [list $cell $corner $jobs]
            incr runs [dict get $spec runs]
        }
    }
    set count 0
    foreach entry $all {
        incr count [llength [lindex $entry 2]]
    }
    puts "characterising [dict size $specs] cells at [llength $corners] corners: $count ngspice processes, $runs transient runs, $workers workers"
    if {[llength $bare]} {
        puts "no logic, so area alone: $bare"
    }
    run_jobs [concat {*}[lmap entry $all {lindex $entry 2}]] $workers

    set results [dict create]
    foreach entry $all {
        lassign $entry cell corner jobs
        dict set results [dict get $corner name] $cell [collect [dict get $specs $cell] $corner $jobs]
    }
    file mkdir build/lib build/verilog
    foreach corner $corners {
        set name [dict get $corner name]
        set path build/lib/[file tail [lindex [dict get $corner lib] 0]]
        write_liberty $path $corner $specs [dict get $results $name] $bare
        puts "wrote $path"
    }
    set typical [lindex $corners 0]
    foreach cell $cells {
        set path build/verilog/$cell.v
        if {$cell in $bare} {
            set spec [dict create inputs {} outputs {}]
            set result [dict create arcs {}]
        } else {
            set spec [dict get $specs $cell]
            set result [dict get $results [dict get $typical name] $cell]
        }
        write_specify $path cells/$cell/$cell.v $spec $result [file tail [lindex [dict get $typical lib] 0]]
        puts "wrote $path"
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "characterisation: %d runs in %.1f s wall with %d workers" $runs $seconds $workers]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
