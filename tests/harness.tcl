set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "pass $name"
    } else {
        incr failed
        puts "FAIL $name: $condition"
    }
}

proc check_error {name script pattern} {
    global passed failed
    if {[catch {uplevel 1 $script} message]} {
        if {[string match $pattern $message]} {
            incr passed
            puts "pass $name"
            return
        }
        incr failed
        puts "FAIL $name: wrong error '$message'"
        return
    }
    incr failed
    puts "FAIL $name: no error"
}

proc check_runs {name script} {
    global passed failed
    if {[catch {uplevel 1 $script} message]} {
        incr failed
        puts "FAIL $name: $message"
        return
    }
    incr passed
    puts "pass $name"
}

# A section that stops on an error counts as one failure, so the remaining
# sections still run.
proc section {name script} {
    global failed
    if {[catch {uplevel 1 $script} message]} {
        incr failed
        puts "FAIL $name: stopped on '$message'"
    }
}

proc near {value expected tolerance} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {abs($value - $expected) <= $tolerance}]
}
