source block/block.tcl
source block/figures.tcl

proc assert_equal {actual expected} {
    if {$actual ne $expected} {
        error "expected \"$expected\", got \"$actual\""
    }
}

proc assert_error {body pattern} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error raised"
    }
    if {![string match $pattern $message]} {
        error "error \"$message\" does not match \"$pattern\""
    }
}

set cases tests/cases/block
set work [file normalize build/tests/block]
file delete -force $work
file mkdir $work

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# FILL CHECK
test block_fill_every_size {
    assert_equal [block::check_fill $cases/placed.def] {rodup_fill_8 1 rodup_fill_4 1 rodup_fill_2 1 rodup_fill_1 1}
}

expect_error block_fill_one_missing {
    block::check_fill $cases/no_fill_1.def
} {the placed block has no rodup_fill_1;*}

test block_fill_each_size_missing {
    set text [block::read_file $cases/placed.def DEF]
    foreach size $block::fill_sizes {
        set path [write_text $work/no_fill_$size.def [regsub -line "^.*rodup_fill_$size .*\n" $text ""]]
        assert_error {block::check_fill $path} "*has no rodup_fill_$size;*"
    }
}

expect_error block_fill_cut_off {
    block::check_fill $cases/cut_off.def
} {*cut off*}

expect_error block_fill_garbled_component {
    block::check_fill $cases/garbled_component.def
} {*cannot read component*keeper*}

expect_error block_fill_no_file {
    block::check_fill $cases/absent.def
} {no DEF at *}

# ROUTING CHECK
test block_routing_clean {
    block::check_routing [write_text $work/clean.rpt ""]
}

expect_error block_routing_one_violation {
    block::check_routing $cases/one_violation.rpt
} {the detailed router left 1 violation, the first Metal Spacing at 0.1400 14.8450 0.3400 15.0200 on Metal2}

expect_error block_routing_violations {
    block::check_routing $cases/violations.rpt
} {the detailed router left 4 violations, the first Short *}

expect_error block_routing_garbled {
    block::check_routing $cases/garbled.rpt
} {*cannot read*}

expect_error block_routing_no_report {
    block::check_routing $work/absent.rpt
} {no detailed-routing report at *}

# RESULTS
test block_promote {
    set results $work/promote
    file mkdir $results/work
    foreach extension {odb def} {
        write_text $results/work/ddjoin.$extension $extension
    }
    block::promote $results/work $results ddjoin {odb def}
    assert_equal [lsort [glob -tails -directory $results ddjoin.*]] {ddjoin.def ddjoin.odb}
}

test block_promote_incomplete {
    set results $work/incomplete
    file mkdir $results/work
    write_text $results/work/ddjoin.odb odb
    assert_error {block::promote $results/work $results ddjoin {odb def}} {no ddjoin.def was written}
    assert_equal [glob -nocomplain -directory $results ddjoin.*] {}
}

# NETLIST
test block_netlist_instances {
    assert_equal [block::netlist_instances block/ddjoin.v] \
        {{tree0 rodup_ddc2_1} {tree1 rodup_ddc2_1} {tree_top rodup_ddc2_1} {plain rodup_c2_1} {keeper rodup_wc2_1}\
         {ring_a rodup_pchbt_1} {ring_b rodup_pchb_1} {ring_c rodup_pchb_1}}
}

expect_error block_netlist_garbled {
    block::netlist_instances $cases/garbled.v
} {*cannot read*rodup_c2_1 plain*}

test block_netlist_connections {
    set instances [block::netlist_connections block/ddjoin.v]
    assert_equal [lindex $instances 0] \
        {instance tree0 cell rodup_ddc2_1 pins {Aa ack0a Ab ack0b Ba ack1a Bb ack1b Ya pair0a Yb pair0b}}
}

proc one_instance {name line} {
    global work
    return [write_text $work/$name.v "module one (input a, b, output y);\n    $line\nendmodule\n"]
}

test block_netlist_open_pin {
    set instances [block::netlist_connections [one_instance open_pin "rodup_c2_1 plain (.A(a), .B( ), .Y(y));"]]
    assert_equal [dict get [lindex $instances 0] pins] {A a B {} Y y}
}

expect_error block_netlist_positional {
    block::netlist_connections [one_instance positional "rodup_c2_1 plain (a, b, y);"]
} {*: plain: cannot read connection "a"}

expect_error block_netlist_pin_twice {
    block::netlist_connections [one_instance twice "rodup_c2_1 plain (.A(a), .A(b), .Y(y));"]
} {*: plain: pin A connected twice}

