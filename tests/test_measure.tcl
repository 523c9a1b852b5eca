#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts merge_fingers.tcl]
source [file join [file dirname [info script]] .. scripts compare_netlists.tcl]
source [file join [file dirname [info script]] .. scripts schematic_picture.tcl]
source [file join [file dirname [info script]] .. scripts logic_bench.tcl]
source [file join [file dirname [info script]] .. scripts datasheet_plots.tcl]
source [file join [file dirname [info script]] .. scripts model_defaults.tcl]

source [file join [file dirname [info script]] harness.tcl]
set here [file dirname [file normalize [info script]]]
set pi [expr {acos(-1)}]

# SYNTHETIC RECORDS
# vin is a 2.1875 MHz sine of 0.5 V unless a DC input is given.
proc sine {t} {
    global pi
    return [expr {0.5 * sin(2.0 * $pi * 2.1875e6 * $t + 0.3)}]
}

# Trapezoid of 1.2 V with 150 ps edges centred on rise and fall (ns)
proc pulse_level {t rise fall} {
    set half_edge 0.075
    if {$t <= $rise - $half_edge || $t >= $fall + $half_edge} {
        return 0.0
    }
    if {$t < $rise + $half_edge} {
        return [expr {1.2 * ($t - $rise + $half_edge) / 0.15}]
    }
    if {$t > $fall - $half_edge} {
        return [expr {1.2 * ($fall + $half_edge - $t) / 0.15}]
    }
    return 1.2
}

# Raw bench phases: phi1 1 to 48 ns, phi2 51 to 98 ns plus skew
proc raw_phases {t_ns skew_ns {rise_shift_ns 0.0}} {
    set frame_t [expr {fmod($t_ns, 100.0)}]
    return [list [pulse_level $frame_t [expr {1.0 + $rise_shift_ns}] 48.0] \
        [pulse_level $frame_t [expr {51.0 + $rise_shift_ns}] [expr {98.0 + $skew_ns}]]]
}

# Held outputs of both paths on a 0.5 ns grid. Sample k (even on path a, odd
# on path b, from t = 0) holds input(t_s + delay) + its path's offset + its
# own error from the start of its hold phase until 0.5 ns before that phase
# falls; there the next stage kicks it by 50 mV for 3.5 ns, and otherwise the
# idle output reads 0. The output CM holds cm_a or cm_b with a 0.3 V step in
# the first 3 ns of each hold, and sits at 1.2 V while idle.
proc held_record {args} {
    set options [dict merge {skew 0.0 delay 0.0 input sine offset_a 0.0 offset_b 0.0
        errors {} end 3300.0 cm_a 0.6 cm_b 0.6 kick 0.05} $args]
    dict with options {}
    set record [dict create time {} vin {} oa {} ob {} cma {} cmb {} phi1 {} phi2 {}]
    for {set step 0} {$step * 0.5 <= $end} {incr step} {
        set t_ns [expr {$step * 0.5}]
        set frame [expr {int($t_ns / 100.0)}]
        set frame_t [expr {$t_ns - 100.0 * $frame}]
        lassign [raw_phases $t_ns $skew] phi1 phi2

        # path a holds sample 2 frame
        set fall_a [expr {98.0 + $skew}]
        set oa 0.0
        set cma 1.2
        if {$frame_t >= 51.0 && $frame_t < $fall_a + 3.0} {
            set k [expr {2 * $frame}]
            set oa [expr {[source_value $input [expr {($frame * 100.0 + 45.0 + $delay) * 1e-9}]] + $offset_a}]
            if {[dict exists $errors $k]} {
                set oa [expr {$oa + [dict get $errors $k]}]
            }
            if {$frame_t >= $fall_a - 0.5} {
                set oa [expr {$oa + $kick}]
            }
            set cma [expr {$frame_t < 54.0 ? $cm_a + 0.3 : $cm_a}]
        }

        # path b holds sample 2 frame - 1
        set ob 0.0
        set cmb 1.2
        if {$frame >= 1 && $frame_t >= 1.0 && $frame_t < 51.0} {
            set k [expr {2 * $frame - 1}]
            set ob [expr {[source_value $input [expr {($frame * 100.0 - 5.0 + $delay) * 1e-9}]] + $offset_b}]
            if {[dict exists $errors $k]} {
                set ob [expr {$ob + [dict get $errors $k]}]
            }
            if {$frame_t >= 47.5} {
                set ob [expr {$ob + $kick}]
            }
            set cmb [expr {$frame_t < 4.0 ? $cm_b + 0.3 : $cm_b}]
        }

        dict lappend record time [expr {$t_ns * 1e-9}]
        dict lappend record vin [source_value $input [expr {$t_ns * 1e-9}]]
        foreach name {oa ob cma cmb phi1 phi2} {
            dict lappend record $name [set $name]
        }
    }
    return $record
}

proc source_value {input t} {
    if {$input eq "sine"} {
        return [sine $t]
    }
    return $input
}

proc read_times_ns {reads} {
    set result {}
    foreach {path t begin read} $reads {
        lappend result $path [expr {round($t * 1e10) / 10.0}] [expr {round($begin * 1e10) / 10.0}] \
            [expr {round($read * 1e10) / 10.0}]
    }
    return $result
}

proc write_record {path names record} {
    set handle [open $path w]
    puts $handle " [join $names {  }]"
    set columns [lmap name $names {dict get $record $name}]
    set count [llength [lindex $columns 0]]
    for {set i 0} {$i < $count} {incr i} {
        puts $handle " [join [lmap column $columns {format %.9e [lindex $column $i]}] {  }]"
    }
    close $handle
}

# Runs a post script in its own folder under build/tests with the given
# records, and returns its exit status and the figures it printed.
proc run_post {name files {netlist ""}} {
    global here env
    set folder [file join [file dirname $here] build tests $name]
    file delete -force $folder
    file mkdir $folder
    foreach {file names record} $files {
        write_record [file join $folder $file] $names $record
    }
    if {$netlist ne ""} {
        file mkdir [file join $folder build xschem]
        file copy $netlist [file join $folder build xschem bootstrap_switch.spice]
    }
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.2
    set script [file join [file dirname $here] scripts post_$name.tcl]
    set previous [pwd]
    cd $folder
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    cd $previous
    set figures [dict create]
    foreach {line figure value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $figure $value
    }
    return [list $status $figures $output]
}

# True when a post script exited non-zero with the expected error and
# printed no figure of that name
proc post_failed {result name pattern} {
    lassign $result status figures output
    return [expr {$status != 0 && ![dict exists $figures $name] && [string match $pattern $output]}]
}

proc figure_of {result name} {
    set figures [lindex $result 1]
    if {![dict exists $figures $name]} {
        return missing
    }
    return [dict get $figures $name]
}

# SPECTRUM
section "spectrum" {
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
}

# SAMPLING INSTANTS
section "sampling instants" {
    set list [measure::instants 500 4]
    set paths [lmap {path t} $list {set path}]
    set times [lmap {path t} $list {expr {round($t * 1e10)}}]
    check "sampling instants alternate paths" {$paths eq {a b a b} && $times eq {5450 5950 6450 6950}}
    check "last a instant before a time" {[near [measure::sample_before a 1199.75e-9] 1145e-9 1e-15]}
    check "last b instant before a time" {[near [measure::sample_before b 1199.75e-9] 1195e-9 1e-15]}
    check "an instant is its own last" {[near [measure::sample_before b 1195e-9] 1195e-9 1e-15]}
}

# READ INSTANTS
section "read instants" {
    set base [held_record end 1000.0]
    set reads [measure::read_instants $base [measure::instants 500 4] 0.6]
    set expected {a 545.0 551.0 597.0 b 595.0 601.0 647.0 a 645.0 651.0 697.0 b 695.0 701.0 747.0}
    check "reads 1 ns before the next stage's edges" {[read_times_ns $reads] eq $expected}
    set early [held_record end 1000.0 skew -1.0]
    set reads [measure::read_instants $early [measure::instants 500 4] 0.6]
    set expected {a 545.0 551.0 596.0 b 595.0 601.0 647.0 a 645.0 651.0 696.0 b 695.0 701.0 747.0}
    check "read moves with a phi2 fall 1 ns early" {[read_times_ns $reads] eq $expected}
    set late [held_record end 1000.0 skew 1.0]
    set reads [measure::read_instants $late [measure::instants 500 2] 0.6]
    check "read moves with a phi2 fall 1 ns late" {[read_times_ns $reads] eq {a 545.0 551.0 598.0 b 595.0 601.0 647.0}}

    set reads [measure::read_instants $early [measure::instants 500 4] 0.6]
    set expected [lmap {path t begin read} $reads {sine $t}]
    set worst 0.0
    foreach value [measure::held_samples $early $reads] input $expected {
        set worst [expr {max($worst, abs($value - $input))}]
    }
    check "held values clean of the kick at 1 ns early skew" {$worst < 1e-9}
    check "the kick sits at the old fixed read" {abs([measure::at $early oa 597e-9] - [sine 545e-9]) > 0.04}

    set stuck $base
    dict set stuck phi2 [lmap t [dict get $base time] value [dict get $base phi2] {expr {$t > 640e-9 ? 1.2 : $value}}]
    check_error "phi2 stuck high" {measure::read_instants $stuck [measure::instants 500 4] 0.6} "no phi2 fall*645*"
    set stuck $base
    dict set stuck phi1 [lmap t [dict get $base time] value [dict get $base phi1] {expr {$t > 560e-9 ? 0.0 : $value}}]
    check_error "phi1 stuck low" {measure::read_instants $stuck [measure::instants 500 4] 0.6} "no phi1 fall*595*"
    check_error "phase column missing" {measure::read_instants [dict remove $base phi1] [measure::instants 500 2] 0.6} "*no column phi1"

    set shifted [dict create time {} phi1 {} phi2 {}]
    for {set step 0} {$step <= 2000} {incr step} {
        lassign [raw_phases [expr {$step * 0.5}] 0.0 2.0] phi1 phi2
        dict lappend shifted time [expr {$step * 0.5e-9}]
        dict lappend shifted phi1 $phi1
        dict lappend shifted phi2 $phi2
    }
    set reads [measure::read_instants $shifted [measure::instants 500 2] 0.6]
    check "hold starts at the phase rise" {[read_times_ns $reads] eq {a 545.0 553.0 597.0 b 595.0 603.0 647.0}}
}

# APERTURE
section "aperture" {
    set record [held_record delay 1.3]
    set reads [measure::read_instants $record [measure::instants 0 64] 0.6]
    set aperture [measure::fit_aperture $record $reads]
    check "aperture of a late sample" {abs($aperture - 1.3) < 0.01}
    check "error at fitted aperture" {abs([measure::worst_error $record $reads $aperture]) < 1e-5}
    set record [held_record delay -0.8]
    set aperture [measure::fit_aperture $record $reads]
    check "aperture of an early sample" {abs($aperture + 0.8) < 0.01}
    check "error at zero aperture is the slope" {abs([measure::worst_error $record $reads 0.0]) > 4e-3}
}

# WORST ERROR
section "worst error" {
    set first [held_record errors {2 3e-3 5 -5e-3}]
    set second [held_record errors {2 -5e-3 5 3e-3}]
    check "worst error, larger one last" {[near [measure::worst_error $first $reads 0.0] -5e-3 1e-6]}
    check "worst error, larger one first" {[near [measure::worst_error $second $reads 0.0] -5e-3 1e-6]}
}

# PATH OFFSET
section "path offset" {
    set offset_record [held_record input 0.2 offset_a 2e-3 offset_b -1e-3 end 1000.0]
    set reads [measure::read_instants $offset_record [measure::instants 0 16] 0.6]
    check "path offset a less b" {[near [measure::path_offset $offset_record $reads] 3e-3 1e-9]}
    set swapped [held_record input 0.2 offset_a -1e-3 offset_b 2e-3 end 1000.0]
    check "path offset b less a" {[near [measure::path_offset $swapped $reads] -3e-3 1e-9]}
}

