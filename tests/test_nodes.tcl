source prs/nodes.tcl

set cases tests/cases/nodes

proc assert_equal {actual expected} {
    if {$actual ne $expected} {
        error "expected \"$expected\", got \"$actual\""
    }
}

proc assert_same {actual expected} {
    assert_equal [lsort -dictionary $actual] [lsort -dictionary $expected]
}

# RODUP_PCHB4, COUNTED BY READING EACH LINE
# Taken from the netlist one line at a time: the ports, then each device's
# gate for the nodes and all four terminals for the nets.
set pchb4_nodes {
    L0 L1 L2 L3 Le R0 R1 R2 R3 Re RN
    rst
    _lv
    _rv
    _Le
    _R0
    _R1
    _R2
    _R3
}

set pchb4_nets {
    L0 L1 L2 L3 Le R0 R1 R2 R3 Re RN
    rst
    _lv lvp1 lvp2 lvp3
    _rv rvp1 rvp2 rvp3
    _Le len1 lep1 lep2
    lekn1 lekn2 lekp1
    _R0 r0n1 r0n2 r0n3 r0p1
    r0kn1 r0kn2 r0kp1
    _R1 r1n1 r1n2 r1n3 r1p1
    r1kn1 r1kn2 r1kp1
    _R2 r2n1 r2n2 r2n3 r2p1
    r2kn1 r2kn2 r2kp1
    _R3 r3n1 r3n2 r3n3 r3p1
    r3kn1 r3kn2 r3kp1
}

test nodes_pchb4 {
    set count [nodes::count cells/rodup_pchb4/rodup_pchb4.spice rodup_pchb4]
    assert_same [dict get $count nodes] $pchb4_nodes
    assert_same [dict get $count nets] $pchb4_nets
    assert_equal [dict get $count node_count] 19
    assert_equal [dict get $count net_count] 59
    assert_equal [dict get $count device_count] 87
}

# The plain dual-rail buffer: seven ports, the two precharged nodes, the two
# validity nodes and the acknowledge node _en
test nodes_pchb_1 {
    set count [nodes::count cells/rodup_pchb_1/rodup_pchb_1.spice rodup_pchb_1]
    assert_same [dict get $count nodes] {L0 L1 Le R0 R1 Re RN _R0 _R1 _lv _rv _en}
    assert_equal [dict get $count net_count] 36
    assert_equal [dict get $count device_count] 51
}

# The DD buffer: fourteen ports, and in each half five checked-in nodes, the
# checked-out validity nodes, the inner nodes of the two validity checkers and
# the three staticizer inverters
test nodes_ddpchb_1 {
    set count [nodes::count cells/rodup_ddpchb_1/rodup_ddpchb_1.spice rodup_ddpchb_1]
    assert_same [dict get $count nodes] {
        L0a L1a L0b L1b Lea Leb R0a R1a R0b R1b Rea Reb RNa RNb
        _lvia _rvia _enia _R0ia _R1ia _lva _rva lvca rvca Leai R0ai R1ai
        _lvib _rvib _enib _R0ib _R1ib _lvb _rvb lvcb rvcb Lebi R0bi R1bi
    }
    assert_equal [dict get $count node_count] 38
    assert_equal [dict get $count net_count] 138
    assert_equal [dict get $count device_count] 208
}

test nodes_c2_1 {
    set count [nodes::count cells/rodup_c2_1/rodup_c2_1.spice rodup_c2_1]
    assert_same [dict get $count nodes] {A B Y _Y}
    assert_same [dict get $count nets] {A B Y _Y sn1 sp1 kn1 kn2 kp1}
}

# Only the named subcircuit counts. Spare is a port on no gate, mid and out
# are reached only through drains and sources, and y is the port Y.
test nodes_drain_and_port {
    set count [nodes::count $cases/counting.spice counting]
    assert_equal [dict get $count nodes] {A B Y Spare}
    assert_equal [dict get $count nets] {A B Y Spare mid out}
    assert_equal [dict get $count device_count] 5
}

test nodes_command_line {
    set lines [split [exec tclsh prs/nodes.tcl $cases/counting.spice counting] \n]
    assert_equal $lines {{cell counting} {transistors 5} {nodes 4: A B Y Spare} {nets 6: A B Y Spare mid out}}
}

# BAD NETLISTS
expect_error nodes_missing_netlist {
    nodes::count $cases/absent.spice counting
} {*absent.spice: no such netlist}

expect_error nodes_missing_subcircuit {
    nodes::count $cases/counting.spice rodup_nokit
} {*counting.spice has no subcircuit rodup_nokit}

expect_error nodes_three_terminals {
    nodes::count $cases/three_terminals.spice garbled
} {*three_terminals.spice:2: expected drain, gate, source, bulk and model*}

expect_error nodes_parameter_between {
    nodes::count $cases/parameter_between.spice garbled
} {*parameter_between.spice:3: "VDD" after the parameters}

expect_error nodes_unknown_model {
    nodes::count $cases/unknown_model.spice garbled
} {*unknown_model.spice:2: XN1 calls nokit_nmos, which is not a transistor}

expect_error nodes_no_ends {
    nodes::count $cases/no_ends.spice garbled
} {*no_ends.spice: .subckt garbled has no .ends}

expect_error nodes_stray_continuation {
    nodes::count $cases/stray_continuation.spice garbled
} {*stray_continuation.spice:1: continuation with no card before it}

expect_error nodes_resistor {
    nodes::count $cases/resistor.spice garbled
} {*resistor.spice:3: cannot count "R1 Y A 1k"}

test nodes_command_line_fails {
    set failed [catch {exec tclsh prs/nodes.tcl $cases/absent.spice counting 2>@1} output]
    assert_equal $failed 1
    if {![string match "nodes: *no such netlist*" $output] || [string match "*nets *" $output]} {
        error "unexpected output on failure: $output"
    }
}
