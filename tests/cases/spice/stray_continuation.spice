* only comments come before the continuation
+ A Y VDD VSS
.subckt stray A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends stray