# LIVE PATHS
section "live paths" {
    check_runs "both paths near their input" {measure::live_paths $offset_record $reads 20e-3}
    check_runs "a path 15 mV off passes" {measure::live_paths [held_record input 0.2 offset_b 15e-3 end 1000.0] $reads 20e-3}
    check_error "path a dead" {measure::live_paths [held_record input 0.2 offset_a -0.2 end 1000.0] $reads 20e-3} "path a *"
    check_error "path b dead" {measure::live_paths [held_record input 0.2 offset_b -0.2 end 1000.0] $reads 20e-3} "path b *"
    check_error "path a 25 mV off, b good" {measure::live_paths [held_record input 0.2 offset_a 25e-3 end 1000.0] $reads 20e-3} "path a *"
    check_error "path b 25 mV low, a good" {measure::live_paths [held_record input 0.2 offset_b -25e-3 end 1000.0] $reads 20e-3} "path b *"
    check_error "path a inverted" {measure::live_paths [held_record input 0.2 offset_a -0.4 end 1000.0] $reads 20e-3} "path a *"
    check "near within tolerance" {[measure::require_near held 0.214 0.2 15e-3] == 0.214}
    check_error "near, 16 mV high" {measure::require_near held 0.216 0.2 15e-3} "held is*"
    check_error "near, 16 mV low" {measure::require_near held -0.484 -0.5 15e-3} "held is*"
}

# COMMON MODE
section "common mode" {
    # Exponential from 0.6 V above final from the start of each hold, 2 ns time
    # constant on path a and 4 ns on path b; the hold starts 2 ns late.
    set cm_record [dict create time {} cma {} cmb {} phi1 {} phi2 {}]
    for {set step 0} {$step <= 4000} {incr step} {
        set t_ns [expr {$step * 0.1}]
        set frame_t [expr {fmod($t_ns, 100.0)}]
        set since_a [expr {$frame_t - 53.0}]
        set cma [expr {$since_a >= 0 && $since_a < 47 ? 0.6 + 0.6 * exp(-$since_a / 2.0) : 1.2}]
        set since_b [expr {fmod($frame_t + 100.0 - 3.0, 100.0)}]
        set cmb [expr {$since_b < 47 ? 0.6 + 0.6 * exp(-$since_b / 4.0) : 1.2}]
        lassign [raw_phases $t_ns 0.0 2.0] phi1 phi2
        dict lappend cm_record time [expr {$t_ns * 1e-9}]
        foreach name {cma cmb phi1 phi2} {
            dict lappend cm_record $name [set $name]
        }
    }
    set reads [measure::read_instants $cm_record [measure::instants 0 3] 0.6]
    set expected [expr {4.0 * log(0.6 / 1e-3)}]
    check "cm settling takes the slower path, from the phase rise" {abs([measure::cm_settle_ns $cm_record $reads 1e-3] - $expected) < 0.2}
    set reads [measure::read_instants $cm_record [measure::instants 0 1] 0.6]
    set expected [expr {2.0 * log(0.6 / 1e-3)}]
    check "cm settling of path a alone" {abs([measure::cm_settle_ns $cm_record $reads 1e-3] - $expected) < 0.2}

    set reads [measure::read_instants $base [measure::instants 0 16] 0.6]
    check "held cm, exact" {[near [measure::held_cm $base $reads 0.6] 0.0 1e-12]}
    check "held cm, worst on path b" {[near [measure::held_cm [held_record end 1000.0 cm_a 0.612 cm_b 0.58] $reads 0.6] -0.02 1e-9]}
    check "held cm, worst on path a" {[near [measure::held_cm [held_record end 1000.0 cm_a 0.58 cm_b 0.612] $reads 0.6] -0.02 1e-9]}
    check "held cm, worst high" {[near [measure::held_cm [held_record end 1000.0 cm_a 0.588 cm_b 0.62] $reads 0.6] 0.02 1e-9]}
    check_error "held cm without its column" {measure::held_cm [dict remove $base cmb] $reads 0.6} "*no column cmb"
}

# UNDERSHOOT
section "undershoot" {
    set low_record [dict create time {} x {} y {}]
    for {set step 0} {$step <= 300} {incr step} {
        set t [expr {$step * 1e-8}]
        dict lappend low_record time $t
        dict lappend low_record x [expr {$step == 20 ? -0.6 : ($step == 100 ? -0.1 : 0.3)}]
        dict lappend low_record y [expr {$step == 200 ? -0.25 : 0.4}]
    }
    check "lowest node, deepest in the last column" {[near [measure::lowest $low_record {x y} 0.5e-6] -0.25 1e-12]}
    check "lowest node, deepest in the first column" {[near [measure::lowest $low_record {y x} 0.5e-6] -0.25 1e-12]}
    check "lowest node before the start left out" {[near [measure::lowest $low_record {x} 0.5e-6] -0.1 1e-12]}
    check "lowest node from the start" {[near [measure::lowest $low_record {y x} 0.0] -0.6 1e-12]}
    check_error "lowest node without its column" {measure::lowest $low_record {x z} 0.5e-6} "*no column z"
    check_error "lowest node past the record" {measure::lowest $low_record {x y} 4e-6} "*outside*"
}

# DROOP
section "droop" {
    set droop_record [dict create time {} oa {}]
    for {set step 0} {$step <= 600} {incr step} {
        dict lappend droop_record time [expr {$step * 1e-8}]
        dict lappend droop_record oa [expr {0.5 - 2e-3 * $step / 600.0}]
    }
    check "falling droop" {abs([measure::droop $droop_record oa 1e-6 5e-6] + 2e-3 * 400 / 600.0) < 1e-7}
    dict set droop_record oa [lmap value [dict get $droop_record oa] {expr {1.0 - $value}}]
    check "rising droop" {abs([measure::droop $droop_record oa 1e-6 5e-6] - 2e-3 * 400 / 600.0) < 1e-7}
    check_error "droop past the record" {measure::droop $droop_record oa 1e-6 7e-6} "*outside*"

    # Droop read once per frame, with a kick between reads
    proc kicked {slope {bend 0.0}} {
        set record [dict create time {} oa {}]
        for {set step 0} {$step <= 6000} {incr step} {
            set t [expr {$step * 1e-9}]
            set kick [expr {$step % 100 == 50 ? -3e-3 : 0.0}]
            set recovery [expr {$bend > 0 && $t > $bend ? -2.0 * $slope * ($t - $bend) : 0.0}]
            dict lappend record time $t
            dict lappend record oa [expr {0.5 + $slope * $t + $recovery + $kick}]
        }
        return $record
    }
    set record [kicked -400.0]
    check "frame droop leaves out the kick" {abs([measure::frame_droop $record oa 0.3e-6 5.3e-6] + 2e-3) < 1e-9}
    check "any-instant droop sees the kick" {[measure::droop $record oa 0.3e-6 5.3e-6] < -4.9e-3}
    set record [kicked 400.0]
    check "rising frame droop" {abs([measure::frame_droop $record oa 0.3e-6 5.3e-6] - 2e-3) < 1e-9}
    check_error "frame droop past the record" {measure::frame_droop $record oa 0.3e-6 7e-6} "*outside*"
    set record [kicked -400.0 3.3e-6]
    check "frame droop that recovers keeps its worst" {abs([measure::frame_droop $record oa 0.3e-6 5.3e-6] + 1.2e-3) < 1e-9}
    set record [kicked 400.0 3.3e-6]
    check "rising frame droop that recovers keeps its worst" {abs([measure::frame_droop $record oa 0.3e-6 5.3e-6] - 1.2e-3) < 1e-9}
    check "farthest, larger last" {[measure::farthest {0.1 -0.3 0.5 0.2} 0.0] == 0.5}
    check "farthest, larger first" {[measure::farthest {-0.5 0.3 0.1 0.2} 0.0] == -0.5}
    check "farthest from a reference" {[near [measure::farthest {0.9 1.2 1.05} 1.0] 0.2 1e-12]}
    check_error "farthest of nothing" {measure::farthest {} 0.0} "no values*"

    lassign [measure::droop_reads 252.75e-9] first end
    check "first droop read 0.3 us on, at 44 ns in the frame" {[near $first 596.75e-9 1e-15]}
    check "droop read over 5 us" {[near [expr {$end - $first}] 5e-6 1e-15]}
}

# EDGES
section "edges" {
    set edge_record [dict create time {0 1 2 3 4} p {0 1 0 1 0}]
    check "rising crossings" {[measure::crossings $edge_record p 0.5 rise] eq {0.5 2.5}}
    check "falling crossings" {[measure::crossings $edge_record p 0.5 fall] eq {1.5 3.5}}
    check "first rise" {[measure::first_rise $edge_record p 0.5] == 0.5}
    check_error "no rise" {measure::first_rise $edge_record p 1.5} "p never rises*"
    check "freeze at the last rise" {[measure::freeze_start $edge_record p 0.5] == 2.5}
    check_error "freeze without a rise" {measure::freeze_start [dict create time {0 1 2} p {1 1 1}] p 0.5} "p never rose"

    set supply_record [dict create time {} supply {}]
    for {set step 0} {$step <= 400} {incr step} {
        set t [expr {$step * 0.5e-9}]
        dict lappend supply_record time $t
        dict lappend supply_record supply [expr {min(1.2, max(0.0, ($t - 10e-9) / 100e-9 * 1.2))}]
    }
    check "supply ramp through 90 %" {[near [measure::first_rise $supply_record supply 1.08] 100e-9 1e-15]}
    check_error "supply that never arrives" {measure::first_rise $supply_record supply 1.3} "supply never rises*"

    set high_record [dict create time {0 1 2 3 4 5 6} p {0 1 1 1 0.2 1 1}]
    check_runs "phase high over a window" {measure::stays_high $high_record p 0.6 1.5 3.2}
    check_error "phase dips inside a window" {measure::stays_high $high_record p 0.6 1.5 5.5} "p is low at*"
    check_error "phase low at the window's end" {measure::stays_high $high_record p 0.6 1.5 4.0} "p is low at*"
    check_error "window past the record" {measure::stays_high $high_record p 0.6 5 7} "*outside*"
    set rise [lindex [measure::crossings $high_record p 0.6 rise] 0]
    check_runs "window opening at the phase's own rise" {measure::stays_high $high_record p 0.6 $rise 3.2}
    check_error "window opening before the rise" {measure::stays_high $high_record p 0.6 0.3 3.2} "p is low at*"
    # Interpolating back at this crossing reads 6e-14 V below the level
    set rounded_record [dict create time {0 3.9e-7 3.9037e-7 6e-7} p {0 0.05 1.26 1.26}]
    set rounded_rise [lindex [measure::crossings $rounded_record p 0.63 rise] 0]
    check "the rise crossing rounds below the level" {[measure::at $rounded_record p $rounded_rise] < 0.63}
    check_runs "window opening at a rounded rise" {measure::stays_high $rounded_record p 0.63 $rounded_rise 5e-7}
    check_error "window opening a picosecond before the rise" {measure::stays_high $rounded_record p 0.63 [expr {$rounded_rise - 1e-12}] 5e-7} "p is low at*"
}

# LONG STRETCHES
section "long stretches" {
    set phase_record [dict create time {0 10 20 30 40 50 60 400 410 420 430} p2 {0 1 1 0 0 1 1 1 0 0 1}]
    check "long stretch found after a short one" {[measure::long_high $phase_record p2 0.5 100] eq {45.0 405.0}}
    check_error "no long stretch" {measure::long_high $phase_record p2 0.5 1000} "*never stays high*"
    check "first event inside a stretch" {[measure::first_between {5 100 300} 45 405] == 100}
    check_error "no event inside a stretch" {measure::first_between {5 500} 45 405} "no event*"
}

