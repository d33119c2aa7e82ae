# pulse-rack power grid for ORFS: met1 follow-pin rails of the row's rail width
# (tech/row.toml [row] rail_width), met4 and met5 straps.
source [file join [file dirname [info script]] row.tcl]
add_global_connection -net {VPWR} -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net {VGND} -pin_pattern {^(VGND|VNB)$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}
define_pdn_grid -name {grid} -voltage_domains {CORE}
add_pdn_stripe -grid {grid} -layer {met1} -width [pulse_rack_row_value row rail_width] -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.2} -pitch {27.6} -offset {13.8}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.6} -pitch {27.2} -offset {13.6}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
