#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. scripts measure.tcl]

set passed 0
set failed 0
set here [file dirname [file normalize [info script]]]
set pi [expr {acos(-1)}]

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

# SYNTHETIC RECORDS
# vin is a 2.1875 MHz sine of 0.5 V; each output column reads at t the input
# at t - 52 ns + delay, so the held value at every read instant is known.
proc sine {t} {
    global pi
    return [expr {0.5 * sin(2.0 * $pi * 2.1875e6 * $t + 0.3)}]
}

proc synthetic {delay_ns {errors {}} {end_ns 3300.0}} {
    set record [dict create time {} vin {} oa {} ob {}]
    for {set step 0} {$step * 0.5 <= $end_ns} {incr step} {
        set t [expr {$step * 0.5e-9}]
        dict lappend record time $t
        dict lappend record vin [sine $t]
        set held [sine [expr {$t - 52e-9 + $delay_ns * 1e-9}]]
        dict lappend record oa $held
        dict lappend record ob $held
    }
    return $record
}

# spectrum of known tones
set samples {}
for {set n 0} {$n < 64} {incr n} {
    lappend samples [expr {0.5 * sin(2 * $pi * 7 * $n / 64.0 + 0.2)
        + 0.5e-3 * sin(2 * $pi * 14 * $n / 64.0)
        + 0.25e-3 * cos(2 * $pi * 35 * $n / 64.0)
        + 1.0e-3 * sin(2 * $pi * 25 * $n / 64.0 + 1.0)}]
}
set expected [expr {10 * log10((0.5e-3 ** 2 + 0.25e-3 ** 2) / 0.25)}]
set thd [measure::thd_db $samples 7]
check "thd of known harmonics, folded fifth included" {abs($thd - $expected) < 0.05}
set spur [measure::spur_dbc $samples 25 7]
check "spur at fs/2 - fin" {abs($spur - (-54.0)) < 0.05}

set clean {}
for {set n 0} {$n < 64} {incr n} {
    lappend clean [expr {0.5 * sin(2 * $pi * 7 * $n / 64.0 + 0.2)}]
}
check "clean sine floor" {[measure::thd_db $clean 7] < -200}
check "fold of order 5" {[measure::folded_bin 35 64] == 29}
check_error "empty spectrum" {measure::thd_db {0 0 0 0 0 0 0 0 0 0} 1} "no signal*"

# instants
set list [measure::instants 500 4]
set paths [lmap {path t} $list {set path}]
set times [lmap {path t} $list {expr {round($t * 1e10)}}]
check "sampling instants alternate paths" {$paths eq {a b a b} && $times eq {5450 5950 6450 6950}}

# aperture, both signs
set record [synthetic 1.3]
set aperture [measure::fit_aperture $record 0 64]
check "aperture of a late sample" {abs($aperture - 1.3) < 0.01}
check "error at fitted aperture" {abs([measure::worst_error $record 0 64 $aperture]) < 1e-5}
set record [synthetic -0.8]
set aperture [measure::fit_aperture $record 0 64]
check "aperture of an early sample" {abs($aperture + 0.8) < 0.01}
check "error at zero aperture is the slope" {abs([measure::worst_error $record 0 64 0.0]) > 4e-3}

# worst error in both orders
proc with_errors {record errors} {
    set oa [dict get $record oa]
    set time [dict get $record time]
    foreach {k error} $errors {
        set read [expr {(($k / 2) * 100.0 + ($k % 2 ? 95.0 : 45.0) + 52.0) * 1e-9}]
        set column [expr {$k % 2 ? "ob" : "oa"}]
        set values [dict get $record $column]
        set index [expr {round($read / 0.5e-9)}]
        for {set i [expr {$index - 2}]} {$i <= $index + 2} {incr i} {
            lset values $i [expr {[lindex $values $i] + $error}]
        }
        dict set record $column $values
    }
    return $record
}
set base [synthetic 0.0]
set first [with_errors $base {2 3e-3 5 -5e-3}]
set second [with_errors $base {2 -5e-3 5 3e-3}]
check "worst error, larger one last" {abs([measure::worst_error $first 0 64 0.0] + 5e-3) < 1e-6}
check "worst error, larger one first" {abs([measure::worst_error $second 0 64 0.0] + 5e-3) < 1e-6}

# path offset sign
set offset_record [dict create time {} vin {} oa {} ob {}]
for {set step 0} {$step <= 2000} {incr step} {
    dict lappend offset_record time [expr {$step * 1e-9}]
    dict lappend offset_record vin 0.0
    dict lappend offset_record oa 2e-3
    dict lappend offset_record ob -1e-3
}
check "path offset a less b" {abs([measure::path_offset $offset_record 0 8] - 3e-3) < 1e-9}
set swapped [dict replace $offset_record oa [dict get $offset_record ob] ob [dict get $offset_record oa]]
check "path offset b less a" {abs([measure::path_offset $swapped 0 8] + 3e-3) < 1e-9}

