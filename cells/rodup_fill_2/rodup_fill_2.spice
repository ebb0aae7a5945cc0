* rodup_fill_2: fill
.subckt rodup_fill_2 VDD VSS
.ends rodup_fill_2
