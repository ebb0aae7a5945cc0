set name rodup_ddpchb_1
rodup::start $name
source [file join [file dirname [info script]] ddbuffer.tcl]

# Each half ends Act.b short of the middle column, as it starts past the
# left one.
set sites [expr {int(ceil(2 * ([ddbuffer::length $name] + $rodup::active_space + [rodup::column_centre] - [lindex $rodup::column 0]) / $rodup::site - 1e-6))}]
set width [rodup::frame $sites]
set middle [expr {$width / 2.0}]
rodup::tap_column_at $middle
rodup::tap_column_at [expr {$width - [rodup::column_centre]}]

ddbuffer::half $name a
set rodup::mirror $width
ddbuffer::half $name b
set rodup::mirror ""

# SIGNAL ROUTING
# Not drawn. The 18 nets that join the halves need more horizontal routes
# beside the middle column than the template offers (Row template, section
# "Crossings between halves"), so only the devices and supplies are placed.

rodup::finish $name $sites $outdir
