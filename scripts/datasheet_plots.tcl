source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] plot.tcl]

namespace eval datasheet {
    variable views "Opamp and cmfb extracted, other blocks from their schematics."
    variable full_scale 0.5        ;# peak of a 1.0 Vpp differential sine (V)
}

# Supply of the run, from the .param line that signoff writes into its deck
proc datasheet::deck_vdd {run} {
    set path [file join $run run.sp]
    set text [measure::read_text $path]
    if {![regexp -line {^\.param vdd=(\S+)\s*$} $text -> vdd]} {
        error "deck $path sets no vdd"
    }
    if {![string is double -strict $vdd] || !($vdd > 0)} {
        error "deck $path sets vdd to '$vdd'"
    }
    return $vdd
}

proc datasheet::record {run name} {
    return [measure::read_record [file join $run $name]]
}

# SPECTRUM
# The 64 held samples of both paths from 0.5 us, as post_hold_thd.tcl reads
# them. The 2.1875 MHz input sits in bin 7.
proc datasheet::spectrum {run svg} {
    variable views
    variable full_scale
    set record [record $run hold_thd.dat]
    set half [expr {[deck_vdd $run] / 2.0}]
    set count 64
    set signal_bin 7
    set reads [measure::read_instants $record [measure::instants 500.0 $count] $half]
    set held [measure::held_samples $record $reads]
    set thd [measure::thd_db $held $signal_bin]
    set levels [measure::spectrum_dbfs $held $full_scale]
    set bin_mhz [expr {20.0 / $count}]
    set frequencies {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        lappend frequencies [expr {$bin * $bin_mhz}]
    }

    plot::begin
    set floor [expr {min(-100.0, [tcl::mathfunc::min {*}$levels])}]
    lassign [plot::nice_range $floor 0.0 7] low high step
    plot::panel spectrum 90 50 680 350 [list 0.0 10.0 1.0] [list $low $high $step] \
        xtitle "Frequency (MHz)" ytitle "Output level (dBFS)"
    plot::stems spectrum $frequencies $levels [dict get $plot::colours first]

    # fundamental and harmonics
    set mark [dict get $plot::colours second]
    plot::label spectrum [expr {$signal_bin * $bin_mhz}] [lindex $levels $signal_bin] "fin" \
        dx 8 dy 14 size 12
    for {set order 2} {$order <= 9} {incr order} {
        set bin [measure::folded_bin [expr {$order * $signal_bin}] $count]
        set level [lindex $levels $bin]
        plot::stems spectrum [list [expr {$bin * $bin_mhz}]] [list $level] $mark
        plot::label spectrum [expr {$bin * $bin_mhz}] $level $order dy -8 anchor middle \
            colour $mark size 12
    }
    plot::legend spectrum [list [dict get $plot::colours first] "held samples, both paths" \
        $mark "harmonics 2 to 9, by order"]
    plot::title [format "Held output spectrum at tt, THD %.1f dB" $thd]
    plot::caption "Run hold_thd at tt, no mismatch, 64 samples at 20 MS/s. $views"
    plot::finish $svg
}

