* fill_case, extracted by Magic
Cw0 VDD VSS 7.443e-17
.subckt fill_case VDD VSS
.ends fill_case
