# pulse-rack block flow: plain OpenROAD, driven by pulse_rack/openroad.py.
#
#   openroad -no_init -exit -threads N flow.tcl      (run in the work folder)
#
# Everything design- or library-specific comes from params.tcl, which the Python driver
# writes next to this script's outputs (die/core on the 0.46 x 0.34 grid, the tap pitch
# from tech/row.toml, cell names, layer choices).  Outputs in the work folder:
# final.def, final.odb, final.v (flat, with power pins), drt.rpt, antenna.rpt, and
# `METRIC key value` lines on stdout that the driver parses.
#
# Timing-driven steps need a Liberty.  With `set timing 0` (no Liberty yet) global placement
# is not timing driven and CTS, resizing and tie insertion are skipped; with `set timing 1`
# the driver has synthesised the netlist with Yosys against the Liberty and the `timing`
# blocks below run.

source params.tcl

proc metric {k v} { puts "METRIC $k $v" }
set ::t_last [clock milliseconds]
proc step_done {name} {
    set now [clock milliseconds]
    metric time_$name [format %.2f [expr {($now - $::t_last) / 1000.0}]]
    set ::t_last $now
}

# ---- design -------------------------------------------------------------------------
read_lef $tech_lef
read_lef $cell_lef
if {$timing} {
    read_liberty $liberty
}
read_verilog $netlist
link_design $top

# Power nets and top-level power ports (a structural netlist may not declare them).
set block [ord::get_db_block]
foreach {name type} {VPWR POWER VGND GROUND} {
    set net [$block findNet $name]
    if {$net == "NULL"} { set net [odb::dbNet_create $block $name] }
    $net setSpecial
    $net setSigType $type
    if {[$block findBTerm $name] == "NULL"} {
        set bt [odb::dbBTerm_create $net $name]
        $bt setIoType INOUT
        $bt setSigType $type
    }
}
add_global_connection -net VPWR -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net VGND -pin_pattern {^(VGND|VNB)$} -ground
global_connect
if {$timing} {
    read_sdc $sdc
}
step_done read

# ---- floorplan ----------------------------------------------------------------------
initialize_floorplan -site $site -die_area $die_area -core_area $core_area
make_tracks
tapcell -distance $tap_distance -tapcell_master $tap_cell
global_connect
if {$timing} {
    # tie cells for constant nets (needs the tie cell's Liberty function)
    insert_tiecells $tie_lo_pin
    insert_tiecells $tie_hi_pin
}
step_done floorplan

# ---- power grid ---------------------------------------------------------------------
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE
add_pdn_stripe -grid core -layer met1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer met4 -width $m4_width -pitch $m4_pitch -offset $m4_offset
add_pdn_stripe -grid core -layer met5 -width $m5_width -pitch $m5_pitch -offset $m5_offset -extend_to_boundary
add_pdn_connect -grid core -layers {met1 met4}
add_pdn_connect -grid core -layers {met4 met5}
pdngen
step_done pdn

# ---- pins and placement -------------------------------------------------------------
place_pins -hor_layers $pin_hor_layer -ver_layers $pin_ver_layer -min_distance 0.92
if {$padding > 0} {
    set_placement_padding -global -left $padding -right $padding
}
if {$timing} {
    global_placement -density $density -timing_driven
} else {
    global_placement -density $density
}
if {$timing} {
    # resizing and buffering (needs the Liberty and the SDC)
    estimate_parasitics -placement
    repair_design
}
detailed_placement
if {$timing} {
    clock_tree_synthesis -root_buf $cts_buf -buf_list $cts_buf_list
    set_propagated_clock [all_clocks]
    estimate_parasitics -placement
    repair_timing
    detailed_placement
}
optimize_mirroring
check_placement -verbose
step_done place

# ---- routing ------------------------------------------------------------------------
set_routing_layers -signal $route_bottom-$route_top
global_route -congestion_report_file groute_congestion.rpt
step_done global_route
detailed_route -output_drc drt.rpt -verbose 1
set drv [detailed_route_num_drvs]
metric drt_violations $drv
step_done detailed_route

# ---- fillers, antenna ---------------------------------------------------------------
set_placement_padding -global -left 0 -right 0
filler_placement $fill_cells
global_connect
check_placement
step_done filler

set ant [check_antennas -report_file antenna.rpt]
metric antenna_violations $ant
step_done antenna

# ---- numbers and outputs ------------------------------------------------------------
set die [$block getDieArea]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
metric die_w [expr {[$die dx] / double($dbu)}]
metric die_h [expr {[$die dy] / double($dbu)}]
metric core_w [expr {[$core dx] / double($dbu)}]
metric core_h [expr {[$core dy] / double($dbu)}]
set counts [dict create]
set std_area 0.0
set logic_area 0.0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    dict incr counts [$m getName]
    set a [expr {[$m getWidth] * [$m getHeight] / double($dbu) / double($dbu)}]
    set std_area [expr {$std_area + $a}]
    if {[lsearch -exact $fill_cells [$m getName]] < 0} {
        set logic_area [expr {$logic_area + $a}]
    }
}
dict for {k v} $counts { metric count_$k $v }
metric cell_area $logic_area
metric util [expr {$logic_area / ([$core dx] * [$core dy] / double($dbu) / double($dbu))}]

write_def final.def
write_db final.odb
write_verilog -include_pwr_gnd final.v
step_done write
puts FLOW_DONE