# TEST MODE
section "test mode" {
    # Input +0.2 V, -0.2 V from 820 ns, +0.2 V from 1420 ns and -0.2 V from
    # 1820 ns. Path a is frozen from its 645 ns sample (p2 high 653 to 1200 ns),
    # path b from its 1595 ns sample (p1 high 1603 to 2250 ns); internal phases
    # lag the raw ones by 2 ns. test_ready is high 800 to 1000 and 1750 to 2000 ns.
    # Each path holds its input plus its offset, a frozen path adds test_a or
    # test_b, and the first sample of the idle path after each resume adds
    # resume_b (at 1195 ns) or resume_a (at 2245 ns).
    proc test_input {t_ns} {
        if {$t_ns < 820.0 || ($t_ns >= 1420.0 && $t_ns < 1820.0)} {
            return 0.2
        }
        return -0.2
    }

    proc testmode_record {args} {
        set options [dict merge {offset_a 0.0 offset_b 0.0 test_a 0.0 test_b 0.0
            resume_a 0.0 resume_b 0.0 stale_b 0 end 2400.0} $args]
        dict with options {}
        set record [dict create time {} vin {} oa {} ob {} p1 {} p2 {} ready {} phi1 {} phi2 {}]
        for {set step 0} {$step * 0.5 <= $end} {incr step} {
            set t_ns [expr {$step * 0.5}]
            set frame [expr {int($t_ns / 100.0)}]
            set frame_t [expr {$t_ns - 100.0 * $frame}]
            lassign [raw_phases $t_ns 0.0] phi1 phi2

            set p2 0.0
            set oa 0.0
            if {$t_ns >= 653.0 && $t_ns < 1200.0} {
                set p2 1.2
                set oa [expr {[test_input 645.0] + $offset_a + $test_a}]
            } elseif {!($t_ns >= 1600.0 && $t_ns < 2253.0) && $frame_t >= 53.0} {
                set p2 1.2
                set sample [expr {$frame * 100.0 + 45.0}]
                set oa [expr {[test_input $sample] + $offset_a}]
                if {$sample == 2245.0} {
                    set oa [expr {$oa + $resume_a}]
                }
            }

            set p1 0.0
            set ob 0.0
            if {$t_ns >= 1603.0 && $t_ns < 2250.0} {
                set p1 1.2
                set ob [expr {[test_input 1595.0] + $offset_b + $test_b}]
            } elseif {!($t_ns >= 650.0 && $t_ns < 1203.0) && $frame >= 1 && $frame_t >= 3.0 && $frame_t < 50.0} {
                set p1 1.2
                set sample [expr {$frame * 100.0 - 5.0}]
                set ob [expr {[test_input $sample] + $offset_b}]
                if {$sample == 1195.0} {
                    set ob [expr {$stale_b ? [test_input 595.0] + $offset_b : $ob + $resume_b}]
                }
            }

            set ready [expr {($t_ns >= 800.0 && $t_ns < 1000.0) || ($t_ns >= 1750.0 && $t_ns < 2000.0) ? 1.2 : 0.0}]
            dict lappend record time [expr {$t_ns * 1e-9}]
            dict lappend record vin [test_input $t_ns]
            foreach name {oa ob p1 p2 ready phi1 phi2} {
                dict lappend record $name [set $name]
            }
        }
        return $record
    }

    set test_record [testmode_record offset_a 3e-3 offset_b -2e-3 test_a 0.5e-3 test_b 0.2e-3 resume_a 1e-3 resume_b -4e-3]
    set hold [measure::frozen $test_record a p2 0.6]
    check "path a frozen value and resume" {[near [dict get $hold value] 0.2035 1e-9] && [near [dict get $hold input] 0.2 1e-12]
        && [near [dict get $hold resume] 1199.75e-9 1e-15] && [near [dict get $hold read] 819.75e-9 1e-15]}
    set hold [measure::frozen $test_record b p1 0.6]
    check "path b frozen value and resume" {[near [dict get $hold value] 0.1982 1e-9] && [near [dict get $hold resume] 2249.75e-9 1e-15]}
    check "first sample of b after a resumes, own offset left out" {[near [measure::resume_error $test_record a 1199.75e-9 0.6] -4e-3 1e-9]}
    check "first sample of a after b resumes, own offset left out" {[near [measure::resume_error $test_record b 2249.75e-9 0.6] 1e-3 1e-9]}
    check_error "input changes between the two samples" {measure::resume_error $test_record a 1400e-9 0.6} "the input changes*"
    check_error "no ready inside the stretch" {measure::frozen [dict replace $test_record ready [lmap v [dict get $test_record ready] {expr {0.0}}]] a p2 0.6} "no event*"
}

# POST SCRIPTS ON SYNTHETIC RECORDS
section "post scripts on synthetic records" {
    set nodes {oap oan obp obn tap tan tbp tbn sense_a sense_b far_ap far_an far_bp far_bn}
    set thd_record [held_record delay 0.5 end 3800.0 skew -1.0 errors {40 4e-3} cm_a 0.615 cm_b 0.592]
    foreach node $nodes {
        dict set thd_record $node [lmap t [dict get $thd_record time] {
            expr {$node eq "far_bn" && abs($t - 1.2e-6) < 1e-13 ? -0.45 : ($node eq "tap" && abs($t - 0.3e-6) < 1e-13 ? -0.6 : 0.3)}
        }]
    }
    set thd_names [concat {time vin oa ob cma cmb phi1 phi2} $nodes]
    set stress_record [dict create time {0 1 2} vin {0.5 0.2 0.3} vout {0.5 0.8 0.3} gate {1.6 1.9 0.0} vss {0 0 0} low {0.1 0.2 0.1}]
    set stress_files [list stress.dat {time vin vout gate vss low} $stress_record]
    set netlist [file join $here cases stress_pair.spice]
    set result [run_post hold_thd [concat [list hold_thd.dat $thd_names $thd_record] $stress_files] $netlist]
    check "hold_thd post runs" {[lindex $result 0] == 0}
    # The 4 mV error on one sample pulls the fitted aperture by about 0.02 ns.
    check "hold_thd aperture" {[near [figure_of $result aperture_ns] 0.5 0.03]}
    check "hold_thd sample error" {[near [figure_of $result sample_error_mv] 4.0 0.15]}
    check "hold_thd thd of one 4 mV error" {[near [figure_of $result thd_db] [expr {10.0 * log10(8 * 4e-3 ** 2 / 16.0 ** 2)}] 0.1]}
    check "hold_thd spur of one 4 mV error" {[near [figure_of $result spur_dbc] [expr {20.0 * log10(4e-3 / 16.0)}] 0.1]}
    check "hold_thd held cm" {[near [figure_of $result held_cm_mv] 15.0 1e-3]}
    check "hold_thd undershoot" {[near [figure_of $result undershoot_v] -0.45 1e-9]}
    check "hold_thd stress" {[near [figure_of $result stress_v] 1.9 1e-9]}
    set result [run_post hold_thd [concat [list hold_thd.dat [lrange $thd_names 0 end-1] $thd_record] $stress_files] $netlist]
    check "hold_thd post fails without a far plate" {[post_failed $result undershoot_v "*no column far_bn*"]}
    set result [run_post hold_thd [concat [list hold_thd.dat [lsearch -all -inline -not $thd_names phi2] $thd_record] $stress_files] $netlist]
    check "hold_thd post fails without phi2" {[post_failed $result aperture_ns "*no column phi2*"] && [dict size [lindex $result 1]] == 0}

    set offset_names {time vin oa ob cma cmb phi1 phi2}
    set result [run_post path_offset [list path_offset.dat $offset_names [held_record input 0.2 offset_a 2e-3 offset_b -1e-3 end 1200.0 cm_a 0.585 cm_b 0.61]]]
    check "path_offset post" {[lindex $result 0] == 0 && [near [figure_of $result offset_mv] 3.0 1e-6]}
    check "path_offset post held cm" {[near [figure_of $result held_cm_mv] 15.0 1e-6]}
    set result [run_post path_offset [list path_offset.dat {time vin oa ob phi1 phi2} [held_record input 0.2 end 1200.0]]]
    check "path_offset post fails without cm" {[post_failed $result held_cm_mv "*no column cma*"]}
    set result [run_post path_offset [list path_offset.dat $offset_names [held_record input 0.2 offset_b -0.2 end 1200.0]]]
    check "path_offset post fails on a dead path" {[post_failed $result offset_mv "*path b holds*"]}

    set testmode_names {time vin oa ob p1 p2 ready phi1 phi2}
    set result [run_post testmode_offset [list testmode_offset.dat $testmode_names $test_record]]
    check "testmode_offset post runs" {[lindex $result 0] == 0}
    check "testmode_offset at speed" {[near [figure_of $result offset_atspeed_mv] 5.0 1e-6]}
    check "testmode_offset in test mode" {[near [figure_of $result offset_testmode_mv] 5.3 1e-6]}
    check "testmode_offset error" {[near [figure_of $result offset_error_mv] 0.3 1e-6]}
    check "testmode_offset first sample, worst on b" {[near [figure_of $result first_sample_error_mv] 4.0 1e-6]}
    set result [run_post testmode_offset [list testmode_offset.dat $testmode_names [testmode_record offset_a 3e-3 resume_a -5e-3 resume_b 3e-3]]]
    check "testmode_offset first sample, worst on a" {[near [figure_of $result first_sample_error_mv] 5.0 1e-6]}
    set result [run_post testmode_offset [list testmode_offset.dat $testmode_names [testmode_record offset_b 6e-3]]]
    check "testmode_offset first sample, offset alone" {[near [figure_of $result first_sample_error_mv] 0.0 1e-6]}
    set result [run_post testmode_offset [list testmode_offset.dat $testmode_names [testmode_record stale_b 1]]]
    check "testmode_offset first sample, stale" {[near [figure_of $result first_sample_error_mv] 400.0 1e-3]}
    set result [run_post testmode_offset [list testmode_offset.dat $testmode_names [testmode_record offset_b -0.2]]]
    check "testmode_offset post fails on a dead path" {[post_failed $result offset_error_mv "*path b holds*"]}
    set result [run_post testmode_offset [list testmode_offset.dat $testmode_names [testmode_record test_b -0.03]]]
    check "testmode_offset post fails on a frozen value far from its input" {[post_failed $result offset_error_mv "*frozen path b is*"]}

    # Droop: path a frozen from 252.75 ns, 0.16 mV/us droop, a 3 mV kick 50 ns
    # into every frame
    proc droop_record {args} {
        set options [dict merge {held 0.5 input 0.5 drop_ns 0} $args]
        dict with options {}
        set record [dict create time {} held_output {} phase {} ready {} vin {}]
        for {set step 0} {$step <= 12000} {incr step} {
            set t_ns [expr {$step * 0.5}]
            set frame_t [expr {fmod($t_ns, 100.0)}]
            set frozen [expr {$t_ns >= 253.0 && !($drop_ns > 0 && abs($t_ns - $drop_ns) < 1.0)}]
            set phase [expr {$frozen || ($frame_t >= 53.0 && $t_ns < 200.0) ? 1.2 : 0.0}]
            set value 0.0
            if {$t_ns >= 253.0} {
                set value [expr {$held - 0.16e-3 * ($t_ns - 253.0) * 1e-3 + ($frame_t == 50.0 ? -3e-3 : 0.0)}]
            }
            dict lappend record time [expr {$t_ns * 1e-9}]
            dict lappend record held_output $value
            dict lappend record phase $phase
            dict lappend record ready [expr {$t_ns > 400.0 ? 1.2 : 0.0}]
            dict lappend record vin $input
        }
        return $record
    }
    set droop_names {time held_output phase ready vin}
    set result [run_post testmode_droop [list testmode_droop.dat $droop_names [droop_record]]]
    check "testmode_droop post runs" {[lindex $result 0] == 0}
    check "testmode_droop freeze" {[near [figure_of $result freeze_us] 0.25275 1e-4]}
    check "testmode_droop over 5 us" {[near [figure_of $result droop_mv] 0.8 1e-3]}
    check "testmode_droop ripple sees the kick" {[near [figure_of $result ripple_mv] [expr {3.0 + 0.16e-3 * 4953.25}] 1e-3]}
    set result [run_post testmode_droop [list testmode_droop.dat $droop_names [droop_record held 0.0]]]
    check "testmode_droop post fails on a path that never held" {[post_failed $result droop_mv "*the held value is*"]}
    set result [run_post testmode_droop [list testmode_droop.dat $droop_names [droop_record held -0.486 input -0.5]]]
    check "testmode_droop negative input, 14 mV off" {[lindex $result 0] == 0}
    set result [run_post testmode_droop [list testmode_droop.dat $droop_names [droop_record held -0.484 input -0.5]]]
    check "testmode_droop negative input, 16 mV off, fails" {[post_failed $result droop_mv "*the held value is*"]}
    set result [run_post testmode_droop [list testmode_droop.dat $droop_names [droop_record drop_ns 3000]]]
    check "testmode_droop post fails when the phase drops" {[post_failed $result droop_mv "*outside the record*"]}
    set result [run_post testmode_droop [list testmode_droop.dat [lrange $droop_names 0 end-1] [droop_record]]]
    check "testmode_droop post fails without vin" {[post_failed $result droop_mv "*no column vin*"]}

    # Power-up: supply from 10 to 110 ns, phases at the supply, sample k held at
    # 0.25 V plus 0.1 V exp(-k / 3), first within 10 mV at k = 7 (read 447 ns)
    set power_record [held_record input 0.25 end 2500.0]
    set time [dict get $power_record time]
    set supply [lmap t $time {expr {min(1.2, max(0.0, ($t - 10e-9) / 100e-9 * 1.2))}}]
    foreach name {phi1 phi2} {
        dict set power_record $name [lmap value [dict get $power_record $name] level $supply {expr {$value * $level / 1.2}}]
    }
    foreach name {oa ob} parity {0 1} {
        dict set power_record $name [lmap t $time value [dict get $power_record $name] {
            set frame [expr {int($t * 1e7 + 1e-6)}]
            set k [expr {$parity ? 2 * $frame - 1 : 2 * $frame}]
            expr {$value == 0.0 ? 0.0 : $value + 0.1 * exp(-$k / 3.0)}
        }]
    }
    dict set power_record supply $supply
    set power_names {time supply vin oa ob phi1 phi2}
    set result [run_post power_up [list power_up.dat $power_names $power_record]]
    check "power_up post" {[lindex $result 0] == 0 && [near [figure_of $result settle_us] 0.347 1e-6]}
    set result [run_post power_up [list power_up.dat {time supply vin oa ob phi1} $power_record]]
    check "power_up post fails without phi2" {[post_failed $result settle_us "*no column phi2*"]}
}

