source [file join [file dirname [info script]] measure.tcl]

set record [measure::read_record [file join $env(SIGNOFF_DIR) power_up.dat]]

# SUPPLY
set rises [measure::crossings $record supply [expr {0.9 * $env(SIGNOFF_VDD)}] rise]
if {[llength $rises] == 0} {
    error "the supply never reached 90 %"
}
set ramp [lindex $rises 0]

# HELD SAMPLES
# Every held sample of both paths up to the end of the record
set samples {}
foreach {path t} [measure::instants 0.0 48] value [measure::held_samples $record 0.0 48] {
    lappend samples [list [expr {$t + 52e-9}] $value]
}
set target [measure::at $record vin [lindex $samples end 0]]
set settled [measure::settled_from $samples $target 10e-3]

measure::figure settle_us [expr {($settled - $ramp) * 1e6}]
measure::figure final_mv [expr {[lindex $samples end 1] * 1e3}]
