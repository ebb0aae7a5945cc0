source char/deck.tcl
source spice/ngspice.tcl

set work [file normalize build/tests/ddpchb]
file delete -force $work
file mkdir $work

# signoff's logic check needs the cell's layout, which is placed but not yet
# routed, so these runs compare the schematic of rodup_ddpchb_1 with its
# Verilog model at the typical and slow corners. Vectors give one bit for each pair, both copies alike, unless a
# copy is named.
set inputs {L0a L1a L0b L1b Rea Reb RNa RNb}
set outputs {Lea Leb R0a R1a R0b R1b}
set settle 4e-9
set band 0.2                     ;# decided levels, fraction of VDD from a rail

# Handshakes of both values, one reset copy low with a token held, a token
# on one copy of L0 only, and a reset of both copies with a token inside
set steps {
    {RN 0 L0 0 L1 0 Re 1}
    {RN 1 L0 0 L1 0 Re 1}
    {RN 1 L0 1 L1 0 Re 1}
    {RN 1 L0 1 L1 0 Re 1 RNa 0}
    {RN 1 L0 1 L1 0 Re 1 RNb 0}
    {RN 1 L0 1 L1 0 Re 0}
    {RN 1 L0 0 L1 0 Re 0}
    {RN 1 L0 0 L1 0 Re 1}
    {RN 1 L0 0 L1 1 Re 1}
    {RN 1 L0 0 L1 0 Re 1}
    {RN 1 L0 0 L1 0 Re 0}
    {RN 1 L0 0 L1 0 Re 1}
    {RN 1 L0 0 L1 0 Re 1 L0a 1}
    {RN 1 L0 1 L1 0 Re 1}
    {RN 0 L0 1 L1 0 Re 1}
    {RN 0 L0 0 L1 0 Re 1}
}

proc vectors {steps} {
    set result {}
    foreach step $steps {
        set vector {}
        foreach pair {L0 L1 Re RN} {
            dict set vector ${pair}a [dict get $step $pair]
            dict set vector ${pair}b [dict get $step $pair]
        }
        dict for {port value} $step {
            if {$port ni {L0 L1 Re RN}} {
                dict set vector $port $value
            }
        }
        lappend result $vector
    }
    return $result
}

# VERILOG MODEL
proc model_levels {verilog vectors dir} {
    global inputs outputs settle
    file mkdir $dir
    set step [format %g [expr {$settle * 1e9}]]
    set lines [list "`timescale 1ns/1ps" "module bench;"]
    lappend lines "    reg [join $inputs {, }];" "    wire [join $outputs {, }];"
    set pins [lmap port [concat $inputs $outputs] {string cat .$port ($port)}]
    lappend lines "    rodup_ddpchb_1 dut ([join $pins {, }]);" "    initial begin"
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

proc transistor_levels {netlist corner vectors dir} {
    global inputs outputs settle
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    file mkdir $dir
    set vdd [dict get $corner vdd]
    set count [llength $vectors]
    set ports [char::subckt_ports $netlist rodup_ddpchb_1]
    set lines [list "rodup_ddpchb_1 against its Verilog model at [dict get $corner name]" \
        [char::model_header $corner] ".include $netlist" \
        "vvdd vdd 0 $vdd" "vvss vss 0 0" "xdut $ports rodup_ddpchb_1"]
    foreach port $inputs {
        set points [char::pwl_points $vectors $port $vdd $settle 0 $count]
        lappend lines "v[string tolower $port] [string tolower $port] 0 pwl($points)"
    }
    foreach port $outputs {
        lappend lines "c[string tolower $port] [string tolower $port] 0 5f"
    }
    set probes [lmap port $outputs {spice::voltage_probe $port}]
    lappend lines ".option method=gear reltol=1e-4" \
        {*}[spice::control_head [spice::osdi_folder [char::kit_folder]]] \
        "set wr_singlescale" "set wr_vecnames" \
        "tran 10p [expr {$count * $settle}] 0 10p" \
        "wrdata $dir/wave.txt $probes" quit .endc .end
    spice::simulate $dir/deck.cir [join $lines \n]\n
    return [sampled_levels $dir/wave.txt [lmap port $outputs {string cat v( [string tolower $port] )}] $count $vdd]
}

# Each output at the end of each step, as 0 or 1 within the band of a rail
proc sampled_levels {path probes count vdd} {
    global outputs settle band
    set waves [spice::read_waves $path $probes [expr {$count * $settle}]]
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

# TYPICAL AND SLOW CORNERS
foreach name {tt ss} {
    test ddpchb_1_model_$name {
        set model [model_levels [file normalize cells/rodup_ddpchb_1/rodup_ddpchb_1.v] [vectors $steps] $work/model]
        set measured [transistor_levels [file normalize cells/rodup_ddpchb_1/rodup_ddpchb_1.spice] \
            [corner_named $name] [vectors $steps] $work/$name]
        compare_levels $model $measured
    }
}

# The token passes only once both copies of L0 are high, and one reset copy
# low leaves it in place
test ddpchb_1_model_copies {
    set model [model_levels [file normalize cells/rodup_ddpchb_1/rodup_ddpchb_1.v] [vectors $steps] $work/copies]
    foreach k {2 3 4 13} wanted {
        {Lea 0 Leb 0 R0a 1 R1a 0 R0b 1 R1b 0}
        {Lea 0 Leb 0 R0a 1 R1a 0 R0b 1 R1b 0}
        {Lea 0 Leb 0 R0a 1 R1a 0 R0b 1 R1b 0}
        {Lea 0 Leb 0 R0a 1 R1a 0 R0b 1 R1b 0}
    } {
        assert_equal [lindex $model $k] $wanted
    }
    assert_equal [lindex $model 12] {Lea 1 Leb 1 R0a 0 R1a 0 R0b 0 R1b 0}
}

# BAD INPUTS
expect_error ddpchb_model_mismatch {
    compare_levels {{Lea 1 R0a 0} {Lea 0 R0a 1}} {{Lea 1 R0a 0} {Lea 0 R0a 0}}
} {step 1: R0a is 0, model 1}

expect_error ddpchb_model_garbled {
    read_model_output "step 0 1 1 0 0 0\n" 1
} {*has 5 outputs, not 6}

expect_error ddpchb_model_unknown {
    read_model_output "step 0 1 1 0 x 0 0\n" 1
} {model gives R1a = x at 0}

expect_error ddpchb_missing_netlist {
    transistor_levels [file normalize tests/cases/pchb/absent.spice] [corner_named tt] [vectors $steps] $work/absent
} {no netlist *absent.spice}
