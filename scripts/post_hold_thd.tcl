source [file join [file dirname [info script]] measure.tcl]

set record [measure::read_record [file join $env(SIGNOFF_DIR) hold_thd.dat]]

# RECORD
# 64 samples from 0.5 us; fin sits in bin 7 and fs/2 - fin in bin 25.
set start_ns 500.0
set count 64

set aperture_ns [measure::fit_aperture $record $start_ns $count]
set error [measure::worst_error $record $start_ns $count $aperture_ns]
set held [measure::held_samples $record $start_ns $count]
set inputs [measure::input_samples $record $start_ns $count [expr {$aperture_ns * 1e-9}]]

measure::figure aperture_ns $aperture_ns
measure::figure sample_error_mv [expr {abs($error) * 1e3}]
measure::figure thd_db [measure::thd_db $held 7]
measure::figure spur_dbc [measure::spur_dbc $held 25 7]
measure::figure thd_input_db [measure::thd_db $inputs 7]
measure::figure cm_settle_ns [measure::cm_settle_ns $record $start_ns $count 1e-3]

# SWITCH STRESS
set stress_record [measure::read_record [file join $env(SIGNOFF_DIR) stress.dat]]
set devices [measure::device_terminals build/xschem/bootstrap_switch.spice]
measure::figure stress_v [measure::stress $stress_record $devices]
