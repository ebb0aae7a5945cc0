namespace eval block {
    variable fill_sizes {1 2 4 8}
}

proc block::read_file {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# NETLIST
# Instances of a structural netlist, each as a dict of instance, cell and
# pins (pin to net, in the order written). Only the instance-by-instance form
# that block netlists are written in is read, with every pin named.
proc block::netlist_connections {path} {
    set text [read_file $path netlist]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    if {![regexp {\mmodule\s+(\w+)\s*\((.*?)\);(.*)\mendmodule\M} $text -> name ports body]} {
        error "$path holds no module"
    }
    set instances {}
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq ""} {
            continue
        }
        if {[regexp {^(input|output|inout|wire)\M} $statement]} {
            continue
        }
        if {![regexp {^(\w+)\s+(\w+)\s*\((.*)\)$} $statement -> cell instance connections]} {
            error "$path: cannot read \"[string range $statement 0 60]\""
        }
        if {[catch {pin_nets $connections} pins]} {
            error "$path: $instance: $pins"
        }
        lappend instances [dict create instance $instance cell $cell pins $pins]
    }
    if {[llength $instances] == 0} {
        error "$path: module $name has no instance"
    }
    return $instances
}

# Named connections only. A pin left open, .A(), maps to an empty net.
proc block::pin_nets {connections} {
    set pins [dict create]
    if {[string trim $connections] eq ""} {
        return $pins
    }
    foreach connection [split $connections ,] {
        if {![regexp {^\s*\.(\w+)\s*\(\s*(\w*)\s*\)\s*$} $connection -> pin net]} {
            error "cannot read connection \"[string trim $connection]\""
        }
        if {[dict exists $pins $pin]} {
            error "pin $pin connected twice"
        }
        dict set pins $pin $net
    }
    return $pins
}

# Instances as {instance cell} pairs
proc block::netlist_instances {path} {
    return [lmap instance [netlist_connections $path] {
        list [dict get $instance instance] [dict get $instance cell]
    }]
}

# Every cell needs a LEF in lef_dir. A netlist cell that Liberty does not
# know either is reported as unknown, since no LEF of it was ever expected.
proc block::check_cells {netlist_cells flow_cells lef_dir liberty_cells} {
    foreach cell [lsort -unique [concat $netlist_cells $flow_cells]] {
        if {[file exists [file join $lef_dir $cell.lef]]} {
            continue
        }
        if {$cell in $netlist_cells && $cell ni $liberty_cells} {
            error "the netlist names $cell, which is no cell of the library (no Liberty and no LEF of it)"
        }
        error "no LEF of $cell in $lef_dir"
    }
}

# DEF
proc block::def_section {text name} {
    if {![regexp "\\n\\s*$name \[0-9\]+ ;(.*?)\\n\\s*END $name" $text -> body]} {
        error "no $name section"
    }
    return $body
}

proc block::def_components {path} {
    set text [read_file $path DEF]
    if {![regexp {\n\s*END DESIGN} $text]} {
        error "$path is cut off (no END DESIGN)"
    }
    if {[catch {def_section $text COMPONENTS} body]} {
        error "$path: $body"
    }
    set components {}
    foreach entry [split $body ";"] {
        set entry [string trim $entry]
        if {$entry eq ""} {
            continue
        }
        if {![regexp {^-\s+(\S+)\s+(\S+)} $entry -> instance master]} {
            error "$path: cannot read component \"[string range $entry 0 60]\""
        }
        lappend components [list $instance $master]
    }
    return $components
}

# FILL CHECK
# Signoff needs every row cell in the block, and filler_placement fills
# largest first, so a small size can drop out after any placement change.
proc block::check_fill {path} {
    variable fill_sizes
    set masters {}
    foreach component [def_components $path] {
        dict incr masters [lindex $component 1]
    }
    set missing {}
    foreach size $fill_sizes {
        if {![dict exists $masters rodup_fill_$size]} {
            lappend missing rodup_fill_$size
        }
    }
    if {[llength $missing] > 0} {
        error "the placed block has no [join $missing {, }]; every fill size must be in it"
    }
    return [dict filter $masters key rodup_fill_*]
}

# ROUTING CHECK
# The detailed router's violation report, as -output_drc writes it. The
# router writes it also when it is clean, so a missing report fails.
proc block::routing_violations {path} {
    set text [read_file $path "detailed-routing report"]
    set violations {}
    set current {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^violation type:\s*(.*)$} $line -> type]} {
            if {$current ne ""} {
                lappend violations $current
            }
            set current [dict create type $type]
        } elseif {[regexp {^srcs:\s*(.*)$} $line -> sources] && $current ne ""} {
            dict set current sources $sources
        } elseif {[regexp {^bbox = \(\s*([-0-9.]+),\s*([-0-9.]+)\s*\) - \(\s*([-0-9.]+),\s*([-0-9.]+)\s*\) on Layer (\S+)$} $line -> x1 y1 x2 y2 layer] && $current ne ""} {
            dict set current box [list $x1 $y1 $x2 $y2]
            dict set current layer $layer
        } else {
            error "$path: cannot read \"[string range $line 0 60]\""
        }
    }
    if {$current ne ""} {
        lappend violations $current
    }
    return $violations
}

proc block::check_routing {path} {
    set violations [routing_violations $path]
    set count [llength $violations]
    if {$count > 0} {
        set first [lindex $violations 0]
        set where ""
        if {[dict exists $first box]} {
            set where " at [dict get $first box] on [dict get $first layer]"
        }
        error "the detailed router left $count violation[expr {$count == 1 ? {} : {s}}], the first [dict get $first type]$where"
    }
}

# RESULTS
# Results are written under work and renamed into place only after every
# check has passed, so a failed run never leaves a result that looks good.
proc block::promote {work out name extensions} {
    foreach extension $extensions {
        if {![file exists [file join $work $name.$extension]]} {
            error "no $name.$extension was written"
        }
    }
    foreach extension $extensions {
        file rename -force [file join $work $name.$extension] [file join $out $name.$extension]
    }
}

proc block::clear {out name extensions} {
    foreach extension $extensions {
        file delete -force [file join $out $name.$extension]
    }
}
