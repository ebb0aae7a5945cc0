source [file join [file dirname [file dirname [file normalize [info script]]]] prs read.tcl]

namespace eval keeper {
    variable charge 1e-12            ;# strike charge (C)
    variable rise 10e-12
    variable fall 250e-12
    variable start 100e-12           ;# strike start
    variable window 8e-9             ;# simulated time after the strike start
    variable step 10e-12             ;# largest transient step
    variable band 0.10               ;# restore band, fraction of VDD
    variable leak_limit 0.01         ;# off-stack leakage over keeper current
    variable method_limit 0.01       ;# superposition ratio against the direct one
    variable stack_inputs {A' B'}

    # Same devices as the stack of rodup_c2_1
    variable stack {
.subckt keeper_stack drain in1 in2 high low
XP1 drain in1 sp high sg13_lv_pmos w=1.50u l=0.13u ng=1
XP2 sp in2 high high sg13_lv_pmos w=1.50u l=0.13u ng=1
XN1 drain in1 sn low sg13_lv_nmos w=0.60u l=0.13u ng=1
XN2 sn in2 low low sg13_lv_nmos w=0.60u l=0.13u ng=1
.ends keeper_stack
}
}

source [file join [file dirname [file dirname [file normalize [info script]]]] spice ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] strike_lib.tcl]

# TABLE OF HELD NODES
proc keeper::read_table {path} {
    variable stack_inputs
    set text [spice::read_file $path "$path: no such file"]

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set where $path:$number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 6} {
            error "$where: expected cell, node, kind, sense, assert and release"
        }
        lassign $line cell node kind sense assert release
        if {$kind ni {staticizer keeper}} {
            error "$where: unknown kind \"$kind\""
        }
        if {$sense ni {up down}} {
            error "$where: unknown sense \"$sense\""
        }
        foreach levels [list $assert $release] {
            if {[catch {dict size $levels}]} {
                error "$where: levels \"$levels\" are not pairs of net and level"
            }
            dict for {net level} $levels {
                if {$level ni {0 1}} {
                    error "$where: level of $net must be 0 or 1"
                }
            }
        }

        # The drawn stack fights a keeper cell and only probes leakage otherwise.
        set drawn [dict exists $assert [lindex $stack_inputs 0]]
        foreach input $stack_inputs {
            if {![dict exists $release $input]} {
                error "$where: no release level for the drawn stack input $input"
            }
            if {[dict exists $assert $input] != $drawn} {
                error "$where: assert levels give only part of the drawn stack inputs"
            }
        }
        if {$kind eq "staticizer" && $drawn} {
            error "$where: a staticizer row drives no drawn stack while asserted"
        }
        foreach row $rows {
            if {[list [dict get $row cell] [dict get $row node] [dict get $row sense]]
                    eq [list $cell $node $sense]} {
                error "$where: $cell $node $sense is already given at [dict get $row where]"
            }
        }
        lappend rows [dict create cell $cell node $node kind $kind sense $sense \
            drawn $drawn assert $assert release $release where $where]
    }
    if {[llength $rows] == 0} {
        error "$path: no rows"
    }
    return $rows
}

# PRODUCTION RULES
# Every weak rule must be fought by a row of the opposite sense, and every
# row must fight a weak rule.
proc keeper::coverage {rows paths} {
    set wanted {}
    foreach path $paths {
        set cell [prs::read $path]
        foreach rule [dict get $cell rules] {
            if {[dict get $rule weak]} {
                set sense [expr {[dict get $rule sense] eq "-" ? "up" : "down"}]
                lappend wanted [list [dict get $cell cell] [dict get $rule node] $sense]
            }
        }
    }
    set wanted [lsort -unique $wanted]

    set listed {}
    foreach row $rows {
        lappend listed [list [dict get $row cell] [dict get $row node] [dict get $row sense]]
    }
    set missing {}
    foreach item $wanted {
        if {$item ni $listed} {
            lappend missing $item
        }
    }
    set stale {}
    foreach item $listed {
        if {$item ni $wanted} {
            lappend stale $item
        }
    }
    return [dict create missing $missing stale $stale]
}