# LOOP GAIN
section "loop gain" {
    # T = A / ((1 + jf/p1)(1 + jf/p2)) and its kin, 40 points a decade over six decades from 1 kHz
    proc loop_record {columns {points 40} {start 1e3}} {
        set record [dict create time {}]
        for {set n 0} {$n <= 6 * $points} {incr n} {
            set f [expr {$start * 10.0 ** ($n / double($points))}]
            dict lappend record time $f
            foreach {name gain poles} $columns {
                set re $gain
                set im 0.0
                foreach pole $poles {
                    set x [expr {$f / $pole}]
                    set denominator [expr {1.0 + $x * $x}]
                    lassign [list [expr {($re + $im * $x) / $denominator}] [expr {($im - $re * $x) / $denominator}]] re im
                }
                dict lappend record ${name}_re $re
                dict lappend record ${name}_im $im
            }
        }
        return $record
    }

    proc two_pole_margin {gain p1 p2} {
        global pi
        set low 1.0
        set high 1e12
        for {set i 0} {$i < 200} {incr i} {
            set f [expr {sqrt($low * $high)}]
            set magnitude [expr {$gain / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
            if {$magnitude > 1.0} {
                set low $f
            } else {
                set high $f
            }
        }
        return [list $f [expr {180.0 - (atan($f / $p1) + atan($f / $p2)) * 180.0 / $pi}]]
    }

    lassign [two_pole_margin 1000.0 1e4 2e7] expected_ugf expected_pm
    set record [loop_record {tdm 1000.0 {1e4 2e7}}]
    lassign [measure::loop_margin $record tdm_re tdm_im] ugf pm
    check "two-pole loop, unity crossing" {abs($ugf / $expected_ugf - 1.0) < 2e-3}
    check "two-pole loop, phase margin" {abs($pm - $expected_pm) < 0.1 && abs($pm - 65.5) < 1.0}
    set record [loop_record {tdm -1000.0 {1e4 2e7}}]
    check_error "two-pole loop of inverted sign" {measure::loop_margin $record tdm_re tdm_im} "*positive feedback*"
    set record [loop_record {tdm 1.5e4 {1e3}} 5]
    lassign [measure::loop_margin $record tdm_re tdm_im] ugf pm
    check "crossing interpolated in log frequency" {abs($ugf / 1.5e7 - 1.0) < 1e-3}
    set record [loop_record {tdm 100.0 {1e6 1e6 1e6}}]
    lassign [measure::loop_margin $record tdm_re tdm_im] ugf pm
    set x [expr {sqrt(100.0 ** (2.0 / 3.0) - 1.0)}]
    check "phase unwrapped past -180 deg" {abs($pm - (180.0 - 3.0 * atan($x) * 180.0 / $pi)) < 0.2 && $pm < -50.0}
    check_error "loop gain below unity" {measure::loop_margin [loop_record {tdm 0.5 {1e6}}] tdm_re tdm_im} "*never falls through unity"
    check_error "loop gain column missing" {measure::loop_margin [loop_record {tdm 100.0 {1e6}}] tcm_re tcm_im} "*no column tcm_re"
    set record [loop_record {gain 2000.0 {1e9}}]
    check "gain at 1 kHz" {abs([measure::magnitude_db $record gain_re gain_im 1e3] - 20.0 * log10(2000.0)) < 1e-6}

    # AC operating point against the hold levels
    set record [dict create time {1e3 1e4} op_error_mv {1.5 1.5}]
    check "operating point near the hold levels" {[near [measure::hold_operating_point $record 5.0] 1.5 1e-12]}
    check_error "operating point at the limit" {measure::hold_operating_point [dict create time {1e3} op_error_mv {5.0}] 5.0} "*5.0 mV from the hold levels"
    check_error "operating point far from the hold levels" {measure::hold_operating_point [dict create time {1e3} op_error_mv {10.0}] 5.0} "*10.0 mV from*"
    check_error "operating point not a number" {measure::hold_operating_point [dict create time {1e3} op_error_mv {nan}] 5.0} "*Not a Number*"
    check_error "operating point column missing" {measure::hold_operating_point [dict create time {1e3}] 5.0} "*no column op_error_mv"
    check "operating point error read" {[near [measure::operating_point_error [dict create time {1e3} op_error_mv {10.0}]] 10.0 1e-12]}
    check_error "operating point error negative" {measure::operating_point_error [dict create time {1e3} op_error_mv {-1.0}]} "*negative"
    check_error "operating point error not a number" {measure::operating_point_error [dict create time {1e3} op_error_mv {nan}]} "*Not a Number*"
    check_error "operating point error garbled" {measure::operating_point_error [dict create time {1e3} op_error_mv {1.0x}]} "*"
    check_error "operating point error column missing" {measure::operating_point_error [dict create time {1e3}]} "*no column op_error_mv"

    set loop_names {time tdm_re tdm_im tcm_re tcm_im gain_re gain_im op_error_mv}
    proc opamp_files {tdm_gain tcm_gain op_error} {
        set record [loop_record [list tdm $tdm_gain {1e4 2e7} tcm $tcm_gain {1e4 1e7} gain 5000.0 {1e4}]]
        dict set record op_error_mv [lmap f [dict get $record time] {set op_error}]
        dict set record frequency [dict get $record time]
        return [list opamp_loop.dat [lreplace $::loop_names 0 0 frequency] $record]
    }
    lassign [two_pole_margin 800.0 1e4 1e7] cm_ugf cm_pm
    set result [run_post opamp_loop [opamp_files 1000.0 800.0 1.2]]
    check "opamp_loop post runs" {[lindex $result 0] == 0}
    check "opamp_loop differential margin" {[near [figure_of $result diff_pm_deg] $expected_pm 0.1]}
    check "opamp_loop differential crossing" {[near [figure_of $result diff_ugf_mhz] [expr {$expected_ugf / 1e6}] [expr {$expected_ugf * 2e-9}]]}
    check "opamp_loop cm margin" {[near [figure_of $result cm_pm_deg] $cm_pm 0.1]}
    check "opamp_loop cm crossing" {[near [figure_of $result cm_ugf_mhz] [expr {$cm_ugf / 1e6}] [expr {$cm_ugf * 2e-9}]]}
    check "opamp_loop gain" {[near [figure_of $result dc_gain_db] [expr {20.0 * log10(5000.0) - 10.0 * log10(1.01)}] 0.01]}
    check "opamp_loop operating point error" {[near [figure_of $result op_error_mv] 1.2 1e-9]}
    set result [run_post opamp_loop [opamp_files 1000.0 800.0 5.2]]
    check "opamp_loop prints an operating point error past 5 mV" {[near [figure_of $result op_error_mv] 5.2 1e-9]}
    check "opamp_loop margin at the equilibrium past 5 mV" {[near [figure_of $result diff_pm_deg] $expected_pm 0.1]}
    set result [run_post opamp_loop [opamp_files 1000.0 800.0 -5.2]]
    check "opamp_loop post fails on a negative operating point error" {[post_failed $result diff_pm_deg "*negative*"]}
    set result [run_post opamp_loop [opamp_files -1000.0 800.0 1.2]]
    check "opamp_loop post fails on positive differential feedback" {[post_failed $result diff_pm_deg "*tdm_re has the sign of positive feedback*"]}
    set result [run_post opamp_loop [opamp_files 1000.0 -800.0 1.2]]
    check "opamp_loop post fails on positive cm feedback" {[post_failed $result cm_pm_deg "*tcm_re has the sign of positive feedback*"]}

    # Static error 1 / (1 + T)
    set record [loop_record {tdm 999.0 {1e9}}]
    check "static error of a flat loop" {abs([measure::static_error $record tdm_re tdm_im 1e3] - 1e-3) < 1e-8}
    set record [loop_record {tdm 100.0 {1e4}}]
    set expected [expr {1.0 / hypot(1.0 + 100.0 / 1.01, 10.0 / 1.01)}]
    check "static error of a loop with phase" {abs([measure::static_error $record tdm_re tdm_im 1e3] - $expected) < 1e-9}
    check_error "static error of inverted sign" {measure::static_error [loop_record {tdm -999.0 {1e9}}] tdm_re tdm_im 1e3} "*positive feedback*"
    check_error "static error past the first pole" {measure::static_error $record tdm_re tdm_im 1e4} "*not flat*"
    check_error "static error below the record" {measure::static_error $record tdm_re tdm_im 100} "*outside the record"
    check_error "static error of a missing column" {measure::static_error $record tcm_re tcm_im 1e3} "*no column tcm_re"

    set beta_names {time tdm_re tdm_im tcm_re tcm_im gain_re gain_im feedback_re feedback_im op_error_mv}
    proc beta_files {tdm_gain tcm_gain op_error {names ""}} {
        if {$names eq ""} {
            set names $::beta_names
        }
        set record [loop_record [list tdm $tdm_gain {1e4 2e7} tcm $tcm_gain {1e4 1e7} gain 5000.0 {1e4} \
            feedback 0.3 {1e12}] 40 100.0]
        dict set record op_error_mv [lmap f [dict get $record time] {set op_error}]
        dict set record frequency [dict get $record time]
        return [list opamp_beta_loop.dat [lreplace $names 0 0 frequency] $record]
    }
    set result [run_post opamp_beta_loop [beta_files 1000.0 800.0 1.2]]
    set expected_error [expr {100.0 / hypot(1.0 + 1000.0 / 1.0001, 10.0 / 1.0001)}]
    check "opamp_beta_loop post runs" {[lindex $result 0] == 0}
    check "opamp_beta_loop differential margin" {[near [figure_of $result diff_pm_deg] $expected_pm 0.1]}
    check "opamp_beta_loop differential crossing" {[near [figure_of $result diff_ugf_mhz] [expr {$expected_ugf / 1e6}] [expr {$expected_ugf * 2e-9}]]}
    check "opamp_beta_loop cm margin" {[near [figure_of $result cm_pm_deg] $cm_pm 0.1]}
    check "opamp_beta_loop gain error" {[near [figure_of $result gain_error_pct] $expected_error 1e-5]}
    check "opamp_beta_loop feedback factor" {[near [figure_of $result feedback_factor] 0.3 1e-6]}
    check "opamp_beta_loop gain at 100 Hz" {[near [figure_of $result dc_gain_db] [expr {20.0 * log10(5000.0) - 10.0 * log10(1.0001)}] 0.01]}
    set result [run_post opamp_beta_loop [beta_files 1000.0 800.0 5.2]]
    check "opamp_beta_loop post fails off its operating point" {[post_failed $result diff_pm_deg "*operating point*"]}
    set result [run_post opamp_beta_loop [beta_files -1000.0 800.0 1.2]]
    check "opamp_beta_loop post fails on positive differential feedback" {[post_failed $result gain_error_pct "*tdm_re has the sign of positive feedback*"]}
    set result [run_post opamp_beta_loop [beta_files 1000.0 800.0 1.2 [lreplace $beta_names 7 8]]]
    check "opamp_beta_loop post fails without the feedback factor" {[post_failed $result feedback_factor "*no column feedback_re*"]}
    set result [run_post opamp_beta_loop {}]
    check "opamp_beta_loop post fails without its record" {[post_failed $result op_error_mv "*missing*"]}
}

# SETTLED FROM
section "settled from" {
    check "settled after the last excursion" {[measure::settled_from {{1 0.3} {2 0.251} {3 0.27} {4 0.252} {5 0.249}} 0.25 0.01] == 4}
    check_error "never settled" {measure::settled_from {{1 0.25} {2 0.3}} 0.25 0.01} "*not settled*"
}

# DEVICE STRESS
section "device stress" {
    set devices [measure::device_terminals [file join $here cases stress_pair.spice]]
    check "devices read from a netlist" {[llength $devices] == 2 && [lindex $devices 1] eq {M2 low gate vss}}
    check "stress is the largest terminal difference" {abs([measure::stress $stress_record $devices] - 1.9) < 1e-9}
    check "stress in the other order" {abs([measure::stress $stress_record [lreverse $devices]] - 1.9) < 1e-9}
    dict set stress_record gate {0.6 0.2 -1.7}
    check "stress of a negative gate" {abs([measure::stress $stress_record $devices] - 2.0) < 1e-9}
    check_error "netlist without devices" {measure::device_terminals [file join $here cases garbled.dat]} "*no MOSFET*"
}

# LEAST SQUARES
section "least squares" {
    set xs {-0.5 -0.25 0.0 0.25 0.5}
    set ys [lmap x $xs {expr {2e-3 - 0.3 * $x + 1.5 * $x * $x}}]
    lassign [measure::polyfit $xs $ys 2] c0 c1 c2
    check "quadratic coefficients in rising order" {[near $c0 2e-3 1e-12] && [near $c1 -0.3 1e-12] && [near $c2 1.5 1e-12]}
    set ys [lmap x $xs {expr {7e-4 + 1.007 * ($x - 6e-4 * $x ** 3)}}]
    set transfer [measure::cubic_transfer $xs $ys]
    check "transfer offset" {[near [dict get $transfer offset] 7e-4 1e-12]}
    check "transfer gain" {[near [dict get $transfer gain] 1.007 1e-12]}
    check "transfer cubic is relative to the gain" {[near [dict get $transfer cubic] -6e-4 1e-10]}
    set ys [lmap x $xs {expr {1.007 * ($x + 6e-4 * $x ** 3)}}]
    check "transfer cubic of the other sign" {[near [dict get [measure::cubic_transfer $xs $ys] cubic] 6e-4 1e-10]}
    check_error "fewer points than coefficients" {measure::polyfit {0 1} {0 1} 2} "*cannot fit*"
    check_error "values and rows of other lengths" {measure::least_squares {{1 0} {1 1}} {0 1 2}} "*rows against*"
    check_error "dependent basis" {measure::least_squares {{1 2} {2 4} {3 6}} {1 2 3}} "*not independent*"
    check_error "flat transfer" {measure::cubic_transfer $xs {0 0 0 0 0}} "*no gain*"
}

# EXPONENTIAL FIT
section "exponential fit" {
    set times {}
    for {set t 36} {$t <= 100} {incr t 2} {
        lappend times $t
    }
    set values [lmap t $times {expr {-3.2e-4 - 0.18 * exp(-$t / 7.0)}}]
    set fit [measure::exponential_fit $times $values]
    check "floor of a decaying tail" {[near [dict get $fit floor] -3.2e-4 1e-8]}
    check "time constant of a decaying tail" {[near [dict get $fit tau] 7.0 0.01]}
    check "amplitude referred to t = 0" {[near [dict get $fit amplitude] -0.18 0.002]}
    set values [lmap t $times {expr {1.0 + 0.5 * exp(-$t / 20.0)}}]
    set fit [measure::exponential_fit $times $values]
    check "slower tail of the other sign" {[near [dict get $fit tau] 20.0 0.05] && [near [dict get $fit floor] 1.0 1e-4]}
    check_error "too few points" {measure::exponential_fit {1 2 3} {1 2 3}} "*four points*"
    check_error "one time only" {measure::exponential_fit {1 1 1 1} {1 2 3 4}} "*more than one time*"
}

# STEP MEMORY
section "step memory" {
    set levels {-0.5 -0.3333 -0.1667 0.0 0.1667 0.3333 0.5}
    set seconds [lmap x $levels {expr {1.007 * $x - 2e-4 * $x ** 3 + 1e-4}}]
    set firsts {}
    set previous 0.0
    foreach x $levels second $seconds {
        lappend firsts [expr {$second - 4.9e-4 * ($x - $previous) - 5e-5 * ($x ** 3 - $previous ** 3)}]
        set previous $x
    }
    lassign [measure::step_memory $levels $firsts $seconds 0.0] linear cubic
    check "memory of the level before" {[near $linear -4.9e-4 1e-9] && [near $cubic -5e-5 1e-9]}
    lassign [measure::step_memory $levels $seconds $firsts 0.0] linear cubic
    check "first and second swapped" {[near $linear 4.9e-4 1e-9] && [near $cubic 5e-5 1e-9]}
    lassign [measure::step_memory $levels $firsts $seconds 0.25] linear cubic
    check "another level before the first" {!([near $linear -4.9e-4 2e-5] && [near $cubic -5e-5 2e-5])}
    check_error "a second value missing" {measure::step_memory $levels $firsts [lrange $seconds 1 end] 0.0} \
        "*differ in number*"
    check_error "one level" {measure::step_memory {0.5} {0.1} {0.1} 0.0} "*cannot fit*"
}

# MODEL DEFAULTS
section "model defaults" {
    set model "module m #(\n    parameter real GAIN_V = 1.5,   // gain\n    parameter real GAIN_VV = 2.0,\n    parameter real STEP_NS = 0.5\n) ();"
    set fit "defparam dut.GAIN_V = -3.25e-04;\ndefparam dut.GAIN_VV = 7;\n"
    set written [model_defaults::apply [model_defaults::read_fit $fit] $model]
    check "fitted defaults written" {[string match "*GAIN_V = -3.25e-04, // gain*" $written]
        && [string match "*GAIN_VV = 7,\n*" $written]}
    set written [model_defaults::apply {GAIN_V 2} $model]
    check "comment keeps its column" {[string first "// gain" $written] == [string first "// gain" $model]}
    check "other defaults kept" {[string match "*STEP_NS = 0.5\n*" $written]}
    check_error "garbled fit line" {model_defaults::read_fit "defparam dut.GAIN_V = x;"} "*unparsed*"
    check_error "empty fit" {model_defaults::read_fit "\n"} "*no parameter*"
    check_error "parameter fitted twice" {model_defaults::read_fit "$fit$fit"} "*twice*"
    check_error "parameter the model lacks" {model_defaults::apply {OTHER_V 1.0} $model} "*no single*"
}

# DELAYS AND SETTLING
# Two ramps of 0.1 ns edges on a 0.01 ns grid: a rises at 10 ns and falls at
# 30 ns, b rises 2 ns and falls 5 ns after a.
proc edge_pair {} {
    set record [dict create time {} a {} b {}]
    for {set step 0} {$step <= 5000} {incr step} {
        set t [expr {$step * 0.01}]
        dict lappend record time [expr {$t * 1e-9}]
        dict lappend record a [pulse_level $t 10.0 30.0]
        dict lappend record b [pulse_level $t 12.0 35.0]
    }
    return $record
}

section "delays" {
    set pair [edge_pair]
    check "delay of a rise" {[near [measure::delay $pair a rise b rise 0.6 0.0] 2e-9 1e-12]}
    check "delay of a fall" {[near [measure::delay $pair a fall b fall 0.6 0.0] 5e-9 1e-12]}
    check "rise to fall" {[near [measure::delay $pair a rise b fall 0.6 0.0] 25e-9 1e-12]}
    check_error "no edge after the time" {measure::delay $pair a rise b rise 0.6 20e-9} "*no rise*"
    check_error "no edge of the other column" {measure::delay $pair b fall a fall 0.6 0.0} "*a has no fall*"
}

# An exponential approach from 0 to final with tau (ns) on a 0.05 ns grid
# after a start at 5 ns, slewing at slew (V/ns) while it would be steeper
proc approach {final tau {slew 1e30}} {
    set record [dict create time {} v {}]
    for {set step 0} {$step <= 2000} {incr step} {
        set t [expr {$step * 0.05}]
        set since [expr {max(0.0, $t - 5.0)}]
        set linear [expr {abs($final) * (1.0 - exp(-$since / $tau))}]
        set value [expr {($final < 0 ? -1.0 : 1.0) * min($slew * $since, $linear)}]
        dict lappend record time [expr {$t * 1e-9}]
        dict lappend record v $value
    }
    return $record
}

section "settling" {
    set record [approach 0.5 3.9]
    check "time constant of an approach" {[near [measure::settling_tau $record v 5e-9 100e-9 0.5 0.05 0.005] 3.9e-9 2e-12]}
    set record [approach -0.25 8.0]
    check "time constant of a falling approach" {[near [measure::settling_tau $record v 5e-9 100e-9 -0.25 0.025 0.0025] 8e-9 5e-12]}
    check_error "no settling within the window" {measure::settling_tau $record v 5e-9 40e-9 -0.25 0.025 0.0025} "*does not settle*"
    check_error "too short a window" {measure::settling_tau $record v 5e-9 20e-9 -0.25 0.025 0.0025} "*never comes within*"
    check_error "levels in the wrong order" {measure::settling_tau $record v 5e-9 100e-9 -0.25 0.001 0.01} "*high > low*"

    set record [approach 0.5 3.9 0.04]
    check "slew rate of a slewed step" {[near [measure::slew_rate $record v 5e-9 60e-9 0.0 0.5] 4e7 1e5]}
    set record [approach -0.5 3.9 0.02]
    check "slew rate of a falling step" {[near [measure::slew_rate $record v 5e-9 60e-9 0.0 -0.5] 2e7 1e5]}
    check_error "a step that is not reached" {measure::slew_rate $record v 5e-9 20e-9 0.0 -0.5} "*never comes within*"
    check_error "no step" {measure::slew_rate $record v 5e-9 60e-9 0.5 0.5} "*no step*"
    check_error "a window that starts near the end" {measure::slew_rate $record v 60e-9 90e-9 0.0 -0.5} "*never falls through 80 %*"

    set ramp [dict create time {0 1e-9 2e-9 4e-9} v {0.0 1.0 2.0 2.0}]
    check "average of a ramp and a flat" {[near [measure::average $ramp v 0 4e-9] 1.5 1e-12]}
    check "average inside one step" {[near [measure::average $ramp v 0.5e-9 1.5e-9] 1.0 1e-12]}
    check_error "average of an empty window" {measure::average $ramp v 2e-9 2e-9} "*ends after*"
    check_error "average outside the record" {measure::average $ramp v 0 5e-9} "*outside the record*"
}

# LONG SPECTRUM
proc long_record {count bin spurs} {
    global pi
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {0.5 * sin(2 * $pi * $bin * $n / $count + 0.3)}]
        foreach {spur_bin amplitude} $spurs {
            set value [expr {$value + $amplitude * cos(2 * $pi * $spur_bin * $n / $count)}]
        }
        lappend samples $value
    }
    return $samples
}

