* rodup_c2_1 with a resistor in the staticizer, which a fight part cannot cut out
.subckt rodup_c2_1 A B Y VDD VSS
XN1 _Y A sn1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN2 sn1 B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XP1 _Y A sp1 VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP2 sp1 B VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XN3 Y _Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP3 Y _Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
R1 _Y kn0 10
XN4 kn0 Y kn1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN5 kn1 Y kn2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN6 kn2 Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP4 _Y Y kp1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP5 kp1 Y VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends rodup_c2_1
