namespace eval ddbuffer {
    variable placed    ;# placement of every chain, by section and row
}

# CHAINS
# Half a in its own terms: X is the half's own copy and Y the other's. Each
# section is an n chain and a p chain that start together. Every device
# with a gate on a Y net sits in the cross section, next to the middle
# column, with the device it shares a diffusion with, so that the other
# half's copies reach no further into a half than that section.
namespace eval ddbuffer {
    variable sections {
        valid {
            n {_lvX:1r -lvcX- VSS:1 -_lvX-_lvX-_lvX- lvcX:1r | VSS:1 -L1X- _lviX:1r -L0X- VSS:1 -R0X- _rviX:1r
               -R1X- VSS:1 | rvcX:1r -_rvX-_rvX-_rvX- VSS:1 -rvcX- _rvX:1r}
            p {_lvX:1r -lvcX- VDD:1 -_lvX-_lvX- lvcX:1r | VDD:1 -L1X-L0X- _lviX:1r | _rviX:1r -R1X-R0X- VDD:1
               -rvcX- _rvX:1r | rvcX:1r -_rvX-_rvX- VDD:1}
        }
        enable {
            n {VSS:1 -_rvX-_lvX- _eniX:1r | LeX:1r -LeXi-LeXi-LeXi- VSS:1 -LeX- LeXi:1r}
            p {LeXi:1r -LeX- VDD:1 -_rvX-_lvX- _eniX:1r | LeX:1r -LeXi-LeXi- VDD:1}
        }
        r0 {
            n {VSS:1 -LeX- r0nX3:1r -RNX- r0nX2:1r -ReX-L0X- _R0iX:1r | R0X:1r -R0Xi-R0Xi-R0Xi- VSS:1
               -R0X- R0Xi:1r}
            p {R0X:1r -R0Xi-R0Xi- VDD:1 -R0X- R0Xi:1r}
        }
        r1 {
            n {R1Xi:1r -R1X- VSS:1 -R1Xi-R1Xi-R1Xi- R1X:1r | _R1iX:1r -L1X-ReX- r1nX2:1r -RNX- r1nX3:1r
               -LeX- VSS:1}
            p {R1Xi:1r -R1X- VDD:1 -R1Xi-R1Xi- R1X:1r | _R0iX:1r -LeX-ReX- VDD:1 -ReX-LeX- _R1iX:1r}
        }
        cross {
            n {r1nX2:1r -RNY- r1nX3:1r | r0nX3:1r -RNY- r0nX2:1r | lvcX:1r -_lviX-_lviY- VSS:1 -_rviY-_rviX-
               rvcX:1r | _eniX:1r -LeX-LeX-LeY- VSS:1 | _R1iX:1r -R1X-R1X-R1Y- VSS:1 -_R1iY-_R1iX- R1X:1r |
               R0X:1r -_R0iX-_R0iY- VSS:1 -R0Y-R0X-R0X- _R0iX:1r | LeX:1r -_eniX-_eniY- lnX2:1r -RNX- VSS:1
               -RNY- lnX2:1r}
            p {lvcX:1r -_lviX-_lviY- VDD:1 -_rviY-_rviX- rvcX:1r | _eniX:1r -LeX-LeY- VDD:1 -_eniY-_eniX- LeX:1r
               -RNX-RNY- VDD:1 -RNY-RNX- _R1iX:1r -R1X-R1Y- VDD:1 -_R1iY-_R1iX- R1X:1r | R0X:1r -_R0iX-_R0iY-
               VDD:1 -R0Y-R0X- _R0iX:1r -RNX-RNY- VDD:1}
        }
    }
}

# Gates on the other half's copies only in the cross section, which must
# come last
proc ddbuffer::check_sections {sections} {
    if {[lindex [dict keys $sections] end] ne "cross"} {
        error "sections [dict keys $sections] do not end with the cross section"
    }
    dict for {section rows} $sections {
        foreach row {n p} {
            if {![dict exists $rows $row]} {
                error "section $section has no $row chain"
            }
            if {$section eq "cross"} {
                continue
            }
            foreach word [regexp -all -inline {\S+} [dict get $rows $row]] {
                if {[string match -* $word] && [regexp {Y(@?)(-|$)} $word]} {
                    error "section $section, $row chain: $word gates on the other half outside the cross section"
                }
            }
        }
    }
}

