* rodup_c2_1: C-element with staticizer, Y = C(A, B)
.subckt rodup_c2_1 A B Y VDD VSS
* A & B -> _Y-
XN1 _Y A sn1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN2 sn1 B VSS VSS nokit_nmos w=0.60u l=0.13u ng=1
* ~A & ~B -> _Y+
XP1 _Y A sp1 VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP2 sp1 B VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
* output inverter
XN3 Y _Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP3 Y _Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* staticizer, weak Y -> _Y
XN4 _Y Y kn1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN5 kn1 Y kn2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN6 kn2 Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP4 _Y Y kp1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP5 kp1 Y VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends rodup_c2_1
* rodup_wc2_1: weak inverting C-element keeper, Y weakly = not C(A, B)
.subckt rodup_wc2_1 A B Y VDD VSS
* A & B & A -> Y-, three in series so the keeper loses to any plain p stack
XN1 Y A kn1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN2 kn1 B kn2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN3 kn2 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* ~A & ~B -> Y+
XP1 Y A kp1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP2 kp1 B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends rodup_wc2_1
