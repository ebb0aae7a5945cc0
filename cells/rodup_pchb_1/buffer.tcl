namespace eval buffer {
    variable reach [expr {$rodup::via1 / 2.0 + $rodup::via1_end}]
    variable risers {}  ;# track and y span of every Metal2 riser
}

# HELPERS
proc buffer::mid {x} {
    return [expr {$x + $rodup::cut / 2.0}]
}

proc buffer::right {x} {
    return [expr {$x + $rodup::cut}]
}

# y range of the Metal1 over a pad row
proc buffer::pad_span {row} {
    set y [expr {$row eq "n" ? $rodup::npad : $rodup::ppad}]
    set half [expr {$rodup::cut / 2.0 + $rodup::cut_end}]
    return [list [expr {$y - $half}] [expr {$y + $half}]]
}

proc buffer::pad_y {row} {
    return [expr {$row eq "n" ? $rodup::npad : $rodup::ppad}]
}

# Pad of a row down or up to a lane
proc buffer::drop {row x lane} {
    lassign [rodup::lane $lane] y1 y2
    lassign [pad_span $row] p1 p2
    rodup::wire $x [expr {min($y1, $p1)}] [expr {max($y2, $p2)}]
}

# Metal1 over a pad reaching a Via1 on the track t. It spans 0.30 um, which
# keeps Metal1 space to a like landing on the next track, and it reaches
# towards the lane next to the row for Metal1's least area.
proc buffer::pad_landing {row x t} {
    lassign [pad_span $row] y1 y2
    if {$row eq "n"} {
        set y1 [expr {[lindex [rodup::lane n2] 1] + $rodup::metal1_space}]
    } else {
        set y2 [expr {[lindex [rodup::lane p1] 0] - $rodup::metal1_space}]
    }
    set half [expr {($rodup::metal2_pitch - $rodup::metal1_space) / 2.0}]
    rodup::metal1 [expr {min($x, $t - $half)}] $y1 [expr {max($x + $rodup::cut, $t + $half)}] $y2
}

# Metal1 joining a one-cut contact to a Via1 on the track t, wide enough for
# Metal1's least area. A narrow landing keeps the via's end caps along the
# contact and grows towards its rail for the area instead.
proc buffer::landing {placement net index t {narrow 0}} {
    variable reach
    set x [rodup::cut_x $placement $net $index]
    lassign [rodup::cut_span $placement $net $index] y1 y2
    set y [expr {($y1 + $y2) / 2.0}]
    if {$narrow} {
        set side [expr {$rodup::via1 / 2.0 + $rodup::via1_side}]
        set wide [expr {$rodup::rail / 2.0 + $rodup::wide_space}]
        if {[dict get $placement row] eq "n"} {
            set y1 $wide
        } else {
            set y2 [expr {$rodup::height - $wide}]
        }
        rodup::metal1 [expr {min($x, $t - $side)}] $y1 [expr {max($x + $rodup::cut, $t + $side)}] $y2
        rodup::via1 $t $y
    } else {
        set half [rodup::snap_up [expr {max($reach, $rodup::metal1_area / (2.0 * ($y2 - $y1)))}]]
        rodup::metal1 [expr {min($x, $t - $half)}] $y1 [expr {max($x + $rodup::cut, $t + $half)}] $y2
        rodup::via1_across $t $y
    }
    return $y
}

# Riser on the track t through Via1 landings at the given heights. Two
# risers on one track must keep Metal2 space between their end caps.
proc buffer::riser {t ys} {
    variable risers
    variable reach
    set low [::tcl::mathfunc::min {*}$ys]
    set high [::tcl::mathfunc::max {*}$ys]
    foreach {other y1 y2} $risers {
        if {abs($other - $t) < 1e-6 && $low - $reach - $rodup::metal2_space < $y2 + $reach
                && $high + $reach + $rodup::metal2_space > $y1 - $reach} {
            error "risers on track $t overlap: $y1 to $y2 and $low to $high"
        }
    }
    lappend risers $t $low $high
    foreach y $ys {
        rodup::via1_across $t $y
    }
    rodup::riser $t $low $high
}