proc keeper::check_coverage {rows paths} {
    set coverage [keeper::coverage $rows $paths]
    foreach item [dict get $coverage missing] {
        lassign $item cell node sense
        lappend problems "weak rule on $cell $node has no $sense row"
    }
    foreach item [dict get $coverage stale] {
        lassign $item cell node sense
        lappend problems "row $cell $node $sense fights no weak rule"
    }
    if {[info exists problems]} {
        error [join $problems \n]
    }
}

proc keeper::guard_names {guard} {
    return [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*'?} $guard]]
}

# A guard evaluated at fixed levels, every name in it given
proc keeper::guard_holds {guard levels where} {
    set expression {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*'?|\S} $guard] {
        switch -- $token {
            ~ {append expression !}
            & {append expression &&}
            | {append expression ||}
            ( - ) {append expression $token}
            default {
                if {![dict exists $levels $token]} {
                    error "$where: no level for $token in guard \"$guard\""
                }
                append expression [dict get $levels $token]
            }
        }
    }
    return [expr $expression]
}

# Levels of the nodes that strong rules drive from the given levels. The
# held node sits at VDD/2 in the bench, so nothing is derived from it.
proc keeper::settle {rules levels node where} {
    set changed 1
    while {$changed} {
        set changed 0
        foreach rule $rules {
            set target [dict get $rule node]
            if {[dict get $rule weak] || $target eq $node} {
                continue
            }
            set known 1
            foreach name [keeper::guard_names [dict get $rule guard]] {
                if {![dict exists $levels $name]} {
                    set known 0
                }
            }
            if {!$known || ![keeper::guard_holds [dict get $rule guard] $levels $where]} {
                continue
            }
            set level [expr {[dict get $rule sense] eq "+"}]
            if {![dict exists $levels $target]} {
                dict set levels $target $level
                set changed 1
            } elseif {[dict get $levels $target] != $level} {
                error "$where: rule \"[dict get $rule guard] -> $target[dict get $rule sense]\"\
                    fights the level given to $target"
            }
        }
    }
    return $levels
}

# Each row must be a real fight by the cell's own rules. The keeper opposes
# the stack in both states, the release leaves the keeper's gates alone, and
# every stack on the node is off in the release state. Inner nets that are
# given a level must be nodes of the rules.
proc keeper::check_rules {rows paths} {
    variable stack_inputs
    set cells [dict create]
    foreach path $paths {
        set cell [prs::read $path]
        dict set cells [dict get $cell cell] $cell
    }

    foreach row $rows {
        dict with row {}
        if {![dict exists $cells $cell]} {
            error "$where: no production rules for $cell"
        }
        set rules [dict get $cells $cell rules]
        set known [concat [dict get $cells $cell inputs] [dict get $cells $cell outputs] \
            $stack_inputs [lmap rule $rules {dict get $rule node}]]
        foreach name [dict keys [dict merge $assert $release]] {
            if {$name ni $known} {
                error "$where: $cell has no port or node $name"
            }
        }
        set assert [keeper::settle $rules $assert $node $where]
        set release [keeper::settle $rules $release $node $where]

        set pull [expr {$sense eq "up" ? "+" : "-"}]
        set opposed 0
        foreach rule $rules {
            if {[dict get $rule node] ne $node} {
                continue
            }
            set guard [dict get $rule guard]
            set text "$guard -> $node[dict get $rule sense]"
            set asserted [keeper::guard_holds $guard $assert $where]
            set released [keeper::guard_holds $guard $release $where]
            if {[dict get $rule weak]} {
                foreach name [keeper::guard_names $guard] {
                    if {[dict get $release $name] != [dict get $assert $name]} {
                        error "$where: the release changes keeper gate $name"
                    }
                }
                set opposing [expr {[dict get $rule sense] ne $pull}]
                if {$asserted != $opposing} {
                    error "$where: weak rule \"$text\" must [expr {$opposing ? {} : {not }}]hold\
                        while asserted"
                }
                incr opposed $opposing
            } else {
                if {$asserted != ([dict get $rule sense] eq $pull)} {
                    error "$where: rule \"$text\" [expr {$asserted ? {fires} : {does not fire}}] while asserted"
                }
                if {$released} {
                    error "$where: rule \"$text\" still fires in the release state"
                }
            }
        }
        if {$opposed == 0} {
            error "$where: no weak rule opposes the stack"
        }

        set level [expr {$sense eq "up" ? 0 : 1}]
        if {$drawn && ([dict get $assert A'] != $level || [dict get $assert B'] != $level)} {
            error "$where: the drawn stack does not pull $sense while asserted"
        }
        if {[dict get $release A'] == [dict get $release B']} {
            error "$where: the drawn stack is not off in the release state"
        }
    }
}

proc keeper::check_table {rows paths} {
    keeper::check_coverage $rows $paths
    keeper::check_rules $rows $paths
}

# SCHEMATIC-ONLY CELLS
# A cell folder without layout.tcl has no extracted view, so its rows are
# measured on its schematic. Returns the schematic of each such rule file.
proc keeper::schematic_only {paths} {
    set netlists {}
    foreach path $paths {
        if {[file exists [file join [file dirname $path] layout.tcl]]} {
            continue
        }
        set netlist [file rootname $path].spice
        if {![file isfile $netlist]} {
            error "$path: no layout.tcl and no schematic $netlist"
        }
        lappend netlists $netlist
    }
    return $netlists
}

# Writes the extracted netlist and the schematic-only netlists into one file.
# A cell defined in both stops the bench.
proc keeper::join_netlists {netlist schematics path} {
    set extracted [spice::read_netlist $netlist]
    set parts [list $netlist]
    foreach schematic $schematics {
        foreach cell [dict keys [spice::read_netlist $schematic]] {
            if {[dict exists $extracted $cell]} {
                error "$cell is in $netlist and in the schematic-only $schematic"
            }
        }
        lappend parts $schematic
    }
    set channel [open $path w]
    foreach part $parts {
        set source [open $part r]
        puts $channel [read $source]
        close $source
    }
    close $channel
    return $path
}

proc keeper::nets {cells cell} {
    if {![dict exists $cells $cell]} {
        error "netlist has no subcircuit $cell"
    }
    set nets [dict get $cells $cell ports]
    foreach device [dict get $cells $cell devices] {
        lappend nets {*}[spice::terminals $device]
    }
    return [lsort -unique $nets]
}

proc keeper::net_name {cells cell node} {
    return [spice::net_name $cell [keeper::nets $cells $cell] $node [dict get $cells $cell ports]]
}

# Rows that the netlist cannot serve are errors, never skipped.
proc keeper::check_row {row cells} {
    variable stack_inputs
    dict with row {}
    if {![dict exists $cells $cell]} {
        error "$where: netlist has no subcircuit $cell"
    }
    set ports [dict get $cells $cell ports]
    set upper [string toupper $ports]
    if {"VDD" ni $upper || "VSS" ni $upper} {
        error "$where: $cell has no VDD or VSS port"
    }
    if {$drawn && $node ni $ports} {
        error "$where: node $node fought by the drawn stack is not a port of $cell"
    }
    if {[catch {keeper::net_name $cells $cell $node} message]} {
        error "$where: $message"
    }

    # Any other name is an inner net, and ngspice would quietly make a new
    # node for one that the netlist lacks.
    foreach levels [list $assert $release] {
        foreach name [dict keys $levels] {
            if {$name eq $node} {
                error "$where: the held node $node is given a level"
            }
            if {[string toupper $name] in {VDD VSS}} {
                error "$where: the supply $name is given a level"
            }
            if {$name ni $ports && $name ni $stack_inputs
                    && [catch {keeper::net_name $cells $cell $name} message]} {
                error "$where: $message, so it cannot be forced"
            }
        }
        foreach port $ports {
            if {[string toupper $port] ni {VDD VSS} && $port ne $node
                    && ![dict exists $levels $port]} {
                error "$where: no level for port $port"
            }
        }
    }
}

# FIGHT PARTS
# The static fights are DC, so each copy of a row holds only the devices whose
# channels reach the held node, with the gates that the rest of the cell would
# drive set to their settled levels. A full instance of a large cell costs
# seconds of parameter expansion and a slow operating point for every copy.
proc keeper::rules {cell} {
    variable rules
    if {![info exists rules]} {
        set rules [dict create]
    }
    if {![dict exists $rules $cell]} {
        set paths [glob -nocomplain [file join cells * $cell.prs]]
        if {[llength $paths] != 1} {
            error "[llength $paths] rule files cells/*/$cell.prs for $cell, not one"
        }
        dict set rules $cell [dict get [prs::read [lindex $paths 0]] rules]
    }
    return [dict get $rules $cell]
}

proc keeper::is_supply {net ports} {
    return [expr {[string toupper $net] in {VDD VSS} && $net in $ports}]
}

# Devices joined to the held node through channels, stopping at the supplies
proc keeper::channel_devices {cells cell node} {
    set ports [dict get $cells $cell ports]
    set held [keeper::net_name $cells $cell $node]
    set reached [list $held]
    set queue [list $held]
    set chosen {}
    while {[llength $queue] > 0} {
        set queue [lassign $queue net]
        set index 0
        foreach words [dict get $cells $cell devices] {
            set kind [string tolower [string index [lindex $words 0] 0]]
            set terminals [spice::terminals $words]
            if {$kind eq "c" || $index in $chosen} {
                incr index
                continue
            }
            if {$kind ni {x m}} {
                if {$net in $terminals} {
                    error "[lindex $words 0] of $cell is neither a transistor nor a capacitor, so the fight on $node cannot be cut out"
                }
                incr index
                continue
            }
            lassign $terminals drain gate source
            if {$drain eq $net || $source eq $net} {
                lappend chosen $index
                foreach next [list $drain $source] {
                    if {$next ni $reached && ![keeper::is_supply $next $ports]} {
                        lappend reached $next
                        lappend queue $next
                    }
                }
            }
            incr index
        }
    }
    return [dict create devices [lsort -integer $chosen] nets $reached]
}

proc keeper::part {cells row levels name} {
    variable stack_inputs
    set cell [dict get $row cell]
    set node [dict get $row node]
    set ports [dict get $cells $cell ports]
    set where [dict get $row where]
    set settled [keeper::settle [keeper::rules $cell] [dict remove $levels {*}$stack_inputs] $node $where]
    set found [keeper::channel_devices $cells $cell $node]
    set inner [dict get $found nets]

    # Settled level of every gate that no port, forced net or channel sets
    set known [dict create]
    dict for {signal level} $settled {
        if {![catch {keeper::net_name $cells $cell $signal} net]} {
            dict set known $net $level
        }
    }
    set forced {}
    foreach signal [dict keys $levels] {
        if {$signal ni $ports && ![catch {keeper::net_name $cells $cell $signal} net]} {
            lappend forced $net
        }
    }
    set lines [list ".subckt $name [join $ports]"]
    set gates {}
    foreach index [dict get $found devices] {
        set words [lindex [dict get $cells $cell devices] $index]
        lappend lines [join $words]
        set gate [lindex [spice::terminals $words] 1]
        if {$gate in $ports || $gate in $inner || $gate in $gates} {
            continue
        }
        if {![dict exists $known $gate]} {
            error "$where: gate $gate of [lindex $words 0] has no level from the rules"
        }
        lappend gates $gate
    }
    set count 0
    foreach gate $gates {
        if {$gate in $forced} {
            continue
        }
        incr count
        lappend lines "vgate$count $gate 0 [expr {[dict get $known $gate] ? "{vdd}" : 0}]"
    }
    lappend lines ".ends $name"
    return $lines
}

# DECKS
proc keeper::level_net {level} {
    return [expr {$level ? "vdd" : "0"}]
}

# Connects every port of an instance, the held node to $net when it is a port.
proc keeper::connect {ports levels node net} {
    set nets {}
    foreach port $ports {
        switch -- [string toupper $port] {
            VDD {lappend nets vdd}
            VSS {lappend nets 0}
            default {
                if {$port eq $node} {
                    lappend nets $net
                } else {
                    lappend nets [keeper::level_net [dict get $levels $port]]
                }
            }
        }
    }
    return [join $nets]
}

proc keeper::drawn_stack {name net levels} {
    variable stack_inputs
    set inputs {}
    foreach input $stack_inputs {
        lappend inputs [keeper::level_net [dict get $levels $input]]
    }
    return "$name $net [join $inputs] vdd 0 keeper_stack"
}

# An inner net of instance $instance, by its flattened name
proc keeper::inner_net {cells cell instance name} {
    return $instance.[string tolower [keeper::net_name $cells $cell $name]]
}

proc keeper::held_net {cells row instance} {
    set cell [dict get $row cell]
    set node [dict get $row node]
    if {$node in [dict get $cells $cell ports]} {
        return n$instance
    }
    return [keeper::inner_net $cells $cell $instance $node]
}

# One instance of the row's cell with its held node on $net when that is a
# port. Every inner net given a level is forced by an ideal source.
proc keeper::place {cells row instance levels net {subckt {}}} {
    variable stack_inputs
    set cell [dict get $row cell]
    set ports [dict get $cells $cell ports]
    if {$subckt eq ""} {
        set subckt $cell
    }
    set lines [list "$instance [keeper::connect $ports $levels [dict get $row node] $net] $subckt"]
    set count 0
    dict for {name level} $levels {
        if {$name ni $ports && $name ni $stack_inputs} {
            incr count
            set inner [keeper::inner_net $cells $cell $instance $name]
            lappend lines "v${instance}_$count $inner 0 [expr {$level ? "{vdd}" : 0}]"
        }
    }
    return $lines
}

proc keeper::deck_head {title setup} {
    variable stack
    set lines [list $title]
    lappend lines ".include [dict get $setup header]"
    lappend lines ".include [dict get $setup netlist]"
    if {[dict get $setup header_seed] eq ""} {
        lappend lines ".option seed=[dict get $setup seed]"
    }
    lappend lines "Vsupply vdd 0 {vdd}"
    lappend lines [string trim $stack]
    return $lines
}

# Three copies of each row in one operating point: node forced to VDD/2 with
# the stack asserted, the same with the stack released, and the node free.
proc keeper::static_deck {rows cells setup results} {
    set lines [keeper::deck_head "keeper bench static fights" $setup]
    set measures {}
    set index 0
    foreach row $rows {
        incr index
        dict with row {}
        lappend lines "" "* $cell $node $sense"

        foreach copy {a r f} levels [list $assert $release $assert] {
            set instance x$copy$index
            set net [keeper::held_net $cells $row $instance]
            set attach [expr {$drawn ? "k$copy$index" : $net}]
            set part keeper_part_$copy$index
            lappend lines {*}[keeper::part $cells $row $levels $part]
            lappend lines {*}[keeper::place $cells $row $instance $levels $attach $part]

            if {$drawn} {
                lappend lines "vk$copy$index k$copy$index $net 0"
                lappend lines [keeper::drawn_stack xs$copy$index s$copy$index $levels]
                lappend lines "vs$copy$index s$copy$index $net 0"
            } elseif {$copy eq "r"} {
                lappend lines [keeper::drawn_stack xs$copy$index s$copy$index $levels]
                lappend lines "vs$copy$index s$copy$index 0 {vdd/2}"
            }
            if {$copy ne "f"} {
                lappend lines "vf$copy$index $net 0 {vdd/2}"
            }
        }

        dict set measures i_assert_$index vfa$index#branch
        dict set measures i_release_$index vfr$index#branch
        dict set measures i_leak_$index vsr$index#branch
        dict set measures v_free_$index v([keeper::held_net $cells $row xf$index])
        if {$drawn} {
            dict set measures i_stack_$index vsa$index#branch
            dict set measures i_keeper_$index vka$index#branch
        }
    }

    lappend lines "" {*}[spice::control_head [dict get $setup osdi]] op
    dict for {name expression} $measures {
        lappend lines "let $name = $expression" "print $name >> $results"
    }
    lappend lines "echo end >> $results" quit .endc .end
    return [dict create text [join $lines \n]\n keys [dict keys $measures]]
}

# Keeper rows only: the stack released, the keeper holding, and a strike
# towards the other rail.
proc keeper::strike_deck {rows cells setup wave} {
    variable charge
    variable rise
    variable fall
    variable start
    variable window
    variable step

    set peak [expr {$charge / ($fall - $rise)}]
    set lines [keeper::deck_head "keeper bench strikes" $setup]
    set probes {}
    set index 0
    foreach row $rows {
        incr index
        dict with row {}
        if {$kind ne "keeper"} {
            continue
        }
        set net [keeper::held_net $cells $row xt$index]
        lappend lines "" "* $cell $node $sense"
        lappend lines {*}[keeper::place $cells $row xt$index $release $net]
        if {$drawn} {
            lappend lines [keeper::drawn_stack xu$index $net $release]
        }
        set terminals [expr {$sense eq "up" ? "0 $net" : "$net 0"}]
        lappend lines [format "it%d %s EXP(0 %.6g %.6g %.6g %.6g %.6g)" \
            $index $terminals $peak $start $rise $start $fall]
        lappend probes v($net)
    }

    set stop [expr {$start + $window}]
    lappend lines "" {*}[spice::control_head [dict get $setup osdi]]
    lappend lines "set wr_singlescale" "set wr_vecnames"
    lappend lines [format "tran %.6g %.6g 0 %.6g" $step $stop $step]
    lappend lines "wrdata $wave [join $probes]" quit .endc .end
    return [dict create text [join $lines \n]\n probes $probes stop $stop]
}

proc keeper::read_results {path keys} {
    set text [string trim [spice::read_file $path "$path: no results written"]]
    if {$text eq ""} {
        error "$path: empty results"
    }
    set lines [split $text \n]
    if {[string trim [lindex $lines end]] ne "end"} {
        error "$path: results truncated"
    }

    set values [dict create]
    set number 0
    foreach line [lrange $lines 0 end-1] {
        incr number
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path:$number: cannot read \"$line\""
        }
        if {![spice::is_number $value]} {
            error "$path:$number: $name is not a number ($value)"
        }
        if {[dict exists $values $name]} {
            error "$path:$number: $name given twice"
        }
        dict set values $name $value
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "$path: no value for $key, so its measure failed"
        }
    }
    return $values
}

