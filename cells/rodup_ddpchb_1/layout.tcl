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
ddbuffer::crossings {
    R1a 1 _R1ia 2 R1b 3 _R1ib 4 R0a 5 _R0ia 6 R0b 7 _R0ib 8
    _lvia 9 _rvia 10 _lvib 11 _rvib 12 RNa 13
} $width

rodup::finish $name $sites $outdir
