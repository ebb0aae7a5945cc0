source seu/keeper_lib.tcl

set cases tests/cases/keeper
set work [file normalize build/tests/keeper]
file delete -force $work
file mkdir $work

proc schematics {path} {
    set channel [open $path w]
    foreach netlist [lsort [glob cells/*/*.spice]] {
        set source [open $netlist r]
        puts $channel [read $source]
        close $source
    }
    close $channel
    return $path
}

proc setup {name netlist} {
    global work
    return [dict create header [tt_header $work/tt.spice] netlist $netlist \
        dir $work/$name seed 1]
}

set rows [keeper::read_table seu/keeper_nodes.txt]

# Synthetic fights for the figure picks
proc fight {ratio contention {restore {}}} {
    set fight [dict create method superposition stack 1e-4 keeper [expr {1e-4 / $ratio}] \
        superposed 1e-4 leak 1e-12 ratio $ratio level 0.1 contention $contention]
    if {$restore ne ""} {
        dict set fight restored [expr {$restore ne "never"}]
        dict set fight restore_ns [expr {$restore eq "never" ? 20.0 : $restore}]
    }
    return $fight
}

set pick_rows [lrange $rows 0 1]

# FIGURE PICKS
test keeper_least_ratio {
    set first [keeper::report $pick_rows [dict create runs 1 fights [list [fight 3.5 4] [fight 5 8]]]]
    set second [keeper::report $pick_rows [dict create runs 1 fights [list [fight 5 8] [fight 3.5 4]]]]
    assert_equal [figure_value $first current_ratio] 3.5
    assert_equal [figure_value $second current_ratio] 3.5
}

test keeper_largest_contention {
    set first [keeper::report $pick_rows [dict create runs 1 fights [list [fight 3.5 4] [fight 5 8]]]]
    set second [keeper::report $pick_rows [dict create runs 1 fights [list [fight 5 8] [fight 3.5 4]]]]
    assert_equal [figure_value $first contention_pct] 8
    assert_equal [figure_value $second contention_pct] 8
}

test keeper_largest_restore {
    set keeper_rows [lrange $rows 2 3]
    set first [keeper::report $keeper_rows [dict create runs 2 fights [list [fight 4 5 1.5] [fight 4 5 2.5]]]]
    set second [keeper::report $keeper_rows [dict create runs 2 fights [list [fight 4 5 2.5] [fight 4 5 1.5]]]]
    assert_equal [figure_value $first restore_ns] 2.5
    assert_equal [figure_value $second restore_ns] 2.5
    assert_equal [figure_value $first runs] 2
}

test keeper_percent {
    assert_near [keeper::percent 1.08 1.2 1.2] 10.0 1e-9
    assert_near [keeper::percent 0.12 0.0 1.2] 10.0 1e-9
    assert_near [keeper::percent 1.2 1.2 1.2] 0.0 1e-9
}

# RESTORE TIME
test keeper_restore_crossing {
    set times {0 1e-9 2e-9 3e-9 4e-9}
    set values {0 1.0 0.5 0.0 0.0}
    set restore [keeper::restore_time $times $values 0.5e-9 0.0 0.25]
    assert_equal [dict get $restore restored] 1
    assert_near [dict get $restore time] 2.0e-9 1e-9
}

test keeper_not_restored {
    set restore [keeper::restore_time {0 1e-9 2e-9} {0 1.0 0.8} 0.5e-9 0.0 0.12]
    assert_equal [dict get $restore restored] 0

    set lines [keeper::report [lrange $rows 2 3] \
        [dict create runs 2 fights [list [fight 4 5 1.5] [fight 4 5 never]]]]
    assert_equal [figure_value $lines restore_ns] 20
    if {![string match "*not restored within 20 ns*" [lindex $lines 1]]} {
        error "no comment on the missed restore: [lindex $lines 1]"
    }
}

expect_error keeper_never_disturbed {
    keeper::restore_time {0 1e-9 2e-9} {0 0.05 0.0} 0.5e-9 0.0 0.12
} {*never moved*}

# PAIR GAP
set dd_rows [lmap row $rows {
    if {[dict get $row cell] ne "rodup_ddc2_1" || [dict get $row kind] ne "keeper"} continue
    set row
}]

proc pair_list {gap} {
    return [dict create path pair_$gap cell rodup_ddc2_1 checked_in {_Ya _Yb} gap [expr {$gap * 1e-9}]]
}

proc dd_fights {restores} {
    return [lmap restore $restores {fight 4 5 $restore}]
}

test keeper_pair_gap_least_list {
    set fights [dd_fights {2.0 3.0 2.5 1.0}]
    assert_near [keeper::pair_gap_ratio $dd_rows $fights [list [pair_list 15] [pair_list 12]]] 4.0 1e-9
    assert_near [keeper::pair_gap_ratio $dd_rows $fights [list [pair_list 12] [pair_list 15]]] 4.0 1e-9
}

test keeper_pair_gap_longest_restore {
    assert_near [keeper::pair_gap_ratio $dd_rows [dd_fights {3.0 2.0 1.0 1.5}] [list [pair_list 15]]] 5.0 1e-9
    assert_near [keeper::pair_gap_ratio $dd_rows [dd_fights {1.0 1.5 2.0 3.0}] [list [pair_list 15]]] 5.0 1e-9
}

test keeper_pair_gap_printed {
    set lines [keeper::report $dd_rows [dict create runs 2 fights [dd_fights {2.0 3.0 2.5 1.0}]] \
        [list [pair_list 15]]]
    assert_near [figure_value $lines pair_gap_ratio] 5.0 1e-6
}

expect_error keeper_pair_gap_just_under {
    keeper::pair_gap_ratio $dd_rows [dd_fights {2.0 5.01 2.5 1.0}] [list [pair_list 15]]
} {*not more than three*}

expect_error keeper_pair_gap_no_restore {
    keeper::pair_gap_ratio $dd_rows [lmap row $dd_rows {fight 4 5}] [list [pair_list 15]]
} {*gives no restore time for the checked-in nodes of rodup_ddc2_1*}

# A keeper of a cell with no pair test is held to the same gap
set buffer_rows [lmap row $rows {
    if {[dict get $row cell] ne "rodup_ddpchb_1" || [dict get $row kind] ne "keeper"} continue
    set row
}]

test keeper_pair_gap_other_cell {
    set mixed [concat [lrange $dd_rows 0 1] [lrange $buffer_rows 0 1]]
    assert_near [keeper::pair_gap_ratio $mixed [dd_fights {2.0 1.0 4.0 1.5}] [list [pair_list 15]]] 3.75 1e-9
    assert_near [keeper::pair_gap_ratio $mixed [dd_fights {1.5 4.0 1.0 2.0}] [list [pair_list 15]]] 3.75 1e-9
}

expect_error keeper_pair_gap_other_cell_just_under {
    set mixed [concat [lrange $dd_rows 0 1] [lrange $buffer_rows 0 1]]
    keeper::pair_gap_ratio $mixed [dd_fights {2.0 1.0 1.0 5.01}] [list [pair_list 15]]
} {*not more than three*}

expect_error keeper_pair_gap_no_list {
    keeper::pair_gap_ratio $dd_rows [dd_fights {2.0 3.0 2.5 1.0}] {}
} {*no pair list*}

# TABLE AND RULES
test keeper_covers_weak_rules {
    set coverage [keeper::coverage $rows [glob cells/*/*.prs]]
    assert_equal [dict get $coverage missing] {}
    assert_equal [dict get $coverage stale] {}
    keeper::check_coverage $rows [glob cells/*/*.prs]
}

test keeper_uncovered_rule {
    set paths [concat [glob cells/*/*.prs] $cases/uncovered.prs]
    set coverage [keeper::coverage $rows $paths]
    assert_equal [dict get $coverage missing] {{keeper_case _Z down} {keeper_case _Z up}}
}

