source [file join [file dirname [info script]] measure.tcl]

set record [measure::read_record [file join $env(SIGNOFF_DIR) testmode_droop.dat]]
set half [expr {$env(SIGNOFF_VDD) / 2.0}]

# FREEZE
set frozen [measure::freeze_start $record phase $half]
lassign [measure::droop_reads $frozen] first end
measure::stays_high $record phase $half $frozen $end

# HELD VALUE
# Within 15 mV of the forced input, so a path that never held cannot pass
set held [measure::at $record held_output $first]
measure::require_near "the held value" $held [measure::at $record vin $first] 15e-3

measure::figure freeze_us [expr {$frozen * 1e6}]
measure::figure held_v $held
measure::figure ripple_mv [expr {abs([measure::droop $record held_output $first $end]) * 1e3}]
measure::figure droop_mv [expr {abs([measure::frame_droop $record held_output $first $end]) * 1e3}]
