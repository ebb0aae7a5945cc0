namespace eval strike {}

# PULSE
# Peak of I0 (exp(-t/tf) - exp(-t/tr)) over I0, reached at
# t = tr tf ln(tf/tr) / (tf - tr)
proc strike::peak_factor {rise fall} {
    set ratio [expr {double($rise) / $fall}]
    return [expr {pow($ratio, $rise / ($fall - $rise)) - pow($ratio, $fall / ($fall - $rise))}]
}

proc strike::amplitude_of_charge {charge {rise ""} {fall ""}} {
    if {$rise eq ""} {
        set rise $strike::rise
        set fall $strike::fall
    }
    return [expr {$charge / ($fall - $rise)}]
}

proc strike::amplitude_of_peak {peak} {
    variable rise
    variable fall
    return [expr {$peak / [strike::peak_factor $rise $fall]}]
}

proc strike::charge_of_amplitude {amplitude} {
    variable rise
    variable fall
    return [expr {$amplitude * ($fall - $rise)}]
}

proc strike::source_line {name net direction amplitude time {rise ""} {fall ""}} {
    if {$rise eq ""} {
        set rise $strike::rise
        set fall $strike::fall
    }
    set terminals [expr {$direction eq "up" ? "0 $net" : "$net 0"}]
    return [format "%s %s EXP(0 %.9g %.9g %.9g %.9g %.9g)" \
        $name $terminals $amplitude $time $rise $time $fall]
}

