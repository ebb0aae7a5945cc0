set name rodup_pchb_1
set sites 33
rodup::start $name
set width [rodup::frame $sites]
set x0 0.65

proc gate_x1 {placement net {index 0}} {
    set found [lmap g [dict get $placement gates] {expr {[dict get $g net] eq $net ? [dict get $g x1] : [continue]}}]
    return [lindex $found $index]
}
proc span {placement net {index 0}} {
    set found [lmap d [dict get $placement diffusions] {expr {[dict get $d net] eq $net ? $d : [continue]}}]
    return [dict get [lindex $found $index] span]
}
proc mid {x} { expr {$x + $rodup::cut / 2.0} }
proc right {x} { expr {$x + $rodup::cut} }
set half [expr {$rodup::cut / 2.0 + $rodup::cut_end}]
set npad_low [expr {$rodup::npad - $half}]
set npad_high [expr {$rodup::npad + $half}]
set ppad_low [expr {$rodup::ppad - $half}]
set ppad_high [expr {$rodup::ppad + $half}]
set reach [expr {$rodup::via1 / 2.0 + $rodup::via1_end}]

# Metal1 joining a one-cut contact to a Via1 on the track t, wide enough
# for Metal1's least area. A narrow landing keeps the via's end caps along
# the contact and grows towards the rail for its area instead.
proc landing {placement net index t {narrow 0}} {
    set x [rodup::cut_x $placement $net $index]
    lassign [span $placement $net $index] y1 y2
    set y [expr {($y1 + $y2) / 2.0}]
    if {$narrow} {
        set side [expr {$rodup::via1 / 2.0 + $rodup::via1_side}]
        set x1 [expr {min($x, $t - $side)}]
        set x2 [expr {max($x + $rodup::cut, $t + $side)}]
        set wide [expr {$rodup::rail / 2.0 + 0.22}]
        if {[dict get $placement row] eq "n"} {
            set y1 $wide
        } else {
            set y2 [expr {$rodup::height - $wide}]
        }
        rodup::metal1 $x1 $y1 $x2 $y2
        rodup::via1 $t $y
    } else {
        rodup::metal1 [expr {min($x, $t - 0.175)}] $y1 [expr {max($x + $rodup::cut, $t + 0.175)}] $y2
        rodup::via1_across $t $y
    }
    return $y
}

# Metal1 over a pad of the given row reaching a Via1 on the track t. It
# spans 0.30 um, which keeps Metal1 space to a like landing on the next
# track, and it reaches towards the lanes next to the row for Metal1's
# least area.
proc pad_landing {row x t} {
    set half [expr {$rodup::cut / 2.0 + $rodup::cut_end}]
    if {$row eq "n"} {
        set y1 [expr {[lindex [rodup::lane n2] 1] + $rodup::metal1_space}]
        set y2 [expr {$rodup::npad + $half}]
    } else {
        set y1 [expr {$rodup::ppad - $half}]
        set y2 [expr {[lindex [rodup::lane p1] 0] - $rodup::metal1_space}]
    }
    rodup::metal1 [expr {min($x, $t - 0.15)}] $y1 [expr {max($x + $rodup::cut, $t + 0.15)}] $y2
}

# n or p pad to a lane, up or down
proc npad {x lane} {
    lassign [rodup::lane $lane] y1 y2
    rodup::wire $x [expr {min($y1, $::npad_low)}] [expr {max($y2, $::npad_high)}]
}
proc ppad {x lane} {
    lassign [rodup::lane $lane] y1 y2
    rodup::wire $x [expr {min($y1, $::ppad_low)}] [expr {max($y2, $::ppad_high)}]
}

# Riser on the track t through Via1 landings at the given heights
# Two risers on one track must keep Metal2 space between their end caps.
set risers {}
proc riser_at {t ys} {
    global risers
    set low [::tcl::mathfunc::min {*}$ys]
    set high [::tcl::mathfunc::max {*}$ys]
    foreach {other y1 y2} $risers {
        if {abs($other - $t) < 1e-6 && $low < $y2 + 0.5 && $high > $y1 - 0.5} {
            error "risers overlap on track $t: $y1..$y2 and $low..$high"
        }
    }
    lappend risers $t $low $high
    foreach y $ys {
        rodup::via1_across $t $y
    }
    rodup::riser $t $low $high
}

