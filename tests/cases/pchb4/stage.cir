rodup_pchb4 one stage, values 0 to 3 in turn
.include @HEADER@
.include @CELLS@/rodup_pchb4/rodup_pchb4.spice

* STAGE
vvdd vdd 0 {vdd}
vvss vss 0 0
xstage l0 l1 l2 l3 left_enable r0 r1 r2 r3 right_enable rn vdd vss rodup_pchb4
vrn rn 0 pwl(0 0 1n 0 1.02n {vdd})
cr0 r0 0 5f
cr1 r1 0 5f
cr2 r2 0 5f
cr3 r3 0 5f
cleft_enable left_enable 0 5f

* VALUE k MAY START AT 1.5 + 2k ns
vstart0 start0 0 pwl(0 0 1.5n 0 1.52n {vdd})
vstart1 start1 0 pwl(0 0 3.5n 0 3.52n {vdd})
vstart2 start2 0 pwl(0 0 5.5n 0 5.52n {vdd})
vstart3 start3 0 pwl(0 0 7.5n 0 7.52n {vdd})
aadc [left_enable r0 r1 r2 r3 start0 start1 start2 start3] [d_left_enable d_r0 d_r1 d_r2 d_r3 d_start0 d_start1 d_start2 d_start3] env_adc
aleft_idle d_left_enable d_left_idle env_inverter

* SINK
asink [d_r0 d_r1 d_r2 d_r3] d_right_enable env_sink
aright_enable [d_right_enable] [right_enable] env_dac

* SOURCE
* Lk = C(want_k, Le), and want_k drops for good once Le has answered Lk, so
* each value is sent once.
.subckt env_rail d_start d_left_enable d_left_idle d_l
ataken [d_l d_left_idle] d_taken env_and
aflag [d_taken d_hold] d_flag env_or
ahold d_flag d_hold env_buffer
adone d_flag d_fresh env_inverter
awant [d_start d_fresh] d_want env_and
aall [d_want d_left_enable] d_all env_answer
aany [d_want d_left_enable] d_any env_or
akeep [d_l d_any] d_keep env_and
aset [d_all d_keep] d_l env_or
.ends env_rail
xsource0 d_start0 d_left_enable d_left_idle d_l0 env_rail
xsource1 d_start1 d_left_enable d_left_idle d_l1 env_rail
xsource2 d_start2 d_left_enable d_left_idle d_l2 env_rail
xsource3 d_start3 d_left_enable d_left_idle d_l3 env_rail
adl [d_l0 d_l1 d_l2 d_l3] [l0 l1 l2 l3] env_dac

.model env_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model env_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model env_and d_and(rise_delay=1e-15 fall_delay=1e-15)
.model env_or d_or(rise_delay=1e-15 fall_delay=1e-15)
.model env_buffer d_buffer(rise_delay=1e-15 fall_delay=1e-15)
.model env_inverter d_inverter(rise_delay=1e-15 fall_delay=1e-15)
.model env_answer d_and(rise_delay=200p fall_delay=200p)
.model env_sink d_nor(rise_delay=300p fall_delay=300p)

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 9.5n 0 10p
wrdata @WAVE@ v(l0) v(l1) v(l2) v(l3) v(left_enable) v(r0) v(r1) v(r2) v(r3) v(right_enable) v(rn)
quit
.endc
.end