section "long spectrum" {
    set samples [long_record 256 61 {10 1e-3}]
    set powers [measure::power_spectrum $samples]
    check "tone power is half the square of its amplitude" {[near [lindex $powers 61] 0.125 1e-12]}
    check "spur power" {[near [lindex $powers 10] 0.5e-6 1e-15]}
    check "FFT agrees with one bin's DFT" {[near [lindex $powers 61] [expr {2.0 * [measure::bin_power $samples 61] / 256.0 ** 2}] 1e-12]}
    check "sfdr against a spur" {[near [measure::sfdr_db $samples 61] [expr {10 * log10(0.125 / 0.5e-6)}] 1e-6]}
    set samples [long_record 256 61 {128 1e-3}]
    check "a Nyquist spur counts its whole power" {[near [measure::sfdr_db $samples 61] [expr {10 * log10(0.125 / 1e-6)}] 1e-6]}
    set samples [long_record 256 61 {0 0.1 20 1e-3 100 2e-3}]
    check "sfdr leaves DC out, larger spur last" {[near [measure::sfdr_db $samples 61] [expr {10 * log10(0.125 / 2e-6)}] 1e-6]}
    set samples [long_record 256 61 {20 2e-3 100 1e-3}]
    check "sfdr, larger spur first" {[near [measure::sfdr_db $samples 61] [expr {10 * log10(0.125 / 2e-6)}] 1e-6]}
    check_error "length not a power of two" {measure::power_spectrum [lrepeat 100 0.0]} "*power of two*"
    check_error "signal bin outside" {measure::sfdr_db $samples 200} "*outside the spectrum*"
    check_error "no signal" {measure::sfdr_db [lrepeat 64 0.0] 5} "*no signal*"
}