# PLACEMENT
set n [rodup::chain $name n $x0 {R1:1r -_R1- VSS:1 -R1-R1-R1- _R1:1r -L1-Re@-RN-Le- VSS:1 -Le-RN-Re-L0- _R0:1r -R0-R0-R0- VSS:1 -_R0- R0:1r}]
set p1 [rodup::chain $name p $x0 {R1:1r -_R1- VDD:1 -R1-R1-R1- _R1:1r -Le-Re@- VDD:1 -RN- _R1:1r}]
# p chain of stack0 and its staticizer placed so that its Le sits over L0
set text {_R0:1r -RN- VDD:1 -Re-Le- _R0:1r -R0-R0-R0- VDD:1 -_R0- R0:1r}
set elements [rodup::chain_parse $name p $text]
set widths [rodup::chain_widths $name p $elements [file join $rodup::cells_dir $name $name.spice]]
set dry [rodup::chain_place $name p 0 $elements $widths]
set p0 [rodup::chain $name p [expr {[gate_x1 $n L0] - [gate_x1 $dry Le]}] $text]

# R0 output riser right of the inverter, then the logic
set tout [rodup::track [expr {[mid [rodup::cut_x $n R0]] + $rodup::metal2_pitch / 2.0}]]
set xl [expr {$tout + 0.175 + $rodup::metal1_space - $rodup::cut_enclosure}]
set nl [rodup::chain $name n [expr {max([dict get $n end] + $rodup::active_space, $xl)}] \
    {VSS:1r -L0@- _lv:1r -L1- VSS:1r -R0- _rv:1r -R1- VSS:1r -_rv-_lv- _en:1r -Le-Le-Le- VSS:1 -RN-_en- Le:1r}]
set pl [rodup::chain $name p [expr {max([dict get $p0 end] + $rodup::active_space, $xl)}] \
    {_lv:1r -L0@-L1- VDD:1 -R0-R1- _rv:1r | VDD:1 -_rv-_lv- _en:1r -Le-Le- VDD:1 -RN- Le:1 -_en- VDD:1}]

# SUPPLIES
foreach {placement net rail} [list $n VSS 0 $p1 VDD $rodup::height $p0 VDD $rodup::height \
        $nl VSS 0 $pl VDD $rodup::height] {
    foreach d [dict get $placement diffusions] {
        if {[dict get $d net] eq $net} {
            lassign [dict get $d span] y1 y2
            rodup::wire [dict get $d cut] [expr {min($y1, $rail)}] [expr {max($y2, $rail)}]
        }
    }
}

# NOR GATES ON RISERS
# Their n and p pads share a track, so Via1 stacks on each pad contact.
foreach {net lane} {L0 n2 L1 m1 R0 p3 R1 m1} {
    set t [rodup::track [mid [rodup::pad_x $nl $net]]]
    pad_landing n [rodup::pad_x $nl $net] $t
    pad_landing p [rodup::pad_x $pl $net] $t
    riser_at $t [list $rodup::npad $rodup::ppad [rodup::lane_y $lane]]
    set riser($net) $t
}

# R1
# inverter drains on a riser, staticizer gates by a column, joined on m3,
# out along m2
set t [rodup::track [mid [rodup::cut_x $n R1]]]
set ylow [landing $n R1 0 $t]
set yhigh [landing $p1 R1 0 $t]
riser_at $t [list $ylow [rodup::lane_y m3] $yhigh]
set stat [rodup::pad_x $n R1]
rodup::wire $stat $npad_low $ppad_high
rodup::run m3 [expr {$t - $reach}] [right $stat]
set x2 [expr {$riser(L1) + $reach + $rodup::metal1_space}]
rodup::run m2 $stat [right $x2]
# down to m1 past the L1 riser
rodup::wire $x2 [lindex [rodup::lane m1] 0] [lindex [rodup::lane m2] 1]
rodup::run m1 $x2 [expr {$riser(R1) + $reach}]

