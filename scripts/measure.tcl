package require Tcl 8.6

namespace eval measure {
    namespace export *

    # FRAME TIMING
    # Path a samples at the phi_s falling edge 45 ns into each 100 ns frame,
    # path b 50 ns later. The next stage takes path a's output on the fall of
    # raw phi2 and path b's on the fall of raw phi1.
    variable frame_ns 100.0
    variable sample_ns {a 45.0 b 95.0}
    variable hold_phase {a phi2 b phi1}
    variable read_lead_ns 1.0

    # TEST MODE
    variable freeze_ns 150.0        ;# shortest hold phase taken as a freeze
    variable ready_delay_ns 20.0    ;# tester read after test_ready rises
    variable droop_phase_ns 44.0    ;# droop read after the hold phase rises
}

# FILES
proc measure::read_text {path} {
    if {![file readable $path]} {
        error "file $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc measure::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# RECORD
# A record is what ngspice wrdata writes with wr_vecnames and wr_singlescale:
# one header line of names, then one row of numbers per point of the scale.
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

proc measure::first_rise {record name level} {
    set rises [crossings $record $name $level rise]
    if {[llength $rises] == 0} {
        error "$name never rises through $level"
    }
    return [lindex $rises 0]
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

# Fails unless a column stays above level from begin to end
proc measure::stays_high {record name level begin end} {
    # A window that opens at the phase's own rise crossing reads the level
    # there, to within the rounding of the interpolation, so the opening
    # instant only has to reach it.
    if {[at $record $name $begin] < $level - 1e-9} {
        error "$name is low at [expr {$begin * 1e9}] ns"
    }
    if {[at $record $name $end] <= $level} {
        error "$name is low at [expr {$end * 1e9}] ns"
    }
    foreach t [dict get $record time] value [column $record $name] {
        if {$t > $begin && $t < $end && $value <= $level} {
            error "$name is low at [expr {$t * 1e9}] ns"
        }
    }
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

# Latest sampling instant of a path at or before t (s)
proc measure::sample_before {path t} {
    variable frame_ns
    variable sample_ns
    set offset [dict get $sample_ns $path]
    set frame [expr {floor(($t * 1e9 - $offset) / $frame_ns + 1e-9)}]
    return [expr {($frame * $frame_ns + $offset) * 1e-9}]
}

# Each sample's hold runs from the rise of its path's raw hold phase after the
# sampling instant and is read 1 ns before that phase falls, because the next
# stage's switch opens there. The result lists path, sampling instant, hold
# start and read instant of every sample.
proc measure::read_instants {record instants level} {
    variable frame_ns
    variable hold_phase
    variable read_lead_ns
    foreach {path phase} $hold_phase {
        set rises($path) [crossings $record $phase $level rise]
        set falls($path) [crossings $record $phase $level fall]
    }
    set result {}
    foreach {path t} $instants {
        set phase [dict get $hold_phase $path]
        set limit [expr {$t + $frame_ns * 1e-9}]
        if {[catch {first_between $falls($path) $t $limit} fall]} {
            error "no $phase fall within a frame after the sample at [expr {$t * 1e9}] ns"
        }
        if {[catch {first_between $rises($path) $t $fall} begin]} {
            error "no $phase rise between the sample at [expr {$t * 1e9}] ns and its read"
        }
        lappend result $path $t $begin [expr {$fall - $read_lead_ns * 1e-9}]
    }
    return $result
}

# HELD SAMPLES
proc measure::held_samples {record reads} {
    set result {}
    foreach {path t begin read} $reads {
        lappend result [at $record o$path $read]
    }
    return $result
}

# Read instant and held value of every sample, as pairs
proc measure::held_pairs {record reads} {
    set result {}
    foreach {path t begin read} $reads {
        lappend result [list $read [at $record o$path $read]]
    }
    return $result
}

proc measure::input_samples {record reads delay} {
    set result {}
    foreach {path t begin read} $reads {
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

# Amplitude of every bin from DC to fs/2 against a full-scale sine of peak
# amplitude full_scale (dBFS). DC and fs/2 have no image, so their power is
# not doubled.
proc measure::spectrum_dbfs {samples full_scale} {
    set count [llength $samples]
    if {$count < 8 || $count % 2} {
        error "a spectrum needs an even number of samples, at least 8, not $count"
    }
    if {![string is double -strict $full_scale] || !($full_scale > 0)} {
        error "full scale '$full_scale' is not positive"
    }
    set result {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set images [expr {$bin == 0 || $bin == $count / 2 ? 1.0 : 4.0}]
        set amplitude_squared [expr {$images * [bin_power $samples $bin] / double($count * $count)}]
        lappend result [expr {10.0 * log10(max($amplitude_squared, 1e-30) / ($full_scale * $full_scale))}]
    }
    return $result
}

# APERTURE
# Delay from the phi_s falling edge to the instant whose input best matches the
# held samples, by golden-section search on the summed squared error.
proc measure::squared_error {record reads delay held} {
    set sum 0.0
    foreach value $held input [input_samples $record $reads $delay] {
        set sum [expr {$sum + ($value - $input) ** 2}]
    }
    return $sum
}

proc measure::fit_aperture {record reads {low_ns -3.0} {high_ns 6.0}} {
    set held [held_samples $record $reads]
    return [minimum [list measure::aperture_error $record $reads $held] $low_ns $high_ns 90 40]
}

proc measure::aperture_error {record reads held delay_ns} {
    return [squared_error $record $reads [expr {$delay_ns * 1e-9}] $held]
}

# MINIMUM
# Argument of the least value of cost (a command prefix taking x) between low
# and high: the best of a grid of steps, then a golden-section search over
# the grid steps on either side of it.
proc measure::minimum {cost low high steps iterations} {
    set best $low
    set best_value Inf
    for {set step 0} {$step <= $steps} {incr step} {
        set x [expr {$low + ($high - $low) * $step / double($steps)}]
        set value [{*}$cost $x]
        if {$value < $best_value} {
            set best_value $value
            set best $x
        }
    }
    set span [expr {($high - $low) / double($steps)}]
    set a [expr {$best - $span}]
    set b [expr {$best + $span}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set c [expr {$b - $ratio * ($b - $a)}]
        set d [expr {$a + $ratio * ($b - $a)}]
        if {[{*}$cost $c] < [{*}$cost $d]} {
            set b $d
        } else {
            set a $c
        }
    }
    return [expr {($a + $b) / 2.0}]
}

# Worst held sample against the input one aperture delay after its edge (V)
proc measure::worst_error {record reads aperture_ns} {
    set held [held_samples $record $reads]
    set inputs [input_samples $record $reads [expr {$aperture_ns * 1e-9}]]
    set worst 0.0
    foreach value $held input $inputs {
        set error [expr {$value - $input}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return $worst
}

# COMMON MODE
# Time from the start of each hold until the output CM stays within tolerance
# of its value at the read instant; worst over the record (ns).
proc measure::cm_settle_ns {record reads tolerance} {
    set time [dict get $record time]
    set worst 0.0
    foreach {path t begin end} $reads {
        set cm [column $record cm$path]
        set final [at $record cm$path $end]
        at $record cm$path $begin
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

# Output CM at each read instant farthest from reference, signed (V)
proc measure::held_cm {record reads reference} {
    set values {}
    foreach {path t begin read} $reads {
        lappend values [at $record cm$path $read]
    }
    return [farthest $values $reference]
}

# Lowest value of any of the named columns from t on (V)
proc measure::lowest {record names from} {
    set time [dict get $record time]
    if {[llength $names] == 0} {
        error "no columns to search"
    }
    if {$from > [lindex $time end]} {
        error "time $from lies outside the record"
    }
    set low Inf
    foreach name $names {
        foreach t $time value [column $record $name] {
            if {$t >= $from && $value < $low} {
                set low $value
            }
        }
    }
    return $low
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

# Mean held value of each path and mean input at its sampling instants
proc measure::path_means {record reads} {
    foreach path {a b} {
        set held($path) {}
        set input($path) {}
    }
    foreach {path t begin read} $reads {
        lappend held($path) [at $record o$path $read]
        lappend input($path) [at $record vin $t]
    }
    set result {}
    foreach path {a b} {
        dict set result $path [list [mean $held($path)] [mean $input($path)]]
    }
    return $result
}

# Mean of path a's held samples less mean of path b's (V)
proc measure::path_offset {record reads} {
    set means [path_means $record $reads]
    return [expr {[lindex [dict get $means a] 0] - [lindex [dict get $means b] 0]}]
}

# Fails when either path's mean held value is farther than tolerance from its
# mean input, so a dead or inverted path cannot pass as a small offset.
proc measure::live_paths {record reads tolerance} {
    dict for {path pair} [path_means $record $reads] {
        lassign $pair held input
        if {abs($held - $input) > $tolerance} {
            error [format "path %s holds %.4f V against an input of %.4f V" $path $held $input]
        }
    }
}

proc measure::require_near {what value reference tolerance} {
    if {abs($value - $reference) > $tolerance} {
        error [format "%s is %.4f V against %.4f V" $what $value $reference]
    }
    return $value
}

# TEST MODE
# A hold phase high for longer than freeze_ns is a path frozen in test mode.
# The frozen value is read 20 ns after test_ready rises inside that stretch,
# as the tester would, and is judged against the input when the freeze began.
proc measure::frozen {record path phase level} {
    variable freeze_ns
    variable ready_delay_ns
    lassign [long_high $record $phase $level [expr {$freeze_ns * 1e-9}]] rise fall
    set ready [first_between [crossings $record ready $level rise] $rise $fall]
    set read [expr {$ready + $ready_delay_ns * 1e-9}]
    if {$read >= $fall} {
        error "path $path resumes before its frozen value is read"
    }
    return [dict create value [at $record o$path $read] input [at $record vin $rise] \
        freeze $rise resume $fall read $read]
}

# First held sample of the idle path after a frozen path resumes, less the
# same path's next sample a frame later, at the same input (V). The idle path
# samples at its own edge just before the frozen phase falls.
proc measure::resume_error {record frozen_path resume level} {
    variable frame_ns
    set idle [expr {$frozen_path eq "a" ? "b" : "a"}]
    set first [sample_before $idle $resume]
    set next [expr {$first + $frame_ns * 1e-9}]
    set input_first [at $record vin $first]
    set input_next [at $record vin $next]
    if {abs($input_first - $input_next) > 1e-3} {
        error "the input changes between the samples of path $idle at [expr {$first * 1e9}] and [expr {$next * 1e9}] ns"
    }
    lassign [held_samples $record [read_instants $record [list $idle $first $idle $next] $level]] held_first held_next
    return [expr {$held_first - $held_next}]
}

# DROOP
# Value of a list farthest from reference, as a signed deviation
proc measure::farthest {values reference} {
    if {[llength $values] == 0} {
        error "no values to judge"
    }
    set worst 0.0
    foreach value $values {
        if {abs($value - $reference) > abs($worst)} {
            set worst [expr {$value - $reference}]
        }
    }
    return $worst
}

# The frozen hold begins at the last rise of the held path's hold phase.
proc measure::freeze_start {record name level} {
    set rises [crossings $record $name $level rise]
    if {[llength $rises] == 0} {
        error "$name never rose"
    }
    return [lindex $rises end]
}

# First and last droop reads: 44 ns after a rise of the hold phase, before the
# next stage lets go of its far plate, from at least 0.3 us after the freeze
# and over a full 5 us.
proc measure::droop_reads {frozen} {
    variable frame_ns
    variable droop_phase_ns
    set frame [expr {$frame_ns * 1e-9}]
    set phase [expr {$droop_phase_ns * 1e-9}]
    set first [expr {$frozen + $phase + ceil((0.3e-6 - $phase) / $frame - 1e-9) * $frame}]
    return [list $first [expr {$first + 5e-6}]]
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

# START-UP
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

# AC OPERATING POINT
# Prints the AC run's distance (mV) from the transient hold levels. It fails
# on a missing, non-numeric or negative distance.
proc measure::operating_point_error {record} {
    set error_mv [lindex [column $record op_error_mv] 0]
    format %g $error_mv
    if {!($error_mv >= 0)} {
        error "the operating point error $error_mv is negative"
    }
    figure op_error_mv $error_mv
    return $error_mv
}

# As operating_point_error, and fails unless the distance lies below limit_mv,
# for a bench with no row on it, since margins read off another point mean
# nothing.
proc measure::hold_operating_point {record limit_mv} {
    set error_mv [operating_point_error $record]
    if {!($error_mv < $limit_mv)} {
        error "the AC operating point is $error_mv mV from the hold levels"
    }
    return $error_mv
}

# LOOP GAIN
# Frequency, magnitude (dB) and phase (deg) of a loop gain T given as real and
# imaginary columns over frequency, as one flat list. The phase is unwrapped
# from the first point.
proc measure::loop_curve {record real_name imaginary_name} {
    set frequency [dict get $record time]
    set real [column $record $real_name]
    set imaginary [column $record $imaginary_name]
    if {[llength $frequency] < 2} {
        error "too few points for a loop gain"
    }
    if {[lindex $frequency 0] <= 0} {
        error "frequency must be positive"
    }

    set pi [expr {acos(-1)}]
    set previous_phase 0.0
    set result {}
    foreach f $frequency re $real im $imaginary {
        set db [expr {10.0 * log10($re * $re + $im * $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        while {$phase - $previous_phase > 180.0} {
            set phase [expr {$phase - 360.0}]
        }
        while {$phase - $previous_phase < -180.0} {
            set phase [expr {$phase + 360.0}]
        }
        lappend result $f $db $phase
        set previous_phase $phase
    }
    return $result
}

# Unity-gain frequency (Hz) and phase margin (deg) of a loop gain. T is the
# return ratio, positive at low frequency for negative feedback. The crossing
# is interpolated in log frequency.
proc measure::loop_margin {record real_name imaginary_name} {
    set curve [loop_curve $record $real_name $imaginary_name]
    set first [lindex [column $record $real_name] 0]
    if {$first <= 0} {
        error "$real_name has the sign of positive feedback at [lindex $curve 0] Hz"
    }

    set previous_db ""
    foreach {f db phase} $curve {
        if {$previous_db ne "" && $previous_db >= 0.0 && $db < 0.0} {
            set fraction [expr {$previous_db / ($previous_db - $db)}]
            set log_f [expr {log10($previous_f) + $fraction * (log10($f) - log10($previous_f))}]
            set crossing_phase [expr {$previous_phase + $fraction * ($phase - $previous_phase)}]
            return [list [expr {10.0 ** $log_f}] [expr {180.0 + $crossing_phase}]]
        }
        set previous_f $f
        set previous_db $db
        set previous_phase $phase
    }
    error "$real_name never falls through unity"
}

# Magnitude of a complex column at frequency f (dB)
proc measure::magnitude_db {record real_name imaginary_name f} {
    set re [at $record $real_name $f]
    set im [at $record $imaginary_name $f]
    return [expr {10.0 * log10($re * $re + $im * $im)}]
}

# Static gain error 1 - A beta / (1 + A beta) = 1 / (1 + T) of a closed loop,
# with T read at a frequency f (Hz) low enough that it is flat. A phase of
# more than 10 deg at f means that f is not low enough.
proc measure::static_error {record real_name imaginary_name f} {
    set re [at $record $real_name $f]
    set im [at $record $imaginary_name $f]
    if {$re <= 0} {
        error "$real_name has the sign of positive feedback at $f Hz"
    }
    if {abs($im) > $re * tan(10.0 * acos(-1) / 180.0)} {
        error "$real_name is not flat at $f Hz"
    }
    return [expr {1.0 / hypot(1.0 + $re, $im)}]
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

# LEAST SQUARES
# Coefficients of the basis functions that best fit values, from the normal
# equations; rows holds each point's basis values.
proc measure::least_squares {rows values} {
    if {[llength $rows] != [llength $values]} {
        error "[llength $rows] rows against [llength $values] values"
    }
    set size [llength [lindex $rows 0]]
    if {$size == 0 || [llength $rows] < $size} {
        error "[llength $rows] points cannot fit $size coefficients"
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set matrix($i,$j) 0.0
        }
    }
    foreach row $rows value $values {
        if {[llength $row] != $size} {
            error "a row has [llength $row] basis values, not $size"
        }
        for {set i 0} {$i < $size} {incr i} {
            set a [lindex $row $i]
            for {set j 0} {$j < $size} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) + $a * [lindex $row $j]}]
            }
            set matrix($i,$size) [expr {$matrix($i,$size) + $a * $value}]
        }
    }

    # Gaussian elimination with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            if {abs($matrix($i,$column)) > abs($matrix($pivot,$column))} {
                set pivot $i
            }
        }
        if {abs($matrix($pivot,$column)) < 1e-300} {
            error "the basis functions are not independent over these points"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $matrix($column,$j)
            set matrix($column,$j) $matrix($pivot,$j)
            set matrix($pivot,$j) $swap
        }
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            set factor [expr {$matrix($i,$column) / $matrix($column,$column)}]
            for {set j $column} {$j <= $size} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) - $factor * $matrix($column,$j)}]
            }
        }
    }
    set result [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum $matrix($i,$size)
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - $matrix($i,$j) * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / $matrix($i,$i)}]
    }
    return $result
}

# Coefficients c0, c1 ... of the polynomial of a degree through xs and ys
proc measure::polyfit {xs ys degree} {
    set rows {}
    foreach x $xs {
        set row {}
        for {set power 0} {$power <= $degree} {incr power} {
            lappend row [expr {double($x) ** $power}]
        }
        lappend rows $row
    }
    return [least_squares $rows $ys]
}

# Offset, gain and cubic coefficient of y = offset + gain (x + cubic x^3)
proc measure::cubic_transfer {xs ys} {
    set rows [lmap x $xs {list 1.0 $x [expr {$x ** 3}]}]
    lassign [least_squares $rows $ys] offset gain third
    if {$gain == 0.0} {
        error "the transfer has no gain"
    }
    return [dict create offset $offset gain $gain cubic [expr {$third / $gain}]]
}

# Memory of a sample-and-hold that holds levels twice each: the first value of each level
# less the second, against m1 (x - p) + m3 (x^3 - p^3), where p is the level before (the
# first level follows start). Returns m1 and m3.
proc measure::step_memory {levels firsts seconds start} {
    if {[llength $levels] != [llength $firsts] || [llength $levels] != [llength $seconds]} {
        error "levels, first and second values differ in number"
    }
    set rows {}
    set differences {}
    set previous $start
    foreach level $levels first $firsts second $seconds {
        lappend rows [list [expr {$level - $previous}] [expr {$level ** 3 - $previous ** 3}]]
        lappend differences [expr {$first - $second}]
        set previous $level
    }
    return [least_squares $rows $differences]
}

# Floor, amplitude and time constant of v = floor + amplitude exp(-t / tau),
# by a search over tau with the other two fitted at each step. The time
# constant is sought between the shortest step and twice the span.
proc measure::exponential_fit {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 4} {
        error "an exponential needs at least four points"
    }
    set sorted [lsort -real $times]
    set shortest Inf
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        if {$b > $a} {
            set shortest [expr {min($shortest, $b - $a)}]
        }
    }
    set span [expr {[lindex $sorted end] - [lindex $sorted 0]}]
    if {!($span > 0.0)} {
        error "an exponential needs points at more than one time"
    }
    set first [lindex $sorted 0]
    set low [expr {log($shortest)}]
    set high [expr {log(2.0 * $span)}]

    set tau [expr {exp([minimum [list measure::exponential_error $times $values $first] $low $high 200 60])}]
    lassign [exponential_at $times $values $first $tau] floor amplitude
    # The amplitude is referred to t = 0, not to the first point.
    return [dict create floor $floor amplitude [expr {$amplitude * exp($first / $tau)}] tau $tau]
}

