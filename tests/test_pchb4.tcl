source char/deck.tcl
source spice/ngspice.tcl

set cases [file normalize tests/cases/pchb4]
set work [file normalize build/tests/pchb4]
file delete -force $work
file mkdir $work

set stage_probes {v(l0) v(l1) v(l2) v(l3) v(left_enable) v(r0) v(r1) v(r2) v(r3) v(right_enable) v(rn)}
set stage_stop 9.5e-9
set stage_starts {1.5e-9 3.5e-9 5.5e-9 7.5e-9}
set ring_probes {v(a0) v(a1) v(a2) v(a3) v(b0) v(b1) v(b2) v(b3) v(c0) v(c1) v(c2) v(c3)
    v(a_enable) v(b_enable) v(c_enable) v(rn)}
set ring_stop 9e-9
set release 1e-9                 ;# RN rises
set band 0.10                    ;# neutral and valid levels, fraction of VDD

# DECKS
proc tt_corner {} {
    foreach corner [char::read_corners signoff/rodup.limits.toml] {
        if {[dict get $corner name] eq "tt"} {
            return $corner
        }
    }
    error "signoff/rodup.limits.toml gives no tt corner"
}

proc run_deck {name wave} {
    global cases work
    set dir $work/$name
    file mkdir $dir
    set channel [open $dir/header.spice w]
    puts $channel [char::model_header [tt_corner]]
    close $channel

    set channel [open $cases/$name.cir r]
    set text [read $channel]
    close $channel
    set control [join [spice::control_head [spice::osdi_folder [char::kit_folder]]] \n]
    set text [string map [list @HEADER@ $dir/header.spice @CELLS@ [file normalize cells] \
        @WAVE@ $wave ".control\nset num_threads=1" $control] $text]
    spice::simulate $dir/$name.cir $text
}

# WAVEFORM READING
proc read_wave {path probes stop} {
    set waves [spice::read_waves $path $probes $stop]
    set values [dict create]
    foreach probe $probes {
        dict set values $probe [spice::column $waves $probe]
    }
    return [dict create times [spice::column $waves time] values $values]
}

proc window {record probe from to} {
    set values {}
    foreach time [dict get $record times] value [dict get $record values $probe] {
        if {$time >= $from && $time <= $to} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no samples of $probe between $from and $to s"
    }
    return $values
}

proc level_at {record probe time} {
    foreach sample [dict get $record times] value [dict get $record values $probe] {
        if {$sample >= $time} {
            return $value
        }
    }
    error "$probe has no sample at $time s"
}

proc events {record probe from to vdd} {
    set result {}
    foreach event [spice::crossings [dict get $record times] [dict get $record values $probe] [expr {$vdd / 2}]] {
        if {[lindex $event 0] >= $from && [lindex $event 0] < $to} {
            lappend result [lindex $event 1]
        }
    }
    return $result
}

# Levels of the named probes at one time: 0 within the band of VSS, 1 within
# the band of VDD
proc expect_levels {record time vdd levels} {
    global band
    foreach {probe level} $levels {
        set value [level_at $record $probe $time]
        set target [expr {$level * $vdd}]
        if {abs($value - $target) > $band * $vdd} {
            error "$probe is [format %.3f $value] V at [format %.3g $time] s, not $level"
        }
    }
}

proc neutral_stage {} {
    return {v(l0) 0 v(l1) 0 v(l2) 0 v(l3) 0 v(r0) 0 v(r1) 0 v(r2) 0 v(r3) 0
        v(left_enable) 1 v(right_enable) 1 v(rn) 1}
}

# STAGE CHECK
# Value k may start at start k and must be back to neutral before start k+1.
proc check_stage {record vdd} {
    global stage_starts stage_stop band
    expect_levels $record [expr {[lindex $stage_starts 0] - 0.05e-9}] $vdd [neutral_stage]
    foreach k {0 1 2 3} {
        set from [lindex $stage_starts $k]
        set to [expr {$k < 3 ? [lindex $stage_starts [expr {$k + 1}]] : $stage_stop}]
        foreach rail {0 1 2 3} {
            set seen [events $record v(r$rail) $from $to $vdd]
            if {$rail == $k} {
                if {$seen ne {rise fall}} {
                    error "value $k: R$rail moves \"$seen\", not one rise and one fall"
                }
            } else {
                set highest [tcl::mathfunc::max {*}[window $record v(r$rail) $from $to]]
                if {$highest > $band * $vdd} {
                    error "value $k: R$rail reaches [format %.3f $highest] V"
                }
            }
        }
        set seen [events $record v(left_enable) $from $to $vdd]
        if {$seen ne {fall rise}} {
            error "value $k: Le moves \"$seen\", not one fall and one rise"
        }
        expect_levels $record [expr {$to - 0.05e-9}] $vdd [neutral_stage]
    }
}

