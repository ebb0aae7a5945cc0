source [file join [file dirname [file dirname [file normalize [info script]]]] spice ngspice.tcl]

namespace eval nodes {
    variable supplies {vdd vss}
    variable transistors {^sg13_(lv|hv)_(nmos|pmos)$}
}

# TERMINALS
# Drain, gate, source and bulk of one transistor card
proc nodes::terminals {where words} {
    variable transistors
    set parameters 0
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            set parameters 1
        } elseif {$parameters} {
            error "$where: \"$word\" after the parameters"
        }
    }
    set plain [spice::plain_words $words]
    if {[llength $plain] != 5} {
        error "$where: expected drain, gate, source, bulk and model in \"[join $words]\""
    }
    set model [lindex $plain 4]
    if {[string match -nocase x* [lindex $words 0]]
            && ![regexp -nocase $transistors $model]} {
        error "$where: [lindex $words 0] calls $model, which is not a transistor"
    }
    return [spice::terminals $words]
}

# COUNT
# Nodes are the ports and the nets that reach a gate; nets are every net of
# the subcircuit. Supplies are in neither. Names compare without case, as in
# SPICE, and keep the spelling that comes first.
proc nodes::count {path cell} {
    set cells [spice::read_netlist $path]
    set name [lsearch -inline -exact -nocase [dict keys $cells] $cell]
    if {$name eq ""} {
        error "$path has no subcircuit $cell"
    }

    set spelling [dict create]
    set nodes {}
    set nets {}
    foreach port [dict get $cells $name ports] {
        nodes::Add nodes $port
        nodes::Add nets $port
    }

    set devices 0
    foreach words [dict get $cells $name devices] number [dict get $cells $name lines] {
        set where $path:$number
        switch -glob -- [string tolower [lindex $words 0]] {
            x* - m* {
                lassign [nodes::terminals $where $words] drain gate source bulk
                incr devices
                nodes::Add nodes $gate
                foreach net [list $drain $gate $source $bulk] {
                    nodes::Add nets $net
                }
            }
            default {
                error "$where: cannot count \"[join $words]\""
            }
        }
    }
    return [dict create node_count [llength $nodes] net_count [llength $nets] \
        device_count $devices nodes $nodes nets $nets]
}

proc nodes::Add {listName net} {
    variable supplies
    upvar 1 $listName list spelling spelling
    set key [string tolower $net]
    if {$key in $supplies} {
        return
    }
    if {![dict exists $spelling $key]} {
        dict set spelling $key $net
    }
    set net [dict get $spelling $key]
    if {$net ni $list} {
        lappend list $net
    }
}

# COMMAND LINE
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh prs/nodes.tcl NETLIST CELL"
        exit 1
    }
    if {[catch {nodes::count {*}$argv} result]} {
        puts stderr "nodes: $result"
        exit 1
    }
    puts "cell [lindex $argv 1]"
    puts "transistors [dict get $result device_count]"
    puts "nodes [dict get $result node_count]: [join [dict get $result nodes]]"
    puts "nets [dict get $result net_count]: [join [dict get $result nets]]"
}