proc measure::exponential_error {times values first log_tau} {
    return [lindex [exponential_at $times $values $first [expr {exp($log_tau)}]] 2]
}

# Floor, amplitude at the first time, and squared error for one tau
proc measure::exponential_at {times values first tau} {
    set rows [lmap t $times {list 1.0 [expr {exp(-($t - $first) / $tau)}]}]
    lassign [least_squares $rows $values] floor amplitude
    set error 0.0
    foreach row $rows value $values {
        set error [expr {$error + ($floor + $amplitude * [lindex $row 1] - $value) ** 2}]
    }
    return [list $floor $amplitude $error]
}

# DELAYS AND SETTLING
# Time from the first crossing of one column after a time to the next
# crossing of another (s)
proc measure::delay {record from from_direction to to_direction level after} {
    set start [first_after [crossings $record $from $level $from_direction] $after]
    if {$start eq ""} {
        error "$from has no $from_direction through $level after [expr {$after * 1e9}] ns"
    }
    set end [first_after [crossings $record $to $level $to_direction] $start]
    if {$end eq ""} {
        error "$to has no $to_direction through $level after [expr {$start * 1e9}] ns"
    }
    return [expr {$end - $start}]
}

proc measure::first_after {times after} {
    foreach t $times {
        if {$t > $after} {
            return $t
        }
    }
    return ""
}

