# pulse-rack tap cells for ORFS: the in-row tap pitch comes from tech/row.toml ([tap]
# tap_pitch).  OpenROAD's tapcell is a checkerboard (taps every 2 x distance in a row,
# neighbouring rows shifted by distance), so distance = pitch / 2.  The tap cell also
# closes every row (endcap), so no p-diffusion sits at an open nwell end (diff/tap.8).
source [file join [file dirname [info script]] row.tcl]

set pitch [pulse_rack_row_value tap tap_pitch]
if {[info exists ::env(PULSE_RACK_TAP_PITCH)] && $::env(PULSE_RACK_TAP_PITCH) ne ""} {
    set pitch $::env(PULSE_RACK_TAP_PITCH)
}
tapcell -distance [expr {$pitch / 2.0}] \
    -tapcell_master $::env(TAP_CELL_NAME) -endcap_master $::env(TAP_CELL_NAME)
