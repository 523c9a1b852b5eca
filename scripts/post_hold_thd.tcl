source [file join [file dirname [info script]] measure.tcl]

set record [measure::read_record [file join $env(SIGNOFF_DIR) hold_thd.dat]]
set vdd $env(SIGNOFF_VDD)
set half [expr {$vdd / 2.0}]

# RECORD
# 64 samples from 0.5 us; fin sits in bin 7 and fs/2 - fin in bin 25.
set start_ns 500.0
set count 64
set reads [measure::read_instants $record [measure::instants $start_ns $count] $half]

set aperture_ns [measure::fit_aperture $record $reads]
set error [measure::worst_error $record $reads $aperture_ns]
set held [measure::held_samples $record $reads]
set inputs [measure::input_samples $record $reads [expr {$aperture_ns * 1e-9}]]

measure::figure aperture_ns $aperture_ns
measure::figure sample_error_mv [expr {abs($error) * 1e3}]
measure::figure thd_db [measure::thd_db $held 7]
measure::figure spur_dbc [measure::spur_dbc $held 25 7]
measure::figure thd_input_db [measure::thd_db $inputs 7]

# COMMON MODE
measure::figure cm_settle_ns [measure::cm_settle_ns $record $reads 1e-3]
measure::figure held_cm_mv [expr {abs([measure::held_cm $record $reads $half]) * 1e3}]

# UNDERSHOOT
# Outputs, top plates, CMFB sense nodes and the next stage's far plates
set nodes {oap oan obp obn tap tan tbp tbn sense_a sense_b far_ap far_an far_bp far_bn}
measure::figure undershoot_v [measure::lowest $record $nodes [expr {$start_ns * 1e-9}]]

# SWITCH STRESS
set stress_record [measure::read_record [file join $env(SIGNOFF_DIR) stress.dat]]
set devices [measure::device_terminals build/xschem/bootstrap_switch.spice]
measure::figure stress_v [measure::stress $stress_record $devices]