expect_error block_netlist_bus_bit {
    block::netlist_connections [one_instance bus "rodup_c2_1 plain (.A(a\[0\]), .B(b), .Y(y));"]
} {*: plain: cannot read connection ".A(a\[0\])"}

expect_error block_netlist_no_module {
    block::netlist_instances [write_text $work/empty.v "// nothing here\n"]
} {*holds no module}

test block_cells_present {
    block::check_cells {rodup_c2_1 rodup_wc2_1} {rodup_tap_1} lef {rodup_c2_1 rodup_wc2_1}
}

expect_error block_cells_unknown {
    block::check_cells {rodup_c2_1 rodup_xor2_1} {} lef {rodup_c2_1 rodup_wc2_1}
} {the netlist names rodup_xor2_1, which is no cell of the library*}

expect_error block_cells_no_lef {
    block::check_cells {rodup_c2_1 rodup_wc2_1} {} $work {rodup_c2_1 rodup_wc2_1}
} "no LEF of rodup_c2_1 in $work"

expect_error block_cells_no_tap_lef {
    block::check_cells {rodup_c2_1} {rodup_tap_9} lef {rodup_c2_1}
} {no LEF of rodup_tap_9 in lef}

# FIGURES
test block_figures {
    set figures [block_figures $cases/routed.def lef lef/rodup_site.lef]
    assert_equal [dict get $figures die] {20.16 23.52}
    assert_equal [dict get $figures core] {11.52 11.76 2}
    assert_equal [lsort -stride 2 [dict get $figures wire]] {Metal1 1.1 Metal2 2.0 Metal3 3.0}
    assert_equal [dict get $figures counts] {rodup_c2_1 1 rodup_wc2_1 1}
}

test block_figures_rows_either_order {
    set figures [block_figures $cases/rows_swapped.def lef lef/rodup_site.lef]
    assert_equal [dict get $figures core] {11.52 11.76 2}
}

expect_error block_figures_after_via {
    block_figures $cases/after_via.def lef lef/rodup_site.lef
} {*net enable: path on Metal2 goes on after a via}

expect_error block_figures_garbled_point {
    block_figures $cases/garbled_point.def lef lef/rodup_site.lef
} {*net enable0: cannot read point*}

expect_error block_figures_no_nets {
    block_figures $cases/no_nets.def lef lef/rodup_site.lef
} {*no NETS section}

expect_error block_figures_unknown_cell_size {
    block_figures $cases/routed.def $work lef/rodup_site.lef
} {no LEF at *rodup_c2_1.lef}

test block_figures_table {
    set figures [block_figures $cases/routed.def lef lef/rodup_site.lef]
    write_rst $figures $work/figures.rst "make block" 2000-01-01 "OpenROAD test"
    set text [block::read_file $work/figures.rst figures]
    foreach wanted {
        "core area                   135.48 um2"
        "utilisation, logic cells    31.2 %"
        "total   6.10"
        "run on 2000-01-01 with OpenROAD test."
    } {
        if {[string first $wanted $text] < 0} {
            error "no \"$wanted\" in\n$text"
        }
    }
}

# FLOW ON BAD INPUTS
# Each run starts with stale results in its folder, which the flow must remove
# before it fails.
proc flow_run {name {environment {}} {flow block/flow.tcl}} {
    global work
    set out $work/$name
    file delete -force $out
    file mkdir $out
    foreach extension {odb def gds png rst} {
        write_text $out/ddjoin.$extension stale
    }
    set environment [list BLOCK_OUT $out {*}$environment]
    foreach {key value} $environment {
        set ::env($key) $value
    }
    set failed [catch {exec openroad -exit -no_init $flow > $out/flow.log 2>@1}]
    foreach {key value} $environment {
        unset ::env($key)
    }
    set log [block::read_file $out/flow.log log]
    set left {}
    foreach extension {odb def gds png rst} {
        if {[file exists $out/ddjoin.$extension]} {
            lappend left ddjoin.$extension
        }
    }
    if {[llength $left] > 0} {
        error "results left behind: $left"
    }
    if {!$failed} {
        error "the flow passed"
    }
    if {![regexp -line {^Error: .*$} $log message]} {
        error "no error line in the log"
    }
    return $message
}

