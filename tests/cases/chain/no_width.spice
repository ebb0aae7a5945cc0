.subckt stack A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos l=0.13u ng=1
.ends stack
