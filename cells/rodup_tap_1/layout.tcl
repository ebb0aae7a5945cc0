set name rodup_tap_1
set sites 2
rodup::start $name
set width [rodup::frame $sites 0]

# TAP BODY
# One column spans the cell, set in from both edges as the left column is,
# so that either edge meets any neighbour as a left edge does.
set half [expr {$rodup::strip / 2.0}]
set left [lindex $rodup::column 0]
set right [expr {$width - $left}]
rodup::rect psd $left $half $right [lindex $rodup::pstrip 0]
rodup::rect nsd $left [lindex $rodup::nstrip 1] $right [expr {$rodup::height - $half}]

# CONTACTS AND STRAPS
# Stacks run from the rail strips' contacts to the middle strips.
set x [expr {($width - $rodup::cut) / 2.0}]
set pitch [expr {$rodup::cut + $rodup::cut_space}]
set bottom [expr {$rodup::cut / 2.0 + $rodup::cut_space}]
set count [expr {int(([lindex $rodup::pstrip 0] - $bottom + $rodup::cut_space) / $pitch)}]
rodup::cuts psc $x $bottom $count
rodup::wire $x 0 [expr {$bottom + ($count - 1) * $pitch + $rodup::cut + $rodup::cut_end}]

set top [expr {$rodup::height - $rodup::cut / 2.0 - $rodup::cut_space}]
set count [expr {int(($top - [lindex $rodup::nstrip 1] + $rodup::cut_space) / $pitch)}]
set bottom [expr {$top - $count * $pitch + $rodup::cut_space}]
rodup::cuts nsc $x $bottom $count
rodup::wire $x [expr {$bottom - $rodup::cut_end}] $rodup::height

rodup::finish $name $sites $outdir "CORE WELLTAP"
