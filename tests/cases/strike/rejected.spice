* rodup_ddc2_1: DD C-element, Ya = Yb = C(A, B) with A and B duplicated
.subckt rodup_ddc2_1 Aa Ab Ba Bb Ya Yb VDD VSS
* half a: plain gate Aa & Ba -> _Ya
XNa1 _Ya Aa sna VSS nokit_nmos w=0.60u l=0.13u ng=1
XNa2 sna Ba VSS VSS nokit_nmos w=0.60u l=0.13u ng=1
XPa1 _Ya Aa spa VDD nokit_pmos w=1.50u l=0.13u ng=1
XPa2 spa Ba VDD VDD nokit_pmos w=1.50u l=0.13u ng=1
* half a: checker _Ya & _Yb -> Ya
XNa3 Ya _Ya cna VSS nokit_nmos w=0.60u l=0.13u ng=1
XNa4 cna _Yb VSS VSS nokit_nmos w=0.60u l=0.13u ng=1
XPa3 Ya _Ya cpa VDD nokit_pmos w=1.50u l=0.13u ng=1
XPa4 cpa _Yb VDD VDD nokit_pmos w=1.50u l=0.13u ng=1
* half a: checker staticizer, inverter Ya -> Yai and weak Yai -> Ya
XNa5 Yai Ya VSS VSS nokit_nmos w=0.30u l=0.13u ng=1
XPa5 Yai Ya VDD VDD nokit_pmos w=0.45u l=0.13u ng=1
XNa6 Ya Yai fna1 VSS nokit_nmos w=0.15u l=0.13u ng=1
XNa7 fna1 Yai fna2 VSS nokit_nmos w=0.15u l=0.13u ng=1
XNa8 fna2 Yai VSS VSS nokit_nmos w=0.15u l=0.13u ng=1
XPa6 Ya Yai fpa1 VDD nokit_pmos w=0.15u l=0.13u ng=1
XPa7 fpa1 Yai VDD VDD nokit_pmos w=0.15u l=0.13u ng=1
* half a: keeper, weak Ya & Yb -> _Ya
XNa9 _Ya Ya kna1 VSS nokit_nmos w=0.15u l=0.13u ng=1
XNa10 kna1 Ya kna2 VSS nokit_nmos w=0.15u l=0.13u ng=1
XNa11 kna2 Yb VSS VSS nokit_nmos w=0.15u l=0.13u ng=1
XPa8 _Ya Ya kpa VDD nokit_pmos w=0.15u l=0.13u ng=1
XPa9 kpa Yb VDD VDD nokit_pmos w=0.15u l=0.13u ng=1
* half b: plain gate Ab & Bb -> _Yb
XNb1 _Yb Ab snb VSS nokit_nmos w=0.60u l=0.13u ng=1
XNb2 snb Bb VSS VSS nokit_nmos w=0.60u l=0.13u ng=1
XPb1 _Yb Ab spb VDD nokit_pmos w=1.50u l=0.13u ng=1
XPb2 spb Bb VDD VDD nokit_pmos w=1.50u l=0.13u ng=1
* half b: checker _Yb & _Ya -> Yb
XNb3 Yb _Yb cnb VSS nokit_nmos w=0.60u l=0.13u ng=1
XNb4 cnb _Ya VSS VSS nokit_nmos w=0.60u l=0.13u ng=1
XPb3 Yb _Yb cpb VDD nokit_pmos w=1.50u l=0.13u ng=1
XPb4 cpb _Ya VDD VDD nokit_pmos w=1.50u l=0.13u ng=1
* half b: checker staticizer
XNb5 Ybi Yb VSS VSS nokit_nmos w=0.30u l=0.13u ng=1
XPb5 Ybi Yb VDD VDD nokit_pmos w=0.45u l=0.13u ng=1
XNb6 Yb Ybi fnb1 VSS nokit_nmos w=0.15u l=0.13u ng=1
XNb7 fnb1 Ybi fnb2 VSS nokit_nmos w=0.15u l=0.13u ng=1
XNb8 fnb2 Ybi VSS VSS nokit_nmos w=0.15u l=0.13u ng=1
XPb6 Yb Ybi fpb1 VDD nokit_pmos w=0.15u l=0.13u ng=1
XPb7 fpb1 Ybi VDD VDD nokit_pmos w=0.15u l=0.13u ng=1
* half b: keeper
XNb9 _Yb Yb knb1 VSS nokit_nmos w=0.15u l=0.13u ng=1
XNb10 knb1 Yb knb2 VSS nokit_nmos w=0.15u l=0.13u ng=1
XNb11 knb2 Ya VSS VSS nokit_nmos w=0.15u l=0.13u ng=1
XPb8 _Yb Yb kpb VDD nokit_pmos w=0.15u l=0.13u ng=1
XPb9 kpb Ya VDD VDD nokit_pmos w=0.15u l=0.13u ng=1
.ends rodup_ddc2_1
