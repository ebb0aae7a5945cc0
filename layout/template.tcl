# TEMPLATE NUMBERS (um)
namespace eval rodup {
    variable track      0.42
    variable tracks     14
    variable height     5.88
    variable site       0.48
    variable rail       0.44   ;# Metal1 rail width, centred on the cell edge
    variable strip      0.30   ;# rail and middle tap strips
    variable pstrip     {2.16 2.46}
    variable nstrip     {2.94 3.24}
    variable column     {0.19 0.44}   ;# tap column active; its pSD stays 0.155 inside the edge
    variable nwell_bottom 2.70
    variable nwell_top  0.39   ;# past the top edge (NW.e over the VDD n+ strip)
    variable nwell_side 0.24
    variable nband      {0.48 1.68}
    variable pband      {3.72 5.40}
    variable npad       1.90   ;# centre of the nMOS gate contact row
    variable ppad       3.48   ;# centre of the pMOS gate contact row
    variable cut        0.16
    variable cut_space  0.18
    variable cut_end    0.05   ;# Metal1 past the last contact of a wire
    variable endcap     0.18   ;# poly past active
    variable poly_pad   0.30
    variable metal2_offset 0.24
    variable metal2_pitch  0.48
    variable metal2_width  0.20
    variable via1       0.20
    variable via1_side  0.005   ;# Metal1 past Via1 across a vertical wire
    variable via1_end   0.045   ;# Metal1 and Metal2 past Via1 along a wire
    variable via2       0.20
    variable via2_end   0.045   ;# Metal2 and Metal3 past Via2 along a wire
    variable metal3_offset 0.0
    variable metal3_pitch  0.42
    variable metal3_width  0.20
    variable row_tracks    {2 12}   ;# Metal1 tracks that take Metal2 rows, Metal3 wires and their vias
    variable metal2_rail   0.355    ;# least distance from a rail centre to Metal2
    variable metal3_rail   0.31     ;# least distance from a rail centre to Metal3
    variable side_clearance 0.105   ;# Metal2 and Metal3 from a side edge
    variable band_gap      3        ;# track pitches between the a and b bands of one layer
    variable pin_height 0.26
    variable mirror     ""     ;# cell width while half b of a DD cell is drawn

    # Metal1 lanes inside a cell, y from the bottom edge: two over the nMOS
    # band above rail-side cuts, three between the gate-contact rows and
    # three over the pMOS band below its supply cuts. All but m2 are wide
    # enough for a Via1 landing; m2 takes one only where m1 and m3 keep away.
    variable lanes {
        n1 {0.94 1.15}
        n2 {1.33 1.54}
        m1 {2.21 2.42}
        m2 {2.60 2.76}
        m3 {2.94 3.15}
        p1 {3.84 4.05}
        p2 {4.23 4.44}
        p3 {4.62 4.83}
    }

    # kit rules that set the gaps of a diffusion chain
    variable gate_length    0.13
    variable poly_space     0.18   ;# Gat.b
    variable poly_active    0.07   ;# Gat.d
    variable cut_gate       0.11   ;# Cnt.f, cut on Activ to GatPoly
    variable cut_enclosure  0.07   ;# Cnt.c, Activ around a cut
    variable extension      0.23   ;# Act.c, Activ past a gate
    variable active_space   0.21   ;# Act.b
    variable metal1_space   0.18   ;# M1.b
    variable metal1_end     0.05   ;# M1.c1, Metal1 past a cut at two ends
    variable metal1_area    0.09   ;# M1.d
    variable wide_space     0.22   ;# M1.e, Metal1 to a rail
    variable metal2_space   0.21   ;# M2.b
    variable metal3_space   0.21   ;# M3.b
    variable metal3_area    0.144  ;# M3.d
    variable max_width      {n 1.20 p 1.68}
}

# CHAIN GAPS
# Gap from one gate edge to the next, keyed by the gate nets (same or
# other), the diffusion between (bare, contacted, or through when its
# Metal1 wire also crosses the gate-contact row) and a step in device
# width. Gates on one net share a poly bar and one pad; gates on two nets
# need their own pads, 0.30 wide with Gat.b between them. A cut needs
# 0.30 um of active, so a contact between two devices narrower than that
# steps on both sides (both).
namespace eval rodup {
    variable pad_clearance [expr {$metal1_space + ($cut - $gate_length) / 2.0}]
    variable contact_width [expr {$cut + 2 * $cut_enclosure}]
    variable chain_gap [dict create]
    set pads [expr {$poly_pad + $poly_space - $gate_length}]
    set stepped [expr {$extension + $poly_active}]
    set narrow_side [expr {$cut_enclosure + $poly_active}]
    foreach net {same other} {
        set flat [expr {$net eq "same" ? $poly_space : $pads}]
        dict set chain_gap [list $net bare flat] $flat
        dict set chain_gap [list $net bare step] [expr {max($flat, $stepped)}]
        dict set chain_gap [list $net contacted flat] [expr {2 * $cut_gate + $cut}]
        dict set chain_gap [list $net contacted step] [expr {$cut_gate + $cut + $narrow_side}]
        dict set chain_gap [list $net through flat] [expr {2 * $pad_clearance + $cut}]
        dict set chain_gap [list $net through step] \
            [expr {$pad_clearance + $cut + max($pad_clearance, $narrow_side)}]
        dict set chain_gap [list $net contacted both] [expr {2 * $narrow_side + $cut}]
        dict set chain_gap [list $net through both] [expr {2 * max($pad_clearance, $narrow_side) + $cut}]
    }
    unset pads stepped narrow_side net flat
}

