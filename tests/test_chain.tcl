# Magic stubs: every paint records the current box
set painted {}
set current {}
proc box {args} {
    global current
    set current [lmap value $args {string map {um {}} $value}]
}
proc paint {layer} {
    global painted current
    lappend painted [list $layer {*}$current]
}

source layout/template.tcl

set cases tests/cases/chain

proc assert_equal {actual expected} {
    if {$actual ne $expected} {
        error "expected \"$expected\", got \"$actual\""
    }
}

proc assert_near {actual expected} {
    if {abs($actual - $expected) > 1e-6} {
        error "expected $expected, got $actual"
    }
}

proc place {text widths {row n}} {
    set elements [rodup::chain_parse cell $row $text]
    return [rodup::chain_place cell $row 0 $elements $widths]
}

proc gate_x {placement index} {
    return [dict get [lindex [dict get $placement gates] $index] x1]
}

proc diffusion {placement index} {
    return [lindex [dict get $placement diffusions] $index]
}

# Gap from the right edge of gate 0 to the left edge of gate 1
proc gap {placement} {
    return [expr {[gate_x $placement 1] - [dict get [lindex [dict get $placement gates] 0] x2]}]
}

proc painted_layer {layer} {
    global painted
    return [lmap rect $painted {expr {[lindex $rect 0] eq $layer ? [lrange $rect 1 end] : [continue]}}]
}

# GAP TABLE
# Chains start at x = 0, so the first gate sits at Cnt.f + cut + Cnt.c = 0.34.
test chain_gap_same_bare_flat {
    set placement [place {VSS -A-A- Y} {0.60 0.60}]
    assert_near [gate_x $placement 0] 0.34
    assert_near [gap $placement] 0.18
}

test chain_gap_other_bare_flat {
    set placement [place {VSS -A- -B- Y} {0.60 0.60}]
    assert_near [gap $placement] 0.35
}

test chain_gap_same_bare_step {
    set placement [place {VSS -K-K- Y} {0.60 0.15}]
    assert_near [gap $placement] 0.30
    assert_near [dict get [diffusion $placement 1] step_x] 0.70
}

# A narrow first device moves the chain 0.03 right, because its end cut
# sits Gat.d + Cnt.c from the gate.
test chain_gap_same_bare_step_narrow_first {
    set placement [place {VSS -K-K- Y} {0.15 0.60}]
    assert_near [gap $placement] 0.30
    assert_near [dict get [diffusion $placement 1] step_x] 0.57
    assert_equal [dict get [diffusion $placement 1] active] {{0.500 0.570 0.15} {0.570 0.800 0.60}}
}

test chain_gap_other_bare_step {
    set placement [place {VSS -A- -K- Y} {0.60 0.15}]
    assert_near [gap $placement] 0.35
}

test chain_gap_contacted_flat {
    set placement [place {VSS -A- Y -B- VSS} {0.60 0.60}]
    assert_near [gap $placement] 0.38
    assert_near [dict get [diffusion $placement 1] cut] 0.58
}

test chain_gap_contacted_flat_same_net {
    set placement [place {VSS -A- Y -A- VSS} {0.60 0.60}]
    assert_near [gap $placement] 0.38
    set gates [dict get $placement gates]
    if {[dict get [lindex $gates 0] pad] == [dict get [lindex $gates 1] pad]} {
        error "gates across a contacted diffusion share a pad"
    }
}

test chain_gap_contacted_step {
    set placement [place {VSS -A- Y -K- VSS} {0.60 0.15}]
    set middle [diffusion $placement 1]
    assert_near [gap $placement] 0.41
    assert_near [dict get $middle cut] 0.58
    assert_near [dict get $middle step_x] 0.81
    assert_near [expr {[gate_x $placement 1] - [dict get $middle step_x]}] 0.07
}

test chain_gap_contacted_step_narrow_first {
    set placement [place {VSS -K- Y -A- VSS} {0.15 0.60}]
    set middle [diffusion $placement 1]
    assert_near [gap $placement] 0.41
    assert_near [dict get $middle cut] 0.64
    assert_near [dict get $middle step_x] 0.57
    assert_equal [dict get $middle contacted_width] 0.60
}

