#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. scripts flow_report.tcl]

source [file join [file dirname [info script]] harness.tcl]
set here [file dirname [file normalize [info script]]]

proc case {name} {
    global here
    return [flow_report::read_text [file join $here cases $name]]
}

# Replaces exactly one occurrence, so that a case edit that misses fails
proc edit {text old new} {
    set first [string first $old $text]
    if {$first < 0 || [string first $old $text [expr {$first + 1}]] >= 0} {
        error "'$old' is not found exactly once"
    }
    return [string replace $text $first [expr {$first + [string length $old] - 1}] $new]
}

# DERATE CHAIN
# The case is ngspice's log of flow/derate_chain.sp from a run of
# flow/sequencer_flow.tcl, cut to the lines that are read.
# Rise 9.742795 / 5.679653 = 1.7154, fall 9.867149 / 5.787189 = 1.7050
section "derate chain" {
    set chain [case derate_chain.log]
    check "ratio is the larger edge, rise" {[near [flow_report::chain_ratio $chain] 1.71539 1e-4]}
    set fall_worse [edit $chain "fall_corner         =  9.867149e-09" "fall_corner         =  1.041700e-08"]
    check "ratio is the larger edge, fall" {[near [flow_report::chain_ratio $fall_worse] 1.80001 1e-4]}
    set swapped [edit [edit $chain "rise_liberty        =  5.679653e-09" "rise_liberty        =  9.742795e-09"] \
        "rise_corner         =  9.742795e-09" "rise_corner         =  5.679653e-09"]
    check "a corner faster than Liberty gives the other edge" {[near [flow_report::chain_ratio $swapped] 1.70500 1e-4]}
    check_error "missing log" {flow_report::read_text [file join $here cases no_chain.log]} "*missing*"
    check_error "failed measure" {flow_report::chain_ratio [edit $chain "rise_corner         =" " meas tran rise_corner failed!"]} "*no rise_corner*"
    check_error "garbled delay" {flow_report::chain_ratio [edit $chain "5.787189e-09 targ" "5.78x189e-09 targ"]} "*not a number*"
    check_error "temperatures swapped" {
        flow_report::chain_ratio [edit [edit [edit $chain "TEMP = -40.000000" "TEMP = @"] \
            "TEMP = 0.000000" "TEMP = -40.000000"] "TEMP = @" "TEMP = 0.000000"]
    } "*liberty run is at 0.000000 C*"
    check_error "garbled temperature" {flow_report::chain_ratio [edit $chain "TEMP = -40.000000" "TEMP = -4o"]} "*at -4o C*"
    check_error "corner run at the wrong temperature" {flow_report::chain_ratio [edit $chain "TEMP = 0.000000" "TEMP = 27.000000"]} "*corner run is at 27*"
    check_error "one analysis" {flow_report::chain_ratio [edit $chain "Doing analysis at TEMP = 0.000000" ""]} "*1 analyses*"
    check_error "corner run at the wrong supply" {flow_report::chain_ratio [edit $chain "1.140000e+00" "1.200000e+00"]} "*corner run is at 1.2*"
    check_error "negative delay" {flow_report::chain_ratio [edit $chain "=  5.787189e-09" "= -5.787189e-09"]} "*not positive*"
}

