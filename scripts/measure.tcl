package require Tcl 8.6

namespace eval measure {
    namespace export *

    # FRAME TIMING
    # Path a samples at the phi_s falling edge 45 ns into each 100 ns frame and
    # is read 1 ns before its hold ends (97 ns); path b follows 50 ns later.
    variable frame_ns 100.0
    variable sample_ns {a 45.0 b 95.0}
    variable read_after_ns 52.0
    variable hold_start_after_ns 6.0
}

# RECORD
# A record is what ngspice wrdata writes with wr_vecnames and wr_singlescale:
# one header line of names, then one row of numbers per time point.
proc measure::read_record {path} {
    if {![file readable $path]} {
        error "record $path is missing"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "record $path has no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "record $path has no header"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            error "record $path has no header"
        }
        dict set record $name {}
    }
    set columns [llength $names]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $columns} {
            error "record $path line $row has [llength $values] values, not $columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "record $path line $row: '$value' is not a number"
            }
            dict lappend record $name $value
        }
    }
    set time [dict get $record [lindex $names 0]]
    set previous -Inf
    foreach t $time {
        if {$t < $previous} {
            error "record $path: time runs backwards at $t"
        }
        set previous $t
    }
    dict set record time $time
    return $record
}

proc measure::column {record name} {
    if {![dict exists $record $name]} {
        error "record has no column $name"
    }
    return [dict get $record $name]
}

