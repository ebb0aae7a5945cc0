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
# RNa and RNb take the outermost tracks because both halves use both. A VSS
# wire between the bands stands in for the empty gap and steps up a track
# over the middle column, so that each band has one more track beside the
# _R0 keeper drain of its own half.
set bands [list metal3 [list \
    [dict create from 0 to $middle a {2 5} supply 6 b {7 12}] \
    [dict create from $middle to $width a {2 6} supply 7 b {8 12}]]]
ddbuffer::crossings $bands {
    RNa 2 _R1ia 3 _R0ia 4 Lea 5
    Leb 9 _R0ib 10 _R1ib 11 RNb 12
} $width

rodup::finish $name $sites $outdir
