* fill_case, extracted by Magic
.subckt fill_case VDD VSS
Cw0 VDD VSS 7.443e-17