# Linear interpolation of a column at time t (s)
proc measure::at {record name t} {
    set time [dict get $record time]
    set values [column $record $name]
    set last [expr {[llength $time] - 1}]
    if {$t < [lindex $time 0] || $t > [lindex $time $last]} {
        error "time $t lies outside the record"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $time $low]
    set t1 [lindex $time $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# SAMPLING INSTANTS
# Sample k of a record starting at start_ns: even k on path a, odd k on path b.
proc measure::instants {start_ns count} {
    variable frame_ns
    variable sample_ns
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set frame [expr {$k / 2}]
        set path [expr {$k % 2 ? "b" : "a"}]
        lappend result $path [expr {($start_ns + $frame * $frame_ns + [dict get $sample_ns $path]) * 1e-9}]
    }
    return $result
}

# Held differential outputs, read 1 ns before each hold ends
proc measure::held_samples {record start_ns count} {
    variable read_after_ns
    set result {}
    foreach {path t} [instants $start_ns $count] {
        lappend result [at $record o$path [expr {$t + $read_after_ns * 1e-9}]]
    }
    return $result
}

proc measure::input_samples {record start_ns count delay} {
    set result {}
    foreach {path t} [instants $start_ns $count] {
        lappend result [at $record vin [expr {$t + $delay}]]
    }
    return $result
}

# SPECTRUM
proc measure::bin_power {samples bin} {
    set count [llength $samples]
    set pi [expr {acos(-1)}]
    set real 0.0
    set imaginary 0.0
    set n 0
    foreach value $samples {
        set phase [expr {2.0 * $pi * $bin * $n / $count}]
        set real [expr {$real + $value * cos($phase)}]
        set imaginary [expr {$imaginary - $value * sin($phase)}]
        incr n
    }
    return [expr {$real * $real + $imaginary * $imaginary}]
}

proc measure::folded_bin {bin count} {
    set bin [expr {$bin % $count}]
    if {$bin > $count / 2} {
        set bin [expr {$count - $bin}]
    }
    return $bin
}

# THD from harmonics 2 to 9, folded into the first Nyquist zone
proc measure::thd_db {samples signal_bin} {
    set count [llength $samples]
    if {$count < 8} {
        error "too few samples for a spectrum"
    }
    set fundamental [bin_power $samples $signal_bin]
    if {$fundamental <= 0.0} {
        error "no signal at bin $signal_bin"
    }
    set harmonics 0.0
    for {set order 2} {$order <= 9} {incr order} {
        set bin [folded_bin [expr {$order * $signal_bin}] $count]
        if {$bin == 0 || $bin == $signal_bin} {
            error "harmonic $order folds onto bin $bin"
        }
        set harmonics [expr {$harmonics + [bin_power $samples $bin]}]
    }
    return [expr {10.0 * log10(max($harmonics, 1e-30) / $fundamental)}]
}

proc measure::spur_dbc {samples spur_bin signal_bin} {
    set fundamental [bin_power $samples $signal_bin]
    if {$fundamental <= 0.0} {
        error "no signal at bin $signal_bin"
    }
    set spur [bin_power $samples $spur_bin]
    return [expr {10.0 * log10(max($spur, 1e-30) / $fundamental)}]
}

# APERTURE
# Delay from the phi_s falling edge to the instant whose input best matches the
# held samples, by golden-section search on the summed squared error.
proc measure::squared_error {record start_ns count delay held} {
    set sum 0.0
    foreach value $held input [input_samples $record $start_ns $count $delay] {
        set sum [expr {$sum + ($value - $input) ** 2}]
    }
    return $sum
}

proc measure::fit_aperture {record start_ns count {low_ns -3.0} {high_ns 6.0}} {
    set held [held_samples $record $start_ns $count]
    set best_ns $low_ns
    set best_error Inf
    for {set step 0} {$step <= 90} {incr step} {
        set delay_ns [expr {$low_ns + ($high_ns - $low_ns) * $step / 90.0}]
        set error [squared_error $record $start_ns $count [expr {$delay_ns * 1e-9}] $held]
        if {$error < $best_error} {
            set best_error $error
            set best_ns $delay_ns
        }
    }
    set span [expr {($high_ns - $low_ns) / 90.0}]
    set a [expr {$best_ns - $span}]
    set b [expr {$best_ns + $span}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        set c [expr {$b - $ratio * ($b - $a)}]
        set d [expr {$a + $ratio * ($b - $a)}]
        set error_c [squared_error $record $start_ns $count [expr {$c * 1e-9}] $held]
        set error_d [squared_error $record $start_ns $count [expr {$d * 1e-9}] $held]
        if {$error_c < $error_d} {
            set b $d
        } else {
            set a $c
        }
    }
    return [expr {($a + $b) / 2.0}]
}

# Worst held sample against the input one aperture delay after its edge (V)
proc measure::worst_error {record start_ns count aperture_ns} {
    set held [held_samples $record $start_ns $count]
    set inputs [input_samples $record $start_ns $count [expr {$aperture_ns * 1e-9}]]
    set worst 0.0
    foreach value $held input $inputs {
        set error [expr {$value - $input}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return $worst
}

# COMMON-MODE SETTLING
# Time from the start of each hold until the output CM stays within tolerance
# of its value at the read instant; worst over the record (ns).
proc measure::cm_settle_ns {record start_ns count tolerance} {
    variable read_after_ns
    variable hold_start_after_ns
    set time [dict get $record time]
    set worst 0.0
    foreach {path t} [instants $start_ns $count] {
        set begin [expr {$t + $hold_start_after_ns * 1e-9}]
        set end [expr {$t + $read_after_ns * 1e-9}]
        set cm [column $record cm$path]
        set final [at $record cm$path $end]
        set settled $begin
        foreach tt $time value $cm {
            if {$tt < $begin} {
                continue
            }
            if {$tt > $end} {
                break
            }
            if {abs($value - $final) > $tolerance} {
                set settled $tt
            }
        }
        set worst [expr {max($worst, ($settled - $begin) * 1e9)}]
    }
    return $worst
}

# PATH OFFSET
proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Mean of path a's held samples less mean of path b's (V)
proc measure::path_offset {record start_ns frames} {
    set a {}
    set b {}
    foreach {path t} [instants $start_ns [expr {2 * $frames}]] value [held_samples $record $start_ns [expr {2 * $frames}]] {
        lappend $path $value
    }
    return [expr {[mean $a] - [mean $b]}]
}

# EDGES
# Times at which a column crosses a level in one direction
proc measure::crossings {record name level direction} {
    set time [dict get $record time]
    set values [column $record $name]
    set result {}
    set previous_t [lindex $time 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $time 1 end] v [lrange $values 1 end] {
        set rising [expr {$previous_v < $level && $v >= $level}]
        set falling [expr {$previous_v > $level && $v <= $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            lappend result [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# First stretch in which a column stays above level for longer than length (s)
proc measure::long_high {record name level length} {
    set falls [crossings $record $name $level fall]
    foreach rise [crossings $record $name $level rise] {
        foreach fall $falls {
            if {$fall > $rise} {
                if {$fall - $rise > $length} {
                    return [list $rise $fall]
                }
                break
            }
        }
    }
    error "$name never stays high for [expr {$length * 1e9}] ns"
}

# First of a list of times that lies inside (after, before)
proc measure::first_between {times after before} {
    foreach t $times {
        if {$t > $after && $t < $before} {
            return $t
        }
    }
    error "no event between $after and $before"
}

# DROOP
# Value of a list farthest from reference, as a signed deviation
proc measure::farthest {values reference} {
    set worst 0.0
    foreach value $values {
        if {abs($value - $reference) > abs($worst)} {
            set worst [expr {$value - $reference}]
        }
    }
    return $worst
}

# Largest deviation of a column from its value at begin, up to end (V)
proc measure::droop {record name begin end} {
    set reference [at $record $name $begin]
    at $record $name $end
    set values {}
    foreach t [dict get $record time] value [column $record $name] {
        if {$t >= $begin && $t <= $end} {
            lappend values $value
        }
    }
    return [farthest $values $reference]
}

# Largest deviation of the held value read once per frame, at the same point
# of each frame from first up to end, from the first read (V). Reading at one
# phase keeps the next stage's clock kicks, which recover within the frame,
# out of the droop.
proc measure::frame_droop {record name first end {period 100e-9}} {
    set reference [at $record $name $first]
    at $record $name $end
    set values {}
    for {set t $first} {$t <= $end + 1e-15} {set t [expr {$t + $period}]} {
        lappend values [at $record $name $t]
    }
    return [farthest $values $reference]
}

# Time of the first held sample after which every later one lies within
# tolerance of target (s); samples is a list of {time value} pairs.
proc measure::settled_from {samples target tolerance} {
    if {[llength $samples] == 0} {
        error "no samples to judge"
    }
    set first ""
    foreach pair $samples {
        lassign $pair t value
        if {abs($value - $target) <= $tolerance} {
            if {$first eq ""} {
                set first $t
            }
        } else {
            set first ""
        }
    }
    if {$first eq ""} {
        error "the last sample is not settled"
    }
    return $first
}

# DEVICE STRESS
# Drain, gate and source nets of every MOSFET in a subcircuit netlist
proc measure::device_terminals {netlist} {
    if {![file readable $netlist]} {
        error "netlist $netlist is missing"
    }
    set handle [open $netlist r]
    set devices {}
    foreach line [split [read $handle] \n] {
        if {[regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__[np]fet\S*} $line -> name drain gate source]} {
            lappend devices [list $name $drain $gate $source]
        }
    }
    close $handle
    if {[llength $devices] == 0} {
        error "netlist $netlist has no MOSFET"
    }
    return $devices
}

# Largest Vgs, Vgd or Vds of any device over the record (V)
proc measure::stress {record devices} {
    set worst 0.0
    foreach device $devices {
        lassign $device name drain gate source
        foreach {one other} [list $gate $source $gate $drain $drain $source] {
            foreach a [column $record $one] b [column $record $other] {
                set worst [expr {max($worst, abs($a - $b))}]
            }
        }
    }
    return $worst
}

# FIGURES
proc measure::figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}