test chain_gap_through_flat {
    set placement [place {VSS -A- Y^ -B- VSS} {0.60 0.60}]
    assert_near [gap $placement] 0.55
    assert_near [dict get [diffusion $placement 1] cut] 0.665
}

test chain_gap_through_step {
    set placement [place {VSS -A- Y^ -K- VSS} {0.60 0.15}]
    assert_near [gap $placement] 0.55
    assert_near [dict get [diffusion $placement 1] step_x] 0.895
}

test chain_gap_through_step_narrow_first {
    set placement [place {VSS -K- Y^ -A- VSS} {0.15 0.60}]
    assert_near [gap $placement] 0.55
    assert_near [dict get [diffusion $placement 1] cut] 0.695
    assert_near [dict get [diffusion $placement 1] step_x] 0.625
}

test chain_gap_table_values {
    set expected {
        {same bare flat} 0.18 {same bare step} 0.30 {other bare flat} 0.35 {other bare step} 0.35
        {same contacted flat} 0.38 {same contacted step} 0.41 {other contacted flat} 0.38
        {other contacted step} 0.41 {same through flat} 0.55 {same through step} 0.55
        {other through flat} 0.55 {other through step} 0.55
        {same contacted both} 0.44 {other contacted both} 0.44
        {same through both} 0.55 {other through both} 0.55
    }
    assert_equal [lsort [dict keys $rodup::chain_gap]] [lsort [dict keys $expected]]
    dict for {key value} $expected {
        assert_near [dict get $rodup::chain_gap $key] $value
    }
}

# ENDS, BREAKS AND PADS
test chain_ends {
    set placement [place {VSS -A- Y} {0.60}]
    assert_near [dict get $placement end] 0.81
    assert_near [dict get [diffusion $placement 0] cut] 0.07
    assert_near [dict get [diffusion $placement 1] cut] 0.58
}

test chain_through_end {
    set placement [place {VSS^ -A- Y} {0.60}]
    assert_near [gate_x $placement 0] 0.425
}

test chain_break {
    set placement [place {VSS -A- Y | VSS -B- Z} {0.60 0.60}]
    set first_end [lindex [dict get [diffusion $placement 1] active] 0 1]
    set second_start [lindex [dict get [diffusion $placement 2] active] 0 0]
    assert_near [expr {$second_start - $first_end}] 0.21
}

test chain_bar_pad {
    set placement [place {VSS -Y-Y-Y- Z -A- Q} {0.15 0.15 0.15 0.60}]
    set pads [lmap gate [dict get $placement gates] {dict get $gate pad}]
    assert_equal [llength [lsort -unique [lrange $pads 0 2]]] 1
    assert_near [lindex $pads 0] [expr {(0.37 + 1.12 - 0.16) / 2.0}]
    assert_equal [dict get [lindex [dict get $placement gates] 0] bar] {0.370 1.120}
    assert_equal [dict get [lindex [dict get $placement gates] 3] bar] {}
}

# A cut needs 0.30 um of active, so a contact between two keeper gates
# steps out on both sides, and a keeper at a chain end widens its end.
test chain_gap_contacted_both {
    set placement [place {VSS -K- Y -K- VSS} {0.15 0.15}]
    set middle [diffusion $placement 1]
    assert_near [gap $placement] 0.44
    assert_equal [dict get $middle contacted_width] 0.30
    assert_equal [lindex [dict get $middle active] 1 2] 0.30
    assert_near [expr {[lindex [dict get $middle active] 1 0] - [dict get [lindex [dict get $placement gates] 0] x2]}] 0.07
}

test chain_gap_through_both {
    set placement [place {VSS -K- Y^ -J- VSS} {0.15 0.20}]
    assert_near [gap $placement] 0.55
}