expect_error keeper_uncovered_fails {
    keeper::check_coverage $rows [concat [glob cells/*/*.prs] $cases/uncovered.prs]
} {*keeper_case _Z has no*}

expect_error keeper_stale_row {
    keeper::check_coverage $rows cells/rodup_c2_1/rodup_c2_1.prs
} {*row rodup_wc2_1 Y up fights no weak rule*}

expect_error keeper_bad_table {
    keeper::read_table $cases/bad_table.txt
} {*bad_table.txt:3: level of B*}

test keeper_fights_follow_rules {
    keeper::check_rules $rows [glob cells/*/*.prs]
}

proc cell_rows {rows cell} {
    return [lmap row $rows {
        if {[dict get $row cell] ne $cell} continue
        set row
    }]
}

test keeper_dd_rows {
    set dd [cell_rows $rows rodup_ddc2_1]
    assert_equal [lsort -unique [lmap row $dd {dict get $row node}]] {Ya Yb _Ya _Yb}
    foreach row $dd {
        assert_equal [dict get $row drawn] 0
        set node [dict get $row node]
        if {[string index $node 0] eq "_"} {
            assert_equal [dict get $row kind] keeper
        } else {
            assert_equal [dict get $row kind] staticizer
            assert_equal [dict get $row assert ${node}i] [dict get $row release ${node}i]
        }
    }
}

# Checker inputs follow the plain gates, and a gate holding its state gives no level.
test keeper_settle_plain_gates {
    set rules [dict get [prs::read cells/rodup_ddc2_1/rodup_ddc2_1.prs] rules]
    set levels [keeper::settle $rules {Aa 1 Ba 1 Ab 0 Bb 1 Yb 1 Yai 1} Ya here]
    assert_equal [dict get $levels _Ya] 0
    assert_equal [dict exists $levels _Yb] 0
    assert_equal [dict get $levels Ybi] 0
}

expect_error keeper_dd_gate_changed {
    keeper::check_rules [keeper::read_table $cases/dd_gate_changed.txt] [glob cells/*/*.prs]
} {*dd_gate_changed.txt:3: the release changes keeper gate Yb*}

expect_error keeper_dd_inner_gate_changed {
    keeper::check_rules [keeper::read_table $cases/dd_inner_changed.txt] [glob cells/*/*.prs]
} {*dd_inner_changed.txt:2: the release changes keeper gate Yai*}

expect_error keeper_dd_unknown_node {
    keeper::check_rules [keeper::read_table $cases/dd_unknown_node.txt] [glob cells/*/*.prs]
} {*dd_unknown_node.txt:2: rodup_ddc2_1 has no port or node Yci*}

expect_error keeper_dd_level_fought {
    keeper::check_rules [keeper::read_table $cases/dd_level_fought.txt] [glob cells/*/*.prs]
} {*dd_level_fought.txt:2: rule "~_Ya & ~_Yb -> Yb+" fights the level given to Yb*}

expect_error keeper_release_changes_gate {
    keeper::check_rules [keeper::read_table $cases/gate_changed.txt] [glob cells/*/*.prs]
} {*gate_changed.txt:3: the release changes keeper gate Y*}

expect_error keeper_stack_left_on {
    keeper::check_rules [keeper::read_table $cases/stack_left_on.txt] [glob cells/*/*.prs]
} {*stack_left_on.txt:2:*still fires in the release state*}

expect_error keeper_helps_stack {
    keeper::check_rules [keeper::read_table $cases/keeper_helps.txt] [glob cells/*/*.prs]
} {*keeper_helps.txt:2: weak rule "A & B & A -> Y-" must hold while asserted*}

proc stack_devices {} {
    global work
    set path $work/stack.spice
    set channel [open $path w]
    puts $channel $keeper::stack
    close $channel
    return [dict get [spice::read_netlist $path] keeper_stack devices]
}

# The drawn stack stands in for the plain and checker stacks of
# rodup_ddc2_1 in the leakage check, with in1 on the drain side.
test keeper_stack_sizes_dd {
    set drawn [stack_devices]
    set cell [dict get [spice::read_netlist cells/rodup_ddc2_1/rodup_ddc2_1.spice] rodup_ddc2_1 devices]
    set stacks {
        _Ya {XPa1 XPa2 XNa1 XNa2} Ya {XPa3 XPa4 XNa3 XNa4}
        _Yb {XPb1 XPb2 XNb1 XNb2} Yb {XPb3 XPb4 XNb3 XNb4}
    }
    dict for {node names} $stacks {
        foreach device $drawn name $names {
            set match [lsearch -inline -index 0 $cell $name]
            assert_equal [lrange $match 5 end] [lrange $device 5 end]
            if {[lindex $device 1] eq "drain"} {
                assert_equal [lindex $match 1] $node
            }
        }
    }
}

test keeper_stack_sizes {
    set drawn [stack_devices]
    set cell [dict get [spice::read_netlist cells/rodup_c2_1/rodup_c2_1.spice] rodup_c2_1 devices]
    foreach device $drawn {
        set name [lindex $device 0]
        set match [lsearch -inline -index 0 $cell $name]
        assert_equal [lrange $device 5 end] [lrange $match 5 end]
    }
    assert_equal [llength $drawn] 4
}

test keeper_extracted_name {
    set cells [spice::read_netlist $cases/extracted.spice]
    assert_equal [keeper::net_name $cells rodup_c2_1 _Y] y_
    set cells [spice::read_netlist cells/rodup_c2_1/rodup_c2_1.spice]
    assert_equal [keeper::net_name $cells rodup_c2_1 _Y] _Y
}

# SCHEMATIC-ONLY CELLS
# rodup_ddpchb_1 is placed but not routed, so it has no layout.tcl yet
test keeper_schematic_only {
    assert_equal [keeper::schematic_only [lsort [glob cells/*/*.prs]]] \
        {cells/rodup_ddpchb_1/rodup_ddpchb_1.spice cells/rodup_pchb4/rodup_pchb4.spice cells/rodup_pchb4/rodup_pchb4t.spice}
}

