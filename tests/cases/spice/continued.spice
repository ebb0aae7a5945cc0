.subckt first A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends first

.subckt second A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos ; sizes below
* the sizes follow a comment line
+ w=0.74u l=0.13u
+ ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends second