test chain_narrow_end {
    set placement [place {VSS -K- Y} {0.15}]
    assert_near [gate_x $placement 0] 0.37
    assert_equal [dict get [diffusion $placement 0] active] {{0.000 0.300 0.30} {0.300 0.370 0.15}}
    assert_equal [dict get [diffusion $placement 1] active] {{0.500 0.570 0.15} {0.570 0.870 0.30}}
}

test chain_end_at_contact_width {
    set placement [place {VSS -K- Y} {0.30}]
    assert_near [gate_x $placement 0] 0.34
    assert_equal [dict get [diffusion $placement 0] active] {{0.000 0.340 0.30}}
}

# A narrow keeper gate between two wide devices steps on both sides, with
# Gat.d between each step and the keeper gate.
test chain_step_both_sides {
    set placement [place {VSS -A- Y -K- VSS -B- Z} {0.60 0.15 0.60}]
    set keeper [lindex [dict get $placement gates] 1]
    set left [diffusion $placement 1]
    set right [diffusion $placement 2]
    assert_near [expr {[dict get $keeper x1] - [dict get $left step_x]}] 0.07
    assert_near [expr {[dict get $right step_x] - [dict get $keeper x2]}] 0.07
    assert_equal [lindex [dict get $left active] 1 2] 0.15
    assert_equal [lindex [dict get $right active] 0 2] 0.15
    assert_equal [lindex [dict get $right active] 1 2] 0.60
}

# GATES ON METAL2 TRACKS
# Tracks lie at 0.24 + 0.48 k. A gate on a track has its pad centred there.
test chain_track_gate {
    set placement [place {VSS -A-B@- Y} {0.60 0.60}]
    set gate [lindex [dict get $placement gates] 1]
    assert_near [expr {[dict get $gate pad] + 0.08}] 1.20
    assert_near [dict get $gate x1] 1.135
    assert_near [dict get [diffusion $placement 1] gap] 0.665
}

test chain_track_gate_already_on_track {
    set placement [rodup::chain_place cell n 0.795 [rodup::chain_parse cell n {VSS -A@- Y}] {0.60}]
    assert_near [gate_x $placement 0] 1.135
}

test chain_track_gate_just_past_track {
    set placement [rodup::chain_place cell n 0.800 [rodup::chain_parse cell n {VSS -A@- Y}] {0.60}]
    assert_near [gate_x $placement 0] 1.615
}

# The gap grows inside the contacted diffusion before the gate, whose cut
# stays centred.
test chain_track_gate_after_contact {
    set placement [place {VSS -A- Y -B@- VSS} {0.60 0.60}]
    set middle [diffusion $placement 1]
    assert_near [expr {[gate_x $placement 1] + 0.065}] 1.20
    assert_near [dict get $middle cut] 0.725
}

expect_error chain_track_gate_garbled {
    rodup::chain_parse cell n {VSS -A@@- Y}
} {cell n chain, word 2 "-A@@-": not a net, a gate or a break}

expect_error chain_track_gate_before_name {
    rodup::chain_parse cell n {VSS -@A- Y}
} {cell n chain, word 2 "-@A-": not a net, a gate or a break}

# SHORT STACKS AT THE RAIL
test chain_rail_stack_signal {
    lassign [rodup::chain_cuts n Y 1.20 1 1] y count
    assert_near $y 0.55
    lassign [rodup::chain_cuts p Y 1.50 1 1] y count
    assert_near $y [expr {5.40 - 0.07 - 0.16}]
}

# A one-cut device would centre its cut; at the rail it sits by the rail.
test chain_rail_stack_full {
    lassign [rodup::chain_cuts n Y 0.42 1] y count
    assert_near $y 0.61
    lassign [rodup::chain_cuts n Y 0.42 1 1] y count
    assert_near $y 0.55
    assert_equal $count 1
}

test chain_rail_stack_parsed {
    set elements [rodup::chain_parse cell n {VSS:1r -A- Y:2r -B- Z:1}]
    assert_equal [lmap e $elements {expr {[dict get $e kind] eq "diffusion" ? [list [dict get $e cuts] [dict get $e rail]] : [continue]}}] \
        {{1 1} {2 1} {1 0}}
}

