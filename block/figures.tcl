set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root block block.tcl]

# CELL SIZES
proc lef_size {path} {
    set text [block::read_file $path LEF]
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "$path gives no SIZE"
    }
    return [list $width $height]
}

# DEF READING
proc die_size {text units} {
    if {![regexp {\n\s*DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;} $text -> x1 y1 x2 y2]} {
        error "no DIEAREA"
    }
    return [list [expr {($x2 - $x1) / double($units)}] [expr {($y2 - $y1) / double($units)}]]
}

# The core is the bounding box of the rows.
proc core_size {text units site_widths height_of} {
    set rows [regexp -all -inline {\n\s*ROW\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+0\s*;} $text]
    if {[llength $rows] == 0} {
        error "no ROW"
    }
    set xmin ""
    foreach {-> site x y count step} $rows {
        if {![dict exists $site_widths $site]} {
            error "row site $site is not known"
        }
        set x2 [expr {$x + $count * $step}]
        set y2 [expr {$y + [dict get $height_of $site] * $units}]
        if {$xmin eq ""} {
            lassign [list $x $y $x2 $y2] xmin ymin xmax ymax
        }
        set xmin [expr {min($xmin, $x)}]
        set ymin [expr {min($ymin, $y)}]
        set xmax [expr {max($xmax, $x2)}]
        set ymax [expr {max($ymax, $y2)}]
    }
    return [list [expr {($xmax - $xmin) / double($units)}] [expr {($ymax - $ymin) / double($units)}] [expr {[llength $rows] / 6}]]
}

# Signal wiring by layer. Each routed path is read point by point; a path
# that goes on after a via would change layer, which this reader does not
# follow, so it stops there instead of counting on the wrong layer.
proc wire_lengths {text units} {
    set body [block::def_section $text NETS]
    set lengths [dict create]
    foreach entry [split $body ";"] {
        set entry [string trim $entry]
        if {$entry eq ""} {
            continue
        }
        if {![regexp {^-\s+(\S+)} $entry -> net]} {
            error "cannot read net \"[string range $entry 0 60]\""
        }
        set routed [string first "+ ROUTED" $entry]
        if {$routed < 0} {
            continue
        }
        set wiring [string range $entry [expr {$routed + 8}] end]
        regsub {\+ USE \S+} $wiring "" wiring
        regsub -all {\s+NEW\s+} $wiring "\x01" wiring
        foreach path [split $wiring "\x01"] {
            set path [string trim $path]
            set words [regexp -all -inline {\(\s*[^)]*\)|\S+} $path]
            set layer [lindex $words 0]
            if {![regexp {^[A-Za-z]\w*$} $layer]} {
                error "net $net: cannot read path \"$path\""
            }
            set previous ""
            set after_via 0
            for {set i 1} {$i < [llength $words]} {incr i} {
                set word [lindex $words $i]
                if {[string index $word 0] eq "("} {
                    set coordinates [string trim $word "() "]
                    if {[llength $coordinates] < 2 || [llength $coordinates] > 3} {
                        error "net $net: cannot read point $word"
                    }
                    if {$after_via} {
                        error "net $net: path on $layer goes on after a via"
                    }
                    lassign $coordinates x y
                    if {$previous ne ""} {
                        lassign $previous px py
                        if {$x eq "*"} {set x $px}
                        if {$y eq "*"} {set y $py}
                    }
                    foreach value [list $x $y] {
                        if {![string is integer -strict $value]} {
                            error "net $net: cannot read point $word"
                        }
                    }
                    if {$previous ne ""} {
                        dict incr lengths $layer [expr {abs($x - $px) + abs($y - $py)}]
                    }
                    set previous [list $x $y]
                } elseif {$word eq "RECT"} {
                    incr i
                    if {[string index [lindex $words $i] 0] ne "("} {
                        error "net $net: RECT without its box"
                    }
                } elseif {[regexp {^[A-Za-z]\w*$} $word]} {
                    set after_via 1
                } else {
                    error "net $net: cannot read \"$word\""
                }
            }
        }
    }
    dict for {layer length} $lengths {
        dict set lengths $layer [expr {$length / double($units)}]
    }
    return $lengths
}

