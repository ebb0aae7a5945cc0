set name rodup_pchbt_1
set sites 39
rodup::start $name
set width [rodup::frame $sites]
source [file join [file dirname [info script]] .. rodup_pchb_1 buffer.tcl]

# The reset parts sit between the stacks: the rst inverter, _R0's pull-down
# on rst and the second of _R0's two pull-ups, which shares its VDD with the
# inverter. rst goes on to the Le driver, a NOR, as RN does to the NAND of
# rodup_pchb_1.
buffer::place $name {
    n1 {R1:1r -_R1- VSS:1 -R1-R1-R1- _R1:1r -L1-Re@-RN-Le- VSS:1 -RN- rst:1r}
    n0 {_R0:1r -rst- VSS:1 -Le-RN-Re-L0- _R0:1r -R0-R0-R0- VSS:1 -_R0- R0:1r}
    p1 {R1:1r -_R1- VDD:1 -R1-R1-R1- _R1:1r -Le-Re@- VDD:1 -RN- _R1:1r}
    pc {rst:1r -RN- VDD:1 -rst-Re@-Le- _R0:1r}
    p0 {VDD:1 -rst-Re@-Le- _R0:1r -R0-R0-R0- VDD:1 -_R0- R0:1r}
    nl {VSS:1r -L0@- _lv:1r -L1- VSS:1r -R0- _rv:1r -R1- VSS:1r -_rv-_lv- _en:1r -Le-Le-Le- VSS:1 -rst- Le:1r -_en- VSS:1}
    pl {_lv:1r -L0@-L1- VDD:1 -R0-R1- _rv:1r | VDD:1 -_rv-_lv- _en:1r -Le-Le- VDD:1 -rst-_en- Le:1r}
}
set n1 $buffer::n1
set n0 $buffer::n0
set pc $buffer::pc
set p0 $buffer::p0
set reach $buffer::reach
buffer::stacks n2

# RN
# joins along n2: the inverter's gates on a riser, stack0's pad down
set t [buffer::gate_riser [rodup::pad_x $n1 RN end] [rodup::pad_x $pc RN] n2]
set x [rodup::pad_x $n0 RN]
buffer::drop n $x n2
rodup::run n2 [expr {$buffer::stack(RN,1) - $reach}] [buffer::right $x]

# rst
# inverter drains on a riser to m3, on which it runs to the NOR; the gates
# of the pull-ups drop to m3, the pull-down's gate rises to it on a riser
set trst [expr {$t + $rodup::metal2_pitch}]
set x [rodup::cut_x $pc rst]
rodup::wire $x [lindex [rodup::lane p3] 0] [lindex [rodup::cut_span $pc rst] 1]
rodup::run p3 $x [expr {$trst + $reach}]
buffer::riser $trst [list [buffer::landing $n1 rst 0 $trst] [rodup::lane_y m3] [rodup::lane_y p3]]
foreach x [list [rodup::pad_x $pc rst] [rodup::pad_x $p0 rst]] {
    buffer::drop p $x m3
}
set x [rodup::pad_x $n0 rst]
set t [rodup::track [buffer::mid $x]]
buffer::pad_landing n $x $t
buffer::riser $t [list $rodup::npad [rodup::lane_y m3]]

# Re of the second pull-up
# on a riser, because Le's p1 lies below p2
set x [rodup::pad_x $pc Re]
set t [rodup::track [buffer::mid $x]]
buffer::pad_landing p $x $t
buffer::riser $t [list $rodup::ppad [rodup::lane_y p2]]

buffer::route rst [expr {$trst - $reach}] [list [list $pc _R0 end] [list $n0 _R0 0]] n2

# NOR
# p drain down to p2; n drain up to n1 and on to a riser past the NOR
set nl $buffer::nl
set pl $buffer::pl
set x [rodup::cut_x $pl Le]
rodup::wire $x [lindex [rodup::lane p2] 0] [lindex [rodup::cut_span $pl Le] 1]
set t [rodup::track [expr {[dict get $nl end] + $rodup::metal2_pitch / 2.0}]]
rodup::run p2 [rodup::pad_x $pl Le] [expr {$t + $reach}]
set x [rodup::cut_x $nl Le end]
rodup::wire $x [lindex [rodup::cut_span $nl Le end] 0] [lindex [rodup::lane n1] 1]
rodup::run n1 $x [expr {$t + $reach}]
buffer::riser $t [list [rodup::lane_y n1] [rodup::lane_y p2]]

# RN pin over n1 and n2 near stack0
buffer::pin RN input n1 [rodup::track [buffer::mid [rodup::pad_x $n0 rst]]] n2

rodup::finish $name $sites $outdir
