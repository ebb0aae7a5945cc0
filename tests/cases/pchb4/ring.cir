rodup_pchb4 ring of three stages holding one token
.include @HEADER@
.include @CELLS@/rodup_pchb4/rodup_pchb4.spice
.include @CELLS@/rodup_pchb4/rodup_pchb4t.spice

* RING
vvdd vdd 0 {vdd}
vvss vss 0 0
vrn rn 0 pwl(0 0 1n 0 1.02n {vdd})
xfirst c0 c1 c2 c3 c_enable a0 a1 a2 a3 a_enable rn vdd vss rodup_pchb4t
xsecond a0 a1 a2 a3 a_enable b0 b1 b2 b3 b_enable rn vdd vss rodup_pchb4
xthird b0 b1 b2 b3 b_enable c0 c1 c2 c3 c_enable rn vdd vss rodup_pchb4

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 9n 0 10p
wrdata @WAVE@ v(a0) v(a1) v(a2) v(a3) v(b0) v(b1) v(b2) v(b3) v(c0) v(c1) v(c2) v(c3) v(a_enable) v(b_enable) v(c_enable) v(rn)
quit
.endc
.end
