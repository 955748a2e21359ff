# ----------------------------------------------------------------------------
# ripple_fit.tcl   worst ripple shift from three ripple phases
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] figures.tcl]

# Fits shift = c + a cos(phase) + b sin(phase) through three frames and
# returns the largest shift over every phase, |c| + sqrt(a^2 + b^2). Three
# frames alone can miss the peak by up to 19 %, the fit does not.
proc ripple_fit {phases shifts} {
    if {[llength $phases] != 3 || [llength $shifts] != 3} {
        error "three phases and three shifts are needed"
    }
    set pi [expr {acos(-1)}]
    set rows {}
    foreach phase $phases shift $shifts {
        set angle [expr {$phase * $pi / 180.0}]
        lappend rows [list 1.0 [expr {cos($angle)}] [expr {sin($angle)}] $shift]
    }

    # Gauss-Jordan elimination with partial pivoting
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row $column} {$row < 3} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $rows $pivot $column]) < 1e-9} {
            error "the ripple phases $phases do not fix a sine"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        set lead [lindex $rows $column $column]
        set scaled {}
        foreach value [lindex $rows $column] {
            lappend scaled [expr {$value / $lead}]
        }
        lset rows $column $scaled
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $column} continue
            set factor [lindex $rows $row $column]
            set reduced {}
            foreach value [lindex $rows $row] base $scaled {
                lappend reduced [expr {$value - $factor * $base}]
            }
            lset rows $row $reduced
        }
    }
    set c [lindex $rows 0 3]
    set a [lindex $rows 1 3]
    set b [lindex $rows 2 3]
    set amplitude [expr {hypot($a, $b)}]
    return [list [expr {abs($c) + $amplitude}] $c $amplitude]
}

if {[info script] eq $::argv0} {
    if {[catch {
        set names {ripple_phase1_deg ripple_phase2_deg ripple_phase3_deg shift1_ut shift2_ut shift3_ut}
        set figures [read_figures [log_path $argv] $names]
        set phases {}
        set shifts {}
        foreach index {1 2 3} {
            lappend phases [dict get $figures ripple_phase${index}_deg]
            lappend shifts [dict get $figures shift${index}_ut]
        }
        lassign [ripple_fit $phases $shifts] worst constant amplitude
        puts [format "shift_dc_ut = %.6g" $constant]
        puts [format "shift_amplitude_ut = %.6g" $amplitude]
        puts [format "shift_ut = %.6g" $worst]
    } message]} {
        puts stderr "ripple_fit: $message"
        exit 1
    }
}
