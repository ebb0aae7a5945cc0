* fill_case, extracted by Magic
.subckt fill_case VDD VSS
X0 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Cw0 VDD VSS 7.443e-17
.ends fill_case