# REAL-NUMBER MODEL
# The model with parameters of known effect, run by Icarus in build/tests
set model_defaults {GATE_RISE_NS 0.4 GATE_FALL_NS 0.2 DRIVER_RISE_NS 1.5 DRIVER_FALL_NS 1.0
    APERTURE_NS 0.5 APERTURE_SLOPE_NS_PER_V 0.0 APERTURE_CURVE_NS_PER_V2 0.0 RON_OHM 100.0
    RON_SLOPE_PER_V 0.0 RON_CURVE_PER_V2 0.0 TRACK_OHM 0.0 CS_FF 1000.0 CTOP_FF 0.0
    STATIC_CUBIC_PER_V2 0.0 TAIL_CUBIC_PER_V2 0.0 TAIL_TAU_NS 5.0 SLEW_V_PER_NS 0.05
    SETTLE_TAU_NS 3.0 OFFSET_A_V 0.0 OFFSET_B_V 0.0 CM_OFFSET_V 0.0 CM_TAU_NS 1.0
    MEMORY_PER_V 0.0 MEMORY_CUBIC_PER_V3 0.0 DROOP_PER_US 0.0 VCM_RATIO 0.5}

proc run_model {name parameters {settings {}}} {
    global here model_defaults
    set folder [file join [file dirname $here] build tests model_$name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder fit.svh] w]
    dict for {parameter value} [dict merge $model_defaults $parameters] {
        puts $handle "defparam dut.$parameter = $value;"
    }
    close $handle
    set root [file dirname $here]
    set options [list -g2012 "-DAWASH_FIT=\"[file join $folder fit.svh]\""]
    dict for {setting value} $settings {
        lappend options -Pawash_sh_model_tb.$setting=$value
    }
    exec iverilog {*}$options -o [file join $folder model.vvp] [file join $root model awash_sh_model.sv] \
        [file join $root model awash_sh_model_tb.sv] [file join $root model awash_clocks.sv] [file join $root rtl awash_sequencer.sv] 2>@1
    exec vvp -n [file join $folder model.vvp] +record=[file join $folder model.dat] >/dev/null 2>@1
    return [measure::read_record [file join $folder model.dat]]
}

section "model" {
    # The model holds its input after the last input event, so a fine input step keeps that lag
    # out of the aperture.
    set record [run_model cubic {STATIC_CUBIC_PER_V2 -1e-3 OFFSET_A_V 2e-3 OFFSET_B_V -1e-3} {INPUT_STEP_NS 0.01}]
    set reads [measure::read_instants $record [measure::instants 500.0 64] 0.6]
    set held [measure::held_samples $record $reads]
    set expected [expr {20.0 * log10(1e-3 * 0.25 / 4.0 / (1.0 - 0.75 * 1e-3 * 0.25))}]
    check "model THD of a known cubic" {[near [measure::thd_db $held 7] $expected 0.05]}
    set inputs [measure::input_samples $record $reads [expr {[measure::fit_aperture $record $reads] * 1e-9}]]
    set corrected [lmap value $held {path t begin read} $reads {expr {$value - ($path eq "a" ? 2e-3 : -1e-3)}}]
    check "model cubic keeps its sign" {[near [dict get [measure::cubic_transfer $inputs $corrected] cubic] -1e-3 2e-5]}
    check "model path offset a less b" {[near [measure::path_offset $record $reads] 3e-3 2e-5]}
    # Sampling at phi_s + GATE_FALL_NS + APERTURE_NS, less the 0.1 ns lag of 100 ohm and 1 pF
    check "model aperture" {[near [measure::fit_aperture $record $reads] 0.6 0.01]}
    check "model held CM" {[near [measure::at $record cma 597e-9] 0.6 1e-6]}
    check "idle outputs at vdd" {[near [measure::at $record cmb 597e-9] 1.2 1e-9] && [near [measure::at $record ob 597e-9] 0.0 1e-9]}

    set record [run_model gain {CTOP_FF 10.0}]
    set reads [measure::read_instants $record [measure::instants 500.0 64] 0.6]
    set held [measure::held_samples $record $reads]
    set inputs [measure::input_samples $record $reads [expr {[measure::fit_aperture $record $reads] * 1e-9}]]
    check "model gain from the top plate" {[near [dict get [measure::cubic_transfer $inputs $held] gain] 1.01 1e-4]}

    # Apertures that differ between the sides by a few ps must not take the two plates' inputs
    # from different input events.
    set record [run_model aperture_slope {APERTURE_SLOPE_NS_PER_V 0.05}]
    set reads [measure::read_instants $record [measure::instants 500.0 64] 0.6]
    check "aperture slope adds no distortion" {[measure::thd_db [measure::held_samples $record $reads] 7] < -110.0}

    # Each sample against the one before it, which the other path holds
    set record [run_model plain {}]
    set reads [measure::read_instants $record [measure::instants 500.0 64] 0.6]
    set plain [measure::held_samples $record $reads]
    foreach {name parameters power} {linear {MEMORY_PER_V 1e-3} 1 cubic {MEMORY_CUBIC_PER_V3 1e-2} 3} {
        set held [measure::held_samples [run_model memory_$name $parameters] $reads]
        set worst 0.0
        foreach before [lrange $plain 0 end-1] now [lrange $plain 1 end] value [lrange $held 1 end] {
            set expected [expr {$now + [lindex $parameters 1] * ($now ** $power - $before ** $power)}]
            set worst [expr {max($worst, abs($value - $expected))}]
        }
        check "model memory, $name term" {$worst < 2e-6}
    }

    # Path a frozen from the phi_s edge at 1145 ns to the one at 7145 ns, 0.5 V DC input
    set settings {AMPLITUDE_V 0.0 DC_V 0.5 TEST_ON_NS 1000.0 TEST_OFF_NS 7000.0 END_NS 8000.0}
    set record [run_model testmode {DROOP_PER_US 1e-3 OFFSET_B_V 1e-3} $settings]
    check "test_ready rises six edges after entry" {[near [measure::first_rise $record ready 0.6] 1445e-9 1e-9]}
    set droop [expr {[measure::at $record oa 6900e-9] - [measure::at $record oa 1300e-9]}]
    check "frozen path droops as set" {[near $droop [expr {1e-3 * 0.5 * 5.6}] 2e-5]}
    check "frozen path holds its sample" {[near [measure::at $record oa 1300e-9] [expr {0.5 + 1e-3 * 0.5 * 0.155}] 2e-5]}
    check "idle path stays at vdd" {[near [measure::at $record cmb 4000e-9] 1.2 1e-9]}
    check "first sample after resume" {[near [measure::at $record ob 7247e-9] 0.501 1e-4]}
    check "path a samples again" {[near [measure::at $record oa 7297e-9] 0.5 1e-4]}
}

# BROKEN RECORDS
section "broken records" {
    check_error "missing record" {measure::read_record [file join $here cases absent.dat]} "*missing*"
    check_error "garbled record" {measure::read_record [file join $here cases garbled.dat]} "*not a number*"
    check_error "record without header" {measure::read_record [file join $here cases no_header.dat]} "*no header*"
    check_error "record with a short row" {measure::read_record [file join $here cases short_row.dat]} "*values*"
    check_error "record running backwards" {measure::read_record [file join $here cases backwards.dat]} "*backwards*"
    check_error "missing column" {measure::column $edge_record oa} "*no column*"
}

# MERGED FINGERS
proc device_lines {text} {
    return [lsearch -all -inline -regexp [split $text \n] {^X}]
}

