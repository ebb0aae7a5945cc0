* rodup_ddpchb_1: DD dual-rail PCHB buffer, resets empty
.subckt rodup_ddpchb_1 L0a L1a L0b L1b Lea Leb R0a R1a R0b R1b Rea Reb RNa RNb VDD VSS
* HALF A
* input validity, _lvia = NOR(L0a, L1a)
XNa1 _lvia L0a VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XNa2 _lvia L1a VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPa1 _lvia L0a lvpa VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XPa2 lvpa L1a VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* checker, _lvia & _lvib -> lvca-, ~_lvia & ~_lvib -> lvca+
XNa3 lvca _lvia lvna VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNa4 lvna _lvib VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPa3 lvca _lvia lvqa VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPa4 lvqa _lvib VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
* checker inverter lvca -> _lva
XNa5 _lva lvca VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPa5 _lva lvca VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* staticizer, weak _lva -> lvca
XNa6 lvca _lva lvka1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNa7 lvka1 _lva lvka2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNa8 lvka2 _lva VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPa6 lvca _lva lvja VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPa7 lvja _lva VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* output validity, _rvia = NOR(R0a, R1a)
XNa9 _rvia R0a VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XNa10 _rvia R1a VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPa8 _rvia R1a rvpa VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XPa9 rvpa R0a VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* checker, _rvia & _rvib -> rvca-, ~_rvia & ~_rvib -> rvca+
XNa11 rvca _rvia rvna VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNa12 rvna _rvib VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPa10 rvca _rvia rvqa VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPa11 rvqa _rvib VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
* checker inverter rvca -> _rva
XNa13 _rva rvca VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPa12 _rva rvca VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* staticizer, weak _rva -> rvca
XNa14 rvca _rva rvka1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNa15 rvka1 _rva rvka2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNa16 rvka2 _rva VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPa13 rvca _rva rvja VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPa14 rvja _rva VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* acknowledge, _lva & _rva -> _enia-, ~_lva & ~_rva -> _enia+
XNa17 _enia _lva ena VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNa18 ena _rva VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPa15 _enia _lva epa VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPa16 epa _rva VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
* keeper, weak Lea & Lea & Leb -> _enia-, ~Lea & ~Leb -> _enia+
XNa19 _enia Lea eka1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNa20 eka1 Lea eka2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNa21 eka2 Leb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPa17 _enia Lea eja VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPa18 eja Leb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* checker, _enia & _enib & (RNa | RNb) -> Lea-
XNa22 Lea _enia lna1 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNa23 lna1 _enib lna2 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNa24 lna2 RNa VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNa25 lna2 RNb VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
* checker, ~_enia & ~_enib | ~RNa & ~RNb -> Lea+
XPa19 Lea _enia lpa VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPa20 lpa _enib VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPa21 Lea RNa lra VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPa22 lra RNb VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
* staticizer, inverter Lea -> Leai and weak Leai -> Lea
XNa26 Leai Lea VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPa23 Leai Lea VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XNa27 Lea Leai lka1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNa28 lka1 Leai lka2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNa29 lka2 Leai VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPa24 Lea Leai lja VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPa25 lja Leai VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* (RNa | RNb) & Lea & Rea & L0a -> _R0ia-
XNa30 _R0ia L0a r0na1 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNa31 r0na1 Rea r0na2 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNa32 r0na2 RNa r0na3 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNa33 r0na2 RNb r0na3 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNa34 r0na3 Lea VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
* ~Lea & ~Rea | ~RNa & ~RNb -> _R0ia+
XPa26 _R0ia Lea r0pa VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPa27 r0pa Rea VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPa28 _R0ia RNa r0qa VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPa29 r0qa RNb VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
* keeper, weak R0a & R0a & R0b -> _R0ia-, ~R0a & ~R0b -> _R0ia+
XNa35 _R0ia R0a r0ka1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNa36 r0ka1 R0a r0ka2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNa37 r0ka2 R0b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPa30 _R0ia R0a r0ja VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPa31 r0ja R0b VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* checker, _R0ia & _R0ib -> R0a-, ~_R0ia & ~_R0ib -> R0a+
XNa38 R0a _R0ia r0ca VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNa39 r0ca _R0ib VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPa32 R0a _R0ia r0da VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPa33 r0da _R0ib VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
* staticizer, inverter R0a -> R0ai and weak R0ai -> R0a
XNa40 R0ai R0a VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPa34 R0ai R0a VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XNa41 R0a R0ai r0fa1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNa42 r0fa1 R0ai r0fa2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNa43 r0fa2 R0ai VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPa35 R0a R0ai r0ga VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPa36 r0ga R0ai VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* (RNa | RNb) & Lea & Rea & L1a -> _R1ia-
XNa44 _R1ia L1a r1na1 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNa45 r1na1 Rea r1na2 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNa46 r1na2 RNa r1na3 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNa47 r1na2 RNb r1na3 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNa48 r1na3 Lea VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
* ~Lea & ~Rea | ~RNa & ~RNb -> _R1ia+
XPa37 _R1ia Lea r1pa VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPa38 r1pa Rea VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPa39 _R1ia RNa r1qa VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPa40 r1qa RNb VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
* keeper, weak R1a & R1a & R1b -> _R1ia-, ~R1a & ~R1b -> _R1ia+
XNa49 _R1ia R1a r1ka1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNa50 r1ka1 R1a r1ka2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNa51 r1ka2 R1b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPa41 _R1ia R1a r1ja VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPa42 r1ja R1b VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* checker, _R1ia & _R1ib -> R1a-, ~_R1ia & ~_R1ib -> R1a+
XNa52 R1a _R1ia r1ca VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNa53 r1ca _R1ib VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPa43 R1a _R1ia r1da VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPa44 r1da _R1ib VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
* staticizer, inverter R1a -> R1ai and weak R1ai -> R1a
XNa54 R1ai R1a VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPa45 R1ai R1a VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XNa55 R1a R1ai r1fa1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNa56 r1fa1 R1ai r1fa2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNa57 r1fa2 R1ai VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPa46 R1a R1ai r1ga VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPa47 r1ga R1ai VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* HALF B
* input validity, _lvib = NOR(L0b, L1b)
XNb1 _lvib L0b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XNb2 _lvib L1b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPb1 _lvib L0b lvpb VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XPb2 lvpb L1b VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* checker, _lvib & _lvia -> lvcb-, ~_lvib & ~_lvia -> lvcb+
XNb3 lvcb _lvib lvnb VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNb4 lvnb _lvia VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPb3 lvcb _lvib lvqb VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPb4 lvqb _lvia VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
* checker inverter lvcb -> _lvb
XNb5 _lvb lvcb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPb5 _lvb lvcb VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* staticizer, weak _lvb -> lvcb
XNb6 lvcb _lvb lvkb1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNb7 lvkb1 _lvb lvkb2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNb8 lvkb2 _lvb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPb6 lvcb _lvb lvjb VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPb7 lvjb _lvb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* output validity, _rvib = NOR(R0b, R1b)
XNb9 _rvib R0b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XNb10 _rvib R1b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPb8 _rvib R1b rvpb VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XPb9 rvpb R0b VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* checker, _rvib & _rvia -> rvcb-, ~_rvib & ~_rvia -> rvcb+
XNb11 rvcb _rvib rvnb VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNb12 rvnb _rvia VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPb10 rvcb _rvib rvqb VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPb11 rvqb _rvia VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
* checker inverter rvcb -> _rvb
XNb13 _rvb rvcb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPb12 _rvb rvcb VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* staticizer, weak _rvb -> rvcb
XNb14 rvcb _rvb rvkb1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNb15 rvkb1 _rvb rvkb2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNb16 rvkb2 _rvb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPb13 rvcb _rvb rvjb VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPb14 rvjb _rvb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* acknowledge, _lvb & _rvb -> _enib-, ~_lvb & ~_rvb -> _enib+
XNb17 _enib _lvb enb VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNb18 enb _rvb VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPb15 _enib _lvb epb VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPb16 epb _rvb VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
* keeper, weak Leb & Leb & Lea -> _enib-, ~Leb & ~Lea -> _enib+
XNb19 _enib Leb ekb1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNb20 ekb1 Leb ekb2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNb21 ekb2 Lea VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPb17 _enib Leb ejb VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPb18 ejb Lea VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* checker, _enib & _enia & (RNb | RNa) -> Leb-
XNb22 Leb _enib lnb1 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNb23 lnb1 _enia lnb2 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNb24 lnb2 RNb VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNb25 lnb2 RNa VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
* checker, ~_enib & ~_enia | ~RNb & ~RNa -> Leb+
XPb19 Leb _enib lpb VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPb20 lpb _enia VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPb21 Leb RNb lrb VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPb22 lrb RNa VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
* staticizer, inverter Leb -> Lebi and weak Lebi -> Leb
XNb26 Lebi Leb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPb23 Lebi Leb VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XNb27 Leb Lebi lkb1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNb28 lkb1 Lebi lkb2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNb29 lkb2 Lebi VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPb24 Leb Lebi ljb VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPb25 ljb Lebi VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* (RNb | RNa) & Leb & Reb & L0b -> _R0ib-
XNb30 _R0ib L0b r0nb1 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNb31 r0nb1 Reb r0nb2 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNb32 r0nb2 RNb r0nb3 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNb33 r0nb2 RNa r0nb3 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNb34 r0nb3 Leb VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
* ~Leb & ~Reb | ~RNb & ~RNa -> _R0ib+
XPb26 _R0ib Leb r0pb VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPb27 r0pb Reb VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPb28 _R0ib RNb r0qb VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPb29 r0qb RNa VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
* keeper, weak R0b & R0b & R0a -> _R0ib-, ~R0b & ~R0a -> _R0ib+
XNb35 _R0ib R0b r0kb1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNb36 r0kb1 R0b r0kb2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNb37 r0kb2 R0a VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPb30 _R0ib R0b r0jb VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPb31 r0jb R0a VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* checker, _R0ib & _R0ia -> R0b-, ~_R0ib & ~_R0ia -> R0b+
XNb38 R0b _R0ib r0cb VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNb39 r0cb _R0ia VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPb32 R0b _R0ib r0db VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPb33 r0db _R0ia VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
* staticizer, inverter R0b -> R0bi and weak R0bi -> R0b
XNb40 R0bi R0b VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPb34 R0bi R0b VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XNb41 R0b R0bi r0fb1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNb42 r0fb1 R0bi r0fb2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNb43 r0fb2 R0bi VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPb35 R0b R0bi r0gb VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPb36 r0gb R0bi VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* (RNb | RNa) & Leb & Reb & L1b -> _R1ib-
XNb44 _R1ib L1b r1nb1 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNb45 r1nb1 Reb r1nb2 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNb46 r1nb2 RNb r1nb3 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNb47 r1nb2 RNa r1nb3 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNb48 r1nb3 Leb VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
* ~Leb & ~Reb | ~RNb & ~RNa -> _R1ib+
XPb37 _R1ib Leb r1pb VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPb38 r1pb Reb VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPb39 _R1ib RNb r1qb VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPb40 r1qb RNa VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
* keeper, weak R1b & R1b & R1a -> _R1ib-, ~R1b & ~R1a -> _R1ib+
XNb49 _R1ib R1b r1kb1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNb50 r1kb1 R1b r1kb2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNb51 r1kb2 R1a VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPb41 _R1ib R1b r1jb VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPb42 r1jb R1a VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* checker, _R1ib & _R1ia -> R1b-, ~_R1ib & ~_R1ia -> R1b+
XNb52 R1b _R1ib r1cb VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNb53 r1cb _R1ia VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPb43 R1b _R1ib r1db VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
XPb44 r1db _R1ia VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1
* staticizer, inverter R1b -> R1bi and weak R1bi -> R1b
XNb54 R1bi R1b VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPb45 R1bi R1b VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XNb55 R1b R1bi r1fb1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNb56 r1fb1 R1bi r1fb2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNb57 r1fb2 R1bi VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPb46 R1b R1bi r1gb VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPb47 r1gb R1bi VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends rodup_ddpchb_1