# _R1
# inverter gates by n1 and p1, drains on a riser left of the n drain, far
# p drain by p3
set t [rodup::track [expr {[rodup::cut_x $n _R1] - $rodup::metal2_pitch / 2.0}]]
npad [rodup::pad_x $n _R1] n1
rodup::run n1 [rodup::pad_x $n _R1] [expr {$t + $reach}]
ppad [rodup::pad_x $p1 _R1] p1
rodup::run p1 [rodup::pad_x $p1 _R1] [expr {$t + $reach}]
set ylow [landing $n _R1 0 $t]
set yhigh [landing $p1 _R1 0 $t]
riser_at $t [list $ylow [rodup::lane_y n1] [rodup::lane_y p1] [rodup::lane_y p3] $yhigh]
set x [rodup::cut_x $p1 _R1 1]
rodup::run p3 [expr {$t - $reach}] [right $x]
rodup::wire $x [lindex [rodup::lane p3] 0] [lindex [span $p1 _R1 1] 1]

# L1
# down to n1, where its pin lies, up to m1 on a riser in the middle of the
# stacks, on along m1
set x [rodup::pad_x $n L1]
set t [rodup::track [expr {([rodup::pad_x $n Le 0] + [right [rodup::pad_x $n Le 1]]) / 2.0 + $rodup::metal2_pitch / 2.0}]]
npad $x n1
rodup::run n1 $x [expr {$t + $reach}]
riser_at $t [list [rodup::lane_y n1] [rodup::lane_y m1]]
rodup::run m1 [expr {$t - $reach}] [expr {$riser(L1) + $reach}]

# STACK GATES ON RISERS
# Re and RN pads of both stacks, n and p, share tracks.
foreach {net lane} {Re p2 RN m3} {
    foreach index {0 1} {
        set t [rodup::track [mid [rodup::pad_x $n $net $index]]]
        set xp [rodup::pad_x [expr {$index ? $p0 : $p1}] $net]
        pad_landing n [rodup::pad_x $n $net $index] $t
        pad_landing p $xp $t
        riser_at $t [list $rodup::npad $rodup::ppad [rodup::lane_y $lane]]
        set stack($net,$index) $t
    }
}
rodup::run p2 [expr {$stack(Re,0) + $reach}] [expr {$stack(Re,1) + $reach}]

# Le
# n pads joined in their row, p pads on risers, joined on p1, on along p2
rodup::metal1 [rodup::pad_x $n Le 0] $npad_low [right [rodup::pad_x $n Le 1]] $npad_high
set t [rodup::track [mid [rodup::pad_x $n Le 0]]]
riser_at $t [list $rodup::npad [rodup::lane_y p1]]
foreach placement [list $p1 $p0] {
    set x [rodup::pad_x $placement Le]
    set t [rodup::track [mid $x]]
    pad_landing p $x $t
    riser_at $t [list $rodup::ppad [rodup::lane_y p1]]
    lappend le_tracks $t
}
rodup::run p1 [expr {[lindex $le_tracks 0] - $reach}] [expr {[lindex $le_tracks 1] + $reach}]
set x [expr {[lindex $le_tracks 1] - $rodup::cut / 2.0}]
rodup::wire $x [lindex [rodup::lane p1] 0] [lindex [rodup::lane p2] 1]

# L0
# down to n1, where its pin lies; before the logic up to n2 left of the _lv
# riser
set tlv [expr {$riser(L0) - $rodup::metal2_pitch}]
set step [expr {$tlv - $reach - $rodup::metal1_space - $rodup::cut}]
set x [rodup::pad_x $n L0]
npad $x n1
set l0_pin [expr {[rodup::track [mid $x]] - $rodup::metal2_pitch}]
rodup::run n1 [expr {$l0_pin - $reach}] [right $step]
rodup::wire $step [lindex [rodup::lane n1] 0] [lindex [rodup::lane n2] 1]
rodup::run n2 $step [expr {$riser(L0) + $reach}]

# _R0
# drains on a riser over the staticizer, inverter gates by n2 and p1, near
# p drain by p3
set t [rodup::track [expr {[mid [rodup::cut_x $n _R0]] + $rodup::metal2_pitch / 2.0}]]
set ylow [landing $n _R0 0 $t]
set yhigh [landing $p0 _R0 1 $t]
riser_at $t [list $ylow [rodup::lane_y n2] [rodup::lane_y p1] [rodup::lane_y p3] $yhigh]
npad [rodup::pad_x $n _R0] n2
rodup::run n2 [expr {$t - $reach}] [right [rodup::pad_x $n _R0]]
ppad [rodup::pad_x $p0 _R0] p1
rodup::run p1 [expr {$t - $reach}] [right [rodup::pad_x $p0 _R0]]
set x [rodup::cut_x $p0 _R0 0]
rodup::run p3 $x [expr {$t + $reach}]
rodup::wire $x [lindex [rodup::lane p3] 0] [lindex [span $p0 _R0 0] 1]

