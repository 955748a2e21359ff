# ----------------------------------------------------------------------------
# run_tests.tcl   the project's own tests, closing on a count line
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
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

# post scripts on logs
foreach name {ripple_good ripple_missing} {
    check "case $name.log is present" {[file readable [file join $here cases $name.log]]}
}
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
set names {s_i_pct_per_t g_bias_us g_plate_us g_twin_us c_well_ff c_well_bias_ff dr_fs_ohm ioff_na
           twin_hall_na twin_offset_na hall_ph1_na hall_ph2_na hall_ph3_na hall_ph4_na
           off_ph1_na off_ph2_na off_ph3_na off_ph4_na off_sum_na roff_ohm}
if {[catch {read_figures $log $names} figures]} {
    puts "      $figures"
    set figures [dict create]
    foreach name $names { dict set figures $name 0 }
    incr failed
}
set rs 18e3
set rd 8e3
set ib 36e-6
set ioff 5.4e-9
set g [expr {1.0 / $rs}]
set gd [expr {1.0 / $rd}]

# eight-resistor network
# With the bias pair tied, its two arms meet the center at the same potential,
# so the sense port sees 3/(2 R_S) + 1/(2 R_D) as with the diagonals before.
set bias [expr {1e6 * (2.0 / $rs + 1.0 / $rd)}]
set twin [expr {1e6 * (3.0 / $rs + 1.0 / $rd)}]
set x [expr {($ib * $g - $ioff * ($g + $gd)) / ($ib + $ioff)}]
set dr [expr {1.0 / $x - $rs}]
check "plate: S_I 1.5 %/T in the current mode" {[near [dict get $figures s_i_pct_per_t] 1.5 0.01]}
check "plate: bias port conductance 2/R_S + 1/R_D" {[near [dict get $figures g_bias_us] $bias 0.01]}
check "plate: twin port conductance 3/R_S + 1/R_D" {[near [dict get $figures g_twin_us] $twin 0.01]}
check "plate: one plate half of it" {[near [dict get $figures g_plate_us] [expr {$twin / 2}] 0.01]}
check "plate: full-scale dR [format %.2f $dr] ohm" {[near [dict get $figures dr_fs_ohm] $dr 0.01]}
check "plate: offset current 5.4 nA at that dR" {[near [dict get $figures ioff_na] 5.4 0.01]}
check "twin, phase 1: Hall currents add to 10.8 nA" {[near [expr {abs([dict get $figures twin_hall_na])}] 10.8 0.01]}
check "twin, phase 1: offsets on side 2-3 add to full scale" {[near [expr {abs([dict get $figures twin_offset_na])}] 10.8 0.01]}

# well junction
# Kit data of the well junction (doutcaparea_mod) on a cross of two 40 um x 16 um bars.
proc well_ff {v} {
    set area [expr {70.13e-3 * 1024 * pow(1.0 + $v / 0.3357, -0.3874)}]
    set edge [expr {471.3e-3 * 160 * pow(1.0 + $v / 0.6372219, -0.2842892)}]
    return [expr {$area + $edge}]
}
check "plate: well capacitance [format %.1f [well_ff 0]] fF at 0 V" {[near [dict get $figures c_well_ff] [well_ff 0] 0.01]}
check "plate: well capacitance [format %.1f [well_ff 1.65]] fF at 1.65 V" {[near [dict get $figures c_well_bias_ff] [well_ff 1.65] 0.01]}

# spin phases
# Side 2-3 runs from bias to sense only in phases 1 and 3, and with opposite
# sign there. In phases 2 and 4 it lies inside a tied pair and shows nothing.
foreach phase {1 2 3 4} {
    check "spin, phase $phase: Hall current +5.4 nA at 10 mT" {[near [dict get $figures hall_ph${phase}_na] 5.4 0.01]}
}
check "spin, phase 1: offset +5.4 nA" {[near [dict get $figures off_ph1_na] 5.4 0.01]}
check "spin, phase 2: no offset" {abs([dict get $figures off_ph2_na]) < 0.01 * 5.4}
check "spin, phase 3: offset -5.4 nA" {[near [dict get $figures off_ph3_na] -5.4 0.01]}
check "spin, phase 4: no offset" {abs([dict get $figures off_ph4_na]) < 0.01 * 5.4}
check "spin: four phases cancel" {abs([dict get $figures off_sum_na]) < 0.01 * 5.4}

# offset in the voltage mode
# R_1 of the cross-plate paper is the side and R_2 the arm. Its eqs. (9) to
# (11) hold to first order in dR and read 0.08 % high at full scale.
set model_dr [dict get $figures dr_fs_ohm]
set n [expr {$rs**4 + 8 * $rs**3 * $rd + 20 * $rs**2 * $rd**2 + 16 * $rs * $rd**3}]
set m0 [expr {$rs**2 * $rd**2 + 4 * $rs * $rd**3}]
set m1 [expr {$rs**3 + 6 * $rs**2 * $rd + 10 * $rs * $rd**2 + 4 * $rd**3}]
set roff [expr {$model_dr * $m0 / ($n - $model_dr * $m1)}]
check "plate: R_offset [format %.4f $roff] ohm by eqs. 9 to 11" {[near [dict get $figures roff_ohm] $roff 0.01]}

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
