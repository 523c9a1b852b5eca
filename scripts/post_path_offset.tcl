source [file join [file dirname [info script]] measure.tcl]

set record [measure::read_record [file join $env(SIGNOFF_DIR) path_offset.dat]]

# Eight holds of each path from 0.3 us
measure::figure offset_mv [expr {[measure::path_offset $record 300.0 8] * 1e3}]
