* a port named Le, which ngspice's control language reads as an operator
.subckt le_case A Le VDD VSS
R1 A Le 1k
.ends le_case