# SLACK BY CORNER
# The case is the report that flow/corner_timing.tcl wrote in a run of
# flow/sequencer_flow.tcl.
# Slow: setup 36.59 (asynchronous) and 2.15 (phi_s), hold 2.87 and 1.69.
# Fast: setup 48.67 and 7.39, hold 0.73 and 0.25.
section "corner slack" {
    set timing [case corner_timing.rpt]
    set slack [flow_report::corner_slack $timing]
    check "slow setup is the worst group" {[near [dict get $slack slow setup] 2.15 1e-9]}
    check "slow hold is the worst group" {[near [dict get $slack slow hold] 1.69 1e-9]}
    check "fast setup" {[near [dict get $slack fast setup] 7.39 1e-9]}
    check "fast hold" {[near [dict get $slack fast hold] 0.25 1e-9]}
    check "worst setup over corners" {[near [flow_report::worst $slack setup] 2.15 1e-9]}
    check "worst hold over corners" {[near [flow_report::worst $slack hold] 0.25 1e-9]}
    check "slow late derate" {[near [dict get $slack slow late] 1.8012 1e-9]}
    check "fast late derate" {[near [dict get $slack fast late] 1.05 1e-9]}
    check "early derate" {[near [dict get $slack slow early] 0.95 1e-9]}
    check "antenna count" {[dict get $slack antenna_violations] == 0}

    set first_group_worse [edit $timing "36.59 (MET)" "1.10 (MET)"]
    check "first group worse" {[near [dict get [flow_report::corner_slack $first_group_worse] slow setup] 1.10 1e-9]}
    set fast_setup_worse [edit $timing "7.39 (MET)" "0.80 (MET)"]
    check "fast corner worse in setup" {[near [flow_report::worst [flow_report::corner_slack $fast_setup_worse] setup] 0.80 1e-9]}
    set slow_hold_worse [edit $timing "1.69 (MET)" "0.05 (MET)"]
    check "slow corner worse in hold" {[near [flow_report::worst [flow_report::corner_slack $slow_hold_worse] hold] 0.05 1e-9]}
    set violated [edit $timing "0.25 (MET)" "-0.40 (VIOLATED)"]
    check "negative slack keeps its sign" {[near [flow_report::worst [flow_report::corner_slack $violated] hold] -0.40 1e-9]}
    set antennas [edit $timing "antenna_violations 0" "antenna_violations 3"]
    check "antenna count is read" {[dict get [flow_report::corner_slack $antennas] antenna_violations] == 3}

    # Corner order in the report does not matter.
    set fast_start [string first "corner fast" $timing]
    set antenna_start [string first "antenna_violations" $timing]
    set reordered "[string range $timing $fast_start [expr {$antenna_start - 1}]][string range $timing 0 [expr {$fast_start - 1}]][string range $timing $antenna_start end]"
    check "fast reported first" {[near [dict get [flow_report::corner_slack $reordered] slow setup] 2.15 1e-9]}

    check_error "missing report" {flow_report::read_text [file join $here cases no_timing.rpt]} "*missing*"
    check_error "empty report" {flow_report::corner_slack ""} "*corner slow is not reported*"
    check_error "missing corner" {flow_report::corner_slack [string range $timing 0 [expr {$fast_start - 1}]]} "*corner fast is not reported*"
    set no_fast_hold [edit $timing "min_delay/hold group phi_s

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
reset_sync\[1\]\$_DFF_NN0_/D (sky130_fd_sc_hd__dfrtn_1)   25.15   25.40    0.25 (MET)" ""]
    set no_fast_hold [edit $no_fast_hold "min_delay/hold group asynchronous

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
settle_count\[1\]\$_DFFE_NN0P_/RESET_B (sky130_fd_sc_hd__dfrtn_1)   25.67   26.40    0.73 (MET)" ""]
    check_error "missing hold section" {flow_report::corner_slack $no_fast_hold} "*corner fast has no hold slack*"
    check_error "no paths" {
        flow_report::corner_slack [edit $timing "late 1.0500\nmax_delay/setup group asynchronous" "late 1.0500\nNo paths found."]
    } "*not understood*"
    check_error "garbled slack" {flow_report::corner_slack [edit $timing "2.15 (MET)" "2.1.5 (MET)"]} "*is marked*"
    check_error "slack and verdict disagree" {flow_report::corner_slack [edit $timing "2.15 (MET)" "-2.15 (MET)"]} "*is marked MET*"
    check_error "slack outside a group" {flow_report::corner_slack "corner slow early 0.95 late 1.8\nrun2 (output) 33.00 30.85 2.15 (MET)\n"} "*outside*"
    check_error "corner twice" {flow_report::corner_slack [edit $timing "corner fast" "corner slow"]} "*twice*"
    check_error "garbled derate" {flow_report::corner_slack [edit $timing "late 1.0500" "late x"]} "*garbled late*"
    check_error "missing antenna count" {flow_report::corner_slack [edit $timing "antenna_violations 0" ""]} "*no antenna count*"
    check_error "garbled antenna count" {flow_report::corner_slack [edit $timing "antenna_violations 0" "antenna_violations -1"]} "*antenna count*"
}

# DETAILED ROUTE
# The case holds the count lines of a run's detailed route log. The router
# logs 4, 2, 1 and 0 over its iterations.
section "route" {
    set route [case route.log]
    check "last count" {[flow_report::route_drc $route] == 0}
    set later [edit $route "\[INFO DRT-0198\]" "\[INFO DRT-0199\]   Number of violations = 3.\n\[INFO DRT-0198\]"]
    check "a later count wins" {[flow_report::route_drc $later] == 3}
    check_error "no count" {flow_report::route_drc [regsub -all -line {^\[INFO DRT-0199\].*$} $route ""]} "*no violation count*"
    check_error "router did not complete" {flow_report::route_drc [edit $route "\[INFO DRT-0198\] Complete detail routing." ""]} "*did not complete*"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
