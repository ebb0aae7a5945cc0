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
proc label {args} {}
proc port {args} {}

source layout/template.tcl
source cells/rodup_pchb_1/buffer.tcl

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

# RISERS ON ONE TRACK
# Via centres 0.145 from each end cap, then Metal2 space: 0.50 apart at least.
test buffer_risers_apart {
    set buffer::risers {}
    buffer::riser 1.20 {1.0 2.0}
    buffer::riser 1.20 {2.50 3.0}
    buffer::riser 1.68 {2.0 2.5}
}

expect_error buffer_risers_too_close {
    set buffer::risers {}
    buffer::riser 1.20 {1.0 2.0}
    buffer::riser 1.20 {2.495 3.0}
} {risers on track 1.20 overlap: 1.0 to 2.0 and 2.495 to 3.0}

expect_error buffer_risers_too_close_below {
    set buffer::risers {}
    buffer::riser 1.20 {2.495 3.0}
    buffer::riser 1.20 {1.0 2.0}
} {risers on track 1.20 overlap: 2.495 to 3.0 and 1.0 to 2.0}

# PINS
# A pin's Via1 needs both its tracks free of risers near the lane.
test buffer_pin_on_free_tracks {
    set buffer::risers {}
    set ::painted {}
    buffer::riser 1.68 [list [expr {[rodup::lane_y n1] + 0.50}] 3.0]
    buffer::pin A input n1 1.20 up
    lassign [lindex $::painted end] layer x1 y1 x2 y2
    assert_equal $layer metal1
    assert_near $x1 1.055
    assert_near $x2 1.825
    assert_near [expr {$y2 - $y1}] $rodup::pin_height
}

expect_error buffer_pin_on_taken_track {
    set buffer::risers {}
    buffer::riser 1.68 [list [expr {[rodup::lane_y n1] + 0.495}] 3.0]
    buffer::pin A input n1 1.20 up
} {pin A: track 1.68 is taken by a riser*}

test buffer_pin_over_next_lane {
    set buffer::risers {}
    set ::painted {}
    buffer::pin A input n1 1.20 n2
    lassign [lindex $::painted end] layer x1 y1 x2 y2
    assert_equal [list $y1 $y2] [list [lindex [rodup::lane n1] 0] [lindex [rodup::lane n2] 1]]
}

# PLACEMENT OF THE BUFFERS
# stack0's p row ends with the Le that sits over L0, so that R0's staticizer
# and inverter share tracks in both rows.
test buffer_place_pchb_1 {
    set buffer::risers {}
    buffer::place rodup_pchb_1 {
        n1 {R1:1r -_R1- VSS:1 -R1-R1-R1- _R1:1r -L1-Re@-RN-Le- VSS:1 -Le-RN-Re-L0- _R0:1r -R0-R0-R0- VSS:1 -_R0- R0:1r}
        n0 {}
        p1 {R1:1r -_R1- VDD:1 -R1-R1-R1- _R1:1r -Le-Re@- VDD:1 -RN- _R1:1r}
        pc {}
        p0 {_R0:1r -RN- VDD:1 -Re-Le- _R0:1r -R0-R0-R0- VDD:1 -_R0- R0:1r}
        nl {VSS:1r -L0@- _lv:1r -L1- VSS:1r -R0- _rv:1r -R1- VSS:1r -_rv-_lv- _en:1r -Le-Le-Le- VSS:1 -RN-_en- Le:1r}
        pl {_lv:1r -L0@-L1- VDD:1 -R0-R1- _rv:1r | VDD:1 -_rv-_lv- _en:1r -Le-Le- VDD:1 -RN- Le:1 -_en- VDD:1}
    }
    assert_near [rodup::gate_x $buffer::p0 Le end] [rodup::gate_x $buffer::n0 L0]
    assert_near [rodup::pad_x $buffer::p0 R0] [rodup::pad_x $buffer::n0 R0]
    assert_near [rodup::pad_x $buffer::pl L0] [rodup::pad_x $buffer::nl L0]
}

# With stack0 in stack1's n row after the reset parts, pc pushes stack0's p
# row past L0.
expect_error buffer_place_p_row_too_long {
    set buffer::risers {}
    buffer::place rodup_pchbt_1 {
        n1 {R1:1r -_R1- VSS:1 -R1-R1-R1- _R1:1r -L1-Re@-RN-Le- VSS:1 -RN- rst:1r | _R0:1r -rst- VSS:1 -Le-RN-Re-L0- _R0:1r -R0-R0-R0- VSS:1 -_R0- R0:1r}
        n0 {}
        p1 {R1:1r -_R1- VDD:1 -R1-R1-R1- _R1:1r -Le-Re@- VDD:1 -RN- _R1:1r}
        pc {rst:1r -RN- VDD:1 -rst-Re@-Le- _R0:1r}
        p0 {VDD:1 -rst-Re@-Le- _R0:1r -R0-R0-R0- VDD:1 -_R0- R0:1r}
        nl {VSS:1r -L0@- _lv:1r -L1- VSS:1r -R0- _rv:1r -R1- VSS:1r -_rv-_lv- _en:1r -Le-Le-Le- VSS:1 -rst- Le:1r -_en- VSS:1}
        pl {_lv:1r -L0@-L1- VDD:1 -R0-R1- _rv:1r | VDD:1 -_rv-_lv- _en:1r -Le-Le- VDD:1 -rst-_en- Le:1r}
    }
} {rodup_pchbt_1: stack0's p row overlaps what lies before it by *}
