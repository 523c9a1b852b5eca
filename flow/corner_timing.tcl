# SLACK BY CORNER
# The flow times both corners with the slow corner's late derate. Each
# corner is reported here with its own: the 5 % at both, and the chain ratio
# on top at the slow one. The global route step redefines phi_s without its
# waveform, which moves no slack here because every register and port counts
# from its falling edge.
set report [file join $::env(REPORTS_DIR) 6_corner_timing.rpt]
set derate $::env(AWASH_DERATE)
set late_derates [dict create \
    slow [expr {(1.0 + $derate) * $::env(AWASH_SLOW_RATIO)}] \
    fast [expr {1.0 + $derate}]]

close [open $report w]
dict for {corner late} $late_derates {
    set_timing_derate -early [expr {1.0 - $derate}]
    set_timing_derate -late $late
    set channel [open $report a]
    puts $channel "corner $corner early [format %.4f [expr {1.0 - $derate}]] late [format %.4f $late]"
    close $channel
    report_checks -path_delay max -scenes $corner -format end >> $report
    report_checks -path_delay min -scenes $corner -format end >> $report
}

# ANTENNAS
check_antennas
set channel [open $report a]
puts $channel "antenna_violations [ant::antenna_violation_count]"
close $channel
