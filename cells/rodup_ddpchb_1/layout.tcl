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

# CROSSINGS
# Nets that join the halves run on Metal3 over the device columns, where
# gate columns cut the middle Metal1 lanes and risers leave no Metal2 row.
ddbuffer::crossings {a {2 5} b {8 12}} {
    R1a 2 _R1ia 3 R0a 4 _R0ia 5
    R1b 8 _R1ib 9 R0b 10 _R0ib 11 RNb 12
} $width

rodup::finish $name $sites $outdir
