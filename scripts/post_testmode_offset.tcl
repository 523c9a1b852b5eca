source [file join [file dirname [info script]] measure.tcl]

set record [measure::read_record [file join $env(SIGNOFF_DIR) testmode_offset.dat]]
set half [expr {$env(SIGNOFF_VDD) / 2.0}]

# AT SPEED
# Four frames from 0.1 us, before the first entry, at +0.2 V
set reads [measure::read_instants $record [measure::instants 100.0 8] $half]
measure::live_paths $record $reads 20e-3
set at_speed [measure::path_offset $record $reads]

# FROZEN STRETCHES
# Path a holds on p2 and path b on p1.
set errors {}
foreach path {a b} phase {p2 p1} {
    set hold [measure::frozen $record $path $phase $half]
    measure::require_near "frozen path $path" [dict get $hold value] [dict get $hold input] 20e-3
    set frozen($path) [dict get $hold value]
    lappend errors [measure::resume_error $record $path [dict get $hold resume] $half]
}
set test_mode [expr {$frozen(a) - $frozen(b)}]

measure::figure offset_atspeed_mv [expr {$at_speed * 1e3}]
measure::figure offset_testmode_mv [expr {$test_mode * 1e3}]
measure::figure offset_error_mv [expr {($test_mode - $at_speed) * 1e3}]
measure::figure first_sample_error_mv [expr {abs([measure::farthest $errors 0.0]) * 1e3}]
