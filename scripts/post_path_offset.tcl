source [file join [file dirname [info script]] measure.tcl]

set record [measure::read_record [file join $env(SIGNOFF_DIR) path_offset.dat]]
set half [expr {$env(SIGNOFF_VDD) / 2.0}]

# Four holds of each path from 0.3 us, each path within 20 mV of its input
set reads [measure::read_instants $record [measure::instants 300.0 8] $half]
measure::live_paths $record $reads 20e-3
measure::figure offset_mv [expr {[measure::path_offset $record $reads] * 1e3}]
measure::figure held_cm_mv [expr {abs([measure::held_cm $record $reads $half]) * 1e3}]
