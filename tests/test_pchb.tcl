source char/deck.tcl
source spice/ngspice.tcl

set cases [file normalize tests/cases/pchb]
set work [file normalize build/tests/pchb]
file delete -force $work
file mkdir $work

# signoff's logic check cannot run on a cell with a port named Le (its decks
# probe v(le), which ngspice reads as an operator), so these runs compare the
# extracted buffers with their Verilog models instead, at every corner.
set inputs {L0 L1 Re RN}
set outputs {Le R0 R1}
set settle 2e-9
set band 0.2                     ;# decided levels, fraction of VDD from a rail

# Handshakes of both values, an input that waits for Re, an input that goes
# neutral before the output is taken, and a reset with a token inside
set vectors {
    {RN 0 L0 0 L1 0 Re 1}
    {RN 1 L0 0 L1 0 Re 1}
    {RN 1 L0 1 L1 0 Re 1}
    {RN 1 L0 1 L1 0 Re 0}
    {RN 1 L0 0 L1 0 Re 0}
    {RN 1 L0 0 L1 0 Re 1}
    {RN 1 L0 0 L1 1 Re 1}
    {RN 1 L0 0 L1 0 Re 1}
    {RN 1 L0 0 L1 0 Re 0}
    {RN 1 L0 0 L1 0 Re 1}
    {RN 1 L0 0 L1 0 Re 0}
    {RN 1 L0 1 L1 0 Re 0}
    {RN 1 L0 1 L1 0 Re 1}
    {RN 0 L0 1 L1 0 Re 1}
    {RN 0 L0 0 L1 0 Re 1}
    {RN 1 L0 0 L1 0 Re 1}
}

# Port names in the bench: Le would read as the operator le in v(le)
proc bench_net {port} {
    return [expr {$port eq "Le" ? "ack" : [string tolower $port]}]
}

# VERILOG MODEL
proc model_levels {cell verilog vectors dir} {
    global inputs outputs settle
    file mkdir $dir
    set step [format %g [expr {$settle * 1e9}]]
    set lines [list "`timescale 1ns/1ps" "module bench;"]
    lappend lines "    reg [join $inputs {, }];" "    wire [join $outputs {, }];"
    set pins [lmap port [concat $inputs $outputs] {string cat .$port ($port)}]
    lappend lines "    $cell dut ([join $pins {, }]);" "    initial begin"
    set k 0
    foreach vector $vectors {
        foreach port $inputs {
            lappend lines "        $port = [dict get $vector $port];"
        }
        lappend lines "        #$step \$display(\"step $k[string repeat { %b} [llength $outputs]]\", [join $outputs {, }]);"
        incr k
    }
    lappend lines "        \$finish;" "    end" "endmodule"
    write_text $dir/bench.v [join $lines \n]\n

    if {[catch {exec iverilog -o $dir/bench.vvp $dir/bench.v $verilog 2>@1} message]} {
        error "iverilog failed on $verilog: $message"
    }
    return [read_model_output [exec vvp -n $dir/bench.vvp] [llength $vectors]]
}

proc read_model_output {text count} {
    global outputs
    set levels {}
    foreach line [split $text \n] {
        if {![string match "step *" $line]} {
            continue
        }
        set words [lrange $line 2 end]
        if {[llength $words] != [llength $outputs]} {
            error "model line \"$line\" has [llength $words] outputs, not [llength $outputs]"
        }
        set step {}
        foreach port $outputs word $words {
            if {$word ni {0 1}} {
                error "model gives $port = $word at [lindex $line 1]"
            }
            dict set step $port $word
        }
        lappend levels $step
    }
    if {[llength $levels] != $count} {
        error "model printed [llength $levels] steps, not $count"
    }
    return $levels
}

# TRANSISTORS
proc corner_named {name} {
    foreach corner [char::read_corners signoff/rodup.limits.toml] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "signoff/rodup.limits.toml gives no corner $name"
}

proc transistor_levels {cell netlist corner vectors dir} {
    global inputs outputs settle
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    file mkdir $dir
    set vdd [dict get $corner vdd]
    set count [llength $vectors]
    set ports [lmap port {L0 L1 Le R0 R1 Re RN} {bench_net $port}]
    set lines [list "$cell against its Verilog model at [dict get $corner name]" \
        [char::model_header $corner] ".include $netlist" \
        "vvdd vdd 0 $vdd" "vvss vss 0 0" "xdut $ports vdd vss $cell"]
    foreach port $inputs {
        set points [char::pwl_points $vectors $port $vdd $settle 0 $count]
        lappend lines "v[bench_net $port] [bench_net $port] 0 pwl($points)"
    }
    foreach port $outputs {
        lappend lines "c[bench_net $port] [bench_net $port] 0 5f"
    }
    set probes [lmap port $outputs {string cat v( [bench_net $port] )}]
    lappend lines ".option method=gear reltol=1e-4" \
        {*}[spice::control_head [spice::osdi_folder [char::kit_folder]]] \
        "set wr_singlescale" "set wr_vecnames" \
        "tran 10p [expr {$count * $settle}] 0 10p" \
        "wrdata $dir/wave.txt $probes" quit .endc .end
    spice::simulate $dir/deck.cir [join $lines \n]\n
    return [sampled_levels $dir/wave.txt $probes $count $vdd]
}

