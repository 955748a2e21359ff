# ----------------------------------------------------------------------------
# figures.tcl   read "name = number" figures from an ngspice log
# ----------------------------------------------------------------------------

# Returns a dict of the named figures, the last value of each. A name that is
# missing or whose value is not a number is an error, never a zero.
proc read_figures {path names} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {$name in $names} {
                dict set found $name $value
            }
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name is missing from $path"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "figure $name is not a number: $value"
        }
    }
    return $found
}

# The log that a post script reads: the sign-off run's folder, or an argument.
proc log_path {argv} {
    if {[llength $argv] > 0} {
        return [lindex $argv 0]
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "no log named and SIGNOFF_DIR unset"
    }
    return [file join $::env(SIGNOFF_DIR) run.log]
}
