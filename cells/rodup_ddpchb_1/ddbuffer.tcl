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
# tracks and the b copies to another in every layer, because a wire between
# two copies couples into both. The bands stay band_gap pitches apart with
# nothing between them, or closer with a supply wire on a track between.
# Elsewhere a half's own nets may take any track.
#
# Bands are given by layer as stretches along x, each a dict of from, to, a,
# b and an optional supply track. Metal1 tracks are lane names. A dict of a
# and b alone is Metal3 at every x. Rows are {net track x1 x2} in Metal3 or
# {net layer track x1 x2}.
proc ddbuffer::track_y {layer track} {
    switch $layer {
        metal1 {return [rodup::lane_y $track]}
        metal2 - metal3 {return [rodup::metal3_y $track]}
    }
    error "no crossing layer $layer; layers are metal1, metal2 and metal3"
}

proc ddbuffer::stretches {bands} {
    if {[dict exists $bands a] || [dict exists $bands b]} {
        set bands [list metal3 [list [dict create from -1e9 to 1e9 {*}$bands]]]
    }
    dict for {layer list} $bands {
        set previous ""
        foreach stretch $list {
            foreach key {from to a b} {
                if {![dict exists $stretch $key]} {
                    error "$layer stretch \"$stretch\" has no $key"
                }
            }
            if {$previous ne "" && abs([dict get $stretch from] - $previous) > 1e-9} {
                error "$layer stretches leave a gap or overlap at [dict get $stretch from]"
            }
            set previous [dict get $stretch to]
            check_stretch $layer $stretch
        }
    }
    return $bands
}

proc ddbuffer::check_stretch {layer stretch} {
    set pitch $rodup::track
    foreach copy {a b} {
        lassign [dict get $stretch $copy] first last
        if {[track_y $layer $first] > [track_y $layer $last] + 1e-9} {
            error "band from track $first to $last is empty"
        }
    }
    lassign [dict get $stretch a] a_first a_last
    lassign [dict get $stretch b] b_first b_last
    if {[track_y $layer $a_first] < [track_y $layer $b_first]} {
        set low $a_last
        set high $b_first
    } else {
        set low $b_last
        set high $a_first
    }
    set gap [expr {[track_y $layer $high] - [track_y $layer $low]}]
    set pitches [format %.3g [expr {$gap / $pitch}]]
    set bands "bands a ($a_first to $a_last) and b ($b_first to $b_last)"
    if {![dict exists $stretch supply]} {
        if {$gap < $rodup::band_gap * $pitch - 1e-9} {
            error "$bands are $pitches pitches apart, less than $rodup::band_gap"
        }
        return
    }
    set supply [dict get $stretch supply]
    set y [track_y $layer $supply]
    if {$y <= [track_y $layer $low] + 1e-9 || $y >= [track_y $layer $high] - 1e-9} {
        error "supply track $supply is not between $bands"
    }
}

# Union of the rows of one net on one layer and track, as sorted spans
proc ddbuffer::covered {rows layer track} {
    set spans {}
    foreach row $rows {
        lassign $row net row_layer row_track x1 x2
        if {$net in {VDD VSS} && $row_layer eq $layer && $row_track eq $track} {
            lappend spans [list $x1 $x2]
        }
    }
    set merged {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x1 x2
        if {[llength $merged] && $x1 <= [lindex $merged end 1] + 1e-9} {
            lset merged end 1 [expr {max([lindex $merged end 1], $x2)}]
        } else {
            lappend merged $span
        }
    }
    return $merged
}

