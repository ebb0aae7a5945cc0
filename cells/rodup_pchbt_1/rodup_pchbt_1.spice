* rodup_pchbt_1: dual-rail PCHB buffer, resets holding a token of value 0
.subckt rodup_pchbt_1 L0 L1 Le R0 R1 Re RN VDD VSS
* RN & Le & Re & L0 | rst -> _R0-
XN1 _R0 L0 rail0 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XN31 _R0 rst VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN3 rail0 Re ready0 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XN5 ready0 RN foot0 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XN4 foot0 Le VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
* RN & Le & Re & L1 -> _R1-
XN2 _R1 L1 rail1 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XN28 rail1 Re ready1 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XN30 ready1 RN foot1 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XN29 foot1 Le VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
* ~rst & ~Le & ~Re -> _R0+, two stacks in parallel, because one stack of
* three loses to the staticizer at fs (current ratio 2.2)
XP1 _R0 Le pre0 VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP2 pre0 Re hold0 VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP3 hold0 rst VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP26 _R0 Le pre2 VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP27 pre2 Re hold2 VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP28 hold2 rst VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
* ~Le & ~Re | ~RN -> _R1+
XP4 _R1 Le pre1 VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP5 pre1 Re VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP6 _R1 RN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
* RN -> rst
XN32 rst RN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP25 rst RN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
* output inverters
XN6 R0 _R0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP7 R0 _R0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN7 R1 _R1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP8 R1 _R1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* staticizer, weak R0 -> _R0
XN8 _R0 R0 k0n1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN9 k0n1 R0 k0n2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN10 k0n2 R0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP9 _R0 R0 k0p1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP10 k0p1 R0 k0p2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP23 k0p2 R0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* staticizer, weak R1 -> _R1
XN11 _R1 R1 k1n1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN12 k1n1 R1 k1n2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN13 k1n2 R1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP11 _R1 R1 k1p1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP12 k1p1 R1 k1p2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP24 k1p2 R1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* _lv = NOR(L0, L1)
XN14 _lv L0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN15 _lv L1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP13 _lv L0 lvp VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP14 lvp L1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* _rv = NOR(R0, R1)
XN16 _rv R0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN17 _rv R1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP15 _rv R1 rvp VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP16 rvp R0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* _lv & _rv -> _en-, ~_lv & ~_rv -> _en+
XN18 _en _lv cn VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN19 cn _rv VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XP17 _en _lv cp VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP18 cp _rv VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
* Le = NOR(_en, rst)
XN20 Le _en VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN21 Le rst VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP19 Le _en le_head VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP20 le_head rst VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
* staticizer, weak Le -> _en
XN22 _en Le ken1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN23 ken1 Le ken2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN24 ken2 Le VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP21 _en Le kep VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP22 kep Le VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends rodup_pchbt_1
