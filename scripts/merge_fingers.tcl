# Merges the parallel fingers of each extracted transistor into one instance.
#
# Magic extracts a device drawn with nf fingers as nf transistors. The S/H
# simulates its drawn cells many times, and each finger costs one device
# evaluation, so fingers with the same model, width, length, gate, bulk and
# the same pair of diffusion nets become one instance with m equal to their
# count. Source and drain may be swapped between fingers. The junction areas
# and perimeters of the merged instance are the fingers' means, so m times
# each equals the drawn total. The kit's models scale their mismatch by
# 1/sqrt(w l mult) and ignore ngspice's m, so the merged instance also gets
# mult equal to its count, and keeps the spread of its fingers' average.
# Every other line is kept as it is.
#
#     tclsh scripts/merge_fingers.tcl IN.spice OUT.spice

namespace eval merge {}

# Parameters of one device line as a dict, in their order
proc merge::params {words} {
    set result [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {
            error "unparsed parameter '$word'"
        }
        dict set result [string tolower $key] $value
    }
    return $result
}

# A SPICE number with an engineering suffix, as a double
proc merge::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} \
            $text -> mantissa suffix]} {
        error "unparsed number '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

# Merged netlist text from extracted netlist text
proc merge::netlist {text} {
    set out {}
    set groups [dict create]
    set order {}
    set inside 0
    if {[regexp -line {^\+.*$} $text line]} {
        error "continuation lines are not read: '$line'"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt } $line]} {
            set inside 1
        }
        set mos [regexp -nocase {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s*(.*)$} \
            $line -> d g s b model rest]
        if {!$mos} {
            if {[regexp -nocase {^\.ends} $line]} {
                if {!$inside} {
                    error ".ends with no .subckt"
                }
                foreach key $order {
                    lappend out [merge::instance [dict get $groups $key]]
                }
                set groups [dict create]
                set order {}
                set inside 0
            }
            lappend out $line
            continue
        }
        if {!$inside} {
            error "device outside a subcircuit: '$line'"
        }
        set p [merge::params $rest]
        foreach key {w l} {
            if {![dict exists $p $key]} {
                error "device with no $key: '$line'"
            }
        }
        foreach key [dict keys $p] {
            if {$key ni {w l ad as pd ps m}} {
                error "parameter $key is not merged: '$line'"
            }
        }
        set m [expr {[dict exists $p m] ? [merge::number [dict get $p m]] : 1.0}]
        set diffusion [lsort [list $d $s]]
        set key [list $model [dict get $p w] [dict get $p l] $g $b {*}$diffusion]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create d $d g $g s $s b $b model $model \
                w [dict get $p w] l [dict get $p l] m 0.0 count 0 \
                ad 0.0 as 0.0 pd 0.0 ps 0.0 name [lindex $line 0]]
        }
        set group [dict get $groups $key]
        # A finger drawn the other way round has its source on the first
        # finger's drain, so its source areas add to the drain's.
        set swapped [expr {$d ne [dict get $group d]}]
        foreach {side other} {ad as pd ps as ad ps pd} {
            if {[dict exists $p $side]} {
                set target [expr {$swapped ? $other : $side}]
                dict set group $target [expr {[dict get $group $target] + \
                    $m * [merge::number [dict get $p $side]]}]
            }
        }
        dict set group m [expr {[dict get $group m] + $m}]
        dict incr group count
        dict set groups $key $group
    }
    if {$inside} {
        error "no .ends for the last .subckt"
    }
    return [join $out \n]
}

# One instance line for a group of parallel fingers
proc merge::instance {group} {
    set m [dict get $group m]
    set line [format "%s %s %s %s %s %s w=%s l=%s" [dict get $group name] \
        [dict get $group d] [dict get $group g] [dict get $group s] [dict get $group b] \
        [dict get $group model] [dict get $group w] [dict get $group l]]
    foreach key {ad as pd ps} {
        append line [format " %s=%.6g" $key [expr {[dict get $group $key] / $m}]]
    }
    if {$m != 1.0} {
        append line [format " mult=%.6g m=%.6g" $m $m]
    }
    return $line
}

if {[info exists argv0] && [file tail $argv0] eq "merge_fingers.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl IN.spice OUT.spice"
        exit 2
    }
    lassign $argv in out
    set f [open $in]
    set text [read $f]
    close $f
    set merged [merge::netlist $text]
    set f [open $out w]
    puts $f "* Written by scripts/merge_fingers.tcl from $in: parallel fingers merged."
    puts -nonewline $f $merged
    close $f
}