# Time constant of the last stretch of an exponential approach to final
# between begin and end, from the last crossings of the distance from final
# down through high and low (s)
proc measure::settling_tau {record name begin end final high low} {
    if {!($high > $low && $low > 0.0)} {
        error "settling levels must satisfy high > low > 0"
    }
    lassign [distances $record $name $begin $end $final 1.0] times distances
    set crossing_high [last_fall $times $distances $high]
    set crossing_low [last_fall $times $distances $low]
    if {$crossing_high eq ""} {
        error "$name never comes within $high of $final"
    }
    if {$crossing_low eq "" || $crossing_low <= $crossing_high} {
        error "$name does not settle within $low of $final"
    }
    if {[lindex $distances end] >= $low} {
        error "$name does not settle within $low of $final"
    }
    return [expr {($crossing_low - $crossing_high) / log($high / $low)}]
}

# Times between begin and end, and the distance of a column from final over
# scale at each, once both ends lie inside the record
proc measure::distances {record name begin end final scale} {
    at $record $name $begin
    at $record $name $end
    set times {}
    set distances {}
    foreach t [dict get $record time] value [column $record $name] {
        if {$t >= $begin && $t <= $end} {
            lappend times $t
            lappend distances [expr {abs($value - $final) / $scale}]
        }
    }
    return [list $times $distances]
}