# Time from $start until the node stays within $limit of $rail, from the last
# sample outside that band. A node that ends outside is not restored.
proc keeper::restore_time {times values start rail limit} {
    set last -1
    set index 0
    foreach time $times value $values {
        if {$time >= $start && abs($value - $rail) > $limit} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        error "the strike never moved the node out of the restore band"
    }
    if {$last == [llength $times] - 1} {
        return [dict create restored 0]
    }

    set time [lindex $times $last]
    set next [lindex $times $last+1]
    set before [expr {abs([lindex $values $last] - $rail)}]
    set after [expr {abs([lindex $values $last+1] - $rail)}]
    set crossing [expr {$time + ($next - $time) * ($before - $limit) / ($before - $after)}]
    return [dict create restored 1 time [expr {$crossing - $start}]]
}

# FIGURES
proc keeper::percent {level rail vdd} {
    return [expr {100.0 * abs($rail - $level) / $vdd}]
}

# Currents are signed so that a stack that pulls the node towards its own
# rail and a keeper that pulls it back are both positive.
proc keeper::fight {row index values vdd} {
    variable leak_limit
    variable method_limit
    dict with row {}

    set sign [expr {$sense eq "up" ? 1.0 : -1.0}]
    set assert_current [dict get $values i_assert_$index]
    set release_current [dict get $values i_release_$index]
    set superposed [expr {$sign * ($assert_current - $release_current)}]
    set keeper [expr {-$sign * $release_current}]
    set leak [expr {abs([dict get $values i_leak_$index])}]

    set fight [dict create method superposition superposed $superposed]
    if {$drawn} {
        set stack [expr {$sign * [dict get $values i_stack_$index]}]
        set direct_keeper [expr {-$sign * [dict get $values i_keeper_$index]}]
        dict set fight method direct
        if {$stack > 0 && $keeper > 0 && $direct_keeper > 0} {
            set direct [expr {$stack / $direct_keeper}]
            set sum [expr {$superposed / $keeper}]
            dict set fight superposed_ratio $sum
            if {abs($sum - $direct) > $method_limit * $direct} {
                error "$cell $node $sense: ratio [format %.4g $sum] by superposition\
                    against [format %.4g $direct] measured directly"
            }
        }
        set keeper $direct_keeper
    } else {
        set stack $superposed
    }
    if {$stack <= 0} {
        error "$cell $node $sense: the stack does not pull the node $sense"
    }
    if {$keeper <= 0} {
        error "$cell $node $sense: the keeper does not oppose the stack"
    }
    if {$leak > $leak_limit * $keeper} {
        error "$cell $node $sense: off-stack leakage [keeper::microamps $leak] uA is over\
            [expr {100 * $leak_limit}] % of the keeper current"
    }

    set rail [expr {$sense eq "up" ? $vdd : 0.0}]
    set level [dict get $values v_free_$index]
    dict set fight stack $stack
    dict set fight keeper $keeper
    dict set fight leak $leak
    dict set fight ratio [expr {$stack / $keeper}]
    dict set fight level $level
    dict set fight contention [keeper::percent $level $rail $vdd]
    return $fight
}