proc lef_copy {name without} {
    global work
    set folder $work/$name.lef
    file delete -force $folder
    file mkdir $folder
    foreach path [glob build/lef/*.lef] {
        if {[file rootname [file tail $path]] ne $without} {
            file copy $path $folder
        }
    }
    return $folder
}

test block_flow_missing_cell_lef {
    set message [flow_run missing_cell_lef [list BLOCK_LEF [lef_copy missing_cell rodup_wc2_1]]]
    assert_equal [string match "*no LEF of rodup_wc2_1 in *" $message] 1
}

test block_flow_missing_tap_lef {
    set message [flow_run missing_tap_lef [list BLOCK_LEF [lef_copy missing_tap rodup_tap_1]]]
    assert_equal [string match "*no LEF of rodup_tap_1 in *" $message] 1
}

test block_flow_unknown_cell {
    set message [flow_run unknown_cell [list BLOCK_NETLIST $cases/unknown_cell.v]]
    assert_equal [string match "*the netlist names rodup_xor2_1, which is no cell of the library*" $message] 1
}

test block_flow_open_input {
    set message [flow_run open_input [list BLOCK_NETLIST $cases/open_input.v]]
    assert_equal [string match "*keeper/B is not connected*" $message] 1
}

test block_flow_undriven_input {
    set message [flow_run undriven_input [list BLOCK_NETLIST $cases/undriven_input.v]]
    assert_equal [string match "*keeper/B is on net spare, which nothing drives*" $message] 1
}

test block_flow_unread_output {
    set message [flow_run unread_output [list BLOCK_NETLIST $cases/unread_output.v]]
    assert_equal [string match "*tree2/Ya drives net spare_a, which nothing reads*" $message] 1
}

test block_flow_garbled_netlist {
    set message [flow_run garbled_netlist [list BLOCK_NETLIST $cases/garbled.v]]
    assert_equal [string match "*cannot read*" $message] 1
}

# A copy of the flow that routes on two layers with a single router pass,
# which leaves violations. It routes the DD join alone (the block before the
# ring was added), because the whole block takes minutes to route this way.
test block_flow_routing_violation {
    set text [block::read_file block/flow.tcl flow]
    foreach {from to} [list \
        "set root \[file normalize \[file join \[file dirname \[info script\]\] ..\]\]" "set root [list [pwd]]" \
        "set_routing_layers -signal Metal1-Metal4" "set_routing_layers -signal Metal1-Metal2" \
        "global_route\n" "global_route -allow_congestion\n" \
        "detailed_route " "detailed_route -droute_end_iter 1 "] {
        if {[string first $from $text] < 0} {
            error "the flow no longer holds \"$from\""
        }
        set text [string map [list $from $to] $text]
    }
    set flow [write_text $work/flow_two_layers.tcl $text]
    set message [flow_run routing_violation [list BLOCK_NETLIST $cases/join.v] $flow]
    assert_equal [string match "*the detailed router left * violation*" $message] 1
}

# MERGE AND PICTURE
proc python_run {arguments} {
    set python /opt/eda/bin/python
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    if {![catch {exec $python {*}$arguments 2>@1} output]} {
        error "passed: $output"
    }
    return $output
}

proc kit {path} {
    set pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set pdk $::env(PDK_ROOT)
    }
    return $pdk/ihp-sg13g2/$path
}

test block_merge_missing_gds {
    set output [python_run [list block/merge.py $cases/routed.def $work/merged.gds \
        --map [kit libs.tech/klayout/tech/sg13g2.map] \
        --lef [kit libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef] lef/rodup_site.lef lef/rodup_c2_1.lef lef/rodup_wc2_1.lef \
        --cells build/gds/rodup_c2_1.gds]]
    assert_equal [string match "*no GDS of rodup_wc2_1; a cell is never drawn from its LEF*" $output] 1
    assert_equal [file exists $work/merged.gds] 0
}

test block_merge_cut_off {
    set output [python_run [list block/merge.py $cases/cut_off.def $work/merged.gds \
        --map [kit libs.tech/klayout/tech/sg13g2.map] \
        --lef [kit libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef] lef/rodup_site.lef \
        --cells build/gds/rodup_c2_1.gds]]
    assert_equal [string match "*is cut off or is not DEF*" $output] 1
    assert_equal [file exists $work/merged.gds] 0
}

test block_picture_no_gds {
    set output [python_run [list block/picture.py $work/absent.gds $work/absent.png \
        --layers [kit libs.tech/klayout/tech/sg13g2.lyp]]]
    assert_equal [string match "*no file*absent.gds*" $output] 1
    assert_equal [file exists $work/absent.png] 0
}
