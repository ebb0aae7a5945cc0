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
    variable mirror     ""     ;# cell width while half b of a DD cell is drawn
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
    set pin_index 0
    set mirror ""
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