# Last instant at which a sampled series falls through level
proc measure::last_fall {times values level} {
    set result ""
    set previous_t ""
    foreach t $times value $values {
        if {$previous_t ne "" && $previous_value >= $level && $value < $level} {
            set result [expr {$previous_t + ($previous_value - $level) * ($t - $previous_t) / ($previous_value - $value)}]
        }
        set previous_t $t
        set previous_value $value
    }
    return $result
}

# Mean slope while the distance from final falls from 80 % to 20 % of the
# step from start to final, from its last fall through 80 % (V/s)
proc measure::slew_rate {record name begin end start final} {
    set step [expr {abs($final - $start)}]
    if {$step == 0.0} {
        error "no step to slew"
    }
    lassign [distances $record $name $begin $end $final $step] times distances
    set upper [last_fall $times $distances 0.8]
    if {$upper eq ""} {
        error "$name never falls through 80 % of its step"
    }
    set lower ""
    foreach t [lrange $times 1 end] previous_t [lrange $times 0 end-1] \
        distance [lrange $distances 1 end] previous [lrange $distances 0 end-1] {
        if {$t > $upper && $previous >= 0.2 && $distance < 0.2} {
            set lower [expr {$previous_t + ($previous - 0.2) * ($t - $previous_t) / ($previous - $distance)}]
            break
        }
    }
    if {$lower eq ""} {
        error "$name never comes within 20 % of its step"
    }
    return [expr {0.6 * $step / ($lower - $upper)}]
}