# Riser stacked on the n and p pads of one gate and on a lane
proc buffer::gate_riser {xn xp lane} {
    set t [rodup::track [mid $xn]]
    pad_landing n $xn $t
    pad_landing p $xp $t
    riser $t [list $rodup::npad $rodup::ppad [rodup::lane_y $lane]]
    return $t
}

# Column from an n pad to a p pad, jogged along a lane between them
proc buffer::column {xn xp lane} {
    lassign [rodup::lane $lane] y1 y2
    lassign [pad_span n] n1 n2
    lassign [pad_span p] p1 p2
    rodup::wire $xn $n1 $y2
    rodup::run $lane $xn [right $xp]
    rodup::wire $xp $y1 $p2
}

# Pin bar over the two tracks from t on a lane, grown up or down to the pin
# height where the next lane leaves room, or over the next lane where that
# holds the same net
proc buffer::pin {name class lane t grow} {
    variable reach
    variable risers
    lassign [rodup::lane $lane] y1 y2
    set y [expr {($y1 + $y2) / 2.0}]
    foreach {other low high} $risers {
        foreach track [list $t [expr {$t + $rodup::metal2_pitch}]] {
            if {abs($other - $track) < 1e-6 && $y > $low - 2 * $reach - $rodup::metal2_space
                    && $y < $high + 2 * $reach + $rodup::metal2_space} {
                error "pin $name: track $track is taken by a riser from $low to $high"
            }
        }
    }
    set extra [expr {$rodup::pin_height - ($y2 - $y1)}]
    switch $grow {
        up { set y2 [expr {$y2 + $extra}] }
        down { set y1 [expr {$y1 - $extra}] }
        default {
            lassign [rodup::lane $grow] g1 g2
            set y1 [expr {min($y1, $g1)}]
            set y2 [expr {max($y2, $g2)}]
        }
    }
    set x1 [expr {$t - $reach}]
    set x2 [expr {$t + $rodup::metal2_pitch + $reach}]
    rodup::metal1 $x1 $y1 $x2 $y2
    rodup::pin $name $class signal $x1 $y1 $x2 $y2
}

# PLACEMENT
# n1 holds R1's inverter and staticizer and stack1, n0 stack0 and R0's
# staticizer and inverter; they are one chain unless the reset parts break
# it. p1 holds stack1's pull-up, pc any reset parts, p0 stack0's pull-up and
# R0's staticizer and inverter, placed so that its last Le lies over L0 and
# the two staticizers share tracks. The NOR gates of both rows start on one
# Metal2 track.
proc buffer::place {cell chains} {
    variable n1
    variable n0
    variable p1
    variable pc
    variable p0
    variable nl
    variable pl
    variable tout
    set x0 [expr {[lindex $rodup::column 1] + $rodup::active_space}]
    set n1 [rodup::chain $cell n $x0 [dict get $chains n1]]
    set p1 [rodup::chain $cell p $x0 [dict get $chains p1]]
    set pend [dict get $p1 end]
    if {[dict get $chains pc] ne ""} {
        set pc [rodup::chain $cell p [expr {$pend + $rodup::active_space}] [dict get $chains pc]]
        set pend [dict get $pc end]
    } else {
        set pc ""
    }

    # stack0's p row must clear what lies before it. With a chain of its
    # own, stack0's n row follows its p row, which may hold a gate on a
    # Metal2 track.
    set dry_p [dry $cell p [dict get $chains p0]]
    set lead_p [rodup::gate_x $dry_p Le end]
    if {[dict get $chains n0] ne ""} {
        set lead_n [rodup::gate_x [dry $cell n [dict get $chains n0]] L0]
        set x [expr {max($pend + $rodup::active_space,
            [dict get $n1 end] + $rodup::active_space + $lead_n - $lead_p)}]
        set p0 [rodup::chain $cell p $x [dict get $chains p0]]
        set n0 [rodup::chain $cell n [expr {[rodup::gate_x $p0 Le end] - $lead_n}] [dict get $chains n0]]
        if {[lindex [dict get [lindex [dict get $n0 elements] 0] active] 0 0] < [dict get $n1 end] + $rodup::active_space - 1e-6} {
            error "$cell: stack0's n row overlaps stack1's"
        }
    } else {
        set n0 $n1
        set x [expr {[rodup::gate_x $n0 L0] - $lead_p}]
        if {$x < $pend + $rodup::active_space - 1e-6} {
            error "$cell: stack0's p row overlaps what lies before it by [expr {$pend + $rodup::active_space - $x}] um"
        }
        set p0 [rodup::chain $cell p $x [dict get $chains p0]]
    }

    # R0's inverter output rises on the track right of it, then the logic
    set tout [rodup::track [expr {[mid [rodup::cut_x $n0 R0 end]] + $rodup::metal2_pitch / 2.0}]]
    set x [expr {$tout + 0.175 + $rodup::metal1_space - $rodup::cut_enclosure}]
    set nl [rodup::chain $cell n [expr {max([dict get $n0 end] + $rodup::active_space, $x)}] [dict get $chains nl]]
    set pl [rodup::chain $cell p [expr {max([dict get $p0 end] + $rodup::active_space, $x)}] [dict get $chains pl]]
}