# R0
# staticizer pads and inverter output on risers, joined on p3 to the rv riser
set t [rodup::track [expr {[mid [rodup::pad_x $n R0]] + $rodup::metal2_pitch / 2.0}]]
pad_landing n [rodup::pad_x $n R0] $t
pad_landing p [rodup::pad_x $p0 R0] $t
riser_at $t [list $rodup::npad [rodup::lane_y p3] $rodup::ppad]
rodup::run p3 [expr {$t - $reach}] [expr {$riser(R0) + $reach}]
set ylow [landing $n R0 0 $tout]
set yhigh [landing $p0 R0 0 $tout]
riser_at $tout [list $ylow [rodup::lane_y p3] $yhigh]

# _lv
# n drain up to n1 and left to a riser that takes the high p drain, then
# along p1 to the C gate
set x [rodup::cut_x $nl _lv]
rodup::wire $x [lindex [span $nl _lv] 0] [lindex [rodup::lane n1] 1]
rodup::run n1 [expr {$tlv - $reach}] [right $x]
set x [rodup::cut_x $pl _lv]
lassign [span $pl _lv] y1 y2
rodup::metal1 [expr {$tlv - $rodup::via1 / 2.0 - $rodup::via1_side}] $y1 [right $x] $y2
rodup::via1 $tlv [expr {($y1 + $y2) / 2.0}]
riser_at $tlv [list [rodup::lane_y n1] [rodup::lane_y p1]]
rodup::riser $tlv [rodup::lane_y n1] [expr {($y1 + $y2) / 2.0}]
set x [rodup::pad_x $pl _lv]
rodup::run p1 [expr {$tlv - $reach}] [right $x]
ppad $x p1

# _rv
# n drain up to n1, p drain down to p3, joined on a riser at the C gate's
# n pad
set trv [expr {$riser(R1) + $rodup::metal2_pitch}]
set x [rodup::cut_x $nl _rv]
rodup::wire $x [lindex [span $nl _rv] 0] [lindex [rodup::lane n1] 1]
rodup::run n1 $x [expr {$trv + $reach}]
set x [rodup::cut_x $pl _rv]
rodup::wire $x [lindex [rodup::lane p3] 0] [lindex [span $pl _rv] 1]
rodup::run p3 $x [expr {$trv + $reach}]
riser_at $trv [list [rodup::lane_y n1] [rodup::lane_y p3]]

# C GATES
# jogged columns, _lv low and _rv high so that they never cross
set xn [rodup::pad_x $nl _rv]
set xp [rodup::pad_x $pl _rv]
rodup::wire $xn [lindex [rodup::lane n1] 0] [lindex [rodup::lane m3] 1]
rodup::run m3 $xn [right $xp]
rodup::wire $xp [lindex [rodup::lane m3] 0] $ppad_high
set xn [rodup::pad_x $nl _lv]
set xp [rodup::pad_x $pl _lv]
rodup::wire $xn $npad_low [lindex [rodup::lane m1] 1]
rodup::run m1 $xn [right $xp]
rodup::wire $xp [lindex [rodup::lane m1] 0] $ppad_high

# _en
# drains on a riser, along n1 to the NAND gates
set ten [rodup::track [mid [rodup::pad_x $pl _lv]]]
set ylow [landing $nl _en 0 $ten]
set yhigh [landing $pl _en 0 $ten]
riser_at $ten [list $ylow [rodup::lane_y n1] $yhigh]
set x [rodup::pad_x $nl _en]
rodup::run n1 [expr {$ten - $reach}] [right $x]
npad $x n1

