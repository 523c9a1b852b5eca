package require Tcl 8.6

namespace eval flow_report {
    namespace export *

    # Supply (V) and temperature (C) of each run of the derate chain
    variable liberty_condition {1.28 -40.0}
    variable corner_condition {1.14 0.0}
    variable corners {slow fast}
}

proc flow_report::read_text {path} {
    if {![file readable $path]} {
        error "report $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc flow_report::number {text name} {
    if {![regexp -line "^${name}\\s*=\\s*(\\S+)" $text -> value]} {
        error "no $name"
    }
    if {![string is double -strict $value]} {
        error "$name is '$value', not a number"
    }
    return $value
}

# DERATE CHAIN
# ngspice's log of flow/derate_chain.sp. The ratio is the larger of the rise
# and fall delay ratios of the chain, slow corner over Liberty condition.
proc flow_report::chain_ratio {text} {
    variable liberty_condition
    variable corner_condition
    set temperatures {}
    foreach {-> temperature} [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text] {
        lappend temperatures $temperature
    }
    set expected [list [lindex $liberty_condition 1] [lindex $corner_condition 1]]
    if {[llength $temperatures] != 2} {
        error "chain log has [llength $temperatures] analyses, not 2"
    }
    foreach temperature $temperatures wanted $expected run {liberty corner} {
        if {![string is double -strict $temperature] || abs($temperature - $wanted) > 0.01} {
            error "chain $run run is at $temperature C, not $wanted C"
        }
    }
    foreach run {liberty corner} condition [list $liberty_condition $corner_condition] {
        set supply [number $text supply_$run]
        if {abs($supply - [lindex $condition 0]) > 1e-3} {
            error "chain $run run is at $supply V, not [lindex $condition 0] V"
        }
    }
    set ratio 0.0
    foreach edge {rise fall} {
        set reference [number $text ${edge}_liberty]
        set slow [number $text ${edge}_corner]
        if {$reference <= 0.0 || $slow <= 0.0} {
            error "chain $edge delay is not positive"
        }
        set ratio [expr {max($ratio, $slow / $reference)}]
    }
    return $ratio
}

# SLACK BY CORNER
# What flow/corner_timing.tcl writes: for each corner a line
# "corner NAME early E late L", then OpenSTA's end-format reports of the
# worst setup (max) and hold (min) endpoint of each path group, and at the
# end "antenna_violations N". Returns a dict with the worst setup and hold
# slack of each corner, their derates, and the antenna count.
proc flow_report::corner_slack {text} {
    variable corners
    set result [dict create]
    set corner ""
    set check ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^corner (\S+) early (\S+) late (\S+)$} $line -> corner early late]} {
            if {[dict exists $result $corner]} {
                error "corner $corner is reported twice"
            }
            dict set result $corner [dict create early $early late $late]
            set check ""
        } elseif {[regexp {^max_delay/setup group \S+$} $line]} {
            set check setup
        } elseif {[regexp {^min_delay/hold group \S+$} $line]} {
            set check hold
        } elseif {[regexp {\s(-?[0-9.]+) \((MET|VIOLATED)\)$} $line -> slack verdict]} {
            if {$corner eq "" || $check eq ""} {
                error "line $number: slack outside a corner's group"
            }
            if {![string is double -strict $slack] || ($slack < 0) != ($verdict eq "VIOLATED")} {
                error "line $number: slack $slack is marked $verdict"
            }
            set worst $slack
            if {[dict exists $result $corner $check]} {
                set worst [expr {min($worst, [dict get $result $corner $check])}]
            }
            dict set result $corner $check $worst
        } elseif {[regexp {^antenna_violations (\S+)$} $line -> count]} {
            if {![string is integer -strict $count] || $count < 0} {
                error "line $number: antenna count '$count'"
            }
            dict set result antenna_violations $count
        } elseif {![regexp {^\s*$|^\s+Required\s+Actual$|^Endpoint\s+Delay\s+Delay\s+Slack$|^-+$} $line]} {
            error "line $number is not understood: '$line'"
        }
    }
    foreach corner $corners {
        if {![dict exists $result $corner]} {
            error "corner $corner is not reported"
        }
        foreach check {setup hold} {
            if {![dict exists $result $corner $check]} {
                error "corner $corner has no $check slack"
            }
        }
        foreach derate {early late} {
            if {![string is double -strict [dict get $result $corner $derate]]} {
                error "corner $corner has a garbled $derate derate"
            }
        }
    }
    if {![dict exists $result antenna_violations]} {
        error "no antenna count"
    }
    return $result
}

proc flow_report::worst {slack check} {
    variable corners
    set worst Inf
    foreach corner $corners {
        set worst [expr {min($worst, [dict get $slack $corner $check])}]
    }
    return $worst
}

# DETAILED ROUTE
# The last violation count that the detailed router logs is the final one.
proc flow_report::route_drc {text} {
    set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $text]
    if {[llength $counts] == 0} {
        error "no violation count from the detailed router"
    }
    if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.$} $text]} {
        error "the detailed router did not complete"
    }
    return [lindex $counts end]
}
