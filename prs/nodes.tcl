namespace eval nodes {
    variable supplies {vdd vss}
    variable transistors {^sg13_(lv|hv)_(nmos|pmos)$}
}

# LOGICAL LINES
# Joins '+' continuations and drops comments, keeping the number of the line
# where each card starts.
proc nodes::cards {path} {
    if {![file isfile $path]} {
        error "$path: no such netlist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {[;$].*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "$path:$number: continuation with no card before it"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

# TERMINALS
# Drain, gate, source and bulk of one transistor card
proc nodes::terminals {where words} {
    variable transistors
    set plain {}
    set parameters 0
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            set parameters 1
        } elseif {$parameters} {
            error "$where: \"$word\" after the parameters"
        } else {
            lappend plain $word
        }
    }
    if {[llength $plain] != 5} {
        error "$where: expected drain, gate, source, bulk and model in \"[join $words]\""
    }
    set model [lindex $plain 4]
    if {[string match -nocase x* [lindex $words 0]]
            && ![regexp -nocase $transistors $model]} {
        error "$where: [lindex $words 0] calls $model, which is not a transistor"
    }
    return [lrange $plain 0 3]
}

# COUNT
# Nodes are the ports and the nets that reach a gate; nets are every net of
# the subcircuit. Supplies are in neither. Names compare without case, as in
# SPICE, and keep the spelling that comes first.
proc nodes::count {path cell} {
    set cards [nodes::cards $path]

    set inside 0
    set found 0
    set spelling [dict create]
    set nodes {}
    set nets {}
    set devices 0
    foreach card $cards {
        lassign $card number line
        set where $path:$number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]

        if {$first eq ".subckt"} {
            if {$inside} {
                error "$where: .subckt inside $cell"
            }
            if {[string equal -nocase [lindex $words 1] $cell]} {
                if {$found} {
                    error "$where: $cell defined twice"
                }
                set inside 1
                set found 1
                set ports [lmap word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} continue
                    set word
                }]
                foreach port $ports {
                    nodes::Add nodes $port
                    nodes::Add nets $port
                }
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }

        switch -glob -- $first {
            x* - m* {
                lassign [nodes::terminals $where $words] drain gate source bulk
                incr devices
                nodes::Add nodes $gate
                foreach net [list $drain $gate $source $bulk] {
                    nodes::Add nets $net
                }
            }
            default {
                error "$where: cannot count \"$line\""
            }
        }
    }
    if {!$found} {
        error "$path has no subcircuit $cell"
    }
    if {$inside} {
        error "$path: $cell has no .ends"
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