# Time average of a column from one time to another, by the trapezoid rule
proc measure::average {record name from to} {
    if {!($to > $from)} {
        error "an average needs a window that ends after it starts"
    }
    set sum 0.0
    set previous_t $from
    set previous_value [at $record $name $from]
    at $record $name $to
    foreach t [dict get $record time] value [column $record $name] {
        if {$t <= $from} {
            continue
        }
        if {$t >= $to} {
            break
        }
        set sum [expr {$sum + 0.5 * ($value + $previous_value) * ($t - $previous_t)}]
        set previous_t $t
        set previous_value $value
    }
    set last [at $record $name $to]
    set sum [expr {$sum + 0.5 * ($last + $previous_value) * ($to - $previous_t)}]
    return [expr {$sum / ($to - $from)}]
}

# LONG SPECTRUM
# One-sided power of each bin from 0 to N/2 of a power-of-two record, by a
# radix-2 FFT. A tone of amplitude A reads A^2 / 2 in its bin, and the
# Nyquist and DC bins read the square of their level.
proc measure::power_spectrum {samples} {
    set count [llength $samples]
    if {$count < 8 || ($count & ($count - 1)) != 0} {
        error "a spectrum of $count samples needs a power of two of at least 8"
    }
    set bits [expr {round(log($count) / log(2))}]
    set real [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]
    for {set n 0} {$n < $count} {incr n} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {$n & (1 << $bit)} {
                set reversed [expr {$reversed | (1 << ($bits - 1 - $bit))}]
            }
        }
        lset real $reversed [expr {double([lindex $samples $n])}]
    }
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set angle [expr {-2.0 * $pi * $k / $size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set start $k} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set br [lindex $real $other]
                set bi [lindex $imaginary $other]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $real $start]
                set ai [lindex $imaginary $start]
                lset real $start [expr {$ar + $tr}]
                lset imaginary $start [expr {$ai + $ti}]
                lset real $other [expr {$ar - $tr}]
                lset imaginary $other [expr {$ai - $ti}]
            }
        }
    }
    set result {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set power [expr {([lindex $real $bin] ** 2 + [lindex $imaginary $bin] ** 2) / double($count) ** 2}]
        if {$bin != 0 && $bin != $count / 2} {
            set power [expr {2.0 * $power}]
        }
        lappend result $power
    }
    return $result
}

# Fundamental over the largest other bin, DC left out (dB)
proc measure::sfdr_db {samples signal_bin} {
    set powers [power_spectrum $samples]
    if {$signal_bin <= 0 || $signal_bin >= [llength $powers]} {
        error "signal bin $signal_bin lies outside the spectrum"
    }
    set fundamental [lindex $powers $signal_bin]
    if {$fundamental <= 0.0} {
        error "no signal at bin $signal_bin"
    }
    set spur 0.0
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        if {$bin != $signal_bin} {
            set spur [expr {max($spur, [lindex $powers $bin])}]
        }
    }
    return [expr {10.0 * log10($fundamental / max($spur, 1e-300))}]
}

# FIGURES
proc measure::figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}
