* rodup_fill_1: fill
.subckt rodup_fill_1 VDD VSS
.ends rodup_fill_1
