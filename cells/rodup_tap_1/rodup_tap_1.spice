* rodup_tap_1: well and substrate tap, and the end cap of every row
.subckt rodup_tap_1 VDD VSS
.ends rodup_tap_1
