# ----------------------------------------------------------------------------
# run_tests.tcl   the project's own tests, closing on a count line
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools offset_worst.tcl]
source [file join $root tools ripple_fit.tcl]

set passed 0
set failed 0

proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
        puts "pass  $name"
    } else {
        incr ::failed
        puts "FAIL  $name"
    }
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Runs a tool as CI would and returns {exit-code output}.
proc run_tool {script log} {
    set status [catch {exec tclsh [file join $::root tools $script] $log 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        return [list $code $output]
    }
    return [list 0 $output]
}

# ripple fit, known answers
set pi [expr {acos(-1)}]
proc sampled {constant amplitude theta phases} {
    set shifts {}
    foreach phase $phases {
        lappend shifts [expr {$constant + $amplitude * cos(($phase + $theta) * $::pi / 180.0)}]
    }
    return $shifts
}
set phases {0 288 216}
lassign [ripple_fit $phases [sampled 10 100 30 $phases]] worst constant amplitude
check "ripple fit: constant and amplitude" {[near $worst 110 1e-6] && [near $constant 10 1e-6] && [near $amplitude 100 1e-6]}
lassign [ripple_fit $phases [sampled -20 50 -75 $phases]] worst
check "ripple fit: negative constant adds in magnitude" {[near $worst 70 1e-6]}
set shifts [sampled 0 120 -72 $phases]
set largest 0
foreach shift $shifts { set largest [expr {max($largest, abs($shift))}] }
lassign [ripple_fit $phases $shifts] worst
check "ripple fit: peak between samples, 120 not [format %.0f $largest]" {[near $worst 120 1e-6] && $largest < 100}
check "ripple fit: equal phases fail" {[catch {ripple_fit {0 0 216} {1 2 3}}]}
check "ripple fit: two points fail" {[catch {ripple_fit {0 288} {1 2}}]}

# offset, larger magnitude with its sign, both orders
check "offset: reverse larger" {[offset_worst -150 300] == 300}
check "offset: forward larger" {[offset_worst 300 -150] == 300}
check "offset: negative kept, forward" {[offset_worst -250 100] == -250}
check "offset: negative kept, reverse" {[offset_worst 100 -250] == -250}

# post scripts on logs
foreach name {offset_good offset_garbled offset_missing ripple_good ripple_missing} {
    check "case $name.log is present" {[file readable [file join $here cases $name.log]]}
}
lassign [run_tool offset_worst.tcl [file join $here cases offset_good.log]] code output
check "offset script: good log" {$code == 0 && [string match "offset_ut = 300" [string trim $output]]}
lassign [run_tool offset_worst.tcl [file join $here cases offset_garbled.log]] code output
check "offset script: garbled value fails" {$code != 0}
lassign [run_tool offset_worst.tcl [file join $here cases offset_missing.log]] code output
check "offset script: missing figure fails" {$code != 0}
lassign [run_tool offset_worst.tcl [file join $here cases no_such.log]] code output
check "offset script: missing log fails" {$code != 0}
lassign [run_tool ripple_fit.tcl [file join $here cases ripple_good.log]] code output
check "ripple script: good log" {$code == 0 && [regexp {shift_ut = ([-0-9.e+]+)} $output -> value] && [near $value 110 1e-4]}
lassign [run_tool ripple_fit.tcl [file join $here cases ripple_missing.log]] code output
check "ripple script: missing shift fails" {$code != 0}

# plate model against the hand calculation
set deck [file join $here plate plate_model.sp]
set work [file join $root build tests plate]
file mkdir $work
file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $work
set status [catch {exec sh -c "cd [list $work] && PDK=ihp-sg13g2 ngspice -b [list $deck] > plate.log 2>&1"}]
set log [file join $work plate.log]
check "plate deck runs" {$status == 0}
if {[catch {read_figures $log {s_i_pct_per_t g_plate_us g_twin_us dr_fs_ohm ioff_na twin_hall_na twin_offset_na}} figures]} {
    puts "      $figures"
    set figures [dict create s_i_pct_per_t 0 g_plate_us 0 g_twin_us 0 dr_fs_ohm 0 ioff_na 0 twin_hall_na 0 twin_offset_na 0]
    incr failed
}
set rs 18e3
set rd 8e3
set ib 36e-6
set ioff 5.4e-9
set g [expr {1.0 / $rs}]
set gd [expr {1.0 / $rd}]
set twin [expr {1e6 * (3.0 / $rs + 1.0 / $rd)}]
set x [expr {($ib * $g - $ioff * ($g + 2 * $gd)) / ($ib + $ioff)}]
set dr [expr {1.0 / $x - $rs}]
check "plate: S_I 1.5 %/T in the current mode" {[near [dict get $figures s_i_pct_per_t] 1.5 0.01]}
check "plate: twin port conductance 3/R_S + 1/R_D" {[near [dict get $figures g_twin_us] $twin 0.01]}
check "plate: one plate half of it" {[near [dict get $figures g_plate_us] [expr {$twin / 2}] 0.01]}
check "plate: full-scale dR [format %.2f $dr] ohm" {[near [dict get $figures dr_fs_ohm] $dr 0.01]}
check "plate: offset current 5.4 nA at that dR" {[near [dict get $figures ioff_na] 5.4 0.01]}
check "twin, phase 1: Hall currents add to 10.8 nA" {[near [expr {abs([dict get $figures twin_hall_na])}] 10.8 0.01]}
check "twin, phase 1: offsets on side 2-3 add to full scale" {[near [expr {abs([dict get $figures twin_offset_na])}] 10.8 0.01]}

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