expect_error keeper_schematic_only_missing {
    keeper::schematic_only [list cells/rodup_c2_1/rodup_c2_1.prs $cases/schematic_only/lone.prs]
} {*lone.prs: no layout.tcl and no schematic *lone.spice}

test keeper_join_netlists {
    set path [keeper::join_netlists cells/rodup_c2_1/rodup_c2_1.spice \
        {cells/rodup_pchb4/rodup_pchb4.spice cells/rodup_pchb4/rodup_pchb4t.spice} $work/joined.spice]
    assert_equal [lsort [dict keys [spice::read_netlist $path]]] {rodup_c2_1 rodup_pchb4 rodup_pchb4t}
}

expect_error keeper_join_twice {
    keeper::join_netlists cells/rodup_c2_1/rodup_c2_1.spice cells/rodup_c2_1/rodup_c2_1.spice $work/twice.spice
} {rodup_c2_1 is in cells/rodup_c2_1/rodup_c2_1.spice and in the schematic-only *}

expect_error keeper_join_missing {
    keeper::join_netlists $cases/absent.spice cells/rodup_pchb4/rodup_pchb4.spice $work/missing.spice
} {*absent.spice: no such netlist}

# FAILURES
expect_error keeper_missing_netlist {
    keeper::run $rows [setup missing $cases/absent.spice]
} {*absent.spice: no such netlist*}

