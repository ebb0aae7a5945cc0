proc assert_equal {actual expected} {
    if {$actual ne $expected} {
        error "expected \"$expected\", got \"$actual\""
    }
}

# Relative tolerance, with an absolute floor for answers near zero
proc assert_near {actual expected tolerance {floor 0}} {
    if {abs($actual - $expected) > max($tolerance * abs($expected), $floor)} {
        error "expected $expected within [expr {100 * $tolerance}] %, got $actual"
    }
}

proc figure_value {lines name} {
    set line [lsearch -inline -regexp $lines "^$name = \\S+\$"]
    if {$line eq ""} {
        error "no $name in \"[join $lines \n]\""
    }
    return [lindex $line 2]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Typical corner, written as signoff writes its header
proc tt_header {path {seed {}}} {
    set pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set pdk $::env(PDK_ROOT)
    }
    set lines [list "* tt" ".lib $pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"]
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".temp 25" ".param vdd=1.2"
    write_text $path [join $lines \n]\n
    return $path
}
