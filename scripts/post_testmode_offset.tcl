source [file join [file dirname [info script]] measure.tcl]

set record [measure::read_record [file join $env(SIGNOFF_DIR) testmode_offset.dat]]
set half [expr {$env(SIGNOFF_VDD) / 2.0}]

# AT SPEED
# Four frames from 0.1 us, before the first entry
set at_speed [measure::path_offset $record 100.0 4]

# FROZEN STRETCHES
# A hold phase longer than 150 ns is a path frozen in test mode; it is read
# 20 ns after test_ready rises, as the tester would.
set ready_rises [measure::crossings $record ready $half rise]
foreach phase {p2 p1} output {oa ob} {
    lassign [measure::long_high $record $phase $half 150e-9] rise fall
    set read [expr {[measure::first_between $ready_rises $rise $fall] + 20e-9}]
    dict set frozen $output [measure::at $record $output $read]
    dict set resume $output $fall
}
set test_mode [expr {[dict get $frozen oa] - [dict get $frozen ob]}]

# FIRST SAMPLE AFTER RESUME
# The other path samples at the phi_s edge 3 ns before the frozen phase
# falls, and is read 47 ns after it.
set worst 0.0
foreach frozen_output {oa ob} first_output {ob oa} {
    set fall [dict get $resume $frozen_output]
    set held [measure::at $record $first_output [expr {$fall + 47e-9}]]
    set input [measure::at $record vin [expr {$fall - 3e-9}]]
    set worst [expr {max($worst, abs($held - $input))}]
}

measure::figure offset_atspeed_mv [expr {$at_speed * 1e3}]
measure::figure offset_testmode_mv [expr {$test_mode * 1e3}]
measure::figure offset_error_mv [expr {($test_mode - $at_speed) * 1e3}]
measure::figure first_sample_error_mv [expr {$worst * 1e3}]
