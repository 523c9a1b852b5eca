namespace eval logic {}

# COUNTS
# Reads "name = integer" lines that a logic testbench prints. Each name must
# appear exactly once with a count of zero or more.
proc logic::counts {text names} {
    set counts [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $counts $name]} {
            error "$name is printed twice"
        }
        if {![string is integer -strict $value] || $value < 0} {
            error "$name = $value is not a count"
        }
        dict set counts $name $value
    }
    foreach name $names {
        if {![dict exists $counts $name]} {
            error "the testbench printed no $name"
        }
    }
    return $counts
}

# Fails a testbench that stopped early or checked nothing.
proc logic::finished {text counts} {
    if {![regexp {\$finish called} $text]} {
        error "the testbench did not reach its end"
    }
    if {[dict get $counts checks] < 1} {
        error "the testbench made no check"
    }
}