# The first VSS is a one-cut device too, so its cut is centred.
test chain_rail_stack_painted {
    set ::painted {}
    set rodup::cells_dir $cases
    set placement [rodup::chain stack n 1.0 {VSS -B-A- Y:1r -K- VSS}]
    assert_equal [rodup::cut_span $placement Y] {0.500 0.760}
    assert_equal [rodup::cut_span $placement VSS 0] {0.650 0.910}
}

expect_error chain_rail_stack_without_count {
    rodup::chain_parse cell n {VSS -A- Y:r}
} {cell n chain, word 3 "Y:r": not a net, a gate or a break}

expect_error chain_rail_stack_other_letter {
    rodup::chain_parse cell n {VSS -A- Y:1x}
} {cell n chain, word 3 "Y:1x": not a net, a gate or a break}

# WIDTHS
test chain_width_limits {
    place {VSS -A- Y} {1.20}
    place {VSS -A- Y} {0.15}
    place {VDD -A- Y} {1.68} p
}

expect_error chain_width_past_n_band {
    place {VSS -A- Y} {1.205}
} {cell n chain, word 2 "-A-": width "1.205" is outside 0.15 to 1.20 um}

expect_error chain_width_past_p_band {
    place {VDD -A- Y} {1.685} p
} {cell p chain, word 2 "-A-": width*outside*}

expect_error chain_width_under_minimum {
    place {VSS -A- Y} {0.145}
} {cell n chain, word 2*outside 0.15*}

expect_error chain_width_count {
    place {VSS -A- -B- Y} {0.60}
} {cell n chain has 2 gates but 1 widths}

test chain_widths_from_schematic {
    set elements [rodup::chain_parse stack n {VSS -B- -A- Y -K- VSS -Y- Z}]
    assert_equal [rodup::chain_widths stack n $elements $cases/stack/stack.spice] {0.60 0.60 0.15 0.74}
    set elements [rodup::chain_parse stack p {VDD -A- Y -B- VDD}]
    assert_equal [rodup::chain_widths stack p $elements $cases/stack/stack.spice] {1.12 1.12}
}

test chain_widths_across_break {
    set elements [rodup::chain_parse stack n {VSS -B- -A- Y | Y -K- VSS}]
    assert_equal [rodup::chain_widths stack n $elements $cases/stack/stack.spice] {0.60 0.60 0.15}
}

# The first pMOS with gate R0 on VDD is the staticizer, which leads nowhere.
test chain_widths_bare_choice {
    set elements [rodup::chain_parse rodup_pchb_1 p {VDD -R0- -R1- _rv}]
    assert_equal [rodup::chain_widths rodup_pchb_1 p $elements $cases/rodup_pchb_1.spice] \
        {1.12 1.12}
}

test chain_widths_c2_1 {
    set elements [rodup::chain_parse rodup_c2_1 n {VSS -B- -A- _Y^ -Y-Y-Y- VSS -_Y- Y}]
    assert_equal [rodup::chain_widths rodup_c2_1 n $elements cells/rodup_c2_1/rodup_c2_1.spice] \
        {0.60 0.60 0.15 0.15 0.15 0.74}
    set elements [rodup::chain_parse rodup_c2_1 p {VDD -B- -A- _Y^ -Y-Y- VDD -_Y- Y}]
    assert_equal [rodup::chain_widths rodup_c2_1 p $elements cells/rodup_c2_1/rodup_c2_1.spice] \
        {1.50 1.50 0.15 0.15 1.12}
}

# GARBLED CHAINS
expect_error chain_unknown_net {
    set elements [rodup::chain_parse stack n {VSS -B- -A- Q}]
    rodup::chain_widths stack n $elements $cases/stack/stack.spice
} {stack n chain, word 4 "Q": unknown net Q, not in the schematic}