# An unlabelled net comes out of extraction under a made-up name. Forcing
# it by its schematic name must stop the bench before any deck runs.
expect_error keeper_inner_net_missing {
    set channel [open cells/rodup_ddc2_1/rodup_ddc2_1.spice r]
    set text [string map {Yai a_186_120#} [read $channel]]
    close $channel
    set netlist $work/unlabelled.spice
    set channel [open $netlist w]
    puts $channel $text
    close $channel
    try {
        keeper::run [cell_rows $rows rodup_ddc2_1] [setup unlabelled $netlist]
    } finally {
        if {[file exists $work/unlabelled/static.cir]} {
            error "a deck was written"
        }
    }
} {*keeper_nodes.txt:*: rodup_ddc2_1 has no net Yai, so it cannot be forced*}

expect_error keeper_garbled_netlist {
    keeper::run [cell_rows $rows rodup_c2_1] [setup garbled $cases/garbled.spice]
} {*ngspice failed*}

expect_error keeper_failed_measure_deck {
    set channel [open $cases/failed_measure.cir r]
    set text [read $channel]
    close $channel
    file mkdir $work/failed
    spice::simulate $work/failed/failed_measure.cir $text
} {*ngspice reported*}

expect_error keeper_measure_failed {
    keeper::read_results $cases/measure_failed.txt {i_assert_1 i_release_1 i_leak_1 v_free_1}
} {*no value for i_leak_1*}

expect_error keeper_not_a_number {
    keeper::read_results $cases/not_a_number.txt {i_assert_1 i_release_1 i_leak_1 v_free_1}
} {*i_leak_1 is not a number*}

expect_error keeper_empty_results {
    keeper::read_results $cases/empty.txt {i_assert_1}
} {*empty results*}

expect_error keeper_truncated_results {
    keeper::read_results $cases/truncated.txt {i_assert_1}
} {*truncated*}

# The bench must print no figure when it fails.
test keeper_exit_status {
    set failed [catch {
        exec env SIGNOFF_HEADER=[tt_header $work/tt.spice] \
            SIGNOFF_NETLIST=$cases/absent.spice SIGNOFF_DIR=$work/exit \
            tclsh seu/keeper.tcl 2>@1
    } output]
    assert_equal $failed 1
    if {[string match "*=*" $output]} {
        error "figures printed on failure: $output"
    }
}

# SCHEMATIC RUN AT TT
# Half b of rodup_ddc2_1 mirrors half a and is left out to save time, and so
# is rodup_ddpchb_1, whose rows the fight-part tests below run in part.
set tt_rows [lmap row $rows {
    if {[dict get $row node] in {_Yb Yb} || [dict get $row cell] eq "rodup_ddpchb_1"} continue
    set row
}]

test keeper_tt_schematic {
    set tt [keeper::measure $tt_rows [setup tt [schematics $work/schematics.spice]]]
    assert_equal [dict get $tt runs] 2
    assert_equal [llength [dict get $tt fights]] [llength $tt_rows]
    set lines [keeper::report $tt_rows $tt]
    foreach line $lines {
        if {[string index $line 0] eq "#"} {
            if {[string match "* = *" $line]} {
                error "comment reads as a figure: $line"
            }
        } elseif {![regexp {^[a-z_]+ = [-+0-9.e]+$} $line]} {
            error "unexpected line: $line"
        }
    }
    foreach name {current_ratio contention_pct restore_ns runs} {
        figure_value $lines $name
    }
}

test keeper_restore_every_keeper {
    set lines [keeper::report $tt_rows $tt]
    set restores {}
    foreach row $tt_rows fight [dict get $tt fights] line [lrange $lines 0 [llength $tt_rows]-1] {
        if {[dict get $row kind] ne "keeper"} {
            assert_equal [dict exists $fight restore_ns] 0
            continue
        }
        assert_equal [dict get $fight restored] 1
        if {![string match "*, restored in *" $line]} {
            error "no restore time in \"$line\""
        }
        lappend restores [dict get $fight restore_ns]
    }
    assert_equal [llength $restores] 4
    assert_near [figure_value $lines restore_ns] [spice::greatest $restores] 1e-5
}

# The checked-in node also carries the checker gates.
test keeper_dd_restore_slower {
    set bare [dict create]
    foreach row $tt_rows fight [dict get $tt fights] {
        if {[dict get $row cell] eq "rodup_wc2_1"} {
            dict set bare [dict get $row sense] [dict get $fight restore_ns]
        }
    }
    foreach row $tt_rows fight [dict get $tt fights] {
        if {[dict get $row cell] eq "rodup_ddc2_1" && [dict get $row kind] eq "keeper"
                && [dict get $fight restore_ns] <= [dict get $bare [dict get $row sense]]} {
            error "[dict get $row node] [dict get $row sense] restores faster than rodup_wc2_1"
        }
    }
}

test keeper_direct_and_superposed {
    foreach row $tt_rows fight [dict get $tt fights] {
        if {[dict get $row drawn]} {
            assert_near [dict get $fight superposed] [dict get $fight stack] 0.01
            assert_near [dict get $fight superposed_ratio] [dict get $fight ratio] 0.01
        }
    }
}

# Split-branch copy of the schematic: every drain or source on _Y gets its
# own port, joined to the node through a 0 V source.
proc split_deck {header results} {
    set devices [dict get [spice::read_netlist cells/rodup_c2_1/rodup_c2_1.spice] rodup_c2_1 devices]
    set body {}
    set branches {}
    foreach device $devices {
        set name [string tolower [lindex $device 0]]
        set split 0
        foreach position {1 3} {
            if {[lindex $device $position] eq "_Y"} {
                lset device $position y_$name
                set split 1
            }
        }
        if {$split} {
            dict set branches $name [expr {[lindex $device 2] in {A B} ? "stack" : "keeper"}]
        }
        lappend body [join $device]
    }
    set ports [lmap name [dict keys $branches] {string cat y_ $name}]

    set lines [list "split branches of rodup_c2_1" ".include $header"]
    lappend lines ".subckt c2_split A B Y VDD VSS _Y [join $ports]" {*}$body .ends
    lappend lines "Vsupply vdd 0 {vdd}"
    foreach copy {a r} inputs {{0 0} {vdd 0}} {
        set joins [lmap name [dict keys $branches] {string cat b$copy _ $name}]
        lappend lines "x$copy [join $inputs] vdd vdd 0 n$copy [join $joins] c2_split"
        lappend lines "vf$copy n$copy 0 {vdd/2}"
        foreach name [dict keys $branches] {
            lappend lines "v${copy}_$name b${copy}_$name n$copy 0"
        }
    }
    lappend lines {*}[spice::control_head [dict get [spice::read_header $header] osdi]] op
    foreach copy {a r} {
        foreach part {stack keeper} {
            set sum [lmap name [dict keys $branches] {
                if {[dict get $branches $name] ne $part} continue
                string cat v${copy}_$name#branch
            }]
            lappend lines "let ${part}_$copy = [join $sum { + }]" "print ${part}_$copy >> $results"
        }
    }
    lappend lines "echo end >> $results" quit .endc .end
    return [join $lines \n]\n
}

test keeper_split_branch {
    file mkdir $work/split
    set results $work/split/split.txt
    file delete $results
    spice::simulate $work/split/split.cir [split_deck [tt_header $work/tt.spice] $results]
    set values [keeper::read_results $results {stack_a keeper_a stack_r keeper_r}]
    set stack [dict get $values stack_a]
    set keeper [expr {-[dict get $values keeper_a]}]
    if {abs([dict get $values stack_r]) > 0.01 * $keeper} {
        error "off-stack leakage [dict get $values stack_r] A against keeper $keeper A"
    }

    set row [lindex $tt_rows 0]
    assert_equal [list [dict get $row cell] [dict get $row node] [dict get $row sense]] {rodup_c2_1 _Y up}
    assert_near [dict get [lindex [dict get $tt fights] 0] ratio] [expr {$stack / $keeper}] 0.05
}

# Hand estimate of the restore time. The node stays about one junction drop
# beyond the far rail until the strike current has fallen to the keeper
# current, at fall * ln(peak / keeper). The keeper must then still carry the
# rest of the strike charge (keeper * fall) and swing the node charge.
proc junction_capacitance {device} {
    # Zero-bias values of the kit's lv devices in sg13g2_moslv_parm.lib
    set kit {
        sg13_lv_nmos {bottom 0.97636e-3 sti 2.5279e-11 gate 3e-11 lov 2.9423e-8 toxovo 2.2404e-9}
        sg13_lv_pmos {bottom 0.86306e-3 sti 3.1915e-11 gate 2.7474e-11 lov 2.5254e-8 toxovo 1.9704e-9}
    }
    set model [lindex $device 5]
    set width [spice_number [device_parameter $device w]]

    # The kit's subcircuit default for one finger
    set area [expr {$width * 0.34e-6}]
    set perimeter [expr {2 * ($width + 0.34e-6)}]

    dict with kit $model {}
    set overlap [expr {3.9 * 8.854e-12 * $lov / $toxovo}]
    return [expr {$area * $bottom + $perimeter * $sti + $width * ($gate + $overlap)}]
}

proc device_parameter {device name} {
    foreach word $device {
        if {[regexp "^$name=(\\S+)\$" $word -> value]} {
            return $value
        }
    }
    error "no $name in $device"
}

proc spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> value unit]} {
        return [expr {$value * ($unit eq "" ? 1 : [dict get $scales $unit])}]
    }
    error "cannot read $text"
}