proc ddbuffer::check_bands {bands rows} {
    set bands [stretches $bands]

    # rows in one form
    set normal {}
    foreach row $rows {
        switch [llength $row] {
            4 {lassign $row net track x1 x2; set layer metal3}
            5 {lassign $row net layer track x1 x2}
            default {error "crossing row \"$row\" is not {net track x1 x2} or {net layer track x1 x2}"}
        }
        track_y $layer $track
        if {![string is double -strict $x1] || ![string is double -strict $x2] || $x1 >= $x2} {
            error "$net on track $track: no span from \"$x1\" to \"$x2\""
        }
        lappend normal [list $net $layer $track $x1 $x2]
    }

    # spans where both copies of a pair are present, in any layer
    set spans {}
    foreach row $normal {
        lassign $row net - - x1 x2
        set copy [string index $net end]
        if {$copy ni {a b} || $net in {VDD VSS}} {
            continue
        }
        set other [string range $net 0 end-1][expr {$copy eq "a" ? "b" : "a"}]
        foreach partner $normal {
            lassign $partner partner_net - - low high
            set low [expr {max($x1, $low)}]
            set high [expr {min($x2, $high)}]
            if {$partner_net eq $other && $high > $low + 1e-9} {
                lappend spans [list [string range $net 0 end-1] $low $high]
            }
        }
    }

    # every wire over such a span keeps to its own band, and a supply wire
    # to its own track
    foreach row $normal {
        lassign $row net layer track x1 x2
        set y [track_y $layer $track]
        foreach span $spans {
            lassign $span pair low high
            set low [expr {max($x1, $low)}]
            set high [expr {min($x2, $high)}]
            if {$high <= $low + 1e-9} {
                continue
            }
            set where "from [rodup::snap $low] to [rodup::snap $high], where both copies of $pair run"
            if {![dict exists $bands $layer]} {
                error "$net on $layer track $track has no bands $where"
            }
            set list [dict get $bands $layer]
            if {$low < [dict get [lindex $list 0] from] - 1e-9 || $high > [dict get [lindex $list end] to] + 1e-9} {
                error "$net on $layer track $track has no bands $where"
            }
            foreach stretch $list {
                set from [expr {max($low, [dict get $stretch from])}]
                set to [expr {min($high, [dict get $stretch to])}]
                if {$to <= $from + 1e-9} {
                    continue
                }
                set where "from [rodup::snap $from] to [rodup::snap $to], where both copies of $pair run"
                set supply [expr {[dict exists $stretch supply] ? [dict get $stretch supply] : ""}]
                if {$net in {VDD VSS}} {
                    if {$track ne $supply} {
                        error "$net on track $track, not the supply track \"$supply\", $where"
                    }
                    continue
                }
                set copy [string index $net end]
                if {$copy ni {a b}} {
                    error "$net on track $track is no copy of a pair and has no band $where"
                }
                lassign [dict get $stretch $copy] first last
                if {$y < [track_y $layer $first] - 1e-9 || $y > [track_y $layer $last] + 1e-9} {
                    error "$net on track $track, outside band $copy ($first to $last) $where"
                }
            }
        }
    }

    # a supply wire over every span where the bands stand closer than band_gap
    dict for {layer list} $bands {
        foreach stretch $list {
            if {![dict exists $stretch supply]} {
                continue
            }
            set supply [dict get $stretch supply]
            set covered [covered $normal $layer $supply]
            foreach span $spans {
                lassign $span pair low high
                set low [expr {max($low, [dict get $stretch from])}]
                set high [expr {min($high, [dict get $stretch to])}]
                if {$high <= $low + 1e-9} {
                    continue
                }
                set whole 0
                foreach part $covered {
                    lassign $part x1 x2
                    if {$x1 <= $low + 1e-9 && $x2 >= $high - 1e-9} {
                        set whole 1
                    }
                }
                if {!$whole} {
                    error "no supply wire on $layer track $supply covers [rodup::snap $low] to [rodup::snap $high],\
                        where both copies of $pair run"
                }
            }
        }
    }
    return $bands
}

# Least and greatest x where both copies of some pair have terminals
proc ddbuffer::pair_span {width} {
    variable placed
    set nets {}
    dict for {section rows} [dict get $placed a] {
        dict for {row placement} $rows {
            foreach kind {gates diffusions} {
                foreach element [dict get $placement $kind] {
                    lappend nets [dict get $element net]
                }
            }
        }
    }
    set low ""
    set high ""
    foreach net [lsort -unique $nets] {
        if {[string index $net end] ne "a" || [catch {terminals $net $width} own]
                || [catch {terminals [string range $net 0 end-1]b $width} other]} {
            continue
        }
        set from [expr {max([lindex $own 0], [lindex $other 0])}]
        set to [expr {min([lindex $own end], [lindex $other end])}]
        if {$to > $from} {
            set low [expr {$low eq "" ? $from : min($low, $from)}]
            set high [expr {$high eq "" ? $to : max($high, $to)}]
        }
    }
    if {$low eq ""} {
        error "no pair has terminals in both halves at one x"
    }
    return [list $low $high]
}

# Centre of the VSS contact in half a's nMOS row nearest below x
proc ddbuffer::supply_contact {x} {
    variable placed
    set best ""
    dict for {section rows} [dict get $placed a] {
        foreach element [dict get [dict get $rows n] diffusions] {
            if {[dict get $element net] ne "VSS" || [dict get $element cut] eq ""} {
                continue
            }
            set centre [rodup::snap [expr {[dict get $element cut] + $rodup::cut / 2.0}]]
            if {$centre < $x && ($best eq "" || $centre > $best)} {
                set best $centre
            }
        }
    }
    if {$best eq ""} {
        error "no VSS contact in the nMOS row of half a below $x"
    }
    return $best
}