expect_error chain_unknown_gate_net {
    set elements [rodup::chain_parse stack n {VSS -B- -C- Y}]
    rodup::chain_widths stack n $elements $cases/stack/stack.spice
} {stack n chain, word 3 "-C-": unknown net C*}

expect_error chain_no_such_device {
    set elements [rodup::chain_parse stack n {VSS -A- Y}]
    rodup::chain_widths stack n $elements $cases/stack/stack.spice
} {stack n chain, word 2 "-A-": no nmos with gate A between VSS and Y in the schematic}

expect_error chain_wrong_band {
    set elements [rodup::chain_parse stack p {VSS -B- -A- Y}]
    rodup::chain_widths stack p $elements $cases/stack/stack.spice
} {stack p chain, word 2 "-B-": no pmos*}

expect_error chain_gate_first {
    rodup::chain_parse stack n {-B- -A- Y}
} {stack n chain, word 1 "-B-": the chain must start with a diffusion}

expect_error chain_gate_last {
    rodup::chain_parse stack n {VSS -B- -A-}
} {stack n chain, word 3 "-A-": gate A has no diffusion on its right}

expect_error chain_gate_after_break {
    rodup::chain_parse stack n {VSS -B- Y | -A- Y}
} {stack n chain, word 5 "-A-": gate A has no diffusion on its left}

expect_error chain_two_diffusions {
    rodup::chain_parse stack n {VSS -B- Y Z -A- VSS}
} {stack n chain, word 4 "Z": two diffusions*}

expect_error chain_unreadable_word {
    rodup::chain_parse stack n {VSS -B Y}
} {stack n chain, word 2 "-B": not a net, a gate or a break}

expect_error chain_empty {
    rodup::chain_parse stack n {  }
} {stack n chain is empty}

expect_error chain_no_schematic {
    set elements [rodup::chain_parse stack n {VSS -A- Y}]
    rodup::chain_widths stack n $elements $cases/missing.spice
} {stack: no schematic*}

expect_error chain_schematic_without_width {
    set elements [rodup::chain_parse stack n {VSS -A- Y}]
    rodup::chain_widths stack n $elements $cases/no_width.spice
} {*XN1 has no width*}

expect_error chain_schematic_other_cell {
    set elements [rodup::chain_parse other n {VSS -A- Y}]
    rodup::chain_widths other n $elements $cases/stack/stack.spice
} {*holds no subcircuit other}

# PAINTING AND LOOK-UPS
test chain_paints_band {
    set ::painted {}
    set rodup::cells_dir $cases
    set placement [rodup::chain stack p 1.0 {VDD -A- Y -B- VDD}]
    assert_equal [llength [painted_layer pdiff]] 5
    set cuts [painted_layer pdc]
    # 1.12 um devices take three cuts, centred on the device
    assert_equal [llength $cuts] 9
    assert_near [lindex $cuts 0 1] [expr {(4.28 + 5.40 - 3 * 0.16 - 2 * 0.18) / 2.0}]
    assert_equal [llength [painted_layer pc]] 2
    assert_near [rodup::cut_x $placement VDD 1] [expr {1.0 + 0.34 + 0.13 + 0.38 + 0.13 + 0.11}]
    assert_near [rodup::pad_x $placement B] [expr {1.0 + 0.34 + 0.13 + 0.38 + 0.065 - 0.08}]
}

test chain_short_stack {
    lassign [rodup::chain_cuts n Y 0.60 0] y count
    assert_equal $count 1
    lassign [rodup::chain_cuts n Y 1.20 1] y count
    assert_near $y [expr {1.68 - 0.07 - 0.16}]
    lassign [rodup::chain_cuts n VSS 1.20 1] y count
    assert_near $y 0.55
    lassign [rodup::chain_cuts p VDD 1.50 2] y count
    assert_near $y [expr {5.40 - 0.07 - 0.50}]
    lassign [rodup::chain_cuts p Y 1.50 2] y count
    assert_near $y 3.97
}