proc keeper::microamps {current} {
    return [format %.4g [expr {$current * 1e6}]]
}

proc keeper::figure {value} {
    return [format %.6g $value]
}

proc keeper::describe {row fight} {
    dict with row {}
    set rail [expr {$sense eq "up" ? "VDD" : "VSS"}]
    set text "# $cell $node $sense ($kind):\
        stack [keeper::microamps [dict get $fight stack]] uA,\
        $kind [keeper::microamps [dict get $fight keeper]] uA,\
        ratio [format %.4g [dict get $fight ratio]]"
    if {[dict get $fight method] eq "direct"} {
        append text " measured directly\
            ([format %.4g [dict get $fight superposed_ratio]] by superposition)"
    } else {
        append text " by superposition"
    }
    append text ", off-stack leakage [format %.3g [expr {[dict get $fight leak] * 1e9}]] nA,\
        node [format %.3g [dict get $fight contention]] % of VDD from $rail"
    if {[dict exists $fight restored]} {
        if {[dict get $fight restored]} {
            append text ", restored in [format %.4g [dict get $fight restore_ns]] ns"
        } else {
            append text ", not restored within [format %.4g [dict get $fight restore_ns]] ns"
        }
    }
    return $text
}

# BENCH
# setup holds header, netlist, dir and seed, and vdd to check the header by.
# Returns the fights, one for each row, and the number of ngspice runs.
proc keeper::measure {rows setup} {
    variable window
    variable start
    variable band

    # ngspice runs in the run folder, so every path in a deck is absolute.
    foreach key {header netlist dir} {
        dict set setup $key [file normalize [dict get $setup $key]]
    }
    set header [spice::read_header [dict get $setup header]]
    set vdd [dict get $header vdd]
    if {[dict exists $setup vdd] && abs([dict get $setup vdd] - $vdd) > 1e-9} {
        error "the header sets vdd=$vdd, the corner [dict get $setup vdd]"
    }
    dict set setup osdi [dict get $header osdi]

    # A seed set by the header stands, because ngspice warns about a second one.
    dict set setup header_seed [dict get $header seed]

    set cells [spice::read_netlist [dict get $setup netlist]]
    foreach row $rows {
        keeper::check_row $row $cells
    }
    set dir [dict get $setup dir]
    file mkdir $dir
    set runs 0

    # Static fights
    set results [file join $dir static.txt]
    file delete $results
    set deck [keeper::static_deck $rows $cells $setup $results]
    spice::simulate [file join $dir static.cir] [dict get $deck text]
    incr runs
    set values [keeper::read_results $results [dict get $deck keys]]
    set fights {}
    set index 0
    foreach row $rows {
        incr index
        lappend fights [keeper::fight $row $index $values $vdd]
    }
    if {"keeper" ni [lmap row $rows {dict get $row kind}]} {
        return [dict create fights $fights runs $runs vdd $vdd]
    }

    # Strikes on keeper nodes
    set wave [file join $dir strike.txt]
    file delete $wave
    set deck [keeper::strike_deck $rows $cells $setup $wave]
    spice::simulate [file join $dir strike.cir] [dict get $deck text]
    incr runs
    set waves [spice::read_waves $wave [dict get $deck probes] [dict get $deck stop]]
    set times [spice::column $waves time]

    set struck {}
    set index 0
    foreach row $rows fight $fights {
        incr index
        if {[dict get $row kind] eq "keeper"} {
            set rail [expr {[dict get $row sense] eq "up" ? 0.0 : $vdd}]
            set probe v([keeper::held_net $cells $row xt$index])
            set restore [keeper::restore_time $times [spice::column $waves $probe] \
                $start $rail [expr {$band * $vdd}]]
            dict set fight restored [dict get $restore restored]
            if {[dict get $restore restored]} {
                dict set fight restore_ns [expr {[dict get $restore time] * 1e9}]
            } else {
                dict set fight restore_ns [expr {$window * 1e9}]
            }
        }
        lappend struck $fight
    }
    return [dict create fights $struck runs $runs vdd $vdd]
}

