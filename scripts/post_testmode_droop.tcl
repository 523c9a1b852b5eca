source [file join [file dirname [info script]] measure.tcl]

set record [measure::read_record [file join $env(SIGNOFF_DIR) testmode_droop.dat]]

# FREEZE
# The frozen hold begins at the last rise of the held path's hold phase.
set rises [measure::crossings $record phase [expr {$env(SIGNOFF_VDD) / 2.0}] rise]
if {[llength $rises] == 0} {
    error "the hold phase never rose"
}
set frozen [lindex $rises end]
set begin [expr {$frozen + 0.3e-6}]
set end [expr {$frozen + 5.3e-6}]

measure::figure freeze_us [expr {$frozen * 1e6}]
measure::figure held_v [measure::at $record held_output $begin]
measure::figure droop_mv [expr {abs([measure::droop $record held_output $begin $end]) * 1e3}]
