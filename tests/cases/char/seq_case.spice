* ports alone matter: the plan reads them, nothing simulates this cell
.subckt seq_case A B Y Z VDD VSS
R1 A Y 1k
R2 B Z 1k
.ends seq_case
