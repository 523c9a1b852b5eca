# Writes the model bench's fit into the default values of the real-number model.
#
#     tclsh scripts/model_defaults.tcl FIT.svh model/awash_sh_model.sv

namespace eval model_defaults {}

# Parameter values of a fit file of defparam lines, as a dict
proc model_defaults::read_fit {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*defparam\s+dut\.([A-Z][A-Z0-9_]*)\s*=\s*(\S+)\s*;\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            error "unparsed fit line '$line'"
        }
        if {[dict exists $values $name]} {
            error "$name is fitted twice"
        }
        dict set values $name $value
    }
    if {[dict size $values] == 0} {
        error "the fit holds no parameter"
    }
    return $values
}

# The model's text with each fitted parameter's default replaced. A comment at the end of
# the line keeps its column where the new value leaves room.
proc model_defaults::apply {values text} {
    set found [dict create]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(\s*parameter\s+real\s+([A-Z][A-Z0-9_]*)\s*=\s*)([^,\s)]+)(,?)(\s*)(//.*)?$} \
                $line -> head name old comma gap comment] && [dict exists $values $name]} {
            if {[dict exists $found $name]} {
                error "the model has no single parameter $name"
            }
            dict set found $name 1
            set line "$head[dict get $values $name]$comma"
            if {$comment ne ""} {
                set width [expr {[string length $head$old$comma$gap] - [string length $line]}]
                append line [string repeat " " [expr {max(1, $width)}]] $comment
            }
        }
        lappend lines $line
    }
    dict for {name value} $values {
        if {![dict exists $found $name]} {
            error "the model has no single parameter $name"
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "model_defaults.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/model_defaults.tcl FIT.svh MODEL.sv"
        exit 2
    }
    lassign $argv fit model
    source [file join [file dirname [info script]] measure.tcl]
    set values [model_defaults::read_fit [measure::read_text $fit]]
    measure::write_text $model [model_defaults::apply $values [measure::read_text $model]]
    puts "wrote [dict size $values] defaults of $model from $fit"
}