proc ddbuffer::names {text own} {
    set other [expr {$own eq "a" ? "b" : "a"}]
    return [string map [list X $own Y $other] $text]
}

# Placement without painting
proc ddbuffer::dry {cell row text x} {
    set elements [rodup::chain_parse $cell $row $text]
    set widths [rodup::chain_widths $cell $row $elements [file join $rodup::cells_dir $cell $cell.spice]]
    return [rodup::chain_place $cell $row $x $elements $widths]
}

# x where the active of half a ends, for the cell width
proc ddbuffer::length {cell} {
    variable sections
    set x [expr {[lindex $rodup::column 1] + $rodup::active_space}]
    dict for {section rows} $sections {
        set ends {}
        foreach row {n p} {
            lappend ends [dict get [dry $cell $row [names [dict get $rows $row] a] $x] end]
        }
        set x [expr {[::tcl::mathfunc::max {*}$ends] + $rodup::active_space}]
    }
    return [expr {$x - $rodup::active_space}]
}

# SUPPLIES
proc ddbuffer::supplies {placement} {
    set row [dict get $placement row]
    set net [expr {$row eq "n" ? "VSS" : "VDD"}]
    set rail [expr {$row eq "n" ? 0 : $rodup::height}]
    foreach diffusion [dict get $placement diffusions] {
        if {[dict get $diffusion net] eq $net} {
            lassign [dict get $diffusion span] y1 y2
            rodup::wire [dict get $diffusion cut] [expr {min($y1, $rail)}] [expr {max($y2, $rail)}]
        }
    }
}

# ONE HALF
# Drawn in the coordinates of half a; the caller sets rodup::mirror for
# half b.
proc ddbuffer::half {cell own} {
    variable sections
    variable placed
    check_sections $sections
    set x [expr {[lindex $rodup::column 1] + $rodup::active_space}]
    dict for {section rows} $sections {
        set ends {}
        foreach row {n p} {
            set placement [rodup::chain $cell $row $x [names [dict get $rows $row] $own]]
            dict set placed $own $section $row $placement
            lappend ends [dict get $placement end]
            supplies $placement
        }
        set x [expr {[::tcl::mathfunc::max {*}$ends] + $rodup::active_space}]
    }
}

# LOOK-UPS ACROSS BOTH HALVES
# x of every gate contact and diffusion cut on a net, from the left edge,
# centred on the cut
proc ddbuffer::terminals {net width} {
    variable placed
    set xs {}
    foreach own {a b} {
        dict for {section rows} [dict get $placed $own] {
            dict for {row placement} $rows {
                foreach kind {gates diffusions} key {pad cut} {
                    foreach element [dict get $placement $kind] {
                        if {[dict get $element net] ne $net || [dict get $element $key] eq ""} {
                            continue
                        }
                        set x [expr {[dict get $element $key] + $rodup::cut / 2.0}]
                        lappend xs [rodup::snap [expr {$own eq "a" ? $x : $width - $x}]]
                    }
                }
            }
        }
    }
    if {[llength $xs] == 0} {
        error "no terminal on $net"
    }
    return [lsort -unique -real $xs]
}