section "merged fingers" {
    set fingers [measure::read_text [file join $here cases fingers.spice]]
    set merged [merge::netlist $fingers]
    set lines [device_lines $merged]
    set pfet [lsearch -inline $lines {*pfet*}]
    check "four fingers become one instance" {[llength [lsearch -all $lines {*pfet*}]] == 1}
    check "the merged instance counts its fingers" {[string match {* m=4} $pfet]}
    check "the mismatch sees every finger" {[string match {* mult=4 m=4} $pfet]}
    # Drain a: 0.6 + 0.3 (X1's source) + 0.3 + 0.6 (X3's source) = 1.8 over 4
    check "drain area is the mean of the drain sides" {[regexp { ad=0.45 } $pfet]}
    # Source b: 0.3 + 0.3 + 0.3 + 0.3 = 1.2 over 4
    check "source area is the mean of the source sides" {[regexp { as=0.3 } $pfet]}
    check "drain perimeter follows its side" {[regexp { pd=3 } $pfet]}
    check "the lone nfet keeps m=1" {[string match {* ps=1.4} [lsearch -inline $lines {*nfet*}]]}
    check "the resistor is kept" {[llength [lsearch -all $lines {*res_high_po*}]] == 1}
    check "the capacitor is kept" {[string match {*C0 a b 1.5e-15*} $merged]}
    check "the instance lies inside its subcircuit" {[lsearch [split $merged \n] {.ends*}] > [lsearch [split $merged \n] {X0 *}]}
    set other [string map {{X4 a g vss vss sky130_fd_pr__nfet_01v8} {X4 a g b vdd sky130_fd_pr__pfet_01v8}} $fingers]
    check "a finger of another width stays apart" {
        [llength [lsearch -all [device_lines [merge::netlist [string map {{X3 b g a vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 w=2} {X3 b g a vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 w=3}} $fingers]]] {*pfet*}]] == 2
    }
    check "a finger on another gate stays apart" {
        [llength [lsearch -all [device_lines [merge::netlist [string map {{X2 a g b} {X2 a vss b}} $fingers]]] {*pfet*}]] == 2
    }
    check "a device on other diffusion nets stays apart" {
        [llength [lsearch -all [device_lines [merge::netlist $other]] {*pfet*}]] == 2
    }
    check "m of an extracted device adds" {
        [string match {* m=5} [lsearch -inline [device_lines [merge::netlist [string map {{l=0.5
X1} {l=0.5 m=2
X1}} $fingers]]] {*pfet*}]]
    }
    check_error "garbled parameter" {merge::netlist [string map {ad=0.6 ad:0.6} $fingers]} "*unparsed parameter*"
    check_error "garbled number" {merge::netlist [string map {ad=0.6 ad=0.6x} $fingers]} "*unparsed number*"
    check_error "continuation line" {merge::netlist [string map {{ l=0.15} "\n+ l=0.15"} $fingers]} "*continuation*"
    check_error "missing .ends" {merge::netlist [string map {.ends *} $fingers]} "*no .ends*"
    check_error "parameter that is not merged" {merge::netlist [string map {{w=1 l=0.15} {w=1 l=0.15 nrd=0.3}} $fingers]} "*nrd is not merged*"
    check_error "device with no length" {merge::netlist [string map {{w=1 l=0.15} w=1} $fingers]} "*no l*"
}

# NETLIST COMPARISON
proc differ {old new pattern} {
    set messages [compare::differences $old $new]
    return [expr {[llength $messages] == 1 && [string match $pattern [lindex $messages 0]]}]
}