# PRIMITIVES
# While mirror holds a width, x runs from the right edge, so half b of a DD
# cell is drawn by the same lines as half a.
proc rodup::mirrored {x1 x2} {
    variable mirror
    if {$mirror eq ""} {
        return [list $x1 $x2]
    }
    return [list [expr {$mirror - $x2}] [expr {$mirror - $x1}]]
}

proc rodup::rect {layer x1 y1 x2 y2} {
    lassign [mirrored $x1 $x2] x1 x2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc rodup::cut {type x y} {
    variable cut
    rect $type $x $y [expr {$x + $cut}] [expr {$y + $cut}]
}

# Cuts stacked upward from y, left edge at x
proc rodup::cuts {type x y count} {
    variable cut
    variable cut_space
    for {set i 0} {$i < $count} {incr i} {
        cut $type $x [expr {$y + $i * ($cut + $cut_space)}]
    }
}

proc rodup::metal1 {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
}

# Vertical Metal1 wire of contact width, left edge at x
proc rodup::wire {x y1 y2} {
    variable cut
    metal1 $x $y1 [expr {$x + $cut}] $y2
}

# RAILS, STRIPS, COLUMNS AND WELL
# One-site cells pass left_column 0, because their column would stand too
# close to a neighbour's in Activ and pSD.
proc rodup::frame {sites {left_column 1}} {
    variable height
    variable site
    variable cell_width
    variable rail
    variable strip
    variable pstrip
    variable nstrip
    variable column
    variable nwell_bottom
    variable nwell_top
    variable nwell_side
    variable cut

    set width [expr {$sites * $site}]
    set cell_width $width
    set half [expr {$strip / 2.0}]

    rect nwell -$nwell_side $nwell_bottom [expr {$width + $nwell_side}] [expr {$height + $nwell_top}]

    # rail tap strips, one cut a site
    rect psd 0 -$half $width $half
    rect nsd 0 [expr {$height - $half}] $width [expr {$height + $half}]
    for {set i 0} {$i < $sites} {incr i} {
        set x [expr {$i * $site + ($site - $cut) / 2.0}]
        cut psc $x [expr {-$cut / 2.0}]
        cut nsc $x [expr {$height - $cut / 2.0}]
    }

    # middle strips
    rect psd 0 [lindex $pstrip 0] $width [lindex $pstrip 1]
    rect nsd 0 [lindex $nstrip 0] $width [lindex $nstrip 1]

    # left tap column, contacted only in the rail strips
    if {$left_column} {
        rect psd [lindex $column 0] $half [lindex $column 1] [lindex $pstrip 0]
        rect nsd [lindex $column 0] [lindex $nstrip 1] [lindex $column 1] [expr {$height - $half}]
    }

    # rails
    metal1 0 [expr {-$rail / 2.0}] $width [expr {$rail / 2.0}]
    metal1 0 [expr {$height - $rail / 2.0}] $width [expr {$height + $rail / 2.0}]
    return $width
}

# Extra tap column, for the middle and right of a DD cell
proc rodup::tap_column {x} {
    variable height
    variable strip
    variable pstrip
    variable nstrip
    variable column
    set half [expr {$strip / 2.0}]
    set x1 [expr {$x + [lindex $column 0]}]
    set x2 [expr {$x + [lindex $column 1]}]
    rect psd $x1 $half $x2 [lindex $pstrip 0]
    rect nsd $x1 [lindex $nstrip 1] $x2 [expr {$height - $half}]
}

# GATE CONTACTS
# Poly pad with one contact, left edge of the contact at x. The pad reaches
# from px1 to px2 so that it can be shifted off-centre of the gate.
proc rodup::gate_pad {row x {px1 ""} {px2 ""}} {
    variable npad
    variable ppad
    variable cut
    variable poly_pad
    set yc [expr {$row eq "n" ? $npad : $ppad}]
    set enclosure [expr {($poly_pad - $cut) / 2.0}]
    if {$px1 eq ""} {set px1 [expr {$x - $enclosure}]}
    if {$px2 eq ""} {set px2 [expr {$x + $cut + $enclosure}]}
    rect poly $px1 [expr {$yc - $poly_pad / 2.0}] $px2 [expr {$yc + $poly_pad / 2.0}]
    cut pc $x [expr {$yc - $cut / 2.0}]
}

# Gate poly from its end cap to the contact row
proc rodup::gate {row x1 x2 active_y1 active_y2} {
    variable npad
    variable ppad
    variable endcap
    variable poly_pad
    if {$row eq "n"} {
        rect poly $x1 [expr {$active_y1 - $endcap}] $x2 [expr {$npad + $poly_pad / 2.0}]
    } else {
        rect poly $x1 [expr {$ppad - $poly_pad / 2.0}] $x2 [expr {$active_y2 + $endcap}]
    }
}

# Via1 centred on (x, y) on a vertical Metal1 wire, with the endcaps along
# the wire in Metal1 and along the row in Metal2
proc rodup::via1 {x y} {
    variable via1
    variable via1_side
    variable via1_end
    set half [expr {$via1 / 2.0}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set across [expr {$half + $via1_side}]
    set along [expr {$half + $via1_end}]
    rect metal1 [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]
}

proc rodup::metal2 {x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
}

# LANES AND METAL2 TRACKS
proc rodup::lane {name} {
    variable lanes
    if {![dict exists $lanes $name]} {
        error "no lane $name; lanes are [dict keys $lanes]"
    }
    return [dict get $lanes $name]
}

proc rodup::lane_y {name} {
    lassign [lane $name] y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Metal1 along a lane from x1 to x2
proc rodup::run {name x1 x2} {
    lassign [lane $name] y1 y2
    metal1 [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

# Metal2 track nearest to x
proc rodup::track {x} {
    variable metal2_offset
    variable metal2_pitch
    return [snap [expr {$metal2_offset + round(($x - $metal2_offset) / $metal2_pitch) * $metal2_pitch}]]
}

# Via1 centred on (x, y) with its Metal1 end caps across, for a landing on a
# lane or on a pad whose neighbours lie above and below
proc rodup::via1_across {x y} {
    variable via1
    variable via1_side
    variable via1_end
    set half [expr {$via1 / 2.0}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set across [expr {$half + $via1_side}]
    set along [expr {$half + $via1_end}]
    rect metal1 [expr {$x - $along}] [expr {$y - $across}] [expr {$x + $along}] [expr {$y + $across}]
}

# Vertical Metal2 on the track at x between the Via1 centres y1 and y2
proc rodup::riser {x y1 y2} {
    variable via1
    variable via1_end
    variable metal2_width
    set end [expr {$via1 / 2.0 + $via1_end}]
    set half [expr {$metal2_width / 2.0}]
    metal2 [expr {$x - $half}] [expr {min($y1, $y2) - $end}] [expr {$x + $half}] [expr {max($y1, $y2) + $end}]
}

# Horizontal Metal2 wire at y between the Via1 centres x1 and x2 (x1 < x2),
# with the end caps past each via. Coordinates are taken as drawn, not mirrored.
proc rodup::metal2_row {x1 x2 y} {
    variable via1
    variable via1_end
    variable metal2_width
    variable mirror
    set saved $mirror
    set mirror ""
    set end [expr {$via1 / 2.0 + $via1_end}]
    set half [expr {$metal2_width / 2.0}]
    metal2 [expr {$x1 - $end}] [expr {$y - $half}] [expr {$x2 + $end}] [expr {$y + $half}]
    set mirror $saved
}

# METAL3 ROWS
# A DD cell may join its halves on horizontal Metal3 tracks, reached from
# Metal2 through Via2. The block's power grid puts via stacks on the rails
# inside cells, so rows keep to row_tracks and away from the rails.
proc rodup::metal3_y {index} {
    variable row_tracks
    variable metal3_offset
    variable metal3_pitch
    lassign $row_tracks first last
    if {![string is integer -strict $index] || $index < $first || $index > $last} {
        error "no Metal3 track $index; rows take tracks $first to $last"
    }
    return [snap [expr {$metal3_offset + $index * $metal3_pitch}]]
}

# Metal2 or Metal3 rectangle, as drawn, against the rails and the side edges
proc rodup::upper_clear {layer x1 y1 x2 y2} {
    variable height
    variable cell_width
    variable side_clearance
    variable metal2_rail
    variable metal3_rail
    set rail [expr {$layer eq "metal2" ? $metal2_rail : $metal3_rail}]
    set where "$layer from ($x1, $y1) to ($x2, $y2)"
    if {$y1 < $rail - 1e-9 || $y2 > $height - $rail + 1e-9} {
        error "$where lies closer than $rail um to a rail centre"
    }
    if {[info exists cell_width] && ($x1 < $side_clearance - 1e-9 || $x2 > $cell_width - $side_clearance + 1e-9)} {
        error "$where lies closer than $side_clearance um to a side edge"
    }
}

# Via2 centred on (x, y) where a Metal2 riser meets a Metal3 row, with the
# end caps along the riser in Metal2 and along the row in Metal3
proc rodup::via2 {x y} {
    variable via2
    variable via2_end
    set half [expr {$via2 / 2.0}]
    set along [expr {$half + $via2_end}]
    lassign [mirrored [expr {$x - $along}] [expr {$x + $along}]] x1 x2
    upper_clear metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    upper_clear metal2 $x1 [expr {$y - $along}] $x2 [expr {$y + $along}]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal2 [expr {$x - $half}] [expr {$y - $along}] [expr {$x + $half}] [expr {$y + $along}]
    rect metal3 [expr {$x - $along}] [expr {$y - $half}] [expr {$x + $along}] [expr {$y + $half}]
}

# Horizontal Metal3 on track index between the Via2 centres x1 and x2
# (x1 < x2), with the end caps past each via. Coordinates are taken as
# drawn, not mirrored.
proc rodup::metal3_row {x1 x2 index} {
    variable via2
    variable via2_end
    variable metal3_width
    variable metal3_area
    variable mirror
    set y [metal3_y $index]
    set end [expr {$via2 / 2.0 + $via2_end}]
    set length [expr {$x2 - $x1 + 2 * $end}]
    if {$x2 <= $x1 || $length * $metal3_width < $metal3_area - 1e-9} {
        error "Metal3 row on track $index from $x1 to $x2 is shorter than M3.d allows"
    }
    set half [expr {$metal3_width / 2.0}]
    set box [lmap value [list [expr {$x1 - $end}] [expr {$y - $half}] [expr {$x2 + $end}] [expr {$y + $half}]] {
        snap $value
    }]
    upper_clear metal3 {*}$box
    set saved $mirror
    set mirror ""
    rect metal3 {*}$box
    set mirror $saved
}

# Vertical Metal3 at x from the row on track index1 to the row on index2,
# where a wire steps by a track. Coordinates are taken as drawn.
proc rodup::metal3_jog {x index1 index2} {
    variable metal3_width
    variable mirror
    set half [expr {$metal3_width / 2.0}]
    set y1 [expr {min([metal3_y $index1], [metal3_y $index2]) - $half}]
    set y2 [expr {max([metal3_y $index1], [metal3_y $index2]) + $half}]
    set box [lmap value [list [expr {$x - $half}] $y1 [expr {$x + $half}] $y2] {snap $value}]
    upper_clear metal3 {*}$box
    set saved $mirror
    set mirror ""
    rect metal3 {*}$box
    set mirror $saved
}

# One Metal3 obstruction over a band of rows, from x1 to x2 and y1 to y2 as
# drawn. The kit's tech file locks obsm3, and a paint of a locked type is
# dropped without a word, so it is unlocked here.
proc rodup::band_obs {x1 y1 x2 y2} {
    variable mirror
    upper_clear metal3 $x1 $y1 $x2 $y2
    tech unlock obsm3
    set saved $mirror
    set mirror ""
    rect obsm3 {*}[lmap value [list $x1 $y1 $x2 $y2] {snap $value}]
    set mirror $saved
}

# Centre of the tap column at the left edge, from the edge
proc rodup::column_centre {} {
    variable column
    return [expr {([lindex $column 0] + [lindex $column 1]) / 2.0}]
}

# Tap column centred on x, for the middle and right of a DD cell
proc rodup::tap_column_at {x} {
    tap_column [expr {$x - [column_centre]}]
}

# Net name on Metal1, not a port, so benches can reach inner nets of a layout
proc rodup::net_label {name x1 y1 x2 y2} {
    lassign [mirrored $x1 $x2] x1 x2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c metal1
}

# PINS
proc rodup::pin {name class use x1 y1 x2 y2} {
    variable pin_index
    if {![info exists pin_index]} {set pin_index 0}
    lassign [mirrored $x1 $x2] x1 x2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c metal1
    port make [incr pin_index]
    port class $class
    port use $use
}

# CELL START AND END
proc rodup::start {name} {
    variable pin_index
    variable mirror
    variable cell_width
    set pin_index 0
    set mirror ""
    unset -nocomplain cell_width
    drc off
    load $name -force
}

proc rodup::finish {name sites outdir {class CORE}} {
    variable height
    variable site
    variable rail
    variable mirror
    set mirror ""
    set width [expr {$sites * $site}]

    # supply pins come last, after the signal pins, as in the schematics
    pin VDD inout power 0 [expr {$height - $rail / 2.0}] $width [expr {$height + $rail / 2.0}]
    pin VSS inout ground 0 [expr {-$rail / 2.0}] $width [expr {$rail / 2.0}]

    box 0 0 ${width}um ${height}um
    property FIXED_BBOX [box values]
    property LEFclass $class
    property LEFsite "rodup_core"
    property LEFsymmetry "X Y"
    box 0 0 0 0
    foreach kind {mag gds lef} {file mkdir [file join $outdir $kind]}
    cd [file join $outdir mag]
    save $name
    gds write [file join $outdir gds $name.gds]
    # Only the labelled bars become pin shapes. The rest of each net, the
    # Metal2 crossings of a DD cell and the gate poly among it, goes to OBS.
    lef write [file join $outdir lef $name.lef] -toplayer -pinonly
}

# DIFFUSION CHAINS
# A band is written as its net order, diffusions and gates in turn:
#     VSS -B- -A- _Y^ -Y-Y-Y- VSS -_Y- Y
# A gate is -NAME-, and two gates with nothing between them share a bare
# diffusion. A gate written NAME@ has its pad centred on a Metal2 track, so
# that Via1 can stack on its contact; the gap before it grows to suit. A
# diffusion is a net name with an optional ^ when its wire runs up through
# the gate-contact row and :N for N cuts in place of a full stack. A short
# stack sits at the rail for a supply and at the gate-contact row for any
# other net; :Nr puts it at the rail, which leaves the band between the
# cuts and the gate-contact row free for Metal1. A | ends the active, and
# the next diffusion starts Act.b away.
namespace eval rodup {
    variable cells_dir [file join [file dirname [file dirname [file normalize [info script]]]] cells]
    variable grid 0.005
}

proc rodup::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Gaps round up to the grid so that a sum of them never falls short
proc rodup::snap_up {value} {
    variable grid
    return [format %.3f [expr {ceil($value / $grid - 1e-6) * $grid}]]
}

proc rodup::chain_error {cell row word text message} {
    error "$cell $row chain, word $word \"$text\": $message"
}

proc rodup::chain_parse {cell row text} {
    set name {[A-Za-z_][A-Za-z0-9_]*}
    set elements {}
    set number 0
    foreach word [regexp -all -inline {\S+} $text] {
        incr number
        if {$word eq "|"} {
            lappend elements [dict create kind break word $number text $word]
        } elseif {[regexp "^-(${name}@?(-${name}@?)*)-\$" $word -> nets]} {
            foreach net [split $nets -] {
                if {[llength $elements] > 0 && [dict get [lindex $elements end] kind] eq "gate"} {
                    lappend elements [dict create kind diffusion net "" contact bare \
                        cuts 0 word $number text $word]
                }
                set on_track [regsub {@$} $net {} net]
                lappend elements [dict create kind gate net $net track $on_track word $number text $word]
            }
        } elseif {[regexp "^(${name})(\\^?)(?::(\[1-9\])(r?))?\$" $word -> net through cuts rail]} {
            set contact [expr {$through eq "" ? "contacted" : "through"}]
            set cuts [expr {$cuts eq "" ? 0 : $cuts}]
            lappend elements [dict create kind diffusion net $net contact $contact \
                cuts $cuts rail [expr {$rail ne ""}] word $number text $word]
        } else {
            chain_error $cell $row $number $word "not a net, a gate or a break"
        }
    }
    if {[llength $elements] == 0} {
        error "$cell $row chain is empty"
    }

    # order: diffusion first and last, no two diffusions or gates side by side
    set previous ""
    foreach element $elements {
        set kind [dict get $element kind]
        set word [dict get $element word]
        set text [dict get $element text]
        if {$previous eq ""} {
            if {$kind ne "diffusion"} {
                chain_error $cell $row $word $text "the chain must start with a diffusion"
            }
        } elseif {$kind eq "diffusion" && $previous eq "diffusion"} {
            chain_error $cell $row $word $text "two diffusions with no gate or break between them"
        } elseif {$kind eq "break" && $previous ne "diffusion"} {
            chain_error $cell $row $word $text "a break needs a diffusion on each side"
        } elseif {$kind eq "gate" && $previous eq "break"} {
            chain_error $cell $row $word $text "gate [dict get $element net] has no diffusion on its left"
        }
        set previous $kind
    }
    if {$previous ne "diffusion"} {
        set last [lindex $elements end]
        set what [expr {$previous eq "gate" ? "gate [dict get $last net] has no diffusion on its right" \
            : "the chain must end with a diffusion"}]
        chain_error $cell $row [dict get $last word] [dict get $last text] $what
    }
    return $elements
}

# Devices of one subcircuit: name, drain, gate, source, model and width
proc rodup::schematic_devices {path cell} {
    if {![file isfile $path]} {
        error "$cell: no schematic $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set inside 0
    set devices {}
    set nets {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            lappend nets {*}[lrange $words 2 end]
        } elseif {$inside && $first eq ".ends"} {
            return [dict create devices $devices nets [lsort -unique $nets]]
        } elseif {$inside && [string match x* $first]} {
            lassign $words device drain gate source body model
            set width ""
            foreach word [lrange $words 6 end] {
                regexp -nocase {^w=([0-9.]+)u$} $word -> width
            }
            if {$width eq ""} {
                error "$path: $device has no width in um"
            }
            lappend devices [dict create name $device drain $drain gate $gate source $source \
                model $model width $width]
            lappend nets $drain $gate $source
        }
    }
    error "$path holds no subcircuit $cell"
}

# Width of every gate, from the device that joins its gate net to the
# diffusions on both sides
proc rodup::chain_widths {cell row elements path} {
    set schematic [schematic_devices $path $cell]
    set kind [expr {$row eq "n" ? "nmos" : "pmos"}]
    foreach element $elements {
        if {[dict get $element kind] eq "break"} {
            continue
        }
        set net [dict get $element net]
        if {$net ne "" && $net ni [dict get $schematic nets]} {
            chain_error $cell $row [dict get $element word] [dict get $element text] \
                "unknown net $net, not in the schematic"
        }
    }

    set match [chain_match $elements 0 "" {} $kind [dict get $schematic devices]]
    if {[lindex $match 0] eq "ok"} {
        return [lindex $match 1]
    }
    lassign $match - index gate left right
    set element [lindex $elements $index]
    set between [expr {$right eq "" ? "on $left" : "between $left and $right"}]
    chain_error $cell $row [dict get $element word] [dict get $element text] \
        "no $kind with gate $gate $between in the schematic"
}

# Device of each gate from element i on, trying every candidate where a bare
# diffusion leaves the choice open. Returns {ok WIDTHS} or the deepest
# failure as {fail INDEX GATE LEFT RIGHT}.
proc rodup::chain_match {elements i left used kind devices} {
    set count [llength $elements]
    while {$i < $count && [dict get [lindex $elements $i] kind] ne "gate"} {
        set element [lindex $elements $i]
        if {[dict get $element kind] eq "diffusion" && [dict get $element net] ne ""} {
            set left [dict get $element net]
        }
        incr i
    }
    if {$i >= $count} {
        return [list ok {}]
    }
    set gate [dict get [lindex $elements $i] net]
    set right [dict get [lindex $elements $i+1] net]
    set failure [list fail $i $gate $left $right]
    foreach device $devices {
        if {[dict get $device name] in $used || ![string match *$kind [dict get $device model]]
                || [dict get $device gate] ne $gate} {
            continue
        }
        set ends [list [dict get $device drain] [dict get $device source]]
        if {$left ni $ends} {
            continue
        }
        set other [lindex $ends [expr {1 - [lsearch -exact $ends $left]}]]
        if {$right ne "" && $right ne $other} {
            continue
        }
        set rest [chain_match $elements [expr {$i + 2}] $other \
            [linsert $used end [dict get $device name]] $kind $devices]
        if {[lindex $rest 0] eq "ok"} {
            return [list ok [linsert [lindex $rest 1] 0 [dict get $device width]]]
        }
        if {[lindex $rest 1] > [lindex $failure 1]} {
            set failure $rest
        }
    }
    return $failure
}

# PLACEMENT
# Pure arithmetic, no painting. Returns a dict of gates and diffusions in
# chain order (each a dict with its x) and the x where the active ends.
proc rodup::chain_place {cell row x0 elements widths} {
    variable chain_gap
    variable gate_length
    variable cut
    variable cut_gate
    variable cut_enclosure
    variable extension
    variable active_space
    variable pad_clearance
    variable contact_width
    variable max_width

    set gates [lmap element $elements {
        expr {[dict get $element kind] eq "gate" ? $element : [continue]}
    }]
    if {[llength $widths] != [llength $gates]} {
        error "$cell $row chain has [llength $gates] gates but [llength $widths] widths"
    }
    set index 0
    foreach element $elements {
        if {[dict get $element kind] eq "gate"} {
            set width [lindex $widths $index]
            if {![string is double -strict $width] || $width < 0.15 || $width > [dict get $max_width $row]} {
                chain_error $cell $row [dict get $element word] [dict get $element text] \
                    "width \"$width\" is outside 0.15 to [dict get $max_width $row] um"
            }
            incr index
        }
    }

    # every element gets its x1 and x2; a gate's neighbours are elements i-1 and i+1
    set placed {}
    set x $x0
    set gate_index 0
    set count [llength $elements]
    for {set i 0} {$i < $count} {incr i} {
        set element [lindex $elements $i]
        switch [dict get $element kind] {
            gate {
                dict set element width [lindex $widths $gate_index]
                incr gate_index
                if {[dict get $element track] && $i > 0} {
                    set moved [track_x $x]
                    if {$moved > $x} {
                        set before [lindex $placed end]
                        dict set before x2 $moved
                        if {[dict exists $before gap]} {
                            dict set before gap [snap [expr {[dict get $before gap] + $moved - $x}]]
                        }
                        lset placed end $before
                        set x $moved
                    }
                }
                dict set element x1 $x
                set x [snap [expr {$x + $gate_length}]]
                dict set element x2 $x
            }
            break {
                dict set element x1 $x
                set x [snap [expr {$x + $active_space}]]
                dict set element x2 $x
            }
            diffusion {
                set before [expr {$i > 0 ? [lindex $elements $i-1] : {}}]
                set after [expr {$i < $count - 1 ? [lindex $elements $i+1] : {}}]
                set left_gate [expr {$before ne "" && [dict get $before kind] eq "gate"}]
                set right_gate [expr {$after ne "" && [dict get $after kind] eq "gate"}]
                set contact [dict get $element contact]
                dict set element x1 $x
                if {$left_gate && $right_gate} {
                    set left_width [lindex $widths [expr {$gate_index - 1}]]
                    set right_width [lindex $widths $gate_index]
                    set step [expr {abs($left_width - $right_width) > 1e-9 ? "step" : "flat"}]
                    if {$contact ne "bare" && max($left_width, $right_width) < $contact_width - 1e-9} {
                        set step both
                    }
                    set same [expr {[dict get $before net] eq [dict get $after net] ? "same" : "other"}]
                    set gap [snap_up [dict get $chain_gap [list $same $contact $step]]]
                    dict set element step $step
                    dict set element same $same
                    dict set element gap $gap
                    set x [snap [expr {$x + $gap}]]
                } else {
                    set width [lindex $widths [expr {$left_gate ? $gate_index - 1 : $gate_index}]]
                    set end [expr {[chain_clearance $contact $width] + $cut + $cut_enclosure}]
                    set x [snap [expr {$x + [snap_up $end]}]]
                }
                dict set element x2 $x
            }
        }
        lappend placed $element
    }

    # cut and step positions inside each diffusion
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set element [lindex $placed $i]
        if {[dict get $element kind] ne "diffusion"} {
            lappend result $element
            continue
        }
        set x1 [dict get $element x1]
        set x2 [dict get $element x2]
        set before [expr {$i > 0 ? [lindex $placed $i-1] : {}}]
        set after [expr {$i < $count - 1 ? [lindex $placed $i+1] : {}}]
        set left_width ""
        set right_width ""
        if {$before ne "" && [dict get $before kind] eq "gate"} {
            set left_width [dict get $before width]
        }
        if {$after ne "" && [dict get $after kind] eq "gate"} {
            set right_width [dict get $after width]
        }
        set contact [dict get $element contact]
        set clear [expr {$contact eq "through" ? max($cut_gate, $pad_clearance) : $cut_gate}]

        # ends; a narrow end device gets 0.30 um of active around the cut
        if {$left_width eq "" || $right_width eq ""} {
            set gate_width [lindex [list $right_width $left_width] [expr {$left_width ne ""}]]
            set end_clear [chain_clearance $contact $gate_width]
            if {$left_width eq ""} {
                set cut_x [snap [expr {$x2 - $end_clear - $cut}]]
            } else {
                set cut_x [snap [expr {$x1 + $end_clear}]]
            }
            set outer [snap [expr {$cut_x - $cut_enclosure}]]
            set inner [snap [expr {$cut_x + $cut + $cut_enclosure}]]
            if {$gate_width >= $contact_width - 1e-9} {
                set wide $gate_width
                set parts [expr {$left_width eq "" ? [list [list $outer $x2 $wide]] : [list [list $x1 $inner $wide]]}]
            } elseif {$left_width eq ""} {
                set wide [format %.2f $contact_width]
                set parts [list [list $outer $inner $wide] [list $inner $x2 $gate_width]]
            } else {
                set wide [format %.2f $contact_width]
                set parts [list [list $x1 $outer $gate_width] [list $outer $inner $wide]]
            }
            dict set element active $parts
        } elseif {[dict get $element step] eq "both"} {
            set wide [format %.2f $contact_width]
            set cut_x [snap [expr {($x1 + $x2 - $cut) / 2.0}]]
            set left_step [snap [expr {$cut_x - $cut_enclosure}]]
            set right_step [snap [expr {$cut_x + $cut + $cut_enclosure}]]
            dict set element active [list [list $x1 $left_step $left_width] \
                [list $left_step $right_step $wide] [list $right_step $x2 $right_width]]
        } elseif {[dict get $element step] eq "flat"} {
            set wide $left_width
            set cut_x [snap [expr {($x1 + $x2 - $cut) / 2.0}]]
            dict set element active [list [list $x1 $x2 $wide]]
        } else {
            # the wide part holds the cut, next to the wide gate
            set wide_left [expr {$left_width > $right_width}]
            if {$wide_left} {
                set wide $left_width
                set narrow $right_width
            } else {
                set wide $right_width
                set narrow $left_width
            }
            if {$contact eq "bare"} {
                set step_x [snap [expr {$wide_left ? $x1 + $extension : $x2 - $extension}]]
            } else {
                set cut_x [snap [expr {$wide_left ? $x1 + $clear : $x2 - $clear - $cut}]]
                set step_x [snap [expr {$wide_left ? $cut_x + $cut + $cut_enclosure : $cut_x - $cut_enclosure}]]
            }
            if {$wide_left} {
                dict set element active [list [list $x1 $step_x $wide] [list $step_x $x2 $narrow]]
            } else {
                dict set element active [list [list $x1 $step_x $narrow] [list $step_x $x2 $wide]]
            }
            dict set element step_x $step_x
        }
        if {$contact eq "bare"} {
            dict set element cut ""
        } else {
            dict set element cut $cut_x
            dict set element contacted_width $wide
        }
        lappend result $element
    }

    set gates {}
    set diffusions {}
    foreach element $result {
        switch [dict get $element kind] {
            gate { lappend gates $element }
            diffusion { lappend diffusions $element }
        }
    }
    set gates [chain_pads $gates $placed]
    return [dict create cell $cell row $row elements $result gates $gates \
        diffusions $diffusions end [dict get [lindex $result end] x2]]
}

# Least gate edge at or right of x whose pad is centred on a Metal2 track
proc rodup::track_x {x} {
    variable gate_length
    variable metal2_offset
    variable metal2_pitch
    set centre [expr {$x + $gate_length / 2.0}]
    set steps [expr {ceil(($centre - $metal2_offset) / $metal2_pitch - 1e-6)}]
    return [snap [expr {$metal2_offset + $steps * $metal2_pitch - $gate_length / 2.0}]]
}

# Distance from a gate edge to the cut of a contacted end diffusion
proc rodup::chain_clearance {contact width} {
    variable cut_gate
    variable pad_clearance
    variable contact_width
    variable cut_enclosure
    variable poly_active
    set clear [expr {$contact eq "through" ? max($cut_gate, $pad_clearance) : $cut_gate}]
    if {$width < $contact_width - 1e-9} {
        set clear [expr {max($clear, $cut_enclosure + $poly_active)}]
    }
    return $clear
}

# Gates on one net with only a bare diffusion between them share a poly bar
# and one pad at the middle of the group; every other gate has its own pad.
proc rodup::chain_pads {gates elements} {
    variable cut
    set groups {}
    set group {}
    set previous ""
    foreach element $elements {
        switch [dict get $element kind] {
            gate {
                if {$previous ne "" && [dict get $previous kind] eq "diffusion"
                        && [dict get $previous contact] eq "bare"
                        && [dict get [lindex $group end] net] eq [dict get $element net]} {
                    lappend group $element
                } else {
                    if {[llength $group] > 0} {lappend groups $group}
                    set group [list $element]
                }
            }
            diffusion {
                if {[dict get $element contact] ne "bare" && [llength $group] > 0} {
                    lappend groups $group
                    set group {}
                }
            }
        }
        set previous $element
    }
    if {[llength $group] > 0} {lappend groups $group}

    set result {}
    foreach group $groups {
        set x1 [dict get [lindex $group 0] x1]
        set x2 [dict get [lindex $group end] x2]
        set pad [snap [expr {($x1 + $x2 - $cut) / 2.0}]]
        foreach gate $group {
            dict set gate pad $pad
            dict set gate bar [expr {[llength $group] > 1 ? [list $x1 $x2] : ""}]
            lappend result $gate
        }
    }
    return $result
}

# Cut stack of a contacted diffusion: y of the lowest cut and the count.
# A full stack is centred on the device; a short one sits at the rail for a
# supply and at the gate-contact row for any other net, or at the rail when
# rail is set.
proc rodup::chain_cuts {row net width count {rail 0}} {
    variable nband
    variable pband
    variable cut
    variable cut_space
    variable cut_enclosure
    set full [expr {max(1, int(($width - 2 * $cut_enclosure + $cut_space) / ($cut + $cut_space) + 1e-6))}]
    if {$count == 0 || $count > $full} {
        set count $full
    }
    set height [expr {$count * $cut + ($count - 1) * $cut_space}]
    if {$row eq "n"} {
        set low [lindex $nband 0]
        set high [expr {$low + $width}]
    } else {
        set high [lindex $pband 1]
        set low [expr {$high - $width}]
    }
    if {$count == $full && !$rail} {
        set y [expr {($low + $high - $height) / 2.0}]
    } elseif {$rail ? $row eq "n" : ($net in {VSS VDD}) == ($row eq "n")} {
        set y [expr {$low + $cut_enclosure}]
    } else {
        set y [expr {$high - $cut_enclosure - $height}]
    }
    return [list [snap $y] $count]
}

# PAINTING
proc rodup::chain {cell row x0 text {widths {}}} {
    variable cells_dir
    variable nband
    variable pband
    variable npad
    variable ppad
    variable poly_pad
    variable cut
    variable cut_space
    variable metal1_end

    set elements [chain_parse $cell $row $text]
    if {[llength $widths] == 0} {
        set widths [chain_widths $cell $row $elements [file join $cells_dir $cell $cell.spice]]
    }
    set placement [chain_place $cell $row $x0 $elements $widths]

    set layer [expr {$row eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$row eq "n" ? "ndc" : "pdc"}]
    foreach element [dict get $placement elements] {
        switch [dict get $element kind] {
            gate {
                lassign [band_span $row [dict get $element width]] y1 y2
                rect $layer [dict get $element x1] $y1 [dict get $element x2] $y2
                gate $row [dict get $element x1] [dict get $element x2] $y1 $y2
            }
            diffusion {
                foreach part [dict get $element active] {
                    lassign $part x1 x2 width
                    lassign [band_span $row $width] y1 y2
                    rect $layer $x1 $y1 $x2 $y2
                }
            }
        }
    }

    set diffusions {}
    foreach element [dict get $placement diffusions] {
        if {[dict get $element cut] ne ""} {
            lassign [chain_cuts $row [dict get $element net] [dict get $element contacted_width] \
                [dict get $element cuts] [dict get $element rail]] y count
            cuts $contact [dict get $element cut] $y $count
            set top [expr {$y + $count * $cut + ($count - 1) * $cut_space}]
            dict set element span [list [snap [expr {$y - $metal1_end}]] [snap [expr {$top + $metal1_end}]]]
            metal1 [dict get $element cut] {*}[lindex [dict get $element span] 0] \
                [expr {[dict get $element cut] + $cut}] [lindex [dict get $element span] 1]
        }
        lappend diffusions $element
    }
    dict set placement diffusions $diffusions

    set yc [expr {$row eq "n" ? $npad : $ppad}]
    set drawn {}
    foreach gate [dict get $placement gates] {
        if {[dict get $gate pad] in $drawn} {
            continue
        }
        lappend drawn [dict get $gate pad]
        if {[dict get $gate bar] ne ""} {
            lassign [dict get $gate bar] x1 x2
            rect poly $x1 [expr {$yc - $poly_pad / 2.0}] $x2 [expr {$yc + $poly_pad / 2.0}]
        }
        gate_pad $row [dict get $gate pad]
    }
    return $placement
}

proc rodup::band_span {row width} {
    variable nband
    variable pband
    if {$row eq "n"} {
        return [list [lindex $nband 0] [snap [expr {[lindex $nband 0] + $width}]]]
    }
    return [list [snap [expr {[lindex $pband 1] - $width}]] [lindex $pband 1]]
}

# LOOK-UPS
# x of the k-th gate pad or diffusion cut on a net (left edge of the cut),
# counted from 0 in chain order; end counts back from the last, as lindex
# does
proc rodup::chain_find {placement kind net index} {
    set found {}
    foreach element [dict get $placement $kind] {
        if {[dict get $element net] eq $net} {
            lappend found $element
        }
    }
    set element [lindex $found $index]
    if {$element eq ""} {
        error "[dict get $placement cell] [dict get $placement row] chain has\
            [llength $found] [string trimright $kind s] on $net, no number $index"
    }
    return $element
}

# Metal1 span of a contacted diffusion: y of its bottom and top
proc rodup::cut_span {placement net {index 0}} {
    set diffusion [chain_find $placement diffusions $net $index]
    if {[dict get $diffusion cut] eq ""} {
        error "[dict get $placement cell] [dict get $placement row] chain: diffusion $net has no cut"
    }
    return [dict get $diffusion span]
}

# Left edge of the k-th gate on a net
proc rodup::gate_x {placement net {index 0}} {
    return [dict get [chain_find $placement gates $net $index] x1]
}

proc rodup::pad_x {placement net {index 0}} {
    return [dict get [chain_find $placement gates $net $index] pad]
}

proc rodup::cut_x {placement net {index 0}} {
    set diffusion [chain_find $placement diffusions $net $index]
    if {[dict get $diffusion cut] eq ""} {
        error "[dict get $placement cell] [dict get $placement row] chain: diffusion $net has no cut"
    }
    return [dict get $diffusion cut]
}