# Placement without painting, for offsets within a chain
proc buffer::dry {cell row text {x 0}} {
    set elements [rodup::chain_parse $cell $row $text]
    set widths [rodup::chain_widths $cell $row $elements [file join $rodup::cells_dir $cell $cell.spice]]
    return [rodup::chain_place $cell $row $x $elements $widths]
}

# STACK GATES
# Re and RN pads of stack1 and Re pads of stack0 share tracks, n and p, on
# risers; Re joins along p2, RN along rn_lane.
proc buffer::stacks {rn_lane} {
    variable n1
    variable n0
    variable p1
    variable p0
    variable stack
    set stack(Re,1) [gate_riser [rodup::pad_x $n1 Re] [rodup::pad_x $p1 Re] p2]
    set stack(RN,1) [gate_riser [rodup::pad_x $n1 RN] [rodup::pad_x $p1 RN] $rn_lane]
    set stack(Re,0) [gate_riser [rodup::pad_x $n0 Re end] [rodup::pad_x $p0 Re end] p2]
}

# COMMON ROUTING
# reset is the net that the Le driver takes beside _en (RN or rst); it
# reaches the driver along m3 from reset_from and through poly under the
# columns of C and the staticizer. far_r0 lists the contacts of _R0 away from
# stack0's drain, as {placement net index}, that join it along p3.
proc buffer::route {reset reset_from far_r0 en_lane} {
    variable n1
    variable n0
    variable p1
    variable pc
    variable p0
    variable nl
    variable pl
    variable tout
    variable reach
    variable riser
    variable stack

    # supplies
    set chains [list $n1 VSS $p1 VDD $p0 VDD $nl VSS $pl VDD]
    if {$n0 ne $n1} { lappend chains $n0 VSS }
    if {$pc ne ""} { lappend chains $pc VDD }
    foreach {placement net} $chains {
        set rail [expr {$net eq "VSS" ? 0 : $rodup::height}]
        foreach d [dict get $placement diffusions] {
            if {[dict get $d net] eq $net} {
                lassign [dict get $d span] y1 y2
                rodup::wire [dict get $d cut] [expr {min($y1, $rail)}] [expr {max($y2, $rail)}]
            }
        }
    }

    # NOR gates
    # Their n and p pads share a track, so Via1 stacks on each pad contact.
    foreach {net lane} {L0 n2 L1 m1 R0 p3 R1 m1} {
        set riser($net) [gate_riser [rodup::pad_x $nl $net] [rodup::pad_x $pl $net] $lane]
    }

    # R1
    # inverter drains on a riser, staticizer gates by a column, joined on
    # m3, out along m2 and down to m1 past the L1 riser
    set t [rodup::track [mid [rodup::cut_x $n1 R1]]]
    riser $t [list [landing $n1 R1 0 $t] [rodup::lane_y m3] [landing $p1 R1 0 $t]]
    set x [rodup::pad_x $n1 R1]
    rodup::wire $x [lindex [pad_span n] 0] [lindex [pad_span p] 1]
    rodup::run m3 [expr {$t - $reach}] [right $x]
    set r1_pin [expr {$t + $rodup::metal2_pitch}]
    set x2 [expr {$riser(L1) + $reach + $rodup::metal1_space}]
    rodup::run m2 $x [right $x2]
    rodup::wire $x2 [lindex [rodup::lane m1] 0] [lindex [rodup::lane m2] 1]
    rodup::run m1 $x2 [expr {$riser(R1) + $reach}]

    # _R1
    # inverter gates by n1 and p1, drains on a riser left of the n drain, far
    # p drain by p3
    set t [rodup::track [expr {[rodup::cut_x $n1 _R1] - $rodup::metal2_pitch / 2.0}]]
    set x [rodup::pad_x $n1 _R1]
    drop n $x n1
    rodup::run n1 $x [expr {$t + $reach}]
    set x [rodup::pad_x $p1 _R1]
    drop p $x p1
    rodup::run p1 $x [expr {$t + $reach}]
    riser $t [list [landing $n1 _R1 0 $t] [rodup::lane_y n1] [rodup::lane_y p1] \
        [rodup::lane_y p3] [landing $p1 _R1 0 $t]]
    set x [rodup::cut_x $p1 _R1 end]
    rodup::run p3 [expr {$t - $reach}] [right $x]
    rodup::wire $x [lindex [rodup::lane p3] 0] [lindex [rodup::cut_span $p1 _R1 end] 1]

    set re_pin [expr {$stack(Re,1) - 5 * $rodup::metal2_pitch}]
    rodup::run p2 [expr {$re_pin - $reach}] [expr {$stack(Re,0) + $reach}]

    # Le
    # p pads up to p1, stack0's on to p2; n pads by a riser each, or by one
    # riser on a bar along their row where nothing lies between them
    set xs [list [rodup::pad_x $p1 Le]]
    if {$pc ne ""} { lappend xs [rodup::pad_x $pc Le end] }
    lappend xs [rodup::pad_x $p0 Le end]
    foreach x $xs {
        drop p $x p1
    }
    set xn1 [rodup::pad_x $n1 Le]
    set xn0 [rodup::pad_x $n0 Le end]
    if {$n0 eq $n1} {
        lassign [pad_span n] y1 y2
        rodup::metal1 $xn1 $y1 [right $xn0] $y2
        set t [rodup::track [mid $xn1]]
        riser $t [list $rodup::npad [rodup::lane_y p1]]
    } else {
        foreach x [list $xn1 $xn0] {
            set t [rodup::track [mid $x]]
            pad_landing n $x $t
            riser $t [list $rodup::npad [rodup::lane_y p1]]
        }
    }
    rodup::run p1 [lindex $xs 0] [right [lindex $xs end]]
    set x [lindex $xs end]
    rodup::wire $x [lindex [rodup::lane p1] 0] [lindex [rodup::lane p2] 1]
    rodup::run p2 $x [right [rodup::pad_x $pl Le]]

    # L1
    # down to n1, where its pin lies, up to m1 on a riser, on along m1
    set x [rodup::pad_x $n1 L1]
    set l1_track [rodup::track [mid $x]]
    set l1_pin [expr {$stack(Re,1) - $rodup::metal2_pitch}]
    drop n $x n1
    rodup::run n1 $x [expr {$l1_pin + $rodup::metal2_pitch + $reach}]
    riser $l1_track [list [rodup::lane_y n1] [rodup::lane_y m1]]
    rodup::run m1 [expr {$l1_track - $reach}] [expr {$riser(L1) + $reach}]

    # L0
    # down to n1, where its pin lies; before the logic up to n2, left of the
    # _lv riser
    set tlv [expr {$riser(L0) - $rodup::metal2_pitch}]
    set step [expr {$tlv - $reach - $rodup::metal1_space - $rodup::cut}]
    set x [rodup::pad_x $n0 L0]
    drop n $x n1
    set l0_pin [expr {[rodup::track [mid $x]] - $rodup::metal2_pitch}]
    rodup::run n1 [expr {$l0_pin - $reach}] [right $step]
    rodup::wire $step [lindex [rodup::lane n1] 0] [lindex [rodup::lane n2] 1]
    rodup::run n2 $step [expr {$riser(L0) + $reach}]

    # _R0
    # drains on a riser over the staticizer, inverter gates by n2 and p1,
    # other contacts by p3
    set t [rodup::track [expr {[mid [rodup::cut_x $n0 _R0 end]] + $rodup::metal2_pitch / 2.0}]]
    riser $t [list [landing $n0 _R0 end $t] [rodup::lane_y n2] [rodup::lane_y p1] \
        [rodup::lane_y p3] [landing $p0 _R0 end $t]]
    set x [rodup::pad_x $n0 _R0]
    drop n $x n2
    rodup::run n2 [expr {$t - $reach}] [right $x]
    set x [rodup::pad_x $p0 _R0]
    drop p $x p1
    rodup::run p1 [expr {$t - $reach}] [right $x]
    set xs [list [expr {$t + $reach}]]
    foreach far $far_r0 {
        lassign $far placement net index
        set x [rodup::cut_x $placement $net $index]
        if {[dict get $placement row] eq "p"} {
            lappend xs $x [right $x]
            rodup::wire $x [lindex [rodup::lane p3] 0] [lindex [rodup::cut_span $placement $net $index] 1]
        } else {
            set tn [rodup::track [mid $x]]
            riser $tn [list [landing $placement $net $index $tn] [rodup::lane_y p3]]
            lappend xs [expr {$tn - $reach}]
        }
    }
    rodup::run p3 [::tcl::mathfunc::min {*}$xs] [::tcl::mathfunc::max {*}$xs]

    # R0
    # staticizer pads and inverter output on risers, joined on p3 to the rv
    # riser, where its pin lies
    set t [rodup::track [expr {[mid [rodup::pad_x $n0 R0]] + $rodup::metal2_pitch / 2.0}]]
    pad_landing n [rodup::pad_x $n0 R0] $t
    pad_landing p [rodup::pad_x $p0 R0] $t
    riser $t [list $rodup::npad [rodup::lane_y p3] $rodup::ppad]
    rodup::run p3 [expr {$t - $reach}] [expr {$riser(R0) + $reach}]
    riser $tout [list [landing $n0 R0 end $tout] [rodup::lane_y p3] [landing $p0 R0 end $tout]]

    # _lv
    # n drain up to n1 and left to a riser that takes the high p drain, then
    # along p1 to the C gate
    set x [rodup::cut_x $nl _lv]
    rodup::wire $x [lindex [rodup::cut_span $nl _lv] 0] [lindex [rodup::lane n1] 1]
    rodup::run n1 [expr {$tlv - $reach}] [right $x]
    set x [rodup::cut_x $pl _lv]
    lassign [rodup::cut_span $pl _lv] y1 y2
    set y [expr {($y1 + $y2) / 2.0}]
    rodup::metal1 [expr {$tlv - $rodup::via1 / 2.0 - $rodup::via1_side}] $y1 [right $x] $y2
    riser $tlv [list [rodup::lane_y n1] [rodup::lane_y p1]]
    rodup::via1 $tlv $y
    rodup::riser $tlv [rodup::lane_y p1] $y
    set x [rodup::pad_x $pl _lv]
    rodup::run p1 [expr {$tlv - $reach}] [right $x]
    drop p $x p1

    # _rv
    # n drain up to n1, p drain down to p3, joined on a riser at C
    set trv [expr {$riser(R1) + $rodup::metal2_pitch}]
    set x [rodup::cut_x $nl _rv]
    rodup::wire $x [lindex [rodup::cut_span $nl _rv] 0] [lindex [rodup::lane n1] 1]
    rodup::run n1 $x [expr {$trv + $reach}]
    set x [rodup::cut_x $pl _rv]
    rodup::wire $x [lindex [rodup::lane p3] 0] [lindex [rodup::cut_span $pl _rv] 1]
    rodup::run p3 $x [expr {$trv + $reach}]
    riser $trv [list [rodup::lane_y n1] [rodup::lane_y p3]]

    # C gates
    # jogged columns, _lv low and _rv high so that they never cross; _rv
    # takes n1 at its n pad
    drop n [rodup::pad_x $nl _rv] n1
    column [rodup::pad_x $nl _rv] [rodup::pad_x $pl _rv] m3
    column [rodup::pad_x $nl _lv] [rodup::pad_x $pl _lv] m1

    # _en
    # drains on a riser, along en_lane to the Le driver, whose gates take
    # jogged columns, the reset high and _en low
    set t [rodup::track [mid [rodup::pad_x $pl _lv]]]
    riser $t [list [landing $nl _en 0 $t] [rodup::lane_y $en_lane] [landing $pl _en 0 $t]]
    set x [rodup::pad_x $nl _en end]
    rodup::run $en_lane [expr {$t - $reach}] [right $x]
    drop n $x $en_lane
    column [rodup::pad_x $nl $reset] [rodup::pad_x $pl $reset] m3
    column $x [rodup::pad_x $pl _en end] m1

    # Le staticizer gates
    # jogged column with its p pad up to p2
    set xn [rodup::pad_x $nl Le]
    set xp [rodup::pad_x $pl Le]
    column $xn $xp m2
    rodup::wire $xp [lindex [rodup::lane m2] 0] [lindex [rodup::lane p2] 1]

    # reset
    # m3 drops into poly between the middle strips, which passes under the
    # columns of C and the staticizer to the Le driver's reset column.
    # Contacts to the poly take their Metal1 end caps along the run, which
    # leaves exactly Metal1 space to m1 and m3.
    set ybridge [rodup::lane_y m2]
    set ycut [expr {$ybridge - $rodup::cut / 2.0}]
    set xdive [expr {[rodup::pad_x $nl _rv] - $rodup::metal1_space - $rodup::cut - $rodup::cut_end}]
    set xrise [rodup::pad_x $nl $reset]
    rodup::run m3 $reset_from [right $xdive]
    rodup::wire $xdive $ycut [lindex [rodup::lane m3] 1]
    foreach x [list $xdive $xrise] {
        rodup::metal1 [expr {$x - $rodup::cut_end}] $ycut [expr {[right $x] + $rodup::cut_end}] [expr {$ycut + $rodup::cut}]
        rodup::cut pc $x $ycut
    }
    set pad [expr {($rodup::poly_pad - $rodup::cut) / 2.0}]
    rodup::rect poly [expr {$xdive - $pad}] [expr {$ybridge - $rodup::poly_pad / 2.0}] \
        [expr {[right $xrise] + $pad}] [expr {$ybridge + $rodup::poly_pad / 2.0}]

    # pins
    pin L0 input n1 $l0_pin up
    pin L1 input n1 $l1_pin down
    pin Le output p2 [rodup::track [expr {[mid [rodup::pad_x $pl Le]] - $rodup::metal2_pitch / 2.0}]] up
    pin R0 output p3 $riser(L0) up
    pin R1 output m3 $r1_pin down
    pin Re input p2 $re_pin up
}