proc node_capacitance {devices node} {
    set total 0.0
    foreach device $devices {
        if {[lindex $device 1] eq $node || [lindex $device 3] eq $node} {
            set total [expr {$total + [junction_capacitance $device]}]
        }
    }
    return $total
}

test keeper_restore_hand {
    set cells [spice::read_netlist $work/schematics.spice]
    set stack [stack_devices]
    set capacitance [expr {[node_capacitance [dict get $cells rodup_wc2_1 devices] Y]
        + [node_capacitance $stack drain]}]
    set vdd 1.2
    set peak [expr {$keeper::charge / ($keeper::fall - $keeper::rise)}]
    set swing [expr {0.7 + (1 - $keeper::band) * $vdd}]

    foreach row $tt_rows fight [dict get $tt fights] {
        if {[dict get $row cell] ne "rodup_wc2_1"} {
            continue
        }
        assert_equal [dict get $fight restored] 1
        set current [dict get $fight keeper]
        set estimate [expr {1e9 * ($keeper::fall * (log($peak / $current) + 1)
            + $capacitance * $swing / $current)}]
        set simulated [dict get $fight restore_ns]
        set factor [expr {max($estimate / $simulated, $simulated / $estimate)}]
        if {$factor > 1.5} {
            error "[dict get $row sense]: simulated $simulated ns, estimate $estimate ns\
                from [expr {$capacitance * 1e15}] fF"
        }
    }
}

