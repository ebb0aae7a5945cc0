* fill_case, extracted by Magic
.subckt fill_case VDD VSS
Cw0 VDD VSS 7.443e-17
c1 VDD VSS 1e-18
.ends fill_case
