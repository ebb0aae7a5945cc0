proc assert_equal {actual expected} {
    if {$actual ne $expected} {
        error "expected \"$expected\", got \"$actual\""
    }
}

proc assert_near {actual expected tolerance} {
    if {abs($actual - $expected) > $tolerance * abs($expected)} {
        error "expected $expected within [expr {100 * $tolerance}] %, got $actual"
    }
}

proc figure_value {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    error "no $name in \"[join $lines \n]\""
}