# FIGURES
proc block_figures {def_path lef_dir site_lef} {
    set text [block::read_file $def_path DEF]
    if {![regexp {\n\s*END DESIGN} $text]} {
        error "$def_path is cut off (no END DESIGN)"
    }
    if {![regexp {\n\s*DESIGN\s+(\S+)\s*;} $text -> design] ||
        ![regexp {\n\s*UNITS DISTANCE MICRONS\s+(\d+)\s*;} $text -> units]} {
        error "$def_path has no DESIGN or UNITS"
    }
    set site_text [block::read_file $site_lef "site LEF"]
    set site_widths [dict create]
    set height_of [dict create]
    foreach {-> site width height} [regexp -all -inline {SITE\s+(\S+)\s.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $site_text] {
        dict set site_widths $site $width
        dict set height_of $site $height
    }

    set figures [dict create design $design]
    if {[catch {
        dict set figures die [die_size $text $units]
        dict set figures core [core_size $text $units $site_widths $height_of]
        dict set figures wire [wire_lengths $text $units]
    } message]} {
        error "$def_path: $message"
    }

    set counts [dict create]
    set areas [dict create]
    foreach component [block::def_components $def_path] {
        set master [lindex $component 1]
        if {![dict exists $areas $master]} {
            lassign [lef_size [file join $lef_dir $master.lef]] width height
            dict set areas $master [expr {$width * $height}]
        }
        dict incr counts $master
    }
    dict set figures counts $counts
    dict set figures areas $areas
    return $figures
}

proc kind {master} {
    if {[string match rodup_fill_* $master]} {
        return fill
    }
    if {[string match rodup_tap_* $master]} {
        return tap
    }
    return logic
}

# RST
proc format_table {header rows} {
    set widths {}
    foreach column $header {
        lappend widths [string length $column]
    }
    foreach row $rows {
        set i 0
        foreach value $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $value])}]
            incr i
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [list $header {} {*}$rows] {
        if {$row eq ""} {
            lappend lines $rule
            continue
        }
        set cells {}
        set i 0
        foreach value $row {
            lappend cells [format %-*s [lindex $widths $i] $value]
            incr i
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc write_rst {figures path command date version} {
    lassign [dict get $figures die] die_width die_height
    lassign [dict get $figures core] core_width core_height rows
    set core_area [expr {$core_width * $core_height}]
    set placed [dict create logic 0.0 tap 0.0 fill 0.0]
    set cell_rows {}
    dict for {master count} [dict get $figures counts] {
        set area [expr {$count * [dict get $figures areas $master]}]
        dict set placed [kind $master] [expr {[dict get $placed [kind $master]] + $area}]
        lappend cell_rows [list $master $count [format %.2f $area]]
    }
    set cell_rows [lsort -index 0 $cell_rows]

    set total 0.0
    set wire_rows {}
    foreach layer [lsort [dict keys [dict get $figures wire]]] {
        set length [dict get $figures wire $layer]
        set total [expr {$total + $length}]
        lappend wire_rows [list $layer [format %.2f $length]]
    }
    lappend wire_rows [list total [format %.2f $total]]

    set lines {}
    lappend lines ".. Generated by block/figures.tcl from the routed DEF of [dict get $figures design]; do not edit."
    lappend lines ""
    lappend lines [format_table {item value} [list \
        [list die "[format %.2f $die_width] um by [format %.2f $die_height] um"] \
        [list core "[format %.2f $core_width] um by [format %.2f $core_height] um, $rows rows"] \
        [list "core area" "[format %.2f $core_area] um2"] \
        [list "utilisation, logic cells" "[format %.1f [expr {100 * [dict get $placed logic] / $core_area}]] %"] \
        [list "utilisation, with end caps" "[format %.1f [expr {100 * ([dict get $placed logic] + [dict get $placed tap]) / $core_area}]] %"] \
        [list "core covered, with fill" "[format %.1f [expr {100 * ([dict get $placed logic] + [dict get $placed tap] + [dict get $placed fill]) / $core_area}]] %"] \
    ]]
    lappend lines ""
    lappend lines [format_table {cell instances "area (um2)"} $cell_rows]
    lappend lines ""
    lappend lines [format_table {layer "signal wire (um)"} $wire_rows]
    lappend lines ""
    lappend lines "The figures come from \`$command\` run on $date with $version."

    set partial $path.partial
    set channel [open $partial w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $partial $path
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh block/figures.tcl DEF LEF_DIR SITE_LEF OUTPUT COMMAND"
        exit 1
    }
    lassign $argv def_path lef_dir site_lef output command
    if {[catch {
        set figures [block_figures $def_path $lef_dir $site_lef]
        set version "OpenROAD [string trim [lindex [split [exec openroad -version] \n] 0]]"
        write_rst $figures $output $command [clock format [clock seconds] -format %Y-%m-%d] $version
    } message]} {
        puts stderr "figures: $message"
        exit 1
    }
}
