* rodup_fill_8: fill
.subckt rodup_fill_8 VDD VSS
.ends rodup_fill_8
