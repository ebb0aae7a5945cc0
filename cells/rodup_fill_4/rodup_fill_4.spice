* rodup_fill_4: fill
.subckt rodup_fill_4 VDD VSS
.ends rodup_fill_4
