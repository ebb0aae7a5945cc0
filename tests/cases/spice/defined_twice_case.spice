.subckt inv A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends inv

.subckt INV A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
.ends INV
