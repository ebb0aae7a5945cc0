* rodup_c2_1, extracted by Magic
.subckt rodup_c2_1 A B Y VDD VSS
X0 Y y_ VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.36925p ps=1.84u w=1.12u l=0.13u pre_layout=0
X2 y_ A sp1 VDD sg13_lv_pmos ad=0.324p pd=1.995u as=0.2625p ps=1.85u w=1.5u l=0.13u pre_layout=0
X9 y_ A sn1 VSS sg13_lv_nmos ad=0.13275p pd=1.095u as=0.105p ps=0.95u w=0.6u l=0.13u pre_layout=0
Cw5 A y_ 6.437e-16
Cw19 Y y_ 8.0883e-16
.ends rodup_c2_1