# DECKS
# A copy of the cell whose inner nets come out as extra ports, so that the
# deck can strike and probe them.
proc strike::probe_subckt {view name extras} {
    set lines [list ".subckt $name [join [dict get $view ports]] [join $extras]"]
    foreach words [dict get $view devices] {
        lappend lines [join $words]
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# Top-level nets of the instance: inputs on their environment nets, outputs
# on their own loaded nets and inner nets brought out.
proc strike::wiring {list view} {
    set ports [dict get $view ports]
    set top [dict create]
    dict for {input names} [dict get $list inputs] {
        foreach port $names {
            dict set top $port in_[string tolower $input]
        }
    }
    set index 0
    foreach port [dict get $list outputs] {
        dict set top $port out[incr index]
    }
    foreach port $ports {
        if {[strike::is_supply $port]} {
            dict set top $port [expr {[string toupper $port] eq "VDD" ? "vdd" : "0"}]
        }
    }
    set extras {}
    set index 0
    set inner [dict get $view nets]
    if {[dict exists $view struck]} {
        lappend inner {*}[dict get $view struck]
    }
    foreach net $inner {
        if {$net ni $ports && $net ni $extras} {
            lappend extras $net
            dict set top $net inner[incr index]
        }
    }
    return [dict create top $top extras $extras]
}

proc strike::pwl_windows {windows vdd} {
    if {[llength $windows] == 0} {
        return 0
    }
    set windows [lsort -real -index 0 $windows]
    set points [list 0 [expr {[lindex $windows 0 0] <= 0 ? $vdd : 0}]]
    foreach window $windows {
        lassign $window from to
        if {$from > 0} {
            lappend points $from 0 [expr {$from + 1e-12}] $vdd
        }
        lappend points $to $vdd [expr {$to + 1e-12}] 0
    }
    return "PWL([join [lmap value $points {format %.9g $value}]])"
}

proc strike::fine_pwl {times {fine_step ""} {fine_window ""}} {
    if {$fine_step eq ""} {
        set fine_step $strike::fine_step
        set fine_window $strike::fine_window
    }
    set points {0 0}
    set count [expr {int(round($fine_window / $fine_step))}]
    set level 0
    foreach time [lsort -real $times] {
        for {set index 0} {$index <= $count} {incr index} {
            set level [expr {1 - $level}]
            lappend points [format %.9g [expr {$time + $index * $fine_step}]] $level
        }
    }
    return "PWL([join $points])"
}

# One run: the order of the inputs (leading first), hold windows for each
# input ({input {low {windows} high {windows}}}), strikes ({net direction
# amplitude time}) and the stop time.
proc strike::deck {setup list view run wave} {
    variable load
    variable early
    variable late
    variable edge
    variable step

    set vdd [dict get $setup vdd]
    set half [expr {$vdd / 2.0}]
    set wiring [strike::wiring $list $view]
    set top [dict get $wiring top]
    set name strike_[dict get $list cell]
    set inputs [dict get $run order]

    set lines [list "strike bench [dict get $list cell] [dict get $run title]"]
    lappend lines ".include [dict get $setup header]"
    if {[dict get $setup header_seed] eq ""} {
        lappend lines ".option seed=[dict get $setup seed]"
    }
    lappend lines [strike::probe_subckt $view $name [dict get $wiring extras]]
    lappend lines "Vsupply vdd 0 {vdd}"
    set nets [lmap port [concat [dict get $view ports] [dict get $wiring extras]] {dict get $top $port}]
    lappend lines "xcell [join $nets] $name"
    set index 0
    foreach port [dict get $list outputs] {
        lappend lines [format "cload%d %s 0 %.6g" [incr index] [dict get $top $port] $load]
    }

    # Strikes
    set index 0
    set fine {}
    foreach strike [dict get $run strikes] {
        lassign $strike net direction amplitude time rise fall
        lappend lines [strike::source_line istrike[incr index] [dict get $top $net] \
            $direction $amplitude $time $rise $fall]
        lappend fine $time
    }

    # Each corner of this idle source is a breakpoint, which holds the step
    # to fine_step over the steep start of every pulse. At the 10 ps step the
    # coupled bump on the other output copy reads about 40 mV too high.
    if {[llength $fine] > 0} {
        lappend lines "vfine fine 0 [strike::fine_pwl $fine]"
    }

    # Holds
    set analog {}
    set digital {}
    foreach input $inputs {
        set lower [string tolower $input]
        foreach kind {low high} {
            set windows {}
            if {[dict exists $run holds $input $kind]} {
                set windows [dict get $run holds $input $kind]
            }
            lappend lines "vhold_${lower}_$kind hold_${lower}_$kind 0 [strike::pwl_windows $windows $vdd]"
            lappend analog hold_${lower}_$kind
            lappend digital d_hold_${lower}_$kind
        }
    }

    # C-element over the output copies
    set copies {}
    set index 0
    foreach port [dict get $list outputs] {
        lappend analog [dict get $top $port]
        lappend copies d_out[incr index]
        lappend digital d_out$index
    }
    if {[llength $copies] == 1} {
        lappend copies [lindex $copies 0]
    }
    lappend lines "aadc \[[join $analog]\] \[[join $digital]\] strike_adc"
    lappend lines "aall \[[join $copies]\] d_all strike_and"
    lappend lines "aany \[[join $copies]\] d_any strike_or"
    lappend lines "akeep \[d_c d_any\] d_keep strike_and"
    lappend lines "aset \[d_all d_keep\] d_c strike_or"

    # Answers
    set ramps {}
    foreach input $inputs delay [list $early $late] {
        set lower [string tolower $input]
        lappend lines "afree_$lower \[d_c d_hold_${lower}_low\] d_free_$lower strike_nor"
        lappend lines "aanswer_$lower \[d_free_$lower d_hold_${lower}_high\] d_in_$lower strike_answer_$lower"
        lappend lines [format ".model strike_answer_%s d_or(rise_delay=%.6g fall_delay=%.6g)" \
            $lower $delay $delay]
        lappend ramps d_in_$lower in_$lower
    }
    lappend ramps d_c token
    lappend lines "adac \[[join [lmap {from to} $ramps {set from}]]\] \[[join [lmap {from to} $ramps {set to}]]\] strike_dac"

    # The adc bridge reads both thresholds at VDD/2. Its default 1 ns delay
    # would add to every answer, so it is set to nearly nothing, like the
    # gates inside the C-element.
    lappend lines [format ".model strike_adc adc_bridge(in_low=%.6g in_high=%.6g rise_delay=1e-15 fall_delay=1e-15)" $half $half]
    lappend lines ".model strike_and d_and(rise_delay=1e-15 fall_delay=1e-15)"
    lappend lines ".model strike_or d_or(rise_delay=1e-15 fall_delay=1e-15)"
    lappend lines ".model strike_nor d_nor(rise_delay=1e-15 fall_delay=1e-15)"
    lappend lines [format ".model strike_dac dac_bridge(out_low=0 out_high=%.6g t_rise=%.6g t_fall=%.6g)" \
        $vdd $edge $edge]

    # Probes
    set probes [list v(token)]
    foreach input $inputs {
        lappend probes v(in_[string tolower $input])
    }
    foreach net [dict get $view nets] {
        set probe v([dict get $top $net])
        if {$probe ni $probes} {
            lappend probes $probe
        }
    }

    lappend lines {*}[spice::control_head [dict get $setup osdi]]
    lappend lines "set wr_singlescale" "set wr_vecnames"
    lappend lines [format "tran %.6g %.9g 0 %.6g" $step [dict get $run stop] $step]
    lappend lines "wrdata $wave [join $probes]" quit .endc .end
    return [dict create text [join $lines \n]\n probes $probes top $top]
}

# CHANNEL DECKS
# Top-level nets of a cell between a DD source and sink: each data rail pair
# on one source net, both sink enables on one net, enables and output rails
# on their own loaded nets, and each reset copy on its own driver.
proc strike::channel_wiring {list view} {
    set ports [dict get $view ports]
    lassign [dict get $list channels source] l0a l1a l0b l1b lea leb
    lassign [dict get $list channels sink] r0a r1a r0b r1b rea reb
    set top [dict create $l0a in_l0 $l0b in_l0 $l1a in_l1 $l1b in_l1 $rea in_re $reb in_re]
    set outputs [list $lea $leb $r0a $r1a $r0b $r1b]
    set index 0
    foreach port $outputs {
        dict set top $port out[incr index]
    }
    foreach port [dict get $list reset] suffix {a b} {
        dict set top $port rn_$suffix
    }
    foreach port $ports {
        if {[strike::is_supply $port]} {
            dict set top $port [expr {[string toupper $port] eq "VDD" ? "vdd" : "0"}]
        }
    }
    set extras {}
    set index 0
    set inner [dict get $view nets]
    if {[dict exists $view struck]} {
        lappend inner {*}[dict get $view struck]
    }
    foreach net $inner {
        if {$net ni $ports && $net ni $extras} {
            lappend extras $net
            dict set top $net inner[incr index]
        }
    }
    return [dict create top $top extras $extras outputs $outputs]
}

# Probes of a channel run: the environment's view first, then every net of
# the cell
proc strike::channel_probes {view top} {
    set probes {v(in_l0) v(in_l1) v(in_re) v(token) v(enable) v(got0) v(got1) v(done)}
    foreach net [dict get $view nets] {
        set probe v([dict get $top $net])
        if {$probe ni $probes} {
            lappend probes $probe
        }
    }
    return $probes
}

# One deck for several runs, which load the models once. Each run is
# {title strikes stop wave}, a strike {net direction amplitude time}. Every
# net that the list strikes carries an idle source, in the reference too,
# which a run switches on with alter and off again after it.
proc strike::channel_deck {setup list view runs} {
    variable load
    variable early
    variable edge
    variable step
    variable go
    variable driver
    variable rise
    variable fall
    variable channel_fine_step
    variable channel_fine_window

    set vdd [dict get $setup vdd]
    set half [expr {$vdd / 2.0}]
    set wiring [strike::channel_wiring $list $view]
    set top [dict get $wiring top]
    set name strike_[dict get $list cell]
    set tokens [dict get $list tokens]

    set lines [list "strike bench [dict get $list cell] between a DD source and sink, [llength $runs] runs"]
    lappend lines ".include [dict get $setup header]"
    if {[dict get $setup header_seed] eq ""} {
        lappend lines ".option seed=[dict get $setup seed]"
    }
    lappend lines [strike::probe_subckt $view $name [dict get $wiring extras]]
    lappend lines "Vsupply vdd 0 {vdd}"
    set nets [lmap port [concat [dict get $view ports] [dict get $wiring extras]] {dict get $top $port}]
    lappend lines "xcell [join $nets] $name"
    set index 0
    foreach port [dict get $wiring outputs] {
        lappend lines [format "cload%d %s 0 %.6g" [incr index] [dict get $top $port] $load]
    }

    # Reset copies, each from its own driver, released at go
    lassign $driver wn wp
    lappend lines [format "vreset reset 0 PWL(0 %.6g %.9g %.6g %.9g 0)" $vdd $go $vdd [expr {$go + $edge}]]
    foreach suffix {a b} {
        lappend lines [format "xreset_n%s rn_%s reset 0 0 sg13_lv_nmos w=%.6g l=0.13e-6" $suffix $suffix $wn]
        lappend lines [format "xreset_p%s rn_%s reset vdd vdd sg13_lv_pmos w=%.6g l=0.13e-6" $suffix $suffix $wp]
    }
    lappend lines [format "vrun run 0 PWL(0 0 %.9g 0 %.9g %.6g)" $go [expr {$go + $edge}] $vdd]

    # Idle strike sources
    set sources [dict create]
    foreach net [dict get $view struck] {
        set source istrike[expr {[dict size $sources] + 1}]
        dict set sources $net $source
        lappend lines [strike::source_line $source [dict get $top $net] up 0 1e-9]
    }
    lappend lines "vfine fine 0 PWL(0 0 1e-9 0)"

    # Source: enable C-element over both enable copies, token registers
    # shifted on each acknowledge
    lappend lines "aadc \[out1 out2 out3 out4 out5 out6 run\] \[d_ea d_eb d_r0a d_r1a d_r0b d_r1b d_run\] strike_adc"
    lappend lines "aeall \[d_ea d_eb\] d_eall strike_and"
    lappend lines "aeany \[d_ea d_eb\] d_eany strike_or"
    lappend lines "aekeep \[d_req d_eany\] d_ekeep strike_and"
    lappend lines "aeset \[d_eall d_ekeep\] d_req strike_or"
    lappend lines "anreq d_req d_nreq strike_inverter"
    lappend lines "ashift \[d_nreq d_run\] d_shift strike_and"
    lappend lines "alow d_low strike_low"
    set count [llength $tokens]
    for {set index 0} {$index < $count} {incr index} {
        set next [expr {$index + 1 < $count ? "d_value[expr {$index + 1}]" : "d_low"}]
        set more [expr {$index + 1 < $count ? "d_more[expr {$index + 1}]" : "d_low"}]
        lappend lines "avalue$index $next d_shift null null d_value$index d_nvalue$index strike_register[lindex $tokens $index]"
        lappend lines "amore$index $more d_shift null null d_more$index [expr {$index ? "null" : "d_empty"}] strike_register1"
    }
    lappend lines "asend \[d_req d_run d_more0\] d_send strike_and"
    lappend lines "arail0 \[d_send d_nvalue0\] d_l0 strike_answer"
    lappend lines "arail1 \[d_send d_value0\] d_l1 strike_answer"

    # Sink: a token is taken when both copies are valid and equal, and given
    # back when all four rails are neutral
    lappend lines "aequal0 \[d_r0a d_r0b\] d_equal0 strike_and"
    lappend lines "aequal1 \[d_r1a d_r1b\] d_equal1 strike_and"
    lappend lines "avalid \[d_equal0 d_equal1\] d_valid strike_or"
    lappend lines "arany \[d_r0a d_r1a d_r0b d_r1b\] d_rany strike_or"
    lappend lines "arkeep \[d_ack d_rany\] d_rkeep strike_and"
    lappend lines "aack \[d_valid d_rkeep\] d_ack strike_or"
    lappend lines "arequest d_ack d_re strike_answer_inverted"
    lappend lines "agot0 \[d_ack d_equal0\] d_got0 strike_and"
    lappend lines "agot1 \[d_ack d_equal1\] d_got1 strike_and"
    lappend lines "adac \[d_l0 d_l1 d_re d_ack d_req d_got0 d_got1\] \[in_l0 in_l1 in_re token enable got0 got1\] strike_dac"

    # Done when the last token is acknowledged and the enables are back, one
    # answer delay and one ramp later, so that the idle phase of the last
    # handshake is there to sample
    lappend lines "adone \[d_empty d_req d_run\] d_done strike_done"
    lappend lines "adac_done \[d_done\] \[done\] strike_dac"
    lappend lines [format ".model strike_done d_and(rise_delay=%.6g fall_delay=1e-15)" [expr {$early + $edge}]]

    lappend lines [format ".model strike_adc adc_bridge(in_low=%.6g in_high=%.6g rise_delay=1e-15 fall_delay=1e-15)" $half $half]
    lappend lines ".model strike_and d_and(rise_delay=1e-15 fall_delay=1e-15)"
    lappend lines ".model strike_or d_or(rise_delay=1e-15 fall_delay=1e-15)"
    lappend lines ".model strike_inverter d_inverter(rise_delay=1e-15 fall_delay=1e-15)"
    lappend lines ".model strike_low d_pulldown"
    foreach value {0 1} {
        lappend lines ".model strike_register$value d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12\
            rise_delay=1e-12 fall_delay=1e-12 ic=$value)"
    }
    lappend lines [format ".model strike_answer d_and(rise_delay=%.6g fall_delay=%.6g)" $early $early]
    lappend lines [format ".model strike_answer_inverted d_inverter(rise_delay=%.6g fall_delay=%.6g)" $early $early]
    lappend lines [format ".model strike_dac dac_bridge(out_low=0 out_high=%.6g t_rise=%.6g t_fall=%.6g)" \
        $vdd $edge $edge]

    set probes [strike::channel_probes $view $top]
    lappend lines {*}[spice::control_head [dict get $setup osdi]]
    lappend lines "set wr_singlescale" "set wr_vecnames"
    foreach run $runs {
        set used {}
        set fine {}
        foreach strike [dict get $run strikes] {
            lassign $strike net direction amplitude time
            set sign [expr {$direction eq "up" ? 1 : -1}]
            set source [dict get $sources $net]
            lappend lines [format "alter @%s\[exp\] = \[ 0 %.9g %.9g %.9g %.9g %.9g \]" \
                $source [expr {$sign * $amplitude}] $time $rise $time $fall]
            lappend used $source
            lappend fine $time
        }
        if {[llength $fine] > 0} {
            set pwl [strike::fine_pwl $fine $channel_fine_step $channel_fine_window]
            lappend lines "alter @vfine\[pwl\] = \[ [string range $pwl 4 end-1] \]"
        }
        lappend lines [format "stop when v(done) > %.6g" $half]
        lappend lines [format "tran %.6g %.9g 0 %.6g" $step [dict get $run stop] $step]
        lappend lines "delete all"
        lappend lines "wrdata [dict get $run wave] [join $probes]"
        foreach source $used {
            lappend lines [format "alter @%s\[exp\] = \[ 0 0 1e-9 %.9g 1e-9 %.9g \]" $source $rise $fall]
        }
        if {[llength $fine] > 0} {
            lappend lines "alter @vfine\[pwl\] = \[ 0 0 1e-9 0 \]"
        }
    }
    lappend lines quit .endc .end
    return [dict create text [join $lines \n]\n probes $probes top $top]
}
