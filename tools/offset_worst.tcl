# ----------------------------------------------------------------------------
# offset_worst.tcl   larger offset of the two spin directions
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] figures.tcl]

proc offset_worst {forward reverse} {
    if {abs($reverse) > abs($forward)} {
        return $reverse
    }
    return $forward
}

if {[info script] eq $::argv0} {
    if {[catch {
        set figures [read_figures [log_path $argv] {offset_fwd_ut offset_rev_ut}]
        set worst [offset_worst [dict get $figures offset_fwd_ut] [dict get $figures offset_rev_ut]]
        puts [format "offset_ut = %.6g" $worst]
    } message]} {
        puts stderr "offset_worst: $message"
        exit 1
    }
}