# common-mode settling: exponential from 0.6 V above final, 2 ns time constant
set cm_record [dict create time {} cma {} cmb {}]
for {set step 0} {$step <= 2000} {incr step} {
    set t [expr {$step * 0.1e-9}]
    set frame_t [expr {fmod($t * 1e9, 100.0)}]
    set since_a [expr {$frame_t - 51.0}]
    set cma [expr {$since_a >= 0 && $since_a < 47 ? 0.6 + 0.6 * exp(-$since_a / 2.0) : 1.2}]
    set since_b [expr {fmod($frame_t + 100.0 - 1.0, 100.0)}]
    set cmb [expr {$since_b < 47 ? 0.6 + 0.6 * exp(-$since_b / 4.0) : 1.2}]
    dict lappend cm_record time $t
    dict lappend cm_record cma $cma
    dict lappend cm_record cmb $cmb
}
set expected [expr {4.0 * log(0.6 / 1e-3)}]
set settle [measure::cm_settle_ns $cm_record 0 3 1e-3]
check "cm settling takes the slower path" {abs($settle - $expected) < 0.2}

# droop, falling and rising
set droop_record [dict create time {} oa {}]
for {set step 0} {$step <= 600} {incr step} {
    dict lappend droop_record time [expr {$step * 1e-8}]
    dict lappend droop_record oa [expr {0.5 - 2e-3 * $step / 600.0}]
}
check "falling droop" {abs([measure::droop $droop_record oa 1e-6 5e-6] + 2e-3 * 400 / 600.0) < 1e-7}
dict set droop_record oa [lmap value [dict get $droop_record oa] {expr {1.0 - $value}}]
check "rising droop" {abs([measure::droop $droop_record oa 1e-6 5e-6] - 2e-3 * 400 / 600.0) < 1e-7}
check_error "droop past the record" {measure::droop $droop_record oa 1e-6 7e-6} "*outside*"

# droop read once per frame, a kick between reads left out
proc kicked {slope} {
    set record [dict create time {} oa {}]
    for {set step 0} {$step <= 6000} {incr step} {
        set t [expr {$step * 1e-9}]
        set kick [expr {$step % 100 == 50 ? -3e-3 : 0.0}]
        dict lappend record time $t
        dict lappend record oa [expr {0.5 + $slope * $t + $kick}]
    }
    return $record
}
set record [kicked -400.0]
check "frame droop leaves out the kick" {abs([measure::frame_droop $record oa 0.3e-6 5.3e-6] + 2e-3) < 1e-9}
check "any-instant droop sees the kick" {[measure::droop $record oa 0.3e-6 5.3e-6] < -4.9e-3}
set record [kicked 400.0]
check "rising frame droop" {abs([measure::frame_droop $record oa 0.3e-6 5.3e-6] - 2e-3) < 1e-9}
check_error "frame droop past the record" {measure::frame_droop $record oa 0.3e-6 7e-6} "*outside*"

# edges
set edge_record [dict create time {0 1 2 3 4} p {0 1 0 1 0}]
check "rising crossings" {[measure::crossings $edge_record p 0.5 rise] eq {0.5 2.5}}
check "falling crossings" {[measure::crossings $edge_record p 0.5 fall] eq {1.5 3.5}}

# long stretches
set phase_record [dict create time {0 10 20 30 40 50 60 400 410 420 430} p2 {0 1 1 0 0 1 1 1 0 0 1}]
check "long stretch found after a short one" {[measure::long_high $phase_record p2 0.5 100] eq {45.0 405.0}}
check_error "no long stretch" {measure::long_high $phase_record p2 0.5 1000} "*never stays high*"
check "first event inside a stretch" {[measure::first_between {5 100 300} 45 405] == 100}
check_error "no event inside a stretch" {measure::first_between {5 500} 45 405} "no event*"

# settled from
check "settled after the last excursion" {[measure::settled_from {{1 0.3} {2 0.251} {3 0.27} {4 0.252} {5 0.249}} 0.25 0.01] == 4}
check_error "never settled" {measure::settled_from {{1 0.25} {2 0.3}} 0.25 0.01} "*not settled*"

# device stress, worst device first and last
set devices [measure::device_terminals [file join $here cases stress_pair.spice]]
check "devices read from a netlist" {[llength $devices] == 2 && [lindex $devices 1] eq {M2 low gate vss}}
set stress_record [dict create time {0 1 2} vin {0.5 0.2 0.3} vout {0.5 0.8 0.3} gate {1.6 1.9 0.0} vss {0 0 0} low {0.1 0.2 0.1}]
check "stress is the largest terminal difference" {abs([measure::stress $stress_record $devices] - 1.9) < 1e-9}
check "stress in the other order" {abs([measure::stress $stress_record [lreverse $devices]] - 1.9) < 1e-9}
dict set stress_record gate {0.6 0.2 -1.7}
check "stress of a negative gate" {abs([measure::stress $stress_record $devices] - 2.0) < 1e-9}
check_error "netlist without devices" {measure::device_terminals [file join $here cases garbled.dat]} "*no MOSFET*"

# broken records
check_error "missing record" {measure::read_record [file join $here cases absent.dat]} "*missing*"
check_error "garbled record" {measure::read_record [file join $here cases garbled.dat]} "*not a number*"
check_error "record without header" {measure::read_record [file join $here cases no_header.dat]} "*no header*"
check_error "record with a short row" {measure::read_record [file join $here cases short_row.dat]} "*values*"
check_error "record running backwards" {measure::read_record [file join $here cases backwards.dat]} "*backwards*"
check_error "missing column" {measure::column $edge_record oa} "*no column*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
