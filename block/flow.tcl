set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout template.tcl]
source [file join $root block block.tcl]

# SETTINGS
proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set name     [setting BLOCK ddjoin]
set netlist  [setting BLOCK_NETLIST [file join $root block $name.v]]
set lef_dir  [setting BLOCK_LEF [file join $root build lef]]
set out      [setting BLOCK_OUT [file join $root build block]]
set work     [file join $out $name.work]
set tech_lef [file join [setting PDK_ROOT /opt/pdk] ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set site_lef [file join $root lef rodup_site.lef]
set liberty  [file join $root lib rodup_typ_1p20V_25C.lib]

set utilisation 0.50
set margin_sites 10          ;# die edge to core, left and right
set margin_rows 1            ;# die edge to core, bottom and top
set strap_width 1.00
set strap_pitch 12.48
set strap_offset 2.40
set seed 1

set tap rodup_tap_1
set fills {}
foreach size $block::fill_sizes {
    lappend fills rodup_fill_$size
}

# Results of an earlier run go first, so that a failure leaves none behind
block::clear $out $name {odb def gds png rst}
file delete -force $work
file mkdir $work
set_thread_count 1

# READ
set instances [block::netlist_instances $netlist]
read_liberty $liberty
set liberty_cells {}
foreach cell [get_lib_cells *] {
    lappend liberty_cells [get_name $cell]
}
set netlist_cells {}
foreach instance $instances {
    lappend netlist_cells [lindex $instance 1]
}
block::check_cells $netlist_cells [list $tap {*}$fills] $lef_dir $liberty_cells

read_lef $tech_lef
read_lef $site_lef
foreach path [lsort [glob -directory $lef_dir rodup_*.lef]] {
    read_lef $path
}
read_verilog $netlist
link_design $name

set db [ord::get_db]
set chip [$db getChip]
set top [$chip getBlock]

# CONNECTIONS
# Every input must hear a driver and every output must reach a load or a
# pin; an input left open or tied off only to please the router is an error.
proc net_ends {net} {
    set drivers 0
    set loads 0
    foreach iterm [$net getITerms] {
        switch [$iterm getIoType] {
            OUTPUT {incr drivers}
            INPUT {incr loads}
            INOUT {incr drivers; incr loads}
        }
    }
    foreach bterm [$net getBTerms] {
        switch [$bterm getIoType] {
            INPUT {incr drivers}
            OUTPUT {incr loads}
            INOUT {incr drivers; incr loads}
        }
    }
    return [list $drivers $loads]
}

set faults {}
foreach inst [$top getInsts] {
    foreach iterm [$inst getITerms] {
        set mterm [$iterm getMTerm]
        if {[$mterm getSigType] ne "SIGNAL"} {
            continue
        }
        set pin "[$inst getName]/[$mterm getName]"
        set net [$iterm getNet]
        if {$net eq "NULL"} {
            lappend faults "$pin is not connected"
            continue
        }
        lassign [net_ends $net] drivers loads
        if {[$iterm getIoType] eq "INPUT" && $drivers == 0} {
            lappend faults "$pin is on net [$net getName], which nothing drives"
        }
        if {[$iterm getIoType] eq "OUTPUT" && $loads == 0} {
            lappend faults "$pin drives net [$net getName], which nothing reads"
        }
    }
}
if {[llength $faults] > 0} {
    error "netlist $netlist: [join $faults {; }]"
}

# FLOORPLAN
# The core origin sits on the site grid and on whole rows, so that the
# template's tracks line up with every cell in the block.
set dbu [$top getDbUnitsPerMicron]
set logic_area 0.0
foreach inst [$top getInsts] {
    set master [$inst getMaster]
    set logic_area [expr {$logic_area + [$master getWidth] * [$master getHeight] / double($dbu * $dbu)}]
}
set tap_sites [expr {int(round([[$db findMaster $tap] getWidth] / ($rodup::site * $dbu)))}]
set core_target [expr {$logic_area / $utilisation}]
set rows [expr {max(1, int(round(sqrt($core_target) / $rodup::height)))}]
set sites [expr {int(ceil($core_target / ($rows * $rodup::height) / $rodup::site))}]
set widest 0
foreach inst [$top getInsts] {
    set widest [expr {max($widest, [[$inst getMaster] getWidth])}]
}
set sites [expr {max($sites, int(ceil($widest / ($rodup::site * $dbu))) + 2 * $tap_sites)}]

set core_x [expr {$margin_sites * $rodup::site}]
set core_y [expr {$margin_rows * $rodup::height}]
set core_width [expr {$sites * $rodup::site}]
set core_height [expr {$rows * $rodup::height}]
set die_width [expr {$core_width + 2 * $core_x}]
set die_height [expr {$core_height + 2 * $core_y}]
initialize_floorplan -site rodup_core \
    -die_area [list 0 0 $die_width $die_height] \
    -core_area [list $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]]

# TRACKS
make_tracks Metal1 -x_offset $rodup::metal2_offset -x_pitch $rodup::metal2_pitch -y_offset 0 -y_pitch $rodup::track
make_tracks Metal2 -x_offset $rodup::metal2_offset -x_pitch $rodup::metal2_pitch -y_offset 0 -y_pitch $rodup::track
make_tracks Metal3
make_tracks Metal4

# TAPS
tapcell -endcap_master $tap -endcap_prefix endcap_

# One fixed fill of each size at the right end of the top row, so that no
# size can drop out however the gaps fall.
set top_row {}
foreach row [$top getRows] {
    if {$top_row eq "" || [[$row getBBox] yMin] > [[$top_row getBBox] yMin]} {
        set top_row $row
    }
}
set x [expr {[[$top_row getBBox] xMax] - [[$db findMaster $tap] getWidth]}]
foreach size [lsort -integer -decreasing $block::fill_sizes] {
    set master [$db findMaster rodup_fill_$size]
    set x [expr {$x - [$master getWidth]}]
    set inst [odb::dbInst_create $top $master fixed_fill_$size]
    $inst setOrient [$top_row getOrient]
    $inst setLocation $x [[$top_row getBBox] yMin]
    $inst setPlacementStatus FIRM
}

# POWER
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width $rodup::rail -followpins
add_pdn_stripe -grid core -layer Metal4 -width $strap_width -pitch $strap_pitch -offset $strap_offset -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# PLACE
# Not timing-driven: the netlist is made of handshake loops.
global_placement -skip_io
place_pins -hor_layers Metal3 -ver_layers Metal4
global_placement
detailed_placement
check_placement -verbose

# FILL
filler_placement $fills
write_def [file join $work placed.def]
block::check_fill [file join $work placed.def]

# ROUTE
set_routing_layers -signal Metal1-Metal4
global_route
detailed_route -output_drc [file join $work route_drc.rpt] -or_seed $seed -verbose 1
block::check_routing [file join $work route_drc.rpt]

# WRITE
write_db [file join $work $name.odb]
write_def [file join $work $name.def]
block::promote $work $out $name {odb def}
