* two-input NAND stack beside an inverter and a weak keeper
.subckt stack A B K Y Z VDD VSS
XN1 Y A n1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN2 n1 B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN3 Y K VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN4 Z Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends stack