# HOLD LOOP GAIN
proc datasheet::bode {run svg} {
    variable views
    set record [record $run opamp_loop.dat]
    set first [dict get $plot::colours first]
    set second [dict get $plot::colours second]
    set loops [list tdm $first differential tcm $second "common mode"]
    set magnitudes {}
    set phases {}
    foreach {loop colour name} $loops {
        set curve [measure::loop_curve $record ${loop}_re ${loop}_im]
        set frequency($loop) [lmap {f db phase} $curve {set f}]
        set gain_db($loop) [lmap {f db phase} $curve {set db}]
        set phase_deg($loop) [lmap {f db phase} $curve {set phase}]
        set margin($loop) [measure::loop_margin $record ${loop}_re ${loop}_im]
        lappend magnitudes {*}$gain_db($loop)
        lappend phases {*}$phase_deg($loop)
    }
    set frequencies [dict get $record time]
    set x_axis [list [lindex $frequencies 0] [lindex $frequencies end]]

    plot::begin 800 540
    set gain_axis [plot::nice_range [tcl::mathfunc::min {*}$magnitudes] [tcl::mathfunc::max {*}$magnitudes] 5]
    plot::panel magnitude 90 45 680 190 $x_axis $gain_axis xscale log xlabels 0 \
        ytitle "Loop gain (dB)"
    set low [expr {45.0 * floor([tcl::mathfunc::min {*}$phases] / 45.0)}]
    set high [expr {45.0 * ceil(max(0.0, [tcl::mathfunc::max {*}$phases]) / 45.0)}]
    set step [expr {$high - $low > 360.0 ? 90.0 : 45.0}]
    set low [expr {$step * floor($low / $step)}]
    plot::panel phase 90 255 680 190 $x_axis [list $low $high $step] xscale log \
        xtitle "Frequency (Hz)" ytitle "Phase (deg)"
    plot::horizontal magnitude 0.0 #000000
    plot::horizontal phase -180.0 #000000

    set row 0
    foreach {loop colour name} $loops {
        plot::trace magnitude $frequency($loop) $gain_db($loop) $colour
        plot::trace phase $frequency($loop) $phase_deg($loop) $colour
        lassign $margin($loop) crossing phase_margin
        plot::vertical magnitude $crossing $colour
        plot::vertical phase $crossing $colour
        plot::element circle cx [plot::number [plot::x_pixel phase $crossing]] \
            cy [plot::number [plot::y_pixel phase [expr {$phase_margin - 180.0}]]] r 3.5 fill $colour
        set note [format "%s loop: unity gain at %.1f MHz, phase margin %.1f deg" \
            [string totitle $name 0 0] [expr {$crossing / 1e6}] $phase_margin]
        plot::label magnitude [lindex $x_axis 0] [lindex $gain_axis 0] $note \
            dx 10 dy [expr {18 * $row - 30}] colour $colour size 13
        incr row
    }
    plot::legend magnitude [list $first "differential (tdm)" $second "common mode (tcm)"]
    plot::title "Hold loop gain at tt, path a"
    plot::caption "Run opamp_loop at tt, hold_path 0, zero held output, no mismatch. $views"
    plot::finish $svg
}

# TEST MODE
proc datasheet::waveform {run svg} {
    variable views
    set record [record $run testmode_offset.dat]
    set time [lmap t [dict get $record time] {expr {$t * 1e6}}]
    set first [dict get $plot::colours first]
    set second [dict get $plot::colours second]
    set outputs [concat [measure::column $record oa] [measure::column $record ob]]
    set vdd [deck_vdd $run]

    plot::begin 800 540
    set x_axis [plot::nice_range [lindex $time 0] [lindex $time end] 12]
    lassign [plot::nice_range [tcl::mathfunc::min {*}$outputs] [tcl::mathfunc::max {*}$outputs] 6] low high step
    plot::panel outputs 90 45 680 230 $x_axis [list $low $high $step] xlabels 0 \
        ytitle "Output (V)"
    plot::panel control 90 300 680 120 $x_axis [plot::nice_range 0.0 $vdd 3] \
        xtitle "Time (us)" ytitle "Control (V)"
    plot::trace outputs $time [measure::column $record oa] $first 1
    plot::trace outputs $time [measure::column $record ob] $second 1
    plot::trace control $time [measure::column $record enable] $first
    plot::trace control $time [measure::column $record ready] $second
    plot::legend outputs [list $first "path a (oap - oan)" $second "path b (obp - obn)"] bottom_left
    plot::legend control [list $first "test_en" $second "test_ready"] top_left

    # frozen stretches and the tester's reads
    set notes {}
    foreach path {a b} phase {p2 p1} colour [list $first $second] {
        set hold [measure::frozen $record $path $phase [expr {$vdd / 2.0}]]
        set read [dict get $hold read]
        plot::element circle cx [plot::number [plot::x_pixel outputs [expr {$read * 1e6}]]] \
            cy [plot::number [plot::y_pixel outputs [dict get $hold value]]] r 4 fill $colour
        lappend notes $path [expr {[dict get $hold freeze] * 1e6}] [expr {[dict get $hold resume] * 1e6}]
    }
    plot::text 90 488 [format "Path %s is frozen from %.2f to %.2f us and path %s from %.2f to %.2f us.\
        Dots mark the tester's reads." {*}$notes] size 12
    plot::title "Test-mode entry and resume at tt"
    plot::caption "Run testmode_offset at tt, no mismatch. $views"
    plot::finish $svg
}

# COMMAND LINE
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3 || [lindex $argv 0] ni {spectrum bode waveform}} {
        puts stderr "usage: datasheet_plots.tcl spectrum|bode|waveform RUN_FOLDER OUTPUT.svg"
        exit 2
    }
    lassign $argv kind run svg
    if {[catch {datasheet::$kind $run $svg} message]} {
        puts stderr "datasheet_plots.tcl $kind: $message"
        file delete $svg
        exit 1
    }
}
