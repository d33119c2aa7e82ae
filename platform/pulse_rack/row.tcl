# pulse-rack: read one number of tech/row.toml (the row template) from Tcl:
#   pulse_rack_row_value tap tap_pitch
# $::env(PULSE_RACK_ROOT) is the repository (set by config.mk).
proc pulse_rack_row_value {section key} {
    set f [open $::env(PULSE_RACK_ROOT)/tech/row.toml]
    set text [read $f]
    close $f
    set in 0
    foreach line [split $text "\n"] {
        if {[regexp {^\s*\[(\w+)\]} $line -> s]} { set in [expr {$s eq $section}]; continue }
        if {$in && [regexp "^\\s*$key\\s*=\\s*(\[0-9.eE+-\]+)" $line -> v]} { return $v }
    }
    error "tech/row.toml: no $section.$key"
}
