* tap_case, extracted by Magic
.subckt tap_case VDD VSS
Cw0 VDD VSS 1.8868e-16
.ends tap_case
