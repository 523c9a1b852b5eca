source [file join [file dirname [info script]] measure.tcl]

set record [measure::read_record [file join $env(SIGNOFF_DIR) power_up.dat]]
set vdd $env(SIGNOFF_VDD)

# SUPPLY
set ramp [measure::first_rise $record supply [expr {0.9 * $vdd}]]

# HELD SAMPLES
# Every held sample of both paths up to the end of the record. The phases
# ramp with the supply, so their edges are found at half the final rail.
set reads [measure::read_instants $record [measure::instants 0.0 48] [expr {$vdd / 2.0}]]
set samples [measure::held_pairs $record $reads]
set target [measure::at $record vin [lindex $samples end 0]]
set settled [measure::settled_from $samples $target 10e-3]

measure::figure settle_us [expr {($settled - $ramp) * 1e6}]
measure::figure final_mv [expr {[lindex $samples end 1] * 1e3}]