# FIGHT PARTS
proc row_of {rows cell node sense} {
    foreach row $rows {
        if {[list [dict get $row cell] [dict get $row node] [dict get $row sense]] eq [list $cell $node $sense]} {
            return $row
        }
    }
    error "no row $cell $node $sense"
}

proc part_devices {lines} {
    return [lsort [lmap line [lrange $lines 1 end-1] {
        if {![string match X* $line]} continue
        lindex $line 0
    }]]
}

set schematic_cells [spice::read_netlist [schematics $work/part_schematics.spice]]

# The stack and the staticizer of _Y, and not the output inverter
test keeper_part_c2_1 {
    set row [row_of $rows rodup_c2_1 _Y up]
    set lines [keeper::part $schematic_cells $row [dict get $row assert] part_c2]
    assert_equal [part_devices $lines] [lsort {XN1 XN2 XP1 XP2 XN4 XN5 XN6 XP4 XP5}]
    assert_equal [lindex $lines 0] ".subckt part_c2 A B Y VDD VSS"
    assert_equal [lsearch -all -inline $lines vgate*] {}
}

# The checker of lvca sees _lvia and _lvib, which the rules settle low when
# both copies of the input are valid
test keeper_part_gate_levels {
    set row [row_of $rows rodup_ddpchb_1 lvca up]
    set lines [keeper::part $schematic_cells $row [dict get $row assert] part_lvca]
    set sources [lmap line $lines {
        if {![string match vgate* $line]} continue
        lrange $line 1 3
    }]
    assert_equal [lsort $sources] {{_lvia 0 0} {_lvib 0 0}}
    assert_equal [part_devices $lines] [lsort {XNa3 XNa4 XPa3 XPa4 XNa6 XNa7 XNa8 XPa6 XPa7}]
}

