namespace eval strike {}

# STRIKE LISTS
# A list names the cell, how the environment drives it, the stated run count
# and one row for each strike (or pair of strikes, critical-charge sweep, or
# strikes at delays after an edge of the handshake).
proc strike::read_list {path} {
    variable phases
    variable channel_phases
    variable edges
    variable ceiling
    set text [spice::read_file $path "$path: no such list"]

    set list [dict create path $path inputs {} outputs {} checked_in {} rows {} pulses {} \
        channels {} reset {} tokens {} checkers {}]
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
            gap {
                if {[llength $values] != 1 || ![spice::is_number $values] || $values <= 0} {
                    error "$where: gap takes one time in ns above zero"
                }
                if {[dict exists $list gap]} {
                    error "$where: gap given twice"
                }
                dict set list gap [expr {$values * 1e-9}]
            }
            pulse {
                if {[llength $values] != 3} {
                    error "$where: pulse takes a charge in fC and a rise and a fall time in ps"
                }
                foreach value $values {
                    if {![spice::is_number $value] || $value <= 0} {
                        error "$where: \"$value\" is not a number above zero"
                    }
                }
                lassign $values charge rise fall
                if {$rise >= $fall} {
                    error "$where: the rise time must be shorter than the fall time"
                }
                dict lappend list pulses [list [expr {$charge * 1e-15}] [expr {$rise * 1e-12}] \
                    [expr {$fall * 1e-12}]]
            }
            window {
                if {[llength $values] < 3} {
                    error "$where: window takes a node, an edge and at least one delay in ps"
                }
                lassign $values node edge
                if {$edge ni $edges} {
                    error "$where: unknown edge \"$edge\""
                }
                set delays {}
                foreach value [lrange $values 2 end] {
                    if {![spice::is_number $value] || $value <= 0} {
                        error "$where: delay \"$value\" is not a number of ps above zero"
                    }
                    lappend delays [expr {$value * 1e-12}]
                }
                foreach row [dict get $list rows] {
                    if {[dict get $row nodes] eq [list $node] && [dict get $row edge] eq $edge} {
                        error "$where: row already given at [dict get $row where]"
                    }
                }
                lappend kinds $key
                dict lappend list rows [dict create nodes [list $node] edge $edge delays $delays \
                    where $where]
            }
            source - sink {
                if {[llength $values] != 6} {
                    error "$where: $key takes rails 0 and 1 of copy a, of copy b, and the enables a and b"
                }
                if {[dict exists $list channels $key]} {
                    error "$where: $key given twice"
                }
                dict set list channels $key $values
            }
            reset {
                if {[llength $values] != 2} {
                    error "$where: reset takes the two reset copies"
                }
                if {[dict get $list reset] ne ""} {
                    error "$where: reset given twice"
                }
                dict set list reset $values
            }
            tokens {
                if {[dict get $list tokens] ne ""} {
                    error "$where: tokens given twice"
                }
                foreach value $values {
                    if {$value ni {0 1}} {
                        error "$where: token \"$value\" is neither 0 nor 1"
                    }
                }
                if {[lsort -unique $values] ne {0 1}} {
                    error "$where: the tokens must hold both values"
                }
                dict set list tokens $values
            }
            checker {
                if {[llength $values] != 4} {
                    error "$where: checker takes two checked-in and two checked-out nodes"
                }
                dict lappend list checkers $values
                dict lappend list checked_in {*}[lrange $values 0 1]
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
                if {$phase ni [concat $phases $channel_phases]} {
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
    set environment [strike::read_environment $list]
    dict set list environment $environment
    set kinds [lsort -unique $kinds]
    if {[llength $kinds] != 1} {
        error "$path: [expr {$kinds eq {} ? "no rows" : "rows of more than one kind ([join $kinds {, }])"}]"
    }
    dict set list kind $kinds
    if {$environment eq "channel"} {
        if {$kinds ne "strike"} {
            error "$path: a channel environment runs strike rows only"
        }
        foreach row [dict get $list rows] {
            if {[dict get $row phase] ni $channel_phases} {
                error "[dict get $row where]: [dict get $row phase] is not a phase of the channel handshake"
            }
        }
    } else {
        foreach row [dict get $list rows] {
            if {[dict exists $row phase] && [dict get $row phase] ni $phases} {
                error "[dict get $row where]: [dict get $row phase] is not a phase of the input handshake"
            }
        }
    }
    if {($kinds eq "pair") != [dict exists $list gap]} {
        error "$path: [expr {$kinds eq "pair" ? "a pair list needs a gap line" : "only a pair list takes a gap"}]"
    }
    if {($kinds eq "window") != ([llength [dict get $list pulses]] > 0)} {
        error "$path: [expr {$kinds eq "window" ? "a window list needs a pulse line" : "only a window list takes pulses"}]"
    }
    foreach row [dict get $list rows] {
        if {$kinds in {pair window}} {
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

# ENVIRONMENTS
# Two inputs answering an output copy pair, or a DD source and sink on the
# cell's channels with its reset copies. A list is one or the other.
proc strike::read_environment {list} {
    variable channel_struck
    set path [dict get $list path]
    set channel [expr {[dict size [dict get $list channels]] > 0 || [dict get $list reset] ne ""
        || [dict get $list tokens] ne "" || [llength [dict get $list checkers]] > 0}]
    if {!$channel} {
        if {[dict size [dict get $list inputs]] != 2} {
            error "$path: the environment needs exactly two inputs"
        }
        if {[llength [dict get $list outputs]] == 0} {
            error "$path: no output line"
        }
        return inputs
    }
    if {[dict size [dict get $list inputs]] > 0 || [llength [dict get $list outputs]] > 0} {
        error "$path: input and output lines do not go with a channel environment"
    }
    foreach key {source sink} {
        if {![dict exists $list channels $key]} {
            error "$path: no $key line"
        }
    }
    if {[dict get $list reset] eq ""} {
        error "$path: no reset line"
    }
    if {[llength [dict get $list tokens]] < $channel_struck + 1} {
        error "$path: the tokens must cover the struck handshake and the one after it"
    }
    if {[llength [dict get $list checkers]] == 0} {
        error "$path: no checker line"
    }
    set ports [concat {*}[dict values [dict get $list channels]] [dict get $list reset]]
    set nodes [concat {*}[dict get $list checkers]]
    foreach names [list $ports $nodes] {
        foreach name $names {
            if {[llength [lsearch -all -exact $names $name]] > 1} {
                error "$path: $name is named twice"
            }
        }
    }
    return channel
}

# Runs at one corner. Strikes, sweeps and windows run in both input orders,
# each order with its own reference. A pair runs once against its own
# reference.
proc strike::count {list} {
    variable sweep_steps
    set rows [llength [dict get $list rows]]
    set orders [dict size [dict get $list inputs]]
    if {[dict get $list environment] eq "channel"} {
        return [expr {$rows + 1}]
    }
    switch -- [dict get $list kind] {
        strike {return [expr {$rows * $orders + $orders}]}
        sweep {return [expr {$rows * $orders * $sweep_steps + $orders}]}
        pair {return [expr {2 * $rows}]}
        window {
            set delays 0
            foreach row [dict get $list rows] {
                incr delays [llength [dict get $row delays]]
            }
            return [expr {$delays * [llength [dict get $list pulses]] * $orders + $orders}]
        }
    }
}

# PAIR GAP
# The second strike of a pair must come more than three restore times after
# the first, so that a keeper has restored the first copy. Returns the ratio.
proc strike::check_gap {gap restore} {
    if {![spice::is_number $restore] || $restore <= 0} {
        error "no restore time to hold the pair gap against (\"$restore\")"
    }
    set ratio [expr {double($gap) / $restore}]
    if {!($ratio > 3)} {
        error "the pair gap of [format %.4g [expr {$gap * 1e9}]] ns is [format %.4g $ratio] times the\
            restore time of [format %.4g [expr {$restore * 1e9}]] ns, not more than three"
    }
    return $ratio
}

proc strike::orders {list} {
    set names [dict keys [dict get $list inputs]]
    return [list $names [lreverse $names]]
}

# CELL VIEW
# Model name and channel type of a MOS device, or nothing for other devices
proc strike::mos_type {words} {
    set values [spice::plain_words $words]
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
        lassign [spice::terminals $words] drain gate source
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

proc strike::net_name {view node} {
    set names [dict keys [dict get $view junctions]]
    lappend names {*}[dict get $view nets]
    return [spice::net_name [dict get $view cell] $names $node [dict get $view ports]]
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
    set channels [concat {*}[dict values [dict get $list channels]] [dict get $list reset]]
    foreach port $channels {
        if {$port ni $ports} {
            error "[dict get $list path]: $port is not a port of [dict get $list cell]"
        }
    }
    set driven [concat {*}[dict values [dict get $list inputs]] [dict get $list outputs] $channels]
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
    foreach checker [dict get $list checkers] {
        foreach node [lrange $checker 2 3] {
            if {[catch {strike::net_name $view $node} message]} {
                error "[dict get $list path]: $message"
            }
        }
    }
    set struck {}
    foreach row [dict get $list rows] {
        foreach node [dict get $row nodes] {
            if {$node in [dict get $list reset]} {
                # a reset copy is struck at the output of its driver
                lappend struck $node
            } elseif {[dict exists $row direction]} {
                lappend struck [strike::check_junction $view $node [dict get $row direction] \
                    [dict get $row where]]
            } else {
                # a window row takes its direction from the level at the strike
                lappend struck [strike::net_name $view $node]
            }
        }
    }
    return [lsort -unique $struck]
}