test chain_lookup_from_end {
    set placement [place {VSS -A- Y -B- VSS -A- Z} {0.60 0.60 0.60}]
    assert_near [rodup::cut_x $placement VSS end] [rodup::cut_x $placement VSS 1]
    assert_near [rodup::pad_x $placement A end] [rodup::pad_x $placement A 1]
    assert_near [rodup::gate_x $placement A end-1] [gate_x $placement 0]
}

expect_error chain_lookup_end_of_none {
    rodup::gate_x [place {VSS -A- Y} {0.60}] B end
} {cell n chain has 0 gate on B, no number end}

expect_error chain_span_bare {
    rodup::cut_span [place {VSS -A-B- Y} {0.60 0.60}] {}
} {cell n chain: diffusion  has no cut}

expect_error chain_lookup_past_end {
    rodup::pad_x [place {VSS -A- Y} {0.60}] A 1
} {cell n chain has 1 gate on A, no number 1}

expect_error chain_lookup_bare {
    rodup::cut_x [place {VSS -A- -B- Y} {0.60 0.60}] {}
} {cell n chain: diffusion  has no cut}

# LANES, TRACKS AND RISERS
test template_track_nearest {
    assert_near [rodup::track 0.47] 0.24
    assert_near [rodup::track 0.49] 0.72
    assert_near [rodup::track 2.505] 2.64
}

test template_lanes_keep_metal1_space {
    set names {n1 n2 m1 m2 m3 p1 p2 p3}
    foreach lower [lrange $names 0 end-1] upper [lrange $names 1 end] {
        set space [expr {[lindex [rodup::lane $upper] 0] - [lindex [rodup::lane $lower] 1]}]
        if {$space < $rodup::metal1_space - 1e-9} {
            error "$lower to $upper: $space"
        }
    }
    foreach name {n1 n2 m1 m3 p1 p2 p3} {
        lassign [rodup::lane $name] y1 y2
        assert_near [expr {$y2 - $y1}] 0.21
    }
}

expect_error template_lane_unknown {
    rodup::lane m4
} {no lane m4; lanes are n1 n2 m1 m2 m3 p1 p2 p3}

test template_via_across {
    set ::painted {}
    rodup::via1_across 1.20 2.315
    assert_equal [lindex [painted_layer metal1] 0] {1.055 2.21 1.345 2.42}
}

test template_riser {
    set ::painted {}
    rodup::riser 1.20 3.045 2.315
    foreach value [lindex [painted_layer metal2] 0] expected {1.10 2.17 1.30 3.19} {
        assert_near $value $expected
    }
}

# METAL3 ROWS
proc tech {args} {}

test template_metal3_tracks {
    assert_near [rodup::metal3_y 2] 0.84
    assert_near [rodup::metal3_y 12] 5.04
}

expect_error template_metal3_track_next_to_rail {
    rodup::metal3_y 1
} {no Metal3 track 1; rows take tracks 2 to 12}

expect_error template_metal3_track_next_to_top_rail {
    rodup::metal3_y 13
} {no Metal3 track 13*}

expect_error template_metal3_track_garbled {
    rodup::metal3_y 2.5
} {no Metal3 track 2.5*}

# Metal2 keeps 0.355 um from a rail centre and Metal3 0.31 um
test template_upper_clear_rails {
    rodup::upper_clear metal2 1.0 0.355 1.2 1.0
    rodup::upper_clear metal2 1.0 5.0 1.2 5.525
    rodup::upper_clear metal3 1.0 0.31 1.2 1.0
    rodup::upper_clear metal3 1.0 5.0 1.2 5.57
}

expect_error template_upper_clear_metal2_bottom {
    rodup::upper_clear metal2 1.0 0.35 1.2 1.0
} {metal2 from (1.0, 0.35) to (1.2, 1.0) lies closer than 0.355 um to a rail centre}

expect_error template_upper_clear_metal2_top {
    rodup::upper_clear metal2 1.0 5.0 1.2 5.53
} {*closer than 0.355 um to a rail centre}

