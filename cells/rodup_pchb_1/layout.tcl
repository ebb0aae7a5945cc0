set name rodup_pchb_1
set sites 33
rodup::start $name
set width [rodup::frame $sites]
source [file join [file dirname [info script]] buffer.tcl]

buffer::place $name {
    n1 {R1:1r -_R1- VSS:1 -R1-R1-R1- _R1:1r -L1-Re@-RN-Le- VSS:1 -Le-RN-Re-L0- _R0:1r -R0-R0-R0- VSS:1 -_R0- R0:1r}
    n0 {}
    p1 {R1:1r -_R1- VDD:1 -R1-R1-R1- _R1:1r -Le-Re@- VDD:1 -RN- _R1:1r}
    pc {}
    p0 {_R0:1r -RN- VDD:1 -Re-Le- _R0:1r -R0-R0-R0- VDD:1 -_R0- R0:1r}
    nl {VSS:1r -L0@- _lv:1r -L1- VSS:1r -R0- _rv:1r -R1- VSS:1r -_rv-_lv- _en:1r -Le-Le-Le- VSS:1 -RN-_en- Le:1r}
    pl {_lv:1r -L0@-L1- VDD:1 -R0-R1- _rv:1r | VDD:1 -_rv-_lv- _en:1r -Le-Le- VDD:1 -RN- Le:1 -_en- VDD:1}
}
buffer::stacks m3

# RN OF STACK0
# its pull-up sits under stack0's RN pad
set t [buffer::gate_riser [rodup::pad_x $buffer::n0 RN end] [rodup::pad_x $buffer::p0 RN] m3]

buffer::route RN [expr {$buffer::stack(RN,1) - $buffer::reach}] [list [list $buffer::p0 _R0 0]] n1

# NAND
# p drain on p2; n drain on a riser to p2
set nl $buffer::nl
set pl $buffer::pl
set x [rodup::cut_x $pl Le]
rodup::wire $x [lindex [rodup::lane p2] 0] [lindex [rodup::cut_span $pl Le] 1]
set t [rodup::track [buffer::mid [rodup::cut_x $nl Le]]]
rodup::run p2 [rodup::pad_x $pl Le] [expr {$t + $buffer::reach}]
buffer::riser $t [list [buffer::landing $nl Le 0 $t] [rodup::lane_y p2]]

# RN pin on n2 at the NAND
set x [rodup::pad_x $nl RN end]
buffer::drop n $x n2
set t [expr {$t - 3 * $rodup::metal2_pitch}]
rodup::run n2 [expr {$t - $buffer::reach}] [buffer::right $x]
buffer::pin RN input n2 $t up

rodup::finish $name $sites $outdir