# NAND GATES
# jogged columns, RN high and _en low
set xn [rodup::pad_x $nl RN]
set xp [rodup::pad_x $pl RN]
rodup::wire $xn $npad_low [lindex [rodup::lane m3] 1]
rodup::run m3 $xn [right $xp]
rodup::wire $xp [lindex [rodup::lane m3] 0] $ppad_high
set xn [rodup::pad_x $nl _en]
set xp [rodup::pad_x $pl _en]
rodup::wire $xn $npad_low [lindex [rodup::lane m1] 1]
rodup::run m1 $xn [right $xp]
rodup::wire $xp [lindex [rodup::lane m1] 0] $ppad_high

# Le in the logic
# staticizer gates by a jogged column with its p pad up to p2; NAND n drain
# on a riser to p2
set xn [rodup::pad_x $nl Le]
set xp [rodup::pad_x $pl Le]
rodup::wire $xn $npad_low [lindex [rodup::lane m2] 1]
rodup::run m2 $xn [right $xp]
rodup::wire $xp [lindex [rodup::lane m2] 0] [lindex [rodup::lane p2] 1]
set tle [rodup::track [mid [rodup::cut_x $nl Le]]]
set x [rodup::cut_x $pl Le]
rodup::run p2 [expr {[lindex $le_tracks 1] - $reach}] [expr {$tle + $reach}]
rodup::wire $x [lindex [rodup::lane p2] 0] [lindex [span $pl Le] 1]
set yle [landing $nl Le 0 $tle]
riser_at $tle [list $yle [rodup::lane_y p2]]

# RN in the logic
# m3 drops into poly between the middle strips, which passes under the C and
# staticizer columns to the NAND's RN column. Contacts to the poly take
# their Metal1 end caps along the run, which leaves exactly Metal1 space to
# m1 and m3.
set ybridge [rodup::lane_y m2]
set ycut [expr {$ybridge - $rodup::cut / 2.0}]
set xdive [expr {[rodup::pad_x $nl _rv] - $rodup::metal1_space - $rodup::cut - $rodup::cut_end}]
set xrise [rodup::pad_x $nl RN]
rodup::run m3 [expr {$stack(RN,0) - $reach}] [right $xdive]
rodup::wire $xdive $ycut [lindex [rodup::lane m3] 1]
foreach x [list $xdive $xrise] {
    rodup::metal1 [expr {$x - $rodup::cut_end}] $ycut [expr {[right $x] + $rodup::cut_end}] [expr {$ycut + $rodup::cut}]
    rodup::cut pc $x $ycut
}
set pad [expr {($rodup::poly_pad - $rodup::cut) / 2.0}]
rodup::rect poly [expr {$xdive - $pad}] [expr {$ybridge - $rodup::poly_pad / 2.0}] \
    [expr {[right $xrise] + $pad}] [expr {$ybridge + $rodup::poly_pad / 2.0}]

# PINS
# Each bar spans the two tracks right of t on a lane, grown up or down to
# the pin height where the next lane leaves room.
proc pin_on {name class lane t grow} {
    lassign [rodup::lane $lane] y1 y2
    set extra [expr {$rodup::pin_height - ($y2 - $y1)}]
    switch $grow {
        up { set y2 [expr {$y2 + $extra}] }
        down { set y1 [expr {$y1 - $extra}] }
    }
    set reach [expr {$rodup::via1 / 2.0 + $rodup::via1_end}]
    set x1 [expr {$t - $reach}]
    set x2 [expr {$t + $rodup::metal2_pitch + $reach}]
    rodup::metal1 $x1 $y1 $x2 $y2
    rodup::pin $name $class signal $x1 $y1 $x2 $y2
}
set t [expr {$stack(Re,0) - 5 * $rodup::metal2_pitch}]
rodup::run p2 [expr {$t - $reach}] $stack(Re,0)
set x [rodup::pad_x $nl RN]
npad $x n2
rodup::run n2 [expr {$tle - 3 * $rodup::metal2_pitch - $reach}] [right $x]
pin_on L0 input n1 $l0_pin up
pin_on L1 input n1 $stack(Re,0) up
pin_on Le output p2 [expr {$tle - 3 * $rodup::metal2_pitch}] up
pin_on R0 output p3 $riser(L0) up
pin_on R1 output m3 $t down
pin_on Re input p2 $t up
pin_on RN input n2 [expr {$tle - 3 * $rodup::metal2_pitch}] up

rodup::finish $name $sites $outdir
