# pulse-rack: wire and via RC for OpenROAD's estimate_parasitics, computed at run time from
# the technology LEF (the kit's sky130hd tech LEF with our SITE, written into the build dir):
#   routing layer: R = RPERSQ / WIDTH, C = CPERSQDIST * WIDTH + 2 * EDGECAPACITANCE (per um)
#   cut layer:     R = RESISTANCE (per cut)
# Units given to set_layer_rc: kOhm and pF (our Liberty's units: 1kohm, 1pf).
# Plain LEF numbers, no correlation to a field solver: coupling to neighbours is not in them.
# Used by blocks/flow.tcl and by ORFS (SET_RC_TCL); the LEF is $::env(TECH_LEF).

proc pulse_rack_lef_rc {lef} {
    set f [open $lef]
    set layer ""
    set rc [dict create]
    while {[gets $f line] >= 0} {
        if {[regexp {^\s*LAYER\s+(\S+)\s*$} $line -> name]} {
            set layer $name
            dict set rc $layer [dict create]
        } elseif {$layer ne "" && [regexp {^\s*END\s+(\S+)} $line -> name] && $name eq $layer} {
            set layer ""
        } elseif {$layer ne ""} {
            foreach {key re} {
                type {^\s*TYPE\s+(\S+)\s*;}
                width {^\s*WIDTH\s+([0-9.eE+-]+)\s*;}
                rpersq {^\s*RESISTANCE\s+RPERSQ\s+([0-9.eE+-]+)}
                rcut {^\s*RESISTANCE\s+([0-9.eE+-]+)\s*;}
                cpersq {^\s*CAPACITANCE\s+CPERSQDIST\s+([0-9.eE+-]+)}
                edge {^\s*EDGECAPACITANCE\s+([0-9.eE+-]+)}
            } {
                if {[regexp $re $line -> v] && ![dict exists $rc $layer $key]} {
                    dict set rc $layer $key $v
                }
            }
        }
    }
    close $f
    return $rc
}

proc pulse_rack_set_rc {lef} {
    dict for {layer d} [pulse_rack_lef_rc $lef] {
        if {![dict exists $d type]} { continue }
        set type [dict get $d type]
        if {$type eq "ROUTING" && [dict exists $d rpersq] && [dict exists $d width]} {
            set w [dict get $d width]
            set r [expr {[dict get $d rpersq] / $w / 1000.0}]
            set c [expr {[dict get $d cpersq] * $w + 2.0 * [dict get $d edge]}]
            set_layer_rc -layer $layer -resistance $r -capacitance $c
            puts "setRC: $layer R [format %.4g $r] kOhm/um C [format %.4g $c] pF/um"
        } elseif {$type eq "CUT" && [dict exists $d rcut]} {
            set r [expr {[dict get $d rcut] / 1000.0}]
            set_layer_rc -via $layer -resistance $r
            puts "setRC: $layer R [format %.4g $r] kOhm/cut"
        }
    }
}

pulse_rack_set_rc $::env(TECH_LEF)
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met3
