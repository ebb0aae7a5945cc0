* rodup_ddc2_1: DD C-element, Ya = Yb = C(A, B) with A and B duplicated
.subckt rodup_ddc2_1 Aa Ab Ba Bb Ya Yb VDD VSS
* half a: plain gate Aa & Ba -> _Ya
XNa1 _Ya Aa sna VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNa2 sna Ba VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPa1 _Ya Aa spa VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPa2 spa Ba VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
* half a: checker _Ya & _Yb -> Ya
XNa3 Ya _Ya cna VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNa4 cna _Yb VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPa3 Ya _Ya cpa VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPa4 cpa _Yb VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
