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