expect_error template_upper_clear_metal3_bottom {
    rodup::upper_clear metal3 1.0 0.305 1.2 1.0
} {*closer than 0.31 um to a rail centre}

expect_error template_upper_clear_metal3_top {
    rodup::upper_clear metal3 1.0 5.0 1.2 5.575
} {*closer than 0.31 um to a rail centre}

# 0.105 um from either side edge, once the cell width is known
test template_upper_clear_sides {
    set rodup::cell_width 10.0
    rodup::upper_clear metal3 0.105 1.0 9.895 1.2
    unset rodup::cell_width
}

expect_error template_upper_clear_left {
    set rodup::cell_width 10.0
    catch {rodup::upper_clear metal3 0.10 1.0 5.0 1.2} message
    unset rodup::cell_width
    error $message
} {*closer than 0.105 um to a side edge}

expect_error template_upper_clear_right {
    set rodup::cell_width 10.0
    catch {rodup::upper_clear metal2 5.0 1.0 9.90 1.2} message
    unset rodup::cell_width
    error $message
} {*closer than 0.105 um to a side edge}

# M3.c1 and M2.c1 need 0.05 um past the 0.19 um cut along each wire
test template_via2 {
    set ::painted {}
    rodup::via2 1.20 2.52
    foreach {layer expected} {
        via2 {1.10 2.42 1.30 2.62}
        metal2 {1.10 2.375 1.30 2.665}
        metal3 {1.055 2.42 1.345 2.62}
    } {
        foreach value [lindex [painted_layer $layer] 0] bound $expected {
            assert_near $value $bound
        }
    }
}

test template_via2_mirrored {
    set ::painted {}
    set rodup::mirror 10.0
    rodup::via2 1.20 2.52
    set rodup::mirror ""
    assert_near [lindex [painted_layer via2] 0 0] 8.70
}

expect_error template_via2_at_rail {
    rodup::via2 1.20 0.42
} {*closer than 0.355 um to a rail centre}

test template_metal3_row {
    set ::painted {}
    rodup::metal3_row 1.20 3.60 6
    foreach value [lindex [painted_layer metal3] 0] expected {1.055 2.42 3.745 2.62} {
        assert_near $value $expected
    }
}

# A row is drawn as given, also while half b is mirrored
test template_metal3_row_not_mirrored {
    set ::painted {}
    set rodup::mirror 10.0
    rodup::metal3_row 1.20 3.60 6
    set rodup::mirror ""
    assert_near [lindex [painted_layer metal3] 0 0] 1.055
}

# A step between two tracks overlaps both rows by half a width
test template_metal3_jog {
    set ::painted {}
    rodup::metal3_jog 1.20 7 6
    foreach value [lindex [painted_layer metal3] 0] expected {1.10 2.42 1.30 3.04} {
        assert_near $value $expected
    }
}

expect_error template_metal3_jog_past_rail {
    rodup::metal3_jog 1.20 12 13
} {no Metal3 track 13*}

# 0.72 um of 0.20 um wire is M3.d's 0.144 um2: vias 0.43 apart pass, 0.42 fail
test template_metal3_row_least_area {
    rodup::metal3_row 1.00 1.43 6
}

expect_error template_metal3_row_too_short {
    rodup::metal3_row 1.00 1.42 6
} {Metal3 row on track 6 from 1.00 to 1.42 is shorter than M3.d allows}

expect_error template_metal3_row_reversed {
    rodup::metal3_row 3.60 1.20 6
} {Metal3 row on track 6 from 3.60 to 1.20*}

expect_error template_metal3_row_past_side {
    set rodup::cell_width 10.0
    catch {rodup::metal3_row 1.20 9.80 6} message
    unset rodup::cell_width
    error $message
} {*closer than 0.105 um to a side edge}

test template_band_obs {
    set ::painted {}
    set rodup::mirror 10.0
    rodup::band_obs 1.0 0.74 3.0 2.73
    set rodup::mirror ""
    assert_equal [lindex [painted_layer obsm3] 0] {1.000 0.740 3.000 2.730}
}