# Metal3 row on its track from the first terminal of a net to its last, each
# end on the Metal2 track nearest the terminal. Rows that share a track keep
# M3.b between their end caps. Where a stretch of Metal3 bands has a supply
# track, a VSS wire runs on it from a riser on the VSS contact next outside
# the pairs' span in half a to its mirror in half b, stepping between
# stretches.
proc ddbuffer::crossings {bands rows width} {
    set bands [stretches $bands]
    set spans {}
    dict for {net track} $rows {
        set xs [terminals $net $width]
        lappend spans [list $net $track [rodup::track [lindex $xs 0]] [rodup::track [lindex $xs end]]]
    }
    set supply_rows {}
    set shielded [expr {[dict exists $bands metal3]
        && [llength [lsearch -all -inline -glob [dict get $bands metal3] *supply*]] > 0}]
    if {$shielded} {
        set left [supply_contact [lindex [pair_span $width] 0]]
        set right [rodup::snap [expr {$width - $left}]]
        foreach stretch [dict get $bands metal3] {
            set from [expr {max($left, [dict get $stretch from])}]
            set to [expr {min($right, [dict get $stretch to])}]
            if {[dict exists $stretch supply] && $to > $from + 1e-9} {
                lappend supply_rows [list VSS metal3 [dict get $stretch supply] $from $to]
            }
        }
    }
    check_bands $bands [concat $spans $supply_rows]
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

    # supply wire, its steps and a riser at each end
    set previous ""
    foreach row $supply_rows {
        lassign $row net - track x1 x2
        if {[dict exists $used $track]} {
            foreach {other low high} [dict get $used $track] {
                if {$x1 - $end < $high + $end + $rodup::metal3_space - 1e-9
                        && $x2 + $end + $rodup::metal3_space > $low - $end + 1e-9} {
                    error "Metal3 track $track: supply wire from $x1 to $x2 meets $other"
                }
            }
        }
        rodup::metal3_row $x1 $x2 $track
        if {$previous ne ""} {
            lassign $previous - - previous_track - previous_x2
            if {abs($previous_x2 - $x1) > 1e-9} {
                error "supply wire breaks from $previous_x2 to $x1"
            }
            if {$previous_track != $track} {
                rodup::metal3_jog $x1 $previous_track $track
            }
        }
        set previous $row
    }
    if {[llength $supply_rows]} {
        set landing [rodup::metal3_y [lindex $rodup::row_tracks 0]]
        foreach x [list $left $right] row [list [lindex $supply_rows 0] [lindex $supply_rows end]] {
            set y [rodup::metal3_y [lindex $row 2]]
            rodup::via1 $x $landing
            rodup::riser $x $landing $y
            rodup::via2 $x $y
        }
    }

    # one obstruction a band, to the middle between the bands
    set list [dict get $bands metal3]
    lassign [dict get [lindex $list 0] a] a_first
    lassign [dict get [lindex $list 0] b] b_first
    set low_band [expr {$a_first < $b_first ? "a" : "b"}]
    set high_band [expr {$low_band eq "a" ? "b" : "a"}]
    set low_top [::tcl::mathfunc::max {*}[lmap stretch $list {rodup::metal3_y [lindex [dict get $stretch $low_band] 1]}]]
    set high_bottom [::tcl::mathfunc::min {*}[lmap stretch $list {rodup::metal3_y [lindex [dict get $stretch $high_band] 0]}]]
    if {$low_top >= $high_bottom} {
        error "band $low_band in one stretch reaches band $high_band in another, so no one obstruction\
            a band can cover them"
    }
    set gap_middle [expr {($low_top + $high_bottom) / 2.0}]
    set half [expr {$rodup::metal3_width / 2.0}]
    foreach copy [list $low_band $high_band] {
        if {![dict exists $extent $copy]} {
            continue
        }
        lassign [dict get $extent $copy] x1 x2
        if {$copy eq $low_band} {
            set y1 [expr {[::tcl::mathfunc::min {*}[lmap stretch $list {rodup::metal3_y [lindex [dict get $stretch $copy] 0]}]] - $half}]
            set y2 $gap_middle
        } else {
            set y1 $gap_middle
            set y2 [expr {[::tcl::mathfunc::max {*}[lmap stretch $list {rodup::metal3_y [lindex [dict get $stretch $copy] 1]}]] + $half}]
        }
        rodup::band_obs [expr {$x1 - $end}] $y1 [expr {$x2 + $end}] $y2
    }
    return $used
}
