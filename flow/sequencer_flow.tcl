#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_report.tcl]

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} elseif {$argc == 1} {
    set work [lindex $argv 0]
} else {
    error "usage: sequencer_flow.tcl WORK_FOLDER, or set SIGNOFF_DIR"
}
set work [file normalize $work]
foreach name {PDK_ROOT FLOW_HOME} {
    if {![info exists env($name)]} {
        error "$name is not set"
    }
}
set derate 0.05

# DERATE CHAIN
set chain [file join $work chain]
file mkdir $chain
set handle [open [file join $chain .spiceinit] w]
puts $handle "set ngbehavior=hsa\nset ng_nomodcheck"
close $handle
set deck [flow_report::read_text [file join $root flow derate_chain.sp]]
set handle [open [file join $chain derate_chain.sp] w]
puts -nonewline $handle [string map [list @PDK_ROOT@ $env(PDK_ROOT)] $deck]
close $handle
cd $chain
exec ngspice -b derate_chain.sp >chain.log 2>@1
set ratio [flow_report::chain_ratio [flow_report::read_text [file join $chain chain.log]]]

# FLOW
set env(AWASH_ROOT) $root
set env(AWASH_DERATE) $derate
set env(AWASH_SLOW_RATIO) [format %.4f $ratio]
set orfs [file join $work orfs]
cd $root
exec make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$orfs >[file join $work flow.log] 2>@1

# FIGURES
set design sky130hd/awash_sequencer/base
set slack [flow_report::corner_slack \
    [flow_report::read_text [file join $orfs reports $design 6_corner_timing.rpt]]]
set expected [expr {(1.0 + $derate) * $env(AWASH_SLOW_RATIO)}]
if {abs([dict get $slack slow late] - $expected) > 1e-3} {
    error "slow corner was timed with late derate [dict get $slack slow late], not $expected"
}
set drc [flow_report::route_drc [flow_report::read_text [file join $orfs logs $design 5_2_route.log]]]

puts "slow_ratio = $env(AWASH_SLOW_RATIO)"
foreach corner $flow_report::corners {
    puts "setup_slack_${corner}_ns = [dict get $slack $corner setup]"
    puts "hold_slack_${corner}_ns = [dict get $slack $corner hold]"
}
puts "setup_slack_ns = [flow_report::worst $slack setup]"
puts "hold_slack_ns = [flow_report::worst $slack hold]"
puts "route_drc_violations = $drc"
puts "antenna_violations = [dict get $slack antenna_violations]"
puts "route_violations = [expr {$drc + [dict get $slack antenna_violations]}]"