expect_error keeper_part_gate_without_level {
    set row [row_of $rows rodup_ddpchb_1 lvca up]
    keeper::part $schematic_cells $row [dict remove [dict get $row assert] L0b] part_bad
} {*gate _lvib of XNa4 has no level from the rules*}

expect_error keeper_part_resistor {
    set cells [spice::read_netlist $cases/resistor.spice]
    set row [row_of $rows rodup_c2_1 _Y up]
    keeper::part $cells $row [dict get $row assert] part_resistor
} {*R1 of rodup_c2_1 is neither a transistor nor a capacitor*}

# Second simulation: the same fight on a full instance of the cell, forced
# and measured as the static deck does
test keeper_part_against_full_cell {
    set row [row_of $rows rodup_ddpchb_1 _R0ia down]
    set assert [dict get $row assert]
    set header [tt_header $work/tt.spice]
    set setup [dict create header $header netlist [file normalize cells/rodup_ddpchb_1/rodup_ddpchb_1.spice] \
        osdi [dict get [spice::read_header $header] osdi] header_seed {} seed 1]
    set results $work/full/full.txt
    file mkdir $work/full
    file delete $results
    set lines [keeper::deck_head "full against part" $setup]
    lappend lines {*}[keeper::place $schematic_cells $row xfull $assert nfull]
    lappend lines {*}[keeper::part $schematic_cells $row $assert part_full]
    lappend lines {*}[keeper::place $schematic_cells $row xpart $assert npart part_full]
    foreach copy {full part} {
        lappend lines "vf$copy x$copy._r0ia 0 {vdd/2}"
    }
    lappend lines {*}[spice::control_head [dict get $setup osdi]] op
    foreach copy {full part} {
        lappend lines "let i_$copy = vf$copy#branch" "print i_$copy >> $results"
    }
    lappend lines "echo end >> $results" quit .endc .end
    spice::simulate $work/full/full.cir [join $lines \n]\n
    set values [keeper::read_results $results {i_full i_part}]
    if {abs([dict get $values i_full]) < 1e-6} {
        error "no fight current: [dict get $values i_full]"
    }
    assert_near [dict get $values i_part] [dict get $values i_full] 0.01
}

expect_error keeper_part_no_rules {
    keeper::rules rodup_absent_1
} {0 rule files cells/\*/rodup_absent_1.prs for rodup_absent_1, not one}