# Each output at the end of each step, as 0 or 1 within the band of a rail
proc sampled_levels {path probes count vdd} {
    global outputs settle band
    set stop [expr {$count * $settle}]
    set waves [spice::read_waves $path $probes $stop]
    set times [spice::column $waves time]
    set levels {}
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {($k + 1) * $settle - 0.05e-9}]
        set step {}
        foreach port $outputs probe $probes {
            set value [spice::value_at $times [spice::column $waves $probe] $time]
            if {$value >= (1 - $band) * $vdd} {
                dict set step $port 1
            } elseif {$value <= $band * $vdd} {
                dict set step $port 0
            } else {
                error "$port is [format %.3f $value] V at the end of step $k, between the rails"
            }
        }
        lappend levels $step
    }
    return $levels
}

proc compare_levels {model transistors} {
    set problems {}
    set k 0
    foreach expected $model measured $transistors {
        foreach port [dict keys $expected] {
            if {[dict get $expected $port] ne [dict get $measured $port]} {
                lappend problems "step $k: $port is [dict get $measured $port], model [dict get $expected $port]"
            }
        }
        incr k
    }
    if {[llength $problems] > 0} {
        error [join $problems \n]
    }
}

# EVERY CORNER
foreach cell {rodup_pchb_1 rodup_pchbt_1} {
    foreach name {tt ss sf fs} {
        test ${cell}_model_$name {
            set model [model_levels $cell [file normalize verilog/$cell.v] $vectors $work/$cell/model]
            set measured [transistor_levels $cell [file normalize build/extracted/$cell.spice] \
                [corner_named $name] $vectors $work/$cell/$name]
            compare_levels $model $measured
        }
    }
}

# The token buffer leaves reset with R0 high and Le low
test pchbt_1_reset_token {
    set model [model_levels rodup_pchbt_1 [file normalize verilog/rodup_pchbt_1.v] $vectors $work/token]
    assert_equal [lindex $model 0] {Le 0 R0 1 R1 0}
    assert_equal [lindex $model 1] {Le 0 R0 1 R1 0}
}

test pchb_1_reset_empty {
    set model [model_levels rodup_pchb_1 [file normalize verilog/rodup_pchb_1.v] $vectors $work/empty]
    assert_equal [lindex $model 0] {Le 1 R0 0 R1 0}
    assert_equal [lindex $model 2] {Le 0 R0 1 R1 0}
}

# BAD INPUTS
expect_error pchb_model_mismatch {
    compare_levels {{Le 1 R0 0 R1 0} {Le 0 R0 1 R1 0}} {{Le 1 R0 0 R1 0} {Le 0 R0 0 R1 0}}
} {step 1: R0 is 0, model 1}

expect_error pchb_model_unknown {
    read_model_output "step 0 1 x 0\n" 1
} {model gives R0 = x at 0}

expect_error pchb_model_short {
    read_model_output "step 0 1 0 0\n" 2
} {model printed 1 steps, not 2}

expect_error pchb_model_garbled {
    read_model_output "step 0 1 0\n" 1
} {*has 2 outputs, not 3}

expect_error pchb_missing_netlist {
    transistor_levels rodup_pchb_1 $cases/absent.spice [corner_named tt] $vectors $work/absent
} {no netlist *absent.spice}

expect_error pchb_missing_model {
    model_levels rodup_pchb_1 $cases/absent.v $vectors $work/no_model
} {iverilog failed on *absent.v*}

# A level just inside the band passes and one just past it stops the run
test pchb_level_inside_band {
    assert_equal [sampled_levels $cases/inside_band.txt {v(ack) v(r0) v(r1)} 1 1.2] {{Le 1 R0 0 R1 0}}
}

expect_error pchb_level_past_band {
    sampled_levels $cases/past_band.txt {v(ack) v(r0) v(r1)} 1 1.2
} {R0 is 0.241 V at the end of step 0, between the rails}

expect_error pchb_garbled_wave {
    sampled_levels $cases/garbled_wave.txt {v(ack) v(r0) v(r1)} 1 1.2
} {*garbled_wave.txt:3:*}