# CROSSINGS
# Where both copies of a pair run at one x, the a copies keep to one band of
# tracks and the b copies to another, with band_gap pitches and no wire
# between the bands, because a wire between two copies couples into both.
# Elsewhere a half's own nets may take any track. Rows are {net track x1 x2}.
proc ddbuffer::check_bands {bands rows} {
    lassign [dict get $bands a] a_first a_last
    lassign [dict get $bands b] b_first b_last
    foreach {first last} [list $a_first $a_last $b_first $b_last] {
        rodup::metal3_y $first
        rodup::metal3_y $last
        if {$first > $last} {
            error "band from track $first to $last is empty"
        }
    }
    set gap [expr {max($b_first - $a_last, $a_first - $b_last)}]
    if {$gap < $rodup::band_gap} {
        error "bands a ($a_first to $a_last) and b ($b_first to $b_last) are $gap pitches apart,\
            less than $rodup::band_gap"
    }

    # spans where both copies of a pair are present
    set spans {}
    foreach row $rows {
        if {[llength $row] != 4} {
            error "crossing row \"$row\" is not {net track x1 x2}"
        }
        lassign $row net track x1 x2
        rodup::metal3_y $track
        if {![string is double -strict $x1] || ![string is double -strict $x2] || $x1 >= $x2} {
            error "$net on track $track: no span from \"$x1\" to \"$x2\""
        }
        set copy [string index $net end]
        if {$copy ni {a b}} {
            continue
        }
        set other [string range $net 0 end-1][expr {$copy eq "a" ? "b" : "a"}]
        foreach partner $rows {
            lassign $partner partner_net - low high
            set low [expr {max($x1, $low)}]
            set high [expr {min($x2, $high)}]
            if {$partner_net eq $other && $high > $low + 1e-9} {
                lappend spans [list [string range $net 0 end-1] $low $high]
            }
        }
    }

    # every wire over such a span keeps to its own band
    foreach row $rows {
        lassign $row net track x1 x2
        foreach span $spans {
            lassign $span pair low high
            if {$x2 <= $low + 1e-9 || $x1 >= $high - 1e-9} {
                continue
            }
            set where "from [rodup::snap [expr {max($x1, $low)}]] to [rodup::snap [expr {min($x2, $high)}]],\
                where both copies of $pair run"
            set copy [string index $net end]
            if {$copy ni {a b}} {
                error "$net on track $track is no copy of a pair and has no band $where"
            }
            lassign [dict get $bands $copy] first last
            if {$track < $first || $track > $last} {
                error "$net on track $track, outside band $copy ($first to $last) $where"
            }
        }
    }
}

# Metal3 row on its track from the first terminal of a net to its last, each
# end on the Metal2 track nearest the terminal. Rows that share a track keep
# M3.b between their end caps.
proc ddbuffer::crossings {bands rows width} {
    set spans {}
    dict for {net track} $rows {
        set xs [terminals $net $width]
        lappend spans [list $net $track [rodup::track [lindex $xs 0]] [rodup::track [lindex $xs end]]]
    }
    check_bands $bands $spans
    set end [expr {$rodup::via2 / 2.0 + $rodup::via2_end}]
    set used {}
    set extent {}
    dict for {net track} $rows {
        set xs [terminals $net $width]
        set x1 [rodup::track [lindex $xs 0]]
        set x2 [rodup::track [lindex $xs end]]
        if {[dict exists $used $track]} {
            foreach {other low high} [dict get $used $track] {
                if {$x1 - $end < $high + $end + $rodup::metal3_space - 1e-9
                        && $x2 + $end + $rodup::metal3_space > $low - $end + 1e-9} {
                    error "Metal3 track $track: $net from $x1 to $x2 meets $other"
                }
            }
        }
        dict lappend used $track $net $x1 $x2
        rodup::metal3_row $x1 $x2 $track
        set copy [string index $net end]
        if {[dict exists $extent $copy]} {
            lassign [dict get $extent $copy] low high
            set x1 [expr {min($x1, $low)}]
            set x2 [expr {max($x2, $high)}]
        }
        dict set extent $copy [list $x1 $x2]
    }

    # one obstruction a band, to the middle of the gap
    lassign [dict get $bands a] a_first a_last
    lassign [dict get $bands b] b_first b_last
    set low_band [expr {$a_first < $b_first ? "a" : "b"}]
    set high_band [expr {$low_band eq "a" ? "b" : "a"}]
    set gap_middle [expr {([rodup::metal3_y [lindex [dict get $bands $low_band] 1]] \
        + [rodup::metal3_y [lindex [dict get $bands $high_band] 0]]) / 2.0}]
    set half [expr {$rodup::metal3_width / 2.0}]
    foreach copy [list $low_band $high_band] {
        if {![dict exists $extent $copy]} {
            continue
        }
        lassign [dict get $extent $copy] x1 x2
        lassign [dict get $bands $copy] first last
        if {$copy eq $low_band} {
            set y1 [expr {[rodup::metal3_y $first] - $half}]
            set y2 $gap_middle
        } else {
            set y1 $gap_middle
            set y2 [expr {[rodup::metal3_y $last] + $half}]
        }
        rodup::band_obs [expr {$x1 - $end}] $y1 [expr {$x2 + $end}] $y2
    }
    return $used
}
