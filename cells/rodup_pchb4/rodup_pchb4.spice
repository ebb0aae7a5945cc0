* rodup_pchb4: e1of4 PCHB buffer, resets empty
.subckt rodup_pchb4 L0 L1 L2 L3 Le R0 R1 R2 R3 Re RN VDD VSS
* RN -> rst
XN1 rst RN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 rst RN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* _lv = NOR(L0..L3)
XN2 _lv L0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN3 _lv L1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN4 _lv L2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN5 _lv L3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XP2 _lv L0 lvp1 VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP3 lvp1 L1 lvp2 VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP4 lvp2 L2 lvp3 VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP5 lvp3 L3 VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
* _rv = NOR(R0..R3)
XN6 _rv R0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN7 _rv R1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN8 _rv R2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN9 _rv R3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XP6 _rv R0 rvp1 VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP7 rvp1 R1 rvp2 VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP8 rvp2 R2 rvp3 VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP9 rvp3 R3 VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
* _lv & _rv | rst -> _Le-
XN10 _Le _lv len1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN11 len1 _rv VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN12 _Le rst VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
* ~rst & ~_lv & ~_rv -> _Le+
XP10 _Le rst lep1 VDD sg13_lv_pmos w=2.50u l=0.13u ng=1
XP11 lep1 _lv lep2 VDD sg13_lv_pmos w=2.50u l=0.13u ng=1
XP12 lep2 _rv VDD VDD sg13_lv_pmos w=2.50u l=0.13u ng=1
* _Le -> Le
XN13 Le _Le VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP13 Le _Le VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* staticizer, weak Le -> _Le
XN14 _Le Le lekn1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN15 lekn1 Le lekn2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN16 lekn2 Le VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP14 _Le Le lekp1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP15 lekp1 Le VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* RN & Le & Re & L0 -> _R0-
XN17 _R0 RN r0n1 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN18 r0n1 Le r0n2 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN19 r0n2 Re r0n3 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN20 r0n3 L0 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
* ~Le & ~Re | ~RN -> _R0+
XP16 _R0 Le r0p1 VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP17 r0p1 Re VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP18 _R0 RN VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
* _R0 -> R0
XN21 R0 _R0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP19 R0 _R0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* staticizer, weak R0 -> _R0
XN22 _R0 R0 r0kn1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN23 r0kn1 R0 r0kn2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN24 r0kn2 R0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP20 _R0 R0 r0kp1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP21 r0kp1 R0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* RN & Le & Re & L1 -> _R1-
XN25 _R1 RN r1n1 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN26 r1n1 Le r1n2 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN27 r1n2 Re r1n3 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN28 r1n3 L1 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
* ~Le & ~Re | ~RN -> _R1+
XP22 _R1 Le r1p1 VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP23 r1p1 Re VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP24 _R1 RN VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
* _R1 -> R1
XN29 R1 _R1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP25 R1 _R1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* staticizer, weak R1 -> _R1
XN30 _R1 R1 r1kn1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN31 r1kn1 R1 r1kn2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN32 r1kn2 R1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP26 _R1 R1 r1kp1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP27 r1kp1 R1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* RN & Le & Re & L2 -> _R2-
XN33 _R2 RN r2n1 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN34 r2n1 Le r2n2 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN35 r2n2 Re r2n3 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN36 r2n3 L2 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
* ~Le & ~Re | ~RN -> _R2+
XP28 _R2 Le r2p1 VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP29 r2p1 Re VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP30 _R2 RN VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
* _R2 -> R2
XN37 R2 _R2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP31 R2 _R2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* staticizer, weak R2 -> _R2
XN38 _R2 R2 r2kn1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN39 r2kn1 R2 r2kn2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN40 r2kn2 R2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP32 _R2 R2 r2kp1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP33 r2kp1 R2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* RN & Le & Re & L3 -> _R3-
XN41 _R3 RN r3n1 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN42 r3n1 Le r3n2 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN43 r3n2 Re r3n3 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN44 r3n3 L3 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
* ~Le & ~Re | ~RN -> _R3+
XP34 _R3 Le r3p1 VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP35 r3p1 Re VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XP36 _R3 RN VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
* _R3 -> R3
XN45 R3 _R3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP37 R3 _R3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* staticizer, weak R3 -> _R3
XN46 _R3 R3 r3kn1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN47 r3kn1 R3 r3kn2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN48 r3kn2 R3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP38 _R3 R3 r3kp1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP39 r3kp1 R3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends rodup_pchb4