section "netlist comparison" {
    set pair [measure::read_text [file join $here cases pair_netlist.spice]]
    regexp {XM1 [^\n]*\n\+[^\n]*\n} $pair first
    set reordered [string map [list $first "" .ends "$first.ends"] $pair]
    check "devices in another order match" {[llength [compare::differences $pair $reordered]] == 0}
    check "continuations and expressions are read" {
        [dict get [compare::read $pair] pair devices XM1 params as] eq {'int((nf+2)/2) * W/nf * 0.29'}
    }
    check "pin directions across a continuation are read" {
        [lindex [dict get [compare::read $pair] pair pininfo] end] eq "vss:B"
    }
    check "swapped drain and source" {
        [differ $pair [string map {{XM1 outn inp tail} {XM1 tail inp outn}} $pair] {pair XM1 nets*}]
    }
    check "renamed internal net" {
        [llength [compare::differences $pair [string map {tail net1} $pair]]] == 3
    }
    check "halved width" {[differ $pair [string map {W=192 W=96} $pair] {pair XM3 W is 96, was 192}]}
    check "other model" {
        [differ $pair [string map {{vdd vdd sky130_fd_pr__pfet_01v8_lvt} {vdd vdd sky130_fd_pr__pfet_01v8}} $pair] {pair XM3 nets*}]
    }
    check "other expression" {
        [llength [compare::differences $pair [string map {{W/nf * 0.29'} {W/nf * 0.58'}} $pair]]] == 4
    }
    check "other subcircuit default" {
        [differ ".subckt cell a b gain=1\nXM1 a b model\n.ends\n" ".subckt cell a b gain=2\nXM1 a b model\n.ends\n" {cell defaults*}]
    }
    check "swapped ports" {[differ $pair [string map {{pair inp inn} {pair inn inp}} $pair] {pair ports*}]}
    check "other pin direction" {[differ $pair [string map {outn:O outn:I} $pair] {pair pininfo*}]}
    set fewer [string map {"XM3 tail bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=192 nf=12 mult=1\n" ""} $pair]
    check "missing device" {[differ $pair $fewer {pair XM3 is missing}]}
    check "new device" {[differ $fewer $pair {pair XM3 is new}]}
    set dropped [string map {{W=6 L=6 MF=1} {W=6 L=6}} $pair]
    check "dropped parameter" {[differ $pair $dropped {pair XC1 has no MF}]}
    check "added parameter" {[differ $dropped $pair {pair XC1 has a new MF}]}
    check "comments and the schematic path are ignored" {
        [llength [compare::differences $pair [string map {/somewhere /elsewhere} $pair]]] == 0
    }
    check_error "unbalanced quote" {compare::read [regsub {0.29' mult} $pair {0.29 mult}]} "*unbalanced quote*"
    check_error "word after the parameters" {compare::read [string map {{W=192 nf=12} {W=192 12}} $pair]} "*unparsed parameter*"
    check_error "device twice" {compare::read [string map {XM2 XM1} $pair]} "*XM1 twice*"
    check_error "missing .ends" {compare::read [string map {.ends *} $pair]} "*no .ends*"
    check_error "no devices" {compare::read ".subckt pair a b\n.ends\n"} "*no devices*"
    check_error "device outside a subcircuit" {compare::read "XM1 a b c d nfet\n"} "*outside a subcircuit*"
    check_error "leading continuation" {compare::read "+ a=1\n$pair"} "*continuation*"
    set script [file join $here .. scripts compare_netlists.tcl]
    set case [file join $here cases pair_netlist.spice]
    check "the command passes a match" {[catch {exec [info nameofexecutable] $script $case $case}] == 0}
    set changed [file join [file dirname $here] build tests pair_changed.spice]
    file mkdir [file dirname $changed]
    set f [open $changed w]
    puts -nonewline $f [string map {W=192 W=96} $pair]
    close $f
    check "the command fails a difference" {
        [catch {exec [info nameofexecutable] $script $case $changed}] == 1 && [lindex $::errorCode 2] == 1
    }
    check "the command fails a missing file" {
        [catch {exec [info nameofexecutable] $script $case [file join $here cases none.spice]}] == 1
        && [lindex $::errorCode 2] == 2
    }
}

# SCHEMATIC PICTURE
section "schematic picture" {
    set styled [measure::read_text [file join $here cases styled.svg]]
    set flat [picture::flatten $styled]
    check "no class is left" {![string match {*class=*} $flat]}
    check "the style sheet is gone" {![string match {*<style*} $flat]}
    check "a path takes its layer's colour" {
        [string match {*<path style="fill: #229900; stroke: #229900; stroke-width: 0.5;" d="M1 1L10 1"/>*} $flat]
    }
    check "an element's own style follows its layer's" {
        [string match {*<circle style="fill: #229900; stroke: #229900; stroke-width: 0.5; fill:none;" cx=*} $flat]
    }
    check "text keeps its own colour" {[string match {*<text fill="#0055ee"*>vdd</text>*} $flat]}
    check_error "unknown class" {picture::flatten [string map {{class="l4"} {class="l9"}} $styled]} "*l9*"
    check_error "no style sheet" {picture::flatten [regsub {<style.*</style>} $styled {}]} "*no style sheet*"
}

# INTEGRATION SYMBOL
# Pins of an xschem symbol as name, direction and position, in netlist order
proc symbol_pins {text} {
    set pins {}
    foreach {all x1 y1 x2 y2 name dir} [regexp -all -inline -line \
            {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)\}$} $text] {
        lappend pins [list $name $dir [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    }
    return $pins
}

section "integration symbol" {
    set pins [symbol_pins [measure::read_text [file join $here .. xschem awash.sym]]]
    set circuits [compare::read [join [lmap name {awash.spice awash_sh.spice awash_sequencer_cosim.spice} {
        measure::read_text [file join $here .. spice $name]
    }] \n]]
    check "symbol pins are the cell's ports in order" {
        [lmap pin $pins {lindex $pin 0}] eq [dict get $circuits awash ports]
    }
    check "inputs on the left, outputs on the right" {
        [llength [lmap pin $pins {
            lassign $pin name dir x y
            if {($dir eq "in" && $x < 0) || ($dir eq "out" && $x > 0)} continue
            if {$dir eq "inout" && $x == 0} continue
            set pin
        }]] == 0
    }
    check "vdd on top, vss at the bottom" {
        [lindex [lsearch -inline -index 0 $pins vdd] 3] < 0 && [lindex [lsearch -inline -index 0 $pins vss] 3] > 0
    }
    check "each instance has its cell's port count" {
        [llength [lmap device {xsequencer xsh} {
            set terminals [dict get $circuits awash devices $device terminals]
            set cell [lindex $terminals end]
            if {[llength $terminals] - 1 == [llength [dict get $circuits $cell ports]]} continue
            set device
        }]] == 0
    }
    set used [lsort -unique [concat {*}[lmap device {xsequencer xsh} {
        lrange [dict get $circuits awash devices $device terminals] 0 end-1
    }]]]
    check "every port reaches an instance" {
        [llength [lmap port [dict get $circuits awash ports] {
            if {$port in $used} continue
            set port
        }]] == 0
    }
    check "the symbol names no other cell" {[string match {*format="@name @pinlist awash"*} [measure::read_text [file join $here .. xschem awash.sym]]]}
}

# FILES
section "files" {
    set path [file join [file dirname $here] build tests text_round_trip.txt]
    file mkdir [file dirname $path]
    measure::write_text $path "a\nb"
    check "text read as written" {[measure::read_text $path] eq "a\nb"}
    file delete $path
    check_error "missing file" {measure::read_text $path} "*is missing"
}

# LOGIC TESTBENCH COUNTS
section "logic testbench counts" {
    set names {checks failures reset_unknowns}
    set text "FAIL at 5.0 ns: phi1 runt\nchecks = 4033\nfailures = 20\nreset_unknowns = 3\nsequencer_tb.sv:281: \$finish called at 96997000 (1ps)"
    set counts [logic::counts $text $names]
    check "failures read" {[dict get $counts failures] == 20}
    check "checks read" {[dict get $counts checks] == 4033}
    check "unknowns read" {[dict get $counts reset_unknowns] == 3}
    check_runs "finished testbench" {logic::finished $text $counts}
    check_error "count missing" {logic::counts "checks = 3\nfailures = 0" $names} "*printed no reset_unknowns"
    check_error "count printed twice" {logic::counts "checks = 3\nfailures = 0\nfailures = 1\nreset_unknowns = 0" $names} "*printed twice"
    check_error "count garbled" {logic::counts "checks = 3\nfailures = 0x\nreset_unknowns = 0" $names} "*not a count"
    check_error "count negative" {logic::counts "checks = 3\nfailures = -1\nreset_unknowns = 0" $names} "*not a count"
    check_error "count not an integer" {logic::counts "checks = 3\nfailures = 0.5\nreset_unknowns = 0" $names} "*not a count"
    check_error "testbench cut short" {logic::finished "checks = 3" [dict create checks 3]} "*did not reach its end"
    check_error "testbench with no check" {logic::finished "\$finish called" [dict create checks 0]} "*made no check"
}

# SPECTRUM LEVELS
section "spectrum levels" {
    set samples {}
    for {set n 0} {$n < 64} {incr n} {
        lappend samples [expr {0.5 * sin(2 * $pi * 7 * $n / 64.0 + 0.2) + 0.05
            + 5e-3 * sin(2 * $pi * 14 * $n / 64.0) + ($n % 2 ? -0.01 : 0.01)}]
    }
    set levels [measure::spectrum_dbfs $samples 0.5]
    check "one level per bin from DC to fs/2" {[llength $levels] == 33}
    check "full-scale sine at 0 dBFS" {[near [lindex $levels 7] 0.0 0.01]}
    check "second harmonic at -40 dBFS" {[near [lindex $levels 14] -40.0 0.01]}
    check "DC has no image" {[near [lindex $levels 0] -20.0 0.01]}
    check "fs/2 has no image" {[near [lindex $levels 32] [expr {20 * log10(0.02)}] 0.01]}
    check "an empty bin lies far below" {[lindex $levels 3] < -200}
    check "full scale of twice the peak" {[near [lindex [measure::spectrum_dbfs $samples 1.0] 7] -6.02 0.01]}
    check_error "odd number of samples" {measure::spectrum_dbfs [lrange $samples 0 62] 0.5} "*even number*"
    check_error "too few samples" {measure::spectrum_dbfs {0 1 0 1} 0.5} "*at least 8*"
    check_error "zero full scale" {measure::spectrum_dbfs $samples 0} "*not positive"
    check_error "garbled full scale" {measure::spectrum_dbfs $samples 0.5x} "*not positive"
    check_error "garbled sample" {measure::spectrum_dbfs [lreplace $samples 5 5 0.1x] 0.5} "*non-numeric*"
}

# LOOP CURVE
section "loop curve" {
    set record [loop_record {tdm 1000.0 {1e4}}]
    set curve [measure::loop_curve $record tdm_re tdm_im]
    check "one point per frequency" {[llength $curve] == 3 * [llength [dict get $record time]]}
    lassign [lrange $curve 120 122] f db phase
    check "single pole at its corner" {[near $f 1e4 1e-6] && [near $db [expr {60.0 - 10 * log10(2.0)}] 1e-6] && [near $phase -45.0 1e-6]}
    set curve [measure::loop_curve [loop_record {tdm 100.0 {1e6 1e6 1e6}}] tdm_re tdm_im]
    check "three poles unwrapped past -180 deg" {[near [lindex $curve end] [expr {-3.0 * atan(1000.0) * 180.0 / $pi}] 1e-6]}
    set curve [measure::loop_curve [loop_record {tdm -1000.0 {1e4}}] tdm_re tdm_im]
    check "inverted loop near +180 deg" {[near [lindex $curve 2] [expr {180.0 - atan(0.1) * 180.0 / $pi}] 1e-6]}
    check_error "loop curve of a missing column" {measure::loop_curve $record tcm_re tcm_im} "*no column tcm_re"
    check_error "loop curve of one point" {measure::loop_curve [dict create time {1e3} tdm_re {1.0} tdm_im {0.0}] tdm_re tdm_im} "too few points*"
    check_error "loop curve of a garbled value" {
        measure::loop_curve [dict replace $record tdm_im [lreplace [dict get $record tdm_im] 3 3 x]] tdm_re tdm_im
    } "*non-numeric*"
}

# PLOT AXES
section "plot axes" {
    proc all_near {values expected} {
        if {[llength $values] != [llength $expected]} {
            return 0
        }
        foreach value $values reference $expected {
            if {![near $value $reference 1e-9]} {
                return 0
            }
        }
        return 1
    }
    check "step of 0.97 in five" {[near [plot::nice_step 0.97 5] 0.2 1e-12]}
    check "step of 13 in ten" {[near [plot::nice_step 13.0 10] 2.0 1e-12]}
    check "step of 270 in five" {[near [plot::nice_step 270.0 5] 100.0 1e-12]}
    check "range of a spectrum" {[all_near [plot::nice_range -137.2 0.0 7] {-140.0 0.0 20.0}]}
    check "range of a waveform" {[all_near [plot::nice_range -0.2134 0.2071 6] {-0.3 0.3 0.1}]}
    check "flat range padded" {[all_near [plot::nice_range 1.2 1.2] {1.05 1.35 0.05}]}
    check_error "range backwards" {plot::nice_range 1.0 0.0} "*backwards*"
    check_error "range of a garbled limit" {plot::nice_range 0.0 1x} "*not numbers"
    check_error "step of no span" {plot::nice_step 0.0 5} "no axis*"
    check "decades of 1 kHz to 10 GHz" {[all_near [plot::decade_range 1e3 1e10] {1e3 1e10}]}
    check "decades around 3 kHz and 20 MHz" {[all_near [plot::decade_range 3e3 2e7] {1e3 1e8}]}
    check_error "log axis from zero" {plot::decade_range 0.0 10.0} "no log axis*"
    check "decade labels" {[lmap value {1.0 1e3 1e4 1e6 1e10 1e-3} {plot::decade_label $value}] eq {1 1k 10k 1M 10G 1m}}
    check_error "label of no power of ten" {plot::decade_label 3e3} "*not a power of ten"
    check "tick labels" {[plot::tick_label 0.25 0.05] eq "0.25" && [plot::tick_label -140.0 20.0] eq "-140"
        && [plot::tick_label -1e-17 0.1] eq "0.0"}
    check "coordinates to two decimals" {[lmap value {3.14159 -0.001 2.5 10.0 100.0} {plot::number $value}] eq {3.14 0 2.5 10 100}}
    set ticks [plot::ticks -0.3 0.3 0.1]
    check "ticks include an exact zero" {[llength $ticks] == 7 && [lindex $ticks 3] == 0.0 && [near [lindex $ticks end] 0.3 1e-12]}

    plot::begin 600 300
    plot::panel log 100 50 400 200 {1e3 1e7} {-40.0 40.0 20.0} xscale log
    plot::panel linear 100 50 400 200 {0.0 10.0 1.0} {0.0 1.0 0.5}
    check "log axis position" {[near [plot::x_pixel log 1e5] 300.0 1e-9] && [near [plot::x_pixel log 1e3] 100.0 1e-9]}
    check "linear axis position" {[near [plot::x_pixel linear 2.5] 200.0 1e-9]}
    check "higher values higher up" {[near [plot::y_pixel log 20.0] 100.0 1e-9] && [near [plot::y_pixel log -40.0] 250.0 1e-9]}
    check "values off the panel on its edges" {[near [plot::y_pixel log 100.0] 50.0 1e-9] && [near [plot::y_pixel log -100.0] 250.0 1e-9]}
    check_error "trace of unequal lists" {plot::trace log {1e3 1e4} {1.0} #000000} "*one value each"
    plot::trace log {1e3 1e4} {0.0 10.0} #1f4fbf
    plot::line 0 0 10 10 #000000
    set strokes [lsearch -all -inline $plot::elements {* stroke=*}]
    check "every stroke sets its opacity" {[llength $strokes] > 0
        && [llength [lsearch -all -inline -not $strokes {*stroke-opacity="1"*}]] == 0}
}

# DATASHEET PLOTS
proc run_folder {name args} {
    global here
    set folder [file join [file dirname $here] build tests datasheet $name]
    file delete -force $folder
    file mkdir $folder
    foreach {file content} $args {
        set handle [open [file join $folder $file] w]
        puts -nonewline $handle $content
        close $handle
    }
    return $folder
}

section "datasheet plots" {
    set deck "* deck\n.param MC_MM_SWITCH=0\n.param vdd=1.2\n.param skew_ns=0\n"
    check "supply read from the deck" {[near [datasheet::deck_vdd [run_folder vdd run.sp $deck]] 1.2 1e-12]}
    check_error "deck missing" {datasheet::deck_vdd [run_folder none]} "*missing"
    check_error "deck without vdd" {datasheet::deck_vdd [run_folder no_vdd run.sp "* deck\n.param skew_ns=0\n"]} "*sets no vdd"
    check_error "deck with a garbled vdd" {datasheet::deck_vdd [run_folder bad_vdd run.sp "* deck\n.param vdd=1.2x\n"]} "*'1.2x'"

    # A third harmonic of 1 mV in the 64 held samples from 0.5 us gives -54 dB.
    set errors {}
    for {set k 10} {$k < 74} {incr k} {
        lappend errors $k [expr {1e-3 * sin(2 * $pi * 21 * ($k - 10) / 64.0)}]
    }
    set folder [run_folder spectrum run.sp $deck]
    write_record [file join $folder hold_thd.dat] {time vin oa ob cma cmb phi1 phi2} \
        [held_record end 3800.0 errors $errors]
    set svg [file join $folder spectrum.svg]
    datasheet::spectrum $folder $svg
    set text [measure::read_text $svg]
    check "spectrum title gives the THD" {[string match {*>Held output spectrum at tt, THD -54.0 dB<*} $text]}
    check "spectrum names its run" {[string match {*>Run hold_thd at tt, no mismatch,*extracted*<*} $text]}
    check_error "spectrum without its record" {datasheet::spectrum [run_folder empty run.sp $deck] $svg} "*missing"

    lassign [two_pole_margin 1000.0 1e4 2e7] ugf margin
    lassign [two_pole_margin 800.0 1e4 1e7] cm_ugf cm_margin
    set folder [run_folder bode]
    lassign [opamp_files 1000.0 800.0 1.2] file names record
    write_record [file join $folder $file] $names $record
    datasheet::bode $folder $svg
    set text [measure::read_text $svg]
    check "bode gives the differential margin" {[string match [format {*>Differential loop: unity gain at %.1f MHz, phase margin %.1f deg<*} \
        [expr {$ugf / 1e6}] $margin] $text]}
    check "bode gives the cm margin" {[string match [format {*>Common mode loop: unity gain at %.1f MHz, phase margin %.1f deg<*} \
        [expr {$cm_ugf / 1e6}] $cm_margin] $text]}
    lassign [opamp_files 1000.0 -800.0 1.2] file names record
    write_record [file join $folder $file] $names $record
    check_error "bode of a cm loop of positive feedback" {datasheet::bode $folder $svg} "*tcm_re has the sign of positive feedback*"

    set record [testmode_record]
    dict set record enable [lmap t [dict get $record time] {expr {($t > 480e-9 && $t < 1000e-9) || ($t > 1400e-9 && $t < 2000e-9) ? 1.2 : 0.0}}]
    set names {time vin oa ob p1 p2 ready phi1 phi2 enable}
    set folder [run_folder waveform run.sp $deck]
    write_record [file join $folder testmode_offset.dat] $names $record
    datasheet::waveform $folder $svg
    check "waveform gives each path's frozen stretch" {
        [string match {*>Path a is frozen from 0.65 to 1.20 us and path b from 1.60 to 2.25 us.*<*} [measure::read_text $svg]]
    }
    write_record [file join $folder testmode_offset.dat] [lrange $names 0 end-1] $record
    check_error "waveform without test_en" {datasheet::waveform $folder $svg} "*no column enable"

    set script [file join $here .. scripts datasheet_plots.tcl]
    check "the command fails a missing record and leaves no picture" {
        [catch {exec [info nameofexecutable] $script spectrum [run_folder empty run.sp $deck] $svg 2>@1}] == 1
        && [lindex $::errorCode 2] == 1 && ![file exists $svg]
    }
    check "the command fails an unknown plot" {
        [catch {exec [info nameofexecutable] $script nyquist $folder $svg 2>@1}] == 1 && [lindex $::errorCode 2] == 2
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
