source [file join [file dirname [info script]] measure.tcl]

set record [measure::read_record [file join $env(SIGNOFF_DIR) testmode_droop.dat]]

# FREEZE
# The frozen hold begins at the last rise of the held path's hold phase.
set rises [measure::crossings $record phase [expr {$env(SIGNOFF_VDD) / 2.0}] rise]
if {[llength $rises] == 0} {
    error "the hold phase never rose"
}
set frozen [lindex $rises end]
set end [expr {$frozen + 5.3e-6}]

# The held value is read 44 ns after each rise of the held phase, before the
# next stage lets go of its far plate, from the first read 0.3 us after freezing.
set first [expr {$frozen + 44e-9 + ceil((0.3e-6 - 44e-9) / 100e-9) * 100e-9}]

measure::figure freeze_us [expr {$frozen * 1e6}]
measure::figure held_v [measure::at $record held_output $first]
measure::figure ripple_mv [expr {abs([measure::droop $record held_output $first $end]) * 1e3}]
measure::figure droop_mv [expr {abs([measure::frame_droop $record held_output $first $end]) * 1e3}]