# RING CHECK
# One token of value 0 on channel a at reset, then handed on b, c, a, ... in turn.
proc check_ring {record vdd} {
    global release ring_stop band
    set levels {v(a0) 1 v(b0) 0 v(c0) 0}
    foreach channel {a b c} {
        foreach rail {1 2 3} {
            lappend levels v($channel$rail) 0
        }
    }
    expect_levels $record [expr {$release - 0.05e-9}] $vdd $levels

    foreach channel {a b c} {
        foreach rail {1 2 3} {
            set highest [tcl::mathfunc::max {*}[window $record v($channel$rail) 0 $ring_stop]]
            if {$highest > $band * $vdd} {
                error "$channel$rail reaches [format %.3f $highest] V"
            }
        }
    }

    set rises {}
    foreach channel {a b c} {
        foreach event [spice::crossings [dict get $record times] [dict get $record values v(${channel}0)] [expr {$vdd / 2}]] {
            if {[lindex $event 1] eq "rise"} {
                lappend rises [list [lindex $event 0] $channel]
            }
        }
    }
    set order [lmap rise [lsort -real -index 0 $rises] {lindex $rise 1}]
    if {$order ne {b c a b c a b c a}} {
        error "token order \"$order\", not three laps b c a"
    }
}

# SIMULATION AT TT
set vdd [dict get [tt_corner] vdd]

test pchb4_stage_values {
    set wave $work/stage/wave.txt
    run_deck stage $wave
    check_stage [read_wave $wave $stage_probes $stage_stop] $vdd
}

test pchb4_ring_one_token {
    set wave $work/ring/wave.txt
    run_deck ring $wave
    check_ring [read_wave $wave $ring_probes $ring_stop] $vdd
}

# BAD WAVEFORMS
expect_error pchb4_missing_wave {
    check_stage [read_wave $cases/absent.txt $stage_probes $stage_stop] $vdd
} {*no waveform file*absent.txt*}

expect_error pchb4_garbled_wave {
    check_stage [read_wave $cases/garbled_wave.txt $stage_probes $stage_stop] $vdd
} {*garbled_wave.txt:4:*not a number*}

expect_error pchb4_short_wave {
    check_stage [read_wave $cases/short_wave.txt $stage_probes $stage_stop] $vdd
} {*short_wave.txt: waveform ends at*}

# Value 2 with R3 lifted just inside and just past the band
proc lift_r3 {record level} {
    set values {}
    foreach time [dict get $record times] value [dict get $record values v(r3)] {
        lappend values [expr {$time > 6e-9 && $time < 6.5e-9 ? $level : $value}]
    }
    dict set record values v(r3) $values
    return $record
}

test pchb4_rail_inside_band {
    set record [read_wave $work/stage/wave.txt $stage_probes $stage_stop]
    check_stage [lift_r3 $record [expr {0.099 * $vdd}]] $vdd
}

expect_error pchb4_rail_past_band {
    set record [read_wave $work/stage/wave.txt $stage_probes $stage_stop]
    check_stage [lift_r3 $record [expr {0.101 * $vdd}]] $vdd
} {value 2: R3 reaches 0.121 V}

expect_error pchb4_no_acknowledge {
    set record [read_wave $work/stage/wave.txt $stage_probes $stage_stop]
    dict set record values v(left_enable) [lmap value [dict get $record values v(left_enable)] {
        expr {$vdd}
    }]
    check_stage $record $vdd
} {value 0: Le moves "", not one fall and one rise}

expect_error pchb4_second_token {
    set record [read_wave $work/ring/wave.txt $ring_probes $ring_stop]
    set times [dict get $record times]
    set values {}
    foreach time $times value [dict get $record values v(c0)] {
        lappend values [expr {$time < 1.05e-9 ? $vdd : $value}]
    }
    dict set record values v(c0) $values
    check_ring $record $vdd
} {*v(c0) is 1.200 V at*not 0}