# PAIR GAP
# Least ratio, over the pair lists, of the gap to the longest restore time of
# any keeper in the table. A list's own checked-in nodes must have a restore
# time. Cells without a pair test are held to the same gap, so that a second
# strike that far apart would find their keepers done too.
proc keeper::pair_gap_ratio {rows fights lists} {
    if {[llength $lists] == 0} {
        error "no pair list to hold the restore times against"
    }
    set restores {}
    foreach fight $fights {
        if {[dict exists $fight restore_ns]} {
            lappend restores [expr {[dict get $fight restore_ns] * 1e-9}]
        }
    }
    set ratios {}
    foreach list $lists {
        set cell [dict get $list cell]
        set own 0
        foreach row $rows fight $fights {
            if {[dict get $row cell] eq $cell && [dict get $row node] in [dict get $list checked_in]
                    && [dict exists $fight restore_ns]} {
                incr own
            }
        }
        if {$own == 0} {
            error "[dict get $list path]: the keeper bench gives no restore time for the checked-in nodes of $cell"
        }
        lappend ratios [strike::check_gap [dict get $list gap] [spice::greatest $restores]]
    }
    return [spice::least $ratios]
}

proc keeper::report {rows measured {lists {}}} {
    set fights [dict get $measured fights]
    set lines {}
    set restores {}
    foreach row $rows fight $fights {
        lappend lines [keeper::describe $row $fight]
        if {[dict exists $fight restore_ns]} {
            lappend restores [dict get $fight restore_ns]
        }
    }
    set ratio [spice::least [lmap fight $fights {dict get $fight ratio}]]
    set contention [spice::greatest [lmap fight $fights {dict get $fight contention}]]
    lappend lines "current_ratio = [keeper::figure $ratio]"
    lappend lines "contention_pct = [keeper::figure $contention]"
    if {[llength $restores] > 0} {
        lappend lines "restore_ns = [keeper::figure [spice::greatest $restores]]"
    }
    if {[llength $lists] > 0} {
        lappend lines "pair_gap_ratio = [keeper::figure [keeper::pair_gap_ratio $rows $fights $lists]]"
    }
    lappend lines "runs = [dict get $measured runs]"
    return $lines
}

proc keeper::run {rows setup {lists {}}} {
    return [keeper::report $rows [keeper::measure $rows $setup] $lists]
}
