source [file join [file dirname [info script]] measure.tcl]

set root [pwd]
set folder [file normalize $env(SIGNOFF_DIR)]
set header [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set vdd $env(SIGNOFF_VDD)
set half [expr {$vdd / 2.0}]
set progress [open [file join $folder progress.log] w]

proc note {text} {
    global progress
    puts $progress "[clock format [clock seconds] -format %T] $text"
    flush $progress
}

# DECKS
# A project deck keeps its title line, gets the run's models and cells below it, and has
# every project file that it includes written in place, so that the run folder holds the
# whole circuit.
proc expand {text} {
    global root
    set text [string map [list {$ROOT} $root] $text]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path] && [string match $root/* $path]} {
            lappend lines "* $line" [expand [measure::read_text $path]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

proc compose {source} {
    global header netlist
    set text [measure::read_text $source]
    set title [lindex [split $text \n] 0]
    set body [join [lrange [split $text \n] 1 end] \n]
    return "$title\n.include \"$header\"\n.include \"$netlist\"\n[expand $body]"
}

# Runs a deck in the run folder and returns the path of the record that it writes, or of
# its log for a deck that only prints. An ngspice error or a missing record stops the bench.
proc simulate {name text record} {
    global folder
    note "start $name"
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    if {$record eq ""} {
        set record $name.log
    }
    file delete -force [file join $folder $record]
    measure::write_text $deck $text
    set previous [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $previous
    set output [measure::read_text $log]
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|Unable to open|no such command} $line]} {
            error "ngspice $name: [string trim $line]; see $log"
        }
    }
    if {$status} {
        error "ngspice $name stopped: $message; see $log"
    }
    if {![file exists [file join $folder $record]]} {
        error "ngspice $name wrote no $record; see $log"
    }
    note "end $name"
    return [file join $folder $record]
}

proc mean_of {args} {
    return [measure::mean $args]
}

# PHASE GATES AND DRIVER
# Mid-level delays in the third frame. The gates' rise is taken on the path phases, which
# start the holds, and their fall on phi_s, which ends the samples. Every switch turns off
# as the shared discharge rises.
set record [measure::read_record [simulate phases [compose benches/model/phases.sp] phases.dat]]
set gate_fall [measure::delay $record phi_s fall phi_sg fall $half 240e-9]
set gate_rise [mean_of [measure::delay $record phi1 rise phi1g rise $half 200e-9] \
    [measure::delay $record phi2 rise phi2g rise $half 250e-9]]
set driver_rise [mean_of [measure::delay $record phi1g rise p1 rise $half 200e-9] \
    [measure::delay $record phi2g rise p2 rise $half 250e-9]]
set driver_fall [mean_of [measure::delay $record phi1g fall p1 fall $half 240e-9] \
    [measure::delay $record phi2g fall p2 fall $half 290e-9]]
set sample_delay [mean_of [measure::delay $record phi_sg fall discharge rise $half 240e-9] \
    [measure::delay $record phi_sg fall discharge rise $half 290e-9]]

# SAMPLING SKEW
# Path b's turn-off less path a's, the mean of both sides at the three input levels of the
# skew bench
set output [measure::read_text [simulate sampling_skew [compose benches/blocks/sampling_skew.sp] ""]]
set skews {}
foreach side {p n} {
    foreach level {mid high low} {
        if {![regexp -line "^skew_${side}_${level}_ps = (\\S+)\\s*$" $output -> value] \
                || ![string is double -strict $value]} {
            error "the skew bench printed no skew_${side}_${level}_ps"
        }
        lappend skews $value
    }
}
set sample_skew_ns [expr {[measure::mean $skews] * 1e-3}]

# BOOTSTRAP SWITCH
# On-resistance from the current 5 mV drives at 40 ns, turn-off where that current has
# fallen to half after the shared discharge rises.
set record [measure::read_record [simulate switch [compose benches/model/switch.sp] switch.dat]]
set levels {-0.25 -0.125 0.0 0.125 0.25}
set conductances {}
set turn_offs {}
foreach level $levels k {1 2 3 4 5} {
    set current [measure::at $record i$k 40e-9]
    if {!($current > 0.0)} {
        error "the switch at [expr {$half + $level}] V carries no current"
    }
    lappend conductances [expr {$current / 0.005}]
    set clock [measure::first_after [measure::crossings $record discharge$k $half rise] 40e-9]
    if {$clock eq ""} {
        error "the discharge of the switch at [expr {$half + $level}] V never rises"
    }

    # The channel's charge leaves through the output as the gate falls, so the current
    # dips, then swings back above half before it dies. The last fall within 2 ns of
    # the discharge edge is the turn-off.
    set off ""
    foreach time [measure::crossings $record i$k [expr {$current / 2.0}] fall] {
        if {$time > $clock && $time < $clock + 2e-9} {
            set off $time
        }
    }
    if {$off eq ""} {
        error "the switch at [expr {$half + $level}] V does not turn off"
    }
    lappend turn_offs [expr {($off - $clock) * 1e9}]
}
lassign [measure::polyfit $levels $conductances 2] g0 g1 g2
if {!($g0 > 0.0)} {
    error "the switch has no conductance at mid-range"
}
set ron_ohm [expr {1.0 / $g0}]
set ron_slope [expr {$g1 / $g0}]
set ron_curve [expr {$g2 / $g0}]
lassign [measure::polyfit $levels $turn_offs 2] turn_off aperture_slope aperture_curve
set aperture_ns [expr {$sample_delay * 1e9 + $turn_off}]

# The ramp is 0.3 V in 10 ns.
set cs_ff [expr {[measure::average $record icap 62e-9 68e-9] / 3e7 * 1e15}]

# LEAKAGE
# Difference of the currents into the held plates at full scale (0.5 V differential)
set record [measure::read_record [simulate leak [compose benches/model/leak.sp] leak.dat]]
set leak [expr {[measure::average $record ip 1e-6 2e-6] - [measure::average $record in 1e-6 2e-6]}]
set droop_per_us [expr {$leak / ($cs_ff * 1e-15) / 0.5 * 1e-6}]

# HOLD STEPS
# Level j (1 to 7) is held in frames 2j and 2j + 1 of 200 ns. Each path is read where the
# transistor benches read it at speed, read_lead_ns before the fall of a 47 ns raw hold
# phase. Path a holds on for 147 ns, so that its settling can be followed to its end. The
# first frame of a level follows a hold of the level before.
set read_after_rise [expr {(47.0 - $measure::read_lead_ns) * 1e-9}]
set record [measure::read_record [simulate hold_steps [compose benches/model/hold_steps.sp] hold_steps.dat]]
set p2_rises [measure::crossings $record p2 $half rise]
set phi2_rises [measure::crossings $record phi2 $half rise]
set phi1_falls [measure::crossings $record phi1 $half fall]
set inputs {}
set starts {}
set reads {}
set finals {}
set b_values {}
set b_reads {}
set steps {}
set seconds {}
for {set j 1} {$j <= 7} {incr j} {
    foreach frame_index [list [expr {2 * $j}] [expr {2 * $j + 1}]] {
        set frame [expr {$frame_index * 200e-9}]
        set sampled [expr {$frame + 45e-9}]
        set start [measure::first_after $p2_rises $sampled]
        set raw [measure::first_after $phi2_rises $sampled]
        if {$start eq "" || $raw eq ""} {
            error "no phi2 or p2 rise after the sample at [expr {$sampled * 1e9}] ns"
        }
        set read [expr {$raw + $read_after_rise}]
        if {$frame_index % 2} {
            lappend inputs [measure::at $record vin $sampled]
            lappend starts $start
            lappend reads $read
            lappend seconds [measure::at $record oa $read]
            lappend finals [measure::at $record oa [expr {$start + 100e-9}]]
        } else {
            lappend steps [measure::at $record oa $read]
        }
    }

    set sampled_b [expr {(2 * $j + 1) * 200e-9 + 195e-9}]
    set end_b [measure::first_after $phi1_falls $sampled_b]
    if {$end_b eq ""} {
        error "no phi1 hold after the sample at [expr {$sampled_b * 1e9}] ns"
    }
    set read_b [expr {$end_b - $measure::read_lead_ns * 1e-9}]
    lappend b_reads $read_b
    lappend b_values [measure::at $record ob $read_b]
}
set read_ns [expr {[measure::mean [lmap start $starts read $reads {expr {$read - $start}}]] * 1e9}]

# Slew of the full-scale steps, and the time constant of the last stretch of the 1/6 V steps
set slews {}
foreach j {1 7} {
    set start [lindex $starts [expr {$j - 1}]]
    lappend slews [measure::slew_rate $record oa $start [expr {$start + 40e-9}] 0.0 [lindex $finals [expr {$j - 1}]]]
}
set slew_v_per_ns [expr {[measure::mean $slews] * 1e-9}]
set taus {}
foreach j {3 5} {
    set start [lindex $starts [expr {$j - 1}]]
    set final [lindex $finals [expr {$j - 1}]]
    lappend taus [measure::settling_tau $record oa $start [expr {$start + 100e-9}] $final \
        [expr {0.1 * abs($final)}] [expr {0.01 * abs($final)}]]
}
set settle_tau_ns [expr {[measure::mean $taus] * 1e9}]

# Gain, offsets and cubic term at the read
set transfer_a [measure::cubic_transfer $inputs $seconds]
set transfer_b [measure::cubic_transfer $inputs $b_values]
set gain [dict get $transfer_a gain]
set ctop_ff [expr {($gain - 1.0) * $cs_ff}]
set offset_a [dict get $transfer_a offset]
set offset_b [dict get $transfer_b offset]
set read_cubic [dict get $transfer_a cubic]

# Cubic term against time from the read to 100 ns into the hold, fitted with a floor (the
# static term) and a decaying tail. The cubic term has a local peak at the read, which one
# exponential does not follow, so the tail's size is then set to pass through it there. The
# window ends before path b's bootstrap clock rises 105 ns into the hold of path a and kicks
# its outputs.
set grid {}
set cubics {}
for {set r [expr {int(ceil($read_ns))}]} {$r <= 100} {incr r 2} {
    set values [lmap start $starts {measure::at $record oa [expr {$start + $r * 1e-9}]}]
    lappend grid $r
    lappend cubics [dict get [measure::cubic_transfer $inputs $values] cubic]
}
set tail [measure::exponential_fit $grid $cubics]
set static_cubic [dict get $tail floor]
set tail_tau_ns [dict get $tail tau]
set tail_cubic [expr {($read_cubic - $static_cubic) * exp($read_ns / $tail_tau_ns)}]

# Memory of the sample held before, from the first frame of each level against the second.
# Path a's first frame follows holds of the level before on both paths.
lassign [measure::step_memory $inputs $steps $seconds 0.0] memory_per_v memory_cubic

# Resistance in series with the switch while the plates track: the 50 ohm source and the
# pull-up of the output that holds the bottom plate. It comes from the last stretch of the
# plate on the lower input side at full scale, where the switch conducts best.
set series {}
foreach j {1 7} plate {tap tan} {
    set frame [expr {(2 * $j + 1) * 200e-9}]
    set begin [measure::first_after [measure::crossings $record sa $half rise] $frame]
    set final [measure::at $record $plate [expr {$frame + 44.9e-9}]]
    set distance [expr {abs([measure::at $record $plate $begin] - $final)}]
    set tau [measure::settling_tau $record $plate $begin [expr {$frame + 44.9e-9}] $final \
        [expr {0.25 * $distance}] [expr {0.03 * $distance}]]
    set level [expr {$final - $half}]
    set ron_level [expr {$ron_ohm / (1.0 + $ron_slope * $level + $ron_curve * $level * $level)}]
    lappend series [expr {$tau / (($cs_ff + $ctop_ff) * 1e-15) - $ron_level}]
}
set track_ohm [measure::mean $series]

# Output common mode at the reads, and the time to fall to 1/e of its start above the final
# value at zero input
set levels_cm {}
foreach read $reads {
    lappend levels_cm [measure::at $record cma $read]
}
foreach read $b_reads {
    lappend levels_cm [measure::at $record cmb $read]
}
set cm_offset [expr {[measure::mean $levels_cm] - $half}]
set start [lindex $starts 3]
set final_cm [measure::at $record cma [expr {$start + 100e-9}]]
set crossing [measure::first_after [measure::crossings $record cma \
    [expr {$final_cm + ($vdd - $final_cm) / exp(1.0)}] fall] $start]
if {$crossing eq ""} {
    error "the output common mode never falls"
}
set cm_tau_ns [expr {($crossing - $start) * 1e9}]
set vcm_ratio [expr {[measure::average $record vcm 3.0e-6 3.2e-6] / $vdd}]

# FIT
set parameters [list \
    GATE_RISE_NS [expr {$gate_rise * 1e9}] \
    GATE_FALL_NS [expr {$gate_fall * 1e9}] \
    DRIVER_RISE_NS [expr {$driver_rise * 1e9}] \
    DRIVER_FALL_NS [expr {$driver_fall * 1e9}] \
    APERTURE_NS $aperture_ns \
    APERTURE_SLOPE_NS_PER_V $aperture_slope \
    APERTURE_CURVE_NS_PER_V2 $aperture_curve \
    SAMPLE_SKEW_NS $sample_skew_ns \
    RON_OHM $ron_ohm \
    RON_SLOPE_PER_V $ron_slope \
    RON_CURVE_PER_V2 $ron_curve \
    TRACK_OHM $track_ohm \
    CS_FF $cs_ff \
    CTOP_FF $ctop_ff \
    STATIC_CUBIC_PER_V2 $static_cubic \
    TAIL_CUBIC_PER_V2 $tail_cubic \
    TAIL_TAU_NS $tail_tau_ns \
    MEMORY_PER_V $memory_per_v \
    MEMORY_CUBIC_PER_V3 $memory_cubic \
    SLEW_V_PER_NS $slew_v_per_ns \
    SETTLE_TAU_NS $settle_tau_ns \
    OFFSET_A_V $offset_a \
    OFFSET_B_V $offset_b \
    CM_OFFSET_V $cm_offset \
    CM_TAU_NS $cm_tau_ns \
    DROOP_PER_US $droop_per_us \
    VCM_RATIO $vcm_ratio]
set fit [file join $folder fit.svh]
set lines {}
foreach {name value} $parameters {
    if {![string is double -strict $value] || $value != $value} {
        error "the fit of $name gave $value"
    }
    lappend lines [format "defparam dut.%s = %.9g;" $name $value]
}
measure::write_text $fit "[join $lines \n]\n"
note "fit written"

# MODEL RECORDS
# The record of hold_thd (64 samples, bin 7) with this run's fit and with the shipped
# defaults, and a 4096-sample one near Nyquist
proc run_model {name fit settings} {
    global root folder vdd
    set image [file join $folder $name.vvp]
    set options [list -g2012 -Pawash_sh_model_tb.VDD=$vdd]
    if {$fit ne ""} {
        lappend options "-DAWASH_FIT=\"$fit\""
    }
    foreach {setting value} $settings {
        lappend options -Pawash_sh_model_tb.$setting=$value
    }
    exec iverilog {*}$options -o $image [file join $root model awash_sh_model.sv] \
        [file join $root model awash_sh_model_tb.sv] [file join $root model awash_clocks.sv] [file join $root rtl awash_sequencer.sv] \
        >& [file join $folder $name.compile.log]
    set record [file join $folder $name.dat]
    file delete -force $record
    note "start $name"
    exec vvp -n $image +record=$record >& [file join $folder $name.log]
    if {![file exists $record]} {
        error "the model wrote no $name record"
    }
    note "end $name"
    return $record
}

set nyquist_bin 1999
set nyquist_count 4096
set model_record [measure::read_record [run_model model $fit {}]]
set defaults_record [measure::read_record [run_model model_defaults "" {}]]
set long_record [measure::read_record [run_model model_nyquist $fit [list SAMPLES $nyquist_count \
    SIGNAL_BIN $nyquist_bin INPUT_STEP_NS 0.25 PRINT_STEP_NS 1.0]]]

# TRANSISTOR RECORD
# hold_thd as its bench runs it. The sequencer's image is linked into the run folder,
# because ngspice lowers the case of a path in sim_args.
file delete -force [file join $folder cosim.vvp]
file link -symbolic [file join $folder cosim.vvp] [file join $root build rtl awash_sequencer.vvp]
set deck [compose benches/hold_thd.sp]
set deck [regsub -all {sim_args=\["[^"]*awash_sequencer\.vvp"\]} $deck {sim_args=["./cosim.vvp"]}]
set transistor_record [measure::read_record [simulate hold_thd $deck hold_thd.dat]]

# SPECTRA
# Both 64-sample records go through the measurements of hold_thd.
proc hold_figures {record count bin} {
    global half
    set reads [measure::read_instants $record [measure::instants 500.0 $count] $half]
    set aperture_ns [measure::fit_aperture $record $reads]
    set held [measure::held_samples $record $reads]
    return [dict create aperture_ns $aperture_ns held $held \
        error [measure::worst_error $record $reads $aperture_ns]]
}

set model [hold_figures $model_record 64 7]
set transistor [hold_figures $transistor_record 64 7]
set thd_model [measure::thd_db [dict get $model held] 7]
set thd_defaults [measure::thd_db [dict get [hold_figures $defaults_record 64 7] held] 7]
set thd_transistor [measure::thd_db [dict get $transistor held] 7]
set reads [measure::read_instants $long_record [measure::instants 500.0 $nyquist_count] $half]
set sfdr [measure::sfdr_db [measure::held_samples $long_record $reads] $nyquist_bin]
note "spectra done"

# FIGURES
foreach {name value} $parameters {
    measure::figure [string tolower $name] $value %.6g
}
measure::figure aperture_model_ns [dict get $model aperture_ns]
measure::figure aperture_transistor_ns [dict get $transistor aperture_ns]
measure::figure sample_error_model_mv [expr {abs([dict get $model error]) * 1e3}]
measure::figure sample_error_transistor_mv [expr {abs([dict get $transistor error]) * 1e3}]
measure::figure thd_model_db $thd_model
measure::figure thd_transistor_db $thd_transistor
measure::figure thd_delta_db [expr {$thd_model - $thd_transistor}]
measure::figure thd_defaults_db $thd_defaults
measure::figure thd_defaults_delta_db [expr {$thd_defaults - $thd_transistor}]
measure::figure sfdr_nyquist_db $sfdr
