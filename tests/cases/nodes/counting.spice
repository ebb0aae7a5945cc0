* Q reaches a gate of another subcircuit only
.subckt other P Q VDD VSS
XN1 P Q VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ends other

.subckt counting A B Y Spare VDD VSS
XN1 y A mid VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN2 mid B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XP1 Y A VDD VDD sg13_lv_pmos
+ w=1.50u l=0.13u ng=1
MP2 Y B VDD vdd pmos w=1.50u l=0.13u
* out is reached only through a drain
XN3 out Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends counting
