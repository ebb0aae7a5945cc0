source [file join [file dirname [file normalize [info script]]] keeper_lib.tcl]

proc setting {name {default {}}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "$name is not set"
    }
    return $default
}

if {[catch {
    set rows [keeper::read_table seu/keeper_nodes.txt]
    set paths [lsort [glob -nocomplain cells/*/*.prs]]
    keeper::check_table $rows $paths
    set dir [setting SIGNOFF_DIR]
    file mkdir $dir
    set netlist [keeper::join_netlists [setting SIGNOFF_NETLIST] \
        [keeper::schematic_only $paths] [file join $dir netlist.spice]]
    set setup [dict create \
        header [setting SIGNOFF_HEADER] \
        netlist $netlist \
        dir $dir \
        seed [setting SIGNOFF_SEED 1]]
    if {[info exists ::env(SIGNOFF_VDD)] && $::env(SIGNOFF_VDD) ne ""} {
        dict set setup vdd $::env(SIGNOFF_VDD)
    }
    set lists {}
    foreach path [lsort [glob -nocomplain seu/lists/*.txt]] {
        set list [strike::read_list $path]
        if {[dict get $list kind] eq "pair"} {
            lappend lists $list
        }
    }
    set lines [keeper::run $rows $setup $lists]
} message]} {
    puts stderr "keeper: $message"
    exit 1
}
puts [join $lines \n]
