source [file join [file dirname [file normalize [info script]]] ring_lib.tcl]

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
    if {[llength $argv] != 1} {
        error "usage: tclsh seu/ring.tcl NETLIST.v"
    }
    set setup [dict create \
        header [setting SIGNOFF_HEADER] \
        netlist [setting SIGNOFF_NETLIST] \
        dir [setting SIGNOFF_DIR] \
        seed [setting SIGNOFF_SEED 1]]
    if {[info exists ::env(SIGNOFF_VDD)] && $::env(SIGNOFF_VDD) ne ""} {
        dict set setup vdd $::env(SIGNOFF_VDD)
    }
    set lines [ring::run [lindex $argv 0] $setup]
} message]} {
    puts stderr "ring: $message"
    exit 1
}
puts [join $lines \n]
